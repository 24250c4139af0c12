* fine-bit drivers: two inverters a bit, every bit at the MSB's fanouts
.subckt finedrv in8 in7 in6 in5 in4 in3 in2 in1 in0 f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss

* Bit k drives 3 x 2^k fin pairs of gate in the three banks. Every bit runs at the MSB's
* fanouts (5.7 into m, 5.66 into f) from the same 24-fin load on its kit buffer, so the nine
* bit lines cross mid-rail together at a carry. At that load the path's rising and falling
* delays also agree, which matters because the MSB's line moves against the others at a carry.
* Stages stop at two fins to keep the fixed wire load a small share of a node, and gate
* capacitors make up the rest of a small bit's load. They come in PMOS and NMOS pairs so that
* both edges see the same charge, and their fins were trimmed at the slow corner.

* f8: 768 fin pairs of bank input
Np1_8 m8 in8 vdd vdd pmos_rvt nfin=24 $ kit buffer at fanout 4, rise and fall equal
Nn1_8 m8 in8 vss vss nmos_rvt nfin=24 $ kit buffer at fanout 4, rise and fall equal
Np2_8 f8 m8 vdd vdd pmos_rvt nfin=136 $ 768 + wire at fanout 5.66
Nn2_8 f8 m8 vss vss nmos_rvt nfin=136 $ 768 + wire at fanout 5.66
Cm8 m8 vss {cwire}

* f7: 384 fin pairs of bank input
Np1_7 m7 in7 vdd vdd pmos_rvt nfin=12 $ MSB / 2
Nn1_7 m7 in7 vss vss nmos_rvt nfin=12 $ MSB / 2
Np2_7 f7 m7 vdd vdd pmos_rvt nfin=68 $ MSB / 2
Nn2_7 f7 m7 vss vss nmos_rvt nfin=68 $ MSB / 2
Cm7 m7 vss {cwire}
Ncp_in7 vdd in7 vdd vdd pmos_rvt nfin=12 $ kit buffer load up to 24, trimmed
Ncn_in7 vss in7 vss vss nmos_rvt nfin=12 $ kit buffer load up to 24, trimmed

* f6: 192 fin pairs of bank input
Np1_6 m6 in6 vdd vdd pmos_rvt nfin=6 $ MSB / 4
Nn1_6 m6 in6 vss vss nmos_rvt nfin=6 $ MSB / 4
Np2_6 f6 m6 vdd vdd pmos_rvt nfin=34 $ MSB / 4
Nn2_6 f6 m6 vss vss nmos_rvt nfin=34 $ MSB / 4
Cm6 m6 vss {cwire}
Ncp_in6 vdd in6 vdd vdd pmos_rvt nfin=18 $ kit buffer load up to 24, trimmed
Ncn_in6 vss in6 vss vss nmos_rvt nfin=18 $ kit buffer load up to 24, trimmed

* f5: 96 fin pairs of bank input
Np1_5 m5 in5 vdd vdd pmos_rvt nfin=4 $ (17 + wire) / 5.7, rounded up
Nn1_5 m5 in5 vss vss nmos_rvt nfin=4 $ (17 + wire) / 5.7, rounded up
Np2_5 f5 m5 vdd vdd pmos_rvt nfin=17 $ (96 + wire) / 5.66, rounded
Nn2_5 f5 m5 vss vss nmos_rvt nfin=17 $ (96 + wire) / 5.66, rounded
Cm5 m5 vss {cwire}
Ncp_in5 vdd in5 vdd vdd pmos_rvt nfin=21 $ kit buffer load up to 24, trimmed
Ncn_in5 vss in5 vss vss nmos_rvt nfin=21 $ kit buffer load up to 24, trimmed
Ncp_m5 vdd m5 vdd vdd pmos_rvt nfin=4 $ m5 at 5.7 x 4
Ncn_m5 vss m5 vss vss nmos_rvt nfin=4 $ m5 at 5.7 x 4

* f4: 48 fin pairs of bank input
Np1_4 m4 in4 vdd vdd pmos_rvt nfin=2 $ smallest stage
Nn1_4 m4 in4 vss vss nmos_rvt nfin=2 $ smallest stage
Np2_4 f4 m4 vdd vdd pmos_rvt nfin=9 $ (48 + wire) / 5.66, rounded
Nn2_4 f4 m4 vss vss nmos_rvt nfin=9 $ (48 + wire) / 5.66, rounded
Cm4 m4 vss {cwire}
Ncp_in4 vdd in4 vdd vdd pmos_rvt nfin=23 $ kit buffer load up to 24, trimmed
Ncn_in4 vss in4 vss vss nmos_rvt nfin=23 $ kit buffer load up to 24, trimmed
Ncp_m4 vdd m4 vdd vdd pmos_rvt nfin=1 $ m4 at 5.7 x 2
Ncn_m4 vss m4 vss vss nmos_rvt nfin=1 $ m4 at 5.7 x 2

* f3: 24 fin pairs of bank input
Np1_3 m3 in3 vdd vdd pmos_rvt nfin=2 $ smallest stage
Nn1_3 m3 in3 vss vss nmos_rvt nfin=2 $ smallest stage
Np2_3 f3 m3 vdd vdd pmos_rvt nfin=5 $ (24 + wire) / 5.66, rounded
Nn2_3 f3 m3 vss vss nmos_rvt nfin=5 $ (24 + wire) / 5.66, rounded
Cm3 m3 vss {cwire}
Ncp_in3 vdd in3 vdd vdd pmos_rvt nfin=23 $ kit buffer load up to 24, trimmed
Ncn_in3 vss in3 vss vss nmos_rvt nfin=23 $ kit buffer load up to 24, trimmed
Ncp_m3 vdd m3 vdd vdd pmos_rvt nfin=5 $ m3 at 5.7 x 2
Ncn_m3 vss m3 vss vss nmos_rvt nfin=5 $ m3 at 5.7 x 2
Ncp_f3 vdd f3 vdd vdd pmos_rvt nfin=3 $ f3 at 5.66 x 5
Ncn_f3 vss f3 vss vss nmos_rvt nfin=3 $ f3 at 5.66 x 5

* f2: 12 fin pairs of bank input
Np1_2 m2 in2 vdd vdd pmos_rvt nfin=2 $ smallest stage
Nn1_2 m2 in2 vss vss nmos_rvt nfin=2 $ smallest stage
Np2_2 f2 m2 vdd vdd pmos_rvt nfin=3 $ (12 + wire) / 5.66, rounded
Nn2_2 f2 m2 vss vss nmos_rvt nfin=3 $ (12 + wire) / 5.66, rounded
Cm2 m2 vss {cwire}
Ncp_in2 vdd in2 vdd vdd pmos_rvt nfin=24 $ kit buffer load up to 24, trimmed
Ncn_in2 vss in2 vss vss nmos_rvt nfin=24 $ kit buffer load up to 24, trimmed
Ncp_m2 vdd m2 vdd vdd pmos_rvt nfin=7 $ m2 at 5.7 x 2
Ncn_m2 vss m2 vss vss nmos_rvt nfin=7 $ m2 at 5.7 x 2
Ncp_f2 vdd f2 vdd vdd pmos_rvt nfin=3 $ f2 at 5.66 x 3
Ncn_f2 vss f2 vss vss nmos_rvt nfin=3 $ f2 at 5.66 x 3

* f1: 6 fin pairs of bank input
Np1_1 m1 in1 vdd vdd pmos_rvt nfin=2 $ smallest stage
Nn1_1 m1 in1 vss vss nmos_rvt nfin=2 $ smallest stage
Np2_1 f1 m1 vdd vdd pmos_rvt nfin=2 $ smallest stage
Nn2_1 f1 m1 vss vss nmos_rvt nfin=2 $ smallest stage
Cm1 m1 vss {cwire}
Ncp_in1 vdd in1 vdd vdd pmos_rvt nfin=23 $ kit buffer load up to 24, trimmed
Ncn_in1 vss in1 vss vss nmos_rvt nfin=23 $ kit buffer load up to 24, trimmed
Ncp_m1 vdd m1 vdd vdd pmos_rvt nfin=8 $ m1 at 5.7 x 2
Ncn_m1 vss m1 vss vss nmos_rvt nfin=8 $ m1 at 5.7 x 2
Ncp_f1 vdd f1 vdd vdd pmos_rvt nfin=4 $ f1 at 5.66 x 2
Ncn_f1 vss f1 vss vss nmos_rvt nfin=4 $ f1 at 5.66 x 2

* f0: 3 fin pairs of bank input
Np1_0 m0 in0 vdd vdd pmos_rvt nfin=2 $ smallest stage
Nn1_0 m0 in0 vss vss nmos_rvt nfin=2 $ smallest stage
Np2_0 f0 m0 vdd vdd pmos_rvt nfin=2 $ smallest stage
Nn2_0 f0 m0 vss vss nmos_rvt nfin=2 $ smallest stage
Cm0 m0 vss {cwire}
Ncp_in0 vdd in0 vdd vdd pmos_rvt nfin=23 $ kit buffer load up to 24, trimmed
Ncn_in0 vss in0 vss vss nmos_rvt nfin=23 $ kit buffer load up to 24, trimmed
Ncp_m0 vdd m0 vdd vdd pmos_rvt nfin=8 $ m0 at 5.7 x 2
Ncn_m0 vss m0 vss vss nmos_rvt nfin=8 $ m0 at 5.7 x 2
Ncp_f0 vdd f0 vdd vdd pmos_rvt nfin=7 $ f0 at 5.66 x 2
Ncn_f0 vss f0 vss vss nmos_rvt nfin=7 $ f0 at 5.66 x 2

.ends
