.. ---------------------------------------------------------------------------
.. datasheet.rst    hostside-cml-tx lane datasheet
.. ---------------------------------------------------------------------------

=====================================================
hostside-cml-tx 2.5 Gb/s CML transmitter lane
=====================================================

1. Description
==============

hostside-cml-tx is a 2.5 Gb/s NRZ current-mode transmitter lane for the
host-side ports of a network switch chip, driving a retimer on the same
board. It is built in IHP SG13G2 from the 1.2 V thin-oxide devices alone and
is designed for low energy per bit. The lane is half rate. Its logic turns
16-bit host words at 156.25 MHz into 8-bit words at 312.5 MHz for a
static-CMOS 8:2 serialiser, which feeds three source-clocked five-latch 2:1
MUX cores, one each for the pre-cursor, main and post-cursor taps. Each core
drives a tapered CML pre-driver, and a three-tap CML driver (a feed-forward
equaliser with one pre-cursor and one post-cursor tap) with 50 Ω rppd
back-terminations drives the pads. A 1.25 GHz differential clock is
buffered, duty-corrected and converted to CMOS inside the lane.

The lane trains itself. After reset the logic starts the clock, trims its
duty through an on-chip duty detector with a chopped binary search, and then
enables the driver. The pre-cursor and post-cursor codes are chosen by a
real-number model of the lane whose parameters come from block simulations
at the corner.

The main figures at typical are listed below. Section 8 gives every corner.

.. list-table:: Main figures
   :header-rows: 1

   * - Figure
     - Value
   * - Bit rate
     - 2.5 Gb/s NRZ (3.0 Gb/s stretch, section 8.3)
   * - Supply
     - 1.2 V ± 5 %, thin oxide only
   * - Temperature
     - −40 to 125 °C
   * - De-emphasis
     - one post tap, 16 codes, 0 to 8.7 dB
   * - Pre-shoot
     - one pre tap, 8 codes, 0 to 3.9 dB
   * - Energy, slice at typical
     - 7.61 pJ/bit at the model's codes
   * - Far-end eye, worst corner
     - 115.5 mV at slow
   * - Clock path random jitter
     - 0.36 to 0.65 ps rms, stage sum (section 10)
   * - MUX area (drawn)
     - 5950.6 µm²
   * - Driver area (drawn)
     - 15,342 µm²

2. Block diagram
================

The blocks of the lane and the signals between them are shown below. Every
block of the data path is a transistor-level cell of its own in
``circuits/``, and ``tx_lane.sp`` wires them together with a separate supply
pin for each block.

::

    word16 156.25 MHz   +----------------------------------------+
    ------------------->| tx_logic: gearbox 16:8, PRBS7/15,      |-- pre[2:0] post[3:0] dcc[4:0] dcc_half
    APB --------------->| registers, sequencer, chopped duty loop|-- en_clk en_drv en_pre det_clk det_swap
                        +----------------------------------------+<- det_out
                             | word8 312.5 MHz      ^ ck312
                             v                      |
                  +------------------------+ cf cs mf ms   +-----------+ pre  +-----------+
    ckin 1.25 GHz | serialiser 8:2, /2 /4, | pf ps         | mux:      |----->| predriver |--+
    100 ohm       | pre/main/post mapping  |-------------->| three     | main | x3, pre   |  |  +--------+  pads
      |           +------------------------+  1.25 Gb/s    | source-   |----->| one gated |--+->| driver |--o== channel
      v                ^ ckp ckn              CMOS         | clocked   | post | by en_pre |     | 3 taps |
    +---------+        |                                   | cores     |----->|           |     +--------+
    | clkbuf  |--------+---------------------------------->|           |           ^                ^
    | DCC 6 b |  ckp ckn (CMOS)      +---------+           +-----------+           |                |
    +---------+--------------------->| dutydet |--> det_out     ^ vsrc        ib_pre_*          ib_drv_*
         ^ ib_clk                    +---------+                |               |                |
         +------------------- bias (iref 100 uA, mirrors, MUX replica rail) ----------------------+

3. Ports and registers
======================

3.1 Lane ports
--------------

The analog top (``tx_lane``) has the ports below. The logic's ports follow in
section 3.2.

.. list-table:: Lane ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ckin_p, ckin_n
     - in
     - 1.25 GHz differential clock, DC-coupled into 100 Ω across the pair
   * - iref
     - in
     - 100 µA reference current into the bias cell
   * - outp, outn
     - out
     - differential CML output to the pads, 50 Ω back-terminated per side
   * - w0 to w7, ck312
     - in, out
     - serialiser word from the logic and its 312.5 MHz word clock
   * - rst
     - in
     - serialiser reset (the logic's ser_rst)
   * - dcc0 to dcc4, dcc_half, en_clk
     - in
     - clock buffer codes and enable
   * - post0 to post3, en_drv
     - in
     - post-tap code and driver enable
   * - pre0 to pre2, en_pre
     - in
     - pre-tap code and its enable (pre core, pre-driver, pre DAC and their
       bias mirrors)
   * - swing0 to swing3
     - in
     - swing code of the driver's three tails and the pre-drivers
   * - det_clk, det_swap, det_out
     - in, in, out
     - duty detector strobe, input swap and decision
   * - vdd_bias, vdd_clk, vdd_ser, vdd_mux, vdd_pre, vdd_drv, vss
     - supply
     - one 1.2 V supply per block, common ground

3.2 Logic ports
---------------

tx_logic is synthesisable SystemVerilog in ``rtl/``, one module a file. Its
ports are listed below.

.. list-table:: tx_logic ports
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Clock
     - Description
   * - clk_word
     - 1
     - in
     -
     - host clock, 156.25 MHz
   * - rst_n
     - 1
     - in
     - async
     - reset, active low
   * - word16
     - 16
     - in
     - clk_word
     - host data, bit 0 sent first
   * - psel, penable, pwrite, paddr, pwdata
     - 1, 1, 1, 6, 16
     - in
     - clk_word
     - APB
   * - prdata, pready
     - 16, 1
     - out
     - clk_word
     - APB, pready tied high
   * - ck312
     - 1
     - in
     -
     - serialiser word clock, 312.5 MHz
   * - word8
     - 8
     - out
     - ck312
     - serialiser word, bit 0 sent first
   * - ser_rst, en_clk, en_drv
     - 1 each
     - out
     - clk_word
     - serialiser reset, clock buffer and driver enables
   * - en_pre
     - 1
     - out
     - clk_word
     - pre tap enable, en_drv and pre ≠ 0, from a flop that changes only
       with en_drv
   * - dcc, dcc_half, post, pre
     - 5, 1, 4, 3
     - out
     - clk_word
     - DCC setting s (dcc = s[5:1], dcc_half = s[0]), post-tap and pre-tap
       codes
   * - swing
     - 4
     - out
     - clk_word
     - driver swing code, swing[0] the LSB, changes only while en_drv is low
   * - det_clk, det_swap
     - 1 each
     - out
     - clk_word
     - detector strobe (clk_word/2 while calibrating) and input swap
   * - det_out
     - 1
     - in
     - async
     - detector decision
   * - ready, dcc_fail, timeout
     - 1 each
     - out
     - clk_word
     - status, also in STATUS

3.3 Registers
-------------

The registers are 16 bits wide at byte addresses on APB. Unused bits read as
zero. A write to CTRL loads all of its fields, so start must be written
together with the wanted pattern, skip_cal and manual.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Fields
   * - 0x00
     - CTRL
     - R/W
     - [0] start (write 1, reads 0), [2:1] pattern (0 host data, 1 PRBS7,
       2 PRBS15, 3 1010), [3] skip_cal, [4] manual
   * - 0x04
     - CODES
     - R/W
     - [3:0] post (reset POST, 10), [9:4] DCC setting (reset DCC_SETTING,
       32), [12:10] pre (reset PRE, 0), written in manual mode, reads the
       codes on the pins
   * - 0x08
     - STATUS
     - RO
     - [0] ready, [1] busy, [2] dcc_fail, [3] timeout, [7:4] sequencer state
   * - 0x0C
     - TRIPS
     - RO
     - [5:0] trip in swap state A, [11:6] trip in swap state B, half steps
   * - 0x10
     - T_SETTLE
     - R/W
     - detector settling wait, clk_word cycles (reset 320)
   * - 0x14
     - T_CAL
     - R/W
     - calibration time-out, clk_word cycles (reset 8192)
   * - 0x18
     - T_CLK
     - R/W
     - ck312 start time-out, clk_word cycles (reset 64)
   * - 0x1C
     - OFFSET_MAX
     - R/W
     - [5:0] largest allowed difference of the two trips, half steps (reset 8)
   * - 0x20
     - SWING
     - R/W
     - [3:0] swing code of the driver's three tails and the pre-drivers
       (reset SWING, 11), written in any mode, reads the code in use

Switching the pre tap on or off steps the vsrc load by the pre core's
current (1.69 mA at typical) and is not hitless. A pre code written while en_drv
is high is therefore held, and it is taken on the first clk_word edge at
which en_drv is low. A write made while en_drv is low is taken on the next
edge. To apply a new pre code to a running lane, CODES is written and then
CTRL is written with start and skip_cal set. Until the code is taken,
CODES.pre reads back the code in use.

The swing code moves every driver and pre-driver tail, so it is held in the
same way. A write of SWING while en_drv is high is held, the last write
wins, and the code is taken on the first clk_word edge at which en_drv is
low. A new swing code is applied to a running lane by a write of SWING and
then of CTRL with start and skip_cal set. SWING reads back the code in use.
Code s gives 48.9 + 4.44·s µA in each driver mirror at typical (section 9).

4. Operating conditions
=======================

Every figure of this datasheet holds over the conditions below. The five
sign-off corners move process, supply, temperature and the passive devices
together.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Condition
     - Value
   * - Supply, every block
     - 1.14 to 1.26 V
   * - Junction temperature
     - −40 to 125 °C
   * - Clock input
     - 1.25 GHz (1.5 GHz for the 3.0 Gb/s stretch), DC-coupled into 100 Ω
       across the pair with a decoupled centre tap, common mode 0.70 to
       1.05 V, 0.3 to 0.4 V peak-to-peak per side, 45 to 55 % duty
   * - Reference current iref
     - 100 µA into the bias cell
   * - Word clock clk_word
     - 156.25 MHz, frequency-locked to the clock input, any phase
   * - Load
     - the project's channel model (9.25 dB at 1.25 GHz, pad to pad) into a
       50 Ω per side receiver with 200 fF per side

The corners are listed below.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - typical
     - tt
     - 1.20 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 °C
     - worst case
   * - slow_cold
     - ss
     - 1.14 V
     - −40 °C
     - worst case
   * - fast
     - ff
     - 1.26 V
     - −40 °C
     - best case
   * - fast_hot
     - ff
     - 1.26 V
     - 125 °C
     - best case

5. Training sequence
====================

The sequencer starts on CTRL.start, or once after reset when AUTOSTART is
set. It raises en_clk and releases ser_rst four clk_word cycles later,
because the serialiser's reset holds its dividers and ck312 cannot run
before. It then waits up to T_CLK cycles for ck312. Unless skip_cal is set,
the duty loop follows within T_CAL cycles. The sequencer then raises en_drv
and, 16 clk_word cycles (102.4 ns) later, ready, because the driver's tails
take tens of nanoseconds to reach their current. The drawn driver block
settles within 2 % in 25.7 to 33.2 ns over the corners (driver_wake, CI of
commit 051a116), and the whole lane from reset in 32.6 ns at slow and
slow_cold (bring_up). A time-out leaves en_drv low with timeout
set, and a failed calibration leaves en_drv low with dcc_fail set. With the
ENABLES_ON parameter set, en_clk and en_drv are high through reset and the
sequence starts in CLOCK_ON, so a lane can start at its operating point.

The duty loop searches the 64-level DCC setting by binary search, first with
the detector's inputs straight (swap state A) and then swapped (B). Every
trial setting is held for T_SETTLE cycles, at least six time constants of
the detector's filter, before the decision. Each trip is the last setting
below the sign change, and the final setting is (trip A + trip B + 1) / 2,
so the detector's raw offset cancels. A trip at either end of the range, or
two trips more than OFFSET_MAX apart, sets dcc_fail. A calibration makes 12
decisions and takes about 3,930 clk_word cycles (25 µs) at the reset values.

The picture below shows the search on the model at typical, with the real
logic and the detector's parameters from the model bench of the CI run of commit abcd6a3 on a clean clone
(``tools/plot_training.py``).

.. image:: img/training_trace.png
   :alt: duty loop training on the model

6. Source-clocked latch
=======================

Each MUX latch is the source-clocked latch of the transformer-coupled
five-latch MUX (G. Rubiya and S. Vyshnavi, "Transformer-Coupled (TC)
Technique for the 2:1 Mux and the 1:2 Demux To serialize-and-Deserialize
(Serdes) High-Speed Data Sequence", IJIRSET vol. 6 no. 9, 2017, sections III
and IV). The sense pair and the hold pair have separate source nodes, and
the clock switches the latch by pulling one source node down while the other
floats, so the latch has no clock pair and no tail. This saves one device's
headroom in a 1.14 V supply and lets both pairs switch fully. The
departures from the reference are listed below with their reasons.

.. list-table:: Departures from the reference latch
   :header-rows: 1

   * - Departure
     - Reason
   * - Each balun secondary is replaced by a CMOS clock driver that sinks the
       source node through an rppd degeneration resistor.
     - The kit has no transformer.
   * - The drivers' low rail vsrc comes from a half-scale replica latch
       half in the bias cell, regulated by an error amplifier.
     - Without a tail the latch current follows supply and threshold. The
       replica holds the swing to 0.6 to 0.7 V per side at every corner.
   * - The drivers' pull-up is a 5 µA PMOS.
     - A strong pull-up lifts the idle source node above cut-off, and the off
       pair then conducts backwards and clamps the held level at fast_hot.
   * - Channels of 0.13 µm in the pairs, longer in the mirrors.
     - The kit has no low-threshold device.

The three cores are identical, and each has its own clock buffer: a
two-input NAND per clock phase, whose second input is the core's enable,
followed by an inverter that drives the core's 12 clock drivers. The main and
post enables are tied high and the pre core's is en_pre, so every core sees
the same delay from the clock pins. With en_pre low the pre core's clocks
are held low, all of its drivers are off and the core draws only leakage
from its own supply pin vddc, which the lane ties to vdd_mux. Each latch
carries about 0.25 mA into 2.7 kΩ rppd loads, which keeps the 0.55 to
0.75 V swing window at half the first release's current.

The drivers conduct fully only near the top of the clock swing, so both
selector source nodes float for a short gap at each hand-over. The MUX output
dips between two equal bits, and the pre-driver filters the dip to under
0.5 % of its swing. Section 8 bounds the dip at both outputs and the kick
above vdd.

7. Layout and area
==================

The MUX, with its three cores and the clock buffers that drive them, is
drawn by ``layout/mux.py`` in KLayout from the kit's PCells. From top to
bottom the cores are pre, main and post, the pre core on its own vddc rail.
It is DRC clean in the kit's KLayout deck (main and extra rules) and matches
its schematic in LVS (252 devices, 25 ports). The driver is drawn by
``layout/driver.py`` in the same way. Its main tail is a common-centroid
array around its mirror diode, each DAC is one row of unit fingers with its
branches and diode on one centroid and a dummy at each end, and the outn
and outp halves are mirror images from pair to pad with each termination
beside its pad end. It is DRC clean and matches its schematic in LVS (41
devices after merging, 22 ports). Every lane corner simulates both
extracted netlists (capacitance only). The other blocks are schematics with
estimated wire loads and junction areas. The figures below are from
``signoff run signoff/mux.toml`` of the CI run of commit 051a116 on a clean
clone (extracted layout).

.. list-table:: MUX layout
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 5950.6 µm² (112.00 × 53.13 µm)
   * - Extracted wiring capacitance, all nets
     - 727.8 fF
   * - Least latch swing per side, MUX alone on PRBS7
     - 0.610 V at typical, 0.557 V at slow, 0.610 V at slow_cold, 0.593 V
       at fast, 0.583 V at fast_hot (at least 0.55 V)

.. image:: img/mux_layout.png
   :alt: MUX layout

The driver's figures below are from ``signoff run signoff/driver.toml`` of
the CI run of commit 051a116 on a clean clone (extracted layout, the pad
cell as a schematic).

.. list-table:: Driver layout
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 15,342 µm² (158.0 × 97.1 µm)
   * - Extracted wiring capacitance, all nets
     - 1,300 fF, of which 26.8 fF on each output
   * - Differential return loss to 1.25 GHz, driver alone with the pad cell
     - 24.1 dB at typical, 21.8 dB at slow, 22.5 dB at slow_cold, 21.9 dB
       at fast, 22.0 dB at fast_hot (at least 12 dB)

.. image:: img/driver_layout.png
   :alt: Driver layout

8. Electrical characteristics
=============================

8.1 Results at every corner
---------------------------

The table below holds every row of the specification and the project's own
rows, printed by ``tools/results_table.py --rst`` from the CI run of commit
bbb91d7 on a clean clone with nothing else running. Lane, bring-up, duty,
driver and mux figures come from the transistors with the MUX and the
driver extracted and the other blocks as schematics, rows marked model are
the model's estimates at the corner, and the logic rows come from Icarus and
the flow. The lane runs the real logic in d_cosim with the codes that the
logic and the model found at the same corner and a 45 % input duty. It
starts at its operating point and compares 277 to 281 PRBS7 bits at the
far-end pad, two periods and more so that every pattern meets both
half-rate paths. That proves no error rate, and ngspice's devices are silent
in transient.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - slow_cold
     - fast
     - fast_hot
   * - PRBS7 errors at the far-end pad, 2.5 Gb/s (lane)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bits compared (lane)
     - at least 254
     - 278
     - 277
     - 277
     - 278
     - 278
   * - Far-end eye height at the model's codes (lane)
     - at least 80 mV, 110 mV own row
     - 113.7 mV
     - 116.4 mV
     - 118.1 mV
     - 116.6 mV
     - 114.3 mV
   * - Far-end eye width at the model's codes (lane)
     - at least 0.55 UI
     - 0.904 UI
     - 0.900 UI
     - 0.903 UI
     - 0.911 UI
     - 0.909 UI
   * - Model eye height against the lane's, same bits (lane)
     - within 20 %
     - 1.6 %
     - 1.7 %
     - 0.3 %
     - 1.2 %
     - 2.2 %
   * - Pre code, post code and DCC setting from the model (lane)
     -
     - 0, 10, 54
     - 0, 10, 50
     - 0, 10, 52
     - 0, 10, 57
     - 0, 10, 54
   * - Swing code from the model (lane)
     -
     - 9
     - 12
     - 12
     - 8
     - 8
   * - First PRBS7 bit at the far end, from the operating point (lane)
     -
     - 36.7 ns
     - 36.9 ns
     - 36.8 ns
     - 36.6 ns
     - 36.6 ns
   * - Driver current within 2 % from the operating point (lane)
     -
     - 23.0 ns
     - 23.0 ns
     - 36.5 ns
     - 23.0 ns
     - 23.0 ns
   * - Slice energy, clock buffer and far-end termination included (lane)
     - at most 24 pJ/bit at typical
     - 7.37 pJ/bit
     - 6.75 pJ/bit
     - 6.67 pJ/bit
     - 8.35 pJ/bit
     - 8.37 pJ/bit
   * - Far-end eye height, estimate (model)
     - at least 80 mV
     - 115.6 mV
     - 118.4 mV
     - 117.8 mV
     - 118.0 mV
     - 116.8 mV
   * - Far-end eye width, estimate (model)
     - at least 0.55 UI
     - 0.924 UI
     - 0.916 UI
     - 0.920 UI
     - 0.926 UI
     - 0.923 UI
   * - Random jitter of the clock path, stage sum (model steps, schematic)
     -
     - 0.426 ps
     - 0.567 ps
     - 0.646 ps
     - 0.495 ps
     - 0.457 ps
   * - Far-end noise, 1 MHz to 10 THz (model steps, driver extracted)
     -
     - 0.212 mV
     - 0.242 mV
     - 0.189 mV
     - 0.189 mV
     - 0.242 mV
   * - BER estimate with that jitter and noise, log10 (model)
     - at most -12
     - -670
     - -697
     - -686
     - -714
     - -683
   * - Even/odd difference after trim, 45 % input (duty)
     - at most 20 ps
     - 8.8 ps
     - 8.5 ps
     - 10.8 ps
     - 7.1 ps
     - 5.9 ps
   * - Even/odd difference after trim, 55 % input (duty)
     - at most 20 ps
     - 9.5 ps
     - 6.0 ps
     - 6.4 ps
     - 7.1 ps
     - 7.2 ps
   * - Chopped detector residual, worst of 20 samples (detector)
     - at most 3 mV
     - 0.01 mV
     -
     - 0.13 mV
     -
     -
   * - De-emphasis at code 15 (driver)
     - at least 6 dB
     - 8.59 dB
     - 8.33 dB
     - 8.76 dB
     - 8.59 dB
     - 8.41 dB
   * - De-emphasis at code 0 (driver)
     - within 0.5 dB
     - -0.16 dB
     - -0.49 dB
     - -0.25 dB
     - -0.07 dB
     - -0.21 dB
   * - Largest de-emphasis step (driver)
     - at most 1 dB
     - 0.64 dB
     - 0.63 dB
     - 0.67 dB
     - 0.64 dB
     - 0.63 dB
   * - Least de-emphasis step (driver)
     - at least 0 dB
     - 0.56 dB
     - 0.57 dB
     - 0.58 dB
     - 0.55 dB
     - 0.55 dB
   * - Pre-shoot at code 7, post code 0 (driver)
     - at least 3 dB
     - 3.84 dB
     - 3.91 dB
     - 3.95 dB
     - 3.77 dB
     - 3.80 dB
   * - Pre-shoot at code 0 (driver)
     - within 0.5 dB
     - -0.02 dB
     - 0.01 dB
     - -0.01 dB
     - -0.03 dB
     - -0.01 dB
   * - Largest pre-shoot step (driver)
     - at most 1 dB
     - 0.58 dB
     - 0.60 dB
     - 0.60 dB
     - 0.57 dB
     - 0.57 dB
   * - Least pre-shoot step (driver)
     - at least 0 dB
     - 0.54 dB
     - 0.53 dB
     - 0.55 dB
     - 0.53 dB
     - 0.53 dB
   * - Output low level, pre 7 and post 15 on one side (driver)
     - at least 0.60 V
     - 0.939 V
     - 0.894 V
     - 0.900 V
     - 0.987 V
     - 0.985 V
   * - Pre tap's pre-driver, DAC and mirrors with en_pre low, worst (driver)
     - at most 1 %
     - 0.002 %
     - 0.029 %
     - 0.000 %
     - 0.000 %
     - 0.302 %
   * - en_clk to the first ck312 edge, from reset (bring_up)
     -
     -
     - 28.3 ns
     - 28.3 ns
     -
     -
   * - en_drv to the driver current within 2 % (bring_up)
     -
     -
     - 32.6 ns
     - 32.6 ns
     -
     -
   * - Driver settled before ready, margin (bring_up)
     - at least 0 ns
     -
     - 69.7 ns
     - 69.7 ns
     -
     -
   * - en_drv to the driver block's current within 2 %, worse of pre 0 and pre 7 (driver_wake)
     -
     - 41.5 ns
     - 47.7 ns
     - 40.8 ns
     - 36.9 ns
     - 45.7 ns
   * - Driver block settled before ready, margin (driver_wake)
     - at least 0 ns
     - 60.9 ns
     - 54.7 ns
     - 61.6 ns
     - 65.5 ns
     - 56.7 ns
   * - Differential return loss to 1.25 GHz (return_loss)
     - at least 12 dB
     - 24.0 dB
     - 21.6 dB
     - 22.4 dB
     - 21.8 dB
     - 21.7 dB
   * - Least MUX swing per side (mux)
     - at least 0.55 V
     - 0.611 V
     - 0.596 V
     - 0.613 V
     - 0.593 V
     - 0.585 V
   * - Greatest MUX swing per side (mux)
     - at most 0.75 V
     - 0.662 V
     - 0.671 V
     - 0.706 V
     - 0.640 V
     - 0.625 V
   * - MUX held level after five equal bits (mux)
     - at least 0.55 V
     - 0.617 V
     - 0.612 V
     - 0.621 V
     - 0.597 V
     - 0.596 V
   * - MUX errors (mux)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Post-core offset (mux)
     - exactly 1 bit
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Pre-core lead (mux)
     - exactly 1 bit
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Pre core's vddc current with en_pre low (mux)
     - at most 1 %
     - 0.0006 %
     - 0.0011 %
     - -0.0001 %
     - 0.0009 %
     - 0.0143 %
   * - MUX output dip at a hand-over between equal bits (mux)
     - at most 50 %
     - 27.7 %
     - 25.9 %
     - 33.3 %
     - 26.9 %
     - 21.3 %
   * - Pre-driver output dip at the same hand-over (mux)
     - at most 5 %
     - 0.32 %
     - 0.46 %
     - 0.30 %
     - 0.48 %
     - 0.25 %
   * - Latch output above vdd (mux)
     - at most 0.39 V
     - 0.121 V
     - 0.108 V
     - 0.117 V
     - 0.125 V
     - 0.116 V
   * - PRBS7 errors with pre at 2 or more (lane_pre2)
     - 0
     - 0
     -
     -
     -
     -
   * - Bits compared with pre at 2 or more (lane_pre2)
     - at least 254
     - 278
     -
     -
     -
     -
   * - Pre code of that run (lane_pre2)
     - at least 2
     - 2
     -
     -
     -
     -
   * - Swing code of that run (lane_pre2)
     -
     - 11
     -
     -
     -
     -
   * - Model eye against the lane's with pre at 2 or more (lane_pre2)
     - within 20 %
     - 1.1 %
     -
     -
     -
     -
   * - PRBS7 errors through the short channel (lane_short)
     - 0
     - 0
     -
     -
     -
     -
   * - Bits compared through the short channel (lane_short)
     - at least 254
     - 281
     -
     -
     -
     -
   * - Far-end eye height through the short channel (lane_short)
     - at least 110 mV
     - 116.2 mV
     -
     -
     -
     -
   * - Model eye against the lane's through the short channel (lane_short)
     - within 20 %
     - 0.9 %
     -
     -
     -
     -
   * - Pre code, post code and DCC setting through the short channel (lane_short)
     -
     - 0, 3, 54
     -
     -
     -
     -
   * - Swing code through the short channel (lane_short)
     -
     - 1
     -
     -
     -
     -
   * - Slice energy through the short channel (lane_short)
     -
     - 5.70 pJ/bit
     -
     -
     -
     -
   * - Channel loss at 1.25 GHz (channel, model)
     - 9 to 9.5 dB
     - 9.25 dB
     -
     -
     -
     -
   * - Short channel loss at 1.25 GHz (channel, model)
     - 3 to 3.5 dB
     - 3.12 dB
     -
     -
     -
     -
   * - Logic bench failures and cases (logic, model)
     - 0 of at least 6
     - 0 of 39
     -
     -
     -
     -
   * - Unknown logic outputs after reset (reset, Icarus)
     - 0
     - 0
     -
     -
     -
     -
   * - Detailed-route violations of the logic (flow)
     - 0
     - 0
     -
     -
     -
     -
   * - Timing derate, early and late (flow)
     - at least 5 %
     - 5 %
     -
     -
     -
     -
   * - Setup slack at the slow corner (flow)
     - at least 0 ns
     - 0.223 ns
     -
     -
     -
     -
   * - Hold slack at the slow corner (flow)
     - at least 0 ns
     - 0.205 ns
     -
     -
     -
     -
   * - Setup slack at the fast corner (flow)
     - at least 0 ns
     - 0.785 ns
     -
     -
     -
     -
   * - Hold slack at the fast corner (flow)
     - at least 0 ns
     - 0.048 ns
     -
     -
     -
     -

.. list-table::
   :header-rows: 1

   * - Domain (lane, pJ/bit)
     - typical
     - slow
     - slow_cold
     - fast
     - fast_hot
   * - bias, replica and detector (vdd_bias)
     - 0.65
     - 0.60
     - 0.61
     - 0.72
     - 0.70
   * - clock buffer, DCC and CML-to-CMOS (vdd_clk)
     - 0.62
     - 0.54
     - 0.52
     - 0.71
     - 0.74
   * - serialiser and dividers (vdd_ser)
     - 0.29
     - 0.26
     - 0.26
     - 0.33
     - 0.34
   * - MUX cores and their clock buffers and drivers (vdd_mux)
     - 1.67
     - 1.43
     - 1.47
     - 1.90
     - 1.87
   * - pre-drivers (vdd_pre)
     - 1.08
     - 0.93
     - 0.92
     - 1.30
     - 1.28
   * - driver and pads (vdd_drv)
     - 1.57
     - 1.46
     - 1.43
     - 1.83
     - 1.84
   * - far-end termination, the driver current's share (vddrx)
     - 1.48
     - 1.53
     - 1.46
     - 1.56
     - 1.59
   * - slice
     - 7.37
     - 6.75
     - 6.67
     - 8.35
     - 8.37

8.2 Eyes, margins and channel
-----------------------------

The far-end eyes of the lane at every corner, from the same run
(``tools/plot_eye.py``, transistor lane with the MUX and the driver
extracted), are shown
below.

.. image:: img/lane_eyes.png
   :alt: far-end eyes at every corner

The model's best eye against the swing code, with the pick circled, and its
bathtub at the pick are shown below, from the model bench of the same run at
every corner (``tools/plot_margins.py``). The bathtub is an estimate with
the random jitter of the clock path and the far-end noise that the model
steps measured at each corner (section 10), a stated 1 mV rms receiver
noise and the dual-Dirac jitter of a stated 10 mV supply ripple, named in
the legend. It says how far the eye
lies from that noise, not that such an error rate was shown.

.. image:: img/margins.png
   :alt: eye against swing code and bathtub estimate

The channel is the project's own model of an 8 mm switch package trace,
250 mm of stripline and a 5 mm retimer package trace. No standard's channel
or compliance is claimed. Its loss is shown below (``channel/plot_loss.py``).

.. image:: img/channel_loss.png
   :alt: channel insertion loss

8.3 3.0 Gb/s
------------

The stretch row asks for error-free PRBS7 at 3.0 Gb/s at typical with
bench-fed words. The lane3g0 bench drives the serialiser's word pins from a
PRBS7 source in the bench, runs the clock at 1.5 GHz and fixes the post code
at 9, the pre code at 0 and the DCC setting at 51, because the model and the
duty loop are built for 2.5 Gb/s and setting 55 from 2.5 Gb/s over-corrects
a 1.5 GHz clock. In the CI run of commit 051a116 it compared 334 bits at the
far-end pad without error, with an eye of 87.4 mV and 0.804 UI, at
6.40 pJ/bit (transistor lane, MUX and driver extracted). It compares from
the first PRBS7 bit that reaches the far end, after the bench's preamble. With the first release's
pre-driver its edges took 0.57 to 0.59 UI at this rate, so it is the stage
that would close first at a higher rate.

9. Energy
=========

The energy per bit is each block's supply current times its supply over the
bit rate, read from the lane's own supply sources over the compared bits.
The far-end termination's share of the driver current is counted with the
slice, and the clock input takes no current from the lane's supplies,
because it is DC-coupled into 100 Ω across the pair with its centre tap
decoupled to vss. The model picks the swing code of least slice current whose
eye at the lane's sampling phase reaches 115 mV, so the slice takes
7.37 pJ/bit at typical (swing 9, pre 0, post 10), against 7.61 pJ/bit at the
second release's fixed current, and 6.67 to 8.37 pJ/bit over the corners
with a far-end eye of 113.7 to 118.1 mV (CI run of commit bbb91d7 on a
clean clone, transistor lane, MUX and driver extracted). On the short
channel it takes 5.70 pJ/bit at swing 1 with an eye of 116.2 mV. The energy
of each supply domain at every corner is in section 8.1.

   * - Row
     - Limit
     - typical
     - slow
     - slow_cold
     - fast
     - fast_hot
   * - PRBS7 errors at the far-end pad, 2.5 Gb/s (lane)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bits compared (lane)
     - at least 254
     - 278
     - 277
     - 277
     - 278
     - 278
   * - Far-end eye height at the model's codes (lane)
     - at least 80 mV, 110 mV own row
     - 124.7 mV
     - 115.5 mV
     - 115.7 mV
     - 134.0 mV
     - 129.2 mV
   * - Far-end eye width at the model's codes (lane)
     - at least 0.55 UI
     - 0.903 UI
     - 0.898 UI
     - 0.904 UI
     - 0.914 UI
     - 0.904 UI
   * - Model eye height against the lane's, same bits (lane)
     - within 20 %
     - 1.9 %
     - 0.9 %
     - 0.3 %
     - 0.9 %
     - 1.7 %
   * - Pre code, post code and DCC setting from the model (lane)
     -
     - 0, 10, 54
     - 0, 11, 50
     - 0, 10, 52
     - 0, 10, 57
     - 0, 11, 54
   * - First PRBS7 bit at the far end, from the operating point (lane)
     -
     - 36.7 ns
     - 36.9 ns
     - 36.8 ns
     - 36.6 ns
     - 36.6 ns
   * - Driver current within 2 % from the operating point (lane)
     -
     - 23.0 ns
     - 23.0 ns
     - 36.5 ns
     - 0.0 ns
     - 0.0 ns
   * - Slice energy, clock buffer and far-end termination included (lane)
     - at most 24 pJ/bit at typical
     - 7.61 pJ/bit
     - 6.64 pJ/bit
     - 6.51 pJ/bit
     - 8.74 pJ/bit
     - 8.87 pJ/bit
   * - Far-end eye height, estimate (model)
     - at least 80 mV
     - 127.3 mV
     - 117.8 mV
     - 115.3 mV
     - 135.5 mV
     - 132.3 mV
   * - Far-end eye width, estimate (model)
     - at least 0.55 UI
     - 0.924 UI
     - 0.910 UI
     - 0.921 UI
     - 0.926 UI
     - 0.916 UI
   * - Random jitter of the clock path, stage sum (model steps, schematic)
     -
     - 0.426 ps
     - 0.548 ps
     - 0.646 ps
     - 0.356 ps
     - 0.467 ps
   * - Far-end noise, 1 MHz to 10 THz (model steps, driver extracted)
     -
     - 0.212 mV
     - 0.241 mV
     - 0.188 mV
     - 0.189 mV
     - 0.243 mV
   * - BER estimate with that jitter and noise, log10 (model)
     - at most -12
     - -17614
     - -10832
     - -15559
     - -24756
     - -13749
   * - Even/odd difference after trim, 45 % input (duty)
     - at most 20 ps
     - 8.9 ps
     - 8.5 ps
     - 10.7 ps
     - 7.2 ps
     - 5.9 ps
   * - Even/odd difference after trim, 55 % input (duty)
     - at most 20 ps
     - 9.6 ps
     - 6.0 ps
     - 6.4 ps
     - 7.1 ps
     - 7.2 ps
   * - Chopped detector residual, worst of 20 samples (detector)
     - at most 3 mV
     - 0.01 mV
     -
     - 0.13 mV
     -
     -
   * - De-emphasis at code 15 (driver)
     - at least 6 dB
     - 8.55 dB
     - 8.35 dB
     - 8.77 dB
     - 8.53 dB
     - 8.33 dB
   * - De-emphasis at code 0 (driver)
     - within 0.5 dB
     - -0.20 dB
     - -0.46 dB
     - -0.24 dB
     - -0.12 dB
     - -0.31 dB
   * - Largest de-emphasis step (driver)
     - at most 1 dB
     - 0.64 dB
     - 0.63 dB
     - 0.67 dB
     - 0.64 dB
     - 0.62 dB
   * - Least de-emphasis step (driver)
     - at least 0 dB
     - 0.56 dB
     - 0.57 dB
     - 0.58 dB
     - 0.55 dB
     - 0.56 dB
   * - Pre-shoot at code 7, post code 0 (driver)
     - at least 3 dB
     - 3.84 dB
     - 3.90 dB
     - 3.94 dB
     - 3.78 dB
     - 3.82 dB
   * - Pre-shoot at code 0 (driver)
     - within 0.5 dB
     - -0.01 dB
     - 0.00 dB
     - -0.01 dB
     - -0.02 dB
     - 0.00 dB
   * - Largest pre-shoot step (driver)
     - at most 1 dB
     - 0.58 dB
     - 0.60 dB
     - 0.60 dB
     - 0.57 dB
     - 0.58 dB
   * - Least pre-shoot step (driver)
     - at least 0 dB
     - 0.54 dB
     - 0.53 dB
     - 0.55 dB
     - 0.53 dB
     - 0.53 dB
   * - Output low level, pre 7 and post 15 on one side (driver)
     - at least 0.60 V
     - 0.974 V
     - 0.924 V
     - 0.931 V
     - 1.023 V
     - 1.022 V
   * - Pre tap's pre-driver, DAC and mirrors with en_pre low, worst (driver)
     - at most 1 %
     - 0.002 %
     - 0.029 %
     - 0.000 %
     - 0.000 %
     - 0.299 %
   * - en_clk to the first ck312 edge, from reset (bring_up)
     -
     -
     - 28.3 ns
     - 28.3 ns
     -
     -
   * - en_drv to the driver current within 2 % (bring_up)
     -
     -
     - 32.6 ns
     - 32.6 ns
     -
     -
   * - Driver settled before ready, margin (bring_up)
     - at least 0 ns
     -
     - 69.7 ns
     - 69.7 ns
     -
     -
   * - en_drv to the driver block's current within 2 %, worse of pre 0 and pre 7 (driver_wake)
     -
     - 28.7 ns
     - 33.2 ns
     - 32.3 ns
     - 25.7 ns
     - 31.8 ns
   * - Driver block settled before ready, margin (driver_wake)
     - at least 0 ns
     - 73.7 ns
     - 69.2 ns
     - 70.1 ns
     - 76.7 ns
     - 70.6 ns
   * - Differential return loss to 1.25 GHz (return_loss)
     - at least 12 dB
     - 24.1 dB
     - 21.8 dB
     - 22.5 dB
     - 21.9 dB
     - 22.0 dB
   * - Least MUX swing per side (mux)
     - at least 0.55 V
     - 0.611 V
     - 0.596 V
     - 0.613 V
     - 0.593 V
     - 0.585 V
   * - Greatest MUX swing per side (mux)
     - at most 0.75 V
     - 0.661 V
     - 0.671 V
     - 0.706 V
     - 0.640 V
     - 0.625 V
   * - MUX held level after five equal bits (mux)
     - at least 0.55 V
     - 0.617 V
     - 0.613 V
     - 0.621 V
     - 0.597 V
     - 0.596 V
   * - MUX errors (mux)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Post-core offset (mux)
     - exactly 1 bit
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Pre-core lead (mux)
     - exactly 1 bit
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Pre core's vddc current with en_pre low (mux)
     - at most 1 %
     - 0.0003 %
     - 0.0006 %
     - -0.0003 %
     - 0.0007 %
     - 0.0142 %
   * - MUX output dip at a hand-over between equal bits (mux)
     - at most 50 %
     - 27.7 %
     - 25.9 %
     - 33.3 %
     - 27.0 %
     - 21.3 %
   * - Pre-driver output dip at the same hand-over (mux)
     - at most 5 %
     - 0.32 %
     - 0.45 %
     - 0.30 %
     - 0.47 %
     - 0.28 %
   * - Latch output above vdd (mux)
     - at most 0.39 V
     - 0.121 V
     - 0.108 V
     - 0.117 V
     - 0.125 V
     - 0.116 V
   * - PRBS7 errors with pre at 2 or more (lane_pre2)
     - 0
     - 0
     -
     -
     -
     -
   * - Bits compared with pre at 2 or more (lane_pre2)
     - at least 254
     - 278
     -
     -
     -
     -
   * - Pre code of that run (lane_pre2)
     - at least 2
     - 2
     -
     -
     -
     -
   * - Model eye against the lane's with pre at 2 or more (lane_pre2)
     - within 20 %
     - 1.3 %
     -
     -
     -
     -
   * - Channel loss at 1.25 GHz (channel, model)
     - 9 to 9.5 dB
     - 9.25 dB
     -
     -
     -
     -
   * - Logic bench failures and cases (logic, model)
     - 0 of at least 6
     - 0 of 35
     -
     -
     -
     -
   * - Unknown logic outputs after reset (reset, Icarus)
     - 0
     - 0
     -
     -
     -
     -
   * - Detailed-route violations of the logic (flow)
     - 0
     - 0
     -
     -
     -
     -
   * - Timing derate, early and late (flow)
     - at least 5 %
     - 5 %
     -
     -
     -
     -
   * - Setup slack at the slow corner (flow)
     - at least 0 ns
     - 0.236 ns
     -
     -
     -
     -
   * - Hold slack at the slow corner (flow)
     - at least 0 ns
     - 0.215 ns
     -
     -
     -
     -
   * - Setup slack at the fast corner (flow)
     - at least 0 ns
     - 0.788 ns
     -
     -
     -
     -
   * - Hold slack at the fast corner (flow)
     - at least 0 ns
     - 0.054 ns
     -
     -
     -
     -

.. list-table::
   :header-rows: 1

   * - Domain (lane, pJ/bit)
     - typical
     - slow
     - slow_cold
     - fast
     - fast_hot
   * - bias, replica and detector (vdd_bias)
     - 0.55
     - 0.50
     - 0.51
     - 0.61
     - 0.60
   * - clock buffer, DCC and CML-to-CMOS (vdd_clk)
     - 0.62
     - 0.54
     - 0.52
     - 0.71
     - 0.74
   * - serialiser and dividers (vdd_ser)
     - 0.29
     - 0.26
     - 0.26
     - 0.33
     - 0.34
   * - MUX cores and their clock buffers and drivers (vdd_mux)
     - 1.67
     - 1.43
     - 1.47
     - 1.90
     - 1.87
   * - pre-drivers (vdd_pre)
     - 1.10
     - 0.93
     - 0.93
     - 1.27
     - 1.27
   * - driver and pads (vdd_drv)
     - 1.74
     - 1.46
     - 1.39
     - 2.11
     - 2.17
   * - far-end termination, the driver current's share (vddrx)
     - 1.64
     - 1.52
     - 1.43
     - 1.80
     - 1.87
   * - slice
     - 7.61
     - 6.64
     - 6.51
     - 8.74
     - 8.87

With the pre tap on (pre 2, post 9, lane_pre2 at typical) the slice takes
9.16 pJ/bit and the eye is 113.1 mV. The pre core adds 0.81 pJ/bit on
vdd_mux, its pre-driver 0.55 pJ/bit and the gated bias mirrors 0.10 pJ/bit.
With en_pre low the pre core draws at most 0.015 % of its current with
en_pre high (mux bench), and the pre-driver, pre DAC and mirrors at most
0.30 % (driver bench, fast_hot).

Before the clock input was terminated across the pair, its 50 Ω
terminations to vdd drew the host clock's common-mode current from vdd_clk,
3.84 pJ/bit at typical (14.82 pJ/bit in all).

10. Model
=========

The model is a real-number SystemVerilog model of the lane around the real
tx_logic, with a short Python budget. Its parameters come only from block
simulations at its own corner: the clock buffer's high time at all 64 DCC
settings, the detector's gain, offset, time constant and ripple, the block
currents, the far-end step responses of the main tap and of one LSB of the
post and pre taps through pre-driver, driver, pads and channel, each DAC's
step at every code from one DC sweep, and the edge shape at the upper codes.
The logic runs its real calibration on the model, which gives the DCC
setting, and the budget searches the 8 × 16 (pre, post) grid for the pair
with the highest PRBS7 eye, the lower supply current on a tie. The data path places each bit's
response at its own UI start, because even and odd UIs differ by whatever
duty error is left after trim.

The lane bench runs the transistors with exactly these codes and compares
the model's eye with its own over the same compared bits. Over the corners
the model's eye lies within 0.3 to 1.9 % of the lane's (row
model_agreement, within 20 %), and within 1.3 % in the lane at pre 2 and
post 9 (CI of commit 051a116, MUX and driver extracted).

The BER estimate takes the random jitter and noise that the model steps
measure at each corner, because ngspice's transient is noiseless. Each clock stage, from the input termination to one MUX clock
driver, is held at its own crossing, its .noise is integrated to ten times
its bandwidth and divided by its slope in a transient at the trained
setting, and the stages add in quadrature. The far-end noise is one .noise
run of pre-drivers, driver, pads, channel and termination at the picked
codes. The figures of the CI run of commit 051a116 are listed below, the
clock stages on their schematics and the far-end noise with the driver
extracted. The transmitter's share comes from the CI run of commit c83ef27
on the schematic driver, because the extracted driver's terminations are
counted with the rest of it and the shares by group were not printed.

.. list-table:: Jitter, noise and BER estimate (model steps)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - fast_hot
   * - Clock path random jitter, stage sum
     - 0.426 ps
     - 0.548 ps
     - 0.646 ps
     - 0.356 ps
     - 0.467 ps
   * - Far-end noise, 1 MHz to 10 THz
     - 0.212 mV
     - 0.241 mV
     - 0.188 mV
     - 0.189 mV
     - 0.243 mV
   * - Transmitter's share of the far-end noise, schematic driver
     - 0.047 mV
     - 0.045 mV
     - 0.048 mV
     - 0.047 mV
     - 0.048 mV
   * - BER estimate, log10
     - −17614
     - −10832
     - −15559
     - −24756
     - −13749

A seeded transient of the clock path at typical over 1,000 edges, with
each stage's noise injected as a white source, gave 0.18 ps on rising and
0.13 ps on falling edges, so the stage sum reads high by 2 to 3 times and
the estimate errs on the safe side. The bench clock's own jitter is zero
and a host clock's jitter adds to these figures. The delay from the clock
input to the far-end crossing moves by 0.14 to 0.61 ps/mV against vdd_clk and
vdd_mux, so 10 mV of slow ripple on both supplies gives 6.5 to 21.6 ps peak-to-peak of
deterministic jitter (README section 7.1, outside CI).

The known limits of the model are these. The edge responses superpose
exactly only for a linear path, and the pre-drivers limit. Each DAC's edge
shape is interpolated in the code between the measured codes. The MUX is replaced by a source with its swing,
levels and load resistance, so its own even/odd distortion is not in the
model.

11. Logic implementation
========================

tx_logic goes through the kit's stock OpenROAD flow by one script
(``flow/run.sh``) that repairs and reports the slow (1.08 V, 125 °C) and
fast (1.32 V, −40 °C) Liberty corners together, with a 5 % derate on cells
and nets, early and late. clk_word (6.4 ns) and ck312 (3.2 ns) are
asynchronous groups, because data passes between them only through the
gearbox's Gray-pointer FIFO and synchronisers. word8 is constrained against
the falling edge of ck312 at the port, where the serialiser loads it, with
0.30 ns of setup and 0.15 ns of hold, which cover the serialiser's capture
flops (1.5 ps of setup and up to 119 ps of hold on their window testbench).
The flow's figures are in the results table of section 8.1 (rows marked
flow). The logic has 2015 cells after synthesis and a core of 42,555 µm² at
47 % utilisation.

12. Open points
===============

Every row of the specification and of the project is met in the run of
section 8. The pending list holds the plan's budget for the distortion
after the detector's tap, the project's 110 mV eye at two crossed corners,
and the clock buffer and detector, which are not drawn yet. The points below were not run or
remain as margins to watch.

* The model picks pre code 0 at every corner on this channel, so the lanes
  at the model's codes carry no pre tap. The pre path carries data on
  transistors in one lane at typical with pre 2 and post 9 (lane_pre2).
* A pre code is taken only while en_drv is low, so a running lane needs a
  restart with skip_cal to change it.
* ``make crossed`` ran every block bench and the lane and duty bench at six
  crossings of process, supply, temperature and the passive devices after
  the energy cut. Every row of the specification was met there. The lane's
  eye is 100.6 and 104.4 mV at the two crossings of slow devices with the
  low-resistance rppd and 1.14 V, under the project's own 110 mV margin.
  The vsrc step bench now starts its held latches resolved and meets its
  rows at every crossing (README section 11). The lane and duty bench were
  not run at the crossings again with the driver drawn. Skewed device
  corners (sf, fs) were not run.
* The clock path's delay moves by up to 0.61 ps/mV on vdd_clk at slow_cold,
  so 10 mV of ripple on vdd_clk and vdd_mux gives up to 21.6 ps peak to
  peak of deterministic jitter. vdd_clk needs a quiet supply.
* Each lane corner compares a few hundred bits, which proves no error rate.
  ngspice's transient is noiseless, so the BER figures are the model's
  estimates with the clock path's random jitter and the far-end noise
  measured by small-signal runs at each corner. They leave out the
  receiver's own noise and the host clock's jitter.
* The even/odd distortion after the detector's tap is 6.9 to 11.9 ps at
  50 % input, over the plan's 8 ps at typical, slow and slow_cold, since the
  latch load resistance was doubled. The duty rows (at most 20 ps after
  trim) hold at 5.9 to 10.7 ps.
* The de-emphasis at code 0 is −0.46 dB at slow on the drawn driver,
  0.04 dB inside its ±0.5 dB row, against −0.23 dB on the schematic driver.
  The likely cause is the drawn route's extra capacitance on top of the
  slow pre-driver edges, and no separate run has isolated it.
* At 3.0 Gb/s the pre-driver's edges take 0.57 to 0.59 UI, and it is the
  stage that would close first at a higher rate. The duty loop trains at the
  rate it runs, and a fixed setting from 2.5 Gb/s over-corrects at 3.0 Gb/s.
* The figures of this datasheet come from the CI run named in section 8 and
  not from a release run (``signoff run signoff/tx.toml --release``), which
  has not been made on this tree.
* The whole of CI takes 234.3 CPU minutes and 49.3 minutes on 8 unshared
  cores (CI of commit bbb91d7), over the budget of 200 CPU minutes and the
  specification's aim of 30 minutes. A machine with 2 cores would need
  about 117 minutes of the 120 that CI is given. It is in the pending list. The README's run-time
  section says where the CPU goes.
* The least MUX swing of the MUX alone at slow is 0.557 V against the
  0.55 V row, with the latches at half current on the extracted cores.
