* dummy of the output buffer's input stage, so every ring node carries the same load
.subckt outbufdummy x vdd vss
Nmp1 mid x vdd vdd pmos_rvt nfin=4 $ as outbuf's first stage, rails direct
Nmn1 mid x vss vss nmos_rvt nfin=4
Nmp2 vdd mid vdd vdd pmos_rvt nfin=40 $ gate load of the output driver
Nmn2 vss mid vss vss nmos_rvt nfin=33
Cw1 mid vss {cwire}
.ends
