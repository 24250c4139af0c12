* fine-bit drivers: two inverters a bit, every bit at the MSB's fanouts
.subckt finedrv in8 in7 in6 in5 in4 in3 in2 in1 in0 f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss

* Bit k drives 3 x 2^k units of the banks, two fin pairs a unit. Every bit runs at the MSB's
* fanouts (11.3 into m, 5.66 into f) from the same 48-fin load on its kit buffer, so the nine
* bit lines cross mid-rail together at a carry. The stage-2 PMOS is 5% up on the NMOS, so that
* the MSB's line, which moves against the others at a carry, crosses with them at the slow
* corner. Stages stop at four fins to keep the fixed wire load a small share of a node, and
* gate capacitors make up the rest of a small bit's load. They come in PMOS and NMOS pairs so
* that both edges see the same charge, and their fins were trimmed at the slow corner.

* f8: 1536 fin pairs of bank input
Np1_8 m8 in8 vdd vdd pmos_rvt nfin=48 $ kit buffer at fanout 8
Nn1_8 m8 in8 vss vss nmos_rvt nfin=48 $ kit buffer at fanout 8
Np2_8 f8 m8 vdd vdd pmos_rvt nfin=286 $ 1536 + wire at fanout 5.66, PMOS 5% up
Nn2_8 f8 m8 vss vss nmos_rvt nfin=258 $ 1536 + wire at fanout 5.66, PMOS 5% up
Cm8 m8 vss {cwire}

* f7: 768 fin pairs of bank input
Np1_7 m7 in7 vdd vdd pmos_rvt nfin=24 $ MSB / 2
Nn1_7 m7 in7 vss vss nmos_rvt nfin=24 $ MSB / 2
Np2_7 f7 m7 vdd vdd pmos_rvt nfin=143 $ MSB / 2
Nn2_7 f7 m7 vss vss nmos_rvt nfin=129 $ MSB / 2
Cm7 m7 vss {cwire}
Ncp_m7 vdd m7 vdd vdd pmos_rvt nfin=4 $ m7 to the MSB's delay
Ncn_m7 vss m7 vss vss nmos_rvt nfin=4 $ m7 to the MSB's delay
Ncp_in7 vdd in7 vdd vdd pmos_rvt nfin=24 $ kit buffer load up to 48, trimmed
Ncn_in7 vss in7 vss vss nmos_rvt nfin=24 $ kit buffer load up to 48, trimmed

* f6: 384 fin pairs of bank input
Np1_6 m6 in6 vdd vdd pmos_rvt nfin=12 $ MSB / 4
Nn1_6 m6 in6 vss vss nmos_rvt nfin=12 $ MSB / 4
Np2_6 f6 m6 vdd vdd pmos_rvt nfin=71 $ MSB / 4
Nn2_6 f6 m6 vss vss nmos_rvt nfin=65 $ MSB / 4
Cm6 m6 vss {cwire}
Ncp_m6 vdd m6 vdd vdd pmos_rvt nfin=2 $ m6 to the MSB's delay
Ncn_m6 vss m6 vss vss nmos_rvt nfin=2 $ m6 to the MSB's delay
Ncp_in6 vdd in6 vdd vdd pmos_rvt nfin=36 $ kit buffer load up to 48, trimmed
Ncn_in6 vss in6 vss vss nmos_rvt nfin=36 $ kit buffer load up to 48, trimmed

* f5: 192 fin pairs of bank input
Np1_5 m5 in5 vdd vdd pmos_rvt nfin=8 $ m5 with its trim at fanout 11.3
Nn1_5 m5 in5 vss vss nmos_rvt nfin=8 $ m5 with its trim at fanout 11.3
Np2_5 f5 m5 vdd vdd pmos_rvt nfin=36 $ (192 + wire) / 5.66, rounded
Nn2_5 f5 m5 vss vss nmos_rvt nfin=32 $ (192 + wire) / 5.66, rounded
Cm5 m5 vss {cwire}
Ncp_in5 vdd in5 vdd vdd pmos_rvt nfin=42 $ kit buffer load up to 48, trimmed
Ncn_in5 vss in5 vss vss nmos_rvt nfin=42 $ kit buffer load up to 48, trimmed
Ncp_m5 vdd m5 vdd vdd pmos_rvt nfin=11 $ trimmed
Ncn_m5 vss m5 vss vss nmos_rvt nfin=11 $ trimmed

* f4: 96 fin pairs of bank input
Np1_4 m4 in4 vdd vdd pmos_rvt nfin=4 $ smallest stage, four fins
Nn1_4 m4 in4 vss vss nmos_rvt nfin=4 $ smallest stage, four fins
Np2_4 f4 m4 vdd vdd pmos_rvt nfin=19 $ (96 + wire) / 5.66, rounded
Nn2_4 f4 m4 vss vss nmos_rvt nfin=17 $ (96 + wire) / 5.66, rounded
Cm4 m4 vss {cwire}
Ncp_in4 vdd in4 vdd vdd pmos_rvt nfin=46 $ kit buffer load up to 48, trimmed
Ncn_in4 vss in4 vss vss nmos_rvt nfin=46 $ kit buffer load up to 48, trimmed
Ncp_m4 vdd m4 vdd vdd pmos_rvt nfin=5 $ trimmed
Ncn_m4 vss m4 vss vss nmos_rvt nfin=5 $ trimmed

* f3: 48 fin pairs of bank input
Np1_3 m3 in3 vdd vdd pmos_rvt nfin=4 $ smallest stage, four fins
Nn1_3 m3 in3 vss vss nmos_rvt nfin=4 $ smallest stage, four fins
Np2_3 f3 m3 vdd vdd pmos_rvt nfin=10 $ (48 + wire) / 5.66, rounded
Nn2_3 f3 m3 vss vss nmos_rvt nfin=10 $ (48 + wire) / 5.66, rounded
Cm3 m3 vss {cwire}
Ncp_in3 vdd in3 vdd vdd pmos_rvt nfin=46 $ kit buffer load up to 48, trimmed
Ncn_in3 vss in3 vss vss nmos_rvt nfin=46 $ kit buffer load up to 48, trimmed
Ncp_m3 vdd m3 vdd vdd pmos_rvt nfin=13 $ trimmed
Ncn_m3 vss m3 vss vss nmos_rvt nfin=13 $ trimmed
Ncp_f3 vdd f3 vdd vdd pmos_rvt nfin=6 $ f3 at 5.66 x 10
Ncn_f3 vss f3 vss vss nmos_rvt nfin=6 $ f3 at 5.66 x 10

* f2: 24 fin pairs of bank input
Np1_2 m2 in2 vdd vdd pmos_rvt nfin=4 $ smallest stage, four fins
Nn1_2 m2 in2 vss vss nmos_rvt nfin=4 $ smallest stage, four fins
Np2_2 f2 m2 vdd vdd pmos_rvt nfin=6 $ (24 + wire) / 5.66, rounded
Nn2_2 f2 m2 vss vss nmos_rvt nfin=6 $ (24 + wire) / 5.66, rounded
Cm2 m2 vss {cwire}
Ncp_in2 vdd in2 vdd vdd pmos_rvt nfin=48 $ kit buffer load up to 48, trimmed
Ncn_in2 vss in2 vss vss nmos_rvt nfin=48 $ kit buffer load up to 48, trimmed
Ncp_m2 vdd m2 vdd vdd pmos_rvt nfin=17 $ trimmed
Ncn_m2 vss m2 vss vss nmos_rvt nfin=17 $ trimmed
Ncp_f2 vdd f2 vdd vdd pmos_rvt nfin=6 $ f2 at 5.66 x 6
Ncn_f2 vss f2 vss vss nmos_rvt nfin=6 $ f2 at 5.66 x 6

* f1: 12 fin pairs of bank input
Np1_1 m1 in1 vdd vdd pmos_rvt nfin=4 $ smallest stage, four fins
Nn1_1 m1 in1 vss vss nmos_rvt nfin=4 $ smallest stage, four fins
Np2_1 f1 m1 vdd vdd pmos_rvt nfin=4 $ smallest stage, four fins
Nn2_1 f1 m1 vss vss nmos_rvt nfin=4 $ smallest stage, four fins
Cm1 m1 vss {cwire}
Ncp_in1 vdd in1 vdd vdd pmos_rvt nfin=46 $ kit buffer load up to 48, trimmed
Ncn_in1 vss in1 vss vss nmos_rvt nfin=46 $ kit buffer load up to 48, trimmed
Ncp_m1 vdd m1 vdd vdd pmos_rvt nfin=20 $ trimmed
Ncn_m1 vss m1 vss vss nmos_rvt nfin=20 $ trimmed
Ncp_f1 vdd f1 vdd vdd pmos_rvt nfin=8 $ f1 at 5.66 x 4
Ncn_f1 vss f1 vss vss nmos_rvt nfin=8 $ f1 at 5.66 x 4

* f0: 6 fin pairs of bank input
Np1_0 m0 in0 vdd vdd pmos_rvt nfin=4 $ smallest stage, four fins
Nn1_0 m0 in0 vss vss nmos_rvt nfin=4 $ smallest stage, four fins
Np2_0 f0 m0 vdd vdd pmos_rvt nfin=4 $ smallest stage, four fins
Nn2_0 f0 m0 vss vss nmos_rvt nfin=4 $ smallest stage, four fins
Cm0 m0 vss {cwire}
Ncp_in0 vdd in0 vdd vdd pmos_rvt nfin=46 $ kit buffer load up to 48, trimmed
Ncn_in0 vss in0 vss vss nmos_rvt nfin=46 $ kit buffer load up to 48, trimmed
Ncp_m0 vdd m0 vdd vdd pmos_rvt nfin=20 $ trimmed
Ncn_m0 vss m0 vss vss nmos_rvt nfin=20 $ trimmed
Ncp_f0 vdd f0 vdd vdd pmos_rvt nfin=14 $ f0 at 5.66 x 4
Ncn_f0 vss f0 vss vss nmos_rvt nfin=14 $ f0 at 5.66 x 4

.ends
