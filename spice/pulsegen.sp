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
* chain, so the inj_n copy carries a fixed load that lines the unlagged centres up. The sampling
* path's copy is three times as strong, because on a 4-fin stage the wire alone moved samp_ck by
* 0.4 ps when it doubled, and its fixed delay comes from a capacitor instead.
* An unused load is held at vdd by a keeper. fall changes on the falling ref_ck edge, while both
* copies sit at vdd like the keeper, so a switch thrown then dumps no charge on a low node. While
* the loop acquires, fall can change at every window crossing, and a flip two cycles before a pulse
* moved that pulse's correction by less than 0.1 ps at typ (make fall-toggle).
Nmbn1p an ref_ck vdd vdd pmos_rvt nfin=4 $ small first stage, so a few fF give the lag
Nmbn1n an ref_ck vss vss nmos_rvt nfin=4
Nmbn2p rn an vdd vdd pmos_rvt nfin=8 $ into the NAND's 24 fins and the width chain
Nmbn2n rn an vss vss nmos_rvt nfin=8
Nmfnp fn an vdd vdd pmos_rvt nfin=7 $ gate load that makes up for the inj_p chain's extra inverter
Nmfnn fn an vss vss nmos_rvt nfin=7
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
Nmbs1p as ref_ck vdd vdd pmos_rvt nfin=12 $ samp_ck's copy, strong against the wire
Nmbs1n as ref_ck vss vss nmos_rvt nfin=12
Nmbs2p rs as vdd vdd pmos_rvt nfin=24 $ into the trimmed stage's 28 fins
Nmbs2n rs as vss vss nmos_rvt nfin=24
Nmfsp fs as vdd vdd pmos_rvt nfin=7 $ the inj_n copy's gate load, so samp_ck follows the pulses over corners
Nmfsn fs as vss vss nmos_rvt nfin=7
Nmrsa gs rs vdd vdd pmos_rvt nfin=4 $ stands for the width chain's first stage on rn and rp
Nmrsb gs rs vss vss nmos_rvt nfin=4
Cfs as vss {8.5f*cscale} $ fixed delay that places code 16 against the lock points, slower at slow like the pulses

* pulse formers, one for each polarity
* A delayed inverse of the reference sets the width, and a gated NAND is low for the pulse.
* The width chain is sized so that gate and drain load outweigh the wire on every node, because
* the width and with it beta followed the wire load: with 2-fin stages a doubled wire load widened
* the pulse by 4.7 ps at typ. A wire delay is the wire load times the driver's resistance, so the
* stages are strong and the 19 ps comes from the gate load g1n.
Nmn1a d1n rn vdd vdd pmos_rvt nfin=8
Nmn1b d1n rn vss vss nmos_rvt nfin=8
Nmng1a g1n d1n vdd vdd pmos_rvt nfin=21 $ gate load that sets the 19 ps width at typ
Nmng1b g1n d1n vss vss nmos_rvt nfin=21
Nmn2a d2n d1n vdd vdd pmos_rvt nfin=16
Nmn2b d2n d1n vss vss nmos_rvt nfin=16
Nmn3a dbn d2n vdd vdd pmos_rvt nfin=32 $ into the NAND's 24 fins
Nmn3b dbn d2n vss vss nmos_rvt nfin=32
Nmnpa pbn rn vdd vdd pmos_rvt nfin=8 $ sharp pulse edges into the driver chain
Nmnpb pbn dbn vdd vdd pmos_rvt nfin=8
Nmnpc pbn inj_en vdd vdd pmos_rvt nfin=8
Nmnna pbn rn nan vss nmos_rvt nfin=16
Nmnnb nan dbn nbn vss nmos_rvt nfin=16
Nmnnc nbn inj_en vss vss nmos_rvt nfin=16
Nmp1a d1p rp vdd vdd pmos_rvt nfin=8
Nmp1b d1p rp vss vss nmos_rvt nfin=8
Nmpg1a g1p d1p vdd vdd pmos_rvt nfin=21
Nmpg1b g1p d1p vss vss nmos_rvt nfin=21
Nmp2a d2p d1p vdd vdd pmos_rvt nfin=16
Nmp2b d2p d1p vss vss nmos_rvt nfin=16
Nmp3a dbp d2p vdd vdd pmos_rvt nfin=32
Nmp3b dbp d2p vss vss nmos_rvt nfin=32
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
Nmn3p inj_n n2 vdd vdd pmos_rvt nfin=48 $ taper of three into the 72-fin injection NMOS
Nmn3n inj_n n2 vss vss nmos_rvt nfin=48
Nmq1p q1 pbp vdd vdd pmos_rvt nfin=8 $ inj_p needs one inversion more, strong so the lag holds with more wire
Nmq1n q1 pbp vss vss nmos_rvt nfin=8
Nmq2p p1 q1 vdd vdd pmos_rvt nfin=12
Nmq2n p1 q1 vss vss nmos_rvt nfin=12
Nmp2p p2 p1 vdd vdd pmos_rvt nfin=16
Nmp2n p2 p1 vss vss nmos_rvt nfin=16
Nmp3p inj_p p2 vdd vdd pmos_rvt nfin=48 $ the same last stage as inj_n, so the edges match
Nmp3n inj_p p2 vss vss nmos_rvt nfin=48

* sampling path
* samp_ck follows rs, its copy of ref_ck, so it stays high for half a reference period. Two stages
* after the copy only, so that the balance sits near code 16 with the wide trim below.

* trimmed stage
* Bit k is 2^k unit cells (switch, keeper, capacitor and own net), so its wire load scales
* with the weight, and each cell's devices are drawn on their own, so each carries its own
* mismatch. Drawn as one 16-fin switch and keeper, the MSB took the whole 15 mV of a seed's
* delvtrand: in one seed at typ it moved samp_ck 7 ps more than its weight, and in another code
* 16 came 3 ps earlier than code 15. The keeper holds an unused capacitor at vdd so that no net floats.
* A MOS capacitor with source and drain on the bit line was tried first and left gmin stepping
* with a singular matrix.
* Each cell's capacitor is ten times its own wire, and the pull-down is strong enough for a step
* of about 1 ps on it, so the step hardly follows the wire. With 0.1 fF a cell beside its 0.15 fF
* wire, doubling every wire made the step 1.3 times larger and the balance fell by 5 to 6 codes.
* The cells' capacitors scale with the passives and the pull-down with the devices, so the step
* spreads less over corners than the fixed delay does, which Cfs sets.
* A freshly switched-in cell starts from the keeper's full vdd and delays samp_ck in its first
* cycle only.
Nmps1 st rs s2 vdd pmos_rvt nfin=4 $ stacked like the pull-down, rising edge is not timed
Nmps2 s2 rs vdd vdd pmos_rvt nfin=4
Nmns1 st rs s1 vss nmos_rvt nfin=10 $ stacked pull-down, sets the step with the cell capacitors
Nmns2 s1 rs vss vss nmos_rvt nfin=10
* bit 4: 16 unit cells
Nmk4_0 st dly4 c4_0 vss nmos_rvt nfin=3 $ a device a cell, so each switch carries its own mismatch
Nmh4_0 c4_0 dly4 vdd vdd pmos_rvt nfin=1
Ck4_0 c4_0 vss {1.5f*cscale}
Cwk4_0 c4_0 vss {cwire}
Nmk4_1 st dly4 c4_1 vss nmos_rvt nfin=3
Nmh4_1 c4_1 dly4 vdd vdd pmos_rvt nfin=1
Ck4_1 c4_1 vss {1.5f*cscale}
Cwk4_1 c4_1 vss {cwire}
Nmk4_2 st dly4 c4_2 vss nmos_rvt nfin=3
Nmh4_2 c4_2 dly4 vdd vdd pmos_rvt nfin=1
Ck4_2 c4_2 vss {1.5f*cscale}
Cwk4_2 c4_2 vss {cwire}
Nmk4_3 st dly4 c4_3 vss nmos_rvt nfin=3
Nmh4_3 c4_3 dly4 vdd vdd pmos_rvt nfin=1
Ck4_3 c4_3 vss {1.5f*cscale}
Cwk4_3 c4_3 vss {cwire}
Nmk4_4 st dly4 c4_4 vss nmos_rvt nfin=3
Nmh4_4 c4_4 dly4 vdd vdd pmos_rvt nfin=1
Ck4_4 c4_4 vss {1.5f*cscale}
Cwk4_4 c4_4 vss {cwire}
Nmk4_5 st dly4 c4_5 vss nmos_rvt nfin=3
Nmh4_5 c4_5 dly4 vdd vdd pmos_rvt nfin=1
Ck4_5 c4_5 vss {1.5f*cscale}
Cwk4_5 c4_5 vss {cwire}
Nmk4_6 st dly4 c4_6 vss nmos_rvt nfin=3
Nmh4_6 c4_6 dly4 vdd vdd pmos_rvt nfin=1
Ck4_6 c4_6 vss {1.5f*cscale}
Cwk4_6 c4_6 vss {cwire}
Nmk4_7 st dly4 c4_7 vss nmos_rvt nfin=3
Nmh4_7 c4_7 dly4 vdd vdd pmos_rvt nfin=1
Ck4_7 c4_7 vss {1.5f*cscale}
Cwk4_7 c4_7 vss {cwire}
Nmk4_8 st dly4 c4_8 vss nmos_rvt nfin=3
Nmh4_8 c4_8 dly4 vdd vdd pmos_rvt nfin=1
Ck4_8 c4_8 vss {1.5f*cscale}
Cwk4_8 c4_8 vss {cwire}
Nmk4_9 st dly4 c4_9 vss nmos_rvt nfin=3
Nmh4_9 c4_9 dly4 vdd vdd pmos_rvt nfin=1
Ck4_9 c4_9 vss {1.5f*cscale}
Cwk4_9 c4_9 vss {cwire}
Nmk4_10 st dly4 c4_10 vss nmos_rvt nfin=3
Nmh4_10 c4_10 dly4 vdd vdd pmos_rvt nfin=1
Ck4_10 c4_10 vss {1.5f*cscale}
Cwk4_10 c4_10 vss {cwire}
Nmk4_11 st dly4 c4_11 vss nmos_rvt nfin=3
Nmh4_11 c4_11 dly4 vdd vdd pmos_rvt nfin=1
Ck4_11 c4_11 vss {1.5f*cscale}
Cwk4_11 c4_11 vss {cwire}
Nmk4_12 st dly4 c4_12 vss nmos_rvt nfin=3
Nmh4_12 c4_12 dly4 vdd vdd pmos_rvt nfin=1
Ck4_12 c4_12 vss {1.5f*cscale}
Cwk4_12 c4_12 vss {cwire}
Nmk4_13 st dly4 c4_13 vss nmos_rvt nfin=3
Nmh4_13 c4_13 dly4 vdd vdd pmos_rvt nfin=1
Ck4_13 c4_13 vss {1.5f*cscale}
Cwk4_13 c4_13 vss {cwire}
Nmk4_14 st dly4 c4_14 vss nmos_rvt nfin=3
Nmh4_14 c4_14 dly4 vdd vdd pmos_rvt nfin=1
Ck4_14 c4_14 vss {1.5f*cscale}
Cwk4_14 c4_14 vss {cwire}
Nmk4_15 st dly4 c4_15 vss nmos_rvt nfin=3
Nmh4_15 c4_15 dly4 vdd vdd pmos_rvt nfin=1
Ck4_15 c4_15 vss {1.5f*cscale}
Cwk4_15 c4_15 vss {cwire}
* bit 3: 8 unit cells
Nmk3_0 st dly3 c3_0 vss nmos_rvt nfin=3
Nmh3_0 c3_0 dly3 vdd vdd pmos_rvt nfin=1
Ck3_0 c3_0 vss {1.5f*cscale}
Cwk3_0 c3_0 vss {cwire}
Nmk3_1 st dly3 c3_1 vss nmos_rvt nfin=3
Nmh3_1 c3_1 dly3 vdd vdd pmos_rvt nfin=1
Ck3_1 c3_1 vss {1.5f*cscale}
Cwk3_1 c3_1 vss {cwire}
Nmk3_2 st dly3 c3_2 vss nmos_rvt nfin=3
Nmh3_2 c3_2 dly3 vdd vdd pmos_rvt nfin=1
Ck3_2 c3_2 vss {1.5f*cscale}
Cwk3_2 c3_2 vss {cwire}
Nmk3_3 st dly3 c3_3 vss nmos_rvt nfin=3
Nmh3_3 c3_3 dly3 vdd vdd pmos_rvt nfin=1
Ck3_3 c3_3 vss {1.5f*cscale}
Cwk3_3 c3_3 vss {cwire}
Nmk3_4 st dly3 c3_4 vss nmos_rvt nfin=3
Nmh3_4 c3_4 dly3 vdd vdd pmos_rvt nfin=1
Ck3_4 c3_4 vss {1.5f*cscale}
Cwk3_4 c3_4 vss {cwire}
Nmk3_5 st dly3 c3_5 vss nmos_rvt nfin=3
Nmh3_5 c3_5 dly3 vdd vdd pmos_rvt nfin=1
Ck3_5 c3_5 vss {1.5f*cscale}
Cwk3_5 c3_5 vss {cwire}
Nmk3_6 st dly3 c3_6 vss nmos_rvt nfin=3
Nmh3_6 c3_6 dly3 vdd vdd pmos_rvt nfin=1
Ck3_6 c3_6 vss {1.5f*cscale}
Cwk3_6 c3_6 vss {cwire}
Nmk3_7 st dly3 c3_7 vss nmos_rvt nfin=3
Nmh3_7 c3_7 dly3 vdd vdd pmos_rvt nfin=1
Ck3_7 c3_7 vss {1.5f*cscale}
Cwk3_7 c3_7 vss {cwire}
* bit 2: 4 unit cells
Nmk2_0 st dly2 c2_0 vss nmos_rvt nfin=3
Nmh2_0 c2_0 dly2 vdd vdd pmos_rvt nfin=1
Ck2_0 c2_0 vss {1.5f*cscale}
Cwk2_0 c2_0 vss {cwire}
Nmk2_1 st dly2 c2_1 vss nmos_rvt nfin=3
Nmh2_1 c2_1 dly2 vdd vdd pmos_rvt nfin=1
Ck2_1 c2_1 vss {1.5f*cscale}
Cwk2_1 c2_1 vss {cwire}
Nmk2_2 st dly2 c2_2 vss nmos_rvt nfin=3
Nmh2_2 c2_2 dly2 vdd vdd pmos_rvt nfin=1
Ck2_2 c2_2 vss {1.5f*cscale}
Cwk2_2 c2_2 vss {cwire}
Nmk2_3 st dly2 c2_3 vss nmos_rvt nfin=3
Nmh2_3 c2_3 dly2 vdd vdd pmos_rvt nfin=1
Ck2_3 c2_3 vss {1.5f*cscale}
Cwk2_3 c2_3 vss {cwire}
* bit 1: 2 unit cells
Nmk1_0 st dly1 c1_0 vss nmos_rvt nfin=3
Nmh1_0 c1_0 dly1 vdd vdd pmos_rvt nfin=1
Ck1_0 c1_0 vss {1.5f*cscale}
Cwk1_0 c1_0 vss {cwire}
Nmk1_1 st dly1 c1_1 vss nmos_rvt nfin=3
Nmh1_1 c1_1 dly1 vdd vdd pmos_rvt nfin=1
Ck1_1 c1_1 vss {1.5f*cscale}
Cwk1_1 c1_1 vss {cwire}
* bit 0: 1 unit cell
Nmk0_0 st dly0 c0_0 vss nmos_rvt nfin=3
Nmh0_0 c0_0 dly0 vdd vdd pmos_rvt nfin=1
Ck0_0 c0_0 vss {1.5f*cscale}
Cwk0_0 c0_0 vss {cwire}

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
Cw30 g1n vss {cwire}
Cw31 g1p vss {cwire}
Cw32 gs vss {cwire}
.ends
