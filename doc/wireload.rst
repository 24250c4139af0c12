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
and both that width and the sampling clock's delay are set by chains of small gates. On
such a gate 0.15 fF is worth about one and a half fin pairs of gate load at slow, so the wire moves
the pulse's width and timing (and with them beta and the capture range) and moves samp_ck against
the pulse (and with it the latch balance, its trim margin and, through calibration, the residual).
The study reruns these two blocks alone.

Doubling the load means ``cwire`` = 0.30 fF at every corner, with every other corner setting as in
the limits. ``signoff sim --at cwire=0.3e-15`` sets it: signoff writes ``.param cwire=3e-16`` into
the corner's header, which every deck of the ring bench and of the injection path includes, and
every wire capacitor in the leaf cells and the decks' own ``Cw`` lines reads ``{cwire}``. No other
file sets cwire. In the slow run at 0.30 fF, for example, the phase-step deck
(build/wireload/injection-0.30/spec/wireload/slow_cwire_3e-16/step/phase.sp) sets cwire in one line,
``.param cwire=3e-16``, and 174 capacitor lines read it. The ring bench's deck loads each ring node
with a fixed 1.5 fF for the input stages that the loop adds, which is gate load and stays, and has
no wire capacitor of its own on x0 to x2, so there the doubling reaches the wires inside the stages
and the bank. The decks of the injection path carry the real input stages and a wire capacitor on
every ring node.

The runs
--------

``make wireload`` runs the ring bench and the injection path of the model bench at typ, slow and
fast, each at 0.15 fF and at 0.30 fF, and prints the tables below (bench/wireload.py,
tumiclk/wireload.py). The injection path is a bench of its own, ``wireload``, in a configuration
that make writes into build/wireload/ with the model bench's cells. It runs what the model bench
runs for its injection figures: the start code, the phase step and the three steps from either side,
the rising nominal balance, the 16 single pulses and the ring around the target, then the logic's
calibration on the model of the corner and the ring at the code it tracks to. The noise runs and the
tracking-lock runs are left out. The configuration repeats the residual and bandwidth rows on this
bench's own figures (``wireload.residual_pct``, ``wireload.bandwidth_mhz``), with their limits read
from the locked file, so signoff judges them at both loads as it judges the ring rows.

The 0.30 fF runs also measure the ring at the start code that the 0.15 fF run of their corner found,
so that both loads give a frequency at one code. They therefore start once the 0.15 fF runs have
ended. A run that is missing or garbled stops the report. A run that failed, or left a figure out,
gives "not measured" in place of each of its figures, and the report then exits non-zero.

All figures are schematic runs except the bandwidth, which is the model's -3 dB point from the
schematic's beta_small, and the residual, which is the schematic ring at the code that the logic
tracks to on the model of the corner. They come from development runs on the tree of 1fcc914 with
the study's own files added. A duty bench, which none of them uses, was added to
signoff/tumiclk.toml beside them, and rtl/duty_trim.sv changed while they ran. The changed file went
into the logic of the typ runs and of fast at 0.30 fF, but the duty trim's outputs reach neither
tracking nor calibration. The figures at 0.15 fF equal those of the CI run of dd3de1a in the README
to every printed digit. Each run's folder is build/wireload/ring/spec/ring/CORNER_cwire_LOAD/ for
the ring bench and build/wireload/injection-0.15/spec/wireload/CORNER_cwire_1.5e-16/ (or
injection-0.30 and 3e-16) for the injection path.

============ ====== ====== ====== ====== ====== ======
CPU (s)      typ           slow          fast
------------ ------------- ------------- -------------
bench        0.15   0.30   0.15   0.30   0.15   0.30
============ ====== ====== ====== ====== ====== ======
ring         318    321    310    302    326    339
wireload     1,602  1,902  1,615  1,537  1,746  1,992
============ ====== ====== ====== ====== ====== ======

That is 12,310 CPU-s in all, 1,916 s of it in the ring bench. The twelve runs shared three job slots
and ran from 05:53 to 07:04 UTC.

Results
-------

Every ring row and the residual row still hold at 0.30 fF. The bandwidth row does not: at slow the
injection bandwidth is 41.25 MHz and at fast 40.44 MHz against at most 40 MHz, and at typ it is
39.82 MHz. beta_small, which the schematic's two 5 ps steps measure, is 0.455, 0.466 and 0.459 at
typ, slow and fast against the 0.456 at which the bandwidth reaches 40 MHz.

In the tables, the ring figures come from the ring bench and the injection figures from the
``wireload`` bench, at the corner of the table and the load of the column. The move is the figure at
0.30 fF less the figure at 0.15 fF, with the same as a share of the latter where that means
something.

Typical (tt, 0.7 V, 25 °C):

========================= ================= ======= ======= ========================
figure                    limit             0.15 fF 0.30 fF move
========================= ================= ======= ======= ========================
ring.low_ghz              at most 5.6 GHz   4.114   4.122   +0.008 (+0.2 %)
ring.high_ghz             at least 6.4 GHz  10.004  10.008  +0.004 (+0.04 %)
ring.fine_step_pct        at most 0.05 %    0.03261 0.03193 -0.00067 (-2.1 %)
ring.fine_span_pct        at least 12 %     16.16   16.15   -0.01 (-0.1 %)
ring.overlap_of_span      at least 0.25     0.677   0.679   +0.002 (+0.2 %)
beta_late                 printed           0.381   0.442   +0.061 (+16.0 %)
beta_early                printed           0.225   0.280   +0.054 (+24.2 %)
beta_small                printed           0.383   0.455   +0.072 (+18.7 %)
bandwidth_mhz             10 to 40 MHz      31.35   39.82   +8.47 (+27.0 %)
capture_early_ps          printed           35.79   36.77   +0.98 (+2.7 %)
capture_late_ps           printed           45.57   45.98   +0.41 (+0.9 %)
balance_rising (codes)    printed           13.64   10.26   -3.38
trim margin (codes)       printed           13.64   10.26   -3.38
residual_pct              within 0.1 %      0.0047  0.0075  +0.0028
========================= ================= ======= ======= ========================

Slow (ss, 0.665 V, 125 °C):

========================= ================= ======= ======= ========================
figure                    limit             0.15 fF 0.30 fF move
========================= ================= ======= ======= ========================
ring.low_ghz              at most 5.6 GHz   3.062   3.068   +0.006 (+0.2 %)
ring.high_ghz             at least 6.4 GHz  7.512   7.515   +0.003 (+0.04 %)
ring.fine_step_pct        at most 0.05 %    0.03117 0.03113 -0.00004 (-0.1 %)
ring.fine_span_pct        at least 12 %     15.84   15.82   -0.02 (-0.1 %)
ring.overlap_of_span      at least 0.25     0.664   0.666   +0.002 (+0.3 %)
beta_late                 printed           0.381   0.423   +0.042 (+11.0 %)
beta_early                printed           0.297   0.361   +0.064 (+21.5 %)
beta_small                printed           0.425   0.466   +0.041 (+9.6 %)
bandwidth_mhz             10 to 40 MHz      36.12   41.25   +5.13 (+14.2 %), fails
capture_early_ps          printed           38.55   39.88   +1.33 (+3.5 %)
capture_late_ps           printed           45.81   46.15   +0.34 (+0.7 %)
balance_rising (codes)    printed           16.11   13.61   -2.50
trim margin (codes)       printed           14.89   13.61   -1.28
residual_pct              within 0.1 %      -0.0125 0.0310  +0.0435
========================= ================= ======= ======= ========================

Fast (ff, 0.735 V, -40 °C):

========================= ================= ======= ======= ========================
figure                    limit             0.15 fF 0.30 fF move
========================= ================= ======= ======= ========================
ring.low_ghz              at most 5.6 GHz   5.248   5.258   +0.009 (+0.2 %)
ring.high_ghz             at least 6.4 GHz  12.855  12.860  +0.005 (+0.04 %)
ring.fine_step_pct        at most 0.05 %    0.03508 0.03508 -0.00001 (-0.0 %)
ring.fine_span_pct        at least 12 %     17.68   17.67   -0.01 (-0.1 %)
ring.overlap_of_span      at least 0.25     0.708   0.709   +0.001 (+0.2 %)
beta_late                 printed           0.391   0.457   +0.066 (+16.8 %)
beta_early                printed           0.181   0.264   +0.083 (+46.1 %)
beta_small                printed           0.359   0.459   +0.100 (+28.0 %)
bandwidth_mhz             10 to 40 MHz      28.78   40.44   +11.66 (+40.5 %), fails
capture_early_ps          printed           33.21   33.60   +0.39 (+1.2 %)
capture_late_ps           printed           45.31   45.87   +0.56 (+1.2 %)
balance_rising (codes)    printed           11.58   8.84    -2.74
trim margin (codes)       printed           11.58   8.84    -2.74
residual_pct              within 0.1 %      0.0078  0.0103  +0.0025
========================= ================= ======= ======= ========================

The trim margin is the balance code's distance to the nearer end of the 0 to 31 trim.

The ring hardly notices the doubled load. Its figures move by 0.3 % or less, and it runs a little
faster, not slower. The bank's bit lines carry their wire in proportion to their weight, so the
carries stay binary and the largest fine step even drops a little at typ. The speed-up is largest in
band 0 with the bank switched out, where the main inverter's stack carries the whole edge, so its
wire on the inner stack nodes (mp, mn) is the likely cause. We have not run the split that would
show which net does it.

The injection path moves much more, because its small gates see the wire as a large share of their
load. Every beta grows by 10 to 46 %, and the peak pull on a late edge by 22 to 23 % (7.613 to 9.398
ps at typ). The pulse is most likely wider, since the two-fin stages that set its width carry the
wire too, but no run here measures the width itself. The neutral point moves 5 to 12 ps later (89.12
to 96.94 ps at typ, 112.80 to 124.46 ps at slow, 72.03 to 77.22 ps at fast) and the trim step grows
(0.991 to 1.280 ps at typ, 1.500 to 1.610 ps at slow, 0.688 to 0.940 ps at fast), because each trim
cell's 0.1 fF carries its own wire beside it. The rising balance therefore drops by 2.5 to 3.4
codes, to 10.26, 13.61 and 8.84, which leaves 8.84 codes to the bottom end at fast. The capture
range barely moves, and the residual stays below a third of its limit.

Extracted rings
---------------

An extracted ring runs at 0.45 to 0.8 of its bare schematic, far below anything the doubled wire
does here. The ring at 0.30 fF runs at these shares of its frequency at 0.15 fF (ring bench for the
band ends, the ``wireload`` bench's ring with its top-level loads at the start code):

====== ============= =============== ============== ================ ==========================
corner band 0 code 0 band 0 code 511 band 15 code 0 band 15 code 511 start code
====== ============= =============== ============== ================ ==========================
typ    1.00204       1.00270         1.00053        1.00039          1.00095 (band 8, 193)
slow   1.00212       1.00288         1.00060        1.00041          1.00031 (band 13, 331)
fast   1.00178       1.00238         1.00051        1.00040          1.00150 (band 2, 319)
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
loses its upper half at 0.6, and fast holds at both.

The mend: a width chain that the wire does not set
--------------------------------------------------

The tables above are of the design before the mend, on 1fcc914. A deck of pulsegen alone, driven
through refrx and loaded by the pair's gates, the latches and a wire load on every net (development
runs), showed the cause: the doubled wire widened the pulse at typ from 19.36 to 24.02 ps and
raised its charge by 27 % (26.95 to 33.74 ps at slow, 14.43 to 17.61 ps at fast), and the lag of
inj_p behind inj_n grew by 1.5 ps at typ and 2.2 ps at slow. The width chain now has 8, 16 and
32-fin inverters with a 21-fin gate load that sets the 19 ps, so that device load outweighs the wire
on every node, and the doubled wire widens the pulse by only 0.6 to 1.1 ps. inj_p's extra
inversion is twice as strong, which halves the growth of the lag, and the gate loads that line up
the pulses and samp_ck were resized to keep the centres within 0.7 ps of where they were (1.5 ps for
inj_p at slow on a falling edge). That alone left slow near 40 MHz, so the injection pair was also
cut from 78/104 to 72/96 fins. Design failures, under Pulse width following the wire load, has the
three steps with their figures.

The figures of the mended design at 0.15 fF come from the model bench of the CI run of 3a7e0f2,
which was stopped in its planted faults after every model bench had ended. Those at 0.30 fF come
from the ``wireload`` bench at typ and fast on the same pulsegen and injpair (development runs,
build/pulse/confirm/injection-0.30-b), where the bench found its own start codes (band 8 code 186
at typ, band 2 code 311 at fast). At slow the 0.30 fF run was stopped once its three phase steps had
ended, and its beta_small and bandwidth were computed from those runs' cycle files with the bench's
own phase_step.decay and loop.anchored_beta, which give the bench's printed figures exactly on the
six runs of the study above. Its other figures were not measured.

========================= ============= ============= ============= ============= ============= =============
figure                    typ 0.15 fF   typ 0.30 fF   slow 0.15 fF  slow 0.30 fF  fast 0.15 fF  fast 0.30 fF
========================= ============= ============= ============= ============= ============= =============
bandwidth_mhz             31.09         33.01         33.22         35.21         30.86         32.05
beta_small                0.3805        0.3979        0.3997        0.4170        0.3784        0.3893
beta_early                0.2346        0.2483        0.2692        not measured  0.2097        0.2112
capture_early_ps          35.94         36.21         38.88         not measured  33.37         33.51
capture_late_ps           45.63         45.79         45.75         not measured  45.42         45.64
balance_rising (codes)    13.65         8.64          16.16         not measured  12.73         6.81
residual_pct              0.0131        0.0191        0.0103        not measured  0.0102        0.0151
========================= ============= ============= ============= ============= ============= =============

The bandwidth now moves by 6 % at typ, 6 % at slow and 4 % at fast when the wire doubles, against
27, 14 and 41 % before, and holds the 10 to 40 MHz row at both loads with at least 4.7 MHz to
spare. The latch balance still falls by 5 to 6 codes, more than before the mend, because samp_ck's
own delay grows about 6 ps at typ with the doubled wire (its trim node carries 32 wire loads) while
the pulses no longer drift with it. At fast that leaves 6.81 codes to the bottom of the trim, and
the seeds bench, which moves the balance by up to 4 codes at fast, was not run at 0.30 fF.

What was not run
----------------

``make wireload`` was not run whole on the mended design, so the tables of the study above are of
1fcc914. The ring bench's decks hold neither pulsegen nor injpair, so its figures stand for the
mended design as well. The doubled load was run on the ring bench and the injection path only. The loop bench, the noise
runs (``model.rj_ps``), the tracking lock, the model's spur, the falling lock point's balance and
the mismatch seeds were not rerun at 0.30 fF, so the seeds' margin under the lower balance at fast
is not known. No wire load other than 0.15 and 0.30 fF was run, nor any crossing of the corners. No
layout exists, so nothing here is extracted, and the coverage table above is a scaling of schematic
band ends, not a simulation.
