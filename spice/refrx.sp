* reference receiver: tapered inverter chain
.subckt refrx ref_in ref_ck vdd vss
Nmp1 r1 ref_in vdd vdd pmos_rvt nfin=2 $ small input load on the 100 ohm source
Nmn1 r1 ref_in vss vss nmos_rvt nfin=2
Nmp2 r2 r1 vdd vdd pmos_rvt nfin=4
Nmn2 r2 r1 vss vss nmos_rvt nfin=4
Nmp3 r3 r2 vdd vdd pmos_rvt nfin=8
Nmn3 r3 r2 vss vss nmos_rvt nfin=8
Nmp4 ref_ck r3 vdd vdd pmos_rvt nfin=12 $ sharp edges into the pulse generator and its replica
Nmn4 ref_ck r3 vss vss nmos_rvt nfin=12
Cw1 r1 vss {cwire}
Cw2 r2 vss {cwire}
Cw3 r3 vss {cwire}
.ends
