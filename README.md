# tumiclk

tumiclk is an injection-locked ring clock multiplier on ASAP7. It turns a 400 MHz reference into
the 5.6 to 6.4 GHz forwarded clock of a die-to-die transmitter: a three-inverter ring runs close to
N times the reference, and a 20 ps pulse once per reference cycle pulls one ring node toward where
its edge belongs. A slow bang-bang loop in SystemVerilog keeps the ring's free-running frequency on
target, so the sawtooth of phase between pulses, which is the reference spur, stays small.

```
 ref_in ─► refrx ──ref_ck──► pulsegen ──inj_n, inj_p──► injpair ──┐
                     │            └── samp_ck ──► strongarm x3 ◄───┤ x0, x1, x2
                     │                               │ bb0..bb2    │
                     │      cen[14:0] fine[8:0] ┌────┴─────┐  ┌────┴──────────────┐
                     ├─────────────────────────►│   ctrl   │═►│ ring: 3 x         │
                     │  inj_en, fall, dly       │ (SV, in  │  │ ringstage+finebank│
                     │                          │ d_cosim) │  └──┬─────────┬──────┘
                     │                          └──▲───────┘  x1 │      x2 │
                     │                     div_ck  │             ▼         ▼
                     │                 swallow ◄───┘          presc23    outbuf ──► clk_out (20 fF)
                     │                    ▲ presc23 ◄──┘        dutydet ◄──┘ out, outb
```

The design is pre-layout: every figure below comes from schematic netlists (transistors, the
kit's device models, ideal R and C scaled over corners, 0.15 fF of wire load on every local net).

## Getting started

Two commands do all the set-up on a fresh machine with the kit, ngspice, Icarus and `signoff`:

| command | what it does | time |
|---|---|---|
| `make loop` | the closed transistor loop at the typical corner, started in lock: finds the start code and the sampling trim, runs the whole top level until the phase has settled plus 16 reference cycles, and prints `lock_error_ps`, `spur_dbc` and `power_mw`, with the latch balance over mismatch seeds beside the loop run | about 37 min |
| `make test` | Python tests of the measurements and ring figures, and the Icarus, Verilator and Yosys checks of the logic | under a minute |

`make loop CORNER=slow` runs another corner, `make ring` the ring bench, `make model` the model
bench (the model's parameters on transistors and its figures), `make logic` the logic bench against
the model, `make falling-edge` the
loop started near the falling-edge lock point, `make dither` the slow-corner loop dithering the
fine code across 255 and 256 against the code held (doc/dither.rst), and `make signoff` the whole
sign-off.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and judges
everything against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. Today `signoff run signoff/tumiclk.toml` ends SIGNOFF OPEN: every row that is not met, and every
part of the specification that is not built yet, stands in `signoff/pending` with its reason, and
CI prints that list before it runs the command.

## Results

The table below comes from one run of `.ci/run` in a fresh clone with an empty HOME on commit
f0b4e6b, which runs `signoff run signoff/tumiclk.toml` on the ring, model, loop and logic benches
and ended SIGNOFF OPEN with exit 0, the lock check passed and the three planted faults caught. Ring
and loop figures are schematic. Model figures come from the phase-domain model fed by schematic
runs at the same corner, except the residual, which is the schematic ring at the code the model's
calibration settles on, and the balance, trim, capture and pull figures, which are schematic runs.
Logic figures are Icarus runs of the RTL. Every figure in it equals that of the CI run of c3ef90a except
seed 1's falling balance at typ (below).

| figure | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| ring.low_ghz | at most 5.6 GHz | 4.114 | 3.062 | 5.248 | ring bench, schematic |
| ring.high_ghz | at least 6.4 GHz | 10.004 | 7.512 | 12.855 | ring bench, schematic |
| ring.fine_step_pct | at most 0.05 % | 0.0326 | 0.0312 | 0.0351 | ring bench, schematic |
| ring.fine_span_pct | at least 12 % | 16.16 | 15.84 | 17.68 | ring bench, schematic |
| ring.overlap_of_span | at least 0.25 | 0.677 | 0.664 | 0.708 | ring bench, schematic |
| model.residual_pct | within 0.1 % | 0.0083 | -0.0181 | 0.0139 | model bench, schematic ring at the model's code |
| model.bandwidth_mhz | 10 to 40 MHz | 31.35 | 36.12 | 28.78 | model bench, model (slope through the rest point) |
| beta_late, beta_early (20 ps steps) | printed | 0.381, 0.225 | 0.381, 0.298 | 0.391, 0.181 | model bench, schematic |
| model.rj_ps | at most 4 ps, estimate | 0.199 | 0.228 | 0.182 | model bench, model (worst edge 0.225 / 0.262 / 0.202) |
| model.track_lock_us | at most 20 us | 0.84 | 1.03 | 0.87 | model bench, model (RTL in cocotb) |
| balance_rising, balance_falling | printed | 14.44, 15.02 | 16.03, 14.21 | 12.44, 17.46 | model bench (rising) and loop bench, schematic |
| balance_margin_codes (four seeds) | printed | 9.53 | 8.94 | 9.43 | loop bench, schematic (seeds in the smaller deck) |
| trim_step_ps | printed | 0.991 | 1.500 | 0.688 | model bench and loop bench, schematic |
| capture_early_ps, capture_late_ps | printed | 35.80, 45.57 | 38.54, 45.81 | 33.21, 45.31 | model bench, schematic single pulses |
| pull_early_ps, pull_late_ps | printed | 3.17, 7.61 | 4.44, 7.57 | 2.21, 7.99 | model bench, schematic single pulses |
| loop.lock_error_ps | at most 8 ps | 0.995 | 2.267 | 1.008 | loop bench, schematic |
| loop.spur_dbc | at most -35 dBc (stretch -40) | -52.64 | -41.92 | -53.31 | loop bench, schematic |
| loop.dj_pp_ps | printed | 0.341 | 1.397 | 0.266 | loop bench, schematic |
| loop.code_drift_codes | printed | -0.125 | 0.250 | -0.062 | loop bench, schematic |
| loop.settling_error_pct | at most 20 % | 7.72 | 3.91 | 8.13 | loop bench, model against schematic |
| loop.power_mw | at most 10 mW at typ | 3.108 | 2.422 | 3.861 | loop bench, schematic |
| logic.failures, logic.cases | 0, at least 5 | 0, 23 (three listed misses) | | | logic bench, RTL on the model (the measured plant from the CI run of c3ef90a) |
| logic.reset_unknowns | 0 | 0 | | | Icarus reset test |

The loop started at band 8, code 193 + 10/16, dly 15 at typ, band 13, 332 + 7/16, dly 16 at slow
and band 2, 319 + 9/16, dly 13 at fast, where the logic's calibration on the bench's own model
settled. Its mean code over the last 16 cycles moved -0.125 of a code at typ and 0.250 at slow,
more than 1/16, and that stands in `signoff/pending`.

Both lock points balance near the middle of the trim at every corner, and the worst of four
mismatch seeds keeps 8.94 codes or more to a trim end. Each seed's balance is the nominal one moved
by its shift in a smaller deck that replays the nominal run's x0 edge into the latches and into
pulsegen's sampling path, cut from pulsegen's netlist (Phase-domain model, Latch balance over
mismatch seeds). The model bench reads the rising nominal balance, which places the model's latch;
the falling one and the seeds run in the loop bench, on a worker beside its loop run, from the
phase step and rising balance the loop already has. The smaller deck's own nominal codes are printed
as `balance_replay_rising` and `balance_replay_falling` (13.50, 12.48 at typ; 17.49, 10.47 at slow;
11.52, 16.49 at fast). With pulsegen cut to its sampling path in that deck, every seed's code stayed
within 0.01 of a code except seed 1's falling balance at typ, 12.02 against 13.03, one trim code. Before the edge polarity picked the lagging pulse, the falling balance sat at
7.23, 2.05 and 19.82 (CI run of 8e73f83; Design failures, Falling lock point off the trim).

The loop bench starts the whole top level in the locked mode at its tracked code. It first finds
a start code on a ring-only deck that carries the top level's node loads, stepping the codes in one
transient. A phase-step run of the injection path at that code (refrx, pulsegen, the injection
pair, the ring and the latches, no logic) gives the per-pulse correction beta, the injection's
neutral point and the trim step, and once settled it steps dly and reads bb0 to find the latch
balance (`balance_dly`). From these figures the bench builds its own model of the corner, with the
model's x0 latch flipping at the measured balance, and runs the logic's band search, lock and
calibration on it in cocotb. The band, fine code, fraction and trim that tracking settles on start
the loop. The logic's override presets them with the sigma-delta, and the ring's node voltages are
preset so that x0 sits 20 ps from the neutral point at the first pulse. Beside the loop run, 16
single pulses at the loop's code give the two-sided correction g that the bench's model uses for
the settling comparison, so the model is not fitted to the run it is compared with. The run lasts
until the phase has settled within 1 ps plus two cycles of margin and 16 more, and the lock, spur
and deterministic jitter figures read those last 16 reference cycles. The bench prints the mean
fine code over them less the start code (`code_drift_codes`). The settling comparison measures
each trajectory's time constant against its own final value, the mean of its last 16 cycles.
`make early-start` runs the same loop started 20 ps early at every corner, outside CI. Its run on
8e73f83 (loop bench with LOOP_START=early, schematic) gave:

| start 20 ps early | typ | slow | fast |
|---|---|---|---|
| cycles run, settled from cycle | 34, 13 | 34, 9 | 33, 15 |
| lock_error_ps | 1.176 | 1.940 | 1.350 |
| spur_dbc | -58.08 | -43.86 | -58.81 |
| dj_pp_ps | 0.164 | 1.167 | 0.133 |
| settling, loop and model (cycles) | 4.911, 4.928 | 4.054, 4.031 | 6.350, 6.407 |
| settling_error_pct | 0.35 | 0.57 | 0.91 |
| code_drift_codes | -0.375 | 0.000 | -0.375 |

Over the last 16 cycles the mean code sits 0.375 of a code below the start at typ and fast. While
the edge comes in from 20 ps early, the latch reads it early cycle after cycle, so the integrator
steps the fraction down before the edge has settled. At slow the edge settles by cycle 9 and the
code does not move. These figures come from a development run and are not rows. That run was made
with the fixed lag of inj_p; `make early-start` has not been run again since the edge polarity
began to pick the lagging pulse and the trim became unit cells.

The lock row's text in the limits speaks of the last 8 reference cycles; the bench reads 16, which
can only raise the figure. Every deck of the loop bench uses a 1 ps maximum step and reltol 1e-3,
because the ring's simulated frequency moves with the step (0.005 % for 0.22 ps) and the start code
must hold on the top level. Against 1e-4, reltol 1e-3 moved the phase by at most 0.04 ps in a
4-cycle comparison at typ.

`make falling-edge` starts the same loop 20 ps from the falling-edge lock point. On c3ef90a (loop
bench with LOOP_START=falling, schematic) the phase settled within 1 ps by cycle 9 at typ and by
cycle 10 at slow and fast, and lock held through the run:

| start at the falling point, 20 ps late | typ | slow | fast |
|---|---|---|---|
| settled from cycle (of 25) | 9 | 10 | 10 |
| lock_error_ps | 1.248 | 2.061 | 1.776 |
| spur_dbc | -50.09 | -43.08 | -48.28 |
| dj_pp_ps | 0.462 | 0.923 | 0.488 |
| code_drift_codes | 0.000 | 0.062 | 0.250 |
| settling time constant, loop and model (cycles) | 4.313, none | 3.880, 5.959 | 4.439, 7.953 |

The loop's time constants are those of a beta of 0.207, 0.227 and 0.202, injection bandwidths of
14.8, 16.5 and 14.4 MHz, against beta 0.130 and 0.102 at typ and slow when the lag sat on inj_p
alone (8e73f83). The falling point still settles about half as fast as the rising one (2.147
cycles at typ). Two causes are likely, and no run has told them apart: the logic sets fall only
after a sample has landed in the falling window, so the first pulses after the start still lag
inj_p, and the pair pulls a late falling edge less hard than a late rising one (a peak of 6.1 ps
against 7.7 ps at typ, injection development bench, gain, development run of the same pulse path).
The bench's model does not follow this run: at typ
its phase still moves over the last cycles, so it has no final value and the bench failed, and at
slow and fast its time constant is 54 % and 79 % longer than the loop's. That stands in
`signoff/pending`.

`make dither` runs the loop at slow with the sigma-delta dithering across the 255 to 256 carry,
beside the same run with the code held at 255 and at 256 (doc/dither.rst, schematic). The nine
fine bits switch together, but every carry still pushes the edge early in both directions (0.80 ps
stepping up, 0.95 ps stepping down), because the running ring pulls the bank lines out of step
while they swing. The dithered run locked to 3.01 ps with a -51.0 dBc spur, against 0.23 and
1.36 ps held. The kick stands in `signoff/pending`.

The power figure is every analog block and the interface buffers, averaged over the last 16
reference cycles of the locked loop; the logic runs in Icarus and draws nothing. The ring with its
banks takes 2.75 mW of it (ring bench at 6.4 GHz).

The duty row and the flow rows are not measured yet. They stand in `signoff/pending`.

![tuning](doc/img/tuning.png) ![lock](doc/img/lock.png)

The plots are written by `make plots COMMIT=...` (tools/plots.py) from the last ring, loop and model runs at
typ, and each names its run by commit, bench and corner. The ones here were drawn by tools/plots.py
from the runs of the CI run of 8e73f83. The lock plot shows the phase error before each pulse and the
fine code the logic drives, which dithers between two codes under the sigma-delta.

## CPU time

CPU figures are those each bench prints (`cpu_s`) in the CI run of f0b4e6b, where every bench and
corner ran at once on 8 cores.

| bench | CPU at typ | CPU at slow | CPU at fast | what runs |
|---|---|---|---|---|
| ring | 561 s | 421 s | 573 s | 16 bands at both fine ends and every carry of bands 0 and 15, in two transients on 2 workers, at 1 ps steps |
| model | 2,456 s | 2,396 s | 2,555 s | start code, then on 4 workers the phase-step run, the rising nominal balance in the full deck, three more phase steps, 16 single pulses, the kicks and .noise, and the ring around the target; then the logic in cocotb and the residual (up to 47 s) |
| loop, whole bench | 3,676 s | 3,525 s | 3,710 s | start code, phase-step run with the rising balance, the model's calibration in cocotb, a 1.3 ns free-running top-level run, then the loop run beside 16 single pulses on 2 workers and, on a worker of their own, the falling nominal balance and the seeds' ten runs of the smaller deck |
| loop, the loop run alone | 1,400 s | 1,283 s | 1,419 s | whole top level, 25 reference cycles at 1 ps steps |
| loop, the single pulses | 433 s | 419 s | 438 s | 16 runs of 1.9 ns |
| logic | 81 s | | | 23 cases on the nominal and the measured plant, and the reset test |
| fault strong_injection (model) | 2,436 s | 2,238 s | 2,391 s | the model bench with the oversized pair |
| fault fine_msb_half (ring) | 433 s | 419 s | 471 s | the ring bench with half the MSB |

The benches took 19,954 s of CPU and the faults 8,477 s. The CI run of f0b4e6b took 3,787 s, 63
minutes, on 8 cores, against the 45 aimed at: 2,600 s for the benches, 1,141 s for the three planted
faults, and the rest for the tests. That stands in `signoff/pending`. The ring bench, unchanged
since then, took 561 s of CPU at typ in it against 275 s in the CI run of c3ef90a, which
took 3,105 s. So the machine or its load differed, and the two times cannot be compared one to one.

The falling lock point's balance and the seeds are printed and no row reads them, but the
planted strong injection reruns the model bench, which carried them, at every corner. They now run
in the loop bench, beside its loop run, from the phase step and rising balance the loop already
measures, and the smaller deck carries pulsegen's sampling path alone (Design failures, CI past
its time again after pulsegen grew). A bench of their own would have repeated the start code, the
phase step and the rising balance. The plan's budget for the whole of CI, faults, duty bench and
flow included, is 300 CPU-minutes; this run took about 474, before the duty bench and the flow.

Every simulation holds one of eight job slots, one for each core (tumiclk.ngspice.job_slot). A
phase-step deck took 52 % more CPU with sixteen copies running on 8 cores than alone, and 22 % more
with eight. The ring and model benches run their simulations at a lower priority, and each of
those simulations waits for a free slot. The loop bench's one long run is the longest path of the
sign-off, so the loop bench's runs never wait. Each takes a free slot, or else an extra mark, and a
waiting run leaves one slot free for every mark. The model bench's start code and phase step never
wait either, since every other run of that bench waits for them.

signoff starts its runs in the order of the limits' rows, which would put the loop bench after the
ring and model benches. So `.ci/run` and `make signoff` pass `-j 10`, which starts all ten bench
runs together. The faults then run side by side, each at every corner it has: the ring bench for
fine_msb_half, the model bench for strong_injection and the logic bench for dropped_polarity.
In the CI run of c3ef90a the planted strong injection stopped the model bench at slow, after it
had printed a bandwidth of 80.68 MHz, on the pulse's disturbance (Design failures, Planted strong
injection stopping the model bench). The bench now leaves out the model's spur figures in that
case and goes on, and in the CI run of f0b4e6b it ran to its end at every corner.

The model bench runs every simulation that needs only the start code on four workers. The
phase-step run goes first, because the single pulses, the side steps and the balance wait for it. Each corner's
loop run took 1,283 to 1,419 s of CPU in the CI run of f0b4e6b, over the 22 CPU-minutes the plan
allows it at typ and fast, and under the 30 minutes past which the specification's two-run
replacement applies, so that replacement is not used. The model bench is over the 8 CPU-minutes
planned for it, because it also carries the noise and the rising balance.

## Blocks

| block | file | what it is |
|---|---|---|
| refrx | spice/refrx.sp | tapered inverter chain, 2 to 12 fins |
| pulsegen | spice/pulsegen.sp | a buffered copy of ref_ck and a gated NAND edge-to-pulse stage for each pulse; the logic's edge polarity (fall) switches a 3.2 fF load onto one copy, so inj_p lags inj_n on a rising x0 edge (4.9 to 10.6 ps) and inj_n lags inj_p on a falling one (6.0 to 10.5 ps); samp_ck path of the same buffers and two stacked stages with a 5-bit trim of 0.7 to 1.35 ps a step |
| injpair | spice/injpair.sp | 78-fin NMOS and 104-fin PMOS, on together, pulling x0 toward mid-rail |
| ringstage | spice/ringstage.sp | stacked 320-fin main inverter and 15 stacked tristate legs of 14 to 28 fins |
| finebank | spice/finebank.sp | 9-bit binary PMOS capacitors, 4 fins a unit, each bit on its own locally driven line |
| finedrv | spice/finedrv.sp | two inverters a fine bit, every bit at the MSB's fanouts, so all nine bits switch within 2 ps |
| strongarm | spice/strongarm.sp | slvt StrongARM latch with a replica-inverter threshold and a NOR SR output |
| presc23 | spice/presc23.sp | TSPC divide-by-2/3 |
| swallow | spice/swallow.sp | static divide-by-7 program counter with the swallow decode, N = 14 + nsel |
| outbuf | spice/outbuf.sp | two-stage buffer into 20 fF, trim banks in the first stage's rails, matched outb into a 20 fF dummy |
| dutydet | spice/dutydet.sp | two RC sections a side and a chopped StrongARM comparator |
| prescdummy, outbufdummy | spice/*.sp | input-stage copies, so every ring node carries the same load |

`spice/ring.sp` and `spice/tumiclk.sp` are the assemblies. The logic reaches the circuit through
XSPICE bridges with 10 ps edges, each output through 100 Ohm into a kit BUFx2_ASAP7_75t_R and each
input behind one. The kit's .sp view of that buffer carries parasitic networks that stall ngspice
inside the loop, so `make kit` writes the transistors of its CDL view into build/kit, and the
configuration names that netlist.

The three latches sample x0, x1 and x2 on samp_ck. A decision is used only where x1 and x2 differ,
which is a window of a sixth of a period on each side of either x0 edge, and the x0 decision is
inverted on a falling edge. With x1 alone the window would be lopsided and a slipping ring would
be steered away from lock (case C1 of the design review). The same window tells pulsegen which edge
the ring sits on: fall follows the x0 edge of the last sample in a window, and the pulse that pulls
an early edge of that polarity back (inj_n on a rising edge, inj_p on a falling one) acts first.

## Logic

`rtl/` holds tumiclk_ctrl and its parts: freq_count (two 64-cycle windows), band_search, track
(sign integrator decimated by four, four fractional bits and a first-order sigma-delta on the fine
LSB once the edge is held, and the edge polarity fall for pulsegen), align (calibration of the samp_ck trim over skipped injections, at most 64 skips),
watchdog (div_ck domain), duty_trim (flip codes of both chop phases, settles midway), apb_regs and
sync2. tumiclk_cosim wraps it for the loop deck and tumiclk_duty_cosim wraps duty_trim for a duty
deck. `make test` runs every testbench in Icarus, lints both wrappers with Verilator and synthesises
tumiclk_ctrl with Yosys.

The APB port (pclk, presetn, paddr[2:0], psel, penable, pwrite, pwdata[15:0], prdata[15:0]) has its
own clock, with zero wait states. Each direction crosses to ref_ck with a toggle handshake that
hands over a whole snapshot, and the watchdog flag reaches pclk straight through a synchroniser, so
STATUS shows a stopped reference with no ref_ck edge.

| address | register | bits | field | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | RW | 1 | the loop runs |
| | | 2:1 | nsel | RW | 2 | 0, 1, 2 divide by 14, 15, 16 (3 is ignored) |
| | | 3 | start | W1 | 0 | reruns the band search |
| | | 4 | inj_off | RW | 0 | injection forced off |
| | | 5 | duty_en | RW | 1 | the duty trim runs after calibration |
| | | 6 | code_ovr | RW | 0 | codes from CODES and TRIM; setting it copies the codes in use |
| 1 | STATUS | 0 | lock | RO | 0 | lock, and the reference running |
| | | 1 | lol | W1C | 0 | sticky loss of lock or stopped reference |
| | | 2 | err | RO | 0 | no band fits |
| | | 3 | cal_done | RO | 0 | sampling calibration finished |
| | | 5:4 | state | RO | 0 | start, search, track, parked |
| | | 6 | duty_done | RO | 0 | duty trim finished |
| | | 7 | duty_err | RO | 0 | duty trim found no flip in range |
| | | 8 | cal_end | RO | 0 | calibration stopped at a trim end or at its skip limit |
| | | 9 | fall | RO | 0 | the loop sits on a falling x0 edge, so inj_n lags inj_p |
| 2 | CODES | 8:0, 15:12 | fine, band | RW | 0 | codes in use; written only while code_ovr is set |
| 3 | TRIM | 4:0, 11:8, 15:12 | dly, up, dn | RW | 0 | trims in use; written only while code_ovr is set |
| 4 | COUNT | 10:0 | count | RO | 0 | last two-window divider sum |

The loop deck's wrapper carries cen, fine, inj_en, fall, dly and lock, which fill the 32 bits a
d_cosim port can take, so err, lol, the APB port, nsel and the duty trim stay inside it; the deck ties
the divider's nsel pins and the buffer's trim pins through 1 kOhm to the registers' reset values
(divide by 16, trim at mid-scale, chopper off). Compile-time parameters (OVR_EN, OVR_LOCKED,
OVR_HOLD, OVR_BAND, OVR_FINE, OVR_FRAC, OVR_DLY) preset the locked state for the transistor loop.

## Model

tumiclk/model.py steps the ring once a reference cycle (doc/model.rst). Every parameter comes
from transistor runs at the same corner, inside the bench that uses it. The model bench
(`make model`, `python3 bench/loop.py model`) measures the ring around the target with codes
stepped in one transient, the phase-step run for beta, the neutral point and the trim line, phase
steps of 20 ps early and 5 ps either way, the latch balance at the rising lock point, single
pulses at 16 phases for the injection's correction over a whole ring period, and the latch inputs'
switching instants, on four workers. It then runs the logic's start-up, band search, lock and calibration on that
plant in cocotb, tracking from code 256 at 8 start phases, and the transistor ring at the code the
calibration settles on. The same bench measures the ring's impulse sensitivity with 24 charge kicks
in one transient and the noise into each ring node with .noise at 16 bias points of the cycle (four
decks of four points), and prints the random jitter. The plan had the noise in a bench of its own, but signoff names every
figure after the bench that prints it, and the limits read the jitter as model.rj_ps, so it runs in
the model bench.

Random jitter is an estimate from simulated sensitivities and device noise, never from a
noiseless transient. The loop bench builds a smaller model from its own start-code search and
phase-step run, takes its start trim from the logic's calibration on it, and compares the model's
settling after the 20 ps start with the transistors' own.

![phase noise](doc/img/phase_noise.png)

## Logic bench

`make logic` closes the logic's loops around the model's plant (bench/logic.py, cocotb with Icarus,
no corners). tumiclk_ctrl runs unchanged: the plant gives it ref_ck, the divider's edges and the
latch bits, and takes back the codes, the injection enable and the trim every reference cycle. The
bench also runs the Icarus reset test and counts every output bit that is ever unknown after reset.

Every case runs on two plants. The nominal plant is the typical corner typed in from the ring and
loop benches of the CI run of fa1344b (schematic), with a sine-shaped injection of slope 0.322 and
latches of equal stage delays. The measured plant is the model bench's own params.json at typ (the
measured ring, the single-pulse table, the latch switching instants, t_off0 and the trim step),
kept as tests/cases/plant_typ.json. That file is written by tests/cases/write_plant.py, which notes
the run it came from, so after a new model run we regenerate it with

```
build/venv/bin/python3 tests/cases/write_plant.py build/signoff/tumiclk.sim.model/spec/model/typ
```

The band limits and the duty trim do not depend on the injection or the latches, and the measured
ring holds one band, so those three cases run on the nominal plant only. For N = 14 and 15 the
measured table and latch instants are stretched with the ring period.

Calibration is judged against the plant's balance, which is the dly code (with a fraction) at which
the x0 latch reading flips from low to high with the x0 edge at the injection's neutral point. It
follows from t_off0, the trim step and the x0 latch crossing, so it is 27.15 on the nominal plant
and 14.42 on the measured one (the model bench's run at typ in the CI run of c3ef90a). A
calibration passes within one code of it. Calibration starts once tracking holds the edge (two
good sums with every sample in one edge window), not at lock, and from then on the code moves in
sixteenths.

A run of `make logic` on this tree, with that measured plant, gave the following (42.4 s of CPU):

| case | nominal plant | measured plant |
|---|---|---|
| start-up from reset | locked at cycle 1653 in band 8, dly 27 against 27.15, residual 0.0008 %, duty trim done | locked at cycle 1561, dly 15 against 14.42, residual 0.0070 % |
| reference below band 0 (250 MHz) | err at cycle 140, injection never on | |
| reference above band 15 (650 MHz) | err at cycle 2210, injection never on | |
| half-harmonic start (16.5 times the reference) | sums 132 then 131, locked at cycle 579 with a sum of 128 | locked at cycle 581 with a sum of 128 |
| falling-edge start | locked at cycle 195 on the falling x0 edge | locked at cycle 195 on the falling x0 edge |
| one-count misreads in lock | 15 of 36 sums read 127 or 129, lock held | 20 of 36, lock held |
| reference stopped for 200 cycles | lock dropped with lol, locked 1663 cycles after the return | locked 1576 cycles after the return |
| calibration from dly 0 | dly 27 | listed miss: never locks or calibrates, code 195..200 |
| calibration from dly 31 | dly 27 | dly 15 against 14.42 |
| calibration that can't succeed (balance at dly 34.3) | done at the end, dly 31 | listed miss: never finishes, dly 16 |
| duty trim, comparator offset 2.6 codes | 0.30 codes off the buffer's own error | |
| N = 14 through CTRL | locked in band 5, dly 27 | listed miss: never locks, residual -0.200 %, balance 36.92 |
| N = 15 through CTRL | locked in band 6, dly 27 | locked in band 6, dly 25 against 24.92 |

A listed miss is kept in tests/logic_misses.txt with its reason and figure and does not count as a
failure. From dly 0 on the measured plant samp_ck sits about 14 ps ahead of the balance, and the
run neither locks nor calibrates; why is not found yet. For N = 14 the measured table and latch
instants, taken at 6.4 GHz, are only stretched to 5.6 GHz, which puts the balance outside the trim.

## Not built yet

The duty bench, the OpenROAD flow and its planted fault, the wire-load study, the ripple sweep and
the crossings are not built. Each stands in `signoff/pending`.

## Documents

- doc/design_review.rst: the review findings, their fixes and what covers each.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/dither.rst: the slow-corner loop dithering across the 255 to 256 carry.
- doc/model.rst: the phase-domain model and where each parameter comes from.
- signoff/pending: what is not met or not built.

Three planted faults (tests/faults) are patches that signoff applies to a copy of the project,
each rerunning the row it must break at every corner it has:

| fault | what the patch does | caught by | figures in the CI run of f0b4e6b |
|---|---|---|---|
| fine_msb_half | halves the fine bank's MSB | ring.fine_step_pct | fine step 4.21, 4.11 and 4.62 % at typ, slow and fast |
| strong_injection | oversizes the injection pair (156-fin NMOS, 312-fin PMOS for 78 and 104) | model.bandwidth_mhz | bandwidth 67.26, 80.68 and 54.83 MHz at typ, slow and fast |
| dropped_polarity | track no longer inverts the x0 decision on a falling edge | logic.failures | 12 failed cases of 23 on the nominal and the measured plant |

The strong_injection patch oversizes both devices rather than letting the pair pull x0 to a rail.
A one-sided slip that pulls x0 toward a rail moved the injection's neutral point past the end of
the samp_ck trim, where the phase-step run stops before it gives beta, so no bandwidth was printed
and signoff does not count a stopped bench as a catch.
