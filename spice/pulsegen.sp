* injection pulse generator with sampling clock replica
.subckt pulsegen ref_ck inj_en fall dly4 dly3 dly2 dly1 dly0 inj_n inj_p samp_ck vdd vss

* edge polarity
* The pulse that pulls an early edge back acts first: inj_n on a rising x0 edge, inj_p on a
* falling one. With the two pulses centred together the pair let an early rising edge go at 30 ps
* and a late one at 45 ps, and a lag of one pulse behind the other pulls early edges harder and
* holds them longer. A fixed lag on inj_p left the falling-edge lock point with a third of the
* rising point's slope, so fall, the edge polarity the logic holds, picks which pulse lags.
Nmfp fall_b fall vdd vdd pmos_rvt nfin=2 $ local complement for the switches
Nmfn fall_b fall vss vss nmos_rvt nfin=2

* reference buffers
* Each pulse has its own copy of ref_ck, delayed by a load behind a transmission gate, which the
* lagging pulse switches in. The lag is added on the reference's full-swing edge, because a load
* on the 19 ps pulse itself ate the pulse. The inj_p chain has one inverter more than the inj_n
* chain, so the inj_n copy carries a fixed load that lines the unlagged centres up, and the
* sampling path has the same buffers and fixed load, so that it follows the pulses over corners.
* An unused load is held at vdd by a keeper; a switch is only thrown when the held edge changes
* polarity, so the keeper's charge affects one pulse.
Nmbn1p an ref_ck vdd vdd pmos_rvt nfin=4 $ small first stage, so a few fF give the lag
Nmbn1n an ref_ck vss vss nmos_rvt nfin=4
Nmbn2p rn an vdd vdd pmos_rvt nfin=8 $ into the NAND's 24 fins and the width chain
Nmbn2n rn an vss vss nmos_rvt nfin=8
Nmfnp fn an vdd vdd pmos_rvt nfin=11 $ gate load that makes up for the inj_p chain's extra inverter
Nmfnn fn an vss vss nmos_rvt nfin=11
Nmsn_n an fall ln vss nmos_rvt nfin=4 $ inj_n lags on a falling edge
Nmsn_p an fall_b ln vdd pmos_rvt nfin=4
Nmkn ln fall vdd vdd pmos_rvt nfin=1
Cln ln vss {3.2f*cscale} $ a lag of 7.7 ps at typ, 5.5 at fast and 10.5 at slow
Nmbp1p ap ref_ck vdd vdd pmos_rvt nfin=4
Nmbp1n ap ref_ck vss vss nmos_rvt nfin=4
Nmbp2p rp ap vdd vdd pmos_rvt nfin=8
Nmbp2n rp ap vss vss nmos_rvt nfin=8
Nmsp_n ap fall_b lp vss nmos_rvt nfin=4 $ inj_p lags on a rising edge
Nmsp_p ap fall lp vdd pmos_rvt nfin=4
Nmkp lp fall_b vdd vdd pmos_rvt nfin=1
Clp lp vss {3.2f*cscale} $ the same lag for inj_p
Nmbs1p as ref_ck vdd vdd pmos_rvt nfin=4 $ the same buffers for samp_ck
Nmbs1n as ref_ck vss vss nmos_rvt nfin=4
Nmbs2p rs as vdd vdd pmos_rvt nfin=8
Nmbs2n rs as vss vss nmos_rvt nfin=8
Nmfsp fs as vdd vdd pmos_rvt nfin=11 $ the inj_n copy's gate load, so samp_ck follows the pulses over corners
Nmfsn fs as vss vss nmos_rvt nfin=11
Cfs as vss {0.55f*cscale} $ places code 16 against the lock points; without it the slow balance sat at 20.7

* pulse formers, one for each polarity
* A delayed inverse of the reference sets the width, and a gated NAND is low for the pulse.
Nmn1a d1n rn vdd vdd pmos_rvt nfin=2 $ two small stages set the 19 ps width at typ
Nmn1b d1n rn vss vss nmos_rvt nfin=2
Nmn2a d2n d1n vdd vdd pmos_rvt nfin=2
Nmn2b d2n d1n vss vss nmos_rvt nfin=2
Nmn3a dbn d2n vdd vdd pmos_rvt nfin=4 $ into the NAND's 24 fins
Nmn3b dbn d2n vss vss nmos_rvt nfin=4
Nmnpa pbn rn vdd vdd pmos_rvt nfin=8 $ sharp pulse edges into the driver chain
Nmnpb pbn dbn vdd vdd pmos_rvt nfin=8
Nmnpc pbn inj_en vdd vdd pmos_rvt nfin=8
Nmnna pbn rn nan vss nmos_rvt nfin=16
Nmnnb nan dbn nbn vss nmos_rvt nfin=16
Nmnnc nbn inj_en vss vss nmos_rvt nfin=16
Nmp1a d1p rp vdd vdd pmos_rvt nfin=2
Nmp1b d1p rp vss vss nmos_rvt nfin=2
Nmp2a d2p d1p vdd vdd pmos_rvt nfin=2
Nmp2b d2p d1p vss vss nmos_rvt nfin=2
Nmp3a dbp d2p vdd vdd pmos_rvt nfin=4
Nmp3b dbp d2p vss vss nmos_rvt nfin=4
Nmppa pbp rp vdd vdd pmos_rvt nfin=8
Nmppb pbp dbp vdd vdd pmos_rvt nfin=8
Nmppc pbp inj_en vdd vdd pmos_rvt nfin=8
Nmpna pbp rp nap vss nmos_rvt nfin=16
Nmpnb nap dbp nbp vss nmos_rvt nfin=16
Nmpnc nbp inj_en vss vss nmos_rvt nfin=16

* drivers
Nmn1p n1 pbn vdd vdd pmos_rvt nfin=8
Nmn1n n1 pbn vss vss nmos_rvt nfin=8
Nmn2p n2 n1 vdd vdd pmos_rvt nfin=16
Nmn2n n2 n1 vss vss nmos_rvt nfin=16
Nmn3p inj_n n2 vdd vdd pmos_rvt nfin=48 $ taper of three into the 78-fin injection NMOS
Nmn3n inj_n n2 vss vss nmos_rvt nfin=48
Nmq1p q1 pbp vdd vdd pmos_rvt nfin=4 $ inj_p needs one inversion more
Nmq1n q1 pbp vss vss nmos_rvt nfin=4
Nmq2p p1 q1 vdd vdd pmos_rvt nfin=6
Nmq2n p1 q1 vss vss nmos_rvt nfin=6
Nmp2p p2 p1 vdd vdd pmos_rvt nfin=16
Nmp2n p2 p1 vss vss nmos_rvt nfin=16
Nmp3p inj_p p2 vdd vdd pmos_rvt nfin=48 $ the same last stage as inj_n, so the edges match
Nmp3n inj_p p2 vss vss nmos_rvt nfin=48

* sampling path
* samp_ck follows rs, its copy of ref_ck, so it stays high for half a reference period. Two stages
* after the copy only, so that the balance sits near code 16 with the wide trim below.

* trimmed stage
* Bit k is 2^k unit cells (switch, keeper, capacitor and own net), so its wire load scales
* with the weight. The keeper holds an unused capacitor at vdd so that no net floats. A MOS
* capacitor with source and drain on the bit line was tried first and left gmin stepping
* with a singular matrix.
* The step is about 0.7 / 0.95 / 1.35 ps at fast / typ / slow, wider than 0.8 ps at slow,
* because fixed-seed latch mismatch spreads the balance over about 10 ps at typ and that spread
* must fit between codes 6 and 25 at fast. A freshly switched-in bit starts from the keeper's
* full vdd and delays samp_ck by up to 4 ps in its first cycle only.
Nmps1 st rs s2 vdd pmos_rvt nfin=3 $ stacked like the pull-down, rising edge is not timed
Nmps2 s2 rs vdd vdd pmos_rvt nfin=3
Nmns1 st rs s1 vss nmos_rvt nfin=3 $ weak stacked pull-down sets the wide trim step
Nmns2 s1 rs vss vss nmos_rvt nfin=3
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

Cw1 d1n vss {cwire}
Cw2 d2n vss {cwire}
Cw3 dbn vss {cwire}
Cw4 pbn vss {cwire}
Cw5 nan vss {cwire}
Cw6 nbn vss {cwire}
Cw7 d1p vss {cwire}
Cw8 d2p vss {cwire}
Cw9 dbp vss {cwire}
Cw10 pbp vss {cwire}
Cw11 nap vss {cwire}
Cw12 nbp vss {cwire}
Cw13 an vss {cwire}
Cw14 ap vss {cwire}
Cw15 as vss {cwire}
Cw16 rn vss {cwire}
Cw17 rp vss {cwire}
Cw18 rs vss {cwire}
Cw19 ln vss {cwire}
Cw20 lp vss {cwire}
Cw21 fall_b vss {cwire}
Cw22 st vss {cwire}
Cw23 s1 vss {cwire}
Cw24 s2 vss {cwire}
Cw25 n1 vss {cwire}
Cw26 n2 vss {cwire}
Cw27 q1 vss {cwire}
Cw28 p1 vss {cwire}
Cw29 p2 vss {cwire}
.ends
