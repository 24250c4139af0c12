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
| `make loop` | the closed transistor loop at the typical corner: picks the start code, runs 40 reference cycles, and prints `loop.lock_error_ps`, `loop.spur_dbc` and `loop.power_mw` | about 45 min |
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

RESULTS_TABLE

## CPU time

CPU_TABLE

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
