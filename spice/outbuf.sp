* output buffer: trimmed first stage on resistor rails, matched drivers for out and outb
.subckt outbuf in up3 up2 up1 up0 dn3 dn2 dn1 dn0 out outb vdd vss

* first stage
* The trim sets this stage's pull-down and pull-up strength through the resistance of its rails. up
* adds legs to the pull-down rail and takes as many off the pull-up rail, so out rises earlier and
* falls later; dn does the opposite. The rails are mostly resistor, so a step follows the resistors
* and the gate load on mid rather than the devices, and the range changes little over corners.
Nm1p mid in sp vdd pmos_rvt nfin=4 $ eight fins on x2, as on every ring node
Nm1n mid in sn vss nmos_rvt nfin=4

* rail bases
Rbn sn vss {29.3k*rscale} $ 22 kOhm a rail at code 0 with the 15 legs that are on
Rbp sp vdd {29.3k*rscale}

* trim legs
* A unit leg is 1.32 MOhm and a one-fin switch, so 15 units move a rail's conductance by a quarter,
* which keeps the largest step within 1.25 of the smallest. Bit k is 2^k units in resistance, fins and
* node capacitance alike, because an off leg's node floats behind its resistor and the bits stay
* binary only if every leg has the same time constant.

* pull-down legs that up adds
Rnu3 sn nu3 {165k*rscale}
Nnu3 nu3 up3 vss vss nmos_rvt nfin=8
Rnu2 sn nu2 {330k*rscale}
Nnu2 nu2 up2 vss vss nmos_rvt nfin=4
Rnu1 sn nu1 {660k*rscale}
Nnu1 nu1 up1 vss vss nmos_rvt nfin=2
Rnu0 sn nu0 {1.32meg*rscale}
Nnu0 nu0 up0 vss vss nmos_rvt nfin=1

* pull-down legs that dn takes off, on at code 0
Rnd3 sn nd3 {165k*rscale}
Nnd3 nd3 dnb3 vss vss nmos_rvt nfin=8
Rnd2 sn nd2 {330k*rscale}
Nnd2 nd2 dnb2 vss vss nmos_rvt nfin=4
Rnd1 sn nd1 {660k*rscale}
Nnd1 nd1 dnb1 vss vss nmos_rvt nfin=2
Rnd0 sn nd0 {1.32meg*rscale}
Nnd0 nd0 dnb0 vss vss nmos_rvt nfin=1

* pull-up legs that dn adds
Rpd3 sp pd3 {165k*rscale}
Npd3 pd3 dnb3 vdd vdd pmos_rvt nfin=8
Rpd2 sp pd2 {330k*rscale}
Npd2 pd2 dnb2 vdd vdd pmos_rvt nfin=4
Rpd1 sp pd1 {660k*rscale}
Npd1 pd1 dnb1 vdd vdd pmos_rvt nfin=2
Rpd0 sp pd0 {1.32meg*rscale}
Npd0 pd0 dnb0 vdd vdd pmos_rvt nfin=1

* pull-up legs that up takes off, on at code 0
Rpu3 sp pu3 {165k*rscale}
Npu3 pu3 up3 vdd vdd pmos_rvt nfin=8
Rpu2 sp pu2 {330k*rscale}
Npu2 pu2 up2 vdd vdd pmos_rvt nfin=4
Rpu1 sp pu1 {660k*rscale}
Npu1 pu1 up1 vdd vdd pmos_rvt nfin=2
Rpu0 sp pu0 {1.32meg*rscale}
Npu0 pu0 up0 vdd vdd pmos_rvt nfin=1

* dn inverted
Ndi3p dnb3 dn3 vdd vdd pmos_rvt nfin=1 $ static, smallest size
Ndi3n dnb3 dn3 vss vss nmos_rvt nfin=1
Ndi2p dnb2 dn2 vdd vdd pmos_rvt nfin=1
Ndi2n dnb2 dn2 vss vss nmos_rvt nfin=1
Ndi1p dnb1 dn1 vdd vdd pmos_rvt nfin=1
Ndi1n dnb1 dn1 vss vss nmos_rvt nfin=1
Ndi0p dnb0 dn0 vdd vdd pmos_rvt nfin=1
Ndi0n dnb0 dn0 vss vss nmos_rvt nfin=1

* restoring stage, shared
Nm2p m2 mid vdd vdd pmos_rvt nfin=8 $ gate load on mid, which with the rails sets the trim step
Nm2n m2 mid vss vss nmos_rvt nfin=7

* Everything from here on reaches out or outb alone, so its mismatch moves the duty where the
* averages balance. Every device below is super-low threshold for overdrive at the slow corner, and
* the large ones are drawn as fingers, each with a mismatch of its own.

* complement
* outb needs one inversion more than out. It is taken here, ahead of two matched stages, and the
* cross-coupled pair on m3 and m3b pulls the late side's crossings onto the early side's.
Nphp ph m2 vdd vdd pmos_slvt nfin=7 $ sets where the averages balance, within 0.07 % of 50 % at every corner
Nphn ph m2 vss vss nmos_slvt nfin=9

* predrivers
Nm3pa m3 m2 vdd vdd pmos_slvt nfin=8 $ two fingers, fan-out of about three into the driver
Nm3pb m3 m2 vdd vdd pmos_slvt nfin=8
Nm3na m3 m2 vss vss nmos_slvt nfin=7
Nm3nb m3 m2 vss vss nmos_slvt nfin=7
Nm3bpa m3b ph vdd vdd pmos_slvt nfin=8 $ as m3
Nm3bpb m3b ph vdd vdd pmos_slvt nfin=8
Nm3bna m3b ph vss vss nmos_slvt nfin=7
Nm3bnb m3b ph vss vss nmos_slvt nfin=7

* crossing alignment
Nxap m3 m3b vdd vdd pmos_slvt nfin=8 $ half a predriver, strong enough to align, too weak to latch
Nxan m3 m3b vss vss nmos_slvt nfin=8
Nxbp m3b m3 vdd vdd pmos_slvt nfin=8
Nxbn m3b m3 vss vss nmos_slvt nfin=8

* drivers, four fingers each
Nm4pa out m3 vdd vdd pmos_slvt nfin=10 $ 40 fins in all
Nm4pb out m3 vdd vdd pmos_slvt nfin=10
Nm4pc out m3 vdd vdd pmos_slvt nfin=10
Nm4pd out m3 vdd vdd pmos_slvt nfin=10
Nm4na out m3 vss vss nmos_slvt nfin=8 $ 33 fins in all, for equal rise and fall
Nm4nb out m3 vss vss nmos_slvt nfin=8
Nm4nc out m3 vss vss nmos_slvt nfin=8
Nm4nd out m3 vss vss nmos_slvt nfin=9
Nm5pa outb m3b vdd vdd pmos_slvt nfin=10 $ as out's driver
Nm5pb outb m3b vdd vdd pmos_slvt nfin=10
Nm5pc outb m3b vdd vdd pmos_slvt nfin=10
Nm5pd outb m3b vdd vdd pmos_slvt nfin=10
Nm5na outb m3b vss vss nmos_slvt nfin=8
Nm5nb outb m3b vss vss nmos_slvt nfin=8
Nm5nc outb m3b vss vss nmos_slvt nfin=8
Nm5nd outb m3b vss vss nmos_slvt nfin=9

* out's load is clk_out's 20 fF outside the block, which does not follow the passives' corner, so
* outb's dummy is a fixed 20 fF as well
Cdummy outb vss 20f

Cw1 mid vss {cwire}
Cw2 sn vss {cwire}
Cw3 sp vss {cwire}
Cw4 m2 vss {cwire}
Cw5 m3 vss {cwire}
Cw26 ph vss {cwire}
Cw27 m3b vss {cwire}
Cw6 dnb3 vss {cwire}
Cw7 dnb2 vss {cwire}
Cw8 dnb1 vss {cwire}
Cw9 dnb0 vss {cwire}
Cw10 nu3 vss {8*cwire}
Cw11 nu2 vss {4*cwire}
Cw12 nu1 vss {2*cwire}
Cw13 nu0 vss {cwire}
Cw14 nd3 vss {8*cwire}
Cw15 nd2 vss {4*cwire}
Cw16 nd1 vss {2*cwire}
Cw17 nd0 vss {cwire}
Cw18 pd3 vss {8*cwire}
Cw19 pd2 vss {4*cwire}
Cw20 pd1 vss {2*cwire}
Cw21 pd0 vss {cwire}
Cw22 pu3 vss {8*cwire}
Cw23 pu2 vss {4*cwire}
Cw24 pu1 vss {2*cwire}
Cw25 pu0 vss {cwire}
.ends
