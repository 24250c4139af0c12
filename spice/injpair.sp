* injection pair: NMOS and PMOS pull the node toward mid-rail together
.subckt injpair x inj_n inj_p vdd vss
Nmn x inj_n vss vss nmos_rvt nfin=78 $ beta near 0.28 on the 6.4 GHz ring at every corner
Nmp x inj_p vdd vdd pmos_rvt nfin=104 $ 4:3 on the NMOS, so the pulse moves rising and falling edges alike
.ends
