* divide-by-2/3 prescaler: two TSPC flip-flops with the gating merged into their first stages
.subckt presc23 ck mc q vdd vss

* clock buffer
Nmbp1 ckb ck vdd vdd pmos_rvt nfin=1 $ two fins on the ring node
Nmbn1 ckb ck vss vss nmos_rvt nfin=1
Nmbp2 clk ckb vdd vdd pmos_rvt nfin=3 $ drives eight clocked gates
Nmbn2 clk ckb vss vss nmos_rvt nfin=3

* first flip-flop, a = nand(a, b)
Nm1p1 n1 a vdd vdd pmos_rvt nfin=1 $ one fin throughout, still dividing at 16 GHz at the slow corner
Nm1p2 n1 b vdd vdd pmos_rvt nfin=1
Nm1p3 x1 clk n1 vdd pmos_rvt nfin=1
Nm1n1 x1 a s1 vss nmos_rvt nfin=1
Nm1n2 s1 b vss vss nmos_rvt nfin=1
Nm1p4 y1 clk vdd vdd pmos_rvt nfin=1
Nm1n3 y1 x1 t1 vss nmos_rvt nfin=1
Nm1n4 t1 clk vss vss nmos_rvt nfin=1
Nm1p5 a y1 vdd vdd pmos_rvt nfin=1
Nm1n5 a clk u1 vss nmos_rvt nfin=1
Nm1n6 u1 y1 vss vss nmos_rvt nfin=1

* second flip-flop, b = nand(not a, mc)
Nm2p1 n2 ap vdd vdd pmos_rvt nfin=1
Nm2p2 n2 mc vdd vdd pmos_rvt nfin=1
Nm2p3 x2 clk n2 vdd pmos_rvt nfin=1
Nm2n1 x2 ap s2 vss nmos_rvt nfin=1
Nm2n2 s2 mc vss vss nmos_rvt nfin=1
Nm2p4 y2 clk vdd vdd pmos_rvt nfin=1
Nm2n3 y2 x2 t2 vss nmos_rvt nfin=1
Nm2n4 t2 clk vss vss nmos_rvt nfin=1
Nm2p5 b y2 vdd vdd pmos_rvt nfin=1
Nm2n5 b clk u2 vss nmos_rvt nfin=1
Nm2n6 u2 y2 vss vss nmos_rvt nfin=1

* complement of a, and the output
* q rises on the clock edge that has just used mc, so the counter behind it has two ring
* cycles to settle mc before the next decision.
Nmap ap a vdd vdd pmos_rvt nfin=1
Nman ap a vss vss nmos_rvt nfin=1
Nmqp q ap vdd vdd pmos_rvt nfin=1
Nmqn q ap vss vss nmos_rvt nfin=1

Cw1 ckb vss {cwire}
Cw2 clk vss {cwire}
Cw3 n1 vss {cwire}
Cw4 x1 vss {cwire}
Cw5 s1 vss {cwire}
Cw6 y1 vss {cwire}
Cw7 t1 vss {cwire}
Cw8 a vss {cwire}
Cw9 u1 vss {cwire}
Cw10 n2 vss {cwire}
Cw11 x2 vss {cwire}
Cw12 s2 vss {cwire}
Cw13 y2 vss {cwire}
Cw14 t2 vss {cwire}
Cw15 b vss {cwire}
Cw16 u2 vss {cwire}
Cw17 ap vss {cwire}
.ends
