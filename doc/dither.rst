Fine-code dither across the carry
=================================

Once locked, the track logic keeps four fractional bits of the fine code, and a first-order
sigma-delta turns the fraction into the fine LSB every reference cycle. With the fraction at one
half the code alternates between two neighbours every cycle. At 255 and 256 that is the carry
where every bit switches, f0 to f7 one way and f8 the other, 511 units of the bank in all. Any
time the two groups of bank lines spend out of step, the bank is wrong by up to 8 % and the ring
takes a phase kick at every reference cycle. Every fine bit's driver is therefore sized to its
load, so that all nine bit lines cross mid-rail within 2 ps of each other at slow with the ring
nodes held, and the bank's lines are driven by two fins a unit, so that they swing fast while the
ring pulls on them. ``make dither`` runs the whole transistor loop locked at this carry to see
what kick is left.

The run
-------

``make dither`` writes build/dither/dither.toml, a configuration that includes signoff/tumiclk.toml
and adds the dither bench with the loop bench's cells, and runs it with ``signoff sim`` at the slow
corner. signoff then writes the corner's own header (ss, 0.665 V, 125 °C, rscale = cscale = 1.15,
cwire = 0.15 fF) and netlist, exactly as for the loop bench. All runs are schematic and sit under
build/dither/run/spec/dither/slow/.

The bench goes through these steps:

1. Band. The ring with its top-level loads at code 256 in bands 2 and 13 gives the band ratio.
   Codes 255 and 256 are then measured in the two bands predicted nearest 6.4 GHz (run folders
   bands/ and carry/), and we take the band whose mean of the two is nearest. At slow this is
   band 13, at 6.2477 GHz for code 255 and 6.2496 GHz for code 256 (band 14 reads 6.5627 and
   6.5646 GHz). The carry step is 0.0303 %.
2. Reference. Band 13 at code 255.5 is 2.4 % below 6.4 GHz, far outside what the injection holds,
   and no band comes closer. The reference is therefore set to the ring's own mean at the two
   codes divided by 16, which is 390.54 MHz, so the dither's mean sits on 16 times the reference
   and each code alone is 0.0151 % off it.
3. Phase step. One phase-step run at band 13, code 255 and that reference (step/) gives
   β = 0.278, the neutral point at 96.53 ps after the reference source edge, and dly = 25. The
   phase-step run and the neutral point both take the reference period from the bench. This one
   step is shared by all three loop runs.
4. Loop runs. Three whole top-level runs go side by side, each with band 13, the 390.54 MHz
   reference, dly = 25 and x0 started 20 ps late against the neutral point, for 28 reference
   cycles (the loop bench's settling length at β = 0.278, plus 2, plus 16):

   ============ ======================================================================
   run          logic override
   ============ ======================================================================
   dither/      fine 255, fraction 8, locked, tracking and sigma-delta on
   held255/     fine 255, locked, code held (OVR_HOLD), no fraction
   held256/     fine 256, locked, code held (OVR_HOLD), no fraction
   ============ ======================================================================

The whole bench took 3272 CPU-seconds (55 CPU-minutes), of which each loop run took 950 to 982 s.
It ran in 22 minutes with the three loop runs in parallel.

What we measure
---------------

Lock error, reference spur and deterministic jitter come from the output edges over the last 16
reference cycles, as in the loop bench. The phase error before each pulse, against the neutral
point, comes from each run's cycle table, and we give its mean and peak-to-peak over the last 16
cycles. The half-rate spur folds the output edges over two reference cycles and takes the worst
sideband at odd multiples of half the reference rate, where an alternating disturbance would show.

The held runs give the loop's own response at each code, e[k+1] = a e[k] + b, with a = 0.699 and
one b for each code. Applied to the codes the dither run actually drove, this predicts every
cycle's phase error, and whatever the dither run adds beyond it is the kick. We average it over
the cycles that step up, the cycles that step down, and those with no carry (which should read
zero and so show how well the model fits).

The code's own drift also alternates the phase. With the code switching every cycle,
e[k+1] = (1 - β) e[k] ∓ δ Tref / 2, which leaves the edge δ Tref / (2 - β) earlier after a 256 cycle
than after a 255 cycle, 0.45 ps here for δ = 0.0303 %. A bit lagging the others would add kicks
of opposite sign at the two carries and change this alternation. We fit the alternation with a
quadratic trend alongside and give the kick that would explain the difference.

Each run folder holds ripple.txt, one row per reference cycle: the phase error before the pulse,
the code driven in the cycle, the code of the cycle before, and the extra phase against the held
runs' model.

Results
-------

All figures are from ``make dither`` at slow, schematic, with the bank's two-fin line drivers and
the doubled finedrv. The first run, with one-fin line drivers and the first finedrv, is given for
comparison.

============================================== ========== ========== ========== ==========
figure                                         dither     held 255   held 256   dither,
                                                                                one-fin
============================================== ========== ========== ========== ==========
lock error, last 16 cycles (ps)                3.01       0.23       1.36       4.97
reference spur (dBc)                           -51.0      -64.1      -45.7      -46.9
worst reference harmonic                       2          1          1          2
half-rate spur (dBc)                           -60.9      -88.1      -84.7      -55.2
deterministic jitter (ps)                      1.18       0.09       1.12       1.89
phase error, mean of last 16 (ps)              -1.56      1.86       -0.86      -4.91
phase error, peak-to-peak of last 16 (ps)      2.45       0.13       0.24       4.08
odd minus even cycles (ps)                     -0.08      0.00       0.00       -0.15
settled within 1 ps by cycle                   none       8          9          none
power (mW)                                     2.48       2.42       2.42       2.47
CPU of the loop run (s)                        950        982        966        1050
============================================== ========== ========== ========== ==========

The two held runs rest 2.72 ps apart, 256 earlier, against δ Tref / β = 2.78 ps, so the cycle
table reads the code's drift correctly. In the dither run the code was 256 in 6 of the last 16
cycles, with 11 carries, because tracking had moved the fraction.

========================================================= ========== ==========
dither against the held runs (ps)                         now        one-fin
========================================================= ========== ==========
extra phase in a cycle that steps up (255 to 256)         -0.80      -2.02
extra phase in a cycle that steps down (256 to 255)       -0.95      -2.20
extra phase in a cycle with no carry (model check)        -0.04      -0.38
alternation, after 256 minus after 255                    -0.42      -0.38
alternation from the code's drift alone                   -0.45      -0.42
alternating kick that explains the difference             0.02       0.03
========================================================= ========== ==========

The kick development bench (bench/dev/kick_dev.py) gives the same kick without the loop. It runs
the ring in band 13 with the top level's node loads and its whole fine path, from a 100 Ohm bridge
through the kit buffer and finedrv to the banks, switches the code between 255 and 256 every
2.5 ns, and fits a line to the x0 edges between switches. The step between the lines at a switch
is the kick, and eight switches sample the ring's cycle at four phases in each direction (schematic,
one run per corner, sixteen switches for the one-fin lines at slow):

========= ======================== ========================
corner    one-fin lines, up / down two-fin lines, up / down
========= ======================== ========================
typ       -1.09 / -1.03 ps         -0.54 / -0.61 ps
slow      -1.29 / -1.34 ps         -0.63 / -0.71 ps
fast      -0.57 / -0.52 ps         -0.47 / -0.61 ps
========= ======================== ========================

A one-unit step (100 to 101) reads 0.03 ps or less on the same bench, one-fin lines at slow.

Conclusion
----------

The dither still gives a kick, smaller than before. Every carry pushes the x0 edge about 0.9 ps
early (0.80 ps stepping up, 0.95 ps stepping down, with the model good to 0.04 ps), in the same
direction both ways, against 2.0 and 2.2 ps with one-fin lines. The alternating kick of a lagging
bit stays gone (0.02 ps). The kick pulls the mean phase 1.6 ps early, and because it comes only
with a carry, every cycle in which the sigma-delta skips one lets the edge fall back, so the last
16 cycles span 2.45 ps against 0.13 and 0.24 ps held. The lock error is 3.01 ps, which meets the
8 ps row, and the reference spur is -51.0 dBc, which meets the -35 dBc row and its -40 dBc stretch.
The run has not settled within 1 ps by its end, and 28 cycles do not show where tracking settles
with the kick present.

The kick comes from the bank lines themselves. With the ring running, every line is pulled through
its capacitor, and at slow the falling lines of a carry crossed mid-rail anywhere from 5.3 ps ahead
of the rising ones to 5.4 ps behind them, depending on where the switch fell in the ring's cycle
(1.3 ps ahead to 3.9 ps behind with two-fin lines, kick bench). How fast the lines swing
sets the kick: two-fin line drivers and a doubled finedrv halved it at slow and typ, and a tripled
finedrv brought the bench's figure to -0.18 / -0.39 ps at slow, but its lines cross 6.2 ps apart
with the ring nodes held, beyond the 2 ps rule. Making the lines that turn units on lead those that
turn them off centred the mean on the bench but made the kick depend on the phase of the switch,
from -1.3 to +1.0 ps. Those attempts are in Design failures, under Kick at every carry of the
dither. The kick stays open on the pending list.
