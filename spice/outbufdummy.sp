* dummy of the output buffer's input stage, so every ring node carries the same load
.subckt outbufdummy x vdd vss
Nmp1 mid x sp vdd pmos_rvt nfin=4 $ as outbuf's first stage
Nmn1 mid x sn vss nmos_rvt nfin=4
Rp sp vdd {22k*rscale} $ outbuf's rails at code 0
Rn sn vss {22k*rscale}
Nmp2 vdd mid vdd vdd pmos_rvt nfin=8 $ gate load of the second stage
Nmn2 vss mid vss vss nmos_rvt nfin=7
Cw1 mid vss {cwire}
Cw2 sp vss {cwire}
Cw3 sn vss {cwire}
.ends
