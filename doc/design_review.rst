.. ---------------------------------------------------------------------------
.. design_review.rst    review of the lane plan and its coverage
.. ---------------------------------------------------------------------------

==========================================
hostside-cml-tx design review of the plan
==========================================

1. Findings
===========

The plan was read against the specification by reviewers with no part in it,
who worked concrete cases by hand (headroom, range, start-up, the logic's
sequences, simulation time). Each finding below holds a failing case, the
change made to the plan, and the run or test that now covers it. Runs named
``signoff tx`` are rows of ``signoff run signoff/tx.toml``.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - Delaying both post-core streams by one clock cycle puts the post
       cursor two UI late, which closes the far-end eye at moderate codes and
       parts the model from the transistors.
     - The serialiser maps post_first[k] to main_second[k-1] and
       post_second[k] to main_first[k]. The driver inverts the post pair.
     - signoff tx, row mux_post_offset (exactly one bit), at every corner.
   * - DR-2
     - serious
     - A sign-only detector lets the duty loop settle a whole DCC step off.
       At the slow corner that step alone takes the even/odd difference
       past 20 ps.
     - A half-step cell (dcc_half) used only in calibration, and a code that
       is the mean of the trips in both swap states.
     - signoff tx, rows duty_trim_45 and duty_trim_55, at every corner, and
       the logic bench's case offset15 (model), whose 15 mV raw offset the
       chopping cancels.
   * - DR-3
     - serious
     - The detector samples its filter ripple at a fixed phase, and chopping
       does not remove it, so a short filter adds about 3 ps.
     - Filter time constant of at least 150 ns, a settling wait of 6 time
       constants, and a ripple line in the budget.
     - The detector's time constant is 192 to 294 ns over the corners. The
       duty bench prints the ripple at the sampling phase (ripple_ps) at
       every corner, and the model carries it.
   * - DR-4
     - serious
     - Without a tail the latch swing follows supply and threshold. Sized for
       slow_cold, it exceeds the off pair's threshold at the fast corners, and
       the off pair conducts backwards and clamps the held level.
     - Clock-driver low rail vsrc from a replica in the bias cell, the swing
       held to 0.55 to 0.75 V per side, and a fast_hot corner.
     - signoff tx, rows mux_swing_min, mux_swing_max and mux_held, at every
       corner.
   * - DR-5
     - serious
     - 200 simulated bits cannot hold 127 compared bits after start-up.
     - About 360 bits, codes preset, no training in the lane, and bits counted
       from the first PRBS bit at the far-end pad.
     - signoff tx, rows prbs7_bits_typical and prbs7_bits.
   * - DR-6
     - minor
     - The CPU estimate left out the faults phase.
     - Circuit faults aim at the driver bench or the model, never the lane.
     - fault_circuit_model (model_eye_height) and fault_circuit_driver
       (deemph_monotonic) in signoff tx, and the CI wall time recorded with
       the run table in the README (59 minutes for commit 01cc89f, of which
       13 for the three faults).
   * - DR-7
     - minor
     - The energy table missed the 24 clock drivers and used a non-causal
       channel for the post-tap current.
     - Table corrected to 12.9 pJ/bit.
     - signoff tx, row energy, and the energy by block in the README.
   * - DR-8
     - minor
     - XSPICE bridges default to 1 ns delays and 1 V levels, which puts the
       word on the serialiser's load edge.
     - Every bridge and d_cosim delay, threshold and level set explicitly.
     - The lane bench word source (20 ps delays, thresholds at vdd/2, high
       level at the corner's vdd).
   * - DR-9
     - minor
     - ck312 is stopped until en_clk, so registers with a synchronous reset in
       its domain leave the word unknown through reset.
     - Asynchronous assertion and a synchronised release in each domain.
     - signoff tx, row reset_unknowns (Icarus, four-state, ck312 held
       still), with rst_n both falling after time 0 and low from time 0.
   * - DR-10
     - minor
     - The worst corner for the off-pair clamp (ff, 125 C) was missing, and the
       detector's mismatch run was at typical only.
     - fast_hot corner added, detector samples at typical and slow_cold.
     - The locked corner set, and signoff tx, row detector_offset, with 20
       mismatch samples at typical and at slow_cold.
   * - DR-11
     - none
     - The MUX layout configuration was thought to need a locked limits file
       of its own.
     - No change, because a configuration with no locked file of its name is
       only noted.
     - ``signoff run signoff/mux.toml --only lock`` once the layout exists.

2. Second review
================

A second reading of the plan raised the case below.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - serious
     - PRBS7 has an odd period, so 127 compared bits show each pattern on only
       one of the two half-rate paths. A pattern that fails on the other path
       would err once in 254 bits unseen.
     - The lane compares at least 254 consecutive bits (two periods) for
       errors, eye height and eye width. With the logic in d_cosim the lane
       simulates 772 UI, so that at least 254 bits remain after the logic's
       bring-up and the driver's settling.
     - The lane bench refuses a run with fewer than 254 compared bits, and
       the project's own row prbs7_bits_both_paths holds the count to 254
       at every corner.

3. Review of the first lane and the revised plan
================================================

The first lane was run again on a clean clone at the five locked corners and
its waveforms were read. A reviewer with no part in the plan then worked the
revised logic, duty loop, model and budgets by reading and arithmetic. Each
finding below was checked against the plan, and the plan now carries the fix.

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - serious
     - With a sign-only detector both trips can fall in the same half step,
       so the rounding error of the final setting reaches one half step, not
       a quarter. At the first lane's 14 ps step that leaves under 2 ps of
       the duty budget.
     - Each trip is the last setting below the sign change, the final setting
       is (tA + tB + 1) / 2 on the 64-level grid with dcc_half kept, and the
       DCC range is cut to what 45/55 % input needs at the fast corner.
     - Logic bench cases below, above, below_plus and below_minus (model):
       the setting is exactly (tA + tB + 1) >> 1 with the zero either side
       of a half-step boundary and the trips in either order. The DAC unit
       was cut to 0.72 of a diode finger (6.1 % range at fast, 5.1 ps a
       half step at slow, clock buffer block bench). signoff tx, rows
       duty_trim_45 and duty_trim_55, at every corner.
   * - R3-2
     - serious
     - The first detector decision came before the filter had settled from
       the stopped clock's levels, which returned a wrong trip.
     - A full T_SETTLE before the first decision of each swap state and after
       every code change. The model's filter starts from the stopped clock's
       levels and its comparator has an input common-mode range.
     - Logic bench cases stop_low, stop_rails and stop_rails_reversed
       (model), and the model's assertion that every decision waits at least
       T_SETTLE and six filter time constants. T_SETTLE is 320 clk_word
       cycles against 276 for six time constants at the slow corner.
   * - R3-3
     - serious
     - The serialiser's reset holds the dividers, so ck312 cannot run before
       ser_rst is released, while the sequencer waited for ck312 before
       releasing it. Every power-up ended in a time-out.
     - ser_rst is released a fixed count of clk_word cycles after en_clk, and
       only then does T_CLK wait for ck312. The model's ck312 runs only after
       ser_rst is released.
     - Logic bench cases bringup, late_ck312 and no_ck312 (model),
       whose ck312 runs only after ser_rst is released. The lane bench
       brings the transistor lane up from reset with the real logic at
       every corner.
   * - R3-4
     - serious
     - A DCC table of three codes joined by straight lines misplaces an 80 ps
       correction by about 0.4 codes, 5.7 ps at the slow corner.
     - The model's table holds all 64 settings from one stepped clock buffer
       run at the corner.
     - The model bench's stepped clock buffer run of all 64 settings at
       the corner. The duty bench prints the transistors' figure at the
       model's setting and at both neighbours, at every corner.
   * - R3-5
     - serious
     - The distortion after the detector's tap was budgeted at 8 ps and
       measured nowhere. The pad showed 11 ps at 50 % input on the first lane.
     - The duty bench measures the driver output into the pads and the bench
       receiver and prints the distortion after the tap at 50 % input.
     - The duty bench's after_tap_ps at 50 % input, at every corner.
   * - R3-6
     - minor
     - One chopped decision costs at least 2,250 simulated bits, not 500.
     - Training runs on the model only.
     - None needed.
   * - R3-7
     - minor
     - The CPU estimate missed the slowest lane corner and the layout steps.
     - CI is budgeted at about 32 minutes.
     - CI wall time, recorded with the results table in the README. The CI
       run of commit 01cc89f took 59 minutes on 8 cores, over this budget,
       with each lane corner at about 20 CPU minutes on the merged MUX
       netlist with KLU.
   * - R3-8
     - minor
     - Neither the duty bench nor the model printed the filter's ripple or
       time constant.
     - Both come from the detector's block run at the corner into the model,
       and the duty bench prints the ripple.
     - The model bench's detector characterisation at the corner, and
       the duty bench's ripple_ps at every corner.
   * - R3-9
     - minor
     - The MUX output dips at each selector hand-over between equal bits and
       the latch outputs kick above vdd at each clock edge. Nothing bounds
       either.
     - Measure both, find the cause and bound them in rows of the project's
       own.
     - signoff tx, rows mux_handover_dip (MUX output, at most 50 %),
       mux_handover_dip_predriver (pre-driver output, at most 5 %) and
       mux_kick (at most 0.39 V above vdd), at every corner, judged by
       the mux bench of ``signoff run signoff/tx.toml`` on the extracted
       MUX. The cause was found on the schematic. The drivers conduct
       only near the top of the clock swing, so the buffers' 22 ps of
       overlap at mid-rail is a gap of 12 ps at 0.9 V (typical), in which
       both selector source nodes float. The highest kick is on latches 1
       and 3, where a serialiser data edge at the hand-over couples through
       the sense pair's gate-drain capacitance. The pre-driver stays fully
       switched and its output dips by less than 1 % of its swing, so the
       circuit is unchanged. A first stage with more overlap halved the MUX
       dip but took 15 mV of least swing at slow_cold and did not lower the
       pre-driver's dip.
   * - R3-10
     - minor
     - About 3.8 pJ/bit of the slice is the bench clock's current in the
       clock input's 50 ohm terminations to vdd.
     - The clock input terminates 100 ohm across the pair, with the centre
       tap decoupled to vss by 9.6 pF, and is DC-coupled, so the host clock
       sets the common mode and none of its current flows in vdd_clk.
     - The lane's energy row at typical on the extracted MUX, with the energy
       by block (vdd_clk 4.41 to 0.57 pJ/bit, slice 14.82 to 10.98 pJ/bit,
       ``signoff sim`` of the lane before and after). The duty bench at
       every corner, and the lane at slow_cold, where the host clock's
       common mode is lowest (0.74 V).
   * - R3-11
     - serious
     - A model that sums one pulse response for every bit over-reads the
       lane's eye by 13 to 18 % when even and odd UIs differ.
     - The model places each bit's edge response at its own UI start, taken
       from the clock table's high times at the DCC setting.
     - signoff tx, row model_agreement, at every corner. The lane
       prints its even/odd difference at the pad beside the one the model
       assumes at the same setting (evenodd_lane_ps, model_evenodd_ps).

4. Review of the second release's plan
======================================

The first release was run again whole on a clean clone, and a reviewer with
no part in the plan read the plan for the second release (run time,
three-tap FFE, energy, jitter) by reading and arithmetic with that run's
logs. Each finding below was checked against the logs and the netlists, and
the plan now carries the fix. Findings whose part is not built yet are
listed with the run that will cover them.

.. list-table:: Findings of the fourth review
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - serious
     - Cutting the lane's bring-up alone leaves CI near 300 CPU minutes,
       over 120 minutes on a machine with 2 cores.
     - The budget is CPU minutes over the whole of CI (at most 200), built
       from measured figures. The lane starts at its operating point, and
       the model steps, the duty bench and the faults' benches are cut.
     - Every simulating bench prints cpu_s, and ``.ci/run`` prints the CPU
       minutes of each phase and of the whole run (README section 14). The
       CI run of commit abcd6a3 took 293.1 CPU minutes, and a second run of
       the same code 272.6, against 346 for the first release. With the
       three-tap FFE the CI run of commit 73ec8ac took 402.0 (360.2 for
       commit 22e95ff), and after the energy cut the CI run of commit
       c83ef27 took 348.4, so the 200 are missed and stand in the pending
       list.
   * - R4-2
     - serious
     - One .noise run of the clock path at one DC point reads near zero
       jitter.
     - Each stage at its own crossing, integrated to ten times its
       bandwidth and divided by its slope.
     - Model steps at every corner (``model/jitter.py``), CI run of commit
       c83ef27: nine stages from the input termination to one clock
       driver, 0.356 to 0.646 ps rms in quadrature, which the BER estimate
       takes (ber_rj_ps). The method's test on a resistively loaded CML
       stage is ``tests/test_jitter.py``. The seeded trrandom transient of
       the clock path at typical over 1,000 edges (``make jitter-check``,
       commit b3a2289) gives 0.184 and 0.131 ps on rising and falling edges
       against the sum's 0.426 ps, so the stage sum reads high by 2 to 3
       times and the estimate errs on the safe side (README section 7.1,
       failure note 15.11).
   * - R4-3
     - serious
     - The energy levers cannot reach 7 pJ/bit.
     - Target at most 8 pJ/bit, pre-path mirrors gated, Im about 5.45 mA.
     - signoff tx, CI run of commit c83ef27 (MUX extracted): the slice
       takes 7.61 pJ/bit at typical at the model's codes with Im 5.46 mA,
       the MUX latches at half current and the clock stages halved, and
       the eye is 116.6 to 135.8 mV over the corners, so the project's row
       eye_height_margin (at least 110 mV) is met. The energy by supply
       domain is in README section 2. Before the sizing, the clock stages
       took 0.475 pJ/bit of vdd_mux's 3.23 at typical, and 0.248 of 1.63
       after (``benches/blocks/mux_clock_share.sp``, schematic, with the
       clock buffers on a supply of their own and the latch current
       flowing).
   * - R4-4
     - serious
     - A third core on the shared first clock stage changes every core's
       hand-over overlap.
     - Each core gets its own first clock stage behind one gating stage.
     - signoff tx, mux bench at every corner with en_pre high and low
       (extracted MUX, CI of commit 73ec8ac). The three cores' overlaps
       agree within 0.07 ps at every corner: 10.55 to 26.56 ps at mid-rail
       and a gap of 8.66 to 34.62 ps at 0.9 V. Held level at least 0.600 V,
       dip at most 27.3 %, pre core's lead on main 397.4 to 398.4 ps, rows
       mux_swing_min to mux_pre_offset met. The per-core figures are in
       README section 8.2.
   * - R4-5
     - minor
     - The bring-up bench ran at typical and slow_cold only, short of
       125 °C.
     - typical, slow and slow_cold.
     - signoff tx, row bring_up_ready_after_settled at typical, slow and
       slow_cold, from the bring-up bench on transistors with the MUX
       extracted. In the CI run of commit abcd6a3 ready rose 65.9, 77.4
       and 37.1 ns after the driver current settled.
   * - R4-6
     - minor
     - en_pre taken combinationally from pre ≠ 0 can glitch on a code
       change.
     - en_pre from a flop on clk_word.
     - signoff tx, logic bench case pre_step (CI of commit 73ec8ac, 35
       cases, 0 failures): the pre code stepped 1 to 2, 2 to 1, 1 to 0 and
       0 to 2 with every edge of en_pre counted and required to fall on an
       edge of en_drv.
   * - R4-7
     - minor
     - The driver's worst low level was figured with 50 ohm terminations.
     - Corrected to 0.78 V at slow_cold with the wcs rppd.
     - signoff tx, driver bench at every corner, row
       driver_headroom_three_taps (at least 0.60 V). With pre 7 and post 15
       on one side the static low level is 0.832 V at slow_cold and 0.823
       to 0.912 V over the corners (CI of commit 73ec8ac), above the plan's
       0.78 V because the tails at slow_cold run about 12 % short of 8 mA.
   * - R4-8
     - minor
     - Halving the latch current doubles the RC of the latch outputs.
     - Checked at slow_cold on the extracted cores.
     - signoff tx, mux bench at every corner on the extracted cores, CI run
       of commit c83ef27. The latch outputs carry 5.4 to 13.6 fF of
       extracted wire with 2.7 kohm loads. At slow_cold no bit is in error.
       There the extracted cores' swing and held level are about 36 mV
       below the schematic's and the hand-over dip about 4 points higher
       (mux bench on both netlists with the circuits of the CI run), and
       every row holds: least swing 0.585 V over the corners (at least 0.55 V),
       greatest 0.706 V at slow_cold (at most 0.75 V), held level 0.596 V
       or more, dip 33.3 % at slow_cold (at most 50 %).
   * - R4-9
     - minor
     - A change of en_pre steps the vsrc load by about 0.7 mA.
     - A pre change is taken only while en_drv is low.
     - signoff tx, logic bench cases pre_step and pre_held (CI of commit
       22e95ff): a pre code written while en_drv is high is held, and taken
       on the first clk_word edge with en_drv low. The register description
       in the datasheet (section 3.3) states the rule. The step is larger
       than the plan's: the pre core draws 3.1 to 3.6 mA from vddc with
       en_pre high (mux bench).

5. Review of the third release's plan
=====================================

The second release was run again whole on a clean clone (CI of commit
e91e20b, 155.9 CPU minutes and 32.7 minutes on 8 unshared cores), and a
reviewer with no part in the plan read the specification and the plan's
third release (the driver drawn, least-energy training, the clock path
drawn, run time without shared model steps) against the circuits, benches,
faults and logs. Each finding was checked against the files named, and the
plan now carries the fix. Findings whose part is not built yet say which
part they wait for.

.. list-table:: Findings of the fifth review
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1
     - serious
     - Once the driver has its layout key its devices are renumbered, so
       the driver bench's probe of a pre-pair device voids the run at
       every corner, and both circuit faults patch a schematic that is no
       longer simulated.
     - No bench reads a device inside a drawn block. The pre DAC's current
       is a difference of supply currents between pre codes and en_pre
       states. Both circuit faults move to the bias cell, which stays a
       schematic, as one mirror unit written where five belong.
     - signoff tx, driver bench at every corner on the extracted driver,
       and fault_circuit_model (model_eye_height) and fault_circuit_driver
       (deemph_range) caught at every corner with the driver drawn, CI of
       commit 051a116 (faults 3 of 3). A patched copy at typical gave a
       model eye of 31.1 mV and a de-emphasis of 1.71 dB at code 15 on the
       extracted driver. Failure note 16.4. With the swing code the
       driver mirrors became swing DACs, so both faults moved to the
       pre-driver mirrors (XPPRM and XPPRP, one unit where five belong) and
       were caught at every corner in the CI run of commit bbb91d7 (model
       eye 10.5 to 23.8 mV at swing code 15, faults 3 of 3).
   * - R5-2
     - serious
     - The clock buffer's centre-tap capacitor is one cap_cmim of
       6,400 µm², over the kit's largest MIM device (rule MIM.g), so a
       drawn clock buffer fails DRC.
     - Two devices of 80 × 40 µm, with the rule named beside them.
     - Not covered yet. It waits for the drawn clock buffer.
   * - R5-3
     - serious
     - A pick target of the 110 mV row plus the model's stated error cannot
       be known at pick time, and where no swing code reaches it the pick
       is undefined and the model bench would crash.
     - A fixed target of 115 mV printed with the pick, and the top swing
       code with its best (pre, post) pair where none reaches it.
     - signoff tx, lane at the model's codes at every corner (eye 113.7 to
       118.1 mV at swing codes 8 to 12, CI of commit bbb91d7), and make
       crossed on commit 69c33bc at every crossing at its own codes (111.7
       to 116.4 mV; at slow_hot_fast_rc no code reached the target, the
       pick fell back to swing code 15 and the lane gave 111.7 mV). The
       model bench under fault_circuit_model falls back to swing code 15
       and prints its eye (16.2 mV at typical) without failing itself. In
       the CI run of commit 361f405 the faulted model bench stopped at
       slow_cold, because a short edge run missed the main step's tail, so
       the fault did not count as caught. The model steps now run every
       edge run whole in that case (failure note 17.14), and the CI run of
       commit bbb91d7 caught the fault at every corner (faults 3 of 3). The target is
       judged at the lane's sampling phase (failure note 17.11).
   * - R5-4
     - serious
     - The bring-up from reset at slow_cold alone leaves 125 °C without a
       transistor bring-up.
     - The bring-up runs at slow and slow_cold, typical drops out, and the
       driver's wake-up is measured at every corner on a driver block bench
       against the sequencer's wait.
     - signoff tx, bring_up at slow and slow_cold (row
       bring_up_ready_after_settled, 69.7 ns of margin at both) and
       driver_wake at every corner (row driver_wake_margin, at least 0 ns:
       69.2 to 76.7 ns), CI of commit 051a116 (README section 2). With
       the swing code the wake-up runs at swing code 0, the slowest: 54.7
       to 65.5 ns of margin, CI of commit bbb91d7.
   * - R5-5
     - serious
     - Without shared steps the CPU budget absorbs neither the model steps
       of every bench nor the swing codes.
     - The lanes run only the steps that their codes and comparison need
       (training, edge responses, DAC steps, pick), and the real-load,
       jitter and noise steps are the model bench's alone. Edge responses
       at the end swing codes only, once the swing code exists.
     - Each lane bench prints the CPU of its own model steps
       (model_cpu_s, 88 to 103 CPU s a corner against 169 to 216 in the
       model bench), and ``.ci/run`` prints the whole run's CPU minutes and
       their ratio to the typical lane's: 183.6 CPU minutes, 27.3 times
       the typical lane's 403.9 CPU s, CI of commit 051a116 on a clean
       clone with nothing else running (README section 14). With the
       swing code (edge responses and DAC steps at swing codes 0 and 15,
       the weights of the codes between from every fifth code, the middle
       codes checked once by make swing-check outside CI) CI took 205.1 CPU
       minutes for commit 361f405 and 234.3 for commit bbb91d7, over the
       budget, which stays in the pending list (ci_cpu_minutes).
