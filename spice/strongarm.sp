* StrongARM latch with SR output, threshold from a ring inverter replica
.subckt strongarm clk inp q vdd vss

* threshold replica
Nmrp ref ref vdd vdd pmos_rvt nfin=1 $ same p:n fin ratio as the ring inverter
Nmrn ref ref vss vss nmos_rvt nfin=1
* The capacitor holds ref against the kickback of the input pair, which otherwise shows as offset.
Cref ref vss {10f*cscale}

* latch
Nmt tail clk vss vss nmos_slvt nfin=6
Nmi1 dn inp tail vss nmos_slvt nfin=2 $ small load on the ring node, low threshold for the mid-rail input
Nmi2 dp ref tail vss nmos_slvt nfin=2
Nmx1 on op dn vss nmos_slvt nfin=2
Nmx2 op on dp vss nmos_slvt nfin=2
Nmy1 on op vdd vdd pmos_slvt nfin=2
Nmy2 op on vdd vdd pmos_slvt nfin=2
Nmc1 on clk vdd vdd pmos_rvt nfin=1
Nmc2 op clk vdd vdd pmos_rvt nfin=1
Nmc3 dn clk vdd vdd pmos_rvt nfin=1
Nmc4 dp clk vdd vdd pmos_rvt nfin=1

* output buffers
* They give on and op equal loads whatever the state of q, which would otherwise show as hysteresis.
Nmbp1 a on vdd vdd pmos_rvt nfin=1
Nmbn1 a on vss vss nmos_rvt nfin=1
Nmbp2 b op vdd vdd pmos_rvt nfin=1
Nmbn2 b op vss vss nmos_rvt nfin=1

* SR latch, set by a
Nms1 s1 b vdd vdd pmos_rvt nfin=1
Nms2 q qb s1 vdd pmos_rvt nfin=1
Nms3 q b vss vss nmos_rvt nfin=1
Nms4 q qb vss vss nmos_rvt nfin=1
Nms5 s2 a vdd vdd pmos_rvt nfin=1
Nms6 qb q s2 vdd pmos_rvt nfin=1
Nms7 qb a vss vss nmos_rvt nfin=1
Nms8 qb q vss vss nmos_rvt nfin=1

Cw1 ref vss {cwire}
Cw2 tail vss {cwire}
Cw3 dn vss {cwire}
Cw4 dp vss {cwire}
Cw5 on vss {cwire}
Cw6 op vss {cwire}
Cw7 qb vss {cwire}
Cw8 s1 vss {cwire}
Cw9 s2 vss {cwire}
Cw10 a vss {cwire}
Cw11 b vss {cwire}
.ends
