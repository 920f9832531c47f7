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
     - Built in the clock buffer. The loop, the duty bench and the logic case
       with a 15 mV detector offset are not built yet (signoff/pending).
   * - DR-3
     - serious
     - The detector samples its filter ripple at a fixed phase, and chopping
       does not remove it, so a short filter adds about 3 ps.
     - Filter time constant of at least 150 ns, a settling wait of 6 time
       constants, and a ripple line in the budget.
     - Not built yet (detector and duty benches, signoff/pending).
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
     - CI wall time, recorded with each run table in the README.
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
     - Not built yet (reset test, signoff/pending).
   * - DR-10
     - minor
     - The worst corner for the off-pair clamp (ff, 125 C) was missing, and the
       detector's mismatch run was at typical only.
     - fast_hot corner added, detector samples at typical and slow_cold.
     - The locked corner set. The detector row is not built yet.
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
       errors, eye height and eye width, and simulates 360 bits with
       bench-fed words. With the logic in d_cosim the run must grow to about
       500 bits (not built yet).
     - The lane bench refuses a run with fewer than 254 compared bits, and
       the project's own row prbs7_bits_both_paths holds the count to 254
       at every corner (289 to 290 bits).
