* injection pulse generator with sampling clock replica
.subckt pulsegen ref_ck inj_en dly4 dly3 dly2 dly1 dly0 inj_n inj_p samp_ck vdd vss

* delayed inverse of ref_ck, sets the pulse width
Nmp1 d1 ref_ck vdd vdd pmos_rvt nfin=1
Nmn1 d1 ref_ck vss vss nmos_rvt nfin=1
Nmp2 d2 d1 vdd vdd pmos_rvt nfin=1
Nmn2 d2 d1 vss vss nmos_rvt nfin=1
Nmp3 db d2 vdd vdd pmos_rvt nfin=2
Nmn3 db d2 vss vss nmos_rvt nfin=2

* gated NAND, low for the pulse
Nmpa pb ref_ck vdd vdd pmos_rvt nfin=2
Nmpb pb db vdd vdd pmos_rvt nfin=2
Nmpc pb inj_en vdd vdd pmos_rvt nfin=2
Nmna pb ref_ck na vss nmos_rvt nfin=4
Nmnb na db nb vss nmos_rvt nfin=4
Nmnc nb inj_en vss vss nmos_rvt nfin=4

* complementary drivers
* inj_p passes through an always-on transmission gate so that it lines up with the inverter on inj_n.
Nmpn inj_n pb vdd vdd pmos_rvt nfin=5
Nmnn inj_n pb vss vss nmos_rvt nfin=5
Nmtn pb vdd inj_p vss nmos_rvt nfin=1
Nmtp pb vss inj_p vdd pmos_rvt nfin=1

* trimmed stage
* Bit k is 2^k unit cells (switch, keeper, capacitor and own net), so its wire load scales with the weight.
* The keeper holds an unused capacitor at vdd so that no net floats.
Nmps st ref_ck vdd vdd pmos_rvt nfin=2 $ rising edge is not timed
Nmns st ref_ck vss vss nmos_rvt nfin=3 $ sets the trim step with the unit capacitor
Nmk4 st dly4 c4 vss nmos_rvt nfin=16
Nmk3 st dly3 c3 vss nmos_rvt nfin=8
Nmk2 st dly2 c2 vss nmos_rvt nfin=4
Nmk1 st dly1 c1 vss nmos_rvt nfin=2
Nmk0 st dly0 c0 vss nmos_rvt nfin=1
Nmh4 c4 dly4 vdd vdd pmos_rvt nfin=16
Nmh3 c3 dly3 vdd vdd pmos_rvt nfin=8
Nmh2 c2 dly2 vdd vdd pmos_rvt nfin=4
Nmh1 c1 dly1 vdd vdd pmos_rvt nfin=2
Nmh0 c0 dly0 vdd vdd pmos_rvt nfin=1
Ck4 c4 vss {16*0.1f*cscale}
Ck3 c3 vss {8*0.1f*cscale}
Ck2 c2 vss {4*0.1f*cscale}
Ck1 c1 vss {2*0.1f*cscale}
Ck0 c0 vss {0.1f*cscale}
Cwk4 c4 vss {16*cwire}
Cwk3 c3 vss {8*cwire}
Cwk2 c2 vss {4*cwire}
Cwk1 c1 vss {2*cwire}
Cwk0 c0 vss {cwire}

* clock driver into three latches
Nmpe samp_ck st vdd vdd pmos_rvt nfin=6
Nmne samp_ck st vss vss nmos_rvt nfin=6

Cw1 d1 vss {cwire}
Cw2 d2 vss {cwire}
Cw5 db vss {cwire}
Cw6 pb vss {cwire}
Cw7 na vss {cwire}
Cw8 nb vss {cwire}
Cw9 st vss {cwire}
.ends
