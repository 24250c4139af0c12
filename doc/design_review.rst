Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked
concrete cases through it by hand and with the per-cycle loop equation. A second reading of the plan
added cases C1 and C2, and the fix of C1 was reviewed in turn (D1, D2). After the first closed
loop the revised plan was read again (E1 to e7, one of them from that loop's own waveforms), and
after the model and the locked-mode loop the netlists, logic, model and benches were read once
more against a CI run's logs (F1 to f8), once again after the calibrated operating point
(G1 to G6), and after the duty bench and the wire-load study (H1 to h8). J1 is a mismatch die
found outside the duty bench's seeds. Each row gives the failing case, its severity, what we did
about it, and the run or test that covers it today. "Not built yet" means the part the fix lives in does not exist in
this release; every such part is on the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed 0.15 fF wire load on every fine bit breaks the binary weights, so the 255 to 256 step
       reaches 0.2 to 0.4 % against the 0.05 % limit.
     - Serious
     - Bit k is netlisted as 2^k unit cells in one element, with capacitance, fins and wire load all
       scaled by 2^k.
     - Ring bench, step at every carry of bands 0 and 15 (``ring.fine_step_pct``), at every corner,
       and ``make wireload`` with every wire load doubled, where the largest step moved by 2 % or
       less (doc/wireload.rst).
   * - R2
     - The mid-rail pull also holds a falling x0 edge, where an early edge reads low and the loop
       steers away.
     - Serious
     - The logic takes the edge polarity from the latches on x1 and x2 and inverts the x0 decision
       on a falling edge (see C1 for the window).
     - RTL tests of both lock points and of the edge polarity. ``make falling-edge`` runs the
       transistor loop started near the falling-edge lock point, its polarity preset through the
       pins. It passes at every corner (typ on e950b08, slow and fast on b26be1f, schematic):
       settled within 1 ps from cycle 8 with lock held, and the model's time constant within
       9.06 to 17.76 % of the loop's. The logic bench runs a falling-edge start and a half-harmonic start on
       the model's plant.
   * - R3
     - Sampling offset, dither and latch offset add to 0.11 to 0.13 % of residual frequency error
       and a -34 dBc drift spur.
     - Serious
     - Calibration of the samp_ck delay after lock, which reads the ring's own error over 8 skipped
       injections.
     - RTL calibration tests (align, and the whole logic on the behavioural ring). The model bench
       runs the logic's calibration on the plant of each corner and measures the residual
       (``model.residual_pct``) on the transistor ring at the code it settles on, and the loop
       bench takes its start trim from the same calibration on its own model.
   * - R4
     - Stopping the duty trim where the chopped decisions agree leaves the comparator offset as a
       dead band of 2.0 to 2.6 %.
     - Serious
     - Find the flip code of each chop phase and settle midway.
     - RTL tests of duty_trim with comparator offsets of +3, 0, -3, +-8 and +-15 codes, alone and
       inside tumiclk_ctrl, and the duty bench over eight seeds at every corner
       (``duty.error_pct``). Where the two flip codes sum to an even number the midpoint falls
       half way between two codes, and the logic takes the one nearer code 0 on either side.
   * - R5
     - In lock a 64-cycle window can read 63 or 65, and an override on one count breaks lock.
     - Serious
     - The override acts on the sum of two windows, and only when it is off by two or more.
     - RTL test with a one-count misread in lock, and with a two-count error that must act.
   * - R6
     - The bang-bang limit cycle at the slow corner swings 3 to 5 codes, 7 to 12 ps peak to peak.
     - Serious
     - Four fractional bits and a first-order sigma-delta on the fine LSB after lock.
     - RTL sigma-delta tests, and the loop bench, which now starts in the locked mode at every
       corner (see E1).
   * - R7
     - The CPU budget assumed 3 to 6.5 ps steps, where ASAP7 needs 1 ps or less.
     - Serious
     - Steps of 1 ps or less, a 40-cycle loop from the tracked code, CPU recorded by every bench.
     - Every bench prints its CPU seconds; the README records them.
   * - R8
     - With r = 1.05 a ring 30 % slow reads 127 at band 15 and raised the no-band error while the
       fine code still had 6 % of reach.
     - Serious
     - Error only when band 15 is more than 6 counts slow or band 0 more than 6 counts fast.
     - RTL test of the band search with a reference that fits no band, on both sides.
   * - m1
     - One RC section leaves 13.7 mV of ripple, up to 1 % of duty, sampled at a fixed phase.
     - Minor
     - Two RC sections on each side of the duty detector.
     - Duty bench at every corner and ``make duty-loop``, whose clocked detector settles on the
       code of the bench's table run at every corner (doc/duty.rst).
   * - m2
     - The drift spur and the pulse's own disturbance are both locked to the reference and add in
       amplitude.
     - Minor
     - The pulse disturbance is budgeted at -49 dBc.
     - The loop bench measures the total spur from the edge train (``loop.spur_dbc``).
   * - m3
     - The bandwidth range was quoted as 12 to 37 MHz; beta of 0.16 to 0.42 gives 11.1 to 35.6 MHz.
     - Minor
     - Figures corrected; beta must stay at 0.16 or more at the slow corner.
     - The model bench's phase-step run gives beta and ``model.bandwidth_mhz`` at every corner.
   * - m4
     - A stopped reference left lock asserted, because all logic ran on ref_ck.
     - Minor
     - A watchdog in the div_ck domain, and an APB clock of its own.
     - RTL tests of the watchdog and of a stopped reference in lock through the whole logic (see
       E5).
   * - m5
     - A band hop in lock re-centres only to the counter's 0.8 %, far outside the injection's hold.
     - Minor
     - A fine code at either end is loss of lock and restarts the band search.
     - RTL test of loss of lock at the code ends.
   * - C1
     - With the polarity taken from x1 alone, the polarity-corrected decision of a slipping ring
       reads late for two thirds of each half period, so a ring 0.7 % fast is steered faster.
     - Serious
     - A third latch samples x2. A decision counts only where x1 and x2 differ, which is a window of
       a sixth of a period on each side of either x0 edge, and is zero elsewhere.
     - RTL tests of both windows and of slipping starts; the three latches are in the transistor
       loop.
   * - C2
     - Sigma-delta dither across the 255 to 256 carry switches 768 fins on f8 and 3 on f0 through
       equal buffers, so the bank is wrong by about 8 % while f8 lags, a 4 ps kick each reference.
     - Serious
     - Each fine bit's driver is sized to its load so that all bits switch within about 2 ps.
     - finedrv: 1.34 / 1.61 ps at slow on a 255 to 256 carry and back, with the ring nodes held
       (finebits development bench, schematic). ``make dither`` runs the loop at slow dithering
       across 255 and 256 against the code held (doc/dither.rst): the alternating kick is gone
       (0.02 ps), but every carry still pushes the edge early in both directions, because the
       running ring pulls the bank lines out of step while they swing. Two-fin line drivers and a
       doubled finedrv brought that from 2.0 / 2.2 ps to 0.80 / 0.95 ps. The kick is open on the
       pending list.
   * - D1
     - Found when the C1 fix was reviewed in turn: a ring slipping at 0.21 to 0.67 % fast can slip
       in step with the code's dither, so the decimated sums alternate and the code never moves,
       while the count stays within one and the override sleeps. 9 of 100 starts of the per-cycle
       phase equation at 0.7 % never locked.
     - Serious
     - A rotational detector on the x1 and x2 latches: one state forward against the previous
       sample lowers the code, one back raises it, a two-state jump gives nothing. It is silent in
       lock.
     - RTL tests of the detector and of starts at 0.21, 0.39, 0.45, 0.53 and 0.67 % fast and
       0.40 % slow, each from 8 phases.
   * - D2
     - Same review: at the slow corner a whole-code limit cycle spans 5 codes in 13 to 20 % of
       offsets, so a lock rule of max - min <= 3 would never declare lock.
     - Minor
     - The lock rule keeps a span of at most 4 codes (+-2).
     - RTL lock tests.
   * - E1
     - The whole-code limit cycle of the first loop swung 7.7 ps peak to peak at typ and 9.7 ps at
       fast over about 26 reference cycles, and the 8-cycle window fell on part of it.
     - Serious
     - The loop run starts in the locked mode (fractional bits and sigma-delta on) and the lock and
       spur figures read its last 16 reference cycles.
     - Loop bench at every corner (``loop.lock_error_ps``, ``loop.spur_dbc``).
   * - E2
     - With tracking paused during calibration a trim step never moves the edge, so the skip reading
       never changes sign and the trim runs to an end.
     - Serious
     - Tracking runs between skips, the code is held only for the skipped cycles, and every trim
       step is followed by 64 cycles of settling.
     - RTL calibration tests from s0 = +2 ps and -2 ps and with the neutral point at either trim end,
       each ending within one trim step.
   * - E3
     - No transistor run reached the locked state: lock cannot rise before cycle 193 and the run
       lasted 40 cycles.
     - Serious
     - The override presets the locked state (fractional mode, a fraction, the trim), and the
       dither run at slow is a make target.
     - Loop bench at every corner, and ``make dither``.
   * - E4
     - The loop bench took 31 to 36 CPU-minutes a corner and the planned benches did not fit a
       30-minute CI.
     - Serious
     - Start in lock, stop after settling plus 16 cycles, find the start code on a ring-only deck.
     - Every bench prints its CPU time; the README records them and CI's time.
   * - E5
     - The watchdog fired in the div_ck domain, but lock was held in registers clocked by the
       stopped reference.
     - Serious
     - The watchdog flag gates the lock output directly and is synchronised into pclk, where it
       sets the sticky loss of lock.
     - RTL test of a stopped reference in lock through tumiclk_ctrl, with no ref_ck edge.
   * - e6
     - The loop wrapper's port came to 33 bits.
     - Minor
     - The wrapper carries cen, fine, inj_en, dly, lock and lol; err stays inside.
     - Reset test of the wrapper and Verilator lint of both wrappers.
   * - e7
     - No bench measured the trim step at each corner.
     - Minor
     - The phase-step run measures the sampling offset at two trim codes or more.
     - Loop bench at every corner (``loop.trim_step_ps``).
   * - F1
     - The neutral point sat at dly 27 / 24 / 30 of 0 to 31 at typ / slow / fast, and at fast the
       calibration on the measured plant ran off code 31 and rested 0.055 % off. No bench measured
       where the latch decides.
     - Serious
     - The phase-step run steps dly once settled and reads bb0 behind its kit buffer, at the rising
       and the falling lock point, so the decision delay and kickback are in the balance. The
       model's latches take their crossing from it. samp_ck's fixed delay was cut to two stacked
       stages and the trim step widened, because four seeds of latch mismatch spread the balance
       over about 10 ps at typ. Each seed's balance is the nominal one moved by the seed's shift
       in a smaller deck that replays the recorded x0 edge into the latches and pulsegen's
       sampling path at a held dly code. The logic's edge polarity picks which injection pulse lags, so both lock points
       balance near code 16 (14.44 / 16.03 / 12.44 rising, 15.02 / 14.21 / 17.46 falling), and
       the trim is drawn as unit cells, so the worst seed keeps 9.53 / 8.94 / 9.43 codes to a trim
       end at typ / slow / fast (CI run of c3ef90a, schematic).
     - Model bench at every corner (``balance_rising``, ``trim_step_ps``) and loop bench at every
       corner (``balance_falling``, ``balance_replay_rising``, ``balance_replay_falling``,
       ``balance_margin_codes``, run beside the loop run), tests/test_balance.py.
   * - F2
     - Calibration waited for lock, and from dly 0 lock never came, because the whole-code wander
       spans six codes.
     - Serious
     - Calibration starts once the edge is held (two good sums, every sample in one edge window,
       no span test), and the integrator takes fractional steps from then on. STATUS bit 8 shows a
       calibration that ended at a trim end.
     - RTL tests of track, align and tumiclk_ctrl (calibration before lock, STATUS), and the logic
       bench's calibration cases from dly 0 and dly 31 on the nominal and the measured plant.
   * - F3
     - The transistor loop ran at the code of the ring-only frequency search, where tracking moved
       at most 7/16 of a code in its run, so its spur was that code's and not the tracked one's.
     - Serious
     - The logic's calibration on the loop bench's own model gives band, fine code, fraction and
       dly, and the transistor loop starts there. The bench prints the mean code's drift over the
       last 16 cycles.
     - Loop bench at every corner (``loop.code_drift_codes`` beside the spur and lock rows).
   * - F4
     - The settling figure had been redefined against the neutral point after a miss (15.9 %
       where the time constants differed by 27.6 % at slow), and its model was fitted to the step
       it was compared with.
     - Serious
     - Each trajectory is measured against its own final value. The loop bench's model takes a
       two-sided g from single pulses at the loop's code, run beside the loop run. The model bench
       steps 20 ps from both sides and sets the bandwidth from the slope through the rest point
       (steps of 5 ps each way). ``make early-start`` starts the loop 20 ps early.
     - Loop bench at every corner (``loop.settling_error_pct``), model bench (``beta_late``,
       ``beta_early``, ``model.bandwidth_mhz``), tests of model.settling_time, and ``make
       early-start`` at every corner on 8e73f83 (0.35, 0.57 and 0.91 % at typ, slow and fast).
   * - F5
     - The random jitter was read at the edge just after a pulse, while the edges before the next
       pulse carry up to 2.2 times the ring's noise power.
     - Minor
     - model.rj_ps averages the jitter power over the N edges of a reference cycle, and the worst
       edge is printed too.
     - Model bench at every corner (``model.rj_ps``, ``rj_worst_edge_ps``), and a known-answer test
       of a random-walk ring at beta = 0.5 in tests/test_noise.py.
   * - F6
     - The duty trim range of +2.9 / -3.3 % is narrower than the detector's offset spread.
     - Serious
     - A first stage on resistor rails with binary trim legs, more than 7.8 % either way at every
       corner in steps of 0.49 to 0.71 % (bench/dev/outbuf_dev.py), and range_err when a phase
       finds no flip (J1).
     - Duty bench at every corner (``duty.range_up_pct``, ``duty.range_dn_pct`` over eight seeds,
       ``duty.error_pct``), RTL tests of duty_trim with comparator offsets of +-8 and +-15 codes and
       buffer offsets of 0 and +-5 codes, and ``make duty-loop``.
   * - F9
     - The pair pulled an early rising edge at most 2 ps and let it go about 28 ps early, against
       5 to 7 ps and 44 ps late.
     - Serious
     - The pulse that pulls an early edge back acts first: inj_p lags inj_n at a rising x0 edge,
       and inj_n lags inj_p at a falling one, as the logic's edge polarity (fall) picks. The early
       capture is 35.80 / 38.54 / 33.21 ps at typ / slow / fast (CI run of c3ef90a), short of
       35 ps at fast after four attempts (open, Design failures).
     - Model bench at every corner (``capture_early_ps``, ``capture_late_ps``, ``pull_early_ps``,
       ``pull_late_ps``), tests/test_capture.py, ``make early-start``.
   * - f7
     - No bench applied mismatch to the latch path.
     - Minor
     - Four fixed seeds of delvtrand at 15 mV rms on the three latches and the samp_ck path, and
       eight on every device of the output buffer and the duty detector.
     - Seeds bench at every corner (``seeds.balance_margin_codes``), and the duty bench's eight
       seeds on the output buffer and the detector at every corner (``duty.error_pct``).
   * - f8
     - The plots carried a temporary folder in their titles.
     - Minor
     - Each plot names its run by commit, bench and corner (``make plots COMMIT=...``).
     - tools/plots.py refuses a missing or unknown commit.
   * - G1
     - With samp_ck early of the balance the code wandered for good and held never rose, and with
       the balance past the trim the logic sat at dly 16 with no flag. TRACK had no time-out.
     - Serious
     - Before the edge is held, every second strayed sum in a row steps dly 5 codes late up to 31,
       then back down and up again, and 64 sums without a held edge end calibration with cal_end.
       A start ends in lock or with cal_end within 4,162 reference cycles of the injection coming
       on, plus the 64-skip limit once held.
     - Logic bench on the measured plants of typ, slow and fast: calibration from dly 0 and 31,
       the calibration that can't succeed, start-ups with the balance moved 6 codes each way.
       tb_align, tb_track and tb_ctrl_calibration (cal_end 4,162 cycles after injection on).
   * - G2
     - The nominal balance was read in each trim code's first cycle, where a newly switched cell
       delays samp_ck by up to 9.6 ps.
     - Serious
     - Every swept code is held two cycles and bb0 read in the last (tumiclk.balance.schedule).
     - tests/test_balance.py, the loop bench's ``code_drift_codes`` against ``code_drift_limit`` at
       every corner (0.062, 0.250 and 0.000 at typ, slow and fast in the CI run of dd3de1a), and
       ``make long-loop`` at slow (100 cycles: the mean code rests 0.69 of a code above its tracked
       start from cycle 48 on, lock error 2.160 ps, spur -41.22 dBc; open).
   * - G3
     - fall was launched on the rising ref_ck edge, switching a charged lag load onto a low node
       just after the pulse, and the override had no fall preset.
     - Serious
     - fall comes from a flop on the falling ref_ck edge, and CODES bit 9 presets it under the
       override.
     - tests/rtl/tb_fall.sv, tb_ctrl_apb.sv and tb_apb_regs.sv; ``make fall-toggle`` at typ
       (+0.084 and +0.060 ps of a pulse's correction); ``make falling-edge`` at typ (lock error
       1.582 ps, settled from cycle 10; its model comparison stays open).
   * - G4
     - The plants for N = 14 and 15 were stretched from 6.4 GHz with the latch instants a period
       on and t_off0 in seconds, and only the typ plant was committed.
     - Serious
     - Instants and t_off0 are wrapped within half a period before a stretch, and plants measured
       by the model bench at typ, slow and fast and at N = 14 and 15 are committed
       (tests/cases/write_plant.py).
     - Every measured-plant case of the logic bench on each corner's plant, divide_14 and
       divide_15 on the plants measured there, and tests/test_cosim.py (wrap, then stretch).
   * - G5
     - The sign-off cost about 375 CPU-minutes before the duty bench and the flow.
     - Serious
     - The seeds run in a bench of their own, which a row of the project's own with no limit makes
       signoff run, and identical ngspice runs are shared between the benches through a
       content-keyed run cache, so the start code, the phase step and the rising balance run once a
       corner. The cache was later deleted (H1).
     - The README's CPU table from the CI run of dd3de1a: 26,587 s of CPU against 18,000 s, and
       3,946 s against 45 minutes (3,903 s and 26,595 s in the CI run of dfb1496). Neither is
       met, and both stay on the pending list.
   * - G6
     - The model gave the spur at one residual only.
     - Minor
     - The model bench prints the spur at residuals of ±0.025, ±0.05 and ±0.1 % and where it
       reaches -35 and -40 dBc on each side, and ``make plots`` draws the curve.
     - Model bench at every corner, tests/test_model_bench.py, and ``make freq-step`` at typ, the
       transistor loop started 0.08 % either side of its tracked code against the model.
   * - H1
     - Benches shared runs through a run cache, whose key left out the OSDI and code models and
       ngspice's init, and the planted faults took the unpatched design's runs. A run taken from
       it counted no CPU, and the job slots sat in a folder that every checkout shared.
     - Serious
     - The cache and every use of it are deleted. Every bench and fault makes every run it reads,
       and the job slots live under the checkout's build/.
     - tests/test_ngspice_run.py (every call runs ngspice, the slots' folder), and the CI run in
       the README, whose every bench and fault prints the CPU of the runs it made.
   * - H2
     - At slow the target lies where bands 13 and 14 overlap, and the loop bench's model, one
       measured band scaled by a mean band ratio, rested in the band it was not anchored in, so
       the bench stopped and the lock, spur and agreement rows at slow went to the pending list.
     - Serious
     - The start code measures both bands whose mid-scale frequencies bracket the target, at
       mid-scale and near the target, and the model's ring keeps each on its own line. The logic
       runs once on it, and the phase step and the loop run in the band where it rests.
     - The loop bench at every corner, which prints each measured band's mid-scale count and the
       band the logic rests in; the logic bench's band_tie case (counts of 125 and 131);
       tests/test_start_code.py, test_model.py and test_cosim.py.
   * - H3
     - The sign-off cost about 443 CPU-minutes with the cache, and the strong-injection fault
       reran the whole model bench at every corner.
     - Serious
     - The model bench keeps only the runs its rows read (no 20 ps early step, no separate ring
       run, side steps of five cycles, the 16 single pulses in one transient), the seeds run
       their copies side by side in one deck a lock point and round, and the loop bench runs its
       single pulses beside its balance rather than beside the loop run.
     - The README's CPU table from the CI run. The budget of 300 CPU-minutes is not met and stays
       on the pending list with that run's figures.
   * - H4
     - The duty trim nulled out against outb, not the duty: outb was one more inverter after out
       into a dummy that scaled with the passives while out drives a fixed 20 fF, so equal averages
       sat at 48.57 to 50.41 % duty at slow. The duty bench drove the buffers from an ideal source
       straight onto their input.
     - Serious
     - out and outb come from matched predrivers and drivers after the shared restoring stage, the
       extra inversion taken ahead of them and the two crossings aligned by a cross-coupled pair,
       into equal fixed 20 fF loads with the same wire. The duty bench feeds each seed's buffer
       through the ring stage's own output resistance from a source pre-compensated so that the
       node at code 0 follows the recorded x2, and prints for each seed the duty at which the
       averages are equal.
     - Duty bench over eight seeds at every corner (``duty.error_pct``, and each seed's
       ``seedN_balance_pct`` and their worst distance from 50 %, ``balance_error_pct``); tests/test_duty.py.
   * - H5
     - Doubling every wire moved the rising balance down by 5 to 6 codes, because each trim cell's
       0.1 fF capacitor sat beside 0.15 fF of its own wire, and slow and the seeds were not run at
       0.30 fF.
     - Serious
     - The sampling path is sized so that device and capacitor load outweigh its wire: 1.5 fF unit
       cells with 3-fin switches, a stacked 10-fin pull-down on the trim node, samp_ck's copy of
       ref_ck three times as strong and its fixed delay from a capacitor (Cfs). The move fell from
       4.7 to 5.9 codes to 2.50 to 2.96, still above the plan's 2 after three designs, because the
       reference receiver alone moves ref_ck 2.7 ps later at typ, where samp_ck may move only
       1.3 ps to follow the neutral point less the latch's slower decision (Design failures,
       Sampling delay following the wire load). Cfs then went to 8.5 fF, so that every worst seed
       keeps 6.65 codes or more to a trim end at both loads, and the move is 3.13 to 3.31 codes.
       The move stays on the pending list. The study's 0.30 fF runs and the seeds run at the 0.15 fF start code.
     - ``make wireload`` on 7da0793 (balance, step and worst seed at both loads at every corner; the
       fast 0.30 fF injection run stopped in its phase step), the seeds at 0.30 fF on df4c3f1 and
       the seeds bench of the README's CI run at 0.15 fF (doc/wireload.rst), and
       tests/test_wireload.py.
   * - H6
     - The pin preset had no edge polarity, so a loop preset near the falling lock point pulled its
       first pulses with the rising edge's lag.
     - Serious
     - ovr_fall joins the override pins and OVR_FALL the loop deck's wrapper. A preset loads
       track's fall with the codes, and fall is driven from the pins until the first launch after
       reset. The model's plant wraps the edge error about the lock point it starts at, so the
       falling lock point no longer sits on the cut.
     - tb_preset_fall (falling preset from reset, fall 1 from the first pulse on; ovr_fall 0; the
       CODES preset), tests/test_model.py and test_cosim.py, and ``make falling-edge`` at typ on
       e950b08, which passes: settled from cycle 8, lock error 0.868 ps, time constant 2.761
       cycles against the model's 3.174 (schematic), and at slow and fast on b26be1f, 17.76 and
       9.06 % apart.
   * - H7
     - The loop bench calibrated on a model with linear g and ideal latches, two to five trim
       codes from where the model bench's measured plant calibrates, so the loop rows were read at
       an operating point that the logic need not hold.
     - Serious
     - Both benches build the plant with one function (tumiclk.model_bench.measured_plant) from
       the same runs at the start code, so the loop starts where the model bench's logic rests.
     - Both benches print band, fine, frac and dly, set side by side in the README from the CI
       run; tests/test_model_bench.py.
   * - h8
     - duty_trim's midpoint rounded a tie upward, so +15 could be settled on and -15 never, and
       mirror-image buffers settled on codes that were not mirrored. align's stray step wrapped 29
       to 31 round to 2 to 4, from the strong side to the weakest in one sum. The wire-load study
       compared two start codes at typ. Band 15 at slow reaches 7.51 GHz, which a ring slowed to 0.8 of
       the schematic would bring to 6.0 GHz.
     - Minor
     - duty_trim keeps the flips in half codes and takes a tie to the code nearer 0 on either
       side. align's step stops at 31, and a sum still strayed there turns the sweep back down 5
       codes a step. The study's 0.30 fF runs make every run at the 0.15 fF start code. Band 15's
       reach at slow (7.512 GHz in the ring bench) is not changed here: it still covers 6.4 GHz if
       extraction slows the ring by up to 14.8 %, and no extracted ring exists yet to show more.
     - tb_duty_trim (a flip at -15 and at +15 and their mirror images), tb_align (steps from 28 and
       30 stop at 31 and turn), tb_ctrl_calibration, the logic bench's calibration from dly 31 on
       the typ and slow plants, and ``make wireload``.
   * - J1
     - A die whose untrimmed error and comparator offset add overran the trim and fell back to
       code 0, 6.8 % off.
     - Serious
     - The phase that runs out takes its flip half a code past the end.
     - Row duty_die7661, tb_duty_trim.
