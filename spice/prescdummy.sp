* dummy of the prescaler's input stage, so every ring node carries the same load
.subckt prescdummy x vdd vss
Nmp1 ckb x vdd vdd pmos_rvt nfin=1 $ as presc23's input inverter
Nmn1 ckb x vss vss nmos_rvt nfin=1
Nmp2 clk ckb vdd vdd pmos_rvt nfin=3 $ its clock buffer, for the same Miller load
Nmn2 clk ckb vss vss nmos_rvt nfin=3
Cw1 ckb vss {cwire}
Cw2 clk vss {cwire}
.ends
