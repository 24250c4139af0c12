Wire-load study
===============

Every schematic in tumiclk carries an estimated wire load, ``{cwire}`` = 0.15 fF, on each internal
net of a leaf block and on each net that the decks join between blocks. Nothing analog is drawn on
ASAP7, so this estimate stands in for extraction, and we check how much the design leans on it by
doubling it.

Two blocks are far more sensitive to it than the rest. The ring's frequency is the charge that each
stage moves per edge, and the wire load enters that charge in three places: the internal nets of
each stage's stacked main inverter and of its 15 tristate legs (mp, mn, pm, nm, enb), the fine
bank's bit lines, where bit k carries 2^k unit wires so that the binary weights hold, and the ring
nodes themselves. The injection pair pulls x0 for the length of a pulse that is about 20 ps wide,
and both that width and the sampling clock's delay are set by chains of gates. On a gate of one or
two fins 0.15 fF is worth about one and a half fin pairs of gate load at slow, so the wire moves the
pulse's width and timing (and with them beta and the capture range) and moves samp_ck against the
pulse (and with it the latch balance, its trim margin and, through calibration, the residual). The
width chain is now sized so that device load outweighs the wire (below), while samp_ck's trim cells
still see it. The study reruns these two blocks alone.

Doubling the load means ``cwire`` = 0.30 fF at every corner, with every other corner setting as in
the limits. ``signoff sim --at cwire=0.3e-15`` sets it: signoff writes ``.param cwire=3e-16`` into
the corner's header, which every deck of the ring bench and of the injection path includes, and
every wire capacitor in the leaf cells and the decks' own ``Cw`` lines reads ``{cwire}``. No other
file sets cwire. In the slow run at 0.30 fF, for example, the phase-step deck
(build/wireload/injection-0.30/spec/wireload/slow_cwire_3e-16/step/phase.sp) sets cwire in one line,
``.param cwire=3e-16``, and 170 capacitor lines read it. The ring bench's deck loads each ring node
with a fixed 1.5 fF for the input stages that the loop adds, which is gate load and stays, and has
no wire capacitor of its own on x0 to x2, so there the doubling reaches the wires inside the stages
and the bank. The decks of the injection path carry the real input stages and a wire capacitor on
every ring node.

The runs
--------

``make wireload`` runs the ring bench and the injection path at typ, slow and fast, each at 0.15 fF
and at 0.30 fF, and prints the tables below (bench/wireload.py, tumiclk/wireload.py). The injection
path is a bench of its own, ``wireload``, in a configuration that make writes into build/wireload/
with the model bench's cells. It is the model bench (tumiclk/model_bench.py) with its noise runs and
its tracking-lock runs left out: the start code, the phase step, the 5 ps steps from either side,
the rising nominal balance, the 14 single pulses in one transient, the plant built from them as the
model and loop benches build it, the logic's calibration on that plant and the ring at the code it
tracks to. It also measures the ring at one more code, the base code. The configuration repeats the
residual and bandwidth rows on this bench's own figures (``wireload.residual_pct``,
``wireload.bandwidth_mhz``), with their limits read from the locked file, so signoff judges them at
both loads as it judges the ring rows.

The base code of the 0.15 fF runs is their own start code, and the 0.30 fF runs measure the ring at
the start code that the 0.15 fF run of their corner found, so that both loads give a frequency at
one code. The 0.30 fF runs therefore start once the 0.15 fF runs have ended. A run that is missing
or garbled stops the report. A run that failed, or left a figure out, gives "not measured" in place
of each of its figures, and the report then exits non-zero.

All figures are schematic runs except the bandwidth, which is the model's -3 dB point from the
schematic's beta_small, and the residual, which is the schematic ring at the code that the logic
tracks to on the plant of the corner and load. They come from one whole run of ``make wireload`` on
the tree of 811d2d2, from 21:11 to 21:45 UTC on 2026-12-25, with no file changed from that commit
but the log and exit-status files of the make run itself. The report exited 0: every run gave every figure. At 0.15 fF every figure
equals the model bench of the CI run of 9470c26 that the README cites, to every printed digit, and
the tracked codes are the same. Each run's folder is build/wireload/ring/spec/ring/CORNER_cwire_LOAD/
for the ring bench and build/wireload/injection-0.15/spec/wireload/CORNER_cwire_1.5e-16/ (or
injection-0.30 and 3e-16) for the injection path.

============ ====== ====== ====== ====== ====== ======
CPU (s)      typ           slow          fast
------------ ------------- ------------- -------------
bench        0.15   0.30   0.15   0.30   0.15   0.30
============ ====== ====== ====== ====== ====== ======
ring         301    300    289    305    332    333
wireload     1,083  1,277  1,036  982    1,110  1,334
============ ====== ====== ====== ====== ====== ======

That is 8,682 CPU-s in all, 1,860 s of it in the ring bench, on 8 cores in 33 minutes.

Results
-------

Every row holds at both loads, at every corner. The ring rows move by 0.3 % or less. The bandwidth
rises by 3.8 to 6.3 % and keeps at least 4.32 MHz to its 40 MHz limit, and the residual stays below
a third of its limit. The rising balance falls by 4.7 to 5.9 codes, which leaves 6.80 codes to the
bottom of the trim at fast.

In the tables, the ring figures come from the ring bench and the injection figures from the
``wireload`` bench, at the corner of the table and the load of the column. The move is the figure at
0.30 fF less the figure at 0.15 fF, with the same as a share of the latter where that means
something. The margin is the distance to the limit, to the nearer one for the bandwidth, first at
0.15 fF and then at 0.30 fF. For the balance it is the trim margin, the distance to the nearer end
of the 0 to 31 trim, which the specification gives no limit. beta_late is the 20 ps step from the
late side, beta_late_5ps and beta_early_5ps the 5 ps steps from either side, and beta_small the
slope through the rest point that sets the bandwidth.

Typical (tt, 0.7 V, 25 °C):

========================= ================= ======= ======= ================== =================
figure                    limit             0.15 fF 0.30 fF move               margin
========================= ================= ======= ======= ================== =================
ring.low_ghz              at most 5.6 GHz   4.114   4.122   +0.008 (+0.2 %)    1.486 / 1.478
ring.high_ghz             at least 6.4 GHz  10.004  10.008  +0.004 (+0.04 %)   3.604 / 3.608
ring.fine_step_pct        at most 0.05 %    0.03261 0.03193 -0.00067 (-2.1 %)  0.0174 / 0.0181
ring.fine_span_pct        at least 12 %     16.16   16.15   -0.01 (-0.1 %)     4.16 / 4.15
ring.overlap_of_span      at least 0.25     0.677   0.679   +0.002 (+0.2 %)    0.427 / 0.429
beta_late                 printed           0.365   0.377   +0.012 (+3.4 %)
beta_late_5ps             printed           0.366   0.381   +0.015 (+4.1 %)
beta_early_5ps            printed           0.401   0.421   +0.021 (+5.1 %)
beta_small                printed           0.383   0.401   +0.018 (+4.6 %)
bandwidth_mhz             10 to 40 MHz      31.38   33.37   +1.99 (+6.3 %)     8.62 / 6.63
capture_early_ps          printed           34.72   34.83   +0.11 (+0.3 %)
capture_late_ps           printed           42.58   43.01   +0.43 (+1.0 %)
balance_rising (codes)    printed           13.71   8.04    -5.67              13.71 / 8.04
residual_pct              within 0.1 %      0.0078  0.0288  +0.0210            0.0922 / 0.0712
========================= ================= ======= ======= ================== =================

Slow (ss, 0.665 V, 125 °C):

========================= ================= ======= ======= ================== =================
figure                    limit             0.15 fF 0.30 fF move               margin
========================= ================= ======= ======= ================== =================
ring.low_ghz              at most 5.6 GHz   3.062   3.068   +0.006 (+0.2 %)    2.538 / 2.532
ring.high_ghz             at least 6.4 GHz  7.512   7.515   +0.003 (+0.04 %)   1.112 / 1.115
ring.fine_step_pct        at most 0.05 %    0.03117 0.03113 -0.00004 (-0.1 %)  0.0188 / 0.0189
ring.fine_span_pct        at least 12 %     15.84   15.82   -0.02 (-0.1 %)     3.84 / 3.82
ring.overlap_of_span      at least 0.25     0.664   0.666   +0.002 (+0.3 %)    0.414 / 0.416
beta_late                 printed           0.363   0.374   +0.011 (+3.0 %)
beta_late_5ps             printed           0.367   0.381   +0.014 (+3.8 %)
beta_early_5ps            printed           0.441   0.461   +0.021 (+4.7 %)
beta_small                printed           0.404   0.421   +0.017 (+4.3 %)
bandwidth_mhz             10 to 40 MHz      33.67   35.68   +2.01 (+6.0 %)     6.33 / 4.32
capture_early_ps          printed           35.66   35.78   +0.12 (+0.3 %)
capture_late_ps           printed           41.77   42.17   +0.40 (+1.0 %)
balance_rising (codes)    printed           16.16   11.45   -4.71              14.84 / 11.45
residual_pct              within 0.1 %      -0.0036 0.0195  +0.0231            0.0964 / 0.0805
========================= ================= ======= ======= ================== =================

Fast (ff, 0.735 V, -40 °C):

========================= ================= ======= ======= ================== =================
figure                    limit             0.15 fF 0.30 fF move               margin
========================= ================= ======= ======= ================== =================
ring.low_ghz              at most 5.6 GHz   5.248   5.258   +0.009 (+0.2 %)    0.352 / 0.342
ring.high_ghz             at least 6.4 GHz  12.855  12.860  +0.005 (+0.04 %)   6.455 / 6.460
ring.fine_step_pct        at most 0.05 %    0.03508 0.03508 -0.00001 (-0.0 %)  0.0149 / 0.0149
ring.fine_span_pct        at least 12 %     17.68   17.67   -0.01 (-0.1 %)     5.68 / 5.67
ring.overlap_of_span      at least 0.25     0.708   0.709   +0.001 (+0.2 %)    0.458 / 0.459
beta_late                 printed           0.386   0.398   +0.012 (+3.2 %)
beta_late_5ps             printed           0.383   0.396   +0.012 (+3.2 %)
beta_early_5ps            printed           0.376   0.385   +0.009 (+2.5 %)
beta_small                printed           0.380   0.391   +0.011 (+2.8 %)
bandwidth_mhz             10 to 40 MHz      31.00   32.18   +1.18 (+3.8 %)     9.00 / 7.82
capture_early_ps          printed           33.69   33.75   +0.06 (+0.2 %)
capture_late_ps           printed           43.04   43.44   +0.40 (+0.9 %)
balance_rising (codes)    printed           12.72   6.80    -5.92              12.72 / 6.80
residual_pct              within 0.1 %      -0.0038 0.0139  +0.0177            0.0962 / 0.0861
========================= ================= ======= ======= ================== =================

The ring hardly notices the doubled load. Its figures move by 0.3 % or less, and it runs a little
faster, not slower. The bank's bit lines carry their wire in proportion to their weight, so the
carries stay binary and the largest fine step even drops a little at typ. The speed-up is largest in
band 0 with the bank switched out, where the main inverter's stack carries the whole edge, so its
wire on the inner stack nodes (mp, mn) is the likely cause. We have not run the split that would
show which net does it.

The injection path moves more, because its small gates see the wire as a larger share of their
load, but far less than before the pulse width chain was resized (below). Every beta grows by 2.5 to
5.1 %, the peak pull on a late edge by 3.5 to 4.9 % (6.421 to 6.677 ps at typ) and the capture range by
1 % or less. The neutral point moves 3.9 to 8.4 ps later (88.54 to 94.22 ps at typ, 112.51 to 120.91 ps
at slow, 71.97 to 75.87 ps at fast) and the trim step grows (0.990 to 1.270 ps at typ, 1.483 to 1.736
ps at slow, 0.688 to 0.945 ps at fast), because each trim cell's 0.1 fF carries its own wire beside
it and samp_ck's trim node carries 32 wire loads that the pulse path does not. The rising balance
therefore drops by 4.7 to 5.9 codes, to 8.04, 11.45 and 6.80. The residual grows but keeps a margin of at
least 0.071 % to its 0.1 % limit.

The logic tracks to these codes on the plant of each corner and load (band, fine + frac / 16, dly).
At slow with the doubled wire the start code and the logic rest in different bands: the start code
is in band 13, whose mid-scale lies nearer the target, and the calibration rests in band 14, which
the start code also measured.

====== ================ ================ ==================== ====================
corner start, 0.15 fF   start, 0.30 fF   tracked, 0.15 fF     tracked, 0.30 fF
====== ================ ================ ==================== ====================
typ    8, 189 + 11/16   8, 186 + 12/16   8, 189 + 12/16, 15   8, 187 + 8/16, 10
slow   13, 328 + 4/16   13, 327 + 7/16   13, 328 + 2/16, 17   14, 169 + 8/16, 12
fast   2, 315 + 9/16    2, 311 + 8/16    2, 315 + 7/16, 19    2, 311 + 14/16, 11
====== ================ ================ ==================== ====================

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
study on 1fcc914 to every printed digit, since its decks hold neither pulsegen nor injpair.

Before the mend: a width chain that the wire set
------------------------------------------------

The first whole run of the study, on the tree of 1fcc914, found the bandwidth row failing at
0.30 fF: 39.82, 41.25 and 40.44 MHz at typ, slow and fast against at most 40 MHz, from beta_small of
0.455, 0.466 and 0.459, against 31.35, 36.12 and 28.78 MHz at 0.15 fF. Every beta grew by 10 to
46 %. The pulse that sets beta came from a width chain of 2, 2 and 4-fin inverters, on which 0.15 fF
is a large share of every node, so the doubled wire widened the pulse at typ from 19.36 to 24.02 ps
(pulsegen alone, development runs). The width chain now has 8, 16 and 32-fin inverters with a
21-fin gate load that sets the 19 ps, inj_p's extra inversion is twice as strong, and the injection
pair is 72/96 fins in place of 78/104. Design failures, under Pulse width following the wire load,
has the steps with their figures. On 1fcc914 the rising balance fell by 2.5 to 3.4 codes with the
doubled wire. It now falls by 4.7 to 5.9, because the pulses no longer drift later with the wire
while samp_ck still does.

What was not run
----------------

The doubled load was run on the ring bench and the injection path only. The loop bench, the noise
runs (``model.rj_ps``), the tracking lock, the falling lock point's balance and the mismatch seeds
were not rerun at 0.30 fF, so the seeds' margin under the lower balance at fast is not known. The
two loads were compared at each load's own start code, not at one start code for both. No wire load
other than 0.15 and 0.30 fF was run, nor any crossing of the corners. No layout exists, so nothing
here is extracted, and the coverage table above is a scaling of schematic band ends, not a
simulation.
