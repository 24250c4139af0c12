* injection pair: NMOS and PMOS pull the node toward mid-rail together
.subckt injpair x inj_n inj_p vdd vss
Nmn x inj_n vss vss nmos_rvt nfin=72 $ keeps the injection bandwidth under 40 MHz with the wire loads doubled
Nmp x inj_p vdd vdd pmos_rvt nfin=96 $ 4:3 on the NMOS, so the pulse moves rising and falling edges alike
.ends
