* StrongARM latch with SR output, threshold from a ring inverter replica
.subckt strongarm clk inp q vdd vss

* threshold replica
Nmrp ref ref vdd vdd pmos_rvt nfin=1 $ same p:n fin ratio as the ring inverter
Nmrn ref ref vss vss nmos_rvt nfin=1

* latch
Nmt tail clk vss vss nmos_rvt nfin=4
Nmi1 dn inp tail vss nmos_rvt nfin=2 $ small load on the ring node
Nmi2 dp ref tail vss nmos_rvt nfin=2
Nmx1 on op dn vss nmos_rvt nfin=2
Nmx2 op on dp vss nmos_rvt nfin=2
Nmy1 on op vdd vdd pmos_rvt nfin=2
Nmy2 op on vdd vdd pmos_rvt nfin=2
Nmc1 on clk vdd vdd pmos_rvt nfin=1
Nmc2 op clk vdd vdd pmos_rvt nfin=1
Nmc3 dn clk vdd vdd pmos_rvt nfin=1
Nmc4 dp clk vdd vdd pmos_rvt nfin=1

* SR latch, set by on falling
Nms1 q on vdd vdd pmos_rvt nfin=1
Nms2 q qb vdd vdd pmos_rvt nfin=1
Nms3 q on s1 vss nmos_rvt nfin=1
Nms4 s1 qb vss vss nmos_rvt nfin=1
Nms5 qb op vdd vdd pmos_rvt nfin=1
Nms6 qb q vdd vdd pmos_rvt nfin=1
Nms7 qb op s2 vss nmos_rvt nfin=1
Nms8 s2 q vss vss nmos_rvt nfin=1

Cw1 ref vss {cwire}
Cw2 tail vss {cwire}
Cw3 dn vss {cwire}
Cw4 dp vss {cwire}
Cw5 on vss {cwire}
Cw6 op vss {cwire}
Cw7 qb vss {cwire}
Cw8 s1 vss {cwire}
Cw9 s2 vss {cwire}
.ends
