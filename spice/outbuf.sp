* output buffer: two inverters into 20 fF with binary pull-up and pull-down trim legs
.subckt outbuf in up3 up2 up1 up0 dn3 dn2 dn1 dn0 out outb vdd vss

* first stage
Nm1p mid in vdd vdd pmos_rvt nfin=3
Nm1n mid in vss vss nmos_rvt nfin=2

* second stage
Nm2p out mid vdd vdd pmos_rvt nfin=14
Nm2n out mid vss vss nmos_rvt nfin=10

* pull-up legs, bit k is 2^k units of one switch and one driver
Nmi3p upb3 up3 vdd vdd pmos_rvt nfin=1
Nmi3n upb3 up3 vss vss nmos_rvt nfin=1
Nmi2p upb2 up2 vdd vdd pmos_rvt nfin=1
Nmi2n upb2 up2 vss vss nmos_rvt nfin=1
Nmi1p upb1 up1 vdd vdd pmos_rvt nfin=1
Nmi1n upb1 up1 vss vss nmos_rvt nfin=1
Nmi0p upb0 up0 vdd vdd pmos_rvt nfin=1
Nmi0n upb0 up0 vss vss nmos_rvt nfin=1
Nmu3s pu3 upb3 vdd vdd pmos_rvt nfin=8
Nmu3d out mid pu3 vdd pmos_rvt nfin=8
Nmu2s pu2 upb2 vdd vdd pmos_rvt nfin=4
Nmu2d out mid pu2 vdd pmos_rvt nfin=4
Nmu1s pu1 upb1 vdd vdd pmos_rvt nfin=2
Nmu1d out mid pu1 vdd pmos_rvt nfin=2
Nmu0s pu0 upb0 vdd vdd pmos_rvt nfin=1
Nmu0d out mid pu0 vdd pmos_rvt nfin=1

* pull-down legs
Nmd3s pd3 dn3 vss vss nmos_rvt nfin=8
Nmd3d out mid pd3 vss nmos_rvt nfin=8
Nmd2s pd2 dn2 vss vss nmos_rvt nfin=4
Nmd2d out mid pd2 vss nmos_rvt nfin=4
Nmd1s pd1 dn1 vss vss nmos_rvt nfin=2
Nmd1d out mid pd1 vss nmos_rvt nfin=2
Nmd0s pd0 dn0 vss vss nmos_rvt nfin=1
Nmd0d out mid pd0 vss nmos_rvt nfin=1

* complement into its dummy load
Nmbp outb out vdd vdd pmos_rvt nfin=14
Nmbn outb out vss vss nmos_rvt nfin=10
Cdummy outb vss {20f*cscale}

Cw1 mid vss {cwire}
Cw2 upb3 vss {cwire}
Cw3 upb2 vss {cwire}
Cw4 upb1 vss {cwire}
Cw5 upb0 vss {cwire}
Cw6 pu3 vss {8*cwire}
Cw7 pd3 vss {8*cwire}
Cw8 pu2 vss {4*cwire}
Cw9 pd2 vss {4*cwire}
Cw10 pu1 vss {2*cwire}
Cw11 pd1 vss {2*cwire}
Cw12 pu0 vss {1*cwire}
Cw13 pd0 vss {1*cwire}
.ends
