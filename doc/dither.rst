Fine-code dither across the carry
=================================

Once locked, the track logic keeps four fractional bits of the fine code, and a first-order
sigma-delta turns the fraction into the fine LSB every reference cycle. With the fraction at one
half the code alternates between two neighbours every cycle. At 255 and 256 that is the carry
where every bit switches, f0 to f7 one way and f8 the other, 511 units of the bank in all. If f8
lagged the low bits, the bank would be wrong by about 8 % for the length of the lag and the ring
would take a phase kick at every reference cycle, in one direction after stepping up and in the
other after stepping down. Every fine bit's driver is therefore sized to its load, and all nine
bit lines cross mid-rail within 0.6 ps of each other at slow. ``make dither`` runs the whole
transistor loop locked at this carry to see whether any kick is left.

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
   band 13, at 6.2837 GHz for code 255 and 6.2855 GHz for code 256 (band 14 reads 6.6030 and
   6.6048 GHz). The carry step is 0.0283 %.
2. Reference. Band 13 at code 255.5 is 1.8 % below 6.4 GHz, far outside what the injection holds,
   and no band comes closer. The reference is therefore set to the ring's own mean at the two
   codes divided by 16, which is 392.79 MHz, so the dither's mean sits on 16 times the reference
   and each code alone is 0.0142 % off it.
3. Phase step. One phase-step run at band 13, code 255 and that reference (step/) gives
   β = 0.278, the neutral point at 96.47 ps after the reference source edge, and dly = 25. The
   phase-step run takes its reference period from a constant of its module, so the bench sets
   that constant for the run and computes the neutral point with the same period. This one step
   is shared by all three loop runs.
4. Loop runs. Three whole top-level runs go side by side, each with band 13, the 392.79 MHz
   reference, dly = 25 and x0 started 20 ps late against the neutral point, for 28 reference
   cycles (the loop bench's settling length at β = 0.278, plus 2, plus 16):

   ============ ======================================================================
   run          logic override
   ============ ======================================================================
   dither/      fine 255, fraction 8, locked, tracking and sigma-delta on
   held255/     fine 255, locked, code held (OVR_HOLD), no fraction
   held256/     fine 256, locked, code held (OVR_HOLD), no fraction
   ============ ======================================================================

The whole bench took 3559 CPU-seconds (59 CPU-minutes), of which each loop run took 1050 to
1065 s. It ran in 25 minutes with the three loop runs in parallel.

What we measure
---------------

Lock error, reference spur and deterministic jitter come from the output edges over the last 16
reference cycles, as in the loop bench. The phase error before each pulse, against the neutral
point, comes from each run's cycle table, and we give its mean and peak-to-peak over the last 16
cycles. The half-rate spur folds the output edges over two reference cycles and takes the worst
sideband at odd multiples of half the reference rate, where an alternating disturbance would show.

The held runs give the loop's own response at each code, e[k+1] = a e[k] + b, with a = 0.698 and
one b for each code. Applied to the codes the dither run actually drove, this predicts every
cycle's phase error, and whatever the dither run adds beyond it is the kick. We average it over
the cycles that step up, the cycles that step down, and those with no carry (which should read
zero and so show how well the model fits).

The code's own drift also alternates the phase. With the code switching every cycle,
e[k+1] = (1 - β) e[k] ∓ δ Tref / 2, which leaves the edge δ Tref / (2 - β) earlier after a 256 cycle
than after a 255 cycle, 0.42 ps here for δ = 0.0283 %. A bit lagging the others would add kicks
of opposite sign at the two carries and change this alternation. We fit the alternation with a
quadratic trend alongside and give the kick that would explain the difference.

Each run folder holds ripple.txt, one row per reference cycle: the phase error before the pulse,
the code driven in the cycle, the code of the cycle before, and the extra phase against the held
runs' model.

Results
-------

All figures are from ``make dither`` at slow, schematic.

============================================== ========== ========== ==========
figure                                         dither     held 255   held 256
============================================== ========== ========== ==========
lock error, last 16 cycles (ps)                4.97       0.23       1.32
reference spur (dBc)                           -46.9      -64.2      -45.9
worst reference harmonic                       2          1          1
half-rate spur (dBc)                           -55.2      -88.2      -85.0
deterministic jitter (ps)                      1.89       0.09       1.09
phase error, mean of last 16 (ps)              -4.91      1.89       -0.70
phase error, peak-to-peak of last 16 (ps)      4.08       0.12       0.24
odd minus even cycles (ps)                     -0.15      0.00       0.00
settled within 1 ps by cycle                   none       8          9
power (mW)                                     2.47       2.42       2.42
CPU of the loop run (s)                        1050       1065       1062
============================================== ========== ========== ==========

The two held runs rest 2.59 ps apart, 256 earlier, against δ Tref / β = 2.59 ps, so the cycle
table reads the code's drift correctly. In the dither run the code was 256 in 6 of the last 16
cycles, with 11 carries, because tracking had moved the fraction.

========================================================= ==========
dither against the held runs                              ps
========================================================= ==========
extra phase in a cycle that steps up (255 to 256)         -2.02
extra phase in a cycle that steps down (256 to 255)       -2.20
extra phase in a cycle with no carry (model check)        -0.38
alternation, after 256 minus after 255                    -0.38
alternation from the code's drift alone                   -0.42
alternating kick that explains the difference             0.03
========================================================= ==========

Conclusion
----------

The dither gives a kick. Every carry pushes the x0 edge about 2 ps early (2.0 ps stepping up,
2.2 ps stepping down, with the model good to about 0.4 ps), in the same direction both ways. The
alternating kick of a lagging bit is gone: the alternation matches the code's own drift within
0.04 ps, so the drivers do switch the nine bits together. The same-sign kick instead pulls the mean
phase about 5 ps early. Because the kick comes only with a carry, every cycle in which the
sigma-delta skips one lets the edge fall back about 2 ps, and how often that happens follows the
fraction, which tracking keeps moving. Over the last 16 cycles the dither run spans 4.1 ps against
0.12 and 0.24 ps held, its lock error is 4.97 ps against 0.23 and 1.32 ps, and it has not settled
within 1 ps by the end of the run. It still meets the 8 ps lock row and the -35 dBc spur row in
this run, and its half-rate spur is -55.2 dBc.

We read the cause as the bank's capacitors themselves. A unit's PMOS capacitor is on only while
its line is high and x is low, so a line near mid-rail leaves its units off. At a carry 255 units'
lines swing one way and 256 the other, and while they pass mid-rail together, units of both groups
are off, so the bank is light by about 255 units for the tens of picoseconds the lines take to
swing, whichever way the carry goes. Matching the lines' delays does not change this. A scratch
run, which the project does not keep, of the free-running ring with its top-level loads and the
code switched between 255 and 256 by ideal sources every 2.546 ns (schematic, slow, the ring deck
of tumiclk/ring.py) agrees: the ring stepped 0.3 to 1.6 ps early at every switch, in both
directions, with no logic and no injection in the deck.

This is open. A fix has to keep the number of units that are on constant while the lines swing,
for example by letting the lines that turn units on lead those that turn units off. A longer
dither run would also show where tracking settles with the kick present, which 28 cycles do not.
