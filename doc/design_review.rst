Design review
=============

The plan went through two reviews that read it against the specification and worked concrete
cases by hand. The first found R1 to R11, and the plan carried their fixes before any block was
drawn. The second found C1 to C5 while the first blocks were being drawn. A third read the
first whole loop and the plan changed after it, and found F1 to F14 and P1 to P5. A fourth
read the second landing and found S1 to S8, and later runs found T1 to T3. The tables keep the
failing case, its severity, the fix, and the run that covers it now or the part still to come
that will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the P decision applied one cycle late, the lag-1 autocorrelation of ``bb`` stays
       between +0.35 and +0.6 at every gain, so ``kp`` runs to its rail.
     - high
     - ``bbq`` from the BBPD's SR latch switches the P bank inside the same reference cycle,
       through gates enabled by ``kpen``.
     - ``loop`` bench prints ``ref_to_bbq_ps`` from its BBPD runs, and the ``dco`` bench prints
       ``p_switch_ps`` from ``bbq`` to the P-cell gates. The model's PICO row is still to come.
   * - R2
     - PICO's zero sits near a gain of 0.6 a cycle, about 40 MHz of bandwidth, against the
       25 MHz row.
     - high
     - ``kp`` ceiling (reset 64) held by the logic, stop at the ceiling counted as converged.
     - Logic self-check (``kp`` never above the ceiling). Bandwidth, peaking and PICO rows wait
       for the loop model.
   * - R3
     - A unipolar P bank moves the mean frequency by half its step at every gear or ``kp``
       change.
     - high
     - Bipolar bank, disabled units parked half on and half off.
     - ``dco`` bench prints ``kp_mean_shift_ppm`` over ``kpen`` codes 0 to 127. The loop run
       crosses the gear shift.
   * - R4
     - The ring swings 0 to ``vr``, below a plain inverter's trip point at the fast corner.
     - high
     - Level-restoring buffers comparing ph_k with ph_k+4.
     - ``dco`` and ``div`` benches measure through ``sairo_phbuf`` at every corner.
   * - R5
     - A static ``sw`` divides by three on every prescaler cycle, and band search aims wrong for
       odd N.
     - high
     - End-of-count pulse gated by ``sw`` drives ``mc``, ``sw`` low while counting.
     - ``div`` bench over N = 12 to 16 at 4.4 and 3.0 GHz. The planted fault
       ``counter_mc_ungated`` fails the divider row. The ``logic`` bench runs band search at
       N = 12 to 16.
   * - R6
     - An 8-bit counter wraps in 32-cycle windows at 4 GHz.
     - high
     - Ten-bit ripple counter compared in ten bits.
     - ``sairo_fcount`` is ten bits and the ``div`` bench reads it back. The sequencer
       self-check has counts either side of 256 in the 32-cycle windows.
   * - R7
     - After a large N change the integral word rails, the MASH output wraps from 255 to 0, and
       acquisition restarts without end.
     - high
     - Integral word clamped so the MASH output stays in 0 to 255. A write of N restarts band
       search, and so does a loss of lock near a rail or with a count off by more than one.
     - Logic self-check clamps at both rails with no wrap. The ``logic`` bench writes N from 14
       to 13 and relocks after jumps of up to 80 MHz.
   * - R8
     - Presets written after reset leave reset codes on the DAC, hold froze the DSM and P state,
       and lock stayed set without a reference.
     - medium
     - Straps as reset values, bias on through reset, hold keeps the DSM running with the P
       path parked, a missing-reference detector clocked from the divider.
     - ``loop`` bench prints the DAC codes at its first cycle. Logic self-check covers hold,
       and the ``logic`` bench stops and restarts the reference.
   * - R9
     - ``d_cosim``'s default 1 ns delay added a quarter cycle of latency.
     - medium
     - Every XSPICE delay set explicitly, 1 ps for ``d_cosim`` at first and 30 ps after F1.
     - The ``loop`` deck and the behavioural loop deck set every delay.
   * - R10
     - One P cap tied off could never fail the 5 ps jitter row.
     - high
     - The planted P fault swaps ``bbq`` and ``bbqb`` in the gating.
     - Still to come with the loop model's jitter row.
   * - R11
     - About 800 devices at 4000 steps a cycle for 60 cycles passed the bench's time limit.
     - medium
     - At most 600 devices, at most 40 simulated cycles, cost measured on the ring first.
     - ``loop`` bench prints ``cpu_minutes``. The cost per step is in the simulator note.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A ring that stays latched at power-up passes every row, because every transistor run
       presets it.
     - high
     - The DCO bench also starts the ring from the alternating DC state and from ``vr`` at zero
       with the bias off, and fails when it does not oscillate.
     - ``dco`` bench, ``cold_start_fails``. Mismatch seeds are still to come.
   * - C2
     - After lock at one temperature the integral range cannot follow drift, since band search
       may leave the word near a rail.
     - high
     - Nearest-band search with the integral at mid-scale, integral range sized for the drift of
       one band.
     - Nearest-band search is in the sequencer, checked by its self-check and the ``logic``
       bench for N = 12 to 16. The drift through the temperature and supply ranges waits for the
       loop model, listed as pending.
   * - C3
     - The lock-time budget omits up to half a reference period of start phase.
     - medium
     - Counter reset released on a reference edge after the searches, worst lock time over
       start phases.
     - ``divrst`` bench (first divider edge after a release at eight phases, first count
       exactly N) and the sequencer self-check. The worst lock time over start phases waits
       for the loop model, listed as pending.
   * - C4
     - Hold is ended by the loss-of-lock detector.
     - medium
     - In hold the detector may flag but never restarts acquisition.
     - Sequencer self-check and the ``logic`` bench's hold case, with ``bb`` constant past
       the loss-of-lock run.
   * - C5
     - ``loop.lock_err_ps`` less the run's own mean passes a loop that never locks.
     - high
     - The BBPD's own offset, measured separately at the corner, is subtracted in place of the
       run's mean, and ``bb`` must take both values in the judged cycles.
     - ``loop`` bench, with ``measure::lock_error`` and ``measure::both_values`` and their
       tests.

Review of the first loop
------------------------

The third review read the first whole loop on transistors, its benches, logic and one whole
sign-off run, and then the changed plan. The rows below are the findings that the logic and the
loop bench and the loop model carry, and F7 to F10, F13 and F14 the corner runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The ff loop run stopped at 34 ns with a time step too small, 5 ps after a ``d_cosim``
       event, with the logic delay at 1 ps under the 2.5 ps step and bridge edges straight on
       transistor gates.
     - high
     - ``d_cosim`` delay of 30 ps, a two-inverter driver of kit devices (``sairo_drv``) with
       its wire load on every IP pin driven by the logic, and a logic input gate on ``ref``,
       ``bb`` and ``div``.
     - ``loop`` bench. The deck no longer meets the ``d_cosim`` message, and the ff run goes
       through since flat reference vertices hold the step at the detector's clock edge (S1).
   * - F2
     - At ss the first cycle moved the edge 18.4 ps, more than the whole P bank can, because
       the pre-run took a count before the ring had settled.
     - medium
     - The first whole count after the ring has settled sets the reference.
     - ``loop`` bench prints ``first_move_ps`` beside ``start_err_ps``: 3.3 ps at tt and 2.4 ps
       at ss in the whole sign-off run.
   * - F3
     - The loop run started within a fraction of a MHz of its target, so a reversed integral
       sign passed.
     - medium
     - The integral strap starts 3 LSB off the trimmed code, and the gear has its own integral
       step of one LSB a cycle.
     - ``loop`` bench prints ``integ_first`` and ``integ_last`` and fails when the word moved
       the wrong way or not at all: 168 to 162 at tt (trimmed 165) and 166 to 157 at ss
       (trimmed 163) in the whole sign-off run.
   * - F4
     - The offset subtracted from the lock figures came from ideal complementary ramps, while
       ``divb`` comes one inverter after ``div`` in the loop.
     - medium
     - The detector passes ``div`` and ``divb`` through two inverters each, as the reference,
       and the offset is measured with the real counter driving the detector.
     - ``loop`` bench prints ``bbpd_offset_ps`` and ``lock_raw_ps`` beside ``lock_err_ps``:
       offset 1.65 ps at tt and 1.49 ps at ss, raw difference within 4.6 ps.
   * - F5
     - Four faulty copies of the PICO logic passed the self-check, and a ``ki`` strap at 1
       failed calibration while rising.
     - high
     - A rail fails calibration only when a signed count of the updates over 4096 ends
       positive; cases for the ceiling stop, the ``ki`` rails, the top clamp and the cleared
       count.
     - RTL self-check (``make rtl-test``), each fault applied to a copy by hand.
   * - F6
     - CI ran neither synthesis nor the co-simulation smoke deck, and 14 claimed faults could
       not be rerun.
     - medium
     - ``make test`` runs ``rtl-synth``, ``cosim-smoke`` and the sequencer self-check. The
       faults kept are patches in ``tests/faults/`` entered as ``[[fault]]`` on the ``logic``
       bench, and the claim for the rest is dropped.
     - ``signoff run``, faults ``pico_lag_inverted`` and ``rtl_*``.
   * - P1
     - Lock from reset at ss could not meet 3 µs with either acquisition choice.
     - high
     - Prescaler and counter reset released on a reference edge after the searches, a gear
       with its own integral step that ends when the spiral has closed, nearest-band search.
     - ``divrst`` bench (first edge after release at eight phases), sequencer self-check, the
       ``logic`` bench's lock-time cases, and the ``model`` bench's ``lock_time_us``, the worst
       over eight divider start phases and N = 12 to 16 through the bit-exact logic port.
   * - P2
     - A loop that slews away after one early crossing of the offset passed the both-values
       test over the whole window.
     - high
     - ``bb`` must take both values in each ten-cycle half of the judged cycles, and the
       least-squares slope is printed.
     - ``loop`` bench, ``lock_slope_ps``, with tests of the measurement.
   * - P3
     - A ``ki`` rail judged on the clamped accumulator never fails under a noisy push.
     - high
     - The signed count of F5.
     - RTL self-check: a strap at 1 rising with a lag-2 correlation of +0.6 does not fail, a
       push with probability 0.8 does.
   * - F11
     - A supply or temperature drift after lock can use up the integral range left beside the
       word after band search.
     - high
     - The ``model`` bench measures df/dT and df/dvdd at the 4 GHz codes. Near a rail in lock
       the logic steps the band by one, moves the word by a stored band step (BAND[15:8], 115
       LSB) and runs the gear for 32 cycles with loss of lock held.
     - ``model`` bench drift rows and the sequencer and core self-checks. The temperature ramps
       keep the band and lock at every corner, since a long run of equal decisions in lock
       switches in the whole P bank (``logic`` bench case). A 5 % supply step (17 MHz at tt)
       still loses lock at every corner, so that row is pending.
   * - F12
     - With ``vr`` free the P path was thought to hold only half its static step, so a 10 MHz
       leftover after the searches would take about 1900 cycles.
     - high
     - The gear has its own integral step (one LSB a cycle), ends when the spiral has closed,
       and the pull-in keeps the preset ``kp`` of 64, which the ceiling no longer clamps.
     - ``model`` bench, ``p_unit_s`` with ``vr`` free (92 to 94 % of the static figure, not
       half) and ``lock_time_us``.
   * - P4
     - A band step while locked misses by up to 4.6 LSB, and loss of lock fires.
     - medium
     - The gear runs for a set count after the step with the loss-of-lock counter held, and the
       model moves the word by the stored 115 LSB against each corner's own measured step.
     - ``model`` bench drift rows (band steps counted, 15 at tt), core self-check.
   * - P5
     - The transistor loop run passes 30 CPU minutes a corner with the new devices and the step.
     - medium
     - One lock run a corner with no step run or pre-run, the behavioural loop and the model
       judged on its first slew.
     - ``loop`` bench prints ``cpu_minutes`` and ``devices``. With the lane-sampler loads (854
       devices) the 48-cycle lock run takes 21 to 22 CPU minutes on a quiet machine and about
       30 on a busy one, so ``loop_cpu`` stays pending.
   * - F7
     - The lane buffers were loaded by a sampler's data pin or an ideal 0.3 fF, not by the
       sampler's clock input of about 9 fins.
     - medium
     - Every lane buffer drives a sampler's clock: whole ``sairo_sa`` samplers in the dco, phases
       and power benches, and in the loop, block and noise decks a whole sampler on lane 0 and
       its clock-input devices (``tb/lane_clock.sp``) on lanes 1 to 7.
     - ``dco``, ``phases``, ``power`` and ``loop`` benches. The loads cost the loop about 5 % of
       its CPU and move the ring by under 0.1 MHz at the same codes.
   * - F8
     - Two-fin comparator devices in the phase buffers gave 2.2 to 3.8 ps of worst spacing
       error by hand estimate.
     - high
     - The mirror comparator of ``sairo_phbuf`` grows to 8 fins. The 2-fin buffer gave 2.44 to
       2.67 ps over ten seeds, the 8-fin one 1.06 to 1.13 ps, for 9 to 11 MHz of ring slowdown
       and about 0.3 mW.
     - ``phases`` bench, ten mismatch seeds at every corner with a cold and a latched start
       each.
   * - F9
     - The divider benches drove a typed swing 20 % above the ring's at ss.
     - medium
     - Each divider bench takes the swing from a run of the ring at its corner and frequency,
       and fails a frequency that the ring does not reach.
     - ``div``, ``divlow`` and ``divrst`` benches: 0.460, 0.489 and 0.445 V at 4.4 GHz at tt,
       ss and ff against 0.50, 0.58 and 0.45 V typed.
   * - F10
     - A finer retry echoed ngspice's failure text, and the ripple-counter check could void the
       divider row.
     - medium
     - A plain notice of the bench's own, and the 3.0 GHz counts and the ripple counter in
       the ``divlow`` bench.
     - ``div`` and ``divlow`` benches with their tests.
   * - F13
     - No netlist gives junction geometry, so junction capacitance and leakage are zero.
     - low
     - None. The kit's cards give no junction data, so BSIM-CMG's defaults apply. A fin's
       footprint adds under 0.1 aF a fin and no leakage, and a perimeter would add the
       model's planar sidewall default of 34 aF a fin, which no fin has. The wire load on
       every net stands for layout capacitance.
     - Runs of a 4-fin device and a five-stage ring at tt, ss and ff in the note "Junction
       areas on the kit's devices".
   * - F14
     - CI took 47 minutes against an aim of 30, and was growing.
     - medium
     - Faults aimed at short benches, the divider row on a short bench, side-by-side runs
       inside the benches, one loop run a corner.
     - ``.ci/run`` in a fresh clone, with each bench's time in the simulator-cost note.

Review of the second landing
----------------------------

The fourth review read the second landing (the logic, the loop model, the noise budget and the
behavioural loop) with one whole sign-off run in a clean clone, and traced the ff stop on a copy
of the loop deck. S1 to S4 are carried by the loop bench and CI. S5 to S8 were closed by the
margins work, whose figures below come from the model bench of the whole run at 4b84348 and from
``signoff sim`` runs of the supply, dco, phases and power benches (schematic). That whole run was
not green (a time-out of the dco bench and the phases bench's latched window at ff), so the
margins work is not closed until a whole run is.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ff lock run stopped with a time step too small 26 ps after a reference edge, in
       cycle 7. Newton diverges in the detector's sense amplifier when the first full 2.5 ps
       step after the edge lands on its clock edge, and every retry starts from NaN.
     - high
     - Six flat vertices on the reference PWL, 2.5 ps apart for 15 ps after every sampling
       edge, in the loop deck and the BBPD offset decks, which keep the step at 1 ps or less
       across the clock edge. Edge times written to 0.01 ps, CPU taken from the process.
     - ``loop`` bench. The whole sign-off run went through at every corner with no time-step
       stop, and every loop row was met at ff. A lane sampler clocked by its buffer still stops
       the ff ``lanes`` bench at 2.5 ps, so the phases and power benches must retry at 1 ps.
   * - S2
     - ``.ci/run`` stopped on a fresh machine after 2.5 minutes, because the noise tests import
       matplotlib and nothing installed it.
     - high
     - ``.ci/run`` installs matplotlib, and GNU time for the CPU records.
     - ``.ci/run`` in a clean clone with an empty HOME.
   * - S3
     - The whole sign-off run took 93 minutes in CI and 128 on a shared machine, past CI's 120,
       before the phases, power and flow benches exist.
     - high
     - One transistor run a corner, both trims side by side and no pre-run, the block
       measurements and the noise runs side by side, and a short divider bench for the row with
       its five count runs side by side.
     - ``.ci/run`` in a clean clone: 54 and 58 minutes in two runs, of which the sign-off run took
       52 and 55.5. The lock run still takes 30.3 to 32.9 CPU minutes a corner, over the
       30-minute aim, so that item stays pending.
       With the phases, power and flow benches and the flow fault in, ``.ci/run`` at 2679258
       took 44.3 minutes (rows 34.9, faults 7.5): the flow runs with four threads (6 minutes
       in place of 13) and the lock run took 18.3 to 19.1 CPU minutes a corner.
   * - S4
     - The agreement rows compared a phase step that the P path returns almost alone, so a
       model with a reversed integral sign passed, and the behavioural loop took its frequency
       from the run it was judged on.
     - medium
     - Both loops are compared with the lock run itself, started 36 ps early and 6 LSB fast,
       from its first cycle to the cycle before its first change of ``bb``, and take their
       start frequency from the trims by one estimate.
     - ``loop`` bench, rows met at every corner (behavioural 4.9, 3.4 and 6.3 %, model 3.8, 4.9
       and 7.4 % at tt, ss and ff). Tests run the model with a reversed integral sign and a
       doubled gear step on the recorded tt and ff lock traces, and both fail the limit.
   * - S5
     - A 5 % supply step loses lock at every corner, and the reason blamed the DAC, though the
       sign of df/dvdd at tt and ff points at the ring's node loads.
     - medium
     - The split gave the DAC and bias +1640, +2594 and +1093 MHz/V and the node loads -2127,
       -2369 and -1881 MHz/V at tt, ss and ff. The node loads became MOS capacitors from the
       phase node to ``vss``, and the bias sets the DAC current in a replica of the DAC cells
       whose drain sits near the 4 GHz ``vr``, with the cells at a third of their current
       density. df/dvdd is now -63, +48 and -48 MHz/V, under the 70, 60 and 80 MHz/V that the
       logic holds (four recorded attempts).
     - ``supply`` bench (diagnostic), and ``drift_supply`` met at every corner in the model
       bench. Phase spacing (1.79 ps at tt), range, overlap and power stay met. The jitter rose
       from 0.70 to 0.84 ps at ss with the DAC cells nearer weak inversion.
   * - S6
     - PICO's row at ss had 0.4 points of margin on one seed, with ``kp`` bounded by one code
       set at tt and ``ki`` ending at its limit.
     - medium
     - ``kp`` settles at a lag-1 product of 4/64 in place of zero, so the loop gain, not a
       code, is bounded. The ceiling stays at 20 as a backstop. The lag-2 product is set by
       ``kp`` and has no zero below 16 ``kp`` with this noise, and the integral path's cycle of
       latency turns its slope the wrong way, so the ``ki`` limit went from 16 to 8 ``kp``. The
       three PICO rows are judged on the worst of five named seed pairs, and PICO's excess at
       the 20 MHz flicker corner is printed.
     - ``model`` bench and the logic bench. The bandwidth is 22.7, 23.1 and 19.1 MHz at tt, ss
       and ff. PICO's excess on the worst of five seeds is 4.6 % at tt and 4.8 % at ss, while
       ff, where one ``kp`` code is 3 MHz of bandwidth, sits at 5.5 %, over the 5 % aimed at and
       within the 10 % row (notes on the lag-1 target and the lag-2 rule).
   * - S7
     - A band step in lock at the major carry is off by about 20 LSB sigma under mismatch, which
       the model never sees.
     - medium
     - The model bench measures the band steps at the carries 15 to 16, 31 to 32 and 47 to 48
       over the ten mismatch seeds with one DC run of the DAC a seed, and the temperature ramps
       carry the worst seed's errors (up to 24 LSB, 15.7 MHz at tt, and 30 LSB, 27 MHz at ff).
     - ``model`` bench: no loss of lock and no band search in the ramps at any corner. The edge
       error after a step over the worst carry reaches 146 ps at tt for a few tens of cycles
       while the lock flag holds. Unary upper band cells, which would remove it, were not built.
   * - S8
     - The temperature ramps run on block figures extrapolated over 165 K.
     - low
     - The model bench measures the DCO at the far end of the temperature range beside the
       corner's own runs (125 °C for tt), and the ramps interpolate the tuning, the P unit and
       the band steps between the two ends.
     - ``model`` bench, drift rows met at every corner, with the added CPU in the cost note.

Later runs
----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ss, -40 °C, passives 15 % low: band 0 at 3.05 GHz.
     - high
     - Base 3000 fins; faster bias start and firm disable.
     - Crossing ``ss_cold_passives_low``, ``dco`` bench.
   * - T2
     - ``sairo_top`` had no pin for the logic's ``divclk``.
     - high
     - ``divclk`` pin through a driver.
     - ``deck-logic-inputs``, ``loop`` bench.
   * - T3
     - Bandwidth and PICO figures hold only for the assumed reference floor.
     - low
     - Datasheet states the -150 dBc/Hz floor as a condition.
     - Datasheet and README.
