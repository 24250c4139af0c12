* injection pulse generator with sampling clock replica
.subckt pulsegen ref_ck inj_en dly4 dly3 dly2 dly1 dly0 inj_n inj_p samp_ck vdd vss

* delayed inverse of ref_ck, sets the pulse width
Nmp1 d1 ref_ck vdd vdd pmos_rvt nfin=2 $ two small stages set the 19 ps width at typ
Nmn1 d1 ref_ck vss vss nmos_rvt nfin=2
Nmp2 d2 d1 vdd vdd pmos_rvt nfin=2
Nmn2 d2 d1 vss vss nmos_rvt nfin=2
Nmp3 db d2 vdd vdd pmos_rvt nfin=4 $ into the NAND's 24 fins
Nmn3 db d2 vss vss nmos_rvt nfin=4

* gated NAND, low for the pulse
Nmpa pb ref_ck vdd vdd pmos_rvt nfin=8 $ sharp pulse edges into both driver chains
Nmpb pb db vdd vdd pmos_rvt nfin=8
Nmpc pb inj_en vdd vdd pmos_rvt nfin=8
Nmna pb ref_ck na vss nmos_rvt nfin=16
Nmnb na db nb vss nmos_rvt nfin=16
Nmnc nb inj_en vss vss nmos_rvt nfin=16

* complementary drivers
* The inj_p chain has four inverters against three on inj_n, so the PMOS pulse centre lags the
* NMOS one by about 6 ps at typ (5 at fast, 9 at slow). With the centres aligned, the pair let an
* early rising edge go at 30 ps and a late one at 45 ps. The NMOS acting first pulls early edges
* harder and holds them longer. A lag of 11 ps at slow lost the falling-edge lock point.
Nmn1p n1 pb vdd vdd pmos_rvt nfin=8
Nmn1n n1 pb vss vss nmos_rvt nfin=8
Nmn2p n2 n1 vdd vdd pmos_rvt nfin=16
Nmn2n n2 n1 vss vss nmos_rvt nfin=16
Nmn3p inj_n n2 vdd vdd pmos_rvt nfin=48 $ taper of three into the 78-fin injection NMOS
Nmn3n inj_n n2 vss vss nmos_rvt nfin=48
Nmq1p q1 pb vdd vdd pmos_rvt nfin=4 $ small first stages set the lag of inj_p
Nmq1n q1 pb vss vss nmos_rvt nfin=4
Nmq2p p1 q1 vdd vdd pmos_rvt nfin=6
Nmq2n p1 q1 vss vss nmos_rvt nfin=6
Nmp2p p2 p1 vdd vdd pmos_rvt nfin=16
Nmp2n p2 p1 vss vss nmos_rvt nfin=16
Nmp3p inj_p p2 vdd vdd pmos_rvt nfin=48 $ the same last stage as inj_n, so the edges match
Nmp3n inj_p p2 vss vss nmos_rvt nfin=48

* sampling path
* samp_ck follows ref_ck, so it stays high for half a reference period. Two stages only, so that
* code 16 can sit about 5 ps ahead of the neutral point with the wide trim below.

* trimmed stage
* Bit k is 2^k unit cells (switch, keeper, capacitor and own net), so its wire load scales
* with the weight. The keeper holds an unused capacitor at vdd so that no net floats. A MOS
* capacitor with source and drain on the bit line was tried first and left gmin stepping
* with a singular matrix.
* The step is about 0.7 / 0.95 / 1.35 ps at fast / typ / slow, wider than 0.8 ps at slow,
* because fixed-seed latch mismatch spreads the balance over about 10 ps at typ and that spread
* must fit between codes 6 and 25 at fast. A freshly switched-in bit starts from the keeper's
* full vdd and delays samp_ck by up to 4 ps in its first cycle only.
Nmps1 st ref_ck s2 vdd pmos_rvt nfin=3 $ stacked like the pull-down, rising edge is not timed
Nmps2 s2 ref_ck vdd vdd pmos_rvt nfin=3
Nmns1 st ref_ck s1 vss nmos_rvt nfin=3 $ weak stacked pull-down sets the wide trim step
Nmns2 s1 ref_ck vss vss nmos_rvt nfin=3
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
Nmpe samp_ck st vdd vdd pmos_rvt nfin=8 $ high threshold catches st's slow fall early, three latch clocks
Nmne samp_ck st vss vss nmos_rvt nfin=4

Cw1 d1 vss {cwire}
Cw2 d2 vss {cwire}
Cw3 db vss {cwire}
Cw4 pb vss {cwire}
Cw5 na vss {cwire}
Cw6 nb vss {cwire}
Cw7 st vss {cwire}
Cw8 s1 vss {cwire}
Cw9 s2 vss {cwire}
Cw10 n1 vss {cwire}
Cw11 n2 vss {cwire}
Cw12 p1 vss {cwire}
Cw13 p2 vss {cwire}
Cw14 q1 vss {cwire}
.ends
