.. ---------------------------------------------------------------------------
.. failures.rst    design and bench failures met on the way
.. ---------------------------------------------------------------------------

=============================
hostside-cml-tx failure notes
=============================

Each note gives the symptom, its cause, the fix and the run that showed it.

1. Benches
==========

1.1 Word source bits reversed
-----------------------------

:Symptom: A word source that drove 8'h01 raised the pin of bit 7, not bit 0.
:Cause: d_cosim maps the first net of a vector port to the most significant
        bit of the Verilog vector.
:Fix: The lane bench lists the word nets from bit 7 down to bit 0.
:Run: ngspice d_cosim trial of the word source alone, constant word, typical.

1.2 Second VVP in one run
-------------------------

:Symptom: ngspice stopped with a segmentation fault after "This VVP
          simulation has already run and can not be reused".
:Cause: Icarus' simulation engine is loaded once a process, so two d_cosim
        instances with ``simulation="ivlng"`` cannot share a run.
:Fix: The behavioural lane instantiates the bench word source inside its
      Verilog serialiser, so that run holds one VVP. The transistor lane has
      only the word source.
:Run: ``make lane-behavioural`` at typical.

1.3 Lane run time
-----------------

:Symptom: The first transistor lane run of 400 bits was stopped after 20
          minutes at typical with no result.
:Cause: Any XSPICE element makes ngspice lower trtol from 7 to 1, which
        doubled the time points, and a 4 ps time step capped every step.
:Fix: ``.option xtrtol=7`` in the lane deck, because the word source has
      1.6 ns of setup and needs no event accuracy, and a 20 ps time step.
      The run at typical now takes about 9 minutes for 360 bits.
:Run: 10 ns lane excerpts at typical with ``rusage all`` (1292 time points
      and 86 s before, 696 and 48 s after).

1.4 Reset edge missed at time zero
----------------------------------

:Symptom: An Icarus trial of the lane's logic wrapper with rst_n low from
          time zero left every output unknown for the whole 300 ns run.
:Cause: The reset synchronisers assert on the falling edge of rst_n. A
        signal that is low from time zero has no falling edge, so no flop
        was ever reset.
:Fix: The lane bench starts rst_n high, pulls it low at 0.1 ns and releases
      it at 2.6 ns, between two clk_word edges.
:Run: Icarus bring-up trial of ``benches/lane_logic.sv`` with an ideal
      ck312, typical timing.

1.5 Behavioural lane compared its preamble
------------------------------------------

:Symptom: ``make lane-behavioural`` gave 8 errors and an eye of -178 mV
          after the lane bench began comparing from the settled time at any
          PRBS7 phase.
:Cause: The bench word source sends six 1010 words ahead of the seed, and
        the settled time fell inside them.
:Fix: Bench-fed words are still found by alignment from the seed. Only the
      logic's stream, whose first PRBS7 words leave before en_drv, is
      compared from the settled time at the phase it has. The behavioural
      lane is back to 0 errors (298 bits, 82 mV).
:Run: ``python3 benches/lane.py --local typical --behavioural``.

1.6 Driver start-up inside the compared bits
--------------------------------------------

:Symptom: The first transistor lane with the logic gave 6 errors in 289
          bits, an eye of 8.6 mV and 0.26 UI at typical (post code 10,
          setting 32). The errors were the first compared bits, at about
          0 mV.
:Cause: After en_drv the driver's supply current rises over about 40 ns,
        and bits were compared from 5 ns after en_drv. Its means over 3.2 ns
        were 0.14 mA 2 ns after en_drv, 2.7 mA after 10 ns, 4.3 mA after
        20 ns and 5.2 mA after 40 ns, against 5.35 mA at the end. The first
        lane held its enables high from time zero, so it never showed this.
:Fix: Bits are compared from the time when the driver current, averaged
      over 9.6 ns, stays within 2 % of its mean over the last 38.4 ns of the
      run, and at least 5 ns after en_drv. The run was lengthened by 40 ns
      to keep 254 compared bits. The same run then gave 0 errors, 309 bits
      and 165.9 mV. With the faster enable of note 5.5 the lane at slow
      still settled 53 ns after en_drv and kept only 270 bits, so the run
      now allows 80 ns. ready now follows en_drv by 16 clk_word cycles.
:Run: ``python3 benches/lane.py --local typical --codes 10 32``, before and
      after.

1.7 Operating point failed at slow_cold with setting 53
-------------------------------------------------------

:Symptom: A local duty run at slow_cold with setting 53 from t = 0 (45 %
          input) stopped with "Transient op failed, timestep too small"
          after gmin and source stepping had failed. The same corner with
          settings 56 and 32 had converged.
:Cause: The DC solution of the whole lane at slow_cold does not converge
        from every DCC setting. It was not traced further.
:Fix: Every duty run now starts at mid-scale, whose operating point
      converges at every corner, and moves to its first setting at 1 ns,
      14 ns before the first measured cycle. The five signoff corners were
      run before this change.
:Run: ``python3 benches/duty.py --local slow_cold --settings 53,10``
      (build/duty/slow_cold).

1.8 Compared bits began inside the settling window
--------------------------------------------------

:Symptom: At fast_hot the lane's eye was 173.7 mV against the model's
          191.8 mV over the same bits (10.4 %, against 1.0 to 1.3 % at the
          other corners), and its width 0.897 UI. The far-end levels of the
          first bits, 123 to 126 ns, were 79 to 91 mV against 94 mV and more
          in every later 16 ns, and the eye showed a few low traces.
:Cause: The settled time was the start of the first 9.6 ns window whose mean
        driver current lies within 2 % of the final mean. A window's mean
        reaches that while its first samples are still short of it, and the
        driver current at 124 ns, 14 ns after en_drv, was 5.84 mA against
        6.11 mA (4.4 % short).
:Fix: The settled time is the end of that window (txmeas.link.settle_time).
      The run keeps at least 290 compared bits at every corner.
:Run: the lane at fast_hot of the CI run of commit b6df3d5, with the
      waveform written again from its own run folder.

2. Serialiser
=============

2.1 Reset cleared the wrong node
--------------------------------

:Symptom: After reset release mfb fell on the first ckp edge while mf stayed
          low.
:Cause: The clear forced the master node low, so the open slave released to
        one.
:Fix: The master uses a NAND set with the inverted reset and the slave a NOR
      clear with reset. The swapped reset buffer outputs, which held the
      counter in reset, were corrected at the same time.
:Run: ``tools/serialiser_run typical``, first run.

2.2 Bit error at slow_cold
--------------------------

:Symptom: One bit of mf was wrong for word 0x14, and the clock-to-output
          moved from 188 to 266 ps with the data.
:Cause: The load multiplexer and a two-stage load strobe fed the large output
        flip-flops directly, so data arrived late.
:Fix: The strobe comes from a flip-flop with one inverter to its complement,
      and a retiming rank feeds the output flip-flops (one ckp cycle more
      latency).
:Run: ``tools/serialiser_run slow_cold``.

2.3 True and complement skew
----------------------------

:Symptom: 25 ps between rising and falling outputs at typical, and 14.5 ps on
          mfb and psb at slow.
:Cause: A weak output pull-down, and at slow a 0.3 um master pass gate with a
        shared small inverter that left the master settling 83 ps before the
        edge.
:Fix: Output inverters of 2.6 um NMOS and 2.2 um PMOS, a 0.6 um master pass
      gate and a medium inverter on the retimed data. Skew is 1 ps at typical
      and 4 ps at slow.
:Run: ``tools/serialiser_run typical`` and ``slow``.

2.4 Capture hold time
---------------------

:Symptom: The word capture needed 240 to 320 ps of hold.
:Cause: The capture clock inverters were too small for their 18 fF load, so
        the inverted capture clock lagged.
:Fix: Line-driver inverters on both capture clocks. The hold needed is now 39
      to 119 ps against more than 1.6 ns available.
:Run: ``benches/blocks/serialiser_window_tb.sp`` at every corner.

2.5 Race at reset release
-------------------------

:Symptom: A MUX bench that released rst in the middle of a ckp high phase saw
          a runt pulse on ck312 with a 2 ps time step, and the first full
          ck312 rise moved by one ckp edge between 2 ps and 10 ps steps.
:Cause: rst was released straight into the dividers. During the high phase
        a divider's master node is held only by its keeper, so a release
        there let the divider either take its input at once or wait an edge.
:Fix: A two-stage reset synchroniser (assert asynchronous, release on a ckp
      rising edge and passed on at the next falling edge), so the dividers
      leave reset while ckp is low, and light reset nets of their own.
      ck312 now first rises on the third ckp edge after release, with no
      runt at any of eight release phases at typical, slow_cold and
      fast_hot.
:Run: ``tools/serialiser_reset_run`` at typical, slow_cold and fast_hot,
      2 ps and 10 ps steps.

2.6 Release inside the synchroniser's setup window
--------------------------------------------------

:Symptom: At slow_cold a release 50 ps before a ckp rising edge starts ck312
          on the fourth edge instead of the third, cleanly and alike at both
          time steps.
:Cause: The release reaches the first synchroniser stage inside its setup
        time. Every synchroniser has such a window, so the start edge is
        known only to one ckp cycle. The lane bench aligns on the received
        bits and is not affected.
:Fix: No circuit change. The reset check now passes the release phases when
      ck312 has no high or low time under 1.4 ns and no runt at any phase,
      and when every phase starts ck312 on the earliest start edge or on the
      ckp edge after it. Start edges that lie two or more edges apart still
      fail.
:Run: ``tools/serialiser_reset_run slow_cold`` and ``typical``, schematic,
      eight release phases at 2 ps and 10 ps steps each. At slow_cold ck312
      starts on the third ckp edge at seven phases and on the fourth at the
      release 50 ps before a ckp rising edge (2.57 ns), at both steps, and
      the check passes. At typical every phase starts on the third edge. The
      shortest high and low times are 1676 ps and 1524 ps at slow_cold and
      1650 ps and 1549 ps at typical, with no runt at either corner.

3. Clock buffer
===============

3.1 Converters added 85 ps of even/odd difference
-------------------------------------------------

:Symptom: With 45 % input duty ckp came out at 39.7 %, and ckn was also
          short.
:Cause: Each mirror-load converter is slow on the edge that waits for its
        mirror (72 ps against 36 ps), and both output chains took that edge.
:Fix: A cross-coupled pair after the first CMOS stage, so each transition
      waits for both converters.
:Run: ``benches/blocks/clkbuf_tb.sp`` at typical.

3.2 DCC step grows towards the slow corner
------------------------------------------

:Symptom: About 14 ps of even/odd difference a step at slow against 8.9 ps at
          fast, where the plan allows 10.4 ps at slow.
:Cause: The CML output moves about 2 ps of high time a code at every corner,
        and the converters and CMOS stages multiply that by 2.5 to 5, more
        where they are driven less hard.
:Fix: None found. A second limiting stage (24 ps a step at slow), a cap_cmim
      load and larger converters were tried. The largest LSB that still gives
      8 % of range at fast was kept. With dcc_half the rounding is about
      7 ps, which leaves about 1.8 ps of the duty budget's margin.
:Run: ``benches/blocks/clkbuf_tb.sp`` at every corner, variants in
      build/clkbuf/var_*.

3.3 Common duty error changed sign over temperature
---------------------------------------------------

:Symptom: The duty error common to ckp and ckn, which the detector cannot
          see, swung sign between corners with three inverter stages.
:Cause: The PMOS to NMOS strength ratio moves with temperature.
:Fix: Four stages, so every output edge passes two PMOS and two NMOS edges.
      Up to 8 ps remains at the fast corners.
:Run: ``benches/blocks/clkbuf_tb.sp`` at every corner.

3.4 Current with the clock disabled
-----------------------------------

:Symptom: 97 uA at typical and 160 uA at fast_hot with en_clk low.
:Cause: Pulling one converter output low fought the unbiased converter.
:Fix: Both converter outputs are pulled high and the ckp side is gated by a
      NAND on en_clk. The off current is 0.1 uA at typical.
:Run: ``benches/blocks/clkbuf_enable.sp`` at typical and fast_hot.

3.5 DCC step too coarse at the slow corner
------------------------------------------

:Symptom: On the clkbuf block bench the DCC moved the detector's tap (ckp
          less ckn, even/odd) by 6.8 to 6.9 ps a half step near the 45 and
          55 % trim points at slow, so 13.6 ps a code. Its range was 13.3 %
          of duty at slow and 8.55 % at fast. With rounding budgeted at one
          half step this left under 2 ps of the 20 ps duty budget.
:Cause: The LSB had been sized for 8 % of reach at fast (note 3.2), which is
        more than 45/55 input needs once the buffer's own error is taken
        into account. The tap has almost no mid-scale error (under 1 ps at
        every corner run), because the error of the CMOS stages is common
        to ckp and ckn and the detector does not see it.
:Fix: Every DAC finger (binary cells, half-step cell, fixed half cell) went
      from 1 um to 0.75 um wide at 2 um length. The weights stay exact
      ratios of each other, and the range drops to 0.70 to 0.72 of its
      former value. The range at fast is now 6.14 %, the half step beside
      the trim points is 5.05 ps at slow (10.1 ps a code) and the DAC is
      monotonic at every corner.
:Run: ``tools/spicerun CORNER benches/blocks/clkbuf_tb.sp`` before and
      after, read by ``tools/clkbuf_check.py``.

3.6 Reduced steps at the DAC's upper carries
--------------------------------------------

:Symptom: The half steps from setting 15 to 16, 31 to 32 and 47 to 48 are
          about 0.6 of their neighbours (3.0 to 3.5 against 5.0 ps at slow
          after the resize, 3.4 to 4.1 against 6.9 ps before it). The carry
          from 7 to 8 is only slightly short.
:Cause: Not isolated. Bits 3 and 4 act about 0.2 units short of 8 and 16
        units. Their switches carry 4 to 8 times the current density of the
        lower bits' switches, so their source nodes sit lower, which is the
        suspected cause.
:Fix: None. Every step stays positive at every corner, and a short step only
      makes rounding finer at that point.
:Run: As in note 3.5.

3.7 Block bench chose the trim code on ckp alone
------------------------------------------------

:Symptom: ``tools/clkbuf_check.py`` put the 55 % trim point at fast 3 half
          steps from the bottom end after the resize, which read as too
          little range.
:Cause: The check took ckp's own high-less-low time, which carries the duty
        error common to ckp and ckn (8.5 ps at fast). The detector compares
        ckp with ckn and cancels that part, so the loop's trim point lies
        elsewhere.
:Fix: The check uses the differential figure (ckp less ckn, halved), as the
      detector does, and prints the common part beside it. The trim points
      at fast moved to 6 and 58, 6 half steps from either end.
:Run: ``tools/spicerun fast benches/blocks/clkbuf_tb.sp`` after the resize,
      read by ``tools/clkbuf_check.py``.

4. MUX cores and bias
=====================

4.1 Outputs bumped at every clock edge
--------------------------------------

:Symptom: Outputs rose to 1.33 V, above vdd, and the swing was 0.36 to
          0.58 V.
:Cause: One-stage clock buffers gave 140 ps edges. The drivers switch near
        vsrc plus a threshold, so one source node was released before the
        other was caught.
:Fix: Two-stage buffers, the first falling slightly faster than it rises.
:Run: ``benches/blocks/mux_core.sp`` at typical.

4.2 Held level broken at slow_cold
----------------------------------

:Symptom: Least swing 0.47 V and held level 0.50 V at the fifth latch and the
          outputs.
:Cause: The clock drivers of adjacent latches overlapped by 94 ps, so the
        fifth latch kept sensing after the fourth had opened.
:Fix: Second-stage NMOS 4 to 10 um and first-stage PMOS 4 to 6 um, which cut
      the overlap to 17 ps.
:Run: ``signoff sim signoff/tx.toml mux --corner slow_cold``.

4.3 Replica loop offset at slow_cold
------------------------------------

:Symptom: vsrc sat 20 to 50 mV above the replica under load, so the latch
          current was about 12 % low.
:Cause: The PMOS-input error amplifier left saturation at a 0.15 V input.
:Fix: Follower level shifters into an NMOS-input amplifier. The offset is now
      between -6 and +12 mV.
:Run: ``benches/blocks/bias_step.sp`` at slow_cold and fast_hot.

4.4 Ringing in the vsrc loop
----------------------------

:Symptom: 29 % undershoot after a load step at fast_hot.
:Cause: A 2 um PMOS mirror load put a pole near the crossover.
:Fix: An 8 um by 1 um mirror and a 0.94 pF dominant pole. The undershoot is
      now 0.8 %.
:Run: ``benches/blocks/bias_step.sp`` at fast_hot.

4.5 Mirror outputs low at the slow corners
------------------------------------------

:Symptom: The ib outputs gave 90.6 uA at slow and slow_cold.
:Cause: The PMOS diode needs 0.84 V at slow_cold, which left the NMOS feeding
        it 0.17 V less drain voltage than the reference diode.
:Fix: 2 um channels on every mirror. The outputs are now 92.9 to 105 uA.
:Run: ``benches/blocks/driver_biascell.sp`` and ``bias_alone.sp``.

5. Pre-driver and driver
========================

5.1 Main tail short of 8 mA
---------------------------

:Symptom: 7.59 mA at typical and 7.10 mA at slow_cold.
:Cause: The tail runs at 0.29 to 0.40 V of drain voltage against 0.6 V on
        its diode.
:Fix: Both diodes narrowed by 3 %.
:Run: ``benches/blocks/driver_headroom.sp`` at typical, slow_cold and
      fast_hot.

5.2 De-emphasis at code 0 near its limit
----------------------------------------

:Symptom: -0.463 dB at slow against the -0.5 dB limit.
:Cause: At 0.4 V of pre-driver swing the 96 um pair switched late in the
        pre-driver's settling.
:Fix: Pre-driver swing 0.5 V, stage currents 5 % higher and the main pair
      88 um. The slow corner now gives -0.27 dB.
:Run: ``signoff sim signoff/tx.toml driver --corner slow`` before and after.

5.3 Return loss read off the band edge
--------------------------------------

:Symptom: The least return loss was reported at 1.24 GHz.
:Cause: A logarithmic ac sweep has no point on 1.25 GHz.
:Fix: A linear sweep in 10 MHz steps from 10 MHz to 5 GHz.
:Run: ``signoff sim signoff/tx.toml return_loss --corner typical``.

5.4 Driver not settled at slow_cold
-----------------------------------

:Symptom: The lane at slow_cold stopped with "v does not settle before the
          tail". Its driver current, averaged over 9.6 ns, rose from
          0.12 mA at en_drv to 2.3 mA after 40 ns and 3.9 mA after 160 ns,
          and was still rising when the run ended 164 ns after en_drv. The
          far end had no errors, but its eye grew from 73 mV (309 bits from
          150 ns) to 130 mV (the last 159 bits).
:Cause: Each tail mirror of the driver takes its gate through a 1 um
        transmission gate (XMGM1, XMGM2 and XMGP1, XMGP2 in
        ``circuits/driver.sp``). At slow_cold the gate node sits near
        0.54 V, so the NMOS half is off and the PMOS half conducts weakly,
        and it charges the 640 um main tail's gate slowly. In a scratch
        driver run at slow_cold (both pre-drivers, driver and pads, ideal
        100 uA references, en_drv stepped at 2 ns) the current came within
        2 % of its final value 247 ns after en_drv. With the main tail's two
        pass gates widened to 10 um it did so after 75 ns.
:Fix: The bench compares no bits while the driver is still starting,
      and allows 45 ns from en_drv to the settled driver. The driver's
      enable was made faster (note 5.5), and the sequencer now waits 16
      clk_word cycles after en_drv before it raises ready.
:Run: ``signoff sim signoff/tx.toml lane --corner slow_cold`` (33 min 30 s),
      and the scratch driver decks, as drawn and with the wide pass gates,
      through ``tools/spicerun slow_cold``.

5.5 Driver enable settling
--------------------------

:Symptom: After en_drv rises, the driver's supply current took about 247 ns
          to come within 2 % of its final value in a scratch driver run at
          slow_cold and about 40 ns in the lane at typical. The enable bench, with the bias cell as
          the current source and en_drv through 200 ohm, gives 359 ns for
          the driver and 92 ns for the pre-drivers at slow_cold.
:Cause: Every tail gate takes its bias from a mirror diode through a 1 um
        transmission gate (XMGM1 and XMGM2 for the 640 um main tail, XMGP1
        and XMGP2 for the post DAC, XMT1 and XMT2 in each pre-driver). At
        slow_cold the tail gates settle at 0.54 V (main), 0.58 V (post DAC)
        and 0.61 V (pre-driver), near mid-rail, where neither half of the
        gate is well on. The large tail gates then charge through that
        resistance.
:Fix: The pass gates are widened to 40 um for the main tail, 20 um for the
      post DAC and 8 um for each pre-driver, and the en_b inverters to
      8/4 um in the driver and 2/1 um in the pre-driver to drive them. The
      pass gates carry no dc current, so the operating point does not move.
      The settle times of the supply currents to 2 % of final, from en_drv
      at vdd/2, are listed below.

      ==========  =============  =============  =============  =============
      Corner      Driver before  Driver after   Pre before     Pre after
      ==========  =============  =============  =============  =============
      typical     49.6 ns        19.0 ns        9.7 ns         3.5 ns
      slow        84.8 ns        23.0 ns        18.6 ns        5.0 ns
      slow_cold   358.7 ns       20.1 ns        92.0 ns        8.6 ns
      fast        33.8 ns        16.4 ns        5.6 ns         2.9 ns
      fast_hot    34.1 ns        20.4 ns        5.7 ns         3.8 ns
      ==========  =============  =============  =============  =============

      The final supply currents agree within 0.02 % at every corner (driver
      10.27 mA and pre-drivers 2.99 mA at slow_cold). The cells now load
      en_drv with 120 to 145 fF, against 13 to 15 fF before, and the 10 to
      90 % rise at the pin through 200 ohm grows from 41 ps to 97 to
      107 ps. With en_drv low at fast_hot the driver side draws 39.4 uA
      (39.1 uA before) and the pre-drivers 6.1 uA, all of it off-state
      leakage of the tails at 125 C. The pads take no part (39.4 uA without
      them).

      The table below compares the sign-off figures with those before the
      change.

      ================================  ==========  ==========
      Figure                            Before      After
      ================================  ==========  ==========
      De-emphasis at code 15            9.08 dB     9.12 dB
      De-emphasis at code 0             -0.11 dB    -0.07 dB
      Largest de-emphasis step          0.69 dB     0.69 dB
      Least de-emphasis step            0.58 dB     0.58 dB
      Return loss at typical            24.0 dB     24.0 dB
      ================================  ==========  ==========

      The driver figures are at slow_cold. The operating point is the same
      (tail gates at 0.54149 V and 0.57958 V in both). The shift comes from
      the data edges. Each edge kicks the tail gates down by about 12 mV
      through the tails' gate-drain capacitance, and with 1 um pass gates
      they recovered so slowly that the mean main and post tail gates sat
      0.8 mV and 1.2 mV below their diodes. With the wide gates the
      difference is under 0.05 mV, and the driver current at code 10 on the
      bench rises from 9.09 to 9.15 mA. Every row still holds its limit.

      The pass gates no longer set the wake-up time. Gates of 400 and
      200 um gave 25.5 ns at slow_cold and 25.1 ns at typical, no faster,
      most likely because their own channel charge drains the node as they
      turn on. Ideal 100 uA sources in place of the bias cell gave 19.7 ns
      against 20.1 ns at slow_cold. The main tail holds 0.72 pC of gate
      charge at its 0.54 V bias at slow_cold (0.38 pC for the post DAC),
      which the diode's 100 uA delivers in 7.2 ns at best. The rest follows
      the diode's small-signal time constant, tail gate capacitance over the
      diode's gm, which is 3.3 to 4.9 ns over the corners, and 2 % needs
      about four of them. About 20 ns is therefore the limit with a 100 uA
      mirror.

      A faster wake-up needs more current into the tail gates. The next
      step, which is not built, runs both driver mirrors at 400 uA with
      diodes four times wider (31 um). That keeps every gate voltage and
      tail current and cuts both the slew and the time constant by about
      four, to an estimated 6 to 10 ns once the pass gates are widened in
      step. It needs 15 more units in each of XPDRM and XPDRP of the bias
      cell and costs 0.6 mA from vdd_bias, 0.29 pJ/bit at 2.5 Gb/s. A boost
      of the same size that is switched on only for the first 10 ns after
      en_drv avoids that cost but needs a delay in the enable path.
:Run: ``tools/spicerun CORNER benches/blocks/driver_enable.sp`` at the five
      locked corners, on the new and on the former netlists.
      ``signoff sim signoff/tx.toml driver --corner slow_cold`` and
      ``signoff sim signoff/tx.toml return_loss --corner typical``, with the
      same driver deck on the former netlists and the tail gate traces at
      code 10 before and after. Sizing trials in scratch folders of 20, 10
      and 4 um (22.3 ns at slow_cold) and of 400 and 200 um, a run with
      ideal 100 uA sources and a gate charge run.

6. Duty detector
================

6.1 Set-reset latch on the StrongARM outputs tipped small inputs
----------------------------------------------------------------

:Symptom: With a 5 mV input (inp above inn) at slow_cold both StrongARM
          outputs fell to about 0.58 V together, then outb won and det_out
          stayed 0, the wrong sign. Chopping could not have removed it,
          because the error followed the latch state and not the input.
:Cause: A NAND set-reset latch sat directly on outa and outb. Each NAND
        input gate loads its output by a charge that depends on what the
        latch holds (the series NMOS below it is on or off), so the output
        that carries the held state discharges differently. Near threshold
        at slow_cold the input pair gives too little current difference to
        override it.
:Fix: One equal minimum inverter on each StrongARM output, and a NOR
      set-reset latch behind the inverters. The outputs now see a load that
      does not depend on the held state. A 0.5 mV input of either sign is
      then decided right in both swap states at slow_cold.
:Run: Hand deck of the cell at slow_cold (ss, 1.14 V, -40 C), DC inputs
      through 30 ohm, 78.125 MHz strobe, before and after the change.

6.2 Chopped residual from the swap gates' on-resistance
-------------------------------------------------------

:Symptom: The first two mismatch samples at typical gave residuals of
          1.82 mV and 0.56 mV (trip A -4.63 and -0.56 mV, trip B 8.23 and
          0.56 mV), against a 3 mV row on twenty samples.
:Cause: The StrongARM pulls a few fC from each input gate in every
        evaluation. Without a capacitor after the swap this current flowed
        through the transmission gate in use, which at mid-rail has some
        kilohms of on-resistance, so each input dipped by tens of millivolts
        while the pair was deciding. The two gates of swap A and the two of
        swap B differ by their own mismatch, so the differential part of the
        dip changes with the swap state and survives chopping.
:Fix: A 0.49 pF cap_cmim on each comparator input after the swap takes the
      kick locally. Its mismatch acts like the comparator's own and
      cancels. The same two samples then gave 0.03 mV and 0.00 mV.
:Run: ``signoff sim signoff/tx.toml detector --corner typical --samples 2
      -j 1`` (schematic), before and after the change.

6.3 Bisection that never bisected
---------------------------------

:Symptom: All twenty samples of the first detector run were voided by the
          post script with "the trip is bracketed only to 30.0000 mV". The
          trial log showed the search walking to the low end of the range in
          both swap states, and the run folder held a stray file named
          ``vdd_v``.
:Cause: In the ngspice control language ``let high = out_v > vdd_v / 2`` is
        an output redirection. The line assigned out_v to high and wrote it
        to a file called vdd_v, so every decision compared a voltage with 0
        or 1.
:Fix: The comparison uses ``gt``. The post script rejects a search that
      does not close to 0.1 mV, which is how the fault showed.
:Run: ``signoff sim signoff/tx.toml detector --corner typical``
      (schematic).

6.4 Residual read as a missing unit prefix
------------------------------------------

:Symptom: signoff did not judge the detector_offset row and reported that
          residual_mv (0.0293) "seems not to be printed in mV".
:Cause: The chopped residual is two orders below its 3 mV limit, which the
        tool takes for a wrong unit.
:Fix: The detector bench lists residual_mv and residual_signed_mv in
      ``as_printed``.
:Run: ``signoff sim signoff/tx.toml detector --corner typical --samples 2
      -j 1``.

7. Logic
========

7.1 Unknown ck312 domain when rst_n starts low
----------------------------------------------

:Symptom: In a development testbench every bring-up ended in a time-out with
          en_drv low. The ck312 divider of the clock detector stayed at x,
          so clk_word never saw ck312 run.
:Cause: The ck312 domain was reset from ``rst_n && !ser_rst``. The testbench
        held rst_n low from before time 0, so that net never fell after time
        0, and ck312 does not run during reset. The reset synchroniser went
        from x straight to 1 on the first ck312 edges, and no ck312 register
        was ever cleared. A co-simulation that starts with rst low behaves
        in the same way.
:Fix: The ck312 domain is reset from ``!ser_rst`` alone. ser_rst is a
      clk_word register that rst_n sets asynchronously, and it is set again
      on the first clk_word edge in reset, which gives the ck312 registers a
      falling reset edge after time 0. The reset test now has a second build
      in which rst_n is low from before time 0 (``LEVEL_RESET``). With the
      old reset that build reports 8 unknown bits (word8) in each
      configuration, and a pytest case keeps that fault planted.
:Run: Development testbench (Icarus, rst_n low from before time 0, ck312
      started 21 ns after ser_rst release) with ``+autostart=1
      +skip_cal=1``, timeout=1 before and ready=1 after.
      ``python3 benches/reset.py --rtl`` on a copy of rtl/ with the old
      reset gives unknown_outputs = 16 and reset_checks = 574, against 0
      and 574 for rtl/.

7.2 PRBS loops rejected by Icarus
---------------------------------

:Symptom: Icarus 13 printed "sorry: constant selects in always_* processes
          are not fully supported" for the eight-step LFSR loops.
:Cause: The loops updated a vector bit by bit inside ``always_comb``.
:Fix: Each eight-step update is a function, applied by a continuous
      assignment. The RTL now compiles with ``iverilog -g2012 -Wall`` and no
      message.
:Run: ``iverilog -g2012 -Wall -s tx_logic rtl/*.sv``.

7.3 Latch check that could not fail
-----------------------------------

:Symptom: The first ``make lint`` recipe echoed ``select -assert-none
          t:$dlatch ...`` inside a double-quoted yosys script.
:Cause: The shell expands ``$dlatch`` to nothing in double quotes, so the
        selection would have been empty and the check could never fail.
:Fix: The recipe escapes the dollar signs (``t:\$$dlatch``). Note that
      read_slang turns an incomplete ``always_comb`` into a logic loop
      rather than a ``$dlatch``, and ``check -assert`` reports the loop, so
      both checks stay.
:Run: The recipe's two yosys lines on a copy of rtl/ whose read multiplexer
      is an ``always @*`` without a default both exit 1 ("selection is not
      empty"). The same multiplexer as ``always_comb`` fails ``check
      -assert`` with 16 loop problems.

7.4 PRBS check on a word grid
-----------------------------

:Symptom: Case prbs7 of the logic bench failed "words start on the seed's
          word grid (offset 19)" while all 2,400 captured bits matched the
          reference.
:Cause: The check was wrong. After N words the generator is 8N bits from
        the seed, and 8N modulo 127 need not be a multiple of eight.
:Fix: The testbench captures word8 from the first ck312 edge and requires
      the stream to start exactly at the seed after at most seven 1010
      words (four are seen).
:Run: ``python3 benches/logic.py`` (model), failures 1 before and 0 after.

7.5 ck312 start seen one cycle late
-----------------------------------

:Symptom: Case bringup of the logic bench failed "ck312 starts after ser_rst
          release" on a correct logic.
:Cause: The release of ser_rst was recorded at the clk_word edge that
        sampled it, one cycle after the edge that drove it, while the first
        ck312 edge came 2.4 ns after the release.
:Fix: The monitors record event times of en_clk, ser_rst and ck312 instead
      of cycle numbers.
:Run: ``python3 benches/logic.py`` (model).

7.6 Bench hung on a clock that never came
-----------------------------------------

:Symptom: With a copy of the sequencer that waits for ck312 before releasing
          ser_rst (the deadlock of finding R3-3 in section 3 of the design
          review), the logic bench never finished and had to be stopped.
:Cause: The pattern and gearbox cases wait on ck312 edges, and with ck312
        stopped the free-running bench clocks kept the simulation alive.
:Fix: Every case ends after 16,000 clk_word cycles with a failed check, and
      the calibration wait is bounded at 10,000 cycles. The same copy now
      ends with failures = 29 of 29 cases.
:Run: Logic bench on a patched copy under build/ (model).

8. Model and model bench
========================

8.1 Icarus case statement on a string
-------------------------------------

:Symptom: The model stopped at time 0 with "params file lacks keys (mask
          001)" and a flood of ``VVP ERROR: %cmp/u operand width mismatch``
          lines.
:Cause: Icarus 13 compiles a ``case`` on a ``string`` variable as a packed
        compare of zero width, so no key after the first ever matched.
:Fix: The parameter reader compares names with an ``if``/``else`` chain of
      string equalities.
:Run: ``vvp -n model.vvp +params=tests/cases/model_params_typical.txt
      +autostart=1`` (model).

8.2 Icarus $isunknown on a concatenation
----------------------------------------

:Symptom: The "code or enable unknown" and "status unknown" assertions
          failed on every clk_word cycle of a clean calibration (4,816
          failures), although every signal was known.
:Cause: In Icarus 13, ``$isunknown({bus, one_bit_reg})`` returns 1 for
        fully known operands.
:Fix: The assertions test the reduction XOR of the concatenation against
      ``1'bx``.
:Run: The calibration run of note 8.1 (model), with assertions = 0 after
      the change.

8.3 Icarus functions with output arguments
------------------------------------------

:Symptom: ``Function ... port name is not an input port`` at elaboration.
:Cause: Icarus accepts only input arguments on functions.
:Fix: The line splitter of the parameter reader is a task.
:Run: First compile of ``model/tx_model.sv``.

8.4 Stepped clock buffer run far over its CPU budget
----------------------------------------------------

:Symptom: The first stepped clkbuf run over all 64 settings (3 settle and 4
          measured cycles a setting, 5 ps largest step) took 288 s of CPU at
          typical, against about a minute planned.
:Cause: Too many cycles and too fine a step. The per-cycle high times showed
        that the first whole cycle after a code change has already settled
        to 0.01 ps, so the extra settle cycles bought nothing.
:Fix: One settle and two measured cycles a setting, 10 ps largest step. The
      high times then lie within 0.20 ps (ckp) and 0.33 ps (ckn) of the fine
      run at every setting. A 20 ps step was tried first and gave up to
      1.4 ps of error, which is above the model's 1 ps line in the duty
      budget. The run now takes 76 s of CPU on a quiet machine.
:Run: Pieces of ``python3 -m model.steps --local typical`` run by hand,
      tables compared setting by setting (schematic).

8.5 Real next stages too slow for the stepped run
-------------------------------------------------

:Symptom: The clock buffer loaded by the real serialiser, MUX and detector
          took 222 s of CPU for 24 ns, so a 64-setting run would take about
          15 minutes.
:Cause: The serialiser and the two MUX cores are most of the lane's
        devices.
:Fix: The stepped run loads each clock pin with copies of the serialiser's
      and the MUX's own first clock inverters (with their next stages
      lumped) and the real detector. The real load is kept for one short
      run at the trained setting, which also gives the serialiser and MUX
      currents. The two ckp high times differ by 0.08 ps at setting 32 and
      by 0.11 ps at setting 55, printed at every run as
      clock_load_error_ps. A plain 53 fF capacitor per side, tried first,
      read 0.86 ps high.
:Run: ``python3 -m model.steps --local typical`` (schematic).

8.6 MUX current read low with idle data
---------------------------------------

:Symptom: With the serialiser held in reset the MUX drew 6.1 to 6.3 mA,
          against 6.9 mA once data ran, and the serialiser drew half its
          running current.
:Cause: The output and latch nodes only swing when the data changes, and
        their charge is part of the supply current.
:Fix: The real-load run releases the serialiser's reset and holds the word
      at 0x33, which sends 11001100, so that half the bits change as in
      PRBS. Currents are averaged over one ck312 period after the data
      reaches the MUX output, and the run fails if the MUX output has not
      toggled by then.
:Run: ``python3 -m model.steps --local typical`` (schematic).

8.7 Shorter stepped run missed an edge at slow_cold
---------------------------------------------------

:Symptom: With one settle and one measured cycle a setting (to save a third
          of the table's CPU) the run at slow_cold failed with "0 high times
          between 3.7e-09 and 4.9e-09 s".
:Cause: The clock path from the bench source to ckp takes 0.53 of a period
        at slow_cold (about 425 ps), so the ckn pulse of the measured cycle
        ends after the window that a shorter run leaves it.
:Fix: The run went back to one settle and two measured cycles a setting,
      with the code change a quarter period into the settle cycle. That
      version ran at typical and slow_cold.
:Run: ``clkbuf_table`` alone at slow_cold in a scratch folder (schematic).

8.8 Code changes inside the measured cycles
-------------------------------------------

:Symptom: A unit test of the stepped DCC controls found every code change
          inside the previous setting's measured window.
:Cause: The change was placed three quarters of a period before each
        setting's window, written for a longer settle time.
:Fix: The change now falls a quarter period into the settle cycle. The
      measured high time of the earlier runs had already ended before the
      change, so their tables stand.
:Run: ``python3 -m pytest tests/test_model_blocks.py``.

8.9 Edge responses polluted by earlier edges
--------------------------------------------

:Symptom: With the main and post edges placed 12 ns apart in one run, the
          main tap's falling response reached 357.5 mV after 12 ns against
          364.2 mV for the rising one.
:Cause: The channel's loss leaves a slow tail (the step still lacks about
        11 mV of 382 mV after 23 ns), so each edge started from a level that
        was still moving.
:Fix: Each response (main step, post step at code 0, post step at code 1)
      starts from its own operating point in a separate transient of the
      same deck (alterparam and reset), with 23 ns of record. The response
      is held at its last value beyond that, and the missing part is
      printed as response_tail_mv.
:Run: ``python3 -m model.steps --local typical`` (schematic).

8.10 Training stops on the settle assertion
-------------------------------------------

:Symptom: ``python3 -m model.steps --local typical`` ends with "decision 216
          clk_word cycles after a code, swap or clock change (T_SETTLE 192,
          6 tau 224)".
:Cause: The drawn detector filter has tau = 238 ns at typical (from the
        detector's own characterisation), so six time constants are 224
        clk_word cycles, while the logic's T_SETTLE reset value is 192. The
        model's assertion holds the larger of the two.
:Fix: T_SETTLE must stay above 6 tau at the slowest corner. At slow_cold
      tau is 286 ns (268 cycles), so a T_SETTLE of 256 still failed there.
      The logic's reset values are now T_SETTLE 320 and T_CAL 8192, because
      twelve decisions of T_SETTLE + 7 cycles need about 3950. The bench
      completes at typical with trips 55 and 55 and setting 55.
:Run: ``python3 -m model.steps --local typical`` and ``--local slow_cold``
      with the settle time forced in a scratch copy, then ``signoff sim
      signoff/tx.toml model --corner typical`` (schematic and SV model).

8.11 Model's trim setting two to three half steps off at slow
-------------------------------------------------------------

:Symptom: At slow the logic trained on the model chose settings 53 (45 %)
          and 16 (55 %), and the driver output showed 10.7 and 9.6 ps of
          even/odd difference. Settings 50 and 13 give 4.9 and 4.3 ps on the
          same bench run locally. slow_cold is off by the same sign (56 and
          12, 8.3 and 5.2 ps), and fast by one half step the other way (57,
          7.1 ps). At typical the model and the transistors agree (55 and 8,
          2.4 and 3.5 ps).
:Cause: The model's DCC table holds ckp's high time alone, and the model
        takes ckn as its complement, so its detector sees ckp's own
        even/odd difference. The real detector compares ckp with ckn and
        cancels the error common to both, which is -13 ps at slow, -9 ps at
        slow_cold and +4.6 ps at fast in the lane. The driver output follows
        the differential figure (output less tap within 1.5 ps). Taking the
        differential high time, (ckp high + period - ckn high) / 2, from the
        same stepped clkbuf run gives floor zeros of 50 and 13 at slow, 53
        and 10 at slow_cold, 58 and 5 at fast, 55 and 8 at fast_hot and 55
        and 8 at typical.
:Fix: The model's table now holds the differential high time at every
      setting (``model/blocks.py``), and the model places the even and odd
      UIs from it too. Both duty rows were met at every corner before the
      change (worst 10.7 ps). The sign-off run after it is in the README.
:Run: ``signoff sim signoff/tx.toml duty --corner CORNER`` before the
      change, and local runs ``python3 benches/duty.py --local slow
      --settings 50,13`` and ``--local fast --settings 58,5``.

8.12 Model training failed on the first duty run
------------------------------------------------

:Symptom: The first duty run at typical exited 1 with "0 high times between
          3.7e-09 and 4.9e-09 s, expected 1" from the model's stepped clkbuf
          table, and both rows stood unmeasured.
:Cause: The table's measuring window, in the model's block code, which was
        being changed at the time.
:Fix: None in the bench. The rerun after the model's block code had changed
      passed.
:Run: ``signoff sim signoff/tx.toml duty --corner typical``.


8.13 Real-load operating point failed at slow_cold
--------------------------------------------------

:Symptom: A clean-clone sign-off run stopped the model and lane benches at
          slow_cold with "Transient op failed, timestep too small" in the
          model's real-load run, while every other corner passed.
:Cause: The differential DCC table of note 8.11 moved the trained setting
        at slow_cold from 56 to 53, and the operating point of the clock
        path with its real load fails at that setting under every stepping
        method, as the duty bench had seen (note 1.7).
:Fix: The real-load run finds its operating point at mid-scale and applies
      the setting at 1 ns, as the duty bench does. The run then gave a
      differential high time of 398.1 ps at setting 53.
:Run: ``signoff run signoff/tx.toml`` on a clean clone, slow_cold, and the
      real-load deck alone on that run's header and netlist.

9. Crossed corners
==================

The block benches were run once at six corners that the locked set does not
hold. The corners are listed in the table below.

===================  =======  ======  ================  =====================
Corner               Devices  vdd, V  Temperature, C    Resistors, capacitors
===================  =======  ======  ================  =====================
fast_hot_low_vdd     ff       1.14    125               bcs
slow_cold_high_vdd   ss       1.26    -40               wcs
slow_cold_fast_rc    ss       1.14    -40               bcs
slow_hot_fast_rc     ss       1.14    125               bcs
fast_cold_slow_rc    ff       1.26    -40               wcs
fast_hot_slow_rc     ff       1.14    125               wcs
===================  =======  ======  ================  =====================

Every figure in this section is from the schematic netlists, run by
``python3 tools/crossed.py`` into build/crossed/CORNER/BENCH.

9.1 MUX swing follows the sheet resistance
------------------------------------------

:Symptom: With ss devices and bcs resistors the MUX bench misses the swing
          window. The least swing is 0.523 V and the held level 0.534 V at
          slow_cold_fast_rc, and 0.519 V and 0.532 V at slow_hot_fast_rc,
          against 0.55 V. With ff devices and wcs resistors at 1.26 V the
          greatest swing is 0.787 V against 0.75 V (fast_cold_slow_rc). The
          bit stream stays error-free and the post core stays one bit
          behind at every crossing. The least level is at the fifth latch,
          20 to 30 mV under the other latches, as at the locked slow
          corners.
:Cause: The replica rail holds the latch current and not the swing. The
        replica is forced with 135 uA from iref, so a latch carries four
        times that and the swing is that current times an rppd load. Two
        terms move it. The sheet resistance moves the load by -10 % at bcs
        and +10 % at wcs while iref stays put. The 135 uA sink (XMRI, 54 um
        by 2 um) runs at a drain voltage of vrep, 0.13 to 0.17 V at ss,
        which is at or below its saturation voltage there (0.15 V cold,
        0.24 V hot) and far below the 0.39 to 0.43 V of the reference
        diode, so it sinks only 115 to 124 uA.

        The locked corners pair ss (current low) with wcs (load high) and
        ff with bcs, so the two terms cancel there and the swing stays at
        0.60 to 0.69 V. The crossings add them. The static latch swing at
        the operating point of the bias step bench is within 5 % of
        4 x I(XMRI) x R(load) at every corner, with R(load) 1205, 1335 and
        1465 ohm at bcs, typical and wcs. The table below gives the
        operating points.

        ===================  ============  ===========  ================
        Corner               I(XMRI), uA   vrep, V      Static swing, V
        ===================  ============  ===========  ================
        typical              131.0         0.214        0.695
        slow (locked)        114.8         0.154        0.669
        fast (locked)        137.5         0.304        0.665
        slow_cold_fast_rc    124.0         0.152        0.568
        slow_hot_fast_rc     120.6         0.173        0.573
        fast_cold_slow_rc    134.0         0.246        0.786
        ===================  ============  ===========  ================

        The slow corner with only the resistors at bcs and cmim left at wcs
        gives 0.516 V least swing, against 0.519 V with both at bcs, so the
        cmim corner plays no part. The same sink explains the supply
        dependence. At slow_cold_high_vdd vrep rises to 0.218 V, XMRI sinks
        128.9 uA against 121.3 uA at slow_cold, and the greatest swing is
        0.732 V, 18 mV from the limit.
:Fix: Mended later by the replica current of note 9.6. The first
      proposal, not applied in this form, was the following. The replica should
      regulate the swing and not the current. A second loop can hold the
      replica's drop (vdd - rdrn) at a tap of an rppd divider across the
      supply, with XMRI's gate as its output, so that the swing is a
      resistor ratio times vdd at any sheet resistance and XMRI's own error
      drops out.

      A scratch trial replaced that amplifier with an ideal, filtered
      control source at 0.58 vdd, as a feasibility model and not a circuit.
      It gave static latch swings of 0.62 to 0.74 V over all eleven
      corners. Its MUX bench swings are given in the table below, and every
      run was error-free with the post core one bit behind.

      =================  ===========  ===========  ===========
      Corner             Least, V     Greatest, V  Held, V
      =================  ===========  ===========  ===========
      slow_cold_fast_rc  0.578        0.615        0.590
      slow_hot_fast_rc   0.579        0.625        0.589
      fast_cold_slow_rc  0.707        0.730        0.716
      fast_hot (locked)  0.715        0.738        0.720
      =================  ===========  ===========  ===========

      The target follows vdd and the latches lose 20 to 50 mV dynamically
      at ss, so the ratio must lie between about 0.55 and 0.595, which
      leaves 10 to 30 mV at each end of the window. The real loop needs kit
      devices only and a stability check of its own, and the MUX bench must
      then be rerun at all eleven corners.

      Widening XMRI and its reference four times, also tried on a copy, only
      moved the ss current to 123 to 130 uA and the static swing at
      slow_cold_fast_rc from 0.568 to 0.576 V. At 125 C the saturation
      voltage cannot fall much below 0.14 V in weak inversion, so that
      change alone is not enough. The case is kept as a listed miss and not
      as a row, because signoff takes res and cap only from the locked
      corners.
:Run: ``python3 tools/crossed.py --bench mux --bench bias_step``, with the
      attribution runs in build/crossed/slow_res_bcs_only/mux, the
      operating points in build/crossed/analysis/bias_op/ and the trials in
      build/crossed/analysis/bias_op_sat/ and mux_sat/.

9.2 Replica loop undershoot at fast_cold_slow_rc
------------------------------------------------

:Symptom: At fast_cold_slow_rc a 1 mA load step on vsrc lifts it by 45 mV.
          It then undershoots its final value by 11.2 % of the lift 5.4 ns
          later and settles about 18 ns after the step. The other crossings
          undershoot by less than 1 % or not at all.
:Cause: The wcs sheet resistance lowers the conductance that the latches'
        degeneration presents at vsrc, so the pole of vsrc and its 9.6 pF
        moves down towards the crossover, and ff devices at -40 C raise the
        amplifier's gain, which moves the crossover up. From the locked
        fast corner (7.1 %), the resistors alone at wcs give 13.4 % and the
        cmim alone at wcs gives 5.1 %. The runner limits the undershoot to
        10 %, about 60 degrees of phase margin. The response is damped and
        the MUX bench at this corner shows no error, so this is a margin
        point and not a functional failure.
:Fix: The dominant pole at sgate (XCC) grew from 0.94 to 1.35 pF with the
      replica current of note 9.6, which gives 4.7 % at this crossing. A
      larger XCC cost latch swing at the slow corners (note 10.3).
:Run: ``python3 tools/crossed.py --bench bias_step --corner
      fast_cold_slow_rc``, and the attribution runs in
      build/crossed/fast_res_wcs_only/bias_step and
      build/crossed/fast_cap_wcs_only/bias_step.

9.3 Serialiser start edge at a release just before ckp
------------------------------------------------------

:Symptom: At slow_cold_fast_rc and slow_hot_fast_rc a reset release at
          2.57 ns, 50 ps before a ckp rising edge, starts ck312 on the
          fourth ckp edge instead of the third. The other seven release
          phases start on the third, with no runt and no short phase.
:Cause: The release falls inside the setup window of the first synchroniser
        stage, as at slow_cold (note 2.6). The window widens with ss
        devices, and the same phase starts late at the locked slow corner
        too (build/crossed/slow/serialiser_reset), so the crossings add
        nothing new here.
:Fix: None needed. The start edge is known to one ckp cycle, and the lane
      aligns on the received bits.
:Run: ``python3 tools/crossed.py --bench serialiser_reset``, eight release
      phases at a 10 ps step.

9.4 Held MUX level read at the operating point
----------------------------------------------

:Symptom: The bias step bench printed main_p - main_n = 1.3 mV at
          fast_hot_low_vdd, against 0.70 V at typical.
:Cause: With static clocks latch 2 holds and has never sensed, so the
        operating point may land on its balanced state. The value is a
        property of the DC solution, not of the cell.
:Fix: The crossed-corner runner reads the static swing at latch 1, which
      senses the static data. ``benches/blocks/bias_step.sp`` could print
      that node, or set a .nodeset on latch 2, for the same reason.
:Run: ``python3 tools/crossed.py --bench bias_step --corner
      fast_hot_low_vdd``.

9.5 Uneven half steps of the DCC
--------------------------------

:Symptom: No row is missed. On the 64-setting grid the steps that switch
          the half cell on (32 to 33) are 3.2 to 4.5 ps of even/odd
          difference, and the carries that switch it off (15 to 16, 31 to
          32, 47 to 48) are 1.3 to 3.7 ps. The half cell is 0.55 to 0.62 of
          an LSB at every corner but one, and 0.72 at fast_hot_slow_rc,
          where the carry step is 1.3 ps.
:Cause: The half cell is two 0.75 um fingers in series beside a one-finger
        LSB, so its share rests on how the stack splits its drain voltage
        and not on a finger count. These runs do not isolate it further.
:Fix: Not needed for the duty rows. The loop's rounding is then up to the
      larger half step, 4.5 ps, inside the 5.3 ps that the duty budget
      gives to rounding. An exact half needs the LSB as two parallel
      fingers and the half cell as one, at twice the DAC area.
:Run: ``python3 tools/crossed.py --bench clkbuf``, settings 0, 1, 15, 16,
      31, 32, 33, 47, 48, 62 and 63 at 45 and 55 % input duty.

9.6 Swing window and undershoot at the crossed corners mended
-------------------------------------------------------------

:Symptom: As notes 9.1 and 9.2. The least swing was 0.519 V, the greatest
          0.787 V, and the vsrc undershoot 11.2 % at fast_cold_slow_rc.
:Cause: As note 9.1. In addition, the replica sink XMRI runs in triode at
        ss, where vrep is 0.13 to 0.17 V, so it sinks 15 % less than its
        diode gives.
:Fix: The replica current is 40 uA from iref plus the gate voltage of a
      diode (XMV1) over an rppd (XRX), about 82 uA at typical, so it rises
      where the sheet resistance falls. XMRD is no longer a diode. A PMOS
      input amplifier with a 1.94 pF Miller capacitor holds its drain at
      vrep and drives both gates, so XMRI copies XMRD at any vrep. XCC is
      1.35 pF. The crossings now give a least swing of 0.589 to 0.704 V and
      a greatest of 0.613 to 0.735 V, and the undershoot at
      fast_cold_slow_rc is 4.7 %. On the extracted MUX the mux bench gives
      a least swing of 0.603 to 0.641 V over the locked corners, and the
      MUX alone 0.588 V at slow and 0.613 V at slow_cold (0.582 and 0.605 V
      before). The cell draws about 255 uA more at typical. This was the
      third attempt on the swing (notes 10.2 and 10.3 hold the others) and
      the second on the undershoot.
:Run: ``tools/crossed.py --bench mux --bench bias_step`` on a copy of the
      tree with this bias cell (schematic), ``signoff sim`` of the mux bench
      at the five locked corners and ``signoff run --only spec`` of a copy
      of signoff/mux.toml (both extracted).

10. Layout
==========

10.1 MUX swing short at slow on the extracted netlist
-----------------------------------------------------

:Symptom: The first MUX layout held every row at typical, slow_cold and
          fast_hot, but its extracted netlist missed mux_swing_min at slow
          with 0.5494 V, at the lone 1 of the post core's latch 5. The
          schematic gives 0.5715 V there.
:Cause: Wiring slows latch 5 and the clock edges alike. Each clock net
        carried about 22 fF against the 10 fF that the schematic had once
        estimated, and cka and ckb ran on neighbouring tracks, so each edge
        also drove the coupling to the opposite clock. The ckp_b spine ran
        beside the buffers' vdd strap and carried 2.4 fF more than ckn_b.
        Taking either the clock or the data wiring out of the extracted
        netlist gave back 11 to 13 mV.
:Fix: The clock tracks moved to Metal4 with vsrc between them, each
      keeper's well tie is fed by a Metal3 strap from the latch's vdd rail in
      place of a rail between the tracks, the first-stage spines were moved
      apart and clear of the vdd strap, and the latch output buses were
      spread to 0.9 um. The clock nets now carry 19 to 24 fF, ckp_b and
      ckn_b 9.8 and 8.9 fF, and slow gives 0.5531 V. The margin is 3 mV.
      With the bias cell as committed, the mux bench gives 0.591 V at slow
      on the same layout.
:Run: ``signoff sim`` of the mux bench at slow on signoff/tx.toml with the
      MUX layout key, extracted, before and after, and again with the
      committed bias cell.

10.2 Swing regulated to a share of vdd loses margin at slow
-----------------------------------------------------------

:Symptom: A bias cell whose replica load drop was held to a share of vdd
          (4/7, then 7/12, set by an rppd divider) by a second, slower
          loop around the vsrc loop was tried against the crossed-corner
          swing misses of 9.1. On the extracted MUX alone it gave a least
          swing of 0.546 V at slow and 0.541 V at slow_cold, against 0.582
          and 0.605 V with the replica current forced from iref, and it
          lowered the MUX bench's least swing at slow from about 0.60 to
          0.57 V on the schematic.
:Cause: The share of vdd falls with the supply at both slow corners, where
        the latch also loses the most swing to its slow edges. The outer
        loop crosses over at 0.4 to 1.9 MHz, so vsrc is still moving over a
        bench of 60 ns (least swing 0.531 to 0.558 V in successive 20 ns
        windows at slow).
:Fix: Not adopted. The replica current is still forced from iref, and the
      crossed-corner swing and vsrc undershoot stay open in signoff/pending.
      A target that does not fall with vdd at the slow corners is needed.
:Run: ``signoff run`` of signoff/mux.toml (mux_alone, extracted) with each
      bias cell, and ``signoff sim`` of the mux bench at slow.

10.3 Slower vsrc loop costs latch swing at the slow corners
-----------------------------------------------------------

:Symptom: With the replica current of note 9.6 and XCC at 1.84 pF, the MUX
          alone gave 0.601 V at slow_cold against 0.605 V with the former
          bias cell. The same XCC on the former cell gave 0.576 V at slow
          and 0.592 V at slow_cold.
:Cause: A larger dominant capacitor slows the vsrc loop. The
        pattern-dependent droop of vsrc then takes 6 to 13 mV from the
        weakest latch decisions.
:Fix: XCC of 30 by 30 um (1.35 pF). The undershoot at fast_cold_slow_rc
      stays at 4.7 %.
:Run: ``signoff run --only spec`` of a copy of signoff/mux.toml (mux_alone,
      extracted) with each bias cell.

10.4 Operating point of the drain-matched replica sink
------------------------------------------------------

:Symptom: With 4 by 2 um amplifier loads, the mux bench at
          fast_cold_slow_rc logged that gmin stepping had failed before
          source stepping converged, and the crossed-corner runner voided
          the run. The operating-point-only mux and mux_alone decks failed
          the same way at fast.
:Cause: The amplifier loop through XMRD and the follower loop of XMV1 and
        XMV2 together have a high DC gain at ff and -40 C. Opening either
        loop gave convergence.
:Fix: Mirror loads of 1 by 0.5 um. The operating-point-only mux,
      mux_alone, driver and return_loss decks converge without a warning at
      all eleven corners. A trial with XMV1 at 4 um failed again, so a later
      resize needs the same sweep.
:Run: operating-point-only copies of the bench decks at the five locked and
      six crossed corners.

10.5 Fingers merged with ng lose gate capacitance
-------------------------------------------------

:Symptom: Four 2 um fingers written as one device with ng=4 had 23 % less
          gate capacitance than Magic's four single fingers.
:Cause: The kit's model divides a fringe capacitance (cfrw) by ng.
:Fix: tools/merge_fingers.py merges parallel fingers with a multiplier m,
      which matched Magic's netlist to every printed digit.
:Run: a small deck of both forms at typical.

10.6 Mux bench at slow depends on the starting state
----------------------------------------------------

:Symptom: Two equal extracted netlists, Magic's and the merged one, gave
          mux bench figures at slow that differ by up to 6 % (hand-over dip
          27.1 against 25.5 %, least swing 0.591 against 0.594 V).
:Cause: Magic's netlist solves to latches balanced at 0.892 V on both sides
        and the merged one to resolved latches, and the vsrc loop is still
        settling when the bench starts measuring at 12 ns.
:Fix: The bench starts every latch pair and both MUX outputs resolved to
      zeros (.ic) and measures after a 48 ns preamble under reset, in which
      the vsrc loop settles (note 10.7). At slow the figures from resolved
      and from inverted latches are equal to every printed digit, and from
      balanced latches (.nodeset at 0.89 V, the old operating point) they
      lie within 0.12 % (held level 0.642255 against 0.642935 V, dip
      21.6483 against 21.6222 %).
:Run: ``signoff sim`` of the mux bench at slow from resolved, inverted and
      balanced starting states.

10.7 Mux bench measured before the vsrc loop settled
----------------------------------------------------

:Symptom: With every latch started resolved and the clocks running under
          reset, the latch level at slow still fell by 32 mV over the first
          60 ns while vsrc rose from 0.131 to 0.151 V. The old window from
          12 ns gave least swing 0.6085 V, held level 0.6276 V and dip
          24.6 % from balanced latches, against 0.6202 V, 0.6429 V and
          21.6 % once settled.
:Cause: At the operating point the clocks stand still, and the vsrc sink
        gate sits about 30 mV higher than with them running (0.790 against
        0.760 V at slow). When the clocks start, vsrc drops about 20 mV from
        resolved latches, or rises about 40 mV as balanced latches resolve.
        The loop then settles with a time constant of about 17 ns at slow,
        9 ns at slow_cold and 4 ns at fast_hot.
:Fix: A 48 ns preamble under reset, with the wave stored from its end,
      after .ic on every latch pair. At slow, vsrc is within 1 mV and the
      latch level within 0.8 mV of settled when measuring starts. KLU keeps
      a corner at 453 to 488 CPU s (641 s at slow with Sparse, same
      figures).
:Run: ngspice of the deck with rst held for 120 ns at slow, slow_cold and
      fast_hot; ``signoff sim`` of the mux bench at slow, slow_cold and
      typical, and at slow with Sparse.

11. Run time
============

11.1 Lane and duty bench far over their time at slow_cold
---------------------------------------------------------

:Symptom: The lane on the extracted MUX ran past its 60-minute limit at
          slow_cold, and the duty bench took 3252 s there against 1076 to
          1218 s at the other corners.
:Cause: ngspice's default Sparse 1.3 solver reorders the matrix again and
        again at ss and -40 C, so its factor time was 820 s against 72 s at
        typical for the same 13,000 iterations. Magic's netlist also writes
        each MUX finger as a device of its own.
:Fix: ``.option klu`` in the lane, duty and model decks, which takes the
      same time points (figures equal to six digits), and the merged MUX
      netlist (note 10.5). The lane now takes about 1180 to 1410 CPU seconds
      a corner.
:Run: a 4 ns cut of the duty deck at slow_cold (54.7 s of factoring with
      Sparse, 1.6 s with KLU), and the lane at typical, slow_cold and fast.

11.2 Larger lane time step sends Icarus back in time
----------------------------------------------------

:Symptom: With a 40 ps maximum step the lane logged 36 "time reversal"
          errors from Icarus' VPI shim and 2616 rejected points against
          347.
:Cause: A step rejected after a digital event asks the co-simulated Icarus
        to go back in time.
:Fix: The step stays capped at 20 ps, now written in the tran line.
:Run: lane at typical with fixed codes.

11.3 Lane operating point fails with the clock buffer on at slow_cold
---------------------------------------------------------------------

:Symptom: The lane started at its operating point stopped at slow_cold with
          "Transient op failed, timestep too small" after dynamic and true
          gmin stepping and source stepping had failed, with singular-matrix
          warnings on the serialiser's clock nets.
:Cause: The operating point was solved with every logic pin held at its
        reset level, so the clock buffer was on with a static input while
        the serialiser was held in reset. With en_clk alone or rst alone left
        low, or with only the driver's enable and the codes held, it
        converged at the first attempt.
:Fix: The operating point holds only en_drv and the codes at their reset
      levels. en_clk and rst start low, as the logic's outputs do, and reach
      their reset levels 70 ps later, before the bench clock's first edge.
:Run: ``signoff sim signoff/tx.toml lane --corner slow_cold`` on a copy of
      the tree, then the three operating points by hand from that deck.

11.4 Logic pins at time zero in co-simulation
---------------------------------------------

:Symptom: With rst_n low from time zero the logic reset at Icarus' time
          zero, but en_drv and the codes were still 0 V in the operating
          point and rose only 20 to 200 ps later.
:Cause: d_cosim hands its outputs to the bridges as events after time zero,
        so the operating point sees every output at its initial level. A
        d_cosim delay of 0 did not change this.
:Fix: The lane deck holds the driver's enable and the codes at their reset
      levels with ``.ic``. They dip for about 60 ps at time zero until the
      logic's first outputs arrive, which moves the driver current by at
      most 0.8 mA for 0.2 ns. The settle check of the driver current covers
      it, and the current is within 2 % 15 ns into the run, 20 ns before the
      first PRBS7 bit reaches the far end.
:Run: a d_cosim deck of tx_logic alone, and the lane at typical with codes 9
      and 54 (schematic MUX).

11.5 DCC table took a ckn pulse during the code change
------------------------------------------------------

:Symptom: At slow_cold the table's entries for settings 33 to 63 were up to
          0.43 ps off the same waveform timed on the next ckn pulse.
:Cause: The table timed the first ckn pulse after the measured cycle began.
        At slow_cold the clock path of the upper settings is slower than
        0.41 ns, so that pulse began on an input edge 0.21 ns after the code
        change, before it had settled.
:Fix: Each setting is timed from the ckp high and ckn low pulses of the
      measured cycle's first two input edges, 0.65 ns after the code change,
      and both must end before the next change. A setting takes two periods
      in place of three, and the table starts after 15 periods in place of 3
      because the clock path's delay drifts for about 10 ns after the
      operating point (setting 0 read 0.5 ps high at slow with 3).
:Run: model bench at slow_cold, the table measured both ways, and
      three-setting tables with 3, 15 and 30 start periods at slow,
      slow_cold and fast.

11.6 Duty windows opened on a settling edge at slow_cold
--------------------------------------------------------

:Symptom: With the duty bench's three transistor runs joined into one, the
          first output edge 1.2 ns after a step of the DCC code or of the
          input duty was up to 0.23 ps from its settled place at slow_cold,
          and trimmed_45_ps read 0.746 ps against 0.805 ps with a longer
          wait.
:Cause: 1.2 ns is shorter than the clock path's settling after a large step
        at slow_cold.
:Fix: Each change is followed by 1.6 ns before its window, after which every
      edge was within 0.02 ps, and the bench fails if the word reaches the
      driver output less than a period before the first window.
:Run: ``signoff sim signoff/tx.toml duty --corner slow_cold``, before and
      after.

11.7 Detector filter drifts through the duty run
------------------------------------------------

:Symptom: The 55 % figures of the one-run duty bench differ by 0.10 to
          0.21 ps from a separate 55 % run, with each window flat to 0.03 ps.
:Cause: The operating point is solved with the clock stopped, so the
        detector's filter capacitors start at 0 V and vdd and charge toward
        the clock's mean with a 238 to 285 ns time constant, and the 52 kohm
        filter loads ckp and ckn (vfp 0.016, 0.063 and 0.10 V at 9.6, 36 and
        58 ns at slow_cold).
:Fix: Not made. An initial condition on the filter outputs at the clock's
      mean would measure the lane as trained.
:Run: the duty deck at slow_cold with the filter outputs written out.

11.8 Detector residual read before the kickback settles
-------------------------------------------------------

:Symptom: At slow_cold the chopped residual of mismatch sample 1, bisected to
          0.0002 mV at each strobe, is 0.100, 0.011, -0.044, -0.071 and
          -0.074 mV at strobes 2, 3, 4, 6 and 10. At typical the third and
          sixth strobes agree to 0.0003 mV.
:Cause: The kickback reservoir capacitors recharge through the swap gates
        with a time constant of about 5 ns (9.9 kohm, 0.49 pF) against a
        6.4 ns low phase, so the third strobe is not yet settled at
        slow_cold.
:Fix: Not made for the row. The bench reads the third strobe, and the worst
      of 20 samples (0.128 mV) is 23 times below the 3 mV limit.
:Run: hand runs of the detector deck at typical and slow_cold, read at 21,
      32.5, 44, 69.5 and 120.6 ns.

11.9 Raw detector trip depends on the time step at slow_cold
------------------------------------------------------------

:Symptom: The swap-A trip of sample 1 at slow_cold is -3.9982, -4.0195 and
          -4.0236 mV with 50, 25 and 100 ps maximum steps, while the residual
          stays between 0.0106 and 0.0114 mV.
:Cause: The error in the comparator's simulated regeneration is common to
        both swap states, so chopping cancels it.
:Fix: The step stays at 50 ps. raw_mv is known to about 0.02 mV at
      slow_cold.
:Run: hand bisections of sample 1 at slow_cold, both swap states, three
      steps.

11.10 Decks run outside signoff stop on $ROOT
---------------------------------------------

:Symptom: Decks written by ``tools/crossed.py`` stopped at their last line
          (``shell $ROOT/benches/ngspice_cpu.sh``) with "ROOT: no such
          variable", and their post scripts failed for want of
          ngspice_cpu.txt.
:Cause: signoff writes the project's root into a deck, while plain ngspice
        takes $ROOT for a variable of its own.
:Fix: ``tools/crossed.py`` writes the project's root into the deck before
      the run.
:Run: the detector deck through ``tools/crossed.py`` at slow_cold_fast_rc.

11.11 Driver current moves when the serialiser starts
-----------------------------------------------------

:Symptom: In the lane started at its operating point the driver current was
          within 2 % 13 ns into the run at typical, but only at 33.6 and
          34.6 ns at slow and slow_cold, 1.4 to 2.4 ns before the first
          PRBS7 bit reached the far end.
:Cause: The window means of the vdd_drv current and of the sum of vdd_drv
        and the far-end termination fall by about 2 % when the serialiser
        leaves reset and sends the 1010 reset word (16 ns), and recover over
        the next 10 to 20 ns while the outputs' common mode follows the data.
        It is the data's start, not the tails' wake-up.
:Fix: The lane compares from the first PRBS7 bit at the far end or from the
      driver current's settled time, whichever is later, and the run holds
      16 spare bits and 4 ns beyond the latest first bit seen, so that 254
      bits stay in reach.
:Run: ``signoff sim signoff/tx.toml lane --corner slow_cold`` on a copy of
      the tree, and the lane at typical with codes 9 and 54, read window by
      window.

11.12 Lane time step limited by accuracy as well as by Icarus
-------------------------------------------------------------

:Symptom: With the step capped at 40 ps and the d_cosim delay raised to
          40 ps the lane ran without time reversal, but the far-end voltage
          at the UI centres moved by up to 2.4 mV and the lane clock by up to
          4 ps. With no cap it moved by 4.6 mV.
:Cause: d_cosim withdraws an accepted step only when Icarus answers more
        than its delay before the step's end, so a delay no smaller than the
        cap avoids the time reversal of note 11.2. What is left is the
        trapezoidal rule's error at the larger steps, which trtol 7 accepts.
:Fix: None. The step stays capped at 20 ps, which is itself within 1.7 mV of
      a 10 ps run.
:Run: 300 UI cuts of the fast lane and bench-word decks with codes 9 and
      57, at caps of 10, 20, 40 and 400 ps.

11.13 Model's real-load currents not settled
--------------------------------------------

:Symptom: The MUX supply current of the model's real-load run, averaged over
          one ck312 period, rises from 6.15 mA (5.4 to 8.6 ns) to 6.39 mA
          (8.6 to 11.8 ns) and is still rising 0.7 % per 0.8 ns at the end
          of the run.
:Cause: The run starts from an operating point with the clock static. The
        node that settles slowly was not found.
:Fix: Not made. The model's vdd_mux energy is read before the current
      settles (3.16 pJ/bit in the lane at typical against the model's own
      figure).
:Run: model bench at typical, real_load.txt read period by period.

11.14 Late comparator decision near the detector's trip
-------------------------------------------------------

:Symptom: With the model's comparator trial cut from 20 to 15 ns, the offset
          search at slow_cold read an input of 0 mV as low where the 20 ns
          trial reads it high.
:Cause: Near the trip at slow_cold the decision on the second strobe
        (13.8 ns) resolves after 15 ns. Until then det_out still shows the
        first strobe's decision.
:Fix: The trial keeps 20 ns. Nothing checks that the second decision has
      resolved by then.
:Run: the model's comparator deck alone at slow_cold, 15 and 20 ns trials.

12. Logic flow
==============

12.1 Clock root over the fanout limit
-------------------------------------

:Symptom: The first flow run left the ck312 root buffer driving 16 leaf
          buffers, against the kit's fanout limit of 8 (max fanout check of
          the finish report).
:Cause: At a buffer distance of 100 um the tree over the 64 ck312 sinks put
        no buffer between the root and its 16 leaf clusters.
:Fix: CTS_BUF_DISTANCE of 50 um. ck312 now has 27 tree buffers and no
      fanout violation, and the worst slow setup slack fell from 0.258 to
      0.118 ns.
:Run: ``flow/run.sh build/flow``, before and after.

13. Lane at 3.0 Gb/s
====================

13.1 Bench words compared before they arrive
--------------------------------------------

:Symptom: Comparing from the settled time, as the lane with the logic does,
          gave 11 errors in 352 bits and a -57 mV eye.
:Cause: With en_drv held high from the start the driver is biased at the
        operating point, so the run settles at 5 ns, and the comparison
        began on the 8'h55 words ahead of the first PRBS7 word.
:Fix: Bench words were first aligned from the PRBS7 seed, with the run
      failing when the first PRBS7 bit reached the far end before the
      driver settled. Once the settled time moved to the end of its window
      (note 1.8) that check stopped the bench at 13.4 ns against a first
      PRBS7 bit at about 8 ns. The stream is now compared from the settled
      time at the PRBS7 phase found there, as with the logic, and a word
      ahead of the PRBS7 inside that window counts as errors.
:Run: lane3g0 at typical with codes 9 and 55, measured again from its kept
      waveform, and lane3g0 of the CI run of commit 01cc89f, measured again
      from its kept waveform with the new comparison (0 errors in 326
      bits).

13.2 DCC setting from 2.5 Gb/s over-corrects at 3.0 Gb/s
--------------------------------------------------------

:Symptom: With DCC setting 55 the even/odd difference was 18.3 ps at the pad
          and 20.4 ps at the far end, and the far-end crossings split in two.
:Cause: A 45 % input duty is 80 ps of high-minus-low time at 1.25 GHz but
        67 ps at 1.5 GHz. One setting moves it by about 4 ps at both rates,
        so 55 is four settings too high.
:Fix: Setting 51 gives 0.7 and 1.6 ps. A lane that runs at 3.0 Gb/s with
      its logic trains the duty at that rate.
:Run: lane3g0 at typical with settings 55 and 51, and the clock buffer
      bench at a 667 ps period.

14. Three-tap FFE
=================

14.1 Gated clock stages left less hand-over overlap
---------------------------------------------------

:Symptom: With each core on its own NAND of the old first stage's strength
          (two 8 µm NMOS in series, 6 µm PMOS), cka and ckb overlapped by
          18.0 ps at mid-rail against 20.5 ps for the shared inverter
          (typical, schematic).
:Cause: Each NAND drives one second stage, half the load of the shared
        stage, so its rise gained on its fall.
:Fix: NAND PMOS from 6 to 5.7 µm. The mid-rail overlap is 20.1, 28.4 and
      14.4 ps at typical, slow_cold and fast_hot (20.5, 29.8 and 11.4
      before), and the gap at 0.9 V 9.4, 16.4 and 6.9 ps (13.8, 22.9 and
      13.6 before).
:Run: mux_alone with cka and ckb written out, schematic MUX, at typical,
      slow_cold and fast_hot.

14.2 Well tie notch under the generated buried layer
----------------------------------------------------

:Symptom: Six NBL.a markers (nBuLay narrower than 1 µm) at the second-stage
          ntaps of the new clock buffers.
:Cause: The DRC deck grows an nBuLay from wide NWell (shrunk by 1.5 µm, then
        grown by 0.5 µm). An ntap1 at the corner of that region stuck out of
        it and left a strip 0.61 µm wide.
:Fix: The tie sits under the middle of the PMOS, inside the generated
      region.
:Run: ``signoff run signoff/mux.toml --only drc,lvs``.

14.3 Wide Metal1 spacing after the NAND resize
----------------------------------------------

:Symptom: Twelve M1.e markers (0.22 µm needed) between the NAND enable loop
          and the drain join once the NAND PMOS went to 5.7 µm.
:Cause: The 1.9 µm fingers lower the PMOS drain bar, and with the join it
        forms a Metal1 line 0.38 µm wide, which counts as wide and needs
        0.22 µm against the 0.20 µm drawn.
:Fix: The loop moved up by 0.05 µm.
:Run: The same command.

14.4 Unequal clock loads between the three cores
------------------------------------------------

:Symptom: In the first three-core extraction ckb of the pre core carried
          22.2 fF against 23.7 fF on main and post, ckp and ckn coupled
          5.6 fF to each other, and ckp carried 21.1 fF against 17.8 fF on
          ckn.
:Cause: The main and post ckb tracks face each other across the mirror line
        (3.5 fF between them), while the pre track faces the block edge. The
        ckp and ckn spines ran side by side, and ckp ran beside the vdd
        rail.
:Fix: A Metal4 vss shield at the mirror line and at the pre core's edge
      gives ckb 28.10, 28.10 and 27.88 fF. A supply rail runs on each side
      of each spine (vdd, ckp, vss, ckn, vdd), which gives ckp 22.83 fF and
      ckn 22.24 fF with 0.12 fF between them.
:Run: make extract before and after, with trial mirror offsets of 0.5 and
      1.0 µm.

14.5 Model eye falling faster than the DAC past its pick
--------------------------------------------------------

:Symptom: At slow the model's eye against post code, built from the LSB's
          step times the code, peaked at code 9 (172.0 mV) and fell to
          145.9 mV at code 15. The post tap's own edge run at each code,
          superposed the same way, peaked at code 10 (177.1 mV) and gave
          158.1 mV at code 15.
:Cause: The post DAC's step at code 15 is 13.73 LSB, 8.5 % short of linear,
        and the far-end edge of the upper codes is slower than the LSB's.
:Fix: A DC sweep gives each DAC's step at every code, and short edge runs at
      post codes 8 and 15 and pre codes 4 and 7 give the shape, interpolated
      in the code between measured codes. The model follows the per-code
      runs within 0.2 mV.
:Run: Model steps and 14 per-code post edge runs at slow, pre-drivers and
      driver as schematics, with the channel model.

14.6 One operating point per DAC code
-------------------------------------

:Symptom: 48 separate operating points of the pre-driver, driver and channel
          took 127 CPU s at typical.
:Cause: Each point needed dynamic gmin stepping, about 2.6 s a point.
:Fix: The code and the input state are swept by one dc command with the DAC
      bits from B sources, so each point starts from the one before. It
      takes 8 s and gives the same steps to four digits.
:Run: The DAC step deck at typical.

14.7 Model steps computed again by every bench
----------------------------------------------

:Symptom: The lane and lane_pre2 benches at typical each ran the model steps
          (about 300 CPU s) although both asked for the same steps.
:Cause: The steps are shared through a key of their inputs, and the cell
        netlist that signoff writes for a bench opens with a comment naming
        the bench.
:Fix: The key takes the netlists without their comment lines.
:Run: ``signoff sim signoff/tx.toml lane`` and ``lane_pre2`` at typical,
      started together.
:Since: The shared steps were taken out in the third release. Every bench
        now runs its own steps in its own folder (chapter 16).

14.8 lane-codes returned before its lane runs
---------------------------------------------

:Symptom: make lane-codes printed no figures and failed within a minute,
          while its five lane runs went on in the background.
:Cause: The recipe's shell (dash) lists no jobs to ``jobs -p``, so nothing
        was waited for.
:Fix: The recipe keeps each run's process id and waits for each.
:Run: make lane-codes CODES_CORNER=slow.

14.9 Duty windows opened before the word arrived
------------------------------------------------

:Symptom: The duty bench stopped at typical: the 1010 word reached the
          output at 9.12 ns, less than a period ahead of the first
          measurement window at 9.6 ns.
:Cause: The six-stream serialiser sends the main tap one ckp cycle later
        than the two-stream one did.
:Fix: The first window opens at 10.4 ns, one period later, which keeps
      every window at the same clock phase.
:Run: ``signoff sim signoff/tx.toml duty --corner typical``.

14.10 Irregular clock start read as the lane's clock
----------------------------------------------------

:Symptom: The lane at fast_hot stopped with "clock half periods 9.31e-11..
          5.73e-10 s are far from one UI" (CI of commit 22e95ff).
:Cause: The lane starts with en_clk low at the operating point, and the
        clock buffer's first edges after en_clk rises came 100 ps to 560 ps
        apart until 8.5 ns at fast_hot. The bench read the MUX output with
        the clock from 0.6 ns on, while the serialiser was still in reset.
        The first release's lane passed the same check at fast_hot. The
        clock pins now carry three MUX clock stages, which is the likely
        difference; no separate run checked it.
:Fix: The first PRBS7 word is looked for from the serialiser's reset
      release on (13.9 ns). Measured again from the kept waveform of that
      run: 0 errors in 278 bits, eye 191.6 mV, model within 2.9 %.
:Run: Lane at fast_hot in the CI run of commit 22e95ff, and its waveform
      measured again.

14.11 Model steps shared only when benches ran one after another
----------------------------------------------------------------

:Symptom: In the CI run of commit 22e95ff every lane computed its own model
          steps (model_cached = 0 at every corner). Only lane_pre2 took the
          typical lane's.
:Cause: signoff runs the lane and model benches of a corner at the same
        time. The lanes asked for the steps without the real-load run and
        the model bench for the whole steps, which are different entries,
        so neither waited for the other.
:Fix: The lanes ask for the whole steps, so the first bench of a corner to
      take the entry's lock computes them and the other waits.
:Run: The CI run of commit 22e95ff (command logs of lane, lane_pre2 and
      model).
:Since: The shared steps were taken out in the third release, and the lanes
        now ask for the training, edge responses, DAC steps and pick alone.

15. Energy, jitter and noise
============================

15.1 Latch swing low with half-width pairs on 1 µm fingers
-----------------------------------------------------------

:Symptom: With every latch device halved and the replica rail left as it
          was, the held level fell from 0.677 to 0.629 V and the greatest
          swing from 0.708 to 0.679 V at slow_cold (0.648 to 0.615 V held at
          typical), with vsrc unchanged, so the latch current was about 5 %
          short of half.
:Cause: The pairs were halved by finger width (four fingers of 1 µm) while
        the replica kept 2 µm fingers. At the same bias a 1 µm finger
        carries about 9 % less current per µm.
:Fix: The replica pair and driver have fingers of the latch's width (XMRP
      2 µm in two fingers, XMRS 2.5 µm in two). The held level is 0.642 V
      at typical and 0.659 V at slow_cold (0.643 and 0.673 V before the
      current was halved).
:Run: ``signoff sim signoff/tx.toml mux``, schematic MUX, at typical and
      slow_cold, before and after, and an operating-point deck of both
      finger widths.

15.2 Hand-over overlap short after the clock stages were halved
----------------------------------------------------------------

:Symptom: With the NAND and second stage halved with the clock drivers, the
          mid-rail overlap of cka and ckb fell from 20.0 to 18.0 ps at
          typical and from 28.3 to 25.7 ps at slow_cold on all three cores,
          and the hand-over dip rose from 15.2 to 20.8 % at typical and
          from 17.2 to 26.8 % at slow_cold.
:Cause: Not isolated. The halved stages keep their width ratios, but the
        keeper, the clock source and the NAND's own drain load do not scale
        with them.
:Fix: NAND PMOS 2.7 µm in place of a straight half (2.85 µm), which slows
      its rise. The overlap is 20.5 ps at typical and 29.2 ps at slow_cold
      on every core, and the dip 16.4 and 19.5 %.
:Run: ``signoff sim signoff/tx.toml mux``, schematic MUX, at typical and
      slow_cold.

15.3 Driver fault patches no longer applied
-------------------------------------------

:Symptom: ``git apply --check`` refused both driver fault patches once the
          driver was scaled to a 5.46 mA main tap.
:Cause: Each patch carries three lines of context, and those lines (main
        pass gates, post DAC branches and switches, pre pair) had new
        widths.
:Fix: Both patches were made again on the new driver with the same faults.
:Run: ``git apply --check``, and the driver bench at typical on a copy with
      the crossed post bits: deemph_monotonic -4.03 dB and deemph_step
      2.94 dB, both missed as meant.

15.4 One-run mux bench off at slow
----------------------------------

:Symptom: With en_pre falling at the end of the en_pre-high window and the
          en_pre-low window opened 23.8 ns later in the same run, the
          figures at typical and slow_cold held within 0.55 mV, but at slow
          swing_max_v moved by 6.8 mV, low_held_min_v by 4.1 mV and
          low_handover_dip_pct by 0.62 %.
:Cause: The pre core's clock drivers leave vsrc at the step, which drops it
        by about 80 mV at typical and 50 mV at slow. At slow the loop
        settles so slowly that vsrc was still 10 mV low at the first
        measured bit.
:Fix: Not adopted. The bench keeps two analyses, each with its own
      preamble, because a gap long enough at slow leaves no saving.
:Run: The mux bench at typical and slow_cold, and its decks at slow by
      hand, before and after (852.1 to 654.9, 891.1 to 689.2 and 866.8 to
      732.7 CPU s), old MUX, extracted.

15.5 Stage noise runs of the whole clock path found no operating point
----------------------------------------------------------------------

:Symptom: The input stage's operating point and noise deck ran 445 CPU s
          and ended with "Transient op failed, timestep too small"
          (typical).
:Cause: With the clock input at its crossing every stage of the chain and
        the serialiser's 700 clock-driven devices sit near their trip
        point, and Sparse (needed because KLU breaks .noise) spent 72,000
        gmin and source steps on it.
:Fix: The stage decks keep only the devices that ckp and ckn drive (the
      serialiser's clock inverters and the MUX's clock stages), the bench
      clock rests 0.4 V apart for every stage but the input stage, and the
      whole MUX is kept only for the three MUX stages. A stage takes 2 to
      25 s.
:Run: ``benches/jitter.py --local typical``.

15.6 Noise plot numbered after the DC sweeps
--------------------------------------------

:Symptom: "no such plot named noise1" in every stage deck that swept its
          input first, so no noise table was written.
:Cause: ngspice numbers plots across analysis types, so after two sweeps and
        an operating point the spectra are in a later plot.
:Fix: The deck takes the spectrum plot with ``setplot previous`` right
      after the noise analysis.
:Run: The converter stage's deck at typical.

15.7 Floating MUX outputs in the cut-down stage decks
-----------------------------------------------------

:Symptom: "singular matrix: check node pre_n" and a failed operating point
          once the MUX was cut to its clock stages (typical).
:Cause: The MUX outputs and ck312 then carried only their load capacitors.
:Fix: Those nodes are held through the bench's 200 ohm control pins
      whenever the cut-down cells are used.
:Run: The mux_nand stage's deck at typical.

15.8 Unit test tolerances that passed anything
----------------------------------------------

:Symptom: The CML stage test passed with its output density 2.3 times the
          hand value.
:Cause: pytest.approx keeps an absolute tolerance of 1e-12, larger than any
        density in V²/Hz or jitter in seconds, and the density was read at
        1 MHz, inside the devices' flicker noise.
:Fix: Every small figure is compared as a ratio to its hand value, and the
      white density is read at 50 MHz, above the flicker corner and far
      below the 800 MHz pole.
:Run: ``tests/test_jitter.py``, first version.

15.9 Two local runs in one folder
---------------------------------

:Symptom: "Mismatch of .subckt ... .ends statements" in a stage deck that
          had run cleanly before.
:Cause: A second local run rewrote the shared header and cell netlist while
        the first run's ngspice was reading them.
:Fix: One local run a folder. The check script writes both long decks
      before either starts.
:Run: Two ``benches/jitter.py --local typical`` runs at once.

15.10 Transient check buried under its own edge spread
------------------------------------------------------

:Symptom: The seeded transient of the clock path showed 0.91 ps (rising)
          and 1.10 ps (falling) rms of edge-time spread over 100 edges, 2.2
          to 2.6 times the 0.42 ps stage sum, and a reference run with every
          random source at zero sigma showed the same 0.91 and 1.15 ps.
:Cause: The path's delay is still settling by about 5 ps over the first
        edges, and the 10 ps time step adds its own error, so the reference
        spread was not noise. A reference without the sources stepped
        differently from the noisy run and could not cancel it.
:Fix: The reference keeps every source at zero sigma, so both runs step at
      the same instants, and the injected jitter is taken from the
      difference of the two runs' paired edge times.
:Run: ``benches/jitter_check.py`` at typical, setting 54, old MUX.

15.11 Stage sum above the noisy transient
-----------------------------------------

:Symptom: Over 200 edges at typical the seeded transient gives 0.186 ps
          (rising) and 0.129 ps (falling) of injected jitter against the
          0.417 ps stage sum, 0.45 and 0.31 of it, with about ±7 % of
          statistical uncertainty.
:Cause: Not isolated stage by stage. The likely cause is that .noise holds
        each high-gain CMOS stage at its crossing for good, so its noise
        builds up over its small-signal bandwidth (22 to 530 MHz), while in
        an edge the stage passes the crossing within its edge time.
:Fix: None in the circuit. The stage sum is kept as the figure that the BER
      estimate takes, which errs high.
:Run: ``benches/jitter_check.py --corner typical --edges 200``, old MUX and
      8 mA driver.

15.12 Noise analysis stopped at its operating point
---------------------------------------------------

:Symptom: The first output-noise deck solved ``op``, but the ``noise``
          command that followed ended with "Too many iterations without
          convergence" and wrote no plot.
:Cause: The noise analysis solves its own operating point with the default
        iteration limit, and this circuit needs dynamic gmin stepping.
:Fix: ``.option itl1=1000`` in the noise deck.
:Run: The noise deck of ``model/outnoise.py`` at typical.

15.13 Device noise missing from the noise plot
----------------------------------------------

:Symptom: The noise plot held only the total density, so no share of the
          transmitter or of the far-end termination could be formed.
:Cause: ngspice keeps each device's density only when the noise command
        gives a points-per-summary count, and keeps only the summary points.
:Fix: A count of 1, so every frequency point carries every device. The
      groups' densities are checked against the total within 1 %.
:Run: The same deck.

15.14 Noise integral not converged at 1 THz
-------------------------------------------

:Symptom: 14.4 % of the far-end variance lay in the last decade of a band
          ending at 1 THz (typical).
:Cause: The far-end termination and the 200 fF beside it form a pole near
        30 GHz, above which the variance converges slowly, as kT/C does.
:Fix: The band runs to 10 THz, and the run fails when more than 3 % of the
      variance lies in the last decade.
:Run: The same deck.

15.15 Supply-step runs lost their operating point
-------------------------------------------------

:Symptom: The clock-path transient with vdd_mux 10 mV high failed its
          operating point ("Transient op failed, timestep too small") at
          typical, while the nominal and vdd_clk runs converged.
:Cause: With the clock held static the MUX latches and the detector sit at
        an operating point that is hard to find, and a different supply
        moved the solver onto a path that failed.
:Fix: en_clk is low at the operating point and rises at 0.1 ns, as in the
      lane, and each supply step is solved at DC.
:Run: The supply decks at typical.

15.16 Path delay still settling inside the window
-------------------------------------------------

:Symptom: With crossings measured from 4.4 ns the falling far-end crossings
          of the vdd_mux step still moved by 3.5 ps against the nominal
          run's.
:Cause: A vdd_mux step changes the MUX current that the vsrc rail carries,
        so the rail and the falling edges settle over several nanoseconds.
:Fix: Crossings are measured later, the drift of each shift from the first
      half of the window to the second is printed, and the run fails above
      1 ps.
:Run: The supply decks at typical.

15.17 Supply-step runs started from different MUX latch states
--------------------------------------------------------------

:Symptom: At slow_cold the vdd_mux +10 mV run moved the far end's rising
          crossings by +13.8 ps and its falling ones by −21.0 ps against the
          nominal run, while the −10 mV run moved both by a few ps, so the
          two slopes disagreed by hundreds of percent and the shift drifted
          by 2.1 to 2.6 ps inside the 16 to 19.6 ns window.
:Cause: With en_clk low at the operating point, ckb stands high and the MUX
        latches have no input to follow. The nominal run's operating point
        put every main and post latch at a balanced point (0.91 V both
        sides), which resolved on its own 2 ns in and lifted vsrc by 60 mV,
        while the +10 mV run solved to resolved latches. The clock starts
        about 8 ns after en_clk at slow_cold, as ib_clk ramps, so the two
        vsrc transients were still 6 mV apart at 16 to 20 ns.
:Fix: Every clocked latch starts resolved to its held bit (``.ic``, node
      names from the MUX netlist in use), the window starts at 60 ns, and
      the run fails when the +10 and −10 mV slopes of an edge differ by more
      than 20 %.
:Run: The supply decks at slow_cold with every node saved, setting 52,
      post 10, extracted MUX of commit 5416a0f.

15.18 vdd_mux steps at slow_cold without an operating point
------------------------------------------------------------

:Symptom: With the latches started resolved, the slow_cold runs with vdd_mux
          stepped at DC found no operating point: gmin and source stepping
          failed, then "Timestep too small". With the MUX outputs forced as
          well, the −10 mV run failed the same way.
:Cause: The stepped supply was solved at DC, and at slow_cold that
        operating point is fragile. Forcing the MUX outputs fought the
        selector.
:Fix: The MUX outputs are left free, and every run solves the nominal
      supply's operating point, after which the stepped supply ramps to its
      value between 0.2 and 1.2 ns, long before the 60 ns window. At
      slow_cold the five runs then finished with 5.2 % between the two
      slopes and 0.003 ps of drift.
:Run: ``benches/noise.py --local slow_cold --supply`` on commits 8ec426e
      (failed) and 465b4d6.

15.19 Distortion after the detector's tap doubled with the latch load
----------------------------------------------------------------------

:Symptom: The even/odd difference at the driver output with the detector's
          tap trimmed to zero rose to 6.6 to 12.1 ps at 50 % input, against
          3.3 to 5.8 ps before the latch current was halved and the plan's
          8 ps. The duty rows (at most 20 ps after trim) hold at 5.9 to
          10.8 ps.
:Cause: Not isolated. The likely cause is the latch load resistance,
        doubled to 2.7 kohm, on the unequal wires of the two half-rate
        paths: latch 2's long feed to the selector carries 13.6 fF and latch
        5's output 7.0 fF, so the first-out path lags the second-out path by
        about twice the RC difference it had before, and the detector, which
        taps ckp and ckn ahead of the MUX, cannot see it.
:Fix: None yet. Equal wire on the two paths (a matching length on latch 5's
      output or a shorter feed from latch 2) would be the first trial.
:Run: The duty bench at every corner in the CI run of commit c83ef27
      (after_tap_ps), against the CI run of commit 73ec8ac.

16. Driver drawn, every bench on its own runs
=============================================

16.1 First DRC of the drawn driver
----------------------------------

:Symptom: ``signoff run signoff/driver.toml --only drc`` failed eight rules
          on the first drawing of the driver.
:Cause: Well-tie cuts overlapped the switch source cuts, via pads left
        notches, cuts stood past the ends of their tracks, one cluster's vss
        track ran 0.05 um from a tail's vss track, and one code line was
        under the least Metal3 area.
:Fix: Cuts moved, strips widened, tracks extended, the clusters moved
      apart, and every control line given a least length. The next run was
      clean.
:Run: ``signoff run signoff/driver.toml --only drc`` while the driver was
      drawn, then the whole configuration.

16.2 LVS refused the driver's schematic
---------------------------------------

:Symptom: LVS of the drawn driver stopped on the schematic before any
          match.
:Cause: The schematic still held the route estimates XWP and XWN, which
        are ideal capacitors, and LVS fails on ideal elements.
:Fix: The layout was matched against a copy without them, and once it
      matched the estimates left ``circuits/driver.sp``, because the drawn
      route replaces them (26.8 fF a side against the 20 fF estimate).
:Run: ``signoff run signoff/driver.toml --only lvs``.

16.3 A sign-off run on a stale extracted netlist
------------------------------------------------

:Symptom: The driver configuration passed with an extracted netlist whose
          net names still showed the termination where it was drawn before
          the last layout change.
:Cause: ``make layout`` had been run after the change, but not
        ``make extract``, and the pex check asks only that the named
        netlist matches the schematic and holds at least half of Magic's
        capacitance.
:Fix: ``make extract`` after every layout change, and the configuration
      run again whole. ``make test`` always extracts before sign-off.
:Run: ``signoff run signoff/driver.toml`` while the driver was drawn.

16.4 Inner-device probe voids the driver bench on the drawn driver
------------------------------------------------------------------

:Symptom: Design review R5-1 showed that the driver bench's pre-DAC
          current, read as ``@n.xdrv.xmcp.nsg13_lv_nmos[ids]``, names a
          device that the extracted netlist no longer has (its devices are
          renumbered X0, X1 and so on), which voids the run at every corner.
:Cause: The bench read a device inside a block that is now drawn.
:Fix: The pre DAC's current is the driver and far-end supply at pre 7
      (en_pre high, then low) less the same supply at pre 0 with en_pre low,
      printed to 12 digits. Against the device probe on the schematic the
      on current agrees within 0.3 % and pre_off within 2 % of its value
      (0.00201 % at typical, 0.299 % at fast_hot).
:Run: The driver bench at typical and fast_hot on the schematic with both
      readings side by side, then at typical on the extracted driver.

16.5 Back-termination noise lost its group on the drawn driver
--------------------------------------------------------------

:Symptom: On the extracted driver the output-noise run printed no
          share_back_termination_mv.
:Cause: The noise groups matched the terminations by their schematic
        names (xdrv.xrp, xdrv.xrn), which the extracted netlist renames.
:Fix: The terminations are counted with the rest of the driver, so the
      noise groups read no device inside the drawn block by name. The
      transmitter's total is unchanged.
:Run: The model bench at typical on the extracted driver.

16.6 vsrc step bench without an operating point at one crossing
---------------------------------------------------------------

:Symptom: ``make crossed`` counted the vsrc step bench
          (``benches/blocks/bias_step.sp``) at fast_cold_slow_rc as failed:
          dynamic and true gmin stepping failed, and source stepping found
          the point. The output itself gave 0.12 % undershoot and 0.679 V of
          swing.
:Cause: The bench holds the clocks still, so latches 2 and 4 of every core
        hold with no history. Each is a bistable loop with a gain of about
        6 at that crossing, steered only by the leakage of its off pair. The
        operating point solved them balanced (1.9 uV apart), and at other
        crossings resolved them either way by chance. The bias cell alone,
        the MUX alone with vsrc held, and the deck with the hold pairs wired
        as diodes each converged by gmin stepping. A .nodeset is lost once
        gmin stepping starts at 1 mS a node.
:Fix: .ic on the held latches, set to the bits that latches 1 and 3 pass
      on, as in the MUX bench (note 10.6). ngspice's standalone op ignores
      .ic, so the static levels are read in the transient 1 ns before the
      load step. Every crossing now converges by dynamic gmin stepping. At
      slow_cold, slow_cold_high_vdd and slow_hot_fast_rc, where the old
      point was balanced, the replica offset reads up to 5 mV higher,
      because resolved latches load vsrc more.
:Run: ``python3 tools/crossed.py --bench bias_step --jobs 3`` on commit
      3714029: every row met at all six crossings, 0.677 V of swing and
      0.08 % undershoot at fast_cold_slow_rc.

16.7 Driver current read as unsettled at slow_cold on the drawn driver
----------------------------------------------------------------------

:Symptom: The lane and the bring-up bench at slow_cold stopped with "v does
          not settle before the tail" in the CI run of commit 51b8bfb, the
          first with the driver extracted. Every other corner passed.
:Cause: The driver's supply current falls with the transition density of
        the data, because the shared tail node dips at every transition
        (window means against transitions in the window correlate at
        -0.87). Over the 9.6 ns (24-bit) windows of the settle search that
        spread the current by 2.4 % at slow_cold, so a window in the last
        38.4 ns read 2.03 % off the final mean. On the schematic driver the
        same spread stayed just under the 2 % tolerance.
:Fix: The settle search averages over 19.2 ns (six clk_word periods, 48
      bits), which holds the data's spread to 0.8 % at slow_cold. The
      tolerance stays 2 %, and the longer window can only move the
      settled time later on a rising current. On the kept waveforms of
      slow_cold the lane's driver current settles at 36.5 ns, ahead of
      the first PRBS7 bit, and the bring-up's 32.6 ns after en_drv.
:Run: The CI run of commit 51b8bfb, then ``benches/lane.py --local
      slow_cold --extracted --keep`` with and without ``--bring-up``, the
      kept waveforms measured with windows of 9.6 to 25.6 ns.

16.8 3.0 Gb/s lane compared the far end before its first bit
-------------------------------------------------------------

:Symptom: The stretch lane at 3.0 Gb/s on bench-fed words (lane3g0) stopped
          with "no crossing near the edges of bit 1" in the CI run of commit
          5c186b6, after the settle search was widened (note 16.7). Its
          rows gate nothing, so the run still signed off.
:Cause: On bench words the comparison opened at the driver current's
        settled time, at least 5 ns. With 9.6 ns windows that time fell
        after the first bit reached the far end only because the data's
        start moved the current. With 19.2 ns windows the current read as
        settled from 0 ns, so the comparison opened at 5 ns, while the far
        end still sat at its operating point until 11.1 ns.
:Fix: The bench-word lane finds its first PRBS7 bit as the logic lane does,
      on the MUX output from the serialiser's release on, carried to the far
      end by the measured path delay, and compares from there or from the
      driver's settled time if later. Measured again on the kept waveform of
      that run: first bit at 11.08 ns, 334 bits without error, eye 87.4 mV.
:Run: The CI run of commit 5c186b6 (lane3g0 at typical), and its waveform
      measured again.

17. Least-energy training
=========================

17.1 Narrow swing fingers sank a corner-dependent share
-------------------------------------------------------

:Symptom: The first swing DAC, NMOS fingers of 1.8u/2u copying the bias
          cell's 8u/2u reference diode, gave 39.2 to 87.8 uA over codes 0 to
          15 at typical against 48.9 to 116 uA by design, and 32.9 to 73.7
          uA at slow_cold. The old mirror chain gave 94 to 104 uA over the
          corners.
:Cause: The fingers were narrower than the diode they copied, so the
        narrow-width shift of the threshold did not cancel in the ratio, and
        it moves with the corner.
:Fix: Every finger keeps the width of the diode it copies.
:Run: A DC sweep of the swing code on the bias cell alone into three driver
      load diodes (a development deck), at typical, slow_cold and fast_hot.

17.2 NMOS swing DAC compressed at the top code
----------------------------------------------

:Symptom: With matched 2u/2u NMOS fingers feeding one shared PMOS diode, the
          code 15 current was 99.8 uA at slow and 111.7 uA at typical
          against 116 uA by design, and code 0 read 50.3 uA, so the steps
          shrank toward the top. The top code then barely passed the second
          release's current at the slow corners, where the swing is needed.
:Cause: The DAC's drains sat at the PMOS diode's gate, 0.39 to 0.49 V, which
        falls as the code raises the current, while the reference diode's
        drain sat at its own gate voltage. The drain difference grew with
        the code.
:Fix: The DAC moved to the PMOS side. A PMOS diode of nine 1u/2u fingers
      carries 40 uA from the reference, and each of the three driver
      outputs is a switched array of the same fingers, drains at the driver
      diodes' 0.42 to 0.49 V. The same sweep gave 49.0 to 115.7 uA at
      typical, 46.3 to 109.1 uA at slow and slow_cold and 52.0 to 123.0 uA
      at fast, with equal steps within 0.1 uA. The corner spread is the old
      mirror chain's.
:Run: The same development deck at all five locked corners.

17.3 De-emphasis moved with the swing code at fixed pre-driver bias
-------------------------------------------------------------------

:Symptom: With the pre-drivers at a fixed 100 uA, the transient de-emphasis
          at post code 15 fell by 0.54 dB from swing code 0 to 15 at slow,
          over the 0.5 dB row of the driver bench. A DC sweep of the same
          codes showed it rising by 0.17 dB, which would have hidden it.
:Cause: The main pair's tail grows with the swing code while the
        pre-driver's swing stays, so the pair switches later and the first
        bit after a change is lower at its centre.
:Fix: The pre-drivers follow half of the swing code's span (79, 101 and
      109 uA at codes 0, 11 and 15 at typical). The spread is 0.014 to
      0.104 dB over the corners.
:Run: Development runs of the driver bench deck at all five locked
      corners, swing codes 0 and 15.

17.4 Pre-drivers on the whole swing span over-corrected
-------------------------------------------------------

:Symptom: With the pre-drivers on the whole swing span, the de-emphasis
          spread was 0.70 dB at slow_cold, and at code 0 at slow 13.5 % of
          the main tail stayed in the off side.
:Cause: At code 0 the pre-driver's swing was too small to steer the pair.
:Fix: Half the span, as in note 17.3.
:Run: The same development runs.

17.5 Quarter-scale pre-driver DAC slowed the driver's wake-up
-------------------------------------------------------------

:Symptom: The first pre-driver DAC, 8 um long fingers on the swing diode,
          pushed the driver block's wake-up with pre 7 at slow from 47.7 to
          70.1 ns in a development run. A one-unit diode for the sum took
          80.9 ns for the pre-cursor path.
:Cause: Four times the gate area on a 40 uA diode, and charge sharing when
        the gated mirror closes onto a small diode.
:Fix: The quarter-scale DAC copies a diode of its own (pswd), and the sum
      has a five-unit diode as pdiode has. The wake-up is back at 47.7 ns.
      Narrower (0.25 um) fingers for the quarter scale were also tried and
      gave 14 to 39 % too much current (narrow-width effect), so the
      fingers stay 1 um wide and 8 um long.
:Run: Development runs of the driver wake-up deck at slow.

17.6 The logic's pin vector passed 32 bits
------------------------------------------

:Symptom: The typical lane with the swing pins on the logic wrapper's one
          output vector ran 70 CPU minutes without finishing, and a deck
          with the logic alone stalled at its first time step.
:Cause: ngspice's d_cosim with Icarus stalls on an output vector wider than
        32 bits. A 33-bit counter alone stalled, while 32 bits ran 20 ns in
        0.08 s. The swing code took the vector from 30 to 34 bits.
:Fix: The swing code has a 4-bit output vector of its own, and a test holds
      every wrapper vector to 32 bits or fewer.
:Run: The lane bench at typical, then the same lane with the split wrapper
      (0 errors in 278 bits).

17.7 A testbench read the swing pins on the loading edge
--------------------------------------------------------

:Symptom: The first run of the logic case swing_codes reported "codes 0 to
          15 at the swing pins: 0 wrong, 16 late".
:Cause: The testbench sampled the pins in the same time step as the
        clk_word edge that loads them, so it saw the value from before the
        edge.
:Fix: The case samples 1 ps after the edge.
:Run: The logic bench.

17.8 Middle swing codes read low on a straight line
---------------------------------------------------

:Symptom: With each middle code taken as s/15 of the way between the two
          measured end codes, the interpolated eye read 0.9 to 1.3 mV low at
          codes 4, 8 and 11 at typical against their own transistor runs.
:Cause: The far-end main step is not linear in the code. Code 4 sits 0.8 %
        above the straight line, because the pre-drivers follow half the
        span and the pair's steering changes with its tail.
:Fix: Each code's share of the way comes from the main tap's far-end DC
      step in the DAC sweep. Sweeping all 16 codes cost 22 of the deck's 30
      CPU s at slow_cold, because each step of the swing code takes hundreds
      of iterations, so only codes 0, 5, 10 and 15 are swept and joined by
      lines, within 0.11 % of the whole sweep at typical and slow_cold.
:Run: A development run of full responses at codes 0, 4, 8, 11 and 15 at
      typical, and the DAC-step deck of the lane bench at slow_cold run
      again with every fifth code.

17.9 Supply step applied as a DC level
--------------------------------------

:Symptom: The model's supply-sensitivity step stopped with "supply_mux: the
          delay shift moves by 2.275 ps inside the window" at typical.
:Cause: A supply 10 mV higher from the operating point gave a different
        clock start-up, which settles over about 5 ns.
:Fix: The step is ramped in over the first 1.2 ns from the nominal
      operating point. The drift inside the window is 0.08 to 0.22 ps.
:Run: Stand-alone trials of the step at all five locked corners.

17.10 Short-channel ladder and pulse check
------------------------------------------

:Symptom: With four sections of 20 mm, the short channel's ladder was
          0.0147 off the distributed line at 5 GHz, over the 0.01 limit. With
          the AC sweep cut at 20 GHz, its pulse was 0.06 % and 1.04 ps off
          the transient.
:Cause: The short channel has about 9 dB of loss at 5 GHz to hide ladder
        error against the long channel's 28 dB, and it passes enough above
        20 GHz for the cut to matter.
:Fix: Ten sections of 8 mm (0.0087), and the AC sweep runs to 40 GHz
      (0.0033 % and 0.12 ps).
:Run: channel/make_channel.py and the channel bench.

17.11 The short-channel lane missed its eye at the model's pick
---------------------------------------------------------------

:Symptom: The model met its 115 mV target on the short channel at swing 1,
          post 1, yet the lane's eye was 107.65 mV, under the 110 mV row.
          lane_pre2 showed the same gap of about 7 mV.
:Cause: The pick judged each code set's eye at its best sampling delay,
        while the lane samples half a UI after the mean zero crossing. At a
        low post code on the short channel the model's own eye at that
        phase was 106.6 mV.
:Fix: Code sets are taken in order of current, and each that reaches the
      target at its best delay is sampled again by the lane's rule; the
      first that reaches it there is the pick. The fall-back takes the top
      swing code's largest eye at the lane's phase. The short-channel lane
      then ran at swing 1, post 3: 116.2 mV.
:Run: ``signoff sim signoff/tx.toml lane_short --corner typical``, before and
      after.

17.12 MUX preamble too short at slow
------------------------------------

:Symptom: At slow the 48 ns preamble left vsrc 1.1 mV low at the first
          measured bit, and held_min_v read 1.5 mV high against a run with a
          152 ns preamble.
:Cause: The vsrc loop settles with a time constant of 23 ns at slow, against
        15 ns at slow_cold and 6 ns at typical, and the preamble was sized
        for about 17 ns.
:Fix: Partial. Each analysis now starts from the level that a coarse
      settling run of its own en_pre state ends on, which brings these to
      0.8 and 1.1 mV. The rows keep at least 58 mV of margin. A reference
      preamble must be a whole number of clock cycles, because 187.5 cycles
      moved the reset release half a cycle and the latency by a bit, and a
      test now checks it.
:Run: Development runs of the MUX bench deck at slow and slow_cold.

17.13 Bias step bench without an operating point at one crossing
----------------------------------------------------------------

:Symptom: In ``make crossed`` on commit 69c33bc, the vsrc step bench at
          fast_cold_slow_rc reported that both gmin stepping methods failed.
          Source stepping then found the operating point and the run went
          on, but the runner counts the message as a failure.
:Cause: Not isolated. It first appeared with the swing DACs in the bias
        cell.
:Fix: Open. One attempt with 100 gmin steps failed the same way. The item
      is in the pending list.
:Run: ``make crossed JOBS=7`` on commit 69c33bc.

17.14 The faulted model bench stopped on a short edge run
---------------------------------------------------------

:Symptom: In the CI run of commit 361f405, fault_circuit_model was not
          counted as caught, because the model bench under the fault
          stopped at slow_cold with "swing code 15: post1 ends -0.192 mV
          from the main step's scaled tail, more than 0.186 mV". The other
          four corners failed the eye row as they should.
:Cause: The post and pre taps' edge runs last 4 ns and are carried on by the
        main step's tail, scaled by the DC ratio. With the main pre-driver's
        bias at a fifth, the main step's tail no longer has the shape of the
        post tap's, and the join check stopped the step, as it should for a
        short run that ended too early.
:Fix: Where a short run misses the tail, the model steps run every edge
      run again whole (23 ns) and build the responses from those, and the
      model bench prints responses_whole. The check itself is unchanged,
      and whole runs that still fail stop the step.
:Run: The CI run of commit 361f405 (SIGNOFF FAIL, faults 2 of 3), then the
      CI run of commit bbb91d7.
