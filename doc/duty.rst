Duty-cycle corrector
====================

The clock leaves the ring at x2 and reaches clk_out through outbuf, which drives 20 fF. Its first
stage sits on resistor rails with binary trim legs. The up code adds legs to the pull-down rail and
takes as many off the pull-up rail, so out rises earlier and falls later and its duty goes up, and
the dn code does the opposite. The logic drives both from one signed code, from -15 (dn = 15)
through 0 to +15 (up = 15). Restoring stages and a 40/33-fin driver follow, and outb is out through
one more inverter into a 20 fF dummy. In 1fcc914 the first stage was starved through transistor
banks instead, with the same code and sense.

dutydet averages out and outb in two RC sections each (20 kΩ and 100 fF a section) and compares
the two averages in a StrongARM comparator clocked by ref_ck, once a reference cycle. Its input
swap is straight while chop is low, so dec = 1 then reads the duty as high, and crossed while chop
is high, where dec = 0 reads it as high. A NAND latch holds dec through the precharge.

duty_trim starts at code 0, walks the code one step at a time to the first code that reads high in
one chop phase, then does the same in the other phase, and settles midway between the two flip
codes. After every change of code or chop it waits 8 reference cycles, because the averagers'
slower pole is about 5 ns. A phase that finds no flip raises range_err and returns the code to 0,
because an end code reached through a large comparator offset can leave the duty further off than no
trim at all. Up to 1fcc914 the code stayed at the end it reached.

Why the offset cancels
----------------------

Call d the average of out less the average of outb, which is what the comparator sees, and os the
comparator's input offset. With chop low the decision flips where d = -os, and with chop high where
d = +os. The two flip codes therefore sit equally far either side of the code where d = 0, and
their midpoint is that code to within half a step. For example, seed 7 at typ flips at
d = +35.0 mV with chop low and at -34.4 mV with chop high, 2.4 % of duty either way. Its buffer
reads 46.4 % at code 0, and the trim settles at code 7, where d = 0.3 mV and the duty is 50.16 %
(a step is 6 to 8 mV of d there).

Two things the chopping does not remove. First, what the loop nulls is d, not the duty itself. A
rail-to-rail square wave gives d = vdd (2D - 1), 14 mV per % at 0.7 V, but out and outb have
edges of their own, so d = 0 falls at a duty a little off 50 % that moves with each seed's
mismatch (the "balance" column below, 48.6 to 50.4 %). Second, the comparator leans toward its last
decision by 3 to 5 mV (see below), so each flip depends on the side it is approached from.

Measurement on transistors
--------------------------

The duty bench (``make duty``, ``python3 bench/duty.py`` under signoff) runs at the corner signoff
gives it. Every run is schematic: the kit's transistors and the project's ideal R and C, with the
0.15 fF wire loads. It goes through these steps.

1. Start code. The ring with the top level's node loads is searched for the code nearest 6.4 GHz,
   exactly as the loop and model benches do, in runs of the duty bench's own.
2. x2 record. The ring alone at that band and fine code, with the same node loads, runs for one
   reference cycle. Two whole periods of x2 are taken from its first rising mid-rail crossing after
   the latch clock's falling edge, in the half cycle where the latches do not kick the node, and
   the periods before them must agree within 0.5 ps. The record is replayed as the voltage of x2
   through a Fourier series of 30 harmonics of the ring, which matches it within 0.5 mV. The
   recorded node already carries the buffer's input stage (outbufdummy, a copy of it at code 0),
   so the replay gives the buffer the input it has in the top level. Only the small change of that
   stage's Miller charge with the trim code is left out. A PWL replay was tried first and cost four
   times as many steps (see Failures).
3. Seeds. Seeds 1 to 8 each draw numpy ``default_rng(seed).normal(0, 15 mV)`` for every device of
   outbuf, then of dutydet, in netlist order, as ``delvtrand``. The values are written to
   delvtrand.txt in the run folder, and every deck carries its seeded copies.
4. Buffer at every code. Four seeded buffers share one deck, each with its own seeded detector on
   out (held in precharge, as out's load), 20 fF on out and the wire load on outb. The codes
   step from -15 to +15 in one transient, driven through 100 Ω with 10 ps edges, and each code is
   held for twelve ring periods, because the floating nodes of the trim legs that a code turns off
   take 0.3 to 0.5 ns to settle. The duty of out (mid-rail crossings) and d are measured over the
   last two whole periods of each code, and written to sweep_seedN.txt.
5. Detector flips. Each seeded detector is clocked through its own refrx from a 400 MHz source
   through 100 Ω, with ref_ck's other loads of the top level (pulsegen's three input inverters and
   the kit buffer to the logic), and out and outb come from DC sources through 100 Ω. The
   averagers start at their settled levels, so the first decision reads the DC input. The flip is
   found by halving ±160 mV of d in 8 rounds (1.25 mV), for both chop phases and for the latch
   holding 0 and for it holding 1. The flip of a phase is the midpoint of the two, and
   the hysteresis half their difference (flips.txt).
6. Trim logic. rtl/duty_trim.sv runs in Icarus against a plant that reads each seed's table
   (bench/duty_table.sv): a decision reads high where the code's d is above the flip of the chop
   phase and latch state, and comes out inverted until 8 cycles after a change. The settled code and
   range_err give the duty after trim, read from the seed's sweep.

The bench prints, for each seed, the flips in mV and in % of duty (using that seed's own mV per %
from the sweep), the hysteresis, the settled code, range_err and the duty before and after trim.
duty.error_pct is the largest distance from 50 % after trim over the seeds, and
duty.untrimmed_error_pct the same at code 0. duty.range_up_pct and duty.range_dn_pct are the
smallest duty(+15) - duty(0) and duty(0) - duty(-15) over the seeds.

Results of the duty bench
-------------------------

These are development runs of ``signoff sim signoff/tumiclk.toml duty --corner typ,slow,fast --out
build/duty/final``, schematic, on the tree of c3e6c47, whose duty files equal those of 3a7e0f2 but
for the bench's time-out. Their simulations came from the run cache of the same decks run earlier
that day on the same files (the buffer sweeps of slow by ``make duty``, those of typ and fast and
every detector search by ``make duty-loop``). The duty row is met at every corner, no seed raises
range_err, and the trim reaches at least 7.49 % either way.

.. list-table::
   :header-rows: 1

   * - Corner
     - duty.error_pct
     - duty.untrimmed_error_pct
     - duty.range_up_pct
     - duty.range_dn_pct
     - Seeds with range_err
     - Worst seed
   * - typ
     - 1.118
     - 5.158
     - 8.347
     - 8.137
     - 0
     - 1
   * - slow
     - 1.457
     - 6.377
     - 9.363
     - 9.135
     - 0
     - 1
   * - fast
     - 0.568
     - 3.697
     - 7.572
     - 7.487
     - 0
     - 5

The balance column is the duty at which d crosses zero, interpolated between codes. The flips are
d at which the decision flips, midway between the flips with the latch holding 0 and 1, and the
hysteresis is half their difference, positive where the comparator leans to its last reading.

typ (tt, 0.7 V, 25 °C):

.. list-table::
   :header-rows: 1

   * - Seed
     - Flip, chop low / high (mV)
     - Hysteresis (mV)
     - Code
     - range_err
     - Duty at code 0 (%)
     - Duty after trim (%)
     - Balance (%)
   * - 1
     - +4.4 / -3.1
     - 3.8 / 3.8
     - -4
     - 0
     - 51.01
     - 48.88
     - 49.26
   * - 2
     - -28.8 / +30.0
     - 3.1 / 3.1
     - -4
     - 0
     - 52.69
     - 50.48
     - 50.11
   * - 3
     - +21.9 / -19.4
     - 3.8 / 3.8
     - 10
     - 0
     - 44.84
     - 50.54
     - 50.20
   * - 4
     - +8.8 / -7.5
     - 3.1 / 3.1
     - 0
     - 0
     - 49.53
     - 49.53
     - 49.42
   * - 5
     - +6.2 / +0.0
     - 3.1 / 3.1
     - 8
     - 0
     - 46.01
     - 50.61
     - 50.24
   * - 6
     - -30.6 / +33.1
     - 3.8 / 3.8
     - -1
     - 0
     - 51.33
     - 50.82
     - 50.33
   * - 7
     - +35.0 / -34.4
     - 3.1 / 3.8
     - 7
     - 0
     - 46.51
     - 50.33
     - 50.10
   * - 8
     - +3.1 / -5.6
     - 3.8 / 3.8
     - -2
     - 0
     - 50.46
     - 49.28
     - 49.59

slow (ss, 0.665 V, 125 °C):

.. list-table::
   :header-rows: 1

   * - Seed
     - Flip, chop low / high (mV)
     - Hysteresis (mV)
     - Code
     - range_err
     - Duty at code 0 (%)
     - Duty after trim (%)
     - Balance (%)
   * - 1
     - +4.4 / -3.8
     - 3.8 / 3.1
     - -5
     - 0
     - 51.55
     - 48.54
     - 48.57
   * - 2
     - -30.0 / +30.6
     - 3.1 / 3.8
     - -5
     - 0
     - 53.17
     - 50.04
     - 50.03
   * - 3
     - +21.9 / -20.0
     - 3.8 / 3.1
     - 10
     - 0
     - 43.62
     - 50.22
     - 50.18
   * - 4
     - +10.0 / -8.8
     - 3.1 / 3.1
     - 0
     - 0
     - 49.09
     - 49.09
     - 48.81
   * - 5
     - +6.2 / -1.2
     - 3.1 / 3.1
     - 9
     - 0
     - 45.00
     - 50.82
     - 50.23
   * - 6
     - -31.9 / +33.1
     - 3.8 / 3.8
     - -2
     - 0
     - 51.67
     - 50.49
     - 50.41
   * - 7
     - +35.0 / -35.0
     - 3.1 / 3.1
     - 7
     - 0
     - 45.90
     - 50.19
     - 49.98
   * - 8
     - +3.8 / -5.6
     - 3.1 / 3.8
     - -2
     - 0
     - 50.45
     - 49.13
     - 49.13

fast (ff, 0.735 V, -40 °C):

.. list-table::
   :header-rows: 1

   * - Seed
     - Flip, chop low / high (mV)
     - Hysteresis (mV)
     - Code
     - range_err
     - Duty at code 0 (%)
     - Duty after trim (%)
     - Balance (%)
   * - 1
     - +3.8 / -3.8
     - 4.4 / 4.4
     - -4
     - 0
     - 51.43
     - 49.49
     - 49.62
   * - 2
     - -28.8 / +30.0
     - 4.4 / 4.4
     - -6
     - 0
     - 53.01
     - 49.99
     - 50.11
   * - 3
     - +22.5 / -18.8
     - 4.4 / 4.4
     - 8
     - 0
     - 46.30
     - 50.37
     - 50.15
   * - 4
     - +7.5 / -6.2
     - 4.4 / 4.4
     - -2
     - 0
     - 50.55
     - 49.55
     - 49.70
   * - 5
     - +6.2 / +1.2
     - 4.4 / 4.4
     - 6
     - 0
     - 47.46
     - 50.57
     - 50.17
   * - 6
     - -30.0 / +32.5
     - 4.4 / 4.4
     - -3
     - 0
     - 51.88
     - 50.47
     - 50.23
   * - 7
     - +35.0 / -34.4
     - 4.4 / 3.8
     - 5
     - 0
     - 47.77
     - 50.23
     - 50.09
   * - 8
     - +1.9 / -5.0
     - 5.0 / 4.4
     - -3
     - 0
     - 51.13
     - 49.54
     - 49.80

What the figures show:

- The trim covers +7.6 to +9.4 % and -7.5 to -9.1 % of duty at every corner for every seed, in steps
  of 0.47 to 0.77 %, so every flip of every seed falls inside it.
- The flips of the two chop phases sit symmetrically about zero to within 7.5 mV (0.5 %), so the
  chopping cancels the comparator's offset, which reaches ±35 mV (seed 7, 2.4 % of duty).
- What is left is the buffer's own balance. The trim settles within a step of where d = 0, and that
  point lies between 48.57 and 50.41 % at slow (49.26 to 50.33 % at typ), because out and outb do
  not have mirror-image edges once the devices are mismatched. The worst seed after trim (seed 1 at
  slow, 48.54 %) is the seed whose balance is furthest off, 48.57 %.
- Every comparator leans to its last decision by 3.1 to 5.0 mV (0.2 to 0.35 % of duty), the same
  for every seed and phase, so it is systematic rather than mismatch. Presetting only the NAND
  latch that holds dec moves the flip by the full amount, so the latch, which loads on and op
  differently in its two states, is where the memory sits. A walk approaches each flip from one
  side, so this can shift a flip code by one step. The table plant keeps it.

The same seed gives dutydet other values here than on the buffer of 1fcc914, because one draw
covers outbuf's devices first and the new outbuf has more of them.

The bench's CPU a corner is about 50 CPU-s for the start code (nothing where another bench ran it
first, as in CI), 360 to 500 for the x2 record and the buffer sweeps, and 145 to 165 for the
detector searches (4 x 8 searches of 8 rounds), so 560 to 720 in all. The sweeps' figure comes from
the runs of the twelve-period hold (362, 364 and 374 CPU-s at slow, typ and fast, and 504 at typ in
the CI run of c3e6c47, with the cores shared), the searches' from the first runs of the bench. In
CI the bench's runs yield to the loop bench's, so it waits far longer than it computes.

On the buffer of 1fcc914
------------------------

The bench was first run on outbuf, outbufdummy and duty_trim as committed in 1fcc914 (folders
build/duty/1fcc914/C). The trim banks reached only +2.4 / -2.7 % at typ and +1.8 / -1.9 % at
fast, so half the seeds or more ran out of trim, and the row failed at slow and fast:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty.error_pct
     - duty.untrimmed_error_pct
     - duty.range_up_pct
     - duty.range_dn_pct
     - Seeds with range_err
     - Worst seed
   * - typ
     - 1.997
     - 5.667
     - 2.352
     - 2.711
     - 4
     - 4
   * - slow
     - 5.380
     - 12.180
     - 3.631
     - 4.759
     - 6
     - 4
   * - fast
     - 2.011
     - 3.579
     - 1.811
     - 1.858
     - 7
     - 8

At slow the starved first stage spread the untrimmed duty from 44.9 to 62.2 %. The same bench on
that buffer with duty_trim's fallback to code 0 (build/duty/rtl0-C, every simulation from the run
cache) returns every seed with range_err to code 0, so the worst seed's duty after trim is then
its duty before trim:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty.error_pct
     - duty.untrimmed_error_pct
     - Seeds with range_err
   * - typ
     - 5.667
     - 5.667
     - 4
   * - slow
     - 12.180
     - 12.180
     - 6
   * - fast
     - 3.579
     - 3.579
     - 7

Checking the flip against a slow ramp
-------------------------------------

The flips come from the first decision on a DC input, with the latch preset. To check that this is
the comparator's steady behaviour, seed 7 at typ with chop low, on the buffer of 1fcc914 (whose
draw gives dutydet other values than today's), was run once with d ramped from
19.4 to 39.4 mV and back at 0.5 mV a reference cycle (development run, not part of the bench,
85 CPU-s). The decision flipped at d = 29.9 mV going up and at 22.3 mV coming down, both read on the
averagers' outputs at the decision, against 29.4 and 23.1 mV from the bench's flips with the latch
holding 0 and 1. The midpoints agree within 0.1 mV (26.1 and 26.3 mV). The first version of the
bench left the latch state to the start-up and found 29.4 mV, which is only the flip approached
from below.

Closed duty loop
----------------

``make duty-loop`` closes the loop on transistors at each corner for one seed, by default the duty
bench's worst seed there (``DUTY_SEED`` picks another). It writes build/duty-loop/duty-loop.toml,
which includes signoff/tumiclk.toml and adds the duty_loop bench with the duty bench's cells, and
runs the three corners side by side. Each corner first makes the duty bench's measurements again,
one simulation at a time, to find its seed, its table code and the table run's length. The deck
then holds that seed's buffer on the same replayed x2, with 20 fF on out, and its detector clocked
through refrx as in the top level. duty_trim runs in d_cosim through rtl/tumiclk_duty_cosim.sv,
with din {ref_ck, rst_n, dec} and dout {chop, up[3:0], dn[3:0], done, range_err}, bridges with
10 ps edges, and every output that reaches the circuit behind 100 Ω and a kit buffer
(BUFx2_ASAP7_75t_R), as in the loop deck. The run lasts the table run's length plus 16 reference
cycles, and the duty at the end is read over the last reference cycle.

``make duty-loop DUTY_LOOP_OUT=build/duty-loop/settle5`` on the tree of 3a7e0f2, schematic, folders
build/duty-loop/settle5/spec/duty_loop/C. Each corner first repeats the duty bench's runs on that
tree and takes its worst seed after trim:

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed (why)
     - Cycles
     - done at
     - Code, range_err
     - Duty at the end (%)
     - Bench: code, duty (%)
     - CPU-s of the loop
   * - typ
     - 1 (worst after trim)
     - 90
     - 167.8 ns
     - -4, 0
     - 48.89
     - -4, 48.88
     - 336
   * - slow
     - 1 (worst after trim)
     - 99
     - 212.8 ns
     - -5, 0
     - 48.56
     - -5, 48.54
     - 345
   * - fast
     - 5 (worst after trim)
     - 135
     - 280.3 ns
     - 6, 0
     - 50.57
     - 6, 50.57
     - 542

At every corner the transistor loop settles on the code of the bench's table run, and its duty at
the end is within 0.02 % of the bench's sweep at that code. The loop's detector is clocked, where
the sweep holds it in precharge as out's load, and the end duty is read over a whole reference
cycle rather than two ring periods. An earlier run of the same loop, on the bench that held each
code for only four ring periods, settled on the bench's code at every corner as well (seed 8 at
typ on -2, seed 1 at slow on -5 and at fast on -4), but its duty at the end stood 0.10 to 0.15 %
above the sweep's, because that sweep read each code before the trim legs had settled.

On the buffer of 1fcc914 the worst seed at every corner ran out of trim, so those runs show the
walk to an end and range_err. A second run at typ took seed 1, which completes both chop phases,
and one more ran on the fallback to code 0, where seed 4 walks to code -15 without a flip and
returns to code 0. These are development runs on the tree of 1fcc914 with the duty bench added,
the last one with the fallback as well, schematic (build/duty-loop/1fcc914, seed1 and rtl0).

.. list-table::
   :header-rows: 1

   * - Run
     - Seed (why)
     - Cycles
     - done at
     - Code, range_err
     - Duty at the end (%)
     - Bench: code, duty (%)
     - CPU-s of the loop
   * - typ
     - 4 (worst after trim)
     - 171
     - 370.3 ns
     - -15, 1
     - 52.01
     - -15, 52.00
     - 602
   * - slow
     - 4 (worst after trim)
     - 171
     - 370.3 ns
     - -15, 1
     - 55.50
     - -15, 55.38
     - 596
   * - fast
     - 8 (worst after trim)
     - 171
     - 370.3 ns
     - +15, 1
     - 52.02
     - +15, 52.01
     - 598
   * - typ, ``DUTY_SEED=1``
     - 1 (both phases flip)
     - 162
     - 347.8 ns
     - -9, 0
     - 50.63
     - -8, 50.81
     - 567
   * - typ, fallback to code 0
     - 4 (worst after trim)
     - 171
     - 370.3 ns
     - 0, 1
     - 55.70
     - 0, 55.67
     - 600

Where the loop ends at the same code, its duty agrees with the bench's sweep within 0.12 %. Seed 1
ends one code lower than the table run. With chop low the walk came down from code 0 reading high
and first read low at code -6 (d = 2.7 mV), where the table plant reads low one code earlier, at
code -5 (d = 6.2 mV against a flip of 6.9 ± 0.6 mV after a high reading). The ramp check above found
the flip approached from above 0.8 mV lower than the preset latch gives, and code -5 sat within that
margin. With chop high both flipped at code -13. The midpoints are -8.5 and -8, rounded down to -9
and -8, and both duties are within 0.9 % of 50 %.

Not run
-------

The crossings (slow and cold, fast and hot at low supply) and the doubled wire load were not run
for the duty bench. The closed loop was run for one seed a corner, not for every seed. None of the
runs above is a CI run. The CI run of 3a7e0f2 stopped the duty bench at its 30-minute time-out at
every corner. The CI run of c3e6c47, which gives it 90 minutes, printed the same figures at every
corner as the development runs above, with 707, 698 and 786 CPU-s at typ, slow and fast.

Failures on the way
-------------------

What failed while the buffer and the bench were built is kept in Design failures, under Output
buffer trim range, A pulse source that was not ring-like, Duty read before the trim legs settled,
Breakpoints of a PWL replay, Comparator flip read from one side and A logic image named by a
relative path.
