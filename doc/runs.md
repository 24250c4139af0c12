# Runs outside CI

These are the loop and model runs that the make targets make outside CI, kept with the commit and
bench that made them. They are schematic runs unless a row says otherwise. Every run here predates
the loop bench's shared plant and band table and the single pulses in one transient, and none was
repeated on them, so each describes the tree it names. The loop bench then took its start code from
the logic's calibration on a model of its own, with g linear at the measured beta and ideal
latches, and read the settling comparison's g from 16 single pulses beside the loop run.

## Loop started 20 ps early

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

## Loop started at the falling lock point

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
alone (8e73f83). The falling point still settles about half as fast as the rising one (2.147 cycles
at typ). Two causes are likely, and no run has told them apart: the logic sets fall only after a
sample has landed in the falling window, so the first pulses after the start still lag inj_p, and
the pair pulls a late falling edge less hard than a late rising one (a peak of 6.1 ps against 7.7 ps
at typ, injection development bench, gain, development run of the same pulse path). The bench's
model does not follow this run: at typ its phase still moves over the last cycles, so it has no
final value and the bench failed, and at slow and fast its time constant is 54 % and 79 % longer
than the loop's. That stands in `signoff/pending`.

With fall launched on the falling ref_ck edge and the balance read at a held code, `make
falling-edge` was run again at typ in a development run (schematic, Which tree these runs used, below). The
phase settled within 1 ps from cycle 10 of 25, with a lock error of 1.582 ps, a spur of -51.14 dBc,
0.368 ps of deterministic jitter, a code drift of 0.125 and a time constant of 4.272 cycles. The
bench's model again had no final value at typ, so the bench failed as before. Slow and fast were not
rerun.

With the edge polarity in the pin preset and the model's plant wrapped about the lock point it
starts at (Design failures, Loop preset at the falling lock point pulling with the rising edge's
lag), `make falling-edge` passes at every corner: typ on e950b08, slow and fast on b26be1f, whose
logic and model equal e950b08's (development runs, schematic):

| start at the falling point, 20 ps late | typ | slow | fast |
|---|---|---|---|
| settled from cycle (of 25) | 8 | 8 | 8 |
| lock_error_ps | 0.868 | 0.910 | 1.311 |
| spur_dbc | -58.27 | -59.81 | -50.84 |
| dj_pp_ps | 0.201 | 0.149 | 0.382 |
| code_drift_codes | 0.000 | -0.062 | 0.062 |
| settling time constant, loop and model (cycles) | 2.761, 3.174 | 2.585, 3.044 | 3.003, 3.275 |
| settling_error_pct (at most 20) | 14.95 | 17.76 | 9.06 |
| CPU of the bench (s) | 1,772 | 1,672 | 1,839 |

## Loop started off its tracked code

`make freq-step` (bench/freq_step.py) checks two points of the model's spur against the residual
(README, Spur against the residual) on transistors. It
starts the loop at typ at the code 0.08 % above and 0.08 % below the one the logic tracks to, with
the logic preset there and held by the sigma-delta, 20 ps from the neutral point, and runs the
bench's own model from the same start (schematic, development run, 4,197 s of CPU):

| started off the tracked code | 0.08 % fast (196 + 0/16) | 0.08 % slow (190 + 14/16) |
|---|---|---|
| residual of the ring at that code, measured | +0.0854 % | -0.0722 % |
| rest phase over the last 16 cycles, loop and model | -6.40, -7.63 ps | +4.23, +3.82 ps |
| rest phase of the linear model (eps T / beta) | -5.79 ps | +4.76 ps |
| spur, loop and model | -37.02, -34.83 dBc | -39.89, -39.67 dBc |
| mean code's drift over the last 16 cycles, loop and model | -0.125, +0.625 | +0.250, +0.375 |
| lock error | 2.992 ps | 2.506 ps |
| settling time constant, loop and model | 2.145, 2.351 cycles (9.6 %) | 2.466, 2.599 cycles (5.4 %) |

The loop rests on the side the frequency error pushes it to, and its spur follows the model's
curve within 2.2 dB. The model's spur is taken at the code its logic held over the last cycles,
which moved 0.625 of a code further from the tracked code on the fast side, so it reads 2.2 dB
worse than the loop there. A ring 0.085 % fast is 2 dB inside the -35 dBc row on transistors.

## Other division ratios

`make model NSEL=0` and `NSEL=1` run the model bench at N = 14 (5.6 GHz) and N = 15 (6.0 GHz) at
typ. The runs below at N = 14 and 15 are development runs (schematic), and the N = 16 column comes
from the CI run of dd3de1a:

| at typ | 5.6 GHz (N = 14) | 6.0 GHz (N = 15) | 6.4 GHz (N = 16) |
|---|---|---|---|
| start band and fine code | 5, 233 | 6, 291 | 8, 193 |
| balance_rising | 13.62 | 13.63 | 13.64 |
| beta_small, beta_late, beta_early | 0.394, 0.407, 0.257 | 0.415, 0.403, 0.269 | 0.383, 0.381, 0.225 |
| bandwidth_mhz | 32.55 | 35.02 | 31.35 |
| capture_early_ps, capture_late_ps | 40.67, 51.85 | 38.02, 48.43 | 35.79, 45.57 |
| pull_early_ps, pull_late_ps | 3.440, 8.806 | 3.330, 8.342 | 3.169, 7.613 |
| residual_pct | 0.0071 | 0.0137 | 0.0047 |
| spur_dbc (model) | -43.12 | -43.59 | -45.57 |

At the lower ratios beta and the capture range grow a little, and the rising balance moves by
less than 0.05 of a code.

## The long loop

`make long-loop` runs the loop bench's rising start at slow for 100 reference cycles
(LOOP_CYCLES=100) as a bench of its own with a longer time-out, outside CI. In a development run
(schematic, 5,612 s of CPU, 5,156 s of it the loop run) the phase settled within 1 ps from cycle 21.
The mean fine code over each 16 cycles was 332.19, 332.44, 332.75 and then 332.81 over cycles 48 to
63, 64 to 79 and 80 to 95, so the code rests 0.69 of a code above the tracked start of 332 + 2/16,
with the phase resting 1.5 to 1.7 ps early of the neutral point. Over the last 16 cycles the lock
error was 2.160 ps and the spur -41.22 dBc (harmonic 1), against 1.828 ps and -43.94 dBc over the
25-cycle loop bench run from the same start in the CI run of dd3de1a. The start code that the
bench's model tracks to is therefore 0.69 of a code low at slow, ten times the 1/16 that the loop
bench's 16-cycle drift is held to, and this stands in `signoff/pending`.

`make dither` runs the loop at slow with the sigma-delta dithering across the 255 to 256 carry,
beside the same run with the code held at 255 and at 256 (doc/dither.rst, schematic). The nine
fine bits switch together, but every carry still pushes the edge early in both directions (0.80 ps
stepping up, 0.95 ps stepping down), because the running ring pulls the bank lines out of step
while they swing. The dithered run locked to 3.01 ps with a -51.0 dBc spur, against 0.23 and
1.36 ps held. The kick stands in `signoff/pending`.

## Which tree these runs used

Every run on this page that names dd3de1a or an earlier commit predates
the 72/96-fin injection pair, the pulse width chain and the output buffer of c3e6c47, and none was
repeated on them. The runs that name no CI run are development runs of `make falling-edge`, `make freq-step`,
`make long-loop`, `make fall-toggle` and the model bench at every corner and at N = 14 and 15. They
ran on the working tree that became dd3de1a, before its last changes: the final form of the logic's
acquisition watch, the band search dropping a window that meets its own restart, and a single
pulse's source moved a period later where fewer than 3.2 periods of edges came before the pulse.
The loop runs start the logic through the override with the edge already held, which none of these
logic changes touch. Their single pulses, which feed only the settling comparison, and those of the
model runs at 6.4 and 6.0 GHz may sit a period earlier than in the final tree. The N = 14 model run
was made after the last change.

## CPU of the CI run of 7a8e8ea

The CI run of 7a8e8ea, the first with the logic flow and its fault, took 4,086 s and 26,192 s of CPU
(benches 19,852 s in 2,971 s, faults 6,341 s in 1,080 s) on an otherwise idle machine. The flow
bench waited for a job slot and ran beside the loop runs, which took 18 to 21 % more CPU than in the
CI run of df4c3f1. CPU figures are those each bench printed (`cpu_s`):

| bench | CPU at typ | CPU at slow | CPU at fast | what runs |
|---|---|---|---|---|
| ring | 365 s | 352 s | 379 s | 16 bands at both fine ends and every carry of bands 0 and 15, in two transients on 2 workers, at 1 ps steps |
| model | 1,451 s | 1,409 s | 1,467 s | start code with both bands near the target, then on 4 workers the phase step, the rising balance in the full deck (each code held two cycles), 5 ps side steps of five cycles either way, 14 single pulses in one transient, the kicks and .noise; then the logic in cocotb and the ring at the tracked code |
| loop, whole bench | 2,040 s | 1,953 s | 2,111 s | start code, phase step, then the rising balance and the single pulses side by side, the logic in cocotb on the plant, a short free-running top-level run, and the loop run |
| loop, balance and single pulses | 507 s | 498 s | 519 s | the two side by side |
| loop, the loop run alone | 1,151 s | 1,090 s | 1,200 s | whole top level, 25 reference cycles at 1 ps steps |
| seeds | 1,587 s | 1,740 s | 2,053 s | start code, phase step, then on 2 workers the nominal balances at both lock points in the full deck and one smaller deck a lock point and round with the nominal and four seeded copies side by side |
| duty | 653 s | 654 s | 676 s | start code, then on 2 workers the x2 record with the buffer input's current, the ring stage's output resistance, two decks of four seeded buffers over the 31 codes, each on its own node behind that resistance, and 4 x 8 detector searches; then duty_trim in Icarus on each seed |
| logic | 85 s |  |  | 46 cases on the nominal plant and the plants measured at every corner and at N = 14 and 15, and the reset test |
| flow | 876 s |  |  | the stock flow on one thread (detailed routing 643 s of it), then the timing at each library and the design figures |
| fault strong_injection (model) | 1,769 s | 1,702 s | 1,484 s | the model bench with the oversized pair |
| fault fine_msb_half (ring) | 403 s | 389 s | 442 s | the ring bench with half the MSB |
| fault dropped_polarity (logic) | 108 s |  |  | the logic bench with the falling-edge inversion dropped |
| fault small_floorplan (flow) | 44 s |  |  | the flow up to global placement, where it stops; the bench prints no CPU when it fails, so this is the sum of the flow's own step logs |

## CPU of the CI run of df4c3f1

The CI run of df4c3f1, before the flow was built, took 4,439 s and 23,407 s of CPU (benches 17,441
s in 3,367 s, faults 5,966 s in 1,035 s). For its first 40 minutes the seeds bench at 0.30 fF of the
wire-load study ran beside it at three corners (5,489 s of CPU), so both figures are higher than an
idle machine gives. CPU figures are those each bench printed (`cpu_s`):

| bench | CPU at typ | CPU at slow | CPU at fast | what runs |
|---|---|---|---|---|
| ring | 359 s | 344 s | 377 s | 16 bands at both fine ends and every carry of bands 0 and 15, in two transients on 2 workers, at 1 ps steps |
| model | 1,405 s | 1,336 s | 1,416 s | start code with both bands near the target, then on 4 workers the phase step, the rising balance in the full deck (each code held two cycles), 5 ps side steps of five cycles either way, 14 single pulses in one transient, the kicks and .noise; then the logic in cocotb and the ring at the tracked code |
| loop, whole bench | 1,863 s | 1,795 s | 1,945 s | start code, phase step, then the rising balance and the single pulses side by side, the logic in cocotb on the plant, a short free-running top-level run, and the loop run |
| loop, balance and single pulses | 506 s | 481 s | 524 s | the two side by side |
| loop, the loop run alone | 949 s | 925 s | 1,005 s | whole top level, 25 reference cycles at 1 ps steps |
| seeds | 1,473 s | 1,482 s | 1,766 s | start code, phase step, then on 2 workers the nominal balances at both lock points in the full deck and one smaller deck a lock point and round with the nominal and four seeded copies side by side |
| duty | 605 s | 590 s | 596 s | start code, then on 2 workers the x2 record with the buffer input's current, the ring stage's output resistance, two decks of four seeded buffers over the 31 codes, each on its own node behind that resistance, and 4 x 8 detector searches; then duty_trim in Icarus on each seed |
| logic | 89 s |  |  | 46 cases on the nominal plant and the plants measured at every corner and at N = 14 and 15, and the reset test |
| fault strong_injection (model) | 1,710 s | 1,680 s | 1,411 s | the model bench with the oversized pair |
| fault fine_msb_half (ring) | 359 s | 343 s | 379 s | the ring bench with half the MSB |
| fault dropped_polarity (logic) | 84 s |  |  | the logic bench with the falling-edge inversion dropped |

## CPU of the CI run of e447a3f

The CI run of e447a3f, with no run cache and the sampling path and output buffer before the present
ones, took 3,192 s and 20,840 s of CPU (benches 15,865 s in 2,270 s, faults 4,975 s in 892 s) on an
otherwise idle machine. CPU figures are those each bench printed (`cpu_s`):

| bench | CPU at typ | CPU at slow | CPU at fast | what runs |
|---|---|---|---|---|
| ring | 322 s | 312 s | 340 s | 16 bands at both fine ends and every carry of bands 0 and 15, in two transients on 2 workers, at 1 ps steps |
| model | 1,239 s | 1,220 s | 1,274 s | start code with both bands near the target, then on 4 workers the phase step, the rising balance in the full deck (each code held two cycles), 5 ps side steps of five cycles either way, 14 single pulses in one transient, the kicks and .noise; then the logic in cocotb and the ring at the tracked code |
| loop, whole bench | 1,638 s | 1,565 s | 1,689 s | start code, phase step, then the rising balance and the single pulses side by side, the logic in cocotb on the plant, a short free-running top-level run, and the loop run |
| loop, balance and single pulses | 440 s | 418 s | 446 s | the two side by side |
| loop, the loop run alone | 851 s | 809 s | 889 s | whole top level, 25 reference cycles at 1 ps steps |
| seeds | 1,338 s | 1,314 s | 1,694 s | start code, phase step, then on 2 workers the nominal balances at both lock points in the full deck and one smaller deck a lock point and round with the nominal and four seeded copies side by side |
| duty | 608 s | 600 s | 632 s | start code, then on 2 workers the x2 record, two decks of four seeded buffers over the 31 codes, and 4 x 8 detector searches; then duty_trim in Icarus on each seed |
| logic | 79 s |  |  | 46 cases on the nominal plant and the plants measured at every corner and at N = 14 and 15, and the reset test |
| fault strong_injection (model) | 1,199 s | 1,449 s | 1,234 s | the model bench with the oversized pair |
| fault fine_msb_half (ring) | 334 s | 324 s | 351 s | the ring bench with half the MSB |
| fault dropped_polarity (logic) | 84 s |  |  | the logic bench with the falling-edge inversion dropped |

## CPU of earlier CI runs

These CI runs shared the start code, the phase step and the rising balance between the model, loop
and seeds benches through a run cache, which has since been deleted, so a bench's CPU there is not
the cost of the runs it read. CPU figures are those each bench printed (`cpu_s`) in the CI run of
dd3de1a, where every bench and corner ran at once on 8 cores, and the faults after them.

| bench | CPU at typ | CPU at slow | CPU at fast | what runs |
|---|---|---|---|---|
| ring | 409 s | 412 s | 445 s | 16 bands at both fine ends and every carry of bands 0 and 15, in two transients on 2 workers, at 1 ps steps |
| model | 1,646 s | 1,603 s | 2,404 s | start code, then on 4 workers the phase-step run, the rising nominal balance in the full deck (each code held two cycles), three more phase steps, 16 single pulses, the kicks and .noise, and the ring around the target; then the logic in cocotb and the residual (up to 42 s) |
| loop, whole bench | 2,044 s | 2,365 s | 1,834 s | start code, phase-step run with the rising balance, the model's calibration in cocotb, a short free-running top-level run, then the loop run beside 16 single pulses on 2 workers |
| loop, the loop run alone | 1,357 s | 1,334 s | 1,419 s | whole top level, 25 reference cycles at 1 ps steps |
| loop, the single pulses | 366 s | 342 s | 370 s | 16 runs of 1.9 ns |
| seeds | 1,709 s | 1,310 s | 1,734 s | start code, phase step and rising balance (from the run cache where another bench ran them first), then on 2 workers the falling nominal balance in the full deck and the smaller deck's ten runs, nominal and four seeds at both lock points |
| logic | 86 s | | | 45 cases on the nominal plant and the plants measured at every corner and at N = 14 and 15, and the reset test |
| duty (CI run of c3e6c47) | 707 s | 698 s | 786 s | start code, then on 2 workers the x2 record, two decks of four seeded buffers over the 31 codes (twelve periods a code), and 4 x 8 detector searches of 8 rounds; then duty_trim in Icarus on each seed |
| fault strong_injection (model) | 2,483 s | 2,385 s | 2,469 s | the model bench with the oversized pair |
| fault fine_msb_half (ring) | 390 s | 371 s | 406 s | the ring bench with half the MSB |
| fault dropped_polarity (logic) | 83 s | | | the logic bench with the falling-edge inversion dropped |

The benches took 18,001 s of CPU and the faults 8,587 s, 26,587 s in all, or 443 CPU-minutes against
the budget of 300 for the whole of CI, before the duty bench and the flow. The CI run of dd3de1a
took 3,946 s, 66 minutes, on 8 cores against the 45 allowed: 2,657 s for the benches, 1,259 s for
the three planted faults, and the rest for set-up and the tests. The seeds bench at fast ended the
bench phase 6 minutes after the last loop bench, where the falling nominal balance swept a second
window of the full deck before the smaller deck's falling runs, and the planted strong injection's
model benches set the faults' time. Both figures stand in `signoff/pending`. 36 runs came from the
run cache, 30 in the benches and 6 in the faults. Two earlier CI runs of the same code, made before
it was gathered into dd3de1a, gave every figure but CPU and time equal: one took 3,578 s and
24,721 s of CPU, with the loop runs alone at 1,063 to 1,185 s, and the other, after the run cache's
last change, took 4,029 s and 28,576 s. The loop decks are the same in all three runs, so the
machine's load alone moved the CPU by about a fifth, and the runs compare only roughly. The CI run
of f0b4e6b, before the seeds had a bench of their own, took 28,431 s of CPU and 3,787 s.
The CI run of dfb1496, which changes only the testbenches and moves the loop bench's band
check and code printing into shared helpers, ended SIGNOFF OPEN with every row and fault figure
equal to the run of dd3de1a, in 3,903 s (2,803 s for the benches, 1,060 s for the faults) and
26,595 s of CPU (18,644 s for the benches, 7,951 s for the faults).

The CI run of 3a7e0f2, with the duty bench added, was stopped in its faults. Its benches took
2,262 s: ring 382 / 363 / 400 s of CPU at typ / slow / fast, model 1,685 / 2,039 / 1,899 s, loop
1,994 s at typ and 2,263 s at fast (the loop runs alone 1,302 and 1,387 s), seeds 1,541 / 1,200 /
1,567 s and logic 91 s. The loop bench at slow stopped after its phase step (Design failures, Loop bench between two bands at slow), and the
duty bench reached its 30-minute time-out at every corner, its runs yielding to the loop benches'.
In the CI run of c3e6c47, which gives the duty bench 90 minutes, it ended at every corner, with
707, 698 and 786 s of CPU at typ, slow and fast, while its slow loop bench stopped between two bands
as before.

The CI run of 9470c26, the first with no run cache, made the same simulations as the CI run of
e447a3f that the README cites, and gave every row figure equal. It took 3,287 s and 21,600 s of CPU: 16,496 s in the
benches and 5,104 s in the faults. The CI run of 9ba3a7b, between them, took 3,347 s. The CI run
of 878ec28, after e447a3f and with the same simulations, took 3,388 s and 22,852 s of CPU (17,368 s
in the benches, 5,484 s in the faults), with every row and fault figure equal, so the machine's load
moved the CPU of identical decks by about a tenth between the two.

| bench | CPU at typ | CPU at slow | CPU at fast | what runs |
|---|---|---|---|---|
| ring | 336 s | 323 s | 352 s | 16 bands at both fine ends and every carry of bands 0 and 15, in two transients on 2 workers, at 1 ps steps |
| model | 1,305 s | 1,229 s | 1,313 s | start code with both bands near the target, then on 4 workers the phase step, the rising balance in the full deck (each code held two cycles), 5 ps side steps of five cycles either way, 14 single pulses in one transient, the kicks and .noise; then the logic in cocotb and the ring at the tracked code |
| loop, whole bench | 1,730 s | 1,632 s | 1,795 s | start code, phase step, then the rising balance and the single pulses side by side, the logic in cocotb on the plant, a short free-running top-level run, and the loop run |
| loop, balance and single pulses | 448 s | 431 s | 459 s | the two side by side |
| loop, the loop run alone | 925 s | 856 s | 963 s | whole top level, 25 reference cycles at 1 ps steps |
| seeds | 1,382 s | 1,399 s | 1,739 s | start code, phase step, then on 2 workers the nominal balances at both lock points in the full deck and one smaller deck a lock point and round with the nominal and four seeded copies side by side |
| duty | 618 s | 615 s | 647 s | start code, then on 2 workers the x2 record, two decks of four seeded buffers over the 31 codes, and 4 x 8 detector searches; then duty_trim in Icarus on each seed |
| logic | 81 s |  |  | 46 cases on the nominal plant and the plants measured at every corner and at N = 14 and 15, and the reset test |
| fault strong_injection (model) | 1,229 s | 1,500 s | 1,266 s | the model bench with the oversized pair |
| fault fine_msb_half (ring) | 337 s | 327 s | 359 s | the ring bench with half the MSB |
| fault dropped_polarity (logic) | 86 s |  |  | the logic bench with the falling-edge inversion dropped |
