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

The analog design is pre-layout: every analog figure below comes from schematic netlists
(transistors, the kit's device models, ideal R and C scaled over corners, 0.15 fF of wire load on
every local net). Only the control logic is laid out, by the kit's stock OpenROAD flow.

## Getting started

Two commands do all the set-up on a fresh machine with the kit and its stock OpenROAD flow, ngspice,
Icarus and `signoff`:

| command | what it does | time |
|---|---|---|
| `make loop` | the closed transistor loop at the typical corner, started in lock: finds the start code, measures the plant the model bench uses and runs the logic on it for the tracked code and trim, runs the whole top level until the phase has settled plus 16 reference cycles, and prints `lock_error_ps`, `spur_dbc` and `power_mw` | about 30 min |
| `make test` | Python tests of the measurements and ring figures, and the Icarus, Verilator and Yosys checks of the logic | under a minute |

`make loop CORNER=slow` runs another corner, `make ring` the ring bench, `make model` the model
bench (the model's parameters on transistors and its figures, `NSEL=0` or `1` for N = 14 or 15),
`make seeds` the latch balance under the mismatch seeds, `make duty` the duty bench over eight
mismatch seeds, `make logic` the logic bench against the model, `make flow` the logic through the
OpenROAD flow, and `make signoff` the whole sign-off. Outside CI, `make duty-loop` closes the duty loop on transistors with the logic in
d_cosim for one seed a corner (doc/duty.rst), `make wireload` reruns the ring and the injection path
with every wire load doubled (doc/wireload.rst), `make falling-edge` starts the loop near
the falling-edge lock point, `make long-loop` runs it for 100 cycles at slow, `make freq-step`
starts it 0.08 % off its tracked code on either side, `make fall-toggle` flips the edge polarity
before a pulse, and `make dither` dithers the fine code across 255 and 256 at slow against the
code held (doc/dither.rst).

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and judges
everything against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. Today `signoff run signoff/tumiclk.toml` ends SIGNOFF OPEN: every row that is not met, and
every part of the specification that is not built yet, stands in `signoff/pending` with its reason,
and CI prints that list before it runs the command.

## Results

The table below comes from one run of `.ci/run` in a fresh clone with an empty HOME on commit
424ec46, which runs `signoff run signoff/tumiclk.toml` on the ring, model, loop, seeds, duty, logic
and flow benches and then the planted faults, on an otherwise idle machine. Every row was met. It
ended SIGNOFF OPEN because the planted floorplan fault is not caught (Logic flow, below), which
stands in `signoff/pending`; the other three faults were caught. The ring, model, seeds, loop, logic
and the eight duty seeds' figures equal those of the CI run of 7a8e8ea, since no netlist or plant
changed and duty_trim settles as before wherever both chop phases flip. The duty bench's die7661 row
is new, and the flow figures moved with duty_trim. Ring, loop, seeds and duty figures are
schematic. Model figures come from the phase-domain model fed by schematic runs at the same corner,
except the residual, which is the schematic ring at the code the model's calibration settles on,
and the balance, trim, capture and pull figures, which are schematic runs. Logic figures are Icarus
runs of the RTL, and flow figures come from the routed layout of the logic alone, with the
parasitics that the flow extracts from its routing.

| figure | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| ring.low_ghz | at most 5.6 GHz | 4.114 | 3.062 | 5.248 | ring bench, schematic |
| ring.high_ghz | at least 6.4 GHz | 10.004 | 7.512 | 12.855 | ring bench, schematic |
| ring.fine_step_pct | at most 0.05 % | 0.0326 | 0.0312 | 0.0351 | ring bench, schematic |
| ring.fine_span_pct | at least 12 % | 16.16 | 15.84 | 17.68 | ring bench, schematic |
| ring.overlap_of_span | at least 0.25 | 0.677 | 0.664 | 0.708 | ring bench, schematic |
| model.residual_pct | within 0.1 % | 0.0078 | 0.0101 | 0.0191 | model bench, schematic ring at the model's code |
| model.bandwidth_mhz | 10 to 40 MHz | 31.57 | 33.97 | 31.18 | model bench, model (slope through the rest point) |
| beta_late_5ps, beta_early_5ps | printed | 0.3655, 0.4043 | 0.3645, 0.4481 | 0.3830, 0.3797 | model bench, schematic |
| model.rj_ps | at most 4 ps, estimate | 0.201 | 0.232 | 0.182 | model bench, model |
| model.track_lock_us | at most 20 us | 0.88 | 2.27 | 0.79 | model bench, model (RTL in cocotb) |
| balance_rising, balance_falling | printed | 13.96, 14.09 | 15.83, 13.66 | 14.57, 20.54 | seeds bench, schematic (the rising one equals the model bench's) |
| seeds.balance_margin_codes (four seeds) | printed, no limit | 10.96 | 9.16 | 8.46 | seeds bench, schematic (four seeds in the smaller deck) |
| trim_step_ps | printed | 1.179 | 1.481 | 0.840 | model bench, schematic |
| capture_early_ps, capture_late_ps | printed | 34.72, 42.71 | 35.62, 42.05 | 33.69, 43.12 | model bench, schematic single pulses |
| pull_early_ps, pull_late_ps | printed | 3.105, 6.465 | 4.237, 6.316 | 2.256, 7.415 | model bench, schematic single pulses |
| spur_dbc (model, tracked code) | printed | -45.03 | -46.29 | -44.19 | model bench, model |
| loop.lock_error_ps | at most 8 ps | 0.838 | 1.339 | 0.400 | loop bench, schematic |
| loop.spur_dbc | at most -35 dBc (stretch -40) | -58.22 | -48.81 | -57.80 | loop bench, schematic, cycles 10 to 25 of a start at the tracked code (below the tables) |
| loop.dj_pp_ps | printed | 0.188 | 0.526 | 0.208 | loop bench, schematic, cycles 10 to 25, error averaged by position in the reference cycle (below the tables) |
| loop.code_drift_codes | printed, against 1/16 | -0.062 | 0.250 | -0.062 | loop bench, schematic |
| loop.settling_error_pct | at most 20 % | 9.47 | 7.23 | 16.51 | loop bench, model against schematic |
| loop.power_mw | at most 10 mW at typ | 3.184 | 2.494 | 3.930 | loop bench, schematic |
| duty.error_pct | at most 2 % | 0.596 | 0.490 | 0.732 | duty bench, schematic, worst of eight seeds after trim |
| duty.untrimmed_error_pct | printed | 4.258 | 4.735 | 3.712 | duty bench, schematic, worst of eight seeds at code 0 |
| duty.range_up_pct, duty.range_dn_pct | at least 6 % (outbuf_range) | 8.712, 8.564 | 9.429, 9.320 | 7.991, 7.873 | duty bench, schematic, least of eight seeds |
| duty.die7661_error_pct | at most 2 % (duty_die7661) | 0.010 | 0.274 | 0.046 | duty bench, schematic, one further die after trim |
| logic.failures, logic.cases | 0, at least 5 | 0, 46 | | | logic bench, RTL on the model (nominal plant and the measured plants) |
| logic.reset_unknowns | 0 | 0 | | | Icarus reset test |
| flow.route_violations | 0 | 0 | | | flow bench, routed layout |
| flow.setup_slack_slow_ns, flow.hold_slack_slow_ns | at least 0 ns, 5 % derate | 0.1039, 0.0146 | | | flow bench, routed layout at the slow library |
| flow.setup_slack_fast_ns, flow.hold_slack_fast_ns | at least 0 ns, 5 % derate | 0.5167, 0.0091 | | | flow bench, routed layout at the fast library |
| flow.cells, flow.core_area_um2 | printed | 3,743, 1,201.9 um2 | | | flow bench, routed layout (standard cells without fillers, decaps and taps) |

| tracked code | typ | slow | fast |
|---|---|---|---|
| model bench (logic on the plant in cocotb) | band 8, 189 + 12/16, dly 15 | band 13, 328 + 9/16, dly 16 | band 2, 316 + 1/16, dly 18 |
| loop bench (logic on the same plant, then the loop) | band 8, 189 + 12/16, dly 15 | band 13, 328 + 9/16, dly 16 | band 2, 316 + 1/16, dly 18 |
| start code (both benches) | band 8, 189 + 11/16 | band 13, 328 + 4/16 | band 2, 315 + 9/16 |
| mid-scale count of each measured band | 7: 124.59, 8: 130.71 | 13: 125.13, 14: 131.43 | 2: 125.31, 3: 131.51 |

The start code measures the two bands whose mid-scale frequencies bracket the target, each at
mid-scale, where the band search counts 128 reference cycles, and near the target code. At every
corner the two bands' mid-scale frequencies sit about 3 counts either side of 128, and the logic
keeps the one nearer 128: band 8 at typ, and the lower band, 13 and 2, at slow and fast. Before the ring kept both bands on lines of their own, a model anchored in either
band at slow rested in the other (Design failures, Loop bench between two bands at slow).

The loop settled within 1 ps from cycle 7 at typ, slow and fast. Each run therefore lasted 25
reference cycles, and its lock, spur and deterministic jitter figures are read over cycles 10 to 25
after a start preset at the tracked code, before the fine code comes to rest. Over those cycles the
mean fine code moved -0.062, +0.250 and -0.062 of a code from the tracked start. At slow that is
four times the 1/16 one sigma-delta step allows, and it stays in `signoff/pending`. The one longer
run, 100 cycles at slow (`make long-loop`, a development run on the tree that became dd3de1a, before
the present injection pair and the shared plant), found the mean code at rest, 0.69 of a code above
the start, only from cycle 48 on. It rested at -41.22 dBc, against -43.94 dBc over the 25-cycle run
from the same start in the CI run of dd3de1a (doc/runs.md, The long loop). No run longer than 25
cycles has been made at typ or fast, and the loop's spur and jitter at rest are not measured there.
A spur or jitter budget taken from the table is therefore one of a loop not yet at rest. `dj_pp_ps`
is the peak-to-peak of the edge error averaged by position in the reference cycle. It leaves out the
sigma-delta's dither of the fine code and the code's walk, which `lock_error_ps`, the peak-to-peak
of the same edges unaveraged, keeps.

Both lock points balance near the middle of the trim at every corner, and the worst of four
mismatch seeds keeps 8.46 codes or more to a trim end. The nominal balance sweep holds every dly
code two reference cycles and reads bb0 in the last, because a trim cell just switched in delays
samp_ck by up to 9.6 ps in its first cycle. Each seed's balance is the nominal one moved by its
shift in a smaller deck that replays the nominal run's x0 edge into the latches and into pulsegen's
sampling path, cut from pulsegen's netlist (Phase-domain model, Latch balance over mismatch seeds).
The nominal copy and the four seeded copies run side by side in one smaller deck a lock point,
each with its own reference receiver, sampling path, latches and replayed edge, and a copy whose
bb0 did not flip in its window searches on alone in the next round's deck. The seeds bench makes
its own start code, phase step and nominal balances at both lock points. The smaller deck's own
nominal codes are printed as `balance_replay_rising` and `balance_replay_falling`: 13.50 and 12.52
at typ, 16.50 and 8.51 at slow, 13.50 and 18.49 at fast.

The loop bench starts the whole top level in the locked mode at its tracked code. It first finds
the start code on a ring-only deck that carries the top level's node loads, stepping the codes in
one transient. A phase-step run of the injection path at that code (refrx, pulsegen, the injection
pair, the ring and the latches, no logic) gives the per-pulse correction beta, the injection's
neutral point, the trim step and the latch inputs' switching instants. Side by side after it, dly
is stepped in a settled run to read the latch balance (`balance_dly`), and 14 single pulses in one
transient give the two-sided correction g over a whole ring period. These make the model bench's
own plant, on which the logic's band search, lock and calibration run once in cocotb. The band,
fine code, fraction and trim that tracking settles on start the loop. The logic's override presets
them with the sigma-delta, and the ring's node voltages are preset so that x0 sits 20 ps from the
neutral point at the first pulse. The run lasts the cycles that beta predicts for the phase to
settle within 1 ps, two more as margin, and one whole sigma-delta period (16 cycles) more, and the
bench fails where the phase settled later than that. The lock, spur and deterministic jitter figures
read the last 16 reference cycles. The bench prints the mean fine code over them less the start
code (`code_drift_codes`). The settling comparison runs the same plant from the loop's own start
and measures each trajectory's time constant against its own final value, the mean of its last 16
cycles. Its single pulses are runs of their own, so the model is not fitted to the trajectory it
is compared with.

The lock row's text in the limits speaks of the last 8 reference cycles; the bench reads 16, which
can only raise the figure. Every deck of the loop bench uses a 1 ps maximum step and reltol 1e-3,
because the ring's simulated frequency moves with the step (0.005 % for 0.22 ps) and the start code
must hold on the top level. Against 1e-4, reltol 1e-3 moved the phase by at most 0.04 ps in a
4-cycle comparison at typ.

`make early-start`, `make falling-edge`, `make freq-step`, `make long-loop`, the model bench at
N = 14 and 15 and `make dither` are run outside CI, and their records are in doc/runs.md. None of
them has been run again on the shared plant and the band table.

### Duty cycle

outbuf's first stage sits on resistor rails with binary trim legs. The signed trim code adds legs
to one rail and takes them off the other, from -15 (dn = 15) to +15 (up = 15). After a shared
restoring stage, out and outb come from matched predrivers and drivers into equal fixed 20 fF
loads, the complement's extra inversion taken ahead of them and their crossings aligned by a
cross-coupled pair, so equal averages mean 50 % duty. dutydet compares two-section RC averages of
out and outb in a StrongARM comparator whose inputs swap with chop, and duty_trim settles on the
code nearest midway between the flips of the two chop phases, so the comparator's offset cancels.
A phase that walks to a trim end without a flip sets range_err and takes its flip as half a code
past that end, so the code still settles between code 0 and the balance, and at the end when both
phases run out there.

The duty bench (`make duty`, doc/duty.rst) measures eight seeds with delvtrand at 15 mV rms on
every device of the buffer and the detector: each seed's buffer at every code, driven through the
ring stage's own output resistance from a replay of the ring's x2, its detector's flip in both chop
phases, and then duty_trim in Icarus against those measurements. It prints for each seed the duty
at which the two averages are equal, which lies within 0.47 % of 50 % for every seed and corner
(doc/duty.rst). In the CI run of 424ec46 the worst seed after trim sat 0.596, 0.490 and 0.732 %
from 50 % at typ, slow and fast, against at most 2 %, and 4.258, 4.735 and 3.712 % before trim. The
trim reached at least 7.87 % either way for every seed, and no seed raised range_err.

The bench measures one further die in the same way, die7661, whose untrimmed error and comparator
offset lie the same way, and holds it to a row of its own. It reads 43.18, 42.24 and 44.83 % at
code 0, and at typ and slow its chop-low phase runs out at +15. The code settles at 12, 12 and 10,
0.010, 0.274 and 0.046 % from 50 % (CI run of 424ec46). `make duty-loop` closes the loop on
transistors, the logic in d_cosim, for the bench's worst seed at each corner or for DUTY_SEED. On
the present buffer it has been run for die7661 at typ, where it settled on the bench's code 12 with
range_err, at 50.003 % (doc/duty.rst, Closed duty loop).

### Wire loads

`make wireload` reruns the ring bench, the model bench's injection path and the seeds bench with
every wire load doubled to 0.30 fF, each at the start code that the 0.15 fF run of its corner found
(doc/wireload.rst). Its last whole run, on the tree of 7da0793 (schematic, the bandwidth from the
model on the schematic's beta), met every row where it was measured, and the ring's figures moved by
0.3 % or less; at fast the 0.30 fF injection path stopped in its phase step, 3.5 fine steps off
frequency at the 0.15 fF code, and gave no figures. The sampling path is now sized so that device
and capacitor load outweigh its wire, which cut the fall of the rising balance from 4.7 to 5.9
codes to 2.50 to 2.96 codes, still above the plan's 2. With Cfs then at 8.5 fF (df4c3f1, seeds
bench at both loads) the worst of four seeds keeps 10.96 / 9.16 / 8.46 codes to a trim end at typ /
slow / fast at 0.15 fF and 6.65 / 7.65 / 7.40 at 0.30 fF, and the balance falls by 3.13 to 3.31
codes, which stays on the pending list. An extracted ring running at 0.8 of the schematic would
still cover the whole range at typ and fast but only half of it at slow.

### Spur against the residual

A frequency error rests the edge on one side of the neutral point, where the pair pulls the two
sides unequally. The model bench therefore prints the model's spur with the pulse's own pattern at
residuals of the free-running ring against 16 times the reference, and where it reaches -35 and
-40 dBc on each side (CI run of 424ec46, model fed by schematic runs):

| residual | typ | slow | fast |
|---|---|---|---|
| -0.1 % | -35.69 | -35.75 | -35.64 |
| -0.05 % | -40.93 | -41.24 | -40.90 |
| -0.025 % | -44.56 | -45.45 | -44.66 |
| at the tracked code (spur_dbc) | -45.03 | -46.29 | -44.19 |
| +0.025 % | -43.71 | -44.86 | -43.77 |
| +0.05 % | -40.34 | -40.79 | -40.57 |
| +0.1 % | -35.34 | -35.51 | -35.45 |
| -35 dBc reached at | -0.1088 %, +0.1044 % | -0.1094 %, +0.1064 % | -0.1081 %, +0.1058 % |
| -40 dBc reached at | -0.0573 %, +0.0527 % | -0.0591 %, +0.0559 % | -0.0569 %, +0.0544 % |

![spur against the residual](doc/img/spur_residual.png)

The power figure is every analog block and the interface buffers, averaged over the last 16
reference cycles of the locked loop; the logic runs in Icarus and draws nothing. The ring with its
banks takes 2.75 mW of it (ring bench at 6.4 GHz).

The flow rows come from the logic's layout alone (Logic flow, below). The thinnest figure is the
hold slack at the fast library, 9.1 ps; the flow repairs hold to a 10 ps margin before routing.

![tuning](doc/img/tuning.png) ![lock](doc/img/lock.png)

The plots are written by `make plots COMMIT=...` (tools/plots.py) from the last ring, loop and model
runs at typ, and each names its run by commit, bench and corner. The ones here were drawn by
tools/plots.py from the ring, loop and model runs at typ of the CI run of 424ec46. The lock plot shows the phase error before each pulse and the fine code the logic
drives, which dithers between two codes under the sigma-delta.

## CPU time

CPU figures are those each bench prints (`cpu_s`) in the CI run of 424ec46, where every bench and
corner ran at once on 8 cores, and the faults after them. No run is shared between benches, and
each fault reruns its bench whole.

| bench | CPU at typ | CPU at slow | CPU at fast | what runs |
|---|---|---|---|---|
| ring | 455 s | 444 s | 480 s | 16 bands at both fine ends and every carry of bands 0 and 15, in two transients on 2 workers, at 1 ps steps |
| model | 1,790 s | 1,707 s | 1,805 s | start code with both bands near the target, then on 4 workers the phase step, the rising balance in the full deck (each code held two cycles), 5 ps side steps of five cycles either way, 14 single pulses in one transient, the kicks and .noise; then the logic in cocotb and the ring at the tracked code |
| loop, whole bench | 2,479 s | 2,332 s | 2,519 s | start code, phase step, then the rising balance and the single pulses side by side, the logic in cocotb on the plant, a short free-running top-level run, and the loop run |
| loop, balance and single pulses | 641 s | 610 s | 660 s | the two side by side |
| loop, the loop run alone | 1,357 s | 1,261 s | 1,375 s | whole top level, 25 reference cycles at 1 ps steps |
| seeds | 2,049 s | 2,108 s | 2,543 s | start code, phase step, then on 2 workers the nominal balances at both lock points in the full deck and one smaller deck a lock point and round with the nominal and four seeded copies side by side |
| duty | 902 s | 936 s | 1,003 s | start code, then on 2 workers the x2 record with the buffer input's current, the ring stage's output resistance, two decks of four seeded buffers and one of die7661 over the 31 codes, each on its own node behind that resistance, and 4 x 9 detector searches; then duty_trim in Icarus on each seed and the die |
| logic | 100 s |  |  | 46 cases on the nominal plant and the plants measured at every corner and at N = 14 and 15, and the reset test |
| flow | 1,079 s |  |  | the stock flow on one thread (detailed routing 815 s of it), then the timing at each library and the design figures |
| fault strong_injection (model) | 2,055 s | 2,000 s | 1,713 s | the model bench with the oversized pair |
| fault fine_msb_half (ring) | 403 s | 389 s | 436 s | the ring bench with half the MSB |
| fault dropped_polarity (logic) | 91 s |  |  | the logic bench with the falling-edge inversion dropped |
| fault small_floorplan (flow) | 35 s |  |  | the flow up to global placement, where it stops; the bench prints no CPU when it fails, so this is the sum of the flow's own step logs |

The benches took 24,732 s of CPU and the faults 7,122 s, 31,854 s in all, or 531 CPU-minutes against
the budget of 300 for the whole of CI. The run took 5,015 s, 84 minutes, on 8 cores against the 45
allowed: 3,732 s for the benches, 1,247 s for the four planted faults, and the rest for set-up and
the tests. Both figures stand in `signoff/pending`. Against the CI run of 7a8e8ea (doc/runs.md) every
bench but duty took 18 to 29 % more CPU, the ring bench included, which nothing since has changed, while
the fine_msb_half fault, the ring bench again after the benches had finished, took 1,228 s against
1,234 s then. The same work therefore cost more while the benches shared the cores. The duty bench
also gained die7661's deck and detector searches, about 190 s a corner in single runs of the bench
(840 s at typ against 631 s without it). The run cache is
gone (Design failures, Benches sharing runs through a cache), so the model, loop and seeds benches
each make their own start code, phase step and rising balance, about 650 s of CPU a bench and
corner. In the CI run of dd3de1a, which shared them, the model bench took 1,603 to 2,404 s a
corner. It now runs the 16 single pulses in one transient (about 170 s against 350 s), with no
20 ps early step, 5 ps side steps of five cycles and no separate ring run. The seeds
bench's smaller decks run their copies side by side, and the loop bench runs its balance and
single pulses side by side before the calibration rather than beside the loop run. The loop runs
themselves are as long as before: 25 cycles, the ones beta predicts for the phase to settle within
1 ps, two of margin and a whole sigma-delta period. Where the CPU goes, and what would be left to
cut, is in Design failures, CI past its CPU budget without the run cache.

Every simulation holds one of eight job slots, one for each core (tumiclk.ngspice.job_slot), kept as
lock files under the checkout's build/slots. A phase-step deck took 52 % more CPU with sixteen
copies running on 8 cores than alone, and 22 % more with eight. The ring, model, seeds and duty
benches run their simulations at a lower priority, and each of those simulations waits for a free
slot. The loop bench's one long run is the longest path of the sign-off, so the loop bench's runs
never wait. Each takes a free slot, or else an extra mark, and a waiting run leaves one slot free
for every mark. The runs that head a bench (the start code, the phase step and the rising balance)
never wait either, since every other run of that bench waits for them.

signoff starts its runs in the order of the limits' rows and runs only the benches a row reads, so
the seeds bench has a row of the project's own with no limit, and `.ci/run` and `make signoff` pass
`-j 13`, which starts all the bench runs together. The faults then run side by side, each at every
corner it has: the ring bench for fine_msb_half, the model bench for strong_injection, the logic
bench for dropped_polarity and the flow bench for small_floorplan. The CPU of earlier CI runs, which shared runs through a cache, is kept
in doc/runs.md.

## Blocks

| block | file | what it is |
|---|---|---|
| refrx | spice/refrx.sp | tapered inverter chain, 2 to 12 fins |
| pulsegen | spice/pulsegen.sp | a buffered copy of ref_ck and a gated NAND edge-to-pulse stage for each pulse, whose 19 ps width a chain of 8, 16 and 32-fin inverters with a 21-fin gate load sets, so that the wire load moves it little; the logic's edge polarity (fall) switches a 3.2 fF load onto one copy, so inj_p lags inj_n on a rising x0 edge (4.9 to 10.6 ps) and inj_n lags inj_p on a falling one (6.0 to 10.5 ps); samp_ck path of the same buffers and two stacked stages with a 5-bit trim of 0.7 to 1.35 ps a step |
| injpair | spice/injpair.sp | 72-fin NMOS and 96-fin PMOS, on together, pulling x0 toward mid-rail |
| ringstage | spice/ringstage.sp | stacked 320-fin main inverter and 15 stacked tristate legs of 14 to 28 fins |
| finebank | spice/finebank.sp | 9-bit binary PMOS capacitors, 4 fins a unit, each bit on its own locally driven line |
| finedrv | spice/finedrv.sp | two inverters a fine bit, every bit at the MSB's fanouts, so all nine bits switch within 2 ps |
| strongarm | spice/strongarm.sp | slvt StrongARM latch with a replica-inverter threshold and a NOR SR output |
| presc23 | spice/presc23.sp | TSPC divide-by-2/3 |
| swallow | spice/swallow.sp | static divide-by-7 program counter with the swallow decode, N = 14 + nsel |
| outbuf | spice/outbuf.sp | first stage on 22 kOhm resistor rails with binary trim legs (more than 7.8 % of duty either way at every corner), a shared restoring stage, then matched slvt predrivers and 40/33-fin drivers for out and outb, the complement's extra inversion ahead of them and a cross-coupled pair aligning their crossings, into equal fixed 20 fF loads |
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

The logic launches fall from a flop on the falling ref_ck edge. Both buffered copies of the
reference then sit at vdd, like the keeper of the unused lag load, so a switch thrown dumps no
charge on a low node. While the loop acquires, fall can change at every window crossing.
`make fall-toggle` (bench/fall_toggle.py, outside CI) flips fall two reference cycles before a
pulse near the rising lock point, 45 ps after the falling ref_ck edge as estimated for the bridge
and buffer, beside the same phase-step run with fall held. The pulse's correction moved by
+0.084 ps for a flip from low to high and +0.060 ps from high to low, and the first pulse after the
flip by -0.032 and +0.308 ps (typ, schematic, development run, 1,409 s of CPU).

## Logic

`rtl/` holds tumiclk_ctrl and its parts: freq_count (two 64-cycle windows), band_search, track (sign
integrator decimated by four, four fractional bits and a first-order sigma-delta on the fine LSB
once the edge is held, and the edge polarity fall for pulsegen), align (calibration of the samp_ck
trim over skipped injections, at most 64 skips), watchdog (div_ck domain), duty_trim (flip codes of
both chop phases, settles midway, a phase with no flip bounded half a code past the trim's end and range_err raised), apb_regs and sync2. tumiclk_cosim wraps it for the loop deck and
tumiclk_duty_cosim wraps duty_trim for a duty deck. `make test` runs every testbench in Icarus,
lints both wrappers with Verilator and synthesises tumiclk_ctrl with Yosys.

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
| 2 | CODES | 8:0, 9, 15:12 | fine, fall, band | RW | 0 | codes and edge polarity in use; written only while code_ovr is set |
| 3 | TRIM | 4:0, 11:8, 15:12 | dly, up, dn | RW | 0 | trims in use; written only while code_ovr is set |
| 4 | COUNT | 10:0 | count | RO | 0 | last two-window divider sum |

The loop deck's wrapper carries cen, fine, inj_en, fall, dly and lock, which fill the 32 bits a
d_cosim port can take, so err, lol, the APB port, nsel and the duty trim stay inside it; the deck
ties the divider's nsel pins and the buffer's trim pins through 1 kOhm to the registers' reset
values (divide by 16, trim at mid-scale, chopper off). Compile-time parameters (OVR_EN, OVR_LOCKED,
OVR_HOLD, OVR_BAND, OVR_FINE, OVR_FRAC, OVR_DLY, OVR_FALL) preset the locked state for the transistor
loop, edge polarity included: a preset loads track's fall with the codes, so a loop preset at the
falling lock point pulls its first pulse with the falling edge's lag.

## Logic flow

`make flow` takes tumiclk_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME, platform asap7),
from the RTL read by read_slang in Yosys to a routed layout, with the settings in flow/config.mk
and the constraints in flow/tumiclk_ctrl.sdc. Synthesis maps to the slow library, and placement,
the clock tree and routing repair against the slow and fast libraries together, with a 5 % derate
and 10 ps of hold margin. bench/flow.py then times the routed design with its extracted parasitics,
one library at a time (flow/timing.tcl), and prints the detailed router's violations, the worst
setup and hold slack at each library, the cell count, the core area and the CPU. Recovery and
removal checks count as setup and hold. A step that fails, a missing report or an unread line
fails the bench, and so does a path between two clocks that has no exception of its own in the
SDC, because its slack would mean nothing. The flow runs on one thread below the loop bench's
priority, like the other benches' simulations.

| clock | period | reason |
|---|---|---|
| ref_ck | 2,500 ps | the 400 MHz reference |
| div_ck | 1,000 ps | the band search can visit the top band, which divided by 14 reaches 918 MHz at fast |
| pclk | 5,000 ps | APB at up to 200 MHz |

Each crossing has its own exception in the SDC with its reason:

| path | scheme | exception |
|---|---|---|
| divider count into ref_ck, reference count into div_ck | Gray code through two flops | 1 ns maximum delay, so the bits of one code arrive within a div_ck cycle; no hold check |
| stopped into ref_ck and pclk | two-flop synchronisers | 1 ns maximum delay; no hold check |
| stopped to the lock and lol pins | gates lock and sets lol at once, so a stopped reference shows with no ref_ck edge | false path; whatever reads the pins synchronises them |
| req and ack between pclk and ref_ck | toggles through two-flop synchronisers | one receiving cycle; no hold check |
| control and status hold registers | still from the toggle of req until the receiver loads them | one receiving cycle; no hold check |
| rst_n into the div_ck flops | released on ref_ck; the divider's counters run free and only their differences are read | false path, since a late release costs one count |
| ovr_* pins | static, read in the first cycle after reset | false path |

The latch decisions bb0 to bb2 and the duty decision dec are not exceptions. They change once a
cycle shortly after the rising ref_ck edge and hold until the next, so they carry an input delay of
500 ps (40 ps for hold) against ref_ck. The codes and trims into the analog blocks and the status
pins carry an output delay of 500 ps, and fall, launched on the falling edge, has half a cycle.
The SDC times rst_n against ref_ck and presetn against pclk, so the chip must release each through
a reset synchroniser on that clock.

The flow does not check everything a layout needs. Its `make lvs` fails as installed, so the
layout has no LVS, and KLayout's DRC of the GDS, gate-level simulation, power and IR drop are not
run. The logic is placed alone, not beside the analog blocks, and the 500 ps budgets at its analog
pins are constraints of ours, not figures measured on the blocks.

## Model

tumiclk/model.py steps the ring once a reference cycle (doc/model.rst). Every parameter comes from
transistor runs at the same corner, inside the bench that uses it. The model bench (`make model`,
`python3 bench/loop.py model`) finds the start code, which measures the two bands that overlap the
target at mid-scale and near the target code. On four workers it then runs the phase step for
beta, the neutral point and the trim line, 5 ps phase steps either way for the bandwidth, the latch
balance at the rising lock point, 14 single pulses in one transient for the injection's correction
over a whole ring period, and the latch inputs' switching instants. It runs the logic's start-up,
band search, lock and calibration on that plant in cocotb, tracking from code 256 at 8 start
phases, and the transistor ring at the code the calibration settles on. The same bench measures
the ring's impulse sensitivity with 24 charge kicks in one transient and the noise into each ring
node with .noise at 16 bias points of the cycle (four decks of four points), and prints the random
jitter. With the pulse's own pattern it prints the model's spur at the tracked code and against
the residual (Spur against the residual, above). TUMICLK_N=14 or 15 runs the whole bench at 5.6 or
6.0 GHz. The plan had the noise in a bench of its own, but signoff names every figure after the
bench that prints it, and the limits read the jitter as model.rj_ps, so it runs in the model bench.

Random jitter is an estimate from simulated sensitivities and device noise, never from a
noiseless transient. The loop bench builds the same plant from its own runs at the same start code
(tumiclk.model_bench.measured_plant), starts its loop where the logic's calibration on it rests,
and compares the model's settling after the 20 ps start with the transistors' own.

![phase noise](doc/img/phase_noise.png)

## Logic bench

`make logic` closes the logic's loops around the model's plant (bench/logic.py, cocotb with Icarus,
no corners). tumiclk_ctrl runs unchanged: the plant gives it ref_ck, the divider's edges and the
latch bits, and takes back the codes, the injection enable and the trim every reference cycle. The
bench also runs the Icarus reset test and counts every output bit that is ever unknown after reset.

Every case runs on the nominal plant, the typical corner typed in from the ring and loop benches of
the CI run of fa1344b (schematic), with a sine-shaped injection of slope 0.322 and latches of equal
stage delays. The cases that depend on the injection curve and the latch instants run again on the
plants the model bench measured at typ, slow and fast (the measured ring, the single-pulse table,
the latch switching instants, t_off0 and the trim step), and the N = 14 and 15 cases on the plants
it measured at typ at those ratios. They are kept as tests/cases/plant_typ.json, plant_slow.json,
plant_fast.json, plant_typ_n14.json and plant_typ_n15.json, written by tests/cases/write_plant.py,
which notes the run each came from. The ones here come from development runs of the model bench
(doc/runs.md, Which tree these runs used). After a new model run we regenerate a plant with

```
build/venv/bin/python3 tests/cases/write_plant.py build/signoff/tumiclk.sim.model/spec/model/typ
```

(for N = 14, `make model NSEL=0` and then the script on build/model-n14). A plant used at another
ratio is stretched with the ring period after its latch instants and t_off0 are wrapped within half
a period of x0's crossing, and stretched from the N = 16 plant the balances agree with the measured
ones within 0.8 of a code.

Calibration is judged against the plant's balance, the dly code (with a fraction) at which the x0
latch reading flips with the x0 edge where the pull of the single-pulse table crosses zero, at the
lock point the loop ended on (rising or falling). It is 27.15 on the nominal plant. A calibration
passes within one code of it. Calibration starts once tracking holds the edge (two good sums with
every sample in one edge window), not at lock, and from then on the code moves in sixteenths.
Before the edge is held, every second strayed sum in a row (a good sum whose samples left the
window while the code moved less than 8 codes) steps dly 5 codes late, toward the side where the
pair pulls hard, up to 31 and then back down and up again 5 codes a step. 64 sums without a held edge end calibration with cal_end set, so
every start ends in lock with a calibrated trim or with cal_end in STATUS within 4,162 reference
cycles of the injection coming on, plus at most 64 skips (about 4,800 cycles) once the edge is held.

The CI run of 424ec46 ran 46 cases with no failure and no listed miss:

| case | nominal plant | typ plant | slow plant | fast plant |
|---|---|---|---|---|
| start-up from reset | lock at cycle 1653, band 8, calibrated at 3604 to dly 27 (balance 27.15 at the rising edge), cal_end 0, residual 0.0008%, duty trim 3 | lock at cycle 1577, band 8, calibrated at 2778 to dly 16 (balance 15.74 at the falling edge), cal_end 0, residual 0.0007%, duty trim 3 | lock at cycle 2477, band 14, calibrated at 3678 to dly 17 (balance 16.58 at the rising edge), cal_end 0, residual 0.0114%, duty trim 3 | lock at cycle 875, band 2, calibrated at 2526 to dly 9 (balance 9.23 at the rising edge), cal_end 0, residual -0.0017%, duty trim 3 |
| two bands tied at 125 and 131 counts (bands 13 and 14, ratio 131/125) | bands 13 and 14 read 125 and 131, search kept band 14, lock at cycle 2437, calibrated at 4388 to dly 27 (balance 27.15 at the rising edge) in band 14, cal_end 0, residual -0.0002% |  |  |  |
| reference below band 0 (250 MHz) | 250 MHz (below band 0): err 1 at cycle 140, band 0, injection never on |  |  |  |
| reference above band 15 (650 MHz) | 650 MHz (above band 15): err 1 at cycle 2210, band 15, injection never on |  |  |  |
| half-harmonic start (16.5 times the reference) | started at code 279 (16.5 x ref), sums 132, 131, 131, 131, lock at cycle 579, code 183, residual -0.0774%, count 128 | started at code 290 (16.5 x ref), sums 131, 132, 132, 131, lock at cycle 581, code 192, residual 0.0420%, count 128 | started at code 427 (16.5 x ref), sums 131, 132, 132, 131, lock at cycle 581, code 332, residual -0.0187%, count 128 | started at code 402 (16.5 x ref), sums 132, 131, 131, 131, lock at cycle 549, code 319, residual -0.0017%, count 128 |
| falling-edge start | lock at cycle 195, over the last 1280 cycles within 0.044 of a period from the falling x0 edge, code 183..184 | lock at cycle 195, over the last 1280 cycles within 0.008 of a period from the falling x0 edge, code 193..194 | lock at cycle 195, over the last 1280 cycles within 0.012 of a period from the falling x0 edge, code 332..333 | lock at cycle 195, over the last 1280 cycles within 0.003 of a period from the falling x0 edge, code 319..320 |
| one-count misreads in lock | divider edge 2403.9 ps after the reference edge, moved onto the next one: 15 of 36 sums read 127 or 129, lock held, code 180..181 | divider edge 2433.3 ps after the reference edge, moved onto the next one: 18 of 36 sums read 127 or 129, lock held, code 192..194 | divider edge 2457.7 ps after the reference edge, moved onto the next one: 12 of 36 sums read 127 or 129, lock held, code 331..332 | divider edge 2414.0 ps after the reference edge, moved onto the next one: 20 of 36 sums read 127 or 129, lock held, code 318..320 |
| reference stopped for 200 cycles | reference stopped for 200 cycles: lock dropped with lol, search again at cycle 2702, lock again 1663 cycles after the return | reference stopped for 200 cycles: lock dropped with lol, search again at cycle 2702, lock again 1576 cycles after the return | reference stopped for 200 cycles: lock dropped with lol, search again at cycle 2702, lock again 2489 cycles after the return | reference stopped for 200 cycles: lock dropped with lol, search again at cycle 2702, lock again 931 cycles after the return |
| calibration from dly 0 | from dly 0: lock at cycle 2778, calibration done at 4936, dly 27 against the falling edge's balance at 27.15, at_end 0, code 180..181 over the last 1000 cycles | from dly 0: lock at cycle 1763, calibration done at 3564, dly 14 against the rising edge's balance at 13.52, at_end 0, code 192..194 over the last 1000 cycles | from dly 0: lock at cycle 2751, calibration done at 4402, dly 17 against the rising edge's balance at 16.58, at_end 0, code 171..173 over the last 1000 cycles | from dly 0: lock at cycle 1077, calibration done at 2578, dly 9 against the rising edge's balance at 9.23, at_end 0, code 318..320 over the last 1000 cycles |
| calibration from dly 31 | from dly 31: lock at cycle 1679, calibration done at 3180, dly 27 against the rising edge's balance at 27.15, at_end 0, code 180..181 over the last 1000 cycles | from dly 31: lock at cycle 1747, calibration done at 3848, dly 14 against the rising edge's balance at 13.52, at_end 0, code 192..194 over the last 1000 cycles | from dly 31: lock at cycle 2663, calibration done at 4539, dly 17 against the rising edge's balance at 16.58, at_end 0, code 171..173 over the last 1000 cycles | from dly 31: lock at cycle 893, calibration done at 3669, dly 9 against the rising edge's balance at 9.23, at_end 0, code 318..320 over the last 1000 cycles |
| calibration that can't succeed | balance at dly 34.3 (falling edge 34.3): done 1 at cycle 2874, at_end 1, dly 31, lock 1 | balance at dly 34.3 (falling edge 36.5): done 1 at cycle 2320, at_end 1, dly 31, lock 1 | balance at dly 34.3 (falling edge 34.8): done 1 at cycle 3184, at_end 1, dly 31, lock 1 | balance at dly 34.3 (falling edge 41.3): done 1 at cycle 1363, at_end 1, dly 31, lock 1 |
| duty trim, comparator offset 2.6 codes | duty error -4.3 codes, comparator offset 2.6 codes: settled at code 4, -0.30 codes off |  |  |  |
| N = 14 through CTRL | N 14: lock at cycle 1068, band 5, residual 0.0008%, dly 27 (balance 27.15 at the falling edge) | N 14: lock at cycle 1042, band 5, residual -0.0029%, dly 16 (balance 15.37 at the falling edge) |  |  |
| N = 15 through CTRL | N 15: lock at cycle 1318, band 6, residual 0.0002%, dly 27 (balance 27.15 at the rising edge) | N 15: lock at cycle 1336, band 6, residual -0.0122%, dly 13 (balance 13.16 at the rising edge) |  |  |
| start-up with the balance 6 codes early |  | lock at cycle 1613, band 8, calibrated at 3414 to dly 8 (balance 7.52 at the rising edge), cal_end 0, residual 0.0056%, duty trim 3 | lock at cycle 2525, band 14, calibrated at 4101 to dly 11 (balance 10.58 at the rising edge), cal_end 0, residual 0.0015%, duty trim 3 | lock at cycle 859, band 2, calibrated at 2435 to dly 11 (balance 10.18 at the falling edge), cal_end 0, residual 0.0067%, duty trim 3 |
| start-up with the balance 6 codes late |  | lock at cycle 1561, band 8, calibrated at 2987 to dly 20 (balance 19.52 at the rising edge), cal_end 0, residual 0.0095%, duty trim 3 | lock at cycle 2461, band 14, calibrated at 4112 to dly 23 (balance 22.58 at the rising edge), cal_end 0, residual 0.0114%, duty trim 3 | lock at cycle 875, band 2, calibrated at 2076 to dly 15 (balance 15.23 at the rising edge), cal_end 0, residual -0.0011%, duty trim 3 |

The divide cases' typ column ran on the plants measured at N = 14 and 15, and "at the falling edge"
marks a loop that ended on the falling lock point, judged against that point's balance. On the
committed logic before these changes, the typ plant's calibrations from dly 0 and the one that can't
succeed never finished (Design failures, Acquisition with samp_ck early of the balance never
ending).

## Not built yet

The ripple sweep and the crossings are not built. Each stands in `signoff/pending`.

## Documents

- doc/design_review.rst: the review findings, their fixes and what covers each.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/dither.rst: the slow-corner loop dithering across the 255 to 256 carry.
- doc/duty.rst: the duty-cycle corrector, its bench over mismatch seeds and the closed duty loop.
- doc/wireload.rst: the ring and the injection path with every wire load doubled.
- doc/model.rst: the phase-domain model and where each parameter comes from.
- doc/runs.md: loop and model runs made outside CI, with the tree each ran on.
- signoff/pending: what is not met or not built.

Four planted faults (tests/faults) are patches that signoff applies to a copy of the project,
each rerunning the row it must break at every corner it has:

| fault | what the patch does | caught by | figures in the CI run of 424ec46 |
|---|---|---|---|
| fine_msb_half | halves the fine bank's MSB | ring.fine_step_pct | fine step 4.21, 4.11 and 4.62 % at typ, slow and fast |
| strong_injection | oversizes the injection pair (156-fin NMOS and 312-fin PMOS for 72 and 96) | model.bandwidth_mhz | bandwidth 72.98, 85.60 and 60.47 MHz at typ, slow and fast |
| dropped_polarity | track no longer inverts the x0 decision on a falling edge | logic.failures | 18 failed cases of 46 on the nominal plant and the measured plants |
| small_floorplan | sizes the logic's core for 90 % utilization instead of 40 % | not caught; meant for flow.route_violations | the flow stops in global placement (FLW-0024, placement density above 1.0), so the bench prints no figure, and signoff counts a bench that stops as no catch |

The floorplan fault stays on the pending list. On ASAP7 the stock flow refuses a core in placement
well before its router runs short of tracks: cores at 65 to 83 % utilization, and strip cores
down to an aspect ratio of 0.02, all routed with no violation (Design failures, Floorplan fault
that never reaches routing).

Under the strong injection the single pulses cannot slip through the ring period, so the model
bench there prints the bandwidth and the random jitter and leaves out the figures that need the
plant (Design failures, Strong injection locking the single pulses' sweep).

The strong_injection patch oversizes both devices rather than letting the pair pull x0 to a rail.
A one-sided slip that pulls x0 toward a rail moved the injection's neutral point past the end of
the samp_ck trim, where the phase-step run stops before it gives beta, so no bandwidth was printed
and signoff does not count a stopped bench as a catch.
