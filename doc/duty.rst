Duty-cycle corrector
====================

The clock leaves the ring at x2 and reaches clk_out through outbuf, which drives 20 fF. Its first
stage sits on resistor rails with binary trim legs. The up code adds legs to the pull-down rail and
takes as many off the pull-up rail, so out rises earlier and falls later and its duty goes up, and
the dn code does the opposite. The logic drives both from one signed code, from -15 (dn = 15)
through 0 to +15 (up = 15). A restoring stage (m2) follows, and the buffer then splits into two
matched paths, one for out and one for its complement outb:

.. list-table::
   :header-rows: 1

   * - Node
     - Driven from
     - Devices (P / N fins)
     - Load
   * - ph
     - m2
     - 7 / 9
     - m3b's predriver
   * - m3
     - m2
     - 2 x 8 / 2 x 7
     - out's driver, cross pair
   * - m3b
     - ph
     - 2 x 8 / 2 x 7
     - outb's driver, cross pair
   * - out
     - m3
     - 4 x 10 / 8 + 8 + 8 + 9
     - clk_out's 20 fF, detector
   * - outb
     - m3b
     - 4 x 10 / 8 + 8 + 8 + 9
     - fixed 20 fF dummy, detector

Two 8-fin inverters, cross-coupled between m3 and m3b, tie the two predrivers' crossings together.
Every device from ph on is super-low threshold. The ring node sees the same load as before, since
the first stage and m2 are unchanged and outbufdummy still copies them. The edges of out take 11.5
to 12.0 ps (10 to 90 %) at typ, 15.9 to 17.9 ps at slow and 8.4 to 8.9 ps at fast, and outb crosses
mid-rail within 0.9 ps of out (seeds 1 to 4 at codes -8 and -7).

dutydet averages out and outb in two RC sections each (20 kΩ and 100 fF a section) and compares
the two averages in a StrongARM comparator clocked by ref_ck, once a reference cycle. Its input
swap is straight while chop is low, so dec = 1 then reads the duty as high, and crossed while chop
is high, where dec = 0 reads it as high. A NAND latch holds dec through the precharge.

duty_trim starts at code 0 and walks the code one step at a time until the reading turns, in one
chop phase, then does the same in the other. A flip lies half a code back from the code where the
reading turned, whichever way the walk went, and the logic settles on the code nearest the midpoint
of the two flips. A midpoint that falls half way between two codes goes to the one nearer code 0, on
either side alike. After every change of code or chop the logic waits 8 reference cycles, because
the averagers' slower pole is about 5 ns. A phase that walks to an end of the trim without a flip
raises range_err and takes its flip as half a code past that end (Trim range, below).

Where the averages balance
--------------------------

What the loop nulls is d, the average of out less the average of outb, so what matters is the duty
of out at which d = 0. We call it the balance. A delay between out and outb does not move either
average, so skew between the two paths costs nothing. What moves the balance is a difference in
pulse width between out and the complement of outb, and a difference in edge shape. Matched drivers
into equal loads give out and outb edges of the same shape (each has one rising edge from its
PMOS and one falling edge from its NMOS a period), so the shapes cancel in d, and d = 0 leaves out
and outb with the same duty at mid-rail. Because outb is the complement, that duty is 50 %.

outb needs one inversion that out does not have. We put it at ph, ahead of the predrivers, so that
both drivers see an input from a stage of the same size and load. ph still shortens or lengthens
outb's pulse by its own rise and fall difference, and m2 carries m3 and ph where ph carries m3b
alone. ph's 7 / 9 fins were chosen so that the balance without mismatch is 49.96, 50.05 and
50.07 % at slow, typ and fast (development runs at code 0).

Mismatch in any device after the split moves only one side. A device that shifts out's duty by x
moves the balance by about x / 2, because d moves by half of what it moves when the trim shifts both
sides together. The bench gives every device the same 15 mV whatever its size, so the drivers and
predrivers are drawn as fingers, each with a draw of its own, as they would be laid out. With 15 mV
on one device at a time at slow (development runs, ph at 7 / 10 fins), a driver finger moves the
balance by 0.03 %, a predriver finger by 0.04 to 0.05 %, ph by 0.06 to 0.08 % and a cross-pair
device by 0.02 to 0.05 %, 0.21 % root-sum-square over the buffer. The first stage and m2 feed both
sides and move it by less than 0.02 % (see Matched drivers with one mismatch a device in Design
failures).

Why the offset cancels
----------------------

Call os the comparator's input offset. With chop low the decision flips where d = -os, and with
chop high where d = +os. The two flips therefore sit equally far either side of the code where
d = 0, and their midpoint is that code to within half a step. For example, seed 4 at typ flips at
d = +49.4 mV with chop low and at -48.8 mV with chop high, 3.5 % of duty either way. Its buffer
reads 50.98 % at code 0, and the trim settles at code -1, where the duty is 50.40 % against a
balance of 50.12 %. A rail-to-rail square wave gives d = vdd (2D - 1), 14 mV per % at 0.7 V, and
the sweeps give 13.2, 13.9 and 14.6 mV per % at slow, typ and fast.

The comparator leans toward its last decision by 2.5 to 5 mV (see Checking the flip against a slow
ramp), so each flip depends on the side it is approached from.

Trim range
----------

Each phase has to find its own flip, so the trim must reach past the balance by the comparator's
offset on one side or the other, and by its lean. A die whose untrimmed error and offset lie the
same way needs the most. The duty bench carries one such die beside its seeds, die7661 (delvtrand
drawn by numpy ``RandomState(7661)`` on outbuf's devices and ``RandomState(7771)`` on dutydet's,
one draw a device line in netlist order). At typ it reads 43.18 % at code 0 and balances at
49.995 %, between codes 12 and 13. Its comparator flips at d = +27.5 mV with chop low and -26.9 mV
with chop high, and the top code brings d to +26.4 mV only, so the chop-low phase walks to code +15
without a flip.

Such a phase takes its flip as half a code past the end, a bound that lies nearer the balance than
the true flip. The code then settles midway between that bound and the other phase's flip, and
falls short of the balance by half as far as the true flip lies beyond the end. die7661's chop-high
phase walks down from +15 and flips between codes 9 and 10, so the code settles at 12, where the
duty is 49.99 %. When both phases run out at the same end, the balance itself lies past it and the
code stays at that end. With a chopped offset of os codes, a die is trimmed to within half a step
as long as its balance plus os fits inside the trim. Otherwise it falls short by a further half of
the excess, and is never further off than at code 0. range_err (duty_err in STATUS) tells that a
phase ran out.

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
   the periods before them must agree within 0.5 ps. A zero-volt source in series with x2's
   outbufdummy (a copy of the buffer's input stage at code 0) records the current the buffer draws
   from the node over the same two periods.
3. Source resistance. Two copies of the ring stage, enabled as at the start band, have their
   outputs held at mid-rail, one with its input at ground and one at vdd. The stage's resistance
   is the mean of vdd / 2 over the two currents (61.5, 50.4 and 44.2 Ω at slow, typ and fast).
4. Replay. Each seeded buffer sits on its own x2 node, fed through that resistance from one
   shared source. The source voltage is the record plus the resistance times the recorded current,
   replayed as a Fourier series of 30 harmonics of the ring within 0.5 mV, so at code 0 each node
   repeats the record, and at other codes the change of the buffer's input current loads its own
   node as it would load the ring. The bench checks each node at code 0 against the record and
   fails beyond 2 mV. The buffers draw at most 4.3, 5.4 and 7.3 µA at slow, typ and fast, and the
   nodes stay within 0.11, 0.13 and 0.21 mV of the record.
5. Seeds. Seeds 1 to 8 each draw numpy ``default_rng(seed).normal(0, 15 mV)`` for every device of
   outbuf, then of dutydet, in netlist order, as ``delvtrand``. die7661 is drawn as in Trim range.
   The values are written to delvtrand.txt in the run folder, and every deck carries its seeded
   copies.
6. Buffer at every code. Four seeded buffers share one deck, and die7661 has a deck of its own, so
   the seeds' decks are the same with or without it. Each buffer has 20 fF and the wire load on
   out, the wire load on outb, and the detector's two RC sections a side (dutydet_load, taken from
   dutydet's netlist), which are all of the detector that out and outb see. The codes step from -15
   to +15 in one transient, driven through 100 Ω with 10 ps edges, and each code is held for twelve
   ring periods, because the floating nodes of the trim legs that a code turns off take 0.3 to
   0.5 ns to settle. The duty of out (mid-rail crossings) and d are measured over the last two
   whole periods of each code and written to sweep_seedN.txt (sweep_die7661.txt). The balance is the duty where d
   crosses zero, interpolated between the two codes around it, and d must cross zero exactly once
   over the codes.
7. Detector flips. Each seeded detector is clocked through its own refrx from a 400 MHz source
   through 100 Ω, with ref_ck's other loads of the top level (pulsegen's three input inverters and
   the kit buffer to the logic), and out and outb come from DC sources through 100 Ω. The seeds
   share two decks a round and die7661 has one of its own. The
   averagers start at their settled levels, so the first decision reads the DC input. The flip is
   found by halving ±160 mV of d in 8 rounds (1.25 mV), for both chop phases and for the latch
   holding 0 and for it holding 1. The flip of a phase is the midpoint of the two, and
   the hysteresis half their difference (flips.txt).
8. Trim logic. rtl/duty_trim.sv runs in Icarus against a plant that reads each seed's table
   (bench/duty_table.sv): a decision reads high where the code's d is above the flip of the chop
   phase and latch state, and comes out inverted until 8 cycles after a change. The settled code and
   range_err give the duty after trim, read from the seed's sweep.

The bench prints, for each seed, the flips in mV and in % of duty (using that seed's own mV per %
from the sweep), the hysteresis, the settled code, range_err, the duty before and after trim, the
balance (seedN_balance_pct) and how far its x2 node strayed from the record. duty.error_pct is the
largest distance from 50 % after trim over the seeds, and duty.untrimmed_error_pct the same at code
0. duty.balance_error_pct is the largest distance of a balance from 50 %. duty.range_up_pct and
duty.range_dn_pct are the smallest duty(+15) - duty(0) and duty(0) - duty(-15) over the seeds.
die7661 prints the same figures under its own name, with its ranges, and duty.die7661_error_pct is
its distance from 50 % after trim, which the row duty_die7661 holds to 2 %. The seeds' figures
leave it out.

Results of the duty bench
-------------------------

The seeds' figures are the runs of ``signoff sim signoff/tumiclk.toml duty --corner C --out
/tmp/duty-work/C2`` for each corner, one corner at a time, on the tree of 8b34722, schematic, duty
bench. The duty row is met at every corner, no seed raises range_err, and the trim reaches at least
7.87 % either way. The CPU column is the bench's whole CPU at that corner on that tree, of which the
start code took 98 to 121 s, the x2 record and the buffer sweeps 355 to 373 s and the detector
searches 136 to 167 s. The same command with die7661 added gave every seed's figure in these
tables again, at slow and fast on the tree of 58ce3fb and at typ on 8ffd66e, whose duty_trim still
returned a phase without a flip to code 0. die7661's rows come from the slow and fast runs and, at
typ, from the duty bench's runs that ``make duty-loop`` makes first on 58ce3fb, whose measured
tables equal those of 8ffd66e. The bench with die7661 took 840, 763 and 941 CPU-s at typ, slow and
fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - duty.error_pct
     - duty.untrimmed_error_pct
     - duty.range_up_pct
     - duty.range_dn_pct
     - Balance, furthest from 50 % (%)
     - Seeds with range_err
     - Worst seed
     - CPU-s
   * - typ
     - 0.596
     - 4.258
     - 8.712
     - 8.564
     - 50.29
     - 0
     - 7
     - 631
   * - slow
     - 0.490
     - 4.735
     - 9.429
     - 9.320
     - 49.53
     - 0
     - 1
     - 630
   * - fast
     - 0.732
     - 3.712
     - 7.991
     - 7.873
     - 50.26
     - 0
     - 6
     - 613

typ (tt, 0.7 V, 25 °C), start code band 8, fine 189, x2 behind 50.4 ohm:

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
     - +11.2 / -15.0
     - 3.1 / 3.1
     - -1
     - 0
     - 50.85
     - 50.30
     - 49.98
   * - 2
     - +19.4 / -15.6
     - 3.8 / 3.8
     - -6
     - 0
     - 53.57
     - 50.07
     - 50.09
   * - 3
     - +18.8 / -22.5
     - 3.1 / 3.1
     - 7
     - 0
     - 45.74
     - 49.85
     - 50.07
   * - 4
     - +49.4 / -48.8
     - 3.8 / 3.1
     - -1
     - 0
     - 50.98
     - 50.40
     - 50.12
   * - 5
     - +0.0 / -1.2
     - 3.1 / 3.1
     - 5
     - 0
     - 46.73
     - 49.71
     - 49.98
   * - 6
     - -8.8 / +10.0
     - 3.1 / 3.1
     - -4
     - 0
     - 52.45
     - 50.27
     - 50.29
   * - 7
     - +25.0 / -28.1
     - 3.1 / 3.8
     - 4
     - 0
     - 47.13
     - 49.40
     - 49.98
   * - 8
     - +23.1 / -18.1
     - 3.8 / 3.8
     - 0
     - 0
     - 50.36
     - 50.36
     - 49.75
   * - die7661
     - +27.5 / -26.9
     - 3.1 / 2.5
     - 12
     - 1
     - 43.18
     - 49.99
     - 49.99

slow (ss, 0.665 V, 125 °C), start code band 13, fine 328, x2 behind 61.5 ohm:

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
     - +11.9 / -14.4
     - 3.8 / 3.8
     - -3
     - 0
     - 51.34
     - 49.51
     - 49.86
   * - 2
     - +19.4 / -16.9
     - 3.8 / 3.8
     - -7
     - 0
     - 54.35
     - 49.93
     - 50.02
   * - 3
     - +18.8 / -21.9
     - 3.1 / 3.8
     - 7
     - 0
     - 45.27
     - 49.77
     - 49.98
   * - 4
     - +48.8 / -48.1
     - 3.1 / 3.8
     - -2
     - 0
     - 51.22
     - 49.97
     - 50.04
   * - 5
     - +0.0 / -1.2
     - 3.1 / 3.1
     - 5
     - 0
     - 46.49
     - 49.63
     - 49.87
   * - 6
     - -8.8 / +9.4
     - 3.1 / 2.5
     - -5
     - 0
     - 53.29
     - 50.28
     - 50.30
   * - 7
     - +26.2 / -28.1
     - 3.1 / 2.5
     - 4
     - 0
     - 47.11
     - 49.53
     - 49.87
   * - 8
     - +23.8 / -20.0
     - 3.1 / 3.1
     - -1
     - 0
     - 50.38
     - 49.73
     - 49.53
   * - die7661
     - +27.5 / -26.9
     - 3.1 / 2.5
     - 12
     - 1
     - 42.24
     - 49.73
     - 49.89

fast (ff, 0.735 V, -40 °C), start code band 2, fine 315, x2 behind 44.2 ohm:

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
     - +11.2 / -15.0
     - 4.4 / 4.4
     - -3
     - 0
     - 51.39
     - 49.87
     - 50.02
   * - 2
     - +20.0 / -15.6
     - 4.4 / 5.0
     - -7
     - 0
     - 53.71
     - 50.01
     - 50.11
   * - 3
     - +18.8 / -23.8
     - 4.4 / 4.4
     - 5
     - 0
     - 47.02
     - 49.66
     - 50.08
   * - 4
     - +48.8 / -48.8
     - 4.4 / 4.4
     - -2
     - 0
     - 51.62
     - 50.56
     - 50.13
   * - 5
     - +0.0 / -1.2
     - 4.4 / 4.4
     - 4
     - 0
     - 47.96
     - 50.12
     - 50.01
   * - 6
     - -8.1 / +10.0
     - 3.8 / 4.4
     - -4
     - 0
     - 52.72
     - 50.73
     - 50.26
   * - 7
     - +25.0 / -28.1
     - 4.4 / 3.8
     - 3
     - 0
     - 48.20
     - 49.75
     - 50.02
   * - 8
     - +22.5 / -17.5
     - 4.4 / 4.4
     - -2
     - 0
     - 51.18
     - 50.06
     - 49.84
   * - die7661
     - +28.1 / -26.9
     - 3.8 / 3.8
     - 10
     - 0
     - 44.83
     - 49.95
     - 50.02

What the figures show:

- Every balance lies within 0.47 % of 50 % (49.53 to 50.30 % at slow, 49.75 to 50.29 % at typ,
  49.84 to 50.26 % at fast), against 48.57 to 50.41 % at slow on the buffer of 3a7e0f2. Seed 8
  sits lowest and seed 6 highest at every corner, so what is left is the mismatch of the devices
  after the split.
- The trim reaches at least +7.99 / -7.87 % of duty for every seed at fast, +8.71 / -8.56 % at typ
  and +9.43 / -9.32 % at slow, in steps of 0.49 to 0.76 %, so every flip of every seed falls inside
  it, the largest comparator offset being 49 mV (seed 4, 3.7 % of duty).
- The flips of the two chop phases sit symmetrically about zero to within 5 mV (0.4 %), so the
  chopping cancels the comparator's offset.
- The duty after trim is within 0.73 % of 50 % for every seed. What separates it from the balance
  is the step (the logic settles within half a step of where d = 0) and the comparator's lean to its
  last reading, which can shift a flip by one code. The worst seed, seed 6 at fast, balances at
  50.26 % and settles at code -4, where the duty is 50.73 %.
- die7661 needs the most trim of all. At typ and slow its chop-low phase runs out at +15 and takes
  its flip as 15.5, and the code settles at 12, 0.01 % and 0.27 % from 50 %. At fast its balance sits two codes lower and the
  top code brings d to +40.1 mV, past the chop-low flip at +31.9 mV, so both phases flip inside
  the trim and the code settles at 10, 0.05 % from 50 %.


On the buffer of 3a7e0f2
------------------------

The buffer of 3a7e0f2 took outb from out through one more inverter into a dummy of 20 fF times
cscale, and its bench drove four seeded buffers straight from the replayed x2 with no source
resistance. With the same detector and logic (rounding a midway flip up), it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty.error_pct
     - duty.untrimmed_error_pct
     - duty.range_up_pct
     - duty.range_dn_pct
     - Balance (%)
   * - typ
     - 1.118
     - 5.158
     - 8.347
     - 8.137
     - 49.26 to 50.33
   * - slow
     - 1.457
     - 6.377
     - 9.363
     - 9.135
     - 48.57 to 50.41
   * - fast
     - 0.568
     - 3.697
     - 7.572
     - 7.487
     - 49.62 to 50.23

The worst seed after trim there (seed 1 at slow, 48.54 %) was the seed whose balance was furthest
off, so the trim was limited by what the detector saw rather than by its step or the comparator.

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
bench's worst seed there (``DUTY_SEED`` picks another seed, or die7661). It
writes build/duty-loop/duty-loop.toml, which includes signoff/tumiclk.toml and adds the duty_loop
bench with the duty bench's cells, and runs the three corners side by side. Each corner first makes
the duty bench's measurements again, one simulation at a time, to find its seed, its table code and
the table run's length. The deck then holds that seed's buffer on the same replayed x2, with 20 fF
on out, and its detector clocked through refrx as in the top level. duty_trim runs in d_cosim
through rtl/tumiclk_duty_cosim.sv, with din {ref_ck, rst_n, dec} and dout {chop, up[3:0], dn[3:0],
done, range_err}, bridges with 10 ps edges, and every output that reaches the circuit behind 100 Ω
and a kit buffer (BUFx2_ASAP7_75t_R), as in the loop deck. The run lasts the table run's length plus
16 reference cycles, and the duty at the end is read over the last reference cycle.

On the present buffer the loop has been run once, at typ for die7661 (``make duty-loop
DUTY_SEED=die7661 DUTY_CORNERS=typ``, schematic, on the tree of 58ce3fb):

.. list-table::
   :header-rows: 1

   * - Corner
     - Copy
     - Cycles
     - done at
     - Code, range_err
     - Duty at the end (%)
     - Bench: code, duty (%)
     - CPU-s of the loop
   * - typ
     - die7661
     - 243
     - 550.28 ns
     - 12, 1
     - 50.003
     - 12, 49.990
     - 1451

chop rose at 370.3 ns with the code at +15, where the chop-low phase ran out, and the chop-high
phase walked down from there. The loop settled on the table run's code, and its duty at the end is
0.013 % above the bench's sweep at that code. The runs below were made on older buffers and have
not been repeated on the present one.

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
for the duty bench. The closed loop was run for one seed a corner on the buffer of 3a7e0f2, and on
the present buffer only for die7661 at typ. None of the runs above is a CI run. On the buffer of 3a7e0f2, the CI run of
c3e6c47 printed the same figures at every corner as that buffer's development runs, with 707, 698
and 786 CPU-s at typ, slow and fast.

Failures on the way
-------------------

What failed while the buffer and the bench were built is kept in Design failures, under Output
buffer trim range, A pulse source that was not ring-like, Duty read before the trim legs settled,
Breakpoints of a PWL replay, Comparator flip read from one side, A logic image named by a
relative path, outb one inverter after out, Matched drivers with one mismatch a device, The last
code's closing edge after the run's end, A singular matrix in the ring stage's resistance deck,
Buffer sweep over its time with the whole detector as load and A die past the trim with its offset
the same way.
