* injection pair: NMOS and PMOS pull the node toward mid-rail together
.subckt injpair x inj_n inj_p vdd vss
Nmn x inj_n vss vss nmos_rvt nfin=4
Nmp x inj_p vdd vdd pmos_rvt nfin=4
.ends
