Phase-domain model
==================

The model (tumiclk/model.py) steps the ring once a reference cycle. With e the x0 edge's error
just before a pulse (positive when the edge is late against the injection's neutral point),

.. code-block:: text

   e[k+1] = e[k] - g(e[k] - r[k]) + eps(code) Tref + n_ring[k]

where g is the correction of one pulse, r the reference's own timing error, eps the relative period
error of the free-running ring at the code the logic drives (positive when the ring is slow) and
n_ring the ring's timing noise over a cycle. e is wrapped to within half a ring period, and the
divider counts the x0 edges in between, so a slipping ring gives the logic the same counts the
transistors do. Near a lock point g has the slope beta, which gives the reference-to-output
transfer

.. code-block:: text

   H(z) = beta / (1 - (1 - beta) z^-1)

so the ring's noise is high-passed and the reference's low-passed, both with the -3 dB frequency
of H. In lock the edge rests where the latches balance, eps Tref / beta from the neutral point,
and the drift between pulses is a sawtooth of eps Tref peak to peak, a reference spur of
20 log10(N |eps|) dBc before the pulse's own disturbance is added.

The latches read x0, x1 and x2 at samp_ck, which sits t_off(dly) from the neutral point. t_off is
placed so that the model's x0 latch flips at the balance code that the phase-step run measures by
stepping dly and reading bb0 behind its kit buffer, so the latch's decision delay and kickback are
in it: t_off0 = rise[0] - balance x trim step. Each
node's rising and falling crossings of its latch threshold are measured against x0's rising
crossing, so the model's latches give the logic the same windows and rotational states as the
circuit. The logic itself is never modelled. Wherever decisions must become codes, tumiclk_ctrl
runs in Icarus under cocotb (tumiclk/cosim.py, tumiclk/cocotb_plant.py) against the plant: the
reference clock, the divider's edges and the latch bits come from the plant, and the codes, the
injection enable and the trim go back into it every cycle.

Random jitter
-------------

Random jitter is an estimate from the ring's simulated impulse sensitivity and device noise, as
described under Results. The ring's noise reaches each of the N output edges of a reference cycle
differently. Edge j after a pulse is the free ring's phase x at that edge, less the correction that
the ring's phase at the pulses and the reference drive through H:

.. code-block:: text

   y_j[k] = x[k N + j] - H x[k N] + H r[k]
   S_j(f) = |H|^2 N^2 S_ref(f) + sum_m |exp(2 pi i j f_m / (N f_ref)) - H(f)|^2 S_ring(f_m)

Here f_m = f + m f_ref (m = 0 to N-1) are the offsets of the ring's noise at its edges that fold
onto f when one edge is read every reference cycle. The reference reaches every edge alike. The
pulsed edge (j = 0) comes down to |1 - H|^2 S_ring when the ring has no noise above f_ref / 2, and
every later edge adds the ring's noise since the pulse, so the last edge before the next pulse is
the worst. ``model.rj_ps`` is the jitter power averaged over the N edges, and the bench prints the
worst edge beside it (``rj_worst_edge_ps``, its number in ``worst_edge``) and the pulsed edge
(``rj_first_edge_ps``).

As an example, a ring whose timing noise adds a variance s^2 every period (white frequency noise)
gives edge j a variance of s^2 (N (1 - beta)^2 / (beta (2 - beta)) + j). At beta = 0.322 and
N = 16 the average over the edges is 1.55 times the pulsed edge's power and the last edge 2.1
times. The tests check the model against this closed form at beta = 0.5.

S_ring at the edges is the free-running ring's phase noise times (x / sin x)^2, with
x = pi f / (N f_ref). The factor adds the ring's noise above the edge rate and is exact for white
frequency noise. Above the .noise sweep (1 GHz) the ring's timing noise is held at its last value,
where it is white.

Parameters
----------

Every parameter is measured at the corner it is used at, by the bench that uses it. The benches
share no results.

.. list-table::
   :header-rows: 1

   * - parameter
     - measured by
   * - frequency against fine code, band ratio
     - the ring with its top-level node loads, codes stepped in one transient: the two bands whose
       mid-scale frequencies bracket the target, each at mid-scale (where the band search counts)
       and near the target code, over a whole reference cycle a code. Each of these bands keeps
       its own measured line, and any other band is scaled from the nearest of them by the band
       ratio
   * - beta, neutral point, samp_ck trim line (t_off at two dly codes)
     - the phase-step run: refrx, pulsegen, injpair, ring and latches with their loads at a fixed
       code, no logic, started 20 ps late of the neutral point. The model bench adds steps of
       5 ps either way, whose mean slope through the rest point sets the bandwidth
   * - latch balance
     - dly stepped in a settled run at the rising and at the falling lock point (fall tied low and
       high), bb0 read after its kit buffer, with nominal devices; each of four fixed seeds of
       delvtrand at 15 mV rms on the latches and the samp_ck path moves it by the shift a smaller
       deck measures (rising nominal in the model bench; all of it in the seeds bench, Latch balance
       over mismatch seeds below)
   * - g over a whole ring period
     - 14 single pulses in one transient, whose reference period is 7 ring periods plus a
       fourteenth of one, so each pulse meets x0 a fourteenth of a period earlier than the last
       and the ring slips through every phase without locking. e and g of each pulse come from
       lines through x0's edges between it and its neighbours. fall follows x0 inside the deck as
       the logic holds it (high where the pulse is nearer a falling x0 edge), and a pulse whose
       measured e needed the other polarity is dropped (model and loop benches)
   * - switching instants of x0, x1, x2
     - the phase-step run (model and loop benches)
   * - S_ring
     - 20 to 50 charge kicks in one transient (impulse sensitivity) and .noise at bias points of
       the cycle (model bench)
   * - S_ref
     - the specification's -150 dBc/Hz floor plus the receiver's own .noise (model bench)

The model and loop benches build one and the same plant from the same runs at the start code
(tumiclk.model_bench.measured_plant): the ring from the bands the start code measured, the
single pulses' two-sided g, the measured latch instants, and the x0 latch flipping at the
measured rising balance. The loop bench runs the logic's start-up and calibration on it once, so
the transistor loop starts at the band, fine code, fraction and dly that the model bench reports,
and it uses the same plant for the settling comparison. The single pulses are runs of their own,
so the model is not fitted to the trajectory it is compared with. Where the logic rests in the
other band of the two that overlap the target, the start code there comes from the measured
table, and the phase step and balance run again in that band for its neutral point.

The single pulses step through the late side of the neutral point about 17 ps apart, the slip
plus the pull there, so the late peak and its zero fall between fewer points than with 16 decks.
At typ the one transient read a late pull of 6.43 ps and a late capture of 42.40 ps, against
7.37 and 45.63 ps from 16 decks at the same code, and the early side agreed within 0.04 and 1.1 ps
(development runs at typ, schematic). Where two points of the two methods sat at nearly the
same e, their g agreed within 0.05 ps.

Latch balance over mismatch seeds
---------------------------------

The nominal balance is read in the phase-step deck itself, ring and all, with every dly code held
two reference cycles and bb0 read in the second, because a trim cell just switched in delays samp_ck
by up to 9.6 ps in its first cycle. Where two neighbouring windows of codes each read one way
throughout toward the other, the balance is taken at the code they share, to within a code. Each
seed's balance is that code moved by the seed's shift, measured in a smaller deck. The nominal run
keeps the x0 edge of its last swept cycle, 0.3 ring periods either side of its crossing, and the
smaller deck replays it into the same latches, kit buffers and wire loads and into pulsegen's
sampling path, with the ring, its dummy loads, the injection pair and pulsegen's pulse formers and
drivers left out; x1 and x2 sit at the rails. The sampling path is cut from pulsegen's netlist as
the bench reads it (tumiclk.balance.sampling_path): samp_ck's fan-in back to the reference input,
every other device whose gate loads one of its nodes (the first stage of each pulse's copy of
ref_ck, the gate load on samp_ck's copy) and the capacitors on the nodes kept. That deck holds dly
at the code nearest the nominal balance, so samp_ck never sees a bit just switched in, and moves the
replayed edge one trim step a cycle in its place. It is run once with nominal devices and once with
each seed, and a seed's shift is its code less the nominal one in that deck; the seeds' search
starts at that nominal code. One run of the smaller deck took 55 to 68 s of CPU at typ at 1 ps
steps, against 200 to 210 s for a search in the full deck (development run of the model bench at
typ, schematic).

The falling lock point's nominal balance and the seeds run in the seeds bench
(tumiclk.model_bench.seeds_main), which prints them as ``seeds.balance_falling``,
``seeds.balance_seed1_rising`` and so on, and the margin of the worst seed to a trim end as
``seeds.balance_margin_codes``, read by a row of the project's own with no limit. Its start code,
phase step and rising balance are the same decks as the model and loop benches' own, and it runs
them itself. The model bench reads the rising nominal balance alone, which places the model's latch.

The smaller deck holds the nominal copy and the four seeded copies side by side, each with its own
reference receiver, sampling path, three latches, kit buffers, replayed x0 and dly drive, so no
copy loads another. Each copy searches its own window of codes, two either side of its start. A
copy whose bb0 flipped inside its window is done, and the copies that did not flip run on in the
next round's deck, each over its own next window. At the falling lock point the first window starts
3 codes below the full deck's code, since the smaller deck's nominal code sat 1.30 to 4.21 codes
below it in the CI run of a484b2b.
A five-copy deck costs about five times a one-copy deck, so the saving over one deck a copy comes
from the narrower windows, since every copy in a deck runs as long as the widest window. At typ
every copy's code agreed with its own deck's within 0.05 of a code (development runs of the seeds
bench, schematic).

The shift is measured at one held code, so it holds at other codes only where the seed's trim
bits are as matched as the nominal ones. Where the code held switches in a bit whose own switch
carries a large mismatch, the seed's trim is not uniform and the figure is that code's alone
(Design failures, Trim MSB switch mismatch).

What the smaller deck leaves out is the ring's response to the latches' kickback and to the
injection pulse in the cycle of the decision, which the nominal figure keeps. Its own nominal codes
differ from the full deck's by -0.87 / -0.74 codes at typ (rising / falling), +1.48 / -1.58 at slow
and +0.07 / -4.34 at fast (CI run of aee49de, schematic), which is why only its shifts are used. In
the CI run of dd3de1a, with the full deck holding each code two cycles, they differ by -0.14 / -2.32
at typ, +1.38 / -4.13 at slow and -0.06 / -3.69 at fast. Both effects are common to a seed and the
nominal devices, so they cancel in the shift to first order. Against seeded sweeps of the full deck
at typ, stepping a code a cycle (development runs of the balance, schematic), the shifts agree
within the full deck's own flip gap: rising seed 4 balances at 8.52 codes in the full deck (gap 1.09
codes) and at 8.36 from the smaller deck, and falling seed 2 moves the balance by -2.83 codes in the
full deck (gaps 3.50 and 2.01 codes) and by -2.00 in the smaller deck (CI run of aee49de).

A balance beyond the trim, or a sweep whose bb0 readings give no single flip, is printed as not
measured with its reason, and the seeds' margin with it. Only the rising nominal balance places
the model's latch, so the bench stops if that one is not measured.

Results
-------

These figures come from the model bench in the CI run of dd3de1a. The bandwidth, random jitter,
tracking lock and spur are the model's, fed by schematic runs at the same corner. The residual is
the schematic ring at the code the model's calibration settles on.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - beta, 20 ps late and early (phase-step runs)
     -
     - 0.381, 0.225
     - 0.381, 0.298
     - 0.391, 0.181
   * - model.bandwidth_mhz (slope through the rest point, steps of 5 ps)
     - 10 to 40 MHz
     - 31.35
     - 36.12
     - 28.78
   * - model.rj_ps, 10 kHz to 200 MHz, over the N edges of a cycle
     - at most 4 ps
     - 0.199
     - 0.228
     - 0.182
   * - of it the ring, the reference floor, the receiver
     -
     - 0.158, 0.122, 0.003
     - 0.193, 0.122, 0.004
     - 0.132, 0.124, 0.002
   * - free-running ring at 1 MHz (dBc/Hz)
     -
     - -91.3
     - -90.5
     - -91.9
   * - model.track_lock_us, worst of 8 start phases from code 256
     - at most 20 us
     - 0.88
     - 1.03
     - 0.92
   * - tracked code (band, fine + frac/16), calibrated dly
     -
     - 8, 193 + 6/16, 16
     - 14, 172 + 6/16, 17
     - 2, 319 + 6/16, 9
   * - model.residual_pct
     - within 0.1 %
     - 0.0047
     - -0.0125
     - 0.0078
   * - model.spur_dbc (drift and the pulse's own pattern)
     -
     - -45.57
     - -46.64
     - -45.54

Random jitter is an estimate from simulated sensitivities and device noise: 24 charge kicks of
2 fC into x0 in one transient give the impulse sensitivity (a second run at twice the charge
agrees within 3 %), and .noise at 16 bias points of the cycle gives the current noise into each
ring node, with every other node pinned to its transient value through a large inductor. White
noise is weighted by the squared sensitivity over the cycle. Flicker is weighted the same way,
which overstates its upconversion, so the flicker share is an upper bound. The pulse path, the
output buffer and the sigma-delta's wander are not in the figure. The reference floor is the
specification's -150 dBc/Hz, and the receiver's own noise is its input-referred .noise over the
reference's slope at its switching point.

In the CI run of 803ddca, before samp_ck's path was recentred on the measured balance, the model's
calibration at fast ran out of trim at dly 31 and left 0.055 % of residual error. In the CI run of
dd3de1a it ends at dly 9 with cal_end clear and 0.0078 % of residual error.

The model's spur is the drift sawtooth at the tracked code added, as edge trains, to the edges'
own pattern near the pulse from the settled phase-step run. In the CI run of dd3de1a it reads
7.4 dB above the transistor loop's spur at typ, 2.7 dB below it at slow and 6.6 dB above it at fast
(-52.96, -43.94 and -52.15 dBc), where the loop runs at the code and trim that the logic tracks to
on the loop bench's own model.

The loop bench compares the model with the transistor loop on the settling time constant: the time
each trajectory's phase error takes to fall to 1/e of its start, measured against that
trajectory's own final value (the mean of its last 16 cycles) and interpolated between reference
cycles. A reading against the neutral point (6.56, 15.90 and 9.24 % in the CI run of ecf0eba) is
withdrawn, because a loop with a frequency error never rests there (doc/failures.rst). At typ on
c0aeda2 the model took 2.57 cycles against the transistors' 2.43, so ``loop.settling_error_pct``
is 5.93 % (loop bench, model against schematic).
