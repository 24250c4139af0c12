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
                     │  inj_en, dly             │ (SV, in  │  │ ringstage+finebank│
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
| `make loop` | the closed transistor loop at the typical corner: picks the start code, runs 40 reference cycles, and prints `lock_error_ps`, `spur_dbc` and `power_mw` | about 35 min |
| `make test` | Python tests of the measurements and ring figures, and the Icarus, Verilator and Yosys checks of the logic | under a minute |

`make loop CORNER=slow` runs another corner, `make ring` the ring bench, `make falling-edge` the
loop started near the falling-edge lock point, and `make signoff` the whole sign-off.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and judges
everything against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. Today `signoff run signoff/tumiclk.toml` ends SIGNOFF OPEN: every row that is not met, and every
part of the specification that is not built yet, stands in `signoff/pending` with its reason, and
CI prints that list before it runs the command.

## Results

All figures are from schematic netlists, in one run of `.ci/run` in a fresh clone, which runs
`signoff run signoff/tumiclk.toml` on the ring bench and the loop bench at every corner. The loop
run at slow used gear integration, because trap integration stalls there (doc/failures.rst); typ
and fast used trap. That CI run ended SIGNOFF FAIL, because the bench then tried trap first at
slow and printed the stall before repeating the run with gear, which voids the run for signoff.
The bench now starts the slow process with gear, with the same deck, so the slow figures below are
those of that gear run. No figure here comes from the model, which is not built yet.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| ring.low_ghz | at most 5.6 GHz | 4.127 | 3.072 | 5.268 | ring bench, schematic |
| ring.high_ghz | at least 6.4 GHz | 10.025 | 7.529 | 12.883 | ring bench, schematic |
| ring.fine_step_pct | at most 0.05 % | 0.0313 | 0.0306 | 0.0347 | ring bench, schematic |
| ring.fine_span_pct | at least 12 % | 15.51 | 15.11 | 16.93 | ring bench, schematic |
| ring.overlap_of_span | at least 0.25 | 0.669 | 0.655 | 0.699 | ring bench, schematic |
| loop.lock_error_ps | at most 8 ps | 4.89 | 3.56 | 4.43 | loop bench, schematic |
| loop.spur_dbc | at most -35 dBc (stretch -40) | -54.7 | -45.4 | -43.1 | loop bench, schematic |
| loop.dj_pp_ps | printed | 0.47 | 0.93 | 0.24 | loop bench, schematic |
| loop.power_mw | at most 10 mW at typ | 3.11 | 2.42 | 3.83 | loop bench, schematic |
| loop.start_phase_ps | 20 ps preset | 19.96 | 20.22 | 19.96 | loop bench, schematic |

A development run of the loop bench started near the falling-edge lock point (`make
falling-edge`, typ, schematic, with the reference then placed 15 ps late so the start was 5 ps off)
locked to 3.36 ps with a -44.6 dBc spur.

The power figure is every analog block and the interface buffers, averaged over the last eight
reference cycles of the locked loop; the logic runs in Icarus and draws nothing. The ring with its
banks takes 2.75 mW of it (ring bench at 6.4 GHz). The start code the loop bench picks is band 8,
fine code 179 at typ (0.007 % from 6.4 GHz free-running), band 13 code 315 at slow (-0.009 %) and
band 2 code 312 at fast (0.011 %).

Rows that need the model (residual frequency error, bandwidth, random jitter, tracking lock and
the model's agreement with the loop), the duty row and the logic and flow rows are not measured
yet. They stand in `signoff/pending`.

The first loop at typ, with samp_ck at the pulse centre, locked at 5.0 ps but gave a spur of
-34.5 dBc, because the loop held the edge about 6.7 ps from the injection's neutral point. The
samp_ck replica now sits 6.2 ps earlier (doc/failures.rst).

![tuning](doc/img/tuning.png) ![lock](doc/img/lock.png)

The plots are written by `make plots` (tools/plots.py) from the last ring and loop runs at typ; the ones here come from the CI run above.

## CPU time

| bench | CPU at typ | wall at typ | runs |
|---|---|---|---|
| ring | 667 s | about 6 min on 2 workers | 16 bands at both fine ends and every carry of bands 0 and 15, in two transients |
| loop | 2,321 s (2,613 s at slow with gear, 2,587 s at fast) | about 31 min | 7 to 9 short free-running runs, then 40 reference cycles at 0.78 ps steps (128k steps) |
| tests (`make test`) | 12 s | 12 s | Python tests and the logic tests |

The closed loop takes more than the 30 minutes a corner that the specification allows for one run.
The specification's replacement is two runs, and it is not built yet. The first is the settling
run with a behavioural ring, prescaler and swallow counter, each fitted to its own bench at that
corner (frequency per code, the injection's correction per pulse, the divider's delay), so that a
run to full settling costs minutes. The second is ten reference cycles with every block as
transistors, started in lock, which shows the right count and a correction of the right sign.
Each figure would then name the run it came from.

## Blocks

| block | file | what it is |
|---|---|---|
| refrx | spice/refrx.sp | tapered inverter chain, 2 to 12 fins |
| pulsegen | spice/pulsegen.sp | gated NAND edge-to-pulse stage, matched inj_n and inj_p drivers, samp_ck replica with a 5-bit trim of 0.56 ps a step |
| injpair | spice/injpair.sp | 78-fin NMOS and 104-fin PMOS, on together, pulling x0 toward mid-rail |
| ringstage | spice/ringstage.sp | stacked 320-fin main inverter and 15 stacked tristate legs of 14 to 28 fins |
| finebank | spice/finebank.sp | 9-bit binary PMOS capacitors, 4 fins a unit, each bit on its own locally driven line |
| strongarm | spice/strongarm.sp | slvt StrongARM latch with a replica-inverter threshold and a NOR SR output |
| presc23 | spice/presc23.sp | TSPC divide-by-2/3 |
| swallow | spice/swallow.sp | static divide-by-7 program counter with the swallow decode, N = 14 + nsel |
| outbuf | spice/outbuf.sp | two-stage buffer into 20 fF, trim banks in the first stage's rails, matched outb into a 20 fF dummy |
| dutydet | spice/dutydet.sp | two RC sections a side and a chopped StrongARM comparator |
| prescdummy, outbufdummy | spice/*.sp | input-stage copies, so every ring node carries the same load |

`spice/ring.sp` and `spice/tumiclk.sp` are the assemblies. The logic in `rtl/` (tumiclk_ctrl with
freq_count, band_search and track, and the d_cosim wrapper tumiclk_cosim) reaches the circuit
through XSPICE bridges with 10 ps edges, each behind or ahead of a kit BUFx2_ASAP7_75t_R. The kit's
.sp view of that buffer carries parasitic networks that stall ngspice inside the loop, so `make kit`
writes the transistors of its CDL view into build/kit, and the configuration names that netlist.

The three latches sample x0, x1 and x2 at the pulse centre. A decision is used only where x1 and x2
differ, which is a window of a sixth of a period on each side of either x0 edge, and the x0 decision
is inverted on a falling edge. With x1 alone the window would be lopsided and a slipping ring would
be steered away from lock (case C1 of the design review).

## Not built yet

The phase-domain model and its benches, noise, the slow and fast rows that need the model,
calibration of the sampling instant, the sigma-delta, the duty loop and duty bench, the register
block, the reference watchdog, the OpenROAD flow and the planted faults are not built. Each stands
in `signoff/pending`. Two rules from the design review bind those parts when they are built:

- The sigma-delta dithers the fine code every reference cycle, often across a major carry such as
  255 to 256. Each fine bit's driver must then be sized to its load so that all nine bits switch
  within about 2 ps, and a transistor run at the slow corner must dither across 255 and 256 and show
  no kick. Today every bit leaves the logic through one BUFx2 into local drivers of 2^k fins in each
  bank, so f8 carries 256 times the load of f0.
- The model takes its decisions from all three latches with the windows and the rotational detector
  of the RTL, using the switching instants of x0, x1 and x2 measured on transistors, not a plain
  sign of the phase error.

## Documents

- doc/design_review.rst: the review findings, their fixes and what covers each.
- doc/failures.rst: design failures met on the way, with cause and fix.
- signoff/pending: what is not met or not built.

CI runs the three corners side by side and took 51 minutes on 8 cores, over the 30 minutes it aims
at; the loop bench is the largest part.
