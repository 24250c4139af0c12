* fine bank: binary MOS capacitors on locally driven bit lines
.subckt finebank x f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss

* Unit: a 4-fin PMOS capacitor (gate on x) on its own line b, driven by a two-fin inverter
* from f. f = 1 pulls b low and turns the capacitor off, so the frequency rises with the code.
* A one-fin line is swung by the ring through its capacitor and switches slowly, and the ring
* takes a phase kick at every large carry while both groups of lines are between the rails.
* Bit k is 2^k units as one element, fins and wire load included, so the weights stay binary.
* The drivers are local because a bit line shared by the three nodes couples them through
* its driver's resistance and skews the upper bits.

* f8: 256 units
Ndp8 b8 f8 vdd vdd pmos_rvt nfin=512 $ two fins a unit
Ndn8 b8 f8 vss vss nmos_rvt nfin=512 $ two fins a unit
Nc8 b8 x b8 vdd pmos_rvt nfin=1024 $ 4 fins a unit, LSB near 0.031%
Cb8 b8 vss {256*cwire}

* f7: 128 units
Ndp7 b7 f7 vdd vdd pmos_rvt nfin=256 $ two fins a unit
Ndn7 b7 f7 vss vss nmos_rvt nfin=256 $ two fins a unit
Nc7 b7 x b7 vdd pmos_rvt nfin=512 $ 4 fins a unit, LSB near 0.031%
Cb7 b7 vss {128*cwire}

* f6: 64 units
Ndp6 b6 f6 vdd vdd pmos_rvt nfin=128 $ two fins a unit
Ndn6 b6 f6 vss vss nmos_rvt nfin=128 $ two fins a unit
Nc6 b6 x b6 vdd pmos_rvt nfin=256 $ 4 fins a unit, LSB near 0.031%
Cb6 b6 vss {64*cwire}

* f5: 32 units
Ndp5 b5 f5 vdd vdd pmos_rvt nfin=64 $ two fins a unit
Ndn5 b5 f5 vss vss nmos_rvt nfin=64 $ two fins a unit
Nc5 b5 x b5 vdd pmos_rvt nfin=128 $ 4 fins a unit, LSB near 0.031%
Cb5 b5 vss {32*cwire}

* f4: 16 units
Ndp4 b4 f4 vdd vdd pmos_rvt nfin=32 $ two fins a unit
Ndn4 b4 f4 vss vss nmos_rvt nfin=32 $ two fins a unit
Nc4 b4 x b4 vdd pmos_rvt nfin=64 $ 4 fins a unit, LSB near 0.031%
Cb4 b4 vss {16*cwire}

* f3: 8 units
Ndp3 b3 f3 vdd vdd pmos_rvt nfin=16 $ two fins a unit
Ndn3 b3 f3 vss vss nmos_rvt nfin=16 $ two fins a unit
Nc3 b3 x b3 vdd pmos_rvt nfin=32 $ 4 fins a unit, LSB near 0.031%
Cb3 b3 vss {8*cwire}

* f2: 4 units
Ndp2 b2 f2 vdd vdd pmos_rvt nfin=8 $ two fins a unit
Ndn2 b2 f2 vss vss nmos_rvt nfin=8 $ two fins a unit
Nc2 b2 x b2 vdd pmos_rvt nfin=16 $ 4 fins a unit, LSB near 0.031%
Cb2 b2 vss {4*cwire}

* f1: 2 units
Ndp1 b1 f1 vdd vdd pmos_rvt nfin=4 $ two fins a unit
Ndn1 b1 f1 vss vss nmos_rvt nfin=4 $ two fins a unit
Nc1 b1 x b1 vdd pmos_rvt nfin=8 $ 4 fins a unit, LSB near 0.031%
Cb1 b1 vss {2*cwire}

* f0: 1 unit
Ndp0 b0 f0 vdd vdd pmos_rvt nfin=2 $ two fins a unit
Ndn0 b0 f0 vss vss nmos_rvt nfin=2 $ two fins a unit
Nc0 b0 x b0 vdd pmos_rvt nfin=4 $ 4 fins a unit, LSB near 0.031%
Cb0 b0 vss {1*cwire}

* fixed load
* An NMOS capacitor, always on, holds band 0 near 4.4 GHz while the bank sets a 16% span.
Nfix vss x vss vss nmos_rvt nfin=2700 $ band 0 at 4.4 GHz mid-scale, typical

.ends
