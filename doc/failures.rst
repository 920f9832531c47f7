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
:Fix: None needed. The reset check in ``tools/serialiser_check.py`` still
      asks for one start edge over all phases and so reports this phase.
:Run: ``tools/serialiser_reset_run slow_cold``.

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
