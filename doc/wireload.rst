Wire-load study
===============

Every schematic in tumiclk carries an estimated wire load, ``{cwire}`` = 0.15 fF, on each internal
net of a leaf block and on each net that the decks join between blocks. Nothing analog is drawn on
ASAP7, so this estimate stands in for extraction, and we check how much the design leans on it by
doubling it.

Two blocks are far more sensitive to it than the rest. The ring's frequency is the charge that each
stage moves per edge, and the wire load enters that charge on the internal nets of each stage, on
the fine bank's bit lines (bit k carries 2^k unit wires, so the binary weights hold) and on the ring
nodes. The injection path sets the pulse's width and timing and samp_ck's delay with chains of
gates, so the wire moves beta, the capture range and, through the balance of the latch against the
pulse, the trim and the residual. The study reruns these two blocks alone, and the mismatch seeds
of the latch balance with them.

The sampling path
-----------------

The latch balance is the dly code at which bb0 flips with the x0 edge at rest. It sits where
samp_ck, plus the latch's own decision delay, meets the edge at the injection's neutral point, so
three things move it when every wire doubles: the neutral point, which follows the pulse path and
the ring, the latch's decision delay, and samp_ck. In the development runs at typ the neutral point
moved 6.0 ps later and the latch decided 4.8 ps later against samp_ck, so samp_ck should move by
about 1.3 ps to hold the balance. The reference receiver alone moves ref_ck by 2.7 ps, and both
paths start there. The part of samp_ck's path after ref_ck therefore has to move as little as
possible, and every ps it moves is about one trim code.

On 811d2d2 it moved a lot. Each of the 31 unit trim cells on the trim node st had its own net
with 0.15 fF of wire beside a capacitor of only 0.1 fF, so the wire was 60 % of a switched-in
cell's load and the step grew by 28 % at typ with the doubled wire. The weak stacked 3-fin
pull-down on st and the 4- and 8-fin buffers ahead of it (as and rs) added 4.6 ps at code 0. The
sampling path is now sized so that device and capacitor load outweigh the wire on every node:

======================== ========================= ==========================
part                     811d2d2                   now
======================== ========================= ==========================
as, rs (samp_ck's copy)  4 and 8 fins              12 and 24 fins
Cfs on as                0.55 fF                   7 fF, now 8.5 fF (below)
pull-down on st          stacked 3 + 3 fins        stacked 10 + 10 fins
pull-up on st            stacked 3 + 3 fins        stacked 4 + 4 fins
unit cell                1-fin switch, 0.1 fF      3-fin switch, 1.5 fF
keeper                   1 fin                     1 fin
======================== ========================= ==========================

Capacitors scale with cscale, and the cells still carry their own 0.15 fF wire each. A wire delay
is the wire load times its driver's resistance, so the stronger buffers see a third of the shift,
and with 1.5 fF against 0.15 fF a cell's step hardly follows its wire. Cfs is an ideal capacitor
on a transistor stage, so its delay grows at slow (devices and passives both slower) and shrinks at
fast, like the pulse path's, while the step spreads less over corners; together they put the
balance near code 16 at every corner. The 31 cells are still drawn a device each with their own
nets and keepers, the bits are 2^k cells and dly resets to 16. The device list of pulsegen is
unchanged, names and order, so the seeded copies draw the same delvtrand values as on 811d2d2;
they fall on larger devices now. The larger first stage adds 16 fins of gate load on ref_ck, which
moves both pulses about 1.7 ps later together (pulsegen alone with its loads, development runs).

Design failures, under Sampling delay following the wire load, has the two attempts before this one
with their figures.

The runs
--------

Doubling the load means ``cwire`` = 0.30 fF at every corner, with every other corner setting as in
the limits. ``signoff sim --at cwire=0.3e-15`` sets it: signoff writes ``.param cwire=3e-16`` into
the corner's header, which every deck of the benches below includes, and every wire capacitor in
the leaf cells and the decks' own ``Cw`` lines reads ``{cwire}``. No other file sets cwire. The ring
bench's deck loads each ring node with a fixed 1.5 fF for the input stages that the loop adds, which
is gate load and stays, so there the doubling reaches the wires inside the stages and the bank. The
decks of the injection path and the seeds carry the real input stages and a wire capacitor on every
ring node.

``make wireload`` runs three benches at typ, slow and fast, each at 0.15 fF and at 0.30 fF, and
prints the tables below (bench/wireload.py, tumiclk/wireload.py). make writes a configuration into
build/wireload/ that adds two benches with the model and seeds benches' cells:

- ``ring``, the ring bench itself.
- ``wireload``, the injection path: the model bench (tumiclk/model_bench.py) with its noise runs and
  tracking-lock runs left out. It runs the start code, the phase step, the 5 ps steps from either
  side, the rising nominal balance, the 14 single pulses in one transient, the plant built from
  them as the model and loop benches build it, the logic's calibration on that plant and the ring
  at the code it tracks to, and measures the ring once more at the start code (the base code). The
  configuration repeats the residual and bandwidth rows on this bench's own figures
  (``wireload.residual_pct``, ``wireload.bandwidth_mhz``), with their limits read from the locked
  file.
- ``wireload_seeds``, the seeds bench (``seeds_main`` in tumiclk/model_bench.py): the nominal
  balance at the rising and the falling lock point in the full deck, and the smaller deck with the
  nominal copy and four seeds of delvtrand at 15 mV rms side by side at each lock point. Its
  ``balance_margin_codes`` is the worst seed's distance to either end of the 0 to 31 trim over both
  lock points, which the plan asks to be at least 6 codes.

Every figure compares the two loads at one start code. The ring bench and the 0.15 fF injection
path run first, side by side. The injection path's start code at each corner is then named to the
0.30 fF injection path and to the seeds at both loads (``WIRELOAD_START``, for example
``typ=8:189,slow=13:328,fast=2:315``), and each of those benches runs its own start-code search at
its own load, keeps its measured lines and moves to the named band and code, so its phase step,
balances, single pulses and ring runs are all made there. The seeds at 0.15 fF therefore run at the
injection path's start code too, which their own search finds as well. A named start code has no
fraction, so those runs print ``start_frac = 0``. The report checks that every run of a corner
printed the same start code. Each bench makes every run it reads and nothing is shared between
them. A run that is missing or garbled stops the report. A run that failed, or left a figure out,
gives "not measured" in place of each of its figures, and the report then exits non-zero.

The figures come from one whole run of ``make wireload`` on the tree of 7da0793, from 01:58 to
03:24 UTC on 2026-12-26, with no file changed from that commit (build/wireload/tree.txt). The report
exited 1, because one run failed (below). The ring and injection runs' folders are
build/wireload/ring/spec/ring/CORNER_cwire_LOAD/ and build/wireload/injection-0.15/ or
injection-0.30/spec/wireload/CORNER_cwire_LOAD/, and the seeds' build/wireload/seeds/spec/
wireload_seeds/CORNER_cwire_LOAD/. At most four ngspice runs went at once, one thread each, beside
other work on the same 8 cores.

============== ====== ====== ====== ====== ====== ======
CPU (s)        typ           slow          fast
-------------- ------------- ------------- -------------
bench          0.15   0.30   0.15   0.30   0.15   0.30
============== ====== ====== ====== ====== ====== ======
ring           337    339    345    298    339    333
wireload       1,163  1,402  1,109  1,033  1,163  failed
wireload_seeds 1,488  1,992  1,455  1,777  1,802  1,831
============== ====== ====== ====== ====== ====== ======

That is 18,206 CPU-s for the runs that finished, on 8 cores in 86 minutes. The seeds bench took
1,455 to 1,802 s a corner at 0.15 fF, against 1,314 to 1,694 s in the CI run of e447a3f, and 1,777
to 1,992 s at 0.30 fF, 1,992 s at typ
where both nominal balances needed a second window of the full deck. At 0.15 fF the smaller deck
took three rounds at the rising lock point, because seed 2 balanced 7 codes from the nominal copy,
outside the first two windows, at typ and slow. pulsegen keeps its device list, so the decks hold as many devices as
before. Part of the difference is the machine's load, which moved the same decks by about a tenth
between CI runs, but this run does not show that the bench's CPU did not grow.

Results
-------

Every row that signoff judges holds where it was measured. The ring rows move by 0.3 % or less,
as before. The rising balance now falls by 2.89 codes at typ and 2.50 at slow, against 5.67 and
4.71 on 811d2d2, and 2.96 at fast, against 5.92 (the seeds bench's nominal balance, from the same deck, since the
injection path's fast run at 0.30 fF failed). That is still more than the plan's 2 codes. At 0.15 fF the balance
sits at 15.90 / 18.47 / 15.91 at typ / slow / fast, inside 16 ± 4, and the step is 1.196 / 1.368 /
0.841 ps, inside 0.7 to 1.5 ps. With the doubled wire the step moves by 1.6 % at typ and 6.7 % at
slow, against 28 % and 17 % before, so what is left of the move is the rest of the path against the
latch (Design failures, Sampling delay following the wire load). The neutral point moves 6.03 /
8.69 ps later at typ / slow and the latch decides later against samp_ck, by less than the reference
receiver alone delays ref_ck, so samp_ck's path after ref_ck would have to come earlier with more
wire, which no load on it does.

The worst seed keeps 8.09 / 5.53 / 7.09 codes to a trim end at 0.15 fF and 10.01 / 8.02 / 9.95
at 0.30 fF (typ / slow / fast). At slow and 0.15 fF it keeps only 5.53 codes,
below the plan's 6: seed 2 balances the rising lock point at 25.47, 7 codes above the nominal 18.47,
which sits 2.5 codes above code 16. The fast run of the injection path at 0.30 fF stopped in its
phase step (Design failures, Phase step at fast on another load's start code) and gave none of its
figures, so the report says "not measured" there and exits non-zero.

Comparing at one start code has a price. The ring at 0.30 fF runs a little faster than at 0.15 fF,
so at the 0.15 fF start code it is 2.3 fine steps (typ), 0.6 (slow) and 3.5 (fast) off the
frequency that its own search finds, and the phase-step decks run the reference at 400 MHz. At typ
the edge then rests off the neutral point where the pair pulls an early edge weakly, so
beta_early_5ps falls from 0.406 to 0.239 and the bandwidth from 31.63 to 22.66 MHz. On 811d2d2,
with each load at its own start code, the bandwidth rose by 6.3 % instead. These two figures at
0.30 fF are therefore the start code's, not the wire's. At slow, 0.6 steps off, every beta moves
by 5 % or less.

In the tables, the ring figures come from the ring bench, the balance_falling and worst-seed figures
from the seeds bench, and the rest from the ``wireload`` bench, at the corner of the table and the
load of the column. The move is the figure at 0.30 fF less the figure at 0.15 fF, with the same as a
share of the latter where that means something. The margin is the distance to the nearer limit,
first at 0.15 fF and then at 0.30 fF; the plan's limits on the step, the balance and the worst seed
are marked (plan) and no row of the locked limits, and the balance's 16 ± 4 is asked at 0.15 fF.
beta_late is the 20 ps step from the late side, beta_late_5ps and beta_early_5ps the 5 ps steps from
either side, and beta_small the slope through the rest point that sets the bandwidth. The worst seed
is the smallest distance of any of the four seeds' balances to code 0 or code 31, over both lock
points. Every figure is a schematic run, except the bandwidth, which is the model's -3 dB point from
the schematic's beta_small, and the residual, which is the schematic ring at the code that the logic
tracks to on the plant of the corner and load.

Typical (tt, 0.7 V, 25 °C):

======================= ==================== ======= ======= ================= =================
figure                  limit                0.15 fF 0.30 fF move              margin
======================= ==================== ======= ======= ================= =================
ring.low_ghz            at most 5.6 GHz      4.114   4.122   +0.008 (+0.2 %)   1.486 / 1.478
ring.high_ghz           at least 6.4 GHz     10.004  10.008  +0.004 (+0.0 %)   3.604 / 3.608
ring.fine_step_pct      at most 0.05 %       0.03261 0.03193 -0.00067 (-2.1 %) 0.01739 / 0.01807
ring.fine_span_pct      at least 12 %        16.16   16.15   -0.01 (-0.1 %)    4.16 / 4.15
ring.overlap_of_span    at least 0.25        0.677   0.679   +0.002 (+0.2 %)   0.427 / 0.429
beta_late               printed              0.365   0.380   +0.016 (+4.2 %)
beta_late_5ps           printed              0.365   0.355   -0.010 (-2.8 %)
beta_early_5ps          printed              0.406   0.239   -0.167 (-41.2 %)
beta_small              printed              0.386   0.297   -0.089 (-23.0 %)
bandwidth_mhz           10 to 40 MHz         31.63   22.66   -8.97 (-28.4 %)   8.37 / 12.66
capture_early_ps        printed              34.71   34.90   +0.19 (+0.5 %)
capture_late_ps         printed              42.73   42.97   +0.24 (+0.6 %)
neutral_ps              printed              90.03   96.06   +6.03
trim_step_ps            0.7 to 1.5 ps (plan) 1.196   1.215   +0.019 (+1.6 %)   0.304 / 0.285
balance_rising (codes)  16 ± 4 (plan)        15.90   13.01   -2.89             3.90 / 1.01
balance_falling (codes) printed              16.02   13.61   -2.41
worst seed (codes)      at least 6 (plan)    8.09    10.01   +1.92             2.09 / 4.01
residual_pct            within 0.1 %         0.0001  0.0288  +0.0287           0.0999 / 0.0712
======================= ==================== ======= ======= ================= =================

Slow (ss, 0.665 V, 125 °C):

======================= ==================== ======= ======= ================= =================
figure                  limit                0.15 fF 0.30 fF move              margin
======================= ==================== ======= ======= ================= =================
ring.low_ghz            at most 5.6 GHz      3.062   3.068   +0.006 (+0.2 %)   2.538 / 2.532
ring.high_ghz           at least 6.4 GHz     7.512   7.515   +0.003 (+0.0 %)   1.112 / 1.115
ring.fine_step_pct      at most 0.05 %       0.03117 0.03113 -0.00004 (-0.1 %) 0.01883 / 0.01887
ring.fine_span_pct      at least 12 %        15.84   15.82   -0.02 (-0.1 %)    3.84 / 3.82
ring.overlap_of_span    at least 0.25        0.664   0.666   +0.002 (+0.3 %)   0.414 / 0.416
beta_late               printed              0.363   0.379   +0.017 (+4.6 %)
beta_late_5ps           printed              0.363   0.377   +0.013 (+3.7 %)
beta_early_5ps          printed              0.450   0.442   -0.009 (-1.9 %)
beta_small              printed              0.407   0.409   +0.002 (+0.6 %)
bandwidth_mhz           10 to 40 MHz         34.02   34.29   +0.27 (+0.8 %)    5.98 / 5.71
capture_early_ps        printed              35.62   35.78   +0.16 (+0.4 %)
capture_late_ps         printed              42.09   42.37   +0.28 (+0.7 %)
neutral_ps              printed              114.59  123.28  +8.69
trim_step_ps            0.7 to 1.5 ps (plan) 1.368   1.459   +0.091 (+6.7 %)   0.132 / 0.041
balance_rising (codes)  16 ± 4 (plan)        18.47   15.97   -2.50             1.53 / 3.97
balance_falling (codes) printed              16.20   13.96   -2.24
worst seed (codes)      at least 6 (plan)    5.53    8.02    +2.49             -0.47 / 2.02
residual_pct            within 0.1 %         0.0023  0.0046  +0.0023           0.0977 / 0.0954
======================= ==================== ======= ======= ================= =================

Fast (ff, 0.735 V, -40 °C):

======================= ==================== ======= ============ ================= =================
figure                  limit                0.15 fF 0.30 fF      move              margin
======================= ==================== ======= ============ ================= =================
ring.low_ghz            at most 5.6 GHz      5.248   5.258        +0.009 (+0.2 %)   0.352 / 0.342
ring.high_ghz           at least 6.4 GHz     12.855  12.860       +0.005 (+0.0 %)   6.455 / 6.460
ring.fine_step_pct      at most 0.05 %       0.03508 0.03508      -0.00001 (-0.0 %) 0.01492 / 0.01492
ring.fine_span_pct      at least 12 %        17.68   17.67        -0.01 (-0.1 %)    5.68 / 5.67
ring.overlap_of_span    at least 0.25        0.708   0.709        +0.001 (+0.2 %)   0.458 / 0.459
beta_late               printed              0.386   not measured none
beta_late_5ps           printed              0.383   not measured none
beta_early_5ps          printed              0.380   not measured none
beta_small              printed              0.382   not measured none
bandwidth_mhz           10 to 40 MHz         31.21   not measured none
capture_early_ps        printed              33.69   not measured none
capture_late_ps         printed              43.12   not measured none
neutral_ps              printed              73.09   not measured none
trim_step_ps            0.7 to 1.5 ps (plan) 0.841   not measured none
balance_rising (codes)  16 ± 4 (plan)        15.91   not measured none
balance_falling (codes) printed              21.54   16.99        -4.55
worst seed (codes)      at least 6 (plan)    7.09    9.95         +2.86             1.09 / 3.95
residual_pct            within 0.1 %         0.0118  not measured none
======================= ==================== ======= ============ ================= =================

The logic tracks to these codes on the plant of each corner and load (band, fine + frac / 16, dly).
At slow with the doubled wire the logic rests in band 14, which the start code also measured, as on
811d2d2.

====== ============== ============== ================== ==================
corner start, 0.15 fF start, 0.30 fF tracked, 0.15 fF   tracked, 0.30 fF
====== ============== ============== ================== ==================
typ    8, 189 + 11/16 8, 189 + 0/16  8, 189 + 8/16, 17  8, 187 + 8/16, 14
slow   13, 328 + 4/16 13, 328 + 0/16 13, 328 + 5/16, 19 14, 169 + 0/16, 17
fast   2, 315 + 9/16  not measured   2, 315 + 14/16, 20 not measured
====== ============== ============== ================== ==================

Extracted rings
---------------

An extracted ring runs at 0.45 to 0.8 of its bare schematic, far below anything the doubled wire
does here. The ring at 0.30 fF runs at these shares of its frequency at 0.15 fF (ring bench for the
band ends, the ``wireload`` bench's ring with its top-level loads at the 0.15 fF start code):

====== ============= =============== ============== ================ ==========================
corner band 0 code 0 band 0 code 511 band 15 code 0 band 15 code 511 start code
====== ============= =============== ============== ================ ==========================
typ    1.00204       1.00270         1.00053        1.00039          1.00091 (band 8, 189)
slow   1.00212       1.00288         1.00060        1.00041          1.00027 (band 13, 328)
fast   1.00178       1.00238         1.00051        1.00040          1.00147 (band 2, 315)
====== ============= =============== ============== ================ ==========================

The doubled estimate is therefore no stand-in for extraction, and the tuning range is the margin
that matters. The next table scales the measured band ends (band 0 code 0 and band 15 code 511 from
the ring bench) by 0.8 and 0.6 and gives the share of 5.6 to 6.4 GHz they would still cover. The
bands overlap by two thirds of their span at every corner, so the range between the ends has no gap.

====== ======= ============================ ===========================
corner load    ring at 0.8 of schematic     ring at 0.6 of schematic
====== ======= ============================ ===========================
typ    0.15 fF 100 % (3.291 to 8.003 GHz)   50.3 % (2.468 to 6.002 GHz)
typ    0.30 fF 100 % (3.298 to 8.006 GHz)   50.6 % (2.473 to 6.005 GHz)
slow   0.15 fF 51.2 % (2.449 to 6.010 GHz)  0 % (1.837 to 4.507 GHz)
slow   0.30 fF 51.5 % (2.454 to 6.012 GHz)  0 % (1.841 to 4.509 GHz)
fast   0.15 fF 100 % (4.199 to 10.284 GHz)  100 % (3.149 to 7.713 GHz)
fast   0.30 fF 100 % (4.206 to 10.288 GHz)  100 % (3.155 to 7.716 GHz)
====== ======= ============================ ===========================

At slow the top band reaches 7.512 GHz on the schematic. A ring at 0.8 of that stops at 6.01 GHz and
misses the upper half of the output range, and one at 0.6 covers none of it. Covering 6.4 GHz at
slow takes 8.0 GHz on the schematic at 0.8 and 10.7 GHz at 0.6. At typ the range holds at 0.8 and
loses its upper half at 0.6, and fast holds at both. The ring bench's figures are those of the
studies on 1fcc914 and 811d2d2 to every printed digit, since its decks hold neither pulsegen nor injpair.

Fixed delay set after the study
-------------------------------

The study's worst seed at slow kept only 5.53 codes to the top of the trim, because seed 2 balanced
7 codes above a nominal at 18.47. The seeds spread mostly upward of the nominal, so Cfs went from 7
to 8.5 fF, which moves samp_ck 1.7 / 2.7 / 1.1 ps later at code 16 at typ / slow / fast (pulsegen
with its loads alone, development runs) and every balance down. Only the sampling path's fixed
delay changed, so the ring, beta, capture and bandwidth figures of the study stand, while the
balances, the worst seed and, through calibration, the residual do not. On df4c3f1 the seeds bench
ran at both loads at the study's start codes: at 0.15 fF in the CI run of df4c3f1 (whose start
codes equal the study's), and at 0.30 fF with ``wireload_seeds`` from 03:29 to 04:09 UTC, beside
that CI run.

====== ================= ================= ================== ========================
corner rising 0.15/0.30  falling 0.15/0.30 rising move (codes) worst seed 0.15/0.30
====== ================= ================= ================== ========================
typ    13.96 / 10.65     14.09 / 11.97     -3.31              10.96 / 6.65
slow   15.83 / 12.70     13.66 / 11.65     -3.13              9.16 / 7.65
fast   14.57 / 11.40     20.54 / 15.54     -3.17              8.46 / 7.40
====== ================= ================= ================== ========================

Every worst seed now keeps at least 6 codes to a trim end at both loads and every corner, the
least being 6.65 at typ and 0.30 fF, and the nominal rising balance at 0.15 fF sits at 13.96 /
15.83 / 14.57, inside 16 ± 4. The move with doubled wire grew with the larger Cfs, to 3.13 to
3.31 codes, against 2.50 to 2.96 with 7 fF; the move at the falling lock point at fast is 5.00
codes. The plan's 2 codes is still not met and stays on the pending list. The 0.30 fF seeds took
1,473 / 2,138 / 1,878 s of CPU at typ / slow / fast, on a machine shared with the CI run.

Before the change
-----------------

On 811d2d2 the same study, without the seeds and with the 0.30 fF runs at their own start codes,
gave these rising balances and steps (the runs document and the earlier version of this file have
every figure of it):

====== =============== =============== ============= =============
corner balance 0.15 fF balance 0.30 fF step 0.15 fF  step 0.30 fF
====== =============== =============== ============= =============
typ    13.71           8.04            0.990 ps      1.270 ps
slow   16.16           11.45           1.483 ps      1.736 ps
fast   12.72           6.80            0.688 ps      0.945 ps
====== =============== =============== ============= =============

Its ring figures equal this run's to every printed digit, since the ring bench's decks hold neither
pulsegen nor injpair. Its bandwidth at 0.30 fF was 33.37 / 35.68 / 32.18 MHz and its residual
0.0288 / 0.0195 / 0.0139 %.

What was not run
----------------

The doubled load was run on the ring bench, the injection path and the seeds bench only. The loop
bench, the noise runs (``model.rj_ps``), the tracking lock and the duty bench were not rerun at
0.30 fF. No wire load other than 0.15 and 0.30 fF was run, nor any crossing of the corners. No
layout exists, so nothing here is extracted, and the coverage table above is a scaling of
schematic band ends, not a simulation. The injection path's figures above (bandwidth, residual, betas, capture, tracked
codes) are those of 7da0793, with Cfs at 7 fF, and were not rerun at 8.5 fF; the README's CI run
of df4c3f1 gives them at 0.15 fF on the current design.
