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
   S_out = |H|^2 N^2 S_ref + |1 - H|^2 S_ring

so the ring's noise is high-passed and the reference's low-passed, both with the -3 dB frequency
of H. In lock the edge rests where the latches balance, eps Tref / beta from the neutral point,
and the drift between pulses is a sawtooth of eps Tref peak to peak, a reference spur of
20 log10(N |eps|) dBc before the pulse's own disturbance is added.

The latches read x0, x1 and x2 at samp_ck, which sits t_off(dly) from the neutral point. Each
node's rising and falling crossings of its latch threshold are measured against x0's rising
crossing, so the model's latches give the logic the same windows and rotational states as the
circuit. The logic itself is never modelled. Wherever decisions must become codes, tumiclk_ctrl
runs in Icarus under cocotb (tumiclk/cosim.py, tumiclk/cocotb_plant.py) against the plant: the
reference clock, the divider's edges and the latch bits come from the plant, and the codes, the
injection enable and the trim go back into it every cycle.

Parameters
----------

Every parameter is measured at the corner it is used at, by the bench that uses it. The benches
share no results.

.. list-table::
   :header-rows: 1

   * - parameter
     - measured by
   * - frequency against fine code, band ratio
     - the ring with its top-level node loads, codes stepped in one transient
   * - beta, neutral point, samp_ck trim line (t_off at two dly codes)
     - the phase-step run: refrx, pulsegen, injpair, ring and latches with their loads at a fixed
       code, no logic, started 20 ps off the neutral point
   * - g over a whole ring period
     - single pulses at 16 phases of the free-running ring (model bench)
   * - switching instants of x0, x1, x2
     - the phase-step run (model bench)
   * - S_ring
     - 20 to 50 charge kicks in one transient (impulse sensitivity) and .noise at bias points of
       the cycle (noise bench)
   * - S_ref
     - the specification's -150 dBc/Hz floor plus the receiver's own .noise (noise bench)

The loop bench builds its own model from its start-code search and phase-step run. It has no
single-pulse table, so g there is linear with the measured beta out to an eighth of a period
either side of each lock point, which covers its 20 ps start.
