* duty detector: two-section RC averages of out and outb into a chopped StrongARM comparator
.subckt dutydet out outb chop clk dec vdd vss

* averagers
Ra1 out a1 {20k*rscale}
Ca1 a1 vss {100f*cscale}
Ra2 a1 a2 {20k*rscale}
Ca2 a2 vss {100f*cscale}
Rb1 outb b1 {20k*rscale}
Cb1 b1 vss {100f*cscale}
Rb2 b1 b2 {20k*rscale}
Cb2 b2 vss {100f*cscale}

* input swap, straight while chop is low
Nmcp chopb chop vdd vdd pmos_rvt nfin=1
Nmcn chopb chop vss vss nmos_rvt nfin=1
Nms1n inp chopb a2 vss nmos_rvt nfin=1
Nms1p inp chop a2 vdd pmos_rvt nfin=1
Nms2n inm chopb b2 vss nmos_rvt nfin=1
Nms2p inm chop b2 vdd pmos_rvt nfin=1
Nms3n inp chop b2 vss nmos_rvt nfin=1
Nms3p inp chopb b2 vdd pmos_rvt nfin=1
Nms4n inm chop a2 vss nmos_rvt nfin=1
Nms4p inm chopb a2 vdd pmos_rvt nfin=1

* comparator, on falls when inp is higher
Nmt tail clk vss vss nmos_rvt nfin=2
Nmi1 dn inp tail vss nmos_lvt nfin=2 $ low threshold for inputs at mid-rail
Nmi2 dp inm tail vss nmos_lvt nfin=2
Nmx1 on op dn vss nmos_rvt nfin=1
Nmx2 op on dp vss nmos_rvt nfin=1
Nmy1 on op vdd vdd pmos_rvt nfin=1
Nmy2 op on vdd vdd pmos_rvt nfin=1
Nmr1 on clk vdd vdd pmos_rvt nfin=1
Nmr2 op clk vdd vdd pmos_rvt nfin=1
Nmr3 dn clk vdd vdd pmos_rvt nfin=1
Nmr4 dp clk vdd vdd pmos_rvt nfin=1

* NAND latch holds the decision through precharge
Nml1 dec on vdd vdd pmos_rvt nfin=1
Nml2 dec decb vdd vdd pmos_rvt nfin=1
Nml3 dec on l1 vss nmos_rvt nfin=1
Nml4 l1 decb vss vss nmos_rvt nfin=1
Nml5 decb op vdd vdd pmos_rvt nfin=1
Nml6 decb dec vdd vdd pmos_rvt nfin=1
Nml7 decb op l2 vss nmos_rvt nfin=1
Nml8 l2 dec vss vss nmos_rvt nfin=1

Cw1 a1 vss {cwire}
Cw2 a2 vss {cwire}
Cw3 b1 vss {cwire}
Cw4 b2 vss {cwire}
Cw5 chopb vss {cwire}
Cw6 inp vss {cwire}
Cw7 inm vss {cwire}
Cw8 tail vss {cwire}
Cw9 dn vss {cwire}
Cw10 dp vss {cwire}
Cw11 on vss {cwire}
Cw12 op vss {cwire}
Cw13 decb vss {cwire}
Cw14 l1 vss {cwire}
Cw15 l2 vss {cwire}
.ends
