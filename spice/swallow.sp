* pulse-swallow counter: Johnson divide-by-7 with the swallow decode on its state
.subckt swallow ck nsel1 nsel0 mc div_ck vdd vss

* clock phases
Nmcp1 clkb ck vdd vdd pmos_rvt nfin=2 $ sixteen clocked gates on each phase
Nmcn1 clkb ck vss vss nmos_rvt nfin=2
Nmcp2 clk clkb vdd vdd pmos_rvt nfin=2
Nmcn2 clk clkb vss vss nmos_rvt nfin=2

* feedback into the first stage
* The nor of the last two stages leaves a seven-state cycle, and each of the nine other states
* falls into it within four clocks, so the counter needs no reset.
Nmfp1 nor1 q2 vdd vdd pmos_rvt nfin=1
Nmfp2 d0 q3 nor1 vdd pmos_rvt nfin=1
Nmfn1 d0 q2 vss vss nmos_rvt nfin=1
Nmfn2 d0 q3 vss vss nmos_rvt nfin=1

* stage 0, master open while clk is low, slave while it is high
Nm0a m0 clkb d0 vss nmos_rvt nfin=1
Nm0b m0 clk d0 vdd pmos_rvt nfin=1
Nm0c mb0 m0 vdd vdd pmos_rvt nfin=1
Nm0d mb0 m0 vss vss nmos_rvt nfin=1
Nm0e fp0 mb0 vdd vdd pmos_rvt nfin=1
Nm0f m0 clkb fp0 vdd pmos_rvt nfin=1
Nm0g m0 clk fn0 vss nmos_rvt nfin=1
Nm0h fn0 mb0 vss vss nmos_rvt nfin=1
Nm0i s0 clk mb0 vss nmos_rvt nfin=1
Nm0j s0 clkb mb0 vdd pmos_rvt nfin=1
Nm0k q0 s0 vdd vdd pmos_rvt nfin=1
Nm0l q0 s0 vss vss nmos_rvt nfin=1
Nm0m gp0 q0 vdd vdd pmos_rvt nfin=1
Nm0n s0 clk gp0 vdd pmos_rvt nfin=1
Nm0o s0 clkb gn0 vss nmos_rvt nfin=1
Nm0p gn0 q0 vss vss nmos_rvt nfin=1

* stage 1
Nm1a m1 clkb q0 vss nmos_rvt nfin=1
Nm1b m1 clk q0 vdd pmos_rvt nfin=1
Nm1c mb1 m1 vdd vdd pmos_rvt nfin=1
Nm1d mb1 m1 vss vss nmos_rvt nfin=1
Nm1e fp1 mb1 vdd vdd pmos_rvt nfin=1
Nm1f m1 clkb fp1 vdd pmos_rvt nfin=1
Nm1g m1 clk fn1 vss nmos_rvt nfin=1
Nm1h fn1 mb1 vss vss nmos_rvt nfin=1
Nm1i s1 clk mb1 vss nmos_rvt nfin=1
Nm1j s1 clkb mb1 vdd pmos_rvt nfin=1
Nm1k q1 s1 vdd vdd pmos_rvt nfin=1
Nm1l q1 s1 vss vss nmos_rvt nfin=1
Nm1m gp1 q1 vdd vdd pmos_rvt nfin=1
Nm1n s1 clk gp1 vdd pmos_rvt nfin=1
Nm1o s1 clkb gn1 vss nmos_rvt nfin=1
Nm1p gn1 q1 vss vss nmos_rvt nfin=1

* stage 2
Nm2a m2 clkb q1 vss nmos_rvt nfin=1
Nm2b m2 clk q1 vdd pmos_rvt nfin=1
Nm2c mb2 m2 vdd vdd pmos_rvt nfin=1
Nm2d mb2 m2 vss vss nmos_rvt nfin=1
Nm2e fp2 mb2 vdd vdd pmos_rvt nfin=1
Nm2f m2 clkb fp2 vdd pmos_rvt nfin=1
Nm2g m2 clk fn2 vss nmos_rvt nfin=1
Nm2h fn2 mb2 vss vss nmos_rvt nfin=1
Nm2i s2 clk mb2 vss nmos_rvt nfin=1
Nm2j s2 clkb mb2 vdd pmos_rvt nfin=1
Nm2k q2 s2 vdd vdd pmos_rvt nfin=1
Nm2l q2 s2 vss vss nmos_rvt nfin=1
Nm2m gp2 q2 vdd vdd pmos_rvt nfin=1
Nm2n s2 clk gp2 vdd pmos_rvt nfin=1
Nm2o s2 clkb gn2 vss nmos_rvt nfin=1
Nm2p gn2 q2 vss vss nmos_rvt nfin=1

* stage 3
Nm3a m3 clkb q2 vss nmos_rvt nfin=1
Nm3b m3 clk q2 vdd pmos_rvt nfin=1
Nm3c mb3 m3 vdd vdd pmos_rvt nfin=1
Nm3d mb3 m3 vss vss nmos_rvt nfin=1
Nm3e fp3 mb3 vdd vdd pmos_rvt nfin=1
Nm3f m3 clkb fp3 vdd pmos_rvt nfin=1
Nm3g m3 clk fn3 vss nmos_rvt nfin=1
Nm3h fn3 mb3 vss vss nmos_rvt nfin=1
Nm3i s3 clk mb3 vss nmos_rvt nfin=1
Nm3j s3 clkb mb3 vdd pmos_rvt nfin=1
Nm3k q3 s3 vdd vdd pmos_rvt nfin=1
Nm3l q3 s3 vss vss nmos_rvt nfin=1
Nm3m gp3 q3 vdd vdd pmos_rvt nfin=1
Nm3n s3 clk gp3 vdd pmos_rvt nfin=1
Nm3o s3 clkb gn3 vss nmos_rvt nfin=1
Nm3p gn3 q3 vss vss nmos_rvt nfin=1

* swallow decode, mc high in the first nsel states of seven
Nmsn1 mcb q0 k1 vss nmos_rvt nfin=1
Nmsn2 k1 nsel0 k2 vss nmos_rvt nfin=1
Nmsn3 k2 s1 vss vss nmos_rvt nfin=1
Nmsn4 k1 nsel1 k3 vss nmos_rvt nfin=1
Nmsn5 k3 s2 vss vss nmos_rvt nfin=1
Nmsp1 mcb q0 vdd vdd pmos_rvt nfin=1
Nmsp2 k4 nsel0 vdd vdd pmos_rvt nfin=1
Nmsp3 k4 s1 vdd vdd pmos_rvt nfin=1
Nmsp4 mcb nsel1 k4 vdd pmos_rvt nfin=1
Nmsp5 mcb s2 k4 vdd pmos_rvt nfin=1
Nmmp mc mcb vdd vdd pmos_rvt nfin=1
Nmmn mc mcb vss vss nmos_rvt nfin=1

* output
Nmop div_ck q3 vdd vdd pmos_rvt nfin=2 $ drives the kit buffer into the logic
Nmon div_ck q3 vss vss nmos_rvt nfin=2

Cw1 clkb vss {cwire}
Cw2 clk vss {cwire}
Cw3 nor1 vss {cwire}
Cw4 d0 vss {cwire}
Cw5 m0 vss {cwire}
Cw6 mb0 vss {cwire}
Cw7 fp0 vss {cwire}
Cw8 fn0 vss {cwire}
Cw9 s0 vss {cwire}
Cw10 q0 vss {cwire}
Cw11 gp0 vss {cwire}
Cw12 gn0 vss {cwire}
Cw13 m1 vss {cwire}
Cw14 mb1 vss {cwire}
Cw15 fp1 vss {cwire}
Cw16 fn1 vss {cwire}
Cw17 s1 vss {cwire}
Cw18 q1 vss {cwire}
Cw19 gp1 vss {cwire}
Cw20 gn1 vss {cwire}
Cw21 m2 vss {cwire}
Cw22 mb2 vss {cwire}
Cw23 fp2 vss {cwire}
Cw24 fn2 vss {cwire}
Cw25 s2 vss {cwire}
Cw26 q2 vss {cwire}
Cw27 gp2 vss {cwire}
Cw28 gn2 vss {cwire}
Cw29 m3 vss {cwire}
Cw30 mb3 vss {cwire}
Cw31 fp3 vss {cwire}
Cw32 fn3 vss {cwire}
Cw33 s3 vss {cwire}
Cw34 q3 vss {cwire}
Cw35 gp3 vss {cwire}
Cw36 gn3 vss {cwire}
Cw37 mcb vss {cwire}
Cw38 k1 vss {cwire}
Cw39 k2 vss {cwire}
Cw40 k3 vss {cwire}
Cw41 k4 vss {cwire}
.ends
