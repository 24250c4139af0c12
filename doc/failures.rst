Design failures
===============

Each note says what failed on the way to the first closed loop, why, and what we changed. Every
figure here comes from schematic netlists, in the development benches under bench/dev, the RTL
tests, or the ring and loop benches, at typ unless a corner is named. Notes marked open are still
on the pending list.

Fine bank bit lines shared by the three nodes
---------------------------------------------
The first fine bank put NMOS capacitors of all three nodes on one bit line per bit. The 255 to 256
step then depended on the line driver: 0.028 % from 1 kOhm, 0.25 % from 100 Ohm and 0.053 % from
10 Ohm, because the line's resistance coupled x0, x1 and x2 and the upper bits suffered most.
Each bank now drives its own lines, one driver fin per unit at first and two since the kick
at the carry (below), and uses PMOS capacitors to keep the polarity. The step held at 0.0385 %
from 10 Ohm to 1 kOhm with one-fin drivers.

Fine span falling with the band
-------------------------------
With the enable devices of the tristate legs next to the output, an enabled leg loaded the node
and a disabled one did not, so the span fell from 26 % in band 0 to 19 % in band 15. The enable
devices moved to the rails and the span now stays between 15.5 % and 16.2 % in every band.

Injection pair pulling one way
------------------------------
Equal NMOS and PMOS fins, with inj_p not reaching ground, gave a net pull-down: edges moved
+6.7 ps at the rising lock point and -9 ps at the falling one, so the lock point sat 19 to 23 ps
off the pulse centre. inj_p is now driven rail to rail and the pair is sized 4:3 (PMOS to NMOS),
which brings the net shift near the lock point under 0.7 ps.

Latch offset and hysteresis
---------------------------
Kickback on the replica threshold net gave more than 10 mV of offset, and output loads that
depended on the state of q gave more than 10 mV of hysteresis. A 10 fF capacitor on the threshold
net and inverters on both latch outputs fixed both.

Delay trim capacitors and the operating point
---------------------------------------------
MOS capacitors with source and drain on a trim bit made the gmin stepping report a singular
matrix, and floating ideal capacitors stopped the operating point from converging. Each trim unit
is now a switch, a PMOS keeper to vdd and a scaled ideal capacitor. Every bench also starts from
initial conditions (uic), because the models need gmin stepping even for an inverter chain and
the flip-flops have no operating point at -40 C.

Output buffer trim on the driver
--------------------------------
Trim legs on the output driver gave a +-10 % range but asymmetric edges, so outb lost up to 7 %
of duty and the detector balanced 2.1 % off 50 %. The trim moved into the first stage's rails and
the balance is now within 0.1 %. The range fell to +2.9 / -3.3 % at typ. The next three notes
take it to more than 7.8 % either way.

Output buffer trim range
------------------------
Three first stages were tried before the present one (bench/dev/outbuf_dev.py on the ring's own x2,
development runs). Transistor rails trimmed on both sides gave +-1.4 % at typ with the old base
sizes, and +3.9 / -3.6 % with a stacked one-fin base whose largest step was 1.37 %, because the
input devices and the rail's 1/conductance curve limit the swing. Resistor rails with binary legs
held their range over corners (fast at 0.89 of typ), but the carry into bit 3 stepped 0.80 %
against about 0.33 % for the other steps, because the floating node of an off leg carried one wire
load whatever its weight. Each leg now carries wire, fins and resistance in proportion to its
weight, so every leg has the same time constant. A switch placed on the rail side of its leg put its
capacitance on sn and sp and made the trim either not monotonic (steps of -0.75 to +1.16 %) or far
from linear (0.57 to 3.4 %), so the switch sits on the supply side. The buffer now trims +8.63 /
-8.61 % at typ, +9.66 / -9.70 % at slow and +7.86 / -7.91 % at fast in steps of 0.49 to 0.71 %, for
168 uW at typ against 154 uW before.

A pulse source that was not ring-like
-------------------------------------
The output buffer's development bench drove x2 from a pulse source. At slow the ring's own x2 peaks
at 0.604 V of 0.665 V with a 46 ps rise, so the source read out at 39 % and outb at 67 % at code 0,
where the ring gives 56.5 %. The bench now replays one period of x2 recorded from the ring at the
start code with the top level's node loads, and reproduces the duty measured on the ring within
0.03 % at every corner.

Duty read before the trim legs settled
--------------------------------------
The duty bench first held each code for four ring periods and measured the last two. The floating
nodes of the trim legs take 0.3 to 0.5 ns to follow a code, so at slow the step from code -8 to -7
read 1.03 % and the next 0.26 %, and at typ code 0 read 50.20 % against 49.05 %. Each code is now
held for twelve periods and measured over the last two. Holding it for eighteen moved no duty by
more than 0.06 % (seed 1 at slow, development runs).

Breakpoints of a PWL replay
---------------------------
The duty bench first replayed x2 as a PWL at 1 ps. Every PWL corner is a breakpoint, after which
ngspice cuts its step, so the buffer decks ran at 0.22 ps a step and took about 500 CPU-s a corner.
x2 is now replayed as a Fourier series of 30 harmonics of the ring, within 0.5 mV of the record,
which runs at about 0.94 ps a step with the duty within 0.01 % of the PWL's.

Comparator flip read from one side
----------------------------------
The duty bench first left the detector's output latch to settle at start-up, and so found only the
flip approached from below (seed 7 at typ, 29.4 mV against the 26.1 mV centre of an up and down
ramp). The NAND latch that holds dec loads on and op differently in its two states, so the
comparator leans to its last decision by 3 to 5 mV. The bench now presets the latch both ways and
takes the midpoint, and the table plant keeps both flips.

A logic image named by a relative path
--------------------------------------
The closed duty loop first named the duty logic's Icarus image by a relative path, and d_cosim found
no ports (mismatched XSPICE/co-simulator input counts: 3/0). The image is now given by its absolute
path.

outb one inverter after out
---------------------------
In the buffer of 3a7e0f2, outb was out through one more inverter into a dummy of 20 fF times
cscale, while out drove the fixed 20 fF of clk_out. The averages then balanced where out's duty was
48.57 to 50.41 % at slow, and the trim nulls the averages, not the duty, so seed 1 ended 1.46 % off.
out and outb now come from matched drivers into equal fixed loads, with the extra inversion ahead of
the predrivers (see Matched drivers with one mismatch a device below).

Matched drivers with one mismatch a device
------------------------------------------
The first matched buffer split after m2 into two rvt paths, with the phase inverter sized as m2,
single 40/33-fin drivers and a cross-coupled pair of a quarter of a predriver on m3 and m3b. On
codes -4 to +4 at slow its averages balanced at 49.85 to 51.24 % over the eight seeds (development
runs). Putting 15 mV on one device at a time showed why: every device after the split moves the
balance, 0.19 to 0.23 % for each driver device, 0.18 to 0.21 % for each predriver device and 0.13 to
0.17 % for the phase inverter, 0.58 % root-sum-square, because the bench gives a 40-fin device the
same 15 mV as a one-fin device. The phase inverter, which loads only m3b while m2 loads m3 and the
phase inverter, also left outb 0.8 % long, so the balance sat 0.46 % high without mismatch. A cross
pair of half a predriver took the root-sum-square to 0.49 %, and an 8-fin pair across out and outb
to 0.51 %. Drawing the drivers as four fingers and the predrivers as two took it to 0.30 %,
super-low threshold devices after the split to 0.21 %, and a 7/10-fin phase inverter put the
balance without mismatch at 49.86, 49.97 and 50.01 % at slow, typ and fast. The duty bench on that
buffer (f2d3bad) balanced at 49.43 to 50.20 % at slow, seed 8 being 0.57 % off, and at 49.67 to
50.22 % at typ. A 7/9-fin phase inverter raises the balance without mismatch to 49.96, 50.05 and
50.07 %.

The last code's closing edge after the run's end
------------------------------------------------
The new buffer delays x2 to out by 79 ps at slow, more than half a ring period, and the buffer
sweep stopped half a period after the last hold, so the rising edge that closes the last code's
last period was missing and the sweep failed. The sweep now runs a whole period past the last hold.

A singular matrix in the ring stage's resistance deck
-----------------------------------------------------
The deck that measures the ring stage's resistance first tied the enables straight to ideal sources
and started from an operating point. ngspice warned of a singular matrix before its gmin stepping,
which the bench reads as a failed run. The enables now go through 100 ohm, as in the ring decks, and
the deck runs 50 ps from uic, within which both held outputs settle.

Buffer sweep over its time with the whole detector as load
----------------------------------------------------------
The new buffer has 58 devices against 34. With each seed's whole detector beside it, held in
precharge as out's load, the sweeps took 521 CPU-s at slow against 362 before, which would have
taken the bench past 12 CPU-minutes a corner. Only the detector's two RC sections a side reach out
and outb, since its comparator sits behind them and draws nothing in precharge, so the sweep now
carries them alone (dutydet_load, taken from dutydet's netlist) and took 358 CPU-s at typ.

Pulse width following the wire load
-----------------------------------
With every wire load doubled, the injection bandwidth rose to 39.82 / 41.25 / 40.44 MHz at typ / slow
/ fast against at most 40 MHz (make wireload on 1fcc914). The pulse that sets beta came from a width
chain of 2, 2 and 4-fin inverters, where 0.15 fF is a large share of every node, so the doubled
load widened the pulse from 19.36 to 24.02 ps at typ and raised its charge by 27 % (pulsegen alone,
development runs). The lag of inj_p behind inj_n grew by 1.5 ps with it. The width chain is now 8,
16 and 32 fins with a 21-fin gate load setting the 19 ps, and the doubled wire widens the pulse by
0.6 to 1.1 ps. That alone left slow near 40 MHz (beta's local slope 0.467 against 0.473), so the
extra inversion of inj_p was made stronger, which halved the lag's growth, and the injection pair
was cut from 78/104 to 72/96 fins. The bandwidth at 0.30 fF is then 33.01 MHz at typ and 32.05 MHz
at fast (wire-load injection bench) and 35.21 MHz at slow (from that run's phase steps, stopped
before its later runs). The whole study on 811d2d2 gives 33.37, 35.68 and 32.18 MHz at 0.30 fF
against 31.38, 33.67 and 31.00 MHz at 0.15 fF (doc/wireload.rst).

Kit buffer parasitics in the closed loop
----------------------------------------
The kit's .sp view of BUFx2_ASAP7_75t_R carries parasitic networks with resistors of 0.03 Ohm
on nodes of a few attofarads. Inside the top level ngspice's step fell to about 0.03 ps about
55 ps into the run and the loop could not finish. The interface buffers now use the transistors of
the kit's CDL view (``make kit`` writes them), and the step stays at the 0.78 ps limit.

Sampling instant behind the injection's neutral point
-----------------------------------------------------
The first closed loop at typ locked (5.0 ps peak to peak) but its spur was -34.5 dBc. Between
pulses the ring ran 0.03 to 0.11 % slow, 0.075 % on average, so the bang-bang loop was holding the
x0 edge about 6.7 ps after the point where the pulse leaves it alone (3.6 ps at the falling lock
point), and the injection made up the difference every cycle. The pulse generator's own bench had
put samp_ck within 0.1 ps of the pulse centre, which is not where the latch and the pull balance
in the loop. The first two inverters of the samp_ck path went from 1 to 2 fins, which puts code 16
6.2 ps ahead of the pulse centre at typ (8.9 ps at slow, 5.0 ps at fast). Calibration of the trim
after lock, which is not built yet, is the general fix.

Trap integration stalling at the slow corner
-------------------------------------------
The first loop at slow stopped 22.4 ns into the run with "timestep too small", at the falling edge
of the reference, three times in a row: first on the chop tie-off's branch, then, with every
tie-off behind 1 kOhm, on a bridge output's branch, and again with the reference placed 15 ps
earlier. That loop then ran the slow process with gear integration. The locked-mode deck stalled
the same way, and three more attempts found the cause:

1. Trap, 0.78 ps, reltol 1e-4: stopped at 27.399 ns on ``adac#branch_1_0``, the branch current of
   the first output of the logic's output bridge (cen14_d), on a breakpoint at the start of the
   reference source's falling edge.
2. ``set xtrtol=7``, which lifts the trtol of 1 that ngspice forces with XSPICE devices present:
   stopped earlier, at 24.899 ns, on the same branch and again on a reference breakpoint.
3. 100 Ohm between every output bridge and the gate it drives: all 28 cycles ran with trap.

The bridge is an ideal voltage source, and straight onto a gate its branch current fails the
convergence test at the tiny step after a breakpoint. Every output bridge now drives its kit buffer
through 100 Ohm, which stands for the logic's own driver, and every corner runs trap (loop bench,
``gear = 0`` at typ, slow and fast).

Start phase missed
------------------
The first locked-mode run at typ started 31.95 ps from the neutral point instead of 20 ps, and a
test run at slow 46 ps, where the pulse hardly corrects, so it settled only at cycle 15 of 28. The
x0 trajectory had been taken from the phase-step deck, which leaves the same initial condition
differently from the top level. A 1.3 ns free-running run of the top level itself now places the
reference, and every corner starts at 20.00 ps.

samp_ck late after a trim change
--------------------------------
The first samp_ck edge after dly bits switch on is late by up to 7.5 ps (in one sequence code 24
read 83.4 ps and code 26 read 79.8 ps), while the trim nets recharge. The phase-step run therefore
measures the decay at one code and reads a second code only in the second cycle after it is set.
Calibration waits 64 cycles after every trim step, which covers it.

Ring frequency and the time step
--------------------------------
The simulated ring frequency moves by 0.005 % for 0.22 ps of maximum step, which is a sixth of a
fine step. Every deck of the loop bench, start code included, now uses the same 1 ps step, so the
start code holds on the top level (ring-only deck 6.399896 GHz against 6.400160 GHz free-running on
the top level at band 8, code 179, typ, 0.0041 %).

Time stamps repeated in wrdata files
------------------------------------
After a control edge ngspice takes steps near 1e-22 s, which ten printed digits cannot tell apart,
so the waveform reader rejected the file. Every run now sets numdgt to 15.

Co-simulation ports
-------------------
A d_cosim port wider than 32 bits hangs ngspice, and plusargs given in sim_args never reach the
Verilog. The wrapper carries 32 output bits and keeps err inside, and the preset codes are module
parameters set at compile time.

Lock declared on a slipping ring
--------------------------------
In the RTL loop test, a ring 0.40 % fast with a strong pull slipped one cycle every 16 reference
cycles. The decimated decisions aliased to no net step and the count read 128 or 129, so lock was
declared. Lock now also needs every sample of its 16 updates to fall in one edge window.

Lock detector restarting on the limit cycle
-------------------------------------------
The first lock detector measured +-2 codes from an anchor code and restarted whenever the anchor
sat at an end of a 3 to 5 code limit cycle. It now tracks the span of codes over 16 updates.

Pull-in stall
-------------
A ring slipping at 0.21 to 0.67 % fast (beta 0.26) could slip in step with the code's own dither.
The four-decision sums then alternated +1 and -1, and the count, one off at most, never woke the
override, so the code held still; the RTL start-up at beta 0.3 sat 0.40 % fast for 20 us. The x0
window decisions carry only a weak bias while the ring slips. We added a rotational detector on
the x1 and x2 latches: the pair steps 10, 00, 01, 11 as the ring gains phase, so one state forward
against the previous sample lowers the code and one state back raises it. It is silent in lock.
Every listed start now locks in about 0.5 us in the RTL loop test.

Calibration that never finished
-------------------------------
The first calibration stopped when the skip reading had alternated over 16 skips. With the neutral
point close to a trim code the readings at that code go either way, and in the RTL calibration test
the trim wandered over three codes (readings - + - + + -) for 173 skips at s0 = 0 and +2 ps. It now
stops when the last 16 readings split 8 and 8.

Calibration ending more than a step off
---------------------------------------
Stopping at the trim code in use when the readings balanced left the trim 1.43 steps from the
neutral point at beta 0.16 and s0 = +2 ps (code 11 against 12.43). The trim is now set to the
rounded mean of the codes over the last 16 readings, and every calibration case in the RTL test ends
within one step.

Watchdog aliasing on a slow ring
--------------------------------
A single toggle flop on ref_ck, sampled in the div_ck domain, reads the same level for longer than
the timeout when div_ck runs near half the reference, which happens during the band search (band 0
at slow is 3.07 GHz, 192 MHz after the divider). The watchdog then flags a stopped reference that
is running. It now samples a two-bit Gray count, which aliases only near a quarter of the
reference; with a plain toggle 21 checks of the watchdog test fail.

Code override losing a write
----------------------------
Copying the codes in use into the override registers on every CTRL write with code_ovr set
overwrote a CODES value written just before. The copy now happens only when code_ovr rises.

Unknown check on a concatenation
--------------------------------
In Icarus 13, ``$isunknown`` applied straight to a concatenation returned 1 with every bit known,
so reset checks failed with nothing wrong. The testbenches reduce the vector first (``^vector !==
1'bx``) or pass it through a vector argument.

Fine bits switching apart
-------------------------
Through one kit buffer each and the banks' own line drivers, the nine fine bits crossed mid-rail
264 ps apart at slow on a 255 to 256 carry (199 ps back), because the MSB's buffer drove 3 x 512
fins of gate and the LSB's 3 x 2. finedrv now gives every bit two inverters at the MSB's fanouts
from the same 24-fin load on its buffer. It took four tries to reach the 2 ps rule at slow
(finebits development bench, schematic, ring nodes held at mid-rail):

- 12.4 / 17.7 ps with a 48-fin buffer load and dummy inverters as pads. Bare dummy outputs switch
  fast and load the buffer more than a real stage, and the heavy load made falling lines 3 ps slower
  than rising ones at slow. Pads became gate capacitors and the buffer load 24 fins, where rise and
  fall agree.
- 14.3 / 13.1 ps with four stages down to one fin. The 0.15 fF wire is worth about 1.5 fin pairs of
  gate at slow and dominated the small nodes. The smallest stage is now two fins, and every node's
  load counts its wire.
- 6.7 / 6.9 ps with pads sized by charge. A capacitor pair times like a whole inverter input, because
  an inverter's Miller charge arrives after its crossing, so pads are now one capacitor fin a fin pair.
- 2.0 / 2.7 ps with the wire and rounding overloading f2 (19 %) and m5 (9 %). Sizing with the wire
  included and trimming the buffer pads at slow gave 0.54 / 0.49 ps (typ 0.55 / 0.55, fast 0.53 /
  0.52 ps).

The bench's operating point also failed with a singular matrix, because the banks' PMOS capacitors
have source and drain on the same line, so it starts from uic with a 1 ns settle.

finedrv was later doubled, to a 48-fin load on each buffer, and trimmed again for the kick at the
carry (below).

Kick at every carry of the dither (open)
----------------------------------------
With all nine fine bits crossing within 0.6 ps, the locked loop at slow dithering between codes
255 and 256 (``make dither``, schematic) still took a kick at every carry, about 2.0 ps early
stepping up and 2.2 ps stepping down, and its lock error over the last 16 cycles was 4.97 ps
against 0.23 and 1.32 ps with the code held.

To study the kick without the loop, the kick development bench (bench/dev/kick_dev.py) runs the
ring in band 13 with the top level's node loads and its whole fine path (bridge through 100 Ohm,
kit buffer, finedrv, banks), switches the code between 255 and 256 every 2.5 ns, and fits a line
to the x0 edges between switches. The step between the lines at a switch is the kick. Eight
switches sample the ring's cycle at four phases in each direction, sixteen at eight. With one-fin
line drivers it read -1.29 ps stepping up and -1.34 ps stepping down at slow over sixteen switches
(-0.93 to -1.87 ps over the phases), and -1.09 / -1.03 ps at typ and -0.57 / -0.52 ps at fast over
eight, while a one-unit step (100 to 101) read 0.03 ps or less. The bench also probes the lines
of bits 8, 7 and 0 in one bank, and they showed why matched drivers were not enough. With the ring
swinging, every line is pulled through its capacitor, and at slow the falling lines of a carry
crossed mid-rail anywhere from 5.3 ps ahead of the rising ones to 5.4 ps behind them, depending
on where the switch fell in the ring's cycle.

Three attempts at slow (kick bench, schematic):

1. Lines that turn units on leading those that turn them off, by a weaker stage-2 PMOS or stage-1
   NMOS in finedrv. The mean moved through zero (-0.07 / -0.19 ps over sixteen switches with the
   stage-2 PMOS halved), but the kick then depended on the phase of the switch, from -1.3 to
   +1.0 ps. A locked loop always switches at the same phase, so it could see either end.
2. Bank capacitors of lower threshold, to narrow the band of line voltage in which a unit is
   partly on: -1.39 / -1.50 ps with lvt and -1.44 / -1.48 ps with slvt, so the threshold is not
   the cause.
3. Faster lines. Two-fin line drivers with every finedrv device doubled gave -0.43 / -0.63 ps,
   within 0.15 ps of that at every phase, and -0.39 / -0.53 ps at typ and -0.33 / -0.53 ps at fast.
   Either half alone did little (-1.20 / -1.35 ps with the line drivers and finedrv's second
   stage doubled but its first stage as before, -0.81 / -0.95 ps with only finedrv doubled), and
   finedrv tripled gave -0.18 / -0.39 ps. The kick follows how fast the f and b lines swing.

The bank now has two-fin line drivers and finedrv is doubled and trimmed again, so that the lines
still cross within 2 ps with the ring nodes held (1.34 / 1.61 ps at slow, 0.65 / 0.98 ps at typ,
1.29 / 0.92 ps at fast, finebits development bench). Bringing the lines together for held nodes
gives back part of the gain: the kick is -0.63 / -0.71 ps at slow, where the falling lines now
cross from 1.3 ps ahead of the rising ones to 3.9 ps behind them, -0.54 / -0.61 ps at typ and
-0.47 / -0.61 ps at fast (eight switches each), against -1.29 / -1.34, -1.09 / -1.03 and
-0.57 / -0.52 ps before. The
tripled finedrv's lines are 6.2 ps apart with the nodes held, so it breaks the 2 ps rule of the
finebits bench. The ring got 0.58 % slower at code 255 in band 13, and the ring rows still hold
at slow (ring bench: fine step 0.0311 %, span 15.84 %, overlap 0.664 of the span).

In the locked loop at slow (``make dither``, schematic) every carry now pushes the edge 0.80 ps
early stepping up and 0.95 ps stepping down, and the lock error over the last 16 cycles is 3.01 ps
(-51.0 dBc spur), against 0.23 and 1.36 ps with the code held. The kick is smaller but not gone,
so it stays on the pending list.

Calibration from the early end of the trim (open)
-------------------------------------------------
The logic bench starts the loop locked with the trim at either end and asks the logic to search
and calibrate again. From dly 31 it locks and calibrates to dly 27. From dly 0, samp_ck sits
about 15 ps ahead of the neutral point at typ, so the loop rests with x0 about 15 ps early. The
injection pulls an early edge much less than a late one (single pulses at typ, model bench: g is
-1.7 ps at 10 ps early and -2.0 ps at 20 ps early, against +3.5 and +6.3 ps late), so near that
point the phase is held only weakly. The code then wanders over four codes or more, the lock
detector never sees 16 updates within four codes, and calibration, which starts in lock, never
runs. This was seen with the sine-shaped injection of the logic bench's first plant and again
with the single-pulse table measured at typ. The reset value of the trim (dly 16, 6 ps ahead at
typ and 8.9 ps at slow) locks and calibrates in every case the benches run. The case stays in the
logic bench as a listed miss and on the pending list. A fix would let calibration start on the
frequency sums alone, or make the pair pull early and late edges alike.

Model agreement at slow
-----------------------
The first comparison of the model's settling with the transistor loop's measured the fall to 1/e
against the mean of the last 16 cycles. In the CI run of 5e5b221 it read 8.31 % at typ, 7.20 % at
fast and 27.57 % at slow, over the 20 % row. The comparison was then changed to take the phase
error against the neutral point, which read 6.56 % at typ, 15.90 % at slow and 9.24 % at fast in
the CI run of ecf0eba. That reading is withdrawn. A loop never comes to rest on the neutral point,
because a frequency error holds the edge eps Tref / beta away from it, so the fall toward the
neutral point says nothing about the time constant, and at slow it read 15.9 % where the time
constants against each trajectory's own rest differed by 27.6 %. The row compares settling time
constants, so model.settling_time again measures each trajectory against the mean of its own last
16 cycles. The slow miss came from the model, whose linear g kept the slope of the same +20 ps
step the loop starts from, while the transistors pull early edges about half as hard as late
ones. The loop bench's model now takes a two-sided g from 16 single pulses at the loop's own
code, run beside the loop run, so it is no longer fitted to the trajectory it is compared with.
At typ the new comparison reads 3.93 % (loop bench, schematic, before the pulse timing change) and
0.44 % for a start 20 ps early (``make early-start`` at typ, after it).

CI over its time limit
----------------------
With the model bench in CI, the CI run of ecf0eba took 57 minutes against 45. It spent 32 minutes on
the benches and 24 on the faults. The model bench ran its simulations one after another, and the
strong_injection fault reruns it at every corner. The benches also ran in a different order from
the one we assumed. signoff starts at most eight runs at once and takes them in the order of the
limits' rows, so the loop bench's runs came after the ring and model benches. In an aborted CI run
the loop run at fast had not started after eight minutes. Three changes fix this. The model bench
now runs on three workers, so its simulations at typ take 6.6 minutes instead of 13.5 when it runs
alone. CI passes `-j 10` to signoff, which starts all ten bench runs together. The ring and model
benches run at a lower priority so that the three loop runs keep their cores. The CI run of 803ddca
took 39 minutes: 25 for the benches and 13 for the faults.

Random jitter read just after the pulse
---------------------------------------
The first noise estimate took the ring's part through 1 - H, which is the transfer to the edge
right after a pulse. The fifteen edges before the next pulse also carry the ring's noise gathered
since that pulse, so the figure was low (ring part 0.138 ps against 0.177 ps at typ, model bench
on the schematic runs of the baseline folder). model.rj_ps now averages each edge's jitter power
over the reference cycle, with the ring's noise folded in from its aliases, and the worst edge
(the last before a pulse, 0.234 ps at typ) is printed beside it.

Calibration waiting for lock
----------------------------
Calibration used to start only in lock. With the trim far from balance the whole-code wander
spans six codes, lock needs sixteen updates within four, and so calibration from dly 0 never
started. It now starts once the edge is held: two sums near 128 with every sample in one edge
window, without the span test. Gating on that alone let the calibration settle on a false balance
on a weakly injected ring (dly 18 against a balance of 30.3, RTL test), because whole-code
readings follow the phase of the limit cycle rather than the trim. The integrator therefore
takes its fractional steps from the held state on, not from lock, and the same cases end within
a code of the balance.

Early rising edges pulled weakly
--------------------------------
With the inj_n and inj_p pulses centred together, single pulses at typ pulled an early rising
edge at most 2.0 ps and let it go 29.6 ps early, against 6.3 ps and 45.4 ps late. The neutral
point sat at the pulse centre, so the pair's balance was not the cause. Each lock point sat about
7 ps early of the middle of its capture range. The inj_p chain now has two small inverters in
place of the always-on transmission gate, so the PMOS pulse lags the NMOS one (6.2 ps at typ,
4.6 ps at fast, 8.5 ps at slow), and both pulses are narrower (19 ps at typ) to keep beta near
0.35. The early capture is 35.6 / 37.6 / 33.6 ps at typ / slow / fast (injection development
bench, schematic). Three attempts were run: a lag of 8.8 ps with the old width put beta at the
0.456 limit, and a lag of 8.6 ps with the narrow pulse reached 35 ps at every corner but removed
the falling-edge lock point at slow, where g no longer turned near +78 ps. The third, built,
keeps both lock points, but the falling-edge point at slow holds an early edge only to about
11 ps. The lag is made of gate delays and shrinks at fast while the ring period stays, so one
lag cannot give 35 ps at fast and a healthy falling-edge point at slow.

A fourth attempt puts the lag on whichever pulse the held edge needs (Falling lock point off the
trim), so a longer lag no longer costs the falling point. With 7.4 / 10.6 / 4.9 ps of lag at typ /
slow / fast (injection development bench, path, on 65afe91) the early capture is 35.80 / 38.54 /
33.21 ps (model bench, schematic, CI run of c3ef90a). A 5 fF load, 9.1 / 12.5 / 6.2 ps of lag,
gained about 0.9 ps at fast in the coarser 16-point sweep of the same bench (gain, development
variant), still short of 35 ps, and raised the late pull, so it was not kept. At fast the early
side is held by the NMOS, which pulls an early rising edge back 2.2 ps at most against 8.0 ps for
a late one; the falling point, where the PMOS does that work, captures 39 ps early in the gain
sweep with the lag that was kept. 35 ps at fast stays on the pending list with its figure.

Trim capacitor slow on its first cycle
--------------------------------------
The first balance sweeps stepped dly one code a cycle and saw samp_ck move back and forth. The
NMOS switch charges a capacitor in use only to about vdd - Vt, but the keeper holds an unused one
at full vdd, so a bit that has just been switched in delays samp_ck by up to 4 ps (old trim) or
9.6 ps (wide trim) in its first cycle only. The balance now pairs every bb0 reading with that
cycle's own samp_ck lead over the x0 edge, and the trim line is taken from held codes. In the
loop the logic waits 64 cycles after every trim step, so only the first decision after a step is
affected.

Latch mismatch larger than planned
----------------------------------
Four fixed seeds of delvtrand at 15 mV rms on the latches and the samp_ck path moved the rising
balance at typ by -4 to +6 ps (balance development runs, schematic), where the plan allowed for
1 to 2 ps. The injection flattens x0 around the sampling instant, so a voltage offset becomes a
large timing offset. With the old 0.56 ps step the worst seed kept only 3.8 codes to a trim end.
samp_ck's path now has two stacked stages in place of the two inverters and the trimmed stage,
with a weak stacked pull-down, so the step is about 0.7 / 0.95 / 1.35 ps at fast / typ / slow.
At slow it is wider than the 0.8 ps of the plan, because the seeds' spread must fit between codes
6 and 25 at fast, where the step is smallest.

Falling lock point off the trim
-------------------------------
After the inj_p pulse was made to lag (Early rising edges pulled weakly), the falling x0 edge no
longer rested where the rising one did. Its balance sat at code 7.23 at typ, 2.05 at slow and 19.82
at fast, against 14.38, 16.02 and 12.43 rising (CI runs of aee49de and 8e73f83, schematic), and at
slow every seed's falling balance lay below code 0, so one trim could not serve both lock points. A
fixed lag favours one edge polarity: the NMOS pulls an early rising edge back, the PMOS an early
falling one, so the pulse that acts first helps one lock point and weakens the other. pulsegen now
takes the edge polarity that the logic holds (fall, from the x0 edge of the last sample in an edge
window) and puts the lag on inj_p at a rising edge and on inj_n at a falling one. Each pulse has
its own buffered copy of ref_ck, and the lagging one switches a load onto its copy (Lag load eating
the pulse). The balance now reads 14.44 / 16.03 / 12.44 rising and 15.02 / 14.21 / 17.46 falling at
typ / slow / fast, and the worst of four seeds keeps 9.53 / 8.94 / 9.43 codes to a trim end (model
bench, schematic, CI run of c3ef90a).

Falling lock point pulling weakly
---------------------------------
``make falling-edge`` starts the loop 20 ps from the falling-edge lock point. On 8e73f83 it failed
at typ and at slow (loop bench with LOOP_START=falling, schematic): the phase had not settled within
1 ps after the 25 cycles set from the rising point's beta. A one-pole fit to the run's phase gave
beta 0.130 at typ and 0.102 at slow, injection bandwidths of 8.9 and 6.8 MHz against the 10 MHz
the bandwidth row asks, and the edge rested 4.65 and 19.12 ps early of the rising point's neutral
point. It had the same cause as the falling balance above and the same fix. On c3ef90a the phase
settles within 1 ps by cycle 9 at typ and cycle 10 at slow and fast, lock holds, and the loop's
time constants, 4.313, 3.880 and 4.439 cycles, are those of beta 0.207, 0.227 and 0.202 (14.8,
16.5 and 14.4 MHz). The bench's model does not follow that run: at typ its phase still moves over
the last cycles and the bench failed, and at slow and fast its time constant is 5.959 and 7.953
cycles. That comparison is open, on the pending list.

Lag load eating the pulse
-------------------------
The first switched lag put a load behind a transmission gate on the middle node of each driver
chain, with an always-on transmission gate in place of the inj_p chain's first inverter so that
the unlagged centres would agree. On a pulse 17 ps wide the load took the swing: with 10 fF the
loaded chain's middle node moved only 0.23 V of 0.7 V and its injection device never turned on,
and even the unloaded inj_p chain reached only 0.41 V behind the transmission gate (injection
development bench, path at typ, schematic, development variant). The lag now goes on each pulse's own buffered copy of
ref_ck, whose edge is full-swing, and each pulse has its own pulse former. A capacitor that lined
up the unlagged centres then scaled with the passives rather than with the gate delay it stood
for: the centres differed by 0.83, 2.46 and -0.29 ps at typ, slow and fast. A gate load of 11
fins in its place leaves 0.35, -0.03 and 0.55 ps (the same bench on 65afe91, half the sum of the
two polarities' skews).

Trim bits drawn as one device
-----------------------------
Each trim bit was drawn as one switch and one keeper of 2^k fins, so the MSB's 16-fin switch took
a whole seed's 15 mV of delvtrand. Once the buffers of samp_ck's copy of ref_ck joined the path
(Lag load eating the pulse), the seeds' draws fell on other devices, and the trim stopped being
monotonic at the MSB: at typ code 16 came 3.04 ps before code 15 in seed 1 and 7.15 ps after it in
seed 4, against a step of 0.99 ps, and at slow -6.11 and +13.30 ps against 1.41 ps (injection
development bench, trim, on the cells of 204c627). The smaller deck measures a seed's shift at
the one code it holds, so with the nominal balance at 16.41 at typ (model bench on 65afe91, no
load on samp_ck's copy) seed 4 read -11.0 codes held at code 16, where with the balance at 14.44
it had read -4.0 held at code 14 (the same cells with the load, development run), and the worst
seed's margin came out at 5.41 codes. Each bit is now 2^k unit cells drawn as devices of one fin
each, as the layout would have them, so each carries its own mismatch. The nominal trim is
unchanged to 0.01 ps, and the step from code 15 to 16 in the four seeds is 1.14, 0.14, 1.60 and
1.30 ps at typ (the same bench on f2c1cce). The worst seed keeps 9.53 / 8.94 / 9.43 codes to a trim
end at typ / slow / fast (model bench, schematic, CI run of c3ef90a).

Logic lost in an upper-case path
--------------------------------
Loop benches run from a copy of the tree in a folder whose name had capitals stopped with "2 edges,
need three or more for a line" at typ and slow and with a ring period of 191 ps at fast. d_cosim
had only warned ("mismatched XSPICE/co-simulator input counts: 8/0"), and the logic's outputs sat
at zero: the fine code read 0 all through the run, and the ring ran at 4.1 GHz, the bottom of band
0, until the bench failed on its edges. The same ctl.vvp connected all 40 ports from every folder
tried without capitals and none from any folder with them; ngspice lowercases the deck's text, so
sim_args most likely named a file that does not exist. ngspice.run now fails on that warning, with
a test.

Model bench over its time-out
-----------------------------
With the ten balance runs and three more phase steps the model bench takes 4,334 s of CPU at typ
and 5,030 s at slow on its three workers (c0aeda2, schematic). Run at fast beside the slow model
bench and two loop benches on 8 cores, it had not finished after the configuration's 40 minutes
and was stopped with no figures. The configuration now allows 100 minutes, since in CI every bench
and corner runs at once. The seed runs now go to a smaller deck (CI past its time limit on the
balance seeds, below).

CI past its time limit on the balance seeds
-------------------------------------------
The CI run of 1661564 (the tree of c0aeda2 with its figures and notes) stopped at its 7,200 s. Its
benches took 6,000 s, and the model bench at fast had still not finished after its 100 minutes, so
the residual, bandwidth, random-jitter and tracking-lock rows had no value there. The ten balance
runs in the full phase-step deck, each a search of 240 to 500 s of CPU, took most of the model
bench's 4,334 to 5,030 s, and every bench and corner ran at once on 8 cores. The nominal balance at
each lock point is still read in the full deck, but each seed's balance is now that code moved by
the seed's shift in a smaller deck: the x0 edge the nominal run recorded at its decision, replayed
into the latches and pulsegen with the ring left out (Phase-domain model, Latch balance over
mismatch seeds). One run of it takes about 40 s of CPU at typ. The model bench now takes 1,799 /
1,711 / 2,101 s of CPU at typ / slow / fast (model bench at each corner through signoff sim, the
three run at once on 8 cores, schematic) and 2,263 / 2,176 / 2,479 s in CI beside every other
bench. The CI run of 1cf208d finished in 2,882 s, 48 minutes against 45: 29 minutes for the
benches and 18 for the faults.

Smaller deck read out of order at slow
--------------------------------------
The smaller deck first stepped dly one code a cycle, as the full deck does. At slow, seed 3's
rising sweep read bb0 out of order, [0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 1] by samp_ck's lead: a lead of
5.31 ps read early beside 5.21 ps reading late, with the flip near 3.7 ps. In the first cycle after
a trim bit is switched in, the keeper's charge changes samp_ck's edge as well as delaying it, so its
mid-rail crossing no longer orders the latch's decisions. The smaller deck now holds dly at the code
nearest the nominal balance and moves the replayed edge one trim step a cycle in its place, and it
fails if samp_ck moves more than 0.5 ps from cycle to cycle at the held code. The full deck's
nominal search still steps a code a cycle; it has found a single flip at every corner so far.

Planted strong injection stopping the model bench
-------------------------------------------------
In the CI run of 1cf208d the strong_injection fault was not seen. Under the planted stronger
injection the model bench stopped at typ and at fast on the falling lock point's balance, whose
full-deck sweep read bb0 out of order ([1, 1, 1, 1, 1, 0, 1] by lead), so the bandwidth row had no
value there instead of failing; at slow it ran and read 68.26 MHz. Only the rising balance feeds
the model, so a balance sweep with no single flip is now printed as not measured with its reason,
as one beyond the trim already was, and the bench goes on to its other figures.

In the CI run of c3ef90a it stopped again at slow, after printing a bandwidth of 80.68 MHz: with
beta near 0.68 the step run's four settled cycles sat within 0.18 ps of each other but more than 0.2
ps from the fitted rest point, too few to carry the pulse's pattern to the rest point, and the bench
failed. That pattern feeds only the model's spur figures, so these are now left out as not measured
in that case.

Smaller deck stopped at fast
----------------------------
With a 2 ps maximum step the smaller deck stopped at fast on the reference's falling edge (timestep
too small at ref_in). It now takes the 1 ps step of the phase-step deck. At typ, while the deck
still stepped dly, the ten runs gave the same codes at 1 ps as at 2 ps within 0.01 of a code.

Benches crowding the cores
--------------------------
The CI run of 86d8d25 took 3,228 s, 54 minutes against 45: 32 minutes for the benches and 21 for
the faults. Every bench and corner ran at once on 8 cores, with three workers in each model bench
and two in each ring and loop bench, so about twenty simulations shared the cores. Each model bench
then took 2,271 to 2,572 s of CPU, against 1,711 to 2,101 s when the three model benches ran alone.
One 3 ns phase-step deck at typ took 18.3 s of CPU run alone, 22.4 s each with eight copies at
once, and 27.9 s each with sixteen. Two changes came first:

- Job slots, one per core (tumiclk.ngspice.job_slot). A ring or model bench simulation waits for
  a free slot. The loop bench's runs are the longest chain, so they take a free slot, or else an
  extra mark, and never wait. A waiting run leaves one free slot for every extra mark.
- The ring bench uses the 1 ps maximum step of every other deck instead of 0.5 ps. At typ it took
  280 s of CPU instead of 518 s (signoff sim, run alone). The largest fine step read 0.0326 %
  instead of 0.0318 %, and the ranges moved by less than 0.02 %.

With slots that had no extra marks yet, the CI run of fbe6053 took 2,798 s: 1,688 s for the
benches and 1,086 s for the faults. Five model workers in place of three made it worse: the CI run
of 7120934 took 2,922 s, with 1,217 s for the faults. Under the planted strong injection, the
falling-balance search at fast walks four windows, each a full-deck run started only after the
one before. With fifteen workers at three corners, those runs waited for slots. The model bench
is back on three workers. Its start code and phase step, which every other run of it waits for,
no longer wait for a slot.

The CI run of 8e73f83 then took 2,421 s, 40 minutes: 1,439 s for the benches and 959 s for the
faults. Its figures equal those of the two runs before, apart from CPU. Its benches also took less
CPU, for example 864 s for the loop run at typ against 1,036 s in the run of 7120934. The faults'
time is still set by the chain of the planted fault's falling-balance search at fast.

CI past its time again after pulsegen grew
------------------------------------------
The CI run of c3ef90a took 3,105 s and that of 8d886d4 3,035 s, against 45 minutes. pulsegen had
grown from 42 transistors to 130 (a buffered copy of ref_ck and a pulse former for each pulse, the
switched lag, a trim of 31 unit cells), which made every deck that carries it dearer. The faults
took 1,167 s of it, because the planted strong injection reruns the whole model bench at every
corner, and two-thirds of that bench's 2,500 s of CPU a corner were runs that no row reads: the
falling lock point's balance in the full deck, whose search under the planted fault walks several
windows one after the other, and the ten runs of the seeds' smaller deck, each about 80 s of CPU.
signoff runs the faults only after every bench has finished (a configuration of two sleeping
benches and one fault under /tmp showed it), so none of that overlapped the loop bench's long run.

Two changes:

- The smaller deck carries pulsegen's sampling path alone (tumiclk.balance.sampling_path):
  samp_ck's fan-in, the gates that load its nodes and the reference input, and the capacitors on
  them, 78 of its 130 transistors, and no injection pair, whose x0 is a source there. The seeded
  copy draws the same values for each seed as the whole pulsegen did. A run took 55 to 68 s of CPU
  at typ against 73 to 89 s, and the codes of a model bench at typ on the cut deck equal those of
  the same bench on the whole deck to 0.01 of a code, except seed 1 at the falling lock point,
  12.02 against 13.03, one trim code, within the search's one-code gap (development runs of the
  model bench through signoff sim at typ, schematic).
- The falling lock point's balance and the four seeds at both lock points run in the loop bench,
  on a worker beside its loop run, from the phase step and the rising balance that the loop
  already measures (tumiclk.model_bench.seed_balances). The model bench keeps the runs its rows
  need, with the rising balance that places the model's latch, on four workers, and the planted
  fault no longer reruns the seeds. A bench of its own for the seeds would have run the start
  code, the phase step and the rising balance a second time, about 500 s of CPU a corner.

Halving the smaller deck's reference period was tried and left: at 1.25 ns samp_ck left its
source edge 0.92 ps earlier than at 2.5 ns, nominal and seeded alike, so the deck would no longer
run at the operating point it stands for. A 2.5 ps maximum step moved samp_ck by 0.23 ps against
1 ps, and a 5 ps step stopped on ref_in (development runs of one smaller deck at typ).

The CI run of f0b4e6b, with both changes, took 3,787 s, 63 minutes: 2,600 s for the benches and
1,141 s for the faults, 28,431 s of CPU in all. Every figure of a row, and every balance but seed
1's falling one at typ, equals the CI run of c3ef90a, and the planted strong injection now runs
its model bench to the end at every corner. But the ring bench, which neither change touched, took
561 s of CPU at typ against 275 s in the run of c3ef90a, so a simulation took about twice the CPU
in this run, and the run does not show what the changes saved. In the benches
the seeds' worker waited for job slots through the loop run: the falling balance ended 24 to 29
minutes after the benches started, and each loop bench waited 3 to 7 minutes after its loop
run for the seeds' last runs, so the bench phase ended with them. The CI time stays in
`signoff/pending` against 45 minutes, and CI's CPU against the plan's 300 CPU-minutes.

Acquisition with samp_ck early of the balance never ending
----------------------------------------------------------
On the plant that the model bench measured at typ, a calibration started from dly 0, with samp_ck
about 14 ps early of the balance, never ended: the code wandered 195 to 200 for good, and with the
balance moved past the top of the trim the logic sat at dly 16 with done, at_end, lock and err all
low (logic bench, listed misses). An edge held that early sits on the side where the pair pulls
weakly (3.2 ps at most at typ, 2.2 ps at fast), so the whole-code wander carried the sample out of
its window in every sum, held never rose, and align, which only ran once the edge was held, never
reached its skip limit.

track now flags a sum as strayed when it and the two before it are good, a sample left the window
and the code moved less than 8 codes. On the second strayed sum in a row align steps dly 5 codes
late, toward the side where the pair pulls hard, wrapping at 31, and 64 sums without a held edge
end calibration with cal_end set. A single strayed sum is not enough, because the last slip of a
normal pull-in falls in the first good sums and would move the trim on every start (three tb_align
cases, the stuck-latch calibration and a tb_loop case failed that way). A step of 4 only visited
multiples of 4 from dly 16 and never reached 29 to 31, so with the balance past the top at fast the
edge was never held and calibration ended at dly 8 without lock; a step of 5 reaches every code. A
start now ends in lock with a calibrated trim, or with cal_end, within 4,162 reference cycles of
the injection coming on without a held edge, and within the 64-skip limit after it. The logic
bench's calibrations from dly 0 and 31, the one that can't succeed, and start-ups with the balance
moved 6 codes either way pass on the measured plants of typ, slow and fast.

Rising balance taken at e = 0
-----------------------------
The logic bench placed the rising balance with the x0 edge at e = 0, while the falling one was
already taken where the single-pulse table crosses zero. The fast plant's table crosses zero at
-1.62 ps, so the balance was 2.36 codes late (11.58 against 9.23) and the calibrations that ended at
dly 9 read as misses. The bench now takes both lock points from the table's upward zero crossings,
where the ring comes to rest.

Band search reading a window across a stopped reference
-------------------------------------------------------
At slow, after the reference stopped for 200 cycles, the counter's window ended on the edge on
which the band search raised its restart. In its first counting cycle the search took that
window's sum, 320 at band 0, which spans the gap, and parked with err. band_search now drops a sum
that comes in the cycle of its own restart (tests/rtl/tb_band_search_restart.sv), and the logic
bench's reference loss on the slow plant locks again 2,489 cycles after the return.

Edge polarity switched on the wrong half of the reference
---------------------------------------------------------
The logic launched fall on the rising ref_ck edge, so it reached pulsegen 40 to 50 ps later
(estimated for the bridge and buffer), while the buffered reference copies were low and the pulse
formers had just fired. The lag load of the unused copy, held at vdd by its keeper, was then
switched onto a low node. fall also changes at every window crossing while the loop acquires, not
only when the held edge changes polarity. fall now comes from a flop on the falling ref_ck edge,
when both copies sit at vdd like the keeper, and the code override has a fall preset (CODES bit 9).
In a phase-step run at typ, a flip two reference cycles before a pulse near the rising lock point
moved that pulse's correction by +0.084 ps from low to high and +0.060 ps from high to low
(``make fall-toggle``). These runs do not separate the keeper's charge from the change of which
pulse lags, because no run launched fall on the rising edge.

Balance read in a trim code's first cycle
-----------------------------------------
The balance sweep stepped dly one code a reference cycle and read bb0 in that cycle, while a trim
cell just switched in delays samp_ck by up to 9.6 ps and reshapes its edge in its first cycle only
(Trim capacitor slow on its first cycle). The balance that places the model's latch, and from it
the loop's start trim, was therefore not the one the logic settles to 64 cycles after a step, and
the transistor loop's mean code moved 0.25 of a code at slow in its last 16 cycles. The sweep now
holds every code two cycles and reads bb0 in the last, as the seeds' deck does. The rising balance
moved from 14.44 / 16.03 / 12.44 (CI run of f0b4e6b) to 13.64 / 16.11 / 11.58 at typ / slow / fast
(model bench, development runs of this release's tree), and the model bench took about 20 % more
CPU.

Plants stretched to another division ratio
------------------------------------------
The committed plant stored the x0 latch instant and t_off0 a whole period on (156.0 ps for x0's
own crossing at -0.25 ps). The logic bench stretched the instants by 16/14 for N = 14 while t_off0
stayed in seconds, which moved the balance from 14.42 to 36.92 codes, outside the trim. The
instants and t_off0 are now wrapped within half a period before a stretch, and the N = 14 and 15
cases run on plants measured there instead. Stretched from the N = 16 plant, the balances agree
with the measured ones within 0.8 of a code.

The model bench itself first stopped at N = 14 with "2 edges, need three or more for a line",
twice. The line before the first charge kick ran from 0.4 ns to the kick at 1 ns, 3.3 periods at
6.4 GHz but 2.9 at 5.6 GHz, and a single pulse's line before the pulse started at 0.3 ns with the
source no earlier than 0.7 ns, which left 2.1 to 3.1 periods at 5.6 GHz. The first kick now comes
late enough for three periods before it, which leaves 6.4 GHz unchanged, and a single pulse's source
moves a period later until 3.2 periods of edges precede the pulse, which also moves some of the
single pulses at 6.4 GHz by a period.

Seeds bench left out of the sign-off
------------------------------------
The seeds moved into a bench of their own, whose figures no row reads, and the first CI run of the
change started every bench but that one. signoff runs only the benches that a row reads and notes
the rest as not run (a configuration of two printing commands under /tmp showed it; a goal on the
figure does not make the bench run either). The configuration now carries a row of the project's
own on seeds.balance_margin_codes, a stretch row with no limit, so the seeds run at every corner and
their margin is recorded without a new gate. That CI run was stopped after 40 minutes and started
again.

Falling balance search going round between two windows
------------------------------------------------------
In the first whole CI run with the balance read at a held code, the seeds bench at fast never
ended: its falling nominal balance swept about 6,000 windows. The window below read early at every
code and the one above late at every code, each pointing at the other, because the code they share
reads early when it is the last code switched in and late when it is the settled first code. Every
second window was the same deck as the one two before, so the run cache returned it at once and the
search went round until the bench's time-out. The search now takes the balance at the shared code,
to within one code, when the next window is one it has swept (tests/test_balance.py).

CI past its CPU budget with the seeds in a bench of their own
-------------------------------------------------------------
With the seeds in a bench of their own, the run cache sharing the start code, the phase step and
the rising balance between the model, loop and seeds benches, and the balance read at a held code,
the CI run of dd3de1a took 26,587 s of CPU, 443 CPU-minutes against the 300 of the plan, and 3,946
s, 66 minutes against 45: 18,001 s of CPU and 2,657 s for the benches, 8,587 s of CPU and 1,259 s
for the faults. Two earlier CI runs of the same code, with every other figure equal, took 24,721 s
and 3,578 s, and 28,576 s and 4,029 s; the same loop decks alone took 1,063 to 1,430 s of CPU
across the three, so about a fifth of the spread is the machine's load. The CI run of f0b4e6b had
taken 28,431 s and 3,787 s.

Two chains set the time. In the benches, the seeds bench at fast ended 6 to 7 minutes after the
last loop bench: its falling nominal balance swept a second window of the full deck, and the
smaller deck's five falling runs, which replay that run's x0 edge, waited for it. In the faults, the
planted strong injection's model bench took 2,385 to 2,483 s of CPU a corner in the run of dd3de1a,
against the nominal model bench's 1,603 to 2,404 s. The nominal bench takes its phase step or its
rising balance from the run cache wherever the loop or seeds bench ran it first, which varies from
run to run (in the run of dd3de1a, both at typ and slow and neither at fast), while the patched pair
changes every deck but the ring-only ones, so the fault runs them all, each balance code held two
cycles. The model bench and that fault together took 12,990 s, half of the CPU. Neither budget is
met, and both stay in `signoff/pending` with these figures.

Loop bench between two bands at slow
------------------------------------
With the 72/96-fin pair and the lighter output buffer dummy, the start code at slow is band 13, code
328 + 4/16, and the target lies in the overlap of bands 13 and 14. The loop bench built its model's
ring from the start code's measurements, anchored in the start code's band and scaled to every
other band by a mean band ratio, and the logic's band search on that model rested in band 14 (CI
run of 3a7e0f2), so the bench stopped, since its phase step had run in band 13. Measured again
from band 14, code 169 + 6/16, the logic on the model anchored there rested in band 13 (CI run of
c3e6c47). The two bands' counts lie about 3 either side of 128, closer than models anchored in
either band agree, so neither anchor settled the question, and the lock, spur and agreement rows
at slow went to `signoff/pending`.

The start code now measures both bands whose mid-scale frequencies bracket the target, each at
mid-scale, where the band search counts, and near the target code, in one stepped transient, and
the model's ring keeps each of them on its own measured line. At slow the two bands read 6.25630
and 6.57166 GHz at mid-scale, 125.13 and 131.43 counts, and the logic rests in band 13 whichever
band the ring is anchored in (loop bench at slow, development run). The logic runs once on that
model, and where it rests in the other band, the start code there comes from the same table and
the phase step and balance run again in that band. The logic bench's band_tie case holds two
bands at exactly 125 and 131 counts and checks that the upper one is kept.

Loop started at a linear model's operating point
------------------------------------------------
The loop bench ran the logic's calibration on a model with g of slope beta and ideal latches,
while the model bench ran it on the single pulses' two-sided g and the measured latch instants. In
the CI run of 63a9f6b the first ended at dly 14 at typ and fast, the second at dly 16 and 18, so
the loop rows were read at an operating point that the logic need not hold. Both benches now build
the plant with one function (tumiclk.model_bench.measured_plant) from the same runs at the start
code, the loop bench measuring its single pulses and rising balance side by side before the
calibration. At slow both benches track to band 13, code 328 + 2/16, dly 17 (development runs of
the model and loop benches).

Benches sharing runs through a cache
------------------------------------
A content-keyed run cache gave the model, loop and seeds benches one start code, phase step and
rising balance a corner, and gave each planted fault the unpatched runs of every deck its patch
left alone. Its key left out the OSDI and code models, ngspice's own init and the source path, so
a change there could return a stale run, and a run taken from it counted no CPU, so no bench's
CPU figure was its cost. The cache is deleted. Every bench and every fault makes every run it
reads, and the job slots that keep the runs one a core live under the checkout's build/.

Strong injection locking the single pulses' sweep
-------------------------------------------------
The single pulses run in one transient whose reference slips a fourteenth of a ring period a pulse
against the ring, which covers the period only while no pull outgrows the slip. Under the planted
strong injection the pair pulls harder than that, the ring locked to the slipping reference, and
the pulses left a gap of 73.2 ps in the period. The model bench stopped on it after printing the
bandwidth (72.16 MHz at typ), so signoff counted no value and the fault was not caught (CI run of
a484b2b). A gap is a result of the design there, like a pull table that never turns back: the
bench now leaves out the figures that need the plant, says why, and ends normally, so the bandwidth
and the random jitter are still read.

CI past its CPU budget without the run cache
--------------------------------------------
With the cache deleted, each of the model, loop and seeds benches makes its own start code (110 to
135 s of CPU), phase step (250 to 290 s) and rising balance (about 360 s) at every corner. The
model bench was cut to its rows' runs: no 20 ps early step, side steps of five cycles instead of
eight, the single pulses in one transient (about 170 s against 350 s for 16 decks) and the ring
measured only at the tracked code. It took 1,427 to 1,487 s a corner in the CI run of a484b2b,
against the plan's 15 CPU-minutes. The seeds bench's copies side by side saved less than planned,
because a five-copy deck costs about five times a one-copy deck, and it took 1,508 to 1,968 s; at
fast its falling nominal balance searched a second window of the full deck and one replay took
three rounds. The loop bench took 1,897 to 2,059 s, of which the loop run alone was 973 to
1,087 s. What is left to cut lies in the full phase-step deck, about 10 s of CPU a nanosecond at
typ, which every balance, step and pulse run carries: a balance whose first window is nearer the
flip (at the falling lock point the estimate starts from the rising one, 7 codes off at fast), a
start code that measures both bands only where the logic runs on it (the duty and seeds benches do
not need the second band), and a loop run that stops once settled rather than after the cycles
beta predicts. The CI run of 9470c26, with the same benches and the model bench's fix for the
strong injection, took 21,600 s of CPU, 360 CPU-minutes against 300, and 3,287 s, 55 minutes
against 45: 16,496 s of CPU and 2,328 s for the benches, 5,104 s and 930 s for the faults. The
model bench took 1,229 to 1,313 s a corner there, its CPU about a tenth below the run of a484b2b on
the same decks, as the machine's load moves it. The CI run of e447a3f, which makes the same
simulations, took 20,840 s of CPU and 3,192 s. Its run logs, each held on one core from its first
line to its last, give where a corner's CPU goes at typ: a balance sweep of the full deck (36 ns)
300 to 350 s, the phase step 220 s, the single pulses 150 to 200 s, the kicks 120 s and each 5 ps
side step 110 to 130 s. Every nominal rising balance of the benches flipped between two codes no
more than two from its first window's centre, so a first window of five codes in place of seven
would take 10 ns from each balance sweep, about 90 s of CPU, or some 1,350 s over the fifteen first
windows of a CI run if none then needed a second window (the falling ones and the planted strong
injection's may). That was not tried, and it alone would not meet the budget. The budget stays in `signoff/pending` with these
figures.

Stray step wrapping past the top of the trim
--------------------------------------------
Before the edge is held, align stepped dly 5 codes late on a strayed sum and wrapped past 31, so a
step from 29 to 31 landed on 2 to 4 and took the sample from the side where the pair pulls hard
to the weakest in one sum. We first made the step stop at 31. The logic bench's calibration from
dly 31 then failed on the measured plants of typ and slow: it ended with cal_end at dly 31 and no
lock (cycle 5,432 at typ, 6,260 at slow). With samp_ck 15 codes late of the balance, the typ ring
came to rest 10.4 ps early of the falling lock point with every sample outside its window, so no
decision reached the code (it stood at 197), every sum strayed and the trim could go nowhere. The
wrap had only got out of this by jumping to the weak side.

A sum that still strays at 31 now turns the sweep back down, 5 codes a step to 0 and then up
again, so no step moves the trim more than 5 codes and every code is still visited. From dly 31
the typ plant locks at cycle 1,747 and calibrates to dly 14 (balance 13.52), and the slow plant
locks at 2,663 and calibrates to 17 (balance 16.58). With the balance past the top the edge is
still held at 31 and calibration ends there with at_end at every corner. The other 44 cases of the
logic bench give the figures they gave before. tb_align covers the step from 28 and 30 and the
turn, and tb_ctrl_calibration the 30 steps of a start that never holds the edge, with cal_end
4,162 cycles after the injection comes on as before.

Loop preset at the falling lock point pulling with the rising edge's lag
------------------------------------------------------------------------
``make falling-edge`` presets the logic through the override pins and starts the ring 20 ps from
the falling lock point. The pins carried no edge polarity, and track's fall resets low and changes
only on a sample inside a window, so the first pulses lagged inj_p as at a rising edge. The fall
preset in CODES never reaches the transistor loop, whose APB port stays idle. On this release's
tree before the fix the phase settled within 1 ps from cycle 10 of 25, with a time constant of
4.272 cycles against 2.290 at the rising point (typ, schematic, development run).

The override has an edge polarity pin now (ovr_fall, OVR_FALL in the loop deck's wrapper, set by
the loop bench for a falling start), and a preset loads track's fall with the codes. Loading track
alone would still have left fall low for the first pulse, because the launch flop on the falling
ref_ck edge holds its reset value until the first falling edge, which in the loop deck comes half
a cycle after the first pulse. So until that first launch fall is driven straight from the pins,
as the codes are until the first clock, and the lag load never switches just after a pulse. In the
loop run fall sits at vdd from 36 ps on and never crosses again. The phase now settles within 1 ps
from cycle 8, with a time constant of 2.761 cycles, a lock error of 0.868 ps, a spur of -58.27 dBc
and no code drift (make falling-edge on 08511c1, typ, schematic, development run, 968 s of CPU for
the loop run). The rest of the gap to the rising point, 2.761 against 2.290 cycles, may come from
the other cause named under Falling lock point pulling weakly, the weaker pull on a late falling
edge.

The bench still failed at typ on 08511c1, because of how the model wrote the edge error rather
than its physics. The plant kept x0's error wrapped within half a ring period of the rising lock
point, so at the falling one its edge rested on the wrap and its last cycles read +78 and -78 ps in
turn, and the bench found no final value. Taken without the wrap, the model's phase followed the
loop's within 0.16 ps over the first four pulses and its time constant was 3.164 cycles, 14.6 %
from the loop's. Its rest lay about 2 ps from the loop's, which the comparison against each
trajectory's own final value leaves out.

The plant now wraps the error within half a period of the lock point it starts at, so a falling
start is wrapped about the falling point and neither lock point sits on the cut. The loop bench
passes the start's polarity to the plant with the cocotb start, and a rising start wraps exactly
as before. The comparison itself is unchanged. With this the bench passes at typ (e950b08,
schematic, make falling-edge at typ). The phase settles within 1 ps from cycle 8 of 25 with a lock
error of 0.868 ps, a spur of -58.27 dBc, 0.201 ps of deterministic jitter, 3.108 mW and no code
drift. The time constants are 2.761 cycles for the loop and 3.174 for the model, 14.95 % apart
against the 20 % limit. The bench took 1,772 s of CPU (963 s for the loop run) and 27 minutes.
At slow and fast it passes too (b26be1f, whose logic and model equal e950b08's, schematic, make
falling-edge at each corner): settled from cycle 8 at both, lock errors of 0.910 and 1.311 ps,
spurs of -59.81 and -50.84 dBc, and time constants of 2.585 and 3.003 cycles for the loop against
3.044 and 3.275 for the model, 17.76 % and 9.06 % apart.

Sampling delay following the wire load
--------------------------------------
With every wire doubled the rising balance fell by 4.7 to 5.9 codes, to 6.80 at fast (make
wireload on 811d2d2). Each of the 31 trim cells on samp_ck's trim node carried its own 0.15 fF
wire beside a capacitor of 0.1 fF, so the wire was 60 % of a switched-in cell's load, and the step
grew from 0.99 to 1.27 ps at typ. The weak stacked 3-fin pull-down and the 4- and 8-fin buffers
ahead of it moved samp_ck at code 0 by another 4.6 ps.

The first mend gave each cell 1 fF, a 2-fin switch and a stacked 8-fin pull-down behind 8- and
16-fin buffers. The stronger stage had lost most of the fixed delay, so the balance sat at 25.47
at typ, past the 16 ± 4 of the plan, and at 0.30 fF the balance sweep stopped on a rest point
that it could not fit (the edge's arrivals spread over more than 0.2 ps without a decay), so
that attempt gave no move (development runs of the phase step and rising balance at the 0.15 fF
start code, schematic). The second had 1.5 fF cells, 3-fin switches, a stacked 11-fin pull-down,
12- and 24-fin buffers and Cfs of 10 fF. Its balance sat at 14.19 / 14.63 / 14.65 at typ / slow /
fast and fell by 3.08, 2.92 and 3.41 codes at 0.30 fF (the same runs). The step grew by 6, -1 and
9 %, so the cells no longer set the move. What did was the rest of the path against the latch:
doubling the wire moved the neutral point 6.03 / 8.69 / 3.15 ps later and the latch's decision
4.76 / 5.93 / 3.87 ps later against samp_ck, so samp_ck should have moved by the difference, 1.27
/ 2.76 / -0.72 ps, while the reference receiver alone moves ref_ck by 2.7 / 3.8 / 2.0 ps
(pulsegen with its loads alone, development runs). The part of samp_ck's path after ref_ck would
have to come earlier with more wire, which no passive load does, and every ps it comes later is
about one code. The third, on which the study ran, has a stacked 10-fin pull-down for a wider
step and Cfs of 7 fF. Its balance falls by 2.89 / 2.50 / 2.96 codes at typ / slow / fast (make wireload on
7da0793, doc/wireload.rst), still above the plan's 2 codes. The balance at slow, 18.47, also sits
higher than the second attempt predicted, and the worst seed there keeps 5.53 codes to the top of
the trim at 0.15 fF against the 6 of the plan. Cfs of 8.5 fF then moved every balance down: the
worst seed keeps 6.65 codes or more at both loads and every corner (seeds bench on df4c3f1, Wire-load
study, Fixed delay set after the study), while the move grew to 3.13 to 3.31 codes. The move stays
on the pending list with both sets of figures.

Phase step at fast on another load's start code
-----------------------------------------------
The wire-load study runs its 0.30 fF injection path at the start code that the 0.15 fF run found,
so that both loads compare at one code. At fast that is band 2, code 315, while the search at
0.30 fF puts the target at code 311 + 8/16, so the ring runs about 3.5 fine steps (0.12 %) off the
reference there. The phase step's edge was still moving 0.7 ps a cycle after nine cycles (97.90 to
67.34 ps), the one-pole fit placed the rest at 67.65 ps, and the 5 ps step from the early side,
started from that rest, moved away from it (62.65 to 61.33 ps over five cycles), so the bench
stopped with "the phase does not decay onto 67.65 ps (ratio 1.060 a cycle)" and gave none of its
figures (make wireload on 7da0793). The runs at typ and slow, 2.3 and 0.6 fine steps off, settled.
Not mended: a longer phase step, or a start code that both loads keep on frequency, would be the
next thing to try.

Floorplan fault that never reaches routing
------------------------------------------
The planted floorplan fault was meant to shrink the logic's core until routing fails, so that the
flow bench's route_violations row catches it. On ASAP7 the stock flow's placer refuses a core long
before the router runs short of tracks. We tried three ways of making the core too small, each in
a development run of the flow with only those settings of flow/config.mk changed:

- Core utilization of 65, 75, 80 and 83 % against the 40 % of the design. Every one routed with no
  violation, the detailed router converging in four to five iterations as it does at 40 %. At 83 %
  global routing used 28 % of the M2 to M7 tracks (M3 50 %, the busiest). At 85 and 95 % global
  placement stopped with FLW-0024, because the placement density that the flow derives from the
  cell area and PLACE_DENSITY_LB_ADDON passes 1.0 (its lower bound was 0.98 at 83 %).
- Strip cores at 40 % with aspect ratios of 0.05 and 0.02, and at 70 % with 0.05, so that every net
  crosses a narrow core lengthwise. Global routing used 10 to 16 % of the tracks and the detailed
  router ended with no violation.
- A flat core at the edge of what the placer accepts, 82 % with an aspect ratio of 0.25 and a 0.5 um
  margin. The detailed router started from 1,452 violations and ended with none. 83 % with an
  aspect ratio of 0.1 stopped in placement.

A core small enough to break routing is therefore one that the flow stops in placement, and a
bench that stops is no catch for signoff. The fault (tests/faults/small_floorplan.patch, 90 % for
40 %) is kept as that slip. It fails the flow bench in placement (FLW-0024 in the CI run of
7a8e8ea), and it stands in signoff/pending as a fault that is not caught.

A die past the trim with its offset the same way
------------------------------------------------
A further die of 15 mV rms, drawn with numpy RandomState(7661) on outbuf's devices and
RandomState(7771) on dutydet's, read 43.18 % at code 0 at typ and 42.24 % at slow, with its
averages balancing at 49.995 and 49.893 %, between codes 12 and 13. Its comparator flipped at
d = +27.5 mV with chop low and -26.9 mV with chop high, about 2 % of duty each way, and leaned 3 mV
toward its last reading. The chop-low phase walks up from code 0 and turns only where d passes
+30.6 mV, but code +15 brings d to +26.4 mV at typ and +25.7 mV at slow. That phase ran out, and
duty_trim put the code back to 0 with range_err, which for a die whose untrimmed error and offset
lie the same way is the worst code of all: 6.82 % from 50 % at typ (duty bench on 8ffd66e) and
7.76 % at slow (that logic on the slow bench's measured table). The trim has to reach past the
balance by the offset in one phase, and none of the eight seeds pairs a large untrimmed error with
an offset the same way, so the bench had not shown it.

A phase that runs out now takes its flip as half a code past the end it reached, and the code
settles midway between that bound and the other phase's flip. The die's chop-high phase walks down
from +15 and flips between codes 9 and 10, so it settles at code 12: 49.99 % at typ and 49.73 % at
slow (duty bench on 58ce3fb, schematic). At fast both phases flip inside the trim, and the die
settles at code 10, 49.95 %. The closed duty loop on transistors at typ (make duty-loop with
DUTY_SEED=die7661) settled at code 12 as well, 50.00 % at the end. The eight seeds find both flips
inside the trim and settle on the same codes as before. The die stays in the duty bench with a row
of its own, duty_die7661.
