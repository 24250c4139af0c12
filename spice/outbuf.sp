* output buffer: starved first stage with binary trim banks, balanced driver into 20 fF
.subckt outbuf in up3 up2 up1 up0 dn3 dn2 dn1 dn0 out outb vdd vss

* first stage
* Its rails come through the trim banks. The up bank strengthens the pull-down, so out rises
* earlier and falls later and its duty goes up; the dn bank does the opposite on the pull-up.
* Trimming here keeps the output edges symmetric, which the RC averagers need.
Nm1p mid in sp vdd pmos_rvt nfin=4 $ eight fins on x2
Nm1n mid in sn vss nmos_rvt nfin=4

* bank bases, always on
Nmbn sn vdd vss vss nmos_rvt nfin=6 $ sets the starving at code 0, and with it range against LSB
Nmbp sp vss vdd vdd pmos_rvt nfin=7 $ one fin more than the n base centres code 0

* up bank, bit k is 2^k units of a switch and a series device
Nmu3 un3 up3 vss vss nmos_rvt nfin=8
Nmv3 sn vdd un3 vss nmos_rvt nfin=8 $ series device halves the unit against the base
Nmu2 un2 up2 vss vss nmos_rvt nfin=4
Nmv2 sn vdd un2 vss nmos_rvt nfin=4
Nmu1 un1 up1 vss vss nmos_rvt nfin=2
Nmv1 sn vdd un1 vss nmos_rvt nfin=2
Nmu0 un0 up0 vss vss nmos_rvt nfin=1
Nmv0 sn vdd un0 vss nmos_rvt nfin=1

* dn bank
Nmd3 dp3 dnb3 vdd vdd pmos_rvt nfin=8
Nme3 sp vss dp3 vdd pmos_rvt nfin=8
Nmd2 dp2 dnb2 vdd vdd pmos_rvt nfin=4
Nme2 sp vss dp2 vdd pmos_rvt nfin=4
Nmd1 dp1 dnb1 vdd vdd pmos_rvt nfin=2
Nme1 sp vss dp1 vdd pmos_rvt nfin=2
Nmd0 dp0 dnb0 vdd vdd pmos_rvt nfin=1
Nme0 sp vss dp0 vdd pmos_rvt nfin=1
Nmi3p dnb3 dn3 vdd vdd pmos_rvt nfin=1
Nmi3n dnb3 dn3 vss vss nmos_rvt nfin=1
Nmi2p dnb2 dn2 vdd vdd pmos_rvt nfin=1
Nmi2n dnb2 dn2 vss vss nmos_rvt nfin=1
Nmi1p dnb1 dn1 vdd vdd pmos_rvt nfin=1
Nmi1n dnb1 dn1 vss vss nmos_rvt nfin=1
Nmi0p dnb0 dn0 vdd vdd pmos_rvt nfin=1
Nmi0n dnb0 dn0 vss vss nmos_rvt nfin=1

* second stage
Nm2p out mid vdd vdd pmos_rvt nfin=40 $ about 17 ps edges into 20 fF at typical
Nm2n out mid vss vss nmos_rvt nfin=33 $ equal rise and fall

* complement into its dummy load
Nm3p outb out vdd vdd pmos_rvt nfin=24 $ fast enough that outb stays a true complement
Nm3n outb out vss vss nmos_rvt nfin=20
Cdummy outb vss {20f*cscale}

Cw1 mid vss {cwire}
Cw2 sp vss {cwire}
Cw3 sn vss {cwire}
Cw4 dnb3 vss {cwire}
Cw5 dnb2 vss {cwire}
Cw6 dnb1 vss {cwire}
Cw7 dnb0 vss {cwire}
Cw8 un3 vss {8*cwire}
Cw9 un2 vss {4*cwire}
Cw10 un1 vss {2*cwire}
Cw11 un0 vss {cwire}
Cw12 dp3 vss {8*cwire}
Cw13 dp2 vss {4*cwire}
Cw14 dp1 vss {2*cwire}
Cw15 dp0 vss {cwire}
.ends
