# hostside-cml-tx

hostside-cml-tx is a 2.5 Gb/s NRZ current-mode transmitter lane for the host-side ports of a network switch chip, driving a retimer on the same board. It is built in IHP SG13G2 from the 1.2 V thin-oxide devices alone and is designed for low energy per bit. The lane is half rate. The SystemVerilog logic turns 16-bit host words at 156.25 MHz into 8-bit words at 312.5 MHz for a static-CMOS 8:2 serialiser, which feeds three source-clocked five-latch 2:1 MUX cores (pre, main and post tap). Each core is followed by a tapered CML pre-driver, and a three-tap CML driver (FFE with one pre-cursor and one post-cursor tap) with 50 ohm rppd back-terminations drives the pads. A 1.25 GHz CML clock from the bench is buffered, duty-corrected and converted to CMOS in the lane. The lane trains itself: a chopped duty loop in the logic trims the clock's duty through a duty detector, and a real-number model of the lane, fed by block simulations at the corner, picks the pre-cursor and post-cursor codes.

## 1. Block diagram

```
 word16 156.25 MHz   +---------------------------------------+
 ------------------->| tx_logic: gearbox 16:8, PRBS7/15,     |-- pre[2:0], post[3:0], dcc[4:0], dcc_half, en_clk, en_drv, en_pre
 APB --------------->| registers, sequencer, chopped duty loop|-- det_clk, det_swap
                     +---------------------------------------+<- det_out
                          | word8 312.5 MHz      ^ ck312
                          v                      |
               +------------------------+ cf cs mf ms    +-----------+  pre   +-----------+
 ck_in 1.25 GHz| serialiser 8:2, /2 /4, |  pf ps         | mux:      |------->| predriver |--+
 100 ohm, 45 % | pre/main/post mapping  |--------------->| three     |  main  | x3        |  |  +--------+ pads    channel     bench
   |           +------------------------+  1.25 Gb/s     | source-   |------->| (pre one  |--+->| driver |--o=================o--> receiver
   v                ^ ckp ckn              CMOS          | clocked   |  post  | gated by  |     | 3 taps |  200 fF  9.25 dB     50 ohm, 200 fF
 +---------+        |                                    | cores     |------->| en_pre)   |     +--------+
 | clkbuf  |--------+----------------------------------->|           |        +-----------+          ^ pre[2:0], post[3:0]
 | DCC 6 b |  ckp ckn (CMOS)       +----------+          +-----------+              |               |
 +---------+----------------------->| dutydet  |--> det_out  ^ vsrc            ib_pre_*        ib_drv_*
      ^ ib_clk                      +----------+             |                     |               |
      +------------------------------- bias (iref 100 uA, mirrors, MUX replica rail) ---------------+
```

## 2. Results

The table below holds the figures of the lane and its benches, printed by `tools/results_table.py` from the sign-off run `signoff run signoff/tx.toml` that CI (`.ci/run`) made on a clean clone of commit bbb91d7 with nothing else running on the machine, which took 49.3 minutes and 234.3 CPU minutes on 8 cores, 27.8 times the typical lane's 505.1 CPU s (section 14). Lane, bring-up, duty, driver and mux figures come from the transistor netlists with the MUX and the driver extracted from their layouts (capacitance only) and the other blocks as schematics with estimated wire loads and junction areas. Rows marked model are the model's estimates at the corner, and the flow rows come from the routed logic. The lane starts at its operating point and runs the real logic in d_cosim with the swing code, pre code, post code and DCC setting that the logic and the model found at the same corner, and a 45 % input duty. The model picks the least slice current whose eye at the lane's sampling phase reaches its 115 mV target (section 7): swing codes 8 to 12 with pre 0 and post 10 on this channel. A second lane at typical (lane_pre2) runs the model's least-current code set with pre at 2 or more, and lane_short runs the short channel (section 9). The lanes' figures come from 277 to 281 compared PRBS7 bits at the far-end pad (two periods and more, every pattern on both half-rate paths), from the first PRBS7 bit that reaches the far end, which proves no error rate. ngspice's devices are silent in transient, so no noise is included in the lanes. The model's BER estimate (ber_log10, a stretch row) is an estimate with the terms of section 7.3: the random jitter of the clock path and the far-end noise that the model steps measured at each corner, a stated 1 mV rms receiver noise and the jitter of a stated 10 mV supply ripple. It says only how far the eye is from these, not that such a rate was shown, and it leaves out the host clock's jitter.

| Row | Limit | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors at the far-end pad, 2.5 Gb/s (lane) | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared (lane) | at least 254 | 278 | 277 | 277 | 278 | 278 |
| Far-end eye height at the model's codes (lane) | at least 80 mV, 110 mV own row | 113.7 mV | 116.4 mV | 118.1 mV | 116.6 mV | 114.3 mV |
| Far-end eye width at the model's codes (lane) | at least 0.55 UI | 0.904 UI | 0.900 UI | 0.903 UI | 0.911 UI | 0.909 UI |
| Model eye height against the lane's, same bits (lane) | within 20 % | 1.6 % | 1.7 % | 0.3 % | 1.2 % | 2.2 % |
| Pre code, post code and DCC setting from the model (lane) |  | 0, 10, 54 | 0, 10, 50 | 0, 10, 52 | 0, 10, 57 | 0, 10, 54 |
| Swing code from the model (lane) |  | 9 | 12 | 12 | 8 | 8 |
| First PRBS7 bit at the far end, from the operating point (lane) |  | 36.7 ns | 36.9 ns | 36.8 ns | 36.6 ns | 36.6 ns |
| Driver current within 2 % from the operating point (lane) |  | 23.0 ns | 23.0 ns | 36.5 ns | 23.0 ns | 23.0 ns |
| Slice energy, clock buffer and far-end termination included (lane) | at most 24 pJ/bit at typical | 7.37 pJ/bit | 6.75 pJ/bit | 6.67 pJ/bit | 8.35 pJ/bit | 8.37 pJ/bit |
| Far-end eye height, estimate (model) | at least 80 mV | 115.6 mV | 118.4 mV | 117.8 mV | 118.0 mV | 116.8 mV |
| Far-end eye width, estimate (model) | at least 0.55 UI | 0.924 UI | 0.916 UI | 0.920 UI | 0.926 UI | 0.923 UI |
| Random jitter of the clock path, stage sum (model steps, schematic) |  | 0.426 ps | 0.567 ps | 0.646 ps | 0.495 ps | 0.457 ps |
| Far-end noise, 1 MHz to 10 THz (model steps, driver extracted) |  | 0.212 mV | 0.242 mV | 0.189 mV | 0.189 mV | 0.242 mV |
| BER estimate with that jitter and noise, log10 (model) | at most -12 | -670 | -697 | -686 | -714 | -683 |
| Even/odd difference after trim, 45 % input (duty) | at most 20 ps | 8.8 ps | 8.5 ps | 10.8 ps | 7.1 ps | 5.9 ps |
| Even/odd difference after trim, 55 % input (duty) | at most 20 ps | 9.5 ps | 6.0 ps | 6.4 ps | 7.1 ps | 7.2 ps |
| Chopped detector residual, worst of 20 samples (detector) | at most 3 mV | 0.01 mV |  | 0.13 mV |  |  |
| De-emphasis at code 15 (driver) | at least 6 dB | 8.59 dB | 8.33 dB | 8.76 dB | 8.59 dB | 8.41 dB |
| De-emphasis at code 0 (driver) | within 0.5 dB | -0.16 dB | -0.49 dB | -0.25 dB | -0.07 dB | -0.21 dB |
| Largest de-emphasis step (driver) | at most 1 dB | 0.64 dB | 0.63 dB | 0.67 dB | 0.64 dB | 0.63 dB |
| Least de-emphasis step (driver) | at least 0 dB | 0.56 dB | 0.57 dB | 0.58 dB | 0.55 dB | 0.55 dB |
| Pre-shoot at code 7, post code 0 (driver) | at least 3 dB | 3.84 dB | 3.91 dB | 3.95 dB | 3.77 dB | 3.80 dB |
| Pre-shoot at code 0 (driver) | within 0.5 dB | -0.02 dB | 0.01 dB | -0.01 dB | -0.03 dB | -0.01 dB |
| Largest pre-shoot step (driver) | at most 1 dB | 0.58 dB | 0.60 dB | 0.60 dB | 0.57 dB | 0.57 dB |
| Least pre-shoot step (driver) | at least 0 dB | 0.54 dB | 0.53 dB | 0.55 dB | 0.53 dB | 0.53 dB |
| Output low level, pre 7 and post 15 on one side (driver) | at least 0.60 V | 0.939 V | 0.894 V | 0.900 V | 0.987 V | 0.985 V |
| Pre tap's pre-driver, DAC and mirrors with en_pre low, worst (driver) | at most 1 % | 0.002 % | 0.029 % | 0.000 % | 0.000 % | 0.302 % |
| en_clk to the first ck312 edge, from reset (bring_up) |  |  | 28.3 ns | 28.3 ns |  |  |
| en_drv to the driver current within 2 % (bring_up) |  |  | 32.6 ns | 32.6 ns |  |  |
| Driver settled before ready, margin (bring_up) | at least 0 ns |  | 69.7 ns | 69.7 ns |  |  |
| en_drv to the driver block's current within 2 %, worse of pre 0 and pre 7 (driver_wake) |  | 41.5 ns | 47.7 ns | 40.8 ns | 36.9 ns | 45.7 ns |
| Driver block settled before ready, margin (driver_wake) | at least 0 ns | 60.9 ns | 54.7 ns | 61.6 ns | 65.5 ns | 56.7 ns |
| Differential return loss to 1.25 GHz (return_loss) | at least 12 dB | 24.0 dB | 21.6 dB | 22.4 dB | 21.8 dB | 21.7 dB |
| Least MUX swing per side (mux) | at least 0.55 V | 0.611 V | 0.596 V | 0.613 V | 0.593 V | 0.585 V |
| Greatest MUX swing per side (mux) | at most 0.75 V | 0.662 V | 0.671 V | 0.706 V | 0.640 V | 0.625 V |
| MUX held level after five equal bits (mux) | at least 0.55 V | 0.617 V | 0.612 V | 0.621 V | 0.597 V | 0.596 V |
| MUX errors (mux) | 0 | 0 | 0 | 0 | 0 | 0 |
| Post-core offset (mux) | exactly 1 bit | 1 | 1 | 1 | 1 | 1 |
| Pre-core lead (mux) | exactly 1 bit | 1 | 1 | 1 | 1 | 1 |
| Pre core's vddc current with en_pre low (mux) | at most 1 % | 0.0006 % | 0.0011 % | -0.0001 % | 0.0009 % | 0.0143 % |
| MUX output dip at a hand-over between equal bits (mux) | at most 50 % | 27.7 % | 25.9 % | 33.3 % | 26.9 % | 21.3 % |
| Pre-driver output dip at the same hand-over (mux) | at most 5 % | 0.32 % | 0.46 % | 0.30 % | 0.48 % | 0.25 % |
| Latch output above vdd (mux) | at most 0.39 V | 0.121 V | 0.108 V | 0.117 V | 0.125 V | 0.116 V |
| PRBS7 errors with pre at 2 or more (lane_pre2) | 0 | 0 |  |  |  |  |
| Bits compared with pre at 2 or more (lane_pre2) | at least 254 | 278 |  |  |  |  |
| Pre code of that run (lane_pre2) | at least 2 | 2 |  |  |  |  |
| Swing code of that run (lane_pre2) |  | 11 |  |  |  |  |
| Model eye against the lane's with pre at 2 or more (lane_pre2) | within 20 % | 1.1 % |  |  |  |  |
| PRBS7 errors through the short channel (lane_short) | 0 | 0 |  |  |  |  |
| Bits compared through the short channel (lane_short) | at least 254 | 281 |  |  |  |  |
| Far-end eye height through the short channel (lane_short) | at least 110 mV | 116.2 mV |  |  |  |  |
| Model eye against the lane's through the short channel (lane_short) | within 20 % | 0.9 % |  |  |  |  |
| Pre code, post code and DCC setting through the short channel (lane_short) |  | 0, 3, 54 |  |  |  |  |
| Swing code through the short channel (lane_short) |  | 1 |  |  |  |  |
| Slice energy through the short channel (lane_short) |  | 5.70 pJ/bit |  |  |  |  |
| Channel loss at 1.25 GHz (channel, model) | 9 to 9.5 dB | 9.25 dB |  |  |  |  |
| Short channel loss at 1.25 GHz (channel, model) | 3 to 3.5 dB | 3.12 dB |  |  |  |  |
| Logic bench failures and cases (logic, model) | 0 of at least 6 | 0 of 39 |  |  |  |  |
| Unknown logic outputs after reset (reset, Icarus) | 0 | 0 |  |  |  |  |
| Detailed-route violations of the logic (flow) | 0 | 0 |  |  |  |  |
| Timing derate, early and late (flow) | at least 5 % | 5 % |  |  |  |  |
| Setup slack at the slow corner (flow) | at least 0 ns | 0.223 ns |  |  |  |  |
| Hold slack at the slow corner (flow) | at least 0 ns | 0.205 ns |  |  |  |  |
| Setup slack at the fast corner (flow) | at least 0 ns | 0.785 ns |  |  |  |  |
| Hold slack at the fast corner (flow) | at least 0 ns | 0.048 ns |  |  |  |  |

| Domain (lane, pJ/bit) | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| bias, replica and detector (vdd_bias) | 0.65 | 0.60 | 0.61 | 0.72 | 0.70 |
| clock buffer, DCC and CML-to-CMOS (vdd_clk) | 0.62 | 0.54 | 0.52 | 0.71 | 0.74 |
| serialiser and dividers (vdd_ser) | 0.29 | 0.26 | 0.26 | 0.33 | 0.34 |
| MUX cores and their clock buffers and drivers (vdd_mux) | 1.67 | 1.43 | 1.47 | 1.90 | 1.87 |
| pre-drivers (vdd_pre) | 1.08 | 0.93 | 0.92 | 1.30 | 1.28 |
| driver and pads (vdd_drv) | 1.57 | 1.46 | 1.43 | 1.83 | 1.84 |
| far-end termination, the driver current's share (vddrx) | 1.48 | 1.53 | 1.46 | 1.56 | 1.59 |
| slice | 7.37 | 6.75 | 6.67 | 8.35 | 8.37 |

The slice takes 7.37 pJ/bit at typical at the model's codes (swing 9, pre 0, post 10), under the second release's 7.61 pJ/bit, the 8 pJ/bit aim of the energy plan and the 14 pJ/bit stretch. The model spends current where the corner needs it: swing 12 at slow and slow_cold (6.75 and 6.67 pJ/bit) and swing 8 at fast and fast_hot (8.35 and 8.37 pJ/bit, against 8.74 and 8.87 at the fixed current). The far-end eye is 113.7 to 118.1 mV over the corners, over the project's own 110 mV row, and the model reads 0.3 to 2.2 % above the lane. The model bench expects 6.70 to 8.47 pJ/bit. With the pre tap on (lane_pre2, swing 11, pre 2 and post 10) the slice takes 9.34 pJ/bit at typical with an eye of 118.1 mV. On the short channel (lane_short) the model picks swing 1, pre 0 and post 3, and the lane compares 281 bits without error with an eye of 116.2 mV at 5.70 pJ/bit, the model 0.9 % off. At 3.0 Gb/s on bench-fed words (lane3g0, typical, swing 11, pre 0, post 9, setting 51) the run compared 334 bits without error, with an eye of 87.5 mV at 6.48 pJ/bit. Under fault_circuit_model the model bench fell back to swing code 15 at every corner (target_met 0) with an eye of 10.5 to 23.8 mV, and at slow_cold it ran every edge run whole (responses_whole 1, failure note 17.14). The de-emphasis at code 0 is -0.49 dB at slow, 0.01 dB inside its ±0.5 dB row, the least margin of any row; it was -0.46 dB at the fixed current. The bring-up, driver_wake and MUX figures are in the table.

The far-end eyes at every corner below are from the same run (`tools/plot_eye.py`).

![far-end eyes](doc/img/lane_eyes.png)

### 2.1 Schematic and drawn driver

The table below puts the driver's figures as a schematic, with its estimated 20 fF of route on each output (CI of commit c83ef27, MUX extracted), beside those of the drawn driver (CI of commit 051a116, MUX and driver extracted). Both runs predate the swing code, with every driver mirror at 100 uA. Nothing else in the circuits changed between the two runs, and the model steps of the later run give the earlier figures to every printed digit when the driver is a schematic (model and lane benches at typical, run before and after the shared steps were taken out).

| Figure | Driver | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| Far-end eye height (lane) | schematic | 127.3 mV | 117.9 mV | 116.6 mV | 135.8 mV | 133.2 mV |
| | drawn | 124.7 mV | 115.5 mV | 115.7 mV | 134.0 mV | 129.2 mV |
| Pre and post code from the model (lane) | schematic | 0, 10 | 0, 10 | 0, 10 | 0, 10 | 0, 10 |
| | drawn | 0, 10 | 0, 11 | 0, 10 | 0, 10 | 0, 11 |
| Slice energy (lane) | schematic | 7.61 pJ/bit | 6.58 pJ/bit | 6.51 pJ/bit | 8.75 pJ/bit | 8.78 pJ/bit |
| | drawn | 7.61 pJ/bit | 6.64 pJ/bit | 6.51 pJ/bit | 8.74 pJ/bit | 8.87 pJ/bit |
| Differential return loss to 1.25 GHz (return_loss) | schematic | 24.6 dB | 22.1 dB | 22.7 dB | 22.3 dB | 22.5 dB |
| | drawn | 24.1 dB | 21.8 dB | 22.5 dB | 21.9 dB | 22.0 dB |
| De-emphasis at code 15 (driver) | schematic | 8.74 dB | 8.64 dB | 9.02 dB | 8.68 dB | 8.52 dB |
| | drawn | 8.55 dB | 8.35 dB | 8.77 dB | 8.53 dB | 8.33 dB |
| De-emphasis at code 0 (driver) | schematic | -0.07 dB | -0.23 dB | -0.07 dB | -0.03 dB | -0.17 dB |
| | drawn | -0.20 dB | -0.46 dB | -0.24 dB | -0.12 dB | -0.31 dB |
| Largest and least de-emphasis step (driver) | schematic | 0.65, 0.56 dB | 0.63, 0.57 dB | 0.68, 0.58 dB | 0.64, 0.55 dB | 0.62, 0.56 dB |
| | drawn | 0.64, 0.56 dB | 0.63, 0.57 dB | 0.67, 0.58 dB | 0.64, 0.55 dB | 0.62, 0.56 dB |

The drawn route carries 26.8 fF on each output against the 20 fF estimate, so the return loss falls by 0.2 to 0.5 dB and the de-emphasis at code 15 by 0.15 to 0.29 dB. The far-end eye falls by 0.9 to 4.0 mV, and at slow and fast_hot the model now picks post 11. The energy moves by at most 0.09 pJ/bit. The de-emphasis steps are unchanged within 0.01 dB, because the DAC branches are matched rows. The de-emphasis at code 0 moves by 0.09 to 0.23 dB, to -0.46 dB at slow, which leaves 0.04 dB inside its ±0.5 dB row, the least margin of any driver row. It compares the first bit after a change with the last bit of a run of three or more, so an output edge that has not settled by the bit's centre reads as negative de-emphasis. The likely cause is the drawn route's extra 6.8 fF on each output on top of the slow corner's slower pre-driver edges, and no separate run has isolated it.

## 3. Getting started

The project needs ngspice 45, Icarus Verilog 13, Verilator 5, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off tool of this team. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`).

On a fresh machine each of the two commands below installs the Python packages first. The first draws and extracts the MUX and the driver, runs the lane's model steps and then the transistor lane at typical (about 7 minutes of one core, 404 CPU s in the CI run of commit 051a116) and prints the figures of both. The second runs the lint, the unit tests and then `signoff run` on every configuration in `signoff/` (35.5 minutes and 183.6 CPU minutes on 8 cores with nothing else running, CI of commit 051a116, section 14).

```
make lane CORNER=typical
make test
```

`make layout` draws the MUX and the driver into `build/layout/mux.gds` and `build/layout/driver.gds`, and `make extract` writes their extracted netlists with merged fingers (sections 4.2 and 8.1), both of which `make test` does before sign-off. `make flow` runs the logic through the stock OpenROAD flow (section 5.3). The project also needs OpenROAD with its ORFS flow scripts in `$FLOW_HOME` and KLayout. Other targets are `make sim-BENCH CORNER=...` for one bench at one corner (benches: lane, lane_pre2, bring_up, lane3g0, model, duty, detector, driver, driver_wake, return_loss, mux, channel, logic, reset, flow), `make lint` for the logic's lint and latch check, `make lane-codes` for the lane at the model's post code and two codes either side of it (section 7), `make crossed` for the block benches at the crossed corners (section 11, about 70 minutes on two processes), `make lane-behavioural` for the lane with behavioural blocks, and `make plots` for the pictures, drawn from a whole sign-off run (`RUN=build/signoff/tx` by default).

## 4. Cells

Each cell is a hand-written SPICE subcircuit in `circuits/`. `tx_lane.sp` only wires them together and gives each block its own supply pin, so a bench can read the energy by block.

| Cell | Function | Signal ports |
|---|---|---|
| serialiser | static-CMOS 8:2 serialiser, /2 and /4 dividers, six streams for the pre, main and post cores | ckp ckn rst w0..w7 ck312 mf mfb ms msb pf pfb ps psb cf cfb cs csb |
| clkbuf | DC-coupled CML input terminated 100 ohm across the pair with a decoupled centre tap, CML buffer with a 5-bit current-injection DCC and a half-step cell (64 settings), CML-to-CMOS | ckin_p ckin_n ib en_clk dcc0..dcc4 dcc_half ckp ckn |
| dutydet | rppd/cap_cmim low-pass of ckp and ckn, input swap, StrongARM with an output latch | ckp ckn det_clk det_swap det_out |
| mux | three source-clocked five-latch 2:1 MUX cores with their 36 clock drivers and a NAND-gated clock buffer each, the pre core on its own supply pin vddc, drawn (section 8.1) | ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb main_p main_n post_p post_n pre_p pre_n |
| predriver | three-stage tapered CML chain, fan-out 1.5, one instance a tap (the pre tap's enabled by en_pre) | in_p in_n ib en_drv out_p out_n |
| driver | main pair, cross-connected post pair with a 4-bit DAC and pre pair with a 3-bit DAC (both LSB Imain/32, replica switches), rppd 50 ohm terminations, drawn (section 4.2) | main_p main_n post_p post_n pre_p pre_n ib_main ib_post ib_pre en_drv en_pre post0..post3 pre0..pre2 outp outn |
| pad | kit ESD diodes and the estimated pad metal, 200 fF per side | pad_p pad_n |
| bias | iref mirrors (100 uA to the clock buffer), swing DACs for the driver's three tails and the pre-drivers (section 4.3), the pre tap's two gated by en_pre, and the MUX replica rail vsrc | iref en_pre swing0..swing3 ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc |

### 4.1 Serialiser

The serialiser is a static-CMOS 8:2 serialiser of 716 transistors. A two-bit counter on ckp divides the 1.25 GHz clock by four to make ck312. The capture register takes word8 on the falling edge of ck312, and two 4-bit shift registers load it two ckp cycles later and shift out one even bit f[k] = b[2k] and one odd bit s[k] = b[2k+1] in each 1.25 GHz cycle k. The odd register has its load multiplexers one stage higher than the even register, so its output lags by one cycle without an extra flop. One delay flop behind each register and a rank of twelve output flops give the three MUX cores their streams. Each complement comes from its own flop fed with the inverted data, and every output flop drives its own stream and nothing else, so the twelve outputs have the same load and the same clock path. The streams of cycle k are listed below.

| Core | First-out stream | Second-out stream | Serial bits |
|---|---|---|---|
| pre | cf = s[k−1] | cs = f[k] | b[2k−1], b[2k] |
| main | mf = f[k−1] | ms = s[k−1] | b[2k−2], b[2k−1] |
| post | pf = s[k−2] | ps = f[k−1] | b[2k−3], b[2k−2] |

The pre core's serial stream therefore leads the main core's by one bit and the post core's lags it by one bit. A word reaches cs on the third ckp rising edge after the edge that drops ck312 and mf on the fourth, one cycle later than in the two-tap serialiser. While rst is high the load strobe stays high and the cleared capture register is loaded on every edge, so every stream carries zeros.

`tools/serialiser_run CORNER` runs the serialiser's block bench (three fixed words, 16 PRBS7 words and two zero words, 15 fF on every stream) and its capture window sweep, and `tools/serialiser_check.py` compares every bit of all six streams with the words sent, checks each complement, checks that every stream is zero before its first word, and derives the shift between the cores' streams on its own. It fails on a wrong bit, a level between 20 % and 80 % of the supply, a shift other than one bit, or an output that moves more than half a ckp period after its edge. `tools/serialiser_reset_run CORNER` checks the start of ck312 at eight release phases and two time steps. The schematic's figures from those runs (commit f199e5c) are listed below.

| Figure | typical | slow | slow_cold | fast | fast_hot |
|---|---:|---:|---:|---:|---:|
| words checked, six streams each | 21 | 21 | 21 | 21 | 21 |
| pre lead, post lag (bits) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| clock to output (ps) | 147 to 149 | 207 to 212 | 201 to 209 | 107 to 108 | 109 to 113 |
| true and complement skew (ps) | 1.6 | 5.7 | 8.0 | 0.9 | 4.1 |
| output rank setup, least (ps) | 595 | 506 | 509 | 654 | 646 |
| output rank hold, least (ps) | 136 | 193 | 188 | 99 | 105 |
| word setup needed (ps) | 1.5 | 1.6 | 0.7 | 1.6 | 1.3 |
| word hold needed (ps) | 78 | 118 | 119 | 38 | 78 |
| ck312 start edge over 16 release cases | 3 | 3 to 4 | 3 to 4 | 3 | 3 |
| supply current (mA) | 0.57 | 0.54 | 0.54 | 0.60 | 0.62 |

The fourth start edge at slow and slow_cold comes from one release phase inside the synchroniser's setup window (failure note 2.6). The streams are shown to be zero from the fifth ckp edge on, because the benches release rst after four edges.

### 4.2 Driver layout

The driver is drawn by `layout/driver.py` in KLayout from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, ptap1, ntap1), with the helpers that it shares with `layout/mux.py` (boxes, cut arrays, PCell placement) in `layout/draw.py`. The main, post and pre pairs sit on the block's axis under the two rppd back-terminations, and the outn half (pairs, drain plate, Metal4 route and termination) is drawn once and mirrored for outp, so both outputs see the same wire. Each output leaves on Metal4 at the top edge, where the pad cell's opening is, with the termination beside that end. The main tail is four rows of 56 unit fingers (1.95 um, L 0.5 um) with the four fingers of its mirror diode at the centre of the two middle rows, so the tail and its diode share one centroid. Each DAC is one row of the same unit fingers in which every branch and the diode take mirrored places about the row's centre, with a dummy at each end, and each branch's source track widens with its weight, so every branch sees the same drop along its track. The switches and replica switches sit below their DAC, and the enable gates and inverters left of the arrays. Supply straps on Metal2 and Metal3 are sized for 10.6 mA, the driver's current at the top of the swing range planned for it. Extraction gives capacitance only, so their drop is estimated by hand in the script: about 2.5 mV on vdd to a termination and up to 10 mV on vss from the tails to the pin, which costs the tails headroom but not their ratio, because each diode shares the vss of its own row.

The figures below are from `signoff run signoff/driver.toml` in the CI run of commit 051a116 on a clean clone (SIGNOFF PASS). DRC is run with the kit's KLayout deck, and LVS matches the extracted layout to `circuits/driver.sp`, from which the 20 fF route estimates of each output were removed because the drawn route replaces them. `make extract` writes Magic's 541 fingers as 40 devices (`tools/merge_fingers.py`), and every bench of `signoff/tx.toml` that lists the driver simulates that netlist.

| Figure | Value |
|---|---|
| Area | 15,342 um2 (158.0 × 97.1 um) |
| LVS | match, 41 devices and 22 ports (16 shorted dummies dropped) |
| Extracted wiring capacitance, all nets | 1,300 fF |
| Extracted wire on outp and on outn | 26.8 fF each (20 fF estimated before) |
| Differential return loss to 1.25 GHz, driver alone with the pad cell (driver_alone) | 24.1 dB at typical, 21.8 to 24.1 dB over the corners (at least 12 dB) |

![driver layout](doc/img/driver_layout.png)

### 4.3 Swing code

The driver's three tails take a 4-bit swing code together, so the model can spend only the current that the eye at its own corner needs (section 7). Each driver mirror output of the bias cell (ib_drv_m, ib_drv_p and the gated ib_drv_c) is a swing DAC of PMOS fingers, 1u/2u as the swing diode's nine fingers, which carries 40 uA from the reference: eleven fingers always on and 1, 2, 4 and 8 switched in their drains give 48.9 uA at code 0 to 116 uA at code 15 in steps of 4.44 uA (4.4 % of the second release's 100 uA). Main, post and pre take the same code, so the post and pre DAC steps scale with the main tail and de-emphasis and pre-shoot in dB hold over the code. Code 11 (98 uA) is nearest the second release's current and is the logic's reset value. The switches sit in the drains so that every finger's gate and source see the diode's. An NMOS DAC into one shared diode was tried first and lost 14 % at code 15 at slow, and narrower NMOS fingers lost 21 to 33 % (failure notes 17.1 and 17.2).

The pre-drivers follow half of the code's span (79, 101 and 109 uA at codes 0, 11 and 15 at typical), from a quarter-scale swing DAC summed with a fixed 25 uA. With the pre-drivers fixed at 100 uA the main pair still steered its whole tail at code 15 at slow_cold (0.05 % left in the off side, 2.0 % at fast_hot), but it switched later as its tail grew, and the transient de-emphasis at post code 15 fell by 0.54 dB from code 0 to 15 at slow. Following the whole span over-corrected, to 0.70 dB at slow_cold, and left 13.5 % of the tail in the off side at code 0 (failure notes 17.3 and 17.4).

The bias cell's mirror outputs over the code, from a DC sweep of the cell alone into three driver load diodes (`benches/blocks/bias_swing.sp`, schematic), are listed below.

| Code | typical | slow, slow_cold | fast |
|---:|---:|---:|---:|
| 0 | 49.0 uA | 46.3 uA | 52.0 uA |
| 11 | 98.0 uA | 92.4 uA | 104.1 uA |
| 15 | 115.7 uA | 109.1 uA | 123.0 uA |

The steps are equal within 0.1 uA at every corner, and the spread over the corners is that of the reference mirrors (94 to 104 uA before the swing code).

## 5. Logic

tx_logic is the lane's digital top, synthesisable SystemVerilog in `rtl/` with one module a file. It runs on two clocks, clk_word (156.25 MHz) from the host and ck312 (312.5 MHz) from the serialiser. The host word enters a 16:8 gearbox, an asynchronous FIFO of eight 16-bit entries with Gray-coded pointers, and leaves as word8 with the low byte first and bit 0 of each byte first. A pattern source can replace the host data with PRBS7 (x^7 + x^6 + 1, seed 7'h7F), PRBS15 (x^15 + x^14 + 1, seed 15'h7FFF) or the 1010 word. An APB register block, the bring-up sequencer and the chopped duty loop run on clk_word. rst_n is asserted asynchronously and released through a two-flop synchroniser in each domain. The ck312 domain is reset by ser_rst, which rst_n sets and which also stops ck312, so every ck312 register takes its reset value without a ck312 edge and word8 reads 8'h55 through reset. The RTL compiles in Icarus, is clean under `verilator --lint-only -Wall` and passes Yosys (read_slang, proc, check) with no latch (`make lint`).

The ports of tx_logic are listed in the following table.

| Port | Width | Direction | Clock | Description |
|---|---|---|---|---|
| clk_word | 1 | in | | host clock, 156.25 MHz |
| rst_n | 1 | in | async | reset, active low |
| word16 | 16 | in | clk_word | host data, bit 0 sent first |
| psel, penable, pwrite | 1 each | in | clk_word | APB control |
| paddr | 6 | in | clk_word | APB byte address |
| pwdata, prdata | 16 | in, out | clk_word | APB data, prdata valid in the access phase |
| pready | 1 | out | | tied high |
| ck312 | 1 | in | | serialiser word clock, 312.5 MHz |
| word8 | 8 | out | ck312 | serialiser word, bit 0 sent first |
| ser_rst | 1 | out | clk_word | serialiser reset, active high |
| en_clk, en_drv | 1 each | out | clk_word | clock buffer and driver enables |
| en_pre | 1 | out | clk_word | pre tap enable, en_drv and pre ≠ 0, from a flop that moves only with en_drv |
| dcc, dcc_half | 5, 1 | out | clk_word | DCC setting s, dcc = s[5:1], dcc_half = s[0] |
| post | 4 | out | clk_word | post-tap code |
| pre | 3 | out | clk_word | pre-tap code |
| swing | 4 | out | clk_word | driver swing code, swing[0] the LSB, changes only while en_drv is low |
| det_clk, det_swap | 1 each | out | clk_word | detector strobe (clk_word/2 while calibrating, low otherwise) and input swap |
| det_out | 1 | in | async | detector decision |
| ready, dcc_fail, timeout | 1 each | out | clk_word | status, also in STATUS |

Each parameter of tx_logic gives the reset value of a register field or of the sequencer. In simulation a plusarg of the same name in lower case (for example +dcc_setting=37) overrides it. The plusargs are compiled out when SYNTHESIS is defined.

| Parameter | Default | Sets |
|---|---|---|
| PATTERN | 0 | CTRL.pattern |
| POST, DCC_SETTING, PRE | 10, 32, 0 | CODES |
| SWING | 11 | SWING |
| MANUAL, SKIP_CAL | 0, 0 | CTRL.manual, CTRL.skip_cal |
| AUTOSTART | 0 | one start after reset release |
| ENABLES_ON | 0 | en_clk and en_drv (and en_pre with PRE ≠ 0) high through reset, the sequence then runs from CLOCK_ON |
| T_SETTLE, T_CAL, T_CLK | 320, 8192, 64 | the time registers |
| OFFSET_MAX | 8 | OFFSET_MAX |
| SER_RST_DELAY | 4 | clk_word cycles from en_clk to the ser_rst release |

The registers are 16 bits wide at byte addresses. Unused bits read as zero.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0x00 | CTRL | R/W | [0] start (write 1, reads 0), [2:1] pattern (0 host data, 1 PRBS7, 2 PRBS15, 3 1010), [3] skip_cal, [4] manual |
| 0x04 | CODES | R/W | [3:0] post, [9:4] DCC setting, [12:10] pre. Written in manual mode, always reads back the codes on the pins |
| 0x08 | STATUS | RO | [0] ready, [1] busy, [2] dcc_fail, [3] timeout, [7:4] sequencer state |
| 0x0C | TRIPS | RO | [5:0] trip in swap state A, [11:6] trip in swap state B, in half steps |
| 0x10 | T_SETTLE | R/W | detector settling wait, clk_word cycles |
| 0x14 | T_CAL | R/W | calibration time-out, clk_word cycles |
| 0x18 | T_CLK | R/W | ck312 start time-out, clk_word cycles |
| 0x1C | OFFSET_MAX | R/W | [5:0] largest allowed difference of the two trips, half steps |
| 0x20 | SWING | R/W | [3:0] swing code of the driver's three tails and the pre-drivers. Written in any mode, reads back the code in use |

A write to CTRL loads all of its fields, so start must be written together with the wanted pattern, skip_cal and manual. A start is ignored while STATUS.busy is set.

Switching the pre tap on or off steps the vsrc load by about 0.7 mA and changes the bias mirrors' load, so it is not hitless (design review R4-9). A pre code written while en_drv is high is therefore held, and it reaches the pre pins on the first clk_word edge at which en_drv is low. A write made while en_drv is low is taken on the next edge. A running lane takes a new pre code by a write of CODES followed by a start (with skip_cal set to avoid a new calibration). Until the code is taken, CODES.pre reads back the code in use. The swing code is held in the same way, because it moves every driver and pre-driver tail: a write of SWING while en_drv is high is held, the last write wins, and it reaches the swing pins on the first clk_word edge at which en_drv is low. SWING reads back the code in use. No loop in the logic sets the swing, so SWING takes writes in any mode. en_pre changes only on the clk_word edge on which en_drv changes, so a code change through 1 to 2 cannot glitch it (R4-6).

### 5.1 Bring-up sequence

The sequencer starts on CTRL.start, or once after reset release when AUTOSTART is 1. It raises en_clk and releases ser_rst SER_RST_DELAY clk_word cycles later, because the serialiser's reset holds its dividers and ck312 cannot run before. It then waits up to T_CLK cycles for ck312, seen from clk_word through a synchroniser on ck312/8. Unless skip_cal is set the duty loop follows, within T_CAL cycles. The sequencer then raises en_drv and, 16 clk_word cycles later, ready, because the driver's tails take tens of nanoseconds to reach their current. A time-out leaves en_drv low with timeout set, and a failed calibration leaves en_drv low with dcc_fail set. With ENABLES_ON set, en_clk and en_drv are already high during reset and the sequencer leaves reset in CLOCK_ON, so a lane that starts at its operating point keeps its clock buffer and driver on through the serialiser's reset release (en_drv falls only for a calibration). The state codes read in STATUS[7:4] are listed below.

| Code | State | en_clk | ser_rst | en_drv | ready | busy |
|---|---|---|---|---|---|---|
| 0 | IDLE | 0 | 1 | 0 | 0 | 0 |
| 1 | CLOCK_ON | 1 | 1 | 0 | 0 | 1 |
| 2 | CLOCK_WAIT | 1 | 0 | 0 | 0 | 1 |
| 3 | CALIBRATE | 1 | 0 | 0 | 0 | 1 |
| 7 | DRIVE_ON | 1 | 0 | 1 | 0 | 1 |
| 4 | RUNNING | 1 | 0 | 1 | 1 | 0 |
| 5 | CAL_FAILED | 1 | 0 | 0 | 0 | 0 |
| 6 | TIMED_OUT | 1 | 0 | 0 | 0 | 0 |

### 5.2 Duty loop

The loop searches the 64-level setting s (dcc = s[5:1], dcc_half = s[0]) by binary search, first with det_swap low (swap state A) and then high (B). Every trial setting is held for more than T_SETTLE cycles before the det_clk rising edge that makes the decision, the first trial of each swap state included, because the detector's filter starts from the stopped clock's levels. T_SETTLE must exceed six time constants of the filter at every corner (294 ns at slow, 276 cycles). det_out passes a two-flop synchroniser and is read four clk_word edges after the strobe. Swap A keeps a trial bit when det_out is 0 and swap B when it is 1, so each trip is the last setting below the sign change. The final setting is (trip A + trip B + 1) >> 1 on the 64-level grid, with dcc_half in use, and the detector's raw offset cancels in the mean. dcc_fail is set when either trip is 0 or 63, or when the trips lie more than OFFSET_MAX apart. A detector stuck at one level therefore ends in dcc_fail, since its trip lies at an end of the range. A calibration makes 12 decisions and takes about 3,930 clk_word cycles (25 µs) at the reset values, within T_CAL.

![duty loop training on the model](doc/img/training_trace.png)

The picture above shows the search on the model at typical (`tools/plot_training.py`, model with the real logic).


### 5.3 Implementation

tx_logic goes through the kit's stock OpenROAD flow by one script, `flow/run.sh` (`make flow`), with `flow/config.mk` and the constraints in `flow/tx_logic.sdc`. The flow repairs and reports two corners together, slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) from the platform's Liberty, and a 5 % derate applies to cells and nets, early and late. clk_word (6.4 ns) and ck312 (3.2 ns) are asynchronous groups, because data passes between them only through the gearbox's Gray-pointer FIFO and synchronisers. The host ports get 40 % of the clk_word period from the mean clock arrival. word8 is constrained against the falling edge of ck312 at the port, where the serialiser loads it, with 0.30 ns of setup and 0.15 ns of hold. The serialiser's capture flops need 1.5 ps and 39 to 119 ps over the corners on their window testbench, so both bounds leave margin. The kit's fanout limit of 8 binds the clock tree, which is built with clusters of 8 and a buffer every 50 µm. A script after the final report (`flow/corners.tcl`) writes the worst setup and hold paths at each corner, because the stock reports give only the worse of the two.

The flow bench runs the script into its own folder and reads the figures below from the flow's reports. They are from the flow bench of the CI run of commit c83ef27 (routed layout, OpenRCX parasitics), except the cell count and area after synthesis, which are from the CI run of commit abcd6a3, before the pre code was added. The flow takes about 10 minutes on two cores and gives the same databases on every run.

| Figure | Value | Limit |
|---|---|---|
| Detailed-route violations | 0 | 0 |
| Derate, early and late | 5 % | at least 5 % |
| Setup slack, slow | 0.236 ns | at least 0 |
| Hold slack, slow | 0.215 ns | at least 0 |
| Setup slack, fast | 0.788 ns | at least 0 |
| Hold slack, fast | 0.054 ns | at least 0 |
| Cells after synthesis | 1939 | |
| Cell area after synthesis | 35,838 µm² | |

In the CI run of commit abcd6a3 the tightest setup path at slow ran from a word8 register of the pattern source to its port, where the serialiser loads it. The path of the run of commit 73ec8ac was not read.

## 6. Duty detector

The duty detector (dutydet) compares the averages of the two clock phases. Each phase is tapped after the clock buffer and low-passed by 200 squares of rppd into a 4.06 pF cap_cmim, so the filter outputs settle to the clock's high fraction of vdd. Four transmission gates after the filters form the input swap, and a 0.49 pF cap_cmim on each comparator input behind the swap takes the comparator's kickback charge locally. Without those capacitors the kick current flowed through the gate pair in use, whose resistance differs between the two swap states by its mismatch, and the chopped residual reached 1.8 mV. The comparator is a StrongARM with an NMOS input pair at L = 0.5 µm (threshold 0.38 V at slow_cold), so it decides with its inputs at vdd/2. Each output drives an equal inverter, and a NOR set-reset latch behind the inverters holds the decision on det_out until the next rising edge of det_clk. With det_swap low, det_out is 1 when ckp is high for longer than ckn. The cell sits on vdd_bias in the lane and draws 6.5 µA with det_clk running and under 1 nA with it stopped at typical. Its area is estimated at 7,000 µm², set by the capacitors.

The filter's time constant at each corner, measured by a step from the stopped clock's levels on the schematic (`model/dutydet_char.py`), is given below with the other parameters that the model takes from the cell. The gain is the filter differential per ps of even/odd difference, and the ripple is the filter differential's deviation from its mean at the worst clock phase, because the phase of det_clk against the clock is not fixed.

| Figure | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| time constant, ns | 238 | 294 | 285 | 192 | 197 |
| gain, mV/ps | 1.495 | 1.422 | 1.423 | 1.567 | 1.567 |
| ripple, mV | -0.53 | -0.37 | 0.39 | -0.75 | -0.71 |
| least input common mode, V | 0.24 | 0.20 | 0.35 | 0.24 | 0.10 |
| det_clk to det_out, ns | 0.66 | | 1.05 | | 0.46 (fast_hot) |

The detector bench drives the inputs with DC levels at vdd/2 ± dv/2 through 30 ohm and finds the trip in each swap state by bisection within the run, to 0.015 mV, keeping each sample's mismatch. The residual is half the sum of the two trips. On the schematic with 20 mismatch samples the largest raw offset was 11.1 mV at typical and 8.3 mV at slow_cold, and the largest residual 0.007 mV and 0.12 mV (`signoff sim signoff/tx.toml detector --samples 20` at each corner). The sign-off run's figures are in section 2.


## 7. Model

The model is a real-number SystemVerilog model of the lane around the real tx_logic (`model/tx_model.sv`, Icarus), with a short Python budget (`model/budget.py`). Its parameters come only from block simulations run at the bench's own corner (`model/blocks.py`, `model/dutydet_char.py`). Every bench that needs the model's codes runs its own steps in its own run folder, and no bench takes a result from another bench or from an earlier run. The lanes run only what their codes and their comparison need (the clock buffer table, the detector, the calibration, the edge responses, the DAC steps and the pick), and the real-load run, the random jitter, the output noise and the SV data path check are the model bench's alone (design review R5-5). Each bench prints the CPU seconds of its own steps, in all and by step (model_cpu_s, model_cpu_STEP_s). The duty bench runs the clock buffer table, the detector and the calibration, at 45 % and at 55 % input. Every figure of the model is an estimate.

The steps at a corner are listed below.

| Step | Circuit at the corner (MUX and driver extracted wherever they stand, the other cells as schematics) | Gives |
|---|---|---|
| clock buffer table | clkbuf and bias with copies of the first clock stages of the serialiser and of the three MUX cores as its load, all 64 settings in one stepped run at the input duty | the differential high time (ckp high less ckn high, halved, as the detector and the MUX see it) at every setting |
| detector | dutydet alone, four short runs | gain, raw offset, time constant, ripple, input common-mode range, stopped levels |
| calibration | the SV model with the real logic from reset (AUTOSTART) | the DCC setting and both trips |
| real load | clkbuf, serialiser, the three MUX cores (en_pre high, the pre core on its own supply), dutydet and bias at that setting | the table's load error (under 0.3 ps) and the block currents |
| edge responses | the three pre-drivers, driver, bias, pads, channel and bench receiver, driven by a MUX-like source, at swing codes 0 and 15 | far-end step of the main tap over 23 ns, and 4 ns runs of the post and pre taps per LSB with their code-0 feed-through and at post codes 8 and 15 and pre codes 4 and 7, carried on by the main step's tail |
| DAC steps | the same circuit, DC sweeps of every code of both DACs at swing codes 0 and 15, and of the main tap at swing codes 0, 5, 10 and 15 | each DAC's step and current at every code, each swing code's weight |
| random jitter | each clock stage from the input termination to one MUX clock driver, held at its own crossing, at the trained setting (section 7.1) | the clock path's random jitter, stage by stage |
| output noise | the three pre-drivers, driver, pads, channel and far-end termination at the picked codes, static data (section 7.1) | far-end noise and the transmitter's share of it |
| supply | the clock path and the MUX at the trained setting, three 6.4 ns runs at the nominal supply and with vdd_clk or vdd_mux 10 mV high (model bench only) | the clock-to-MUX delay's slope in ps/mV |
| budget | Python | swing, pre and post codes, eye, energy by block, BER estimate |

The model's clock path turns the input duty and the DCC setting into ckp and ckn high times from the table. Its detector is a first-order filter per phase that starts from the stopped clock's levels, with the measured ripple added before the swap (so chopping keeps it, as in the circuit), the raw offset, the input common-mode range and a sign-only decision on each det_clk edge. Its ck312 runs only after ser_rst is released. Assertions hold the codes and status free of unknowns, en_drv low while en_clk is low, a wait of at least T_SETTLE and six time constants before every decision, and the gearbox FIFO free of overflow and underflow.

The data path places each bit's edge response at its own UI start, with even UIs (ckp high) as long as the table's high time at the setting and odd UIs the rest of the period, because one response for every bit over-reads the eye whenever even and odd UIs differ. The pre tap's stream carries bit n + 1 in the slot of bit n and the post tap's bit n − 1. For each of the 16 × 8 × 16 (swing, pre, post) code sets the budget superposes two PRBS7 periods (254 bits, every pattern on both half-rate paths), sweeps the sampling delay in 1 ps steps and takes the eye height as the least 1 less the greatest 0. The edge responses, DAC steps and supply currents are measured at swing codes 0 and 15, and every code between is their weighted sum, with each code's weight taken from the main tap's far-end DC step at codes 0, 5, 10 and 15 joined by lines (section 7.2). The pick is the code set of least slice current (pre-drivers, driver, bias and far-end termination, interpolated the same way) whose eye reaches a fixed target of 115 mV, the project's own 110 mV row plus 4 %, over the model's worst over-read on record (3.6 % at a crossing). The eye is judged where the lane samples, half a UI after the mean zero crossing: code sets are taken in order of current, each one that reaches the target at its best delay is sampled again by that rule, and the first that reaches it there is the pick (failure note 17.11). Where none does, the pick is swing code 15 with its largest eye by the same rule, target_met reads 0, and the eye rows judge it. The model prints the target (target_eye_mv), the swing code, the pick's current (pick_current_ma) and, in the model bench, the energy it expects. The least-current code set with pre at 2 or more is printed as well (model.pre2_*), for the second lane run. The currents of the pre tap's pre-driver, DAC and gated mirrors count only when the pre code is not 0, and the pre MUX core's current, which only the real-load run measures, is left out of the pick's current, so a pick with pre above 0 would look cheaper than it is (every pick so far has pre 0). The eye width is one UI less the peak-to-peak spread of the zero crossings. The SV data path sums the same responses as cursors over the same bits as a check, and the bench fails when the two eyes differ by more than 2 mV. The BER estimate and its terms are in section 7.3. The energy is each block's supply current times vdd over 2.5 Gb/s, with the far-end termination's share of the driver current counted with the slice.

The known limits of the model are these. The edge responses superpose exactly only for a linear path, and the pre-drivers limit. Each DAC's step at a code comes from the DC sweep, and its edge shape is interpolated in the code between the measured codes (failure note 14.5). The responses are held at their value after 23 ns, about 10 to 12 mV short of the settled step. The MUX is replaced by a source with its swing, levels and load resistance, so the MUX's own even/odd distortion is not in the model.

`make lane-codes` (outside CI) checks the model's eye against post code on transistors. It runs the lane at one corner (CODES_CORNER, slow by default) on the extracted MUX with the logic in d_cosim, at the model's pick and at two post codes either side of it, and prints each lane's eye beside the model's over the same bits. The run on commit 6ec38b9 at slow is listed below. The model picked pre 0 and post 10 there, and the transistors' eye is also highest at post 10. The model reads 1.5 to 1.9 % above the lanes at every code, so its eye against code follows theirs. Each lane compared 277 bits without error. Before the DAC was measured at every code, the model picked post 9 at slow (failure note 14.5).

| Post code | Lane eye | Model eye, same bits | Model error |
|---|---|---|---|
| 8 | 158.6 mV | 161.6 mV | 1.9 % |
| 9 | 167.7 mV | 170.1 mV | 1.5 % |
| 10 (pick) | 173.9 mV | 176.9 mV | 1.7 % |
| 11 | 171.7 mV | 174.7 mV | 1.8 % |
| 12 | 169.2 mV | 172.4 mV | 1.9 % |

The logic bench (`benches/logic.py`, 39 cases) closes the logic's loops around the model with typed-in parameter sets (`tests/cases/model_params_*.txt`). The cases are listed below.

| Case | Checks |
|---|---|
| bringup | clock off, ser_rst held and ck312 still until start, ser_rst released 4 cycles after en_clk, trips as a settled detector gives them, final setting (tA + tB + 1) >> 1 within one half step of the zero, ready, registers read back |
| no_converge, offset_max, stuck_low, stuck_high | a zero beyond the range, trips 11 half steps apart, a detector stuck at 0 or 1: dcc_fail, en_drv and ready low, the sequencer stopped |
| no_clock, cal_timeout, no_ck312 | no input clock, a short T_CAL, a serialiser divider that never runs: timeout, en_drv low |
| offset15 | a 15 mV raw detector offset that the chopping cancels |
| below, above, below_plus, below_minus | the zero just below or above a half-step boundary with no offset, and trip A one above trip B and the reverse: the setting exactly (tA + tB + 1) >> 1 |
| stop_low, stop_rails, stop_rails_reversed | the filters start from the stopped clock's levels (both low, opposite rails either way): right trips, settle assertion held |
| late_ck312 | ck312 300 ckp cycles late, only after the ser_rst release: calibration completes |
| gearbox, eight phases | host data in order through the FIFO at eight clk_word to ck312 phases |
| prbs7, prbs15, alternate | the patterns against a reference built from the recurrence, and 1010 |
| registers | read-back, manual codes, CODES ignored outside manual mode |
| enables_on | ENABLES_ON from reset: en_clk and en_drv high through reset, ck312 held until the ser_rst release |
| pre_step | the pre code stepped 1 to 2, 2 to 1, 1 to 0 and 0 to 2, idle and running: every new code held while en_drv is high and taken after a restart, every en_pre edge counted and on an en_drv edge |
| pre_held | a pre write after calibration leaves pre and en_pre unchanged for 200 cycles, and the next calibration takes it 6.4 ns after en_drv falls |
| pre_plusarg, pre_plusarg_start | +pre=5 with and without +enables_on: pre and en_pre from reset, or en_pre rising with en_drv |
| pre_parameter | PRE = 6 in reset and after release, with and without ENABLES_ON, and the default 0 |
| swing_codes | swing 11 from reset, every code 0 to 15 written with en_drv low (upper data bits set) on the swing pins on the first edge after the write and read back without the upper bits, CODES and SWING apart, the code kept through a start |
| swing_held | two SWING writes after calibration leave swing and SWING at 11 for 220 cycles, and the next calibration takes the last write (6) once, 6.4 ns after en_drv falls |
| swing_plusarg | +swing=5 with +enables_on: swing 5 from reset until ready, and a write of 12 held until a restart, then taken once while en_drv is low |
| swing_parameter | SWING = 4 in reset and after release, with and without ENABLES_ON, and the default 11 |


### 7.1 Jitter, noise and supply

ngspice's devices are silent in transient, so the random jitter and the noise that the BER estimate takes are measured by small-signal runs, stage by stage, inside the model steps of every corner (`model/jitter.py`, `model/outnoise.py`). One .noise run of the whole clock path would read near zero, because behind the first high-gain stage the chain rests at a rail (design review R4-2). Each stage is therefore held at its own crossing instead: a DC sweep finds the input at which its output sits at the crossing level of the transient, the other inputs rest at their own crossing levels, and .noise (Sparse, without KLU) is integrated to ten times the stage's own bandwidth. The rms noise is divided by the slower of the stage's two output slopes at the crossing, taken from a transient of the real clock through clkbuf, the whole extracted MUX and the detector at the trained setting. The stages, from the input termination with its 50 ohm source to one clock driver of the main core's first latch, add in quadrature. The bench's clock is an ideal pulse through 50 ohm, so its own jitter is zero and is printed apart (rj_bench_clock_ps). A host clock's jitter adds to these figures. The jitter and noise benches of `signoff/tx.toml` run their own model steps and print every figure of these runs (`signoff sim signoff/tx.toml jitter --corner CORNER`). `signoff run` leaves them out because no row uses them, so in CI the totals come from the model bench (ber_rj_ps, ber_noise_mv) and are judged through the BER row.

The jitter of each stage in the CI run of commit c83ef27 is listed below in fs rms (schematic stages with the MUX extracted, pre 0, post 10 and the trained setting at every corner). The figures were read from the model steps that the run kept (a one-off read, not a committed tool), and the model bench printed each total as ber_rj_ps.

| Stage | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| input termination and CML buffer | 113 | 133 | 103 | 100 | 132 |
| CML-to-CMOS converter | 336 | 396 | 322 | 287 | 367 |
| clkbuf enable gate | 158 | 242 | 153 | 117 | 174 |
| clkbuf inverters 2, 3 and 4 | 102, 39, 27 | 164, 63, 45 | 121, 42, 25 | 64, 27, 17 | 91, 44, 29 |
| MUX clock NAND and second stage | 60, 65 | 100, 104 | 66, 74 | 39, 42 | 57, 55 |
| one clock driver | 100 | 117 | 503 | 109 | 136 |
| clock path, quadrature sum | 426 | 548 | 646 | 356 | 467 |

The converter dominates: 2.8 mV rms at its output over 11 GHz against a slope of 8.3 mV/ps at typical. At slow_cold the clock driver reads 0.50 ps against 0.10 to 0.14 ps elsewhere, because its small-signal bandwidth at the held point is 4.8 GHz there against 30 to 50 MHz at the other corners. This was not looked into further, and the sum keeps it.

The method was tested in two ways. A resistively loaded CML stage with a long-channel pair is checked against hand figures in `tests/test_jitter.py` (bandwidth within 10 %, white density 8kTR(1 + γgmR) within 25 %, jitter within 20 %). The sum was also set against a seeded transient of the clock path alone at typical (`make jitter-check`): each stage's noise, as a white trrandom source of the density and band that its .noise run gave, at its input, and a second run with every source at zero sigma, so that both runs step alike and the difference of their paired edge times is the injected jitter alone. Over 1,000 edges (commit b3a2289, the circuits of the CI run, 6,130 CPU s) the transient gives 0.184 ps on rising and 0.131 ps on falling edges against the sum's 0.426 ps, 0.43 and 0.31 of it (failure note 15.11). The stage sum therefore reads high by a factor of 2 to 3, most likely because .noise holds each high-gain stage at its crossing for good while an edge passes it within its edge time. The estimate takes the sum, which errs on the safe side.

The output noise is one .noise run of the three pre-drivers, driver, pads, channel and the far-end termination (50 ohm and 200 fF a side) at the picked codes, with the data held static and the MUX outputs fed through noiseless 1 kohm at their levels, so the MUX's own noise is not included. It is integrated from 1 MHz to 10 THz and the run fails when more than 3 % of the variance lies in the last decade. The figures of the CI run of commit c83ef27, on the schematic driver, are listed below in mV rms, differential. On the drawn driver (CI of commit 051a116) the estimate's noise is 0.212, 0.241, 0.188, 0.189 and 0.243 mV at the same corners, and the back-terminations are counted with the driver, because the extracted netlist renames them (failure note 16.5). The shares by group were not printed in that run.

| Figure | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| far end, the estimate's noise | 0.213 | 0.242 | 0.189 | 0.190 | 0.244 |
| far end, to 10 GHz | 0.109 | 0.118 | 0.099 | 0.101 | 0.121 |
| pre-drivers, driver and back-terminations at the far end (schematic driver) | 0.047 | 0.045 | 0.048 | 0.047 | 0.048 |
| far-end termination | 0.155 | 0.178 | 0.137 | 0.137 | 0.178 |
| channel | 0.128 | 0.148 | 0.113 | 0.113 | 0.148 |
| bias mirrors | 0.042 | 0.037 | 0.036 | 0.042 | 0.044 |
| at the pads | 0.237 | 0.256 | 0.205 | 0.222 | 0.279 |

The far end's own termination and the channel's loss make up most of it, and the transmitter adds under 0.05 mV. The pad figure is printed but not gated, because the ESD diodes' series resistance keeps adding noise up to about 1 THz there, which the channel stops.

The supply sensitivity is measured outside CI (`make supply`, five transients a corner). The bench clock drives the clock buffer at the trained setting, the MUX runs on static serialiser outputs, which give 1010 at its output, and the pre-drivers, driver, pads, channel and far end follow. Each run starts from the nominal supply with every clocked latch resolved to its held bit, so every run solves the same operating point (failure notes 15.17 and 15.18), and vdd_clk or vdd_mux then ramps by ±10 mV before the clock starts. The far-end crossings from 60 ns on are timed against the clock input's, and the delay's slope is the central difference of the two steps. The run fails when the +10 and −10 mV slopes of an edge differ by more than 20 % or a shift drifts by more than 1 ps inside the window. The deterministic jitter is that of a slow 10 mV peak ripple on both supplies at once in the worst phase, 2 × 10 mV × (|clk slope| + |mux slope|), each edge with its own slopes and the worse edge taken. The figures are listed below.

Every figure below comes from `make supply` on commit 465b4d6 (extracted MUX, other blocks as schematics, pre 0, post 10 and the trained setting at every corner), in ps of delay per mV of supply and ps peak-to-peak.

| Figure | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| vdd_clk, both edges | −0.308 | −0.501 | −0.605 | −0.188 | −0.140 |
| vdd_clk, rising and falling | −0.250, −0.365 | −0.424, −0.578 | −0.496, −0.714 | −0.154, −0.222 | −0.112, −0.168 |
| vdd_mux, both edges | −0.230 | −0.285 | −0.351 | −0.189 | −0.152 |
| vdd_mux, rising and falling | −0.223, −0.237 | −0.277, −0.294 | −0.338, −0.363 | −0.180, −0.197 | −0.148, −0.157 |
| +10 against −10 mV slope | 6.4 % | 5.6 % | 5.2 % | 4.0 % | 5.5 % |
| deterministic jitter, 10 mV ripple on both | 12.1 | 17.4 | 21.6 | 8.4 | 6.5 |

A higher supply shortens the path at every corner. The vdd_clk falling edges move about 1.5 times as far as the rising ones in both steps, so the supply also moves the far end's duty, by about 0.12 ps/mV at typical, and the deterministic jitter counts each edge with its own slopes. A corner took 1,190 to 1,340 CPU s with its model steps.

### 7.2 Swing codes between the measured ends

`make swing-check` (outside CI) runs the edge responses and DAC steps on transistors at swing codes 4, 8 and 11 as well as at the ends, at typical and slow_cold, and sets each code's best eye (equal even and odd UIs) and supply current from the interpolation against its own runs. The run below was made on the working tree before commit 69c33bc, with the pre-drivers already on half the swing span (MUX and driver extracted) and the weights still taken from every code, not from every fifth code as now, which moves them by at most 0.11 % (failure note 17.8). It was not run again on the committed tree. It took 244 CPU s at typical and 284 at slow_cold on a machine shared with other runs.

| Corner | Swing code | Model eye | Transistors' eye | Eye error | Model current | Transistors' current | Current error |
|---|---:|---:|---:|---:|---:|---:|---:|
| typical | 4 | 89.18 mV | 89.09 mV | +0.10 % | 8.271 mA | 8.272 mA | −0.01 % |
| typical | 8 | 110.51 mV | 110.45 mV | +0.06 % | 9.689 mA | 9.690 mA | −0.01 % |
| typical | 11 | 126.31 mV | 126.26 mV | +0.04 % | 10.737 mA | 10.737 mA | 0.00 % |
| slow_cold | 4 | 79.46 mV | 79.51 mV | −0.06 % | 7.232 mA | 7.230 mA | +0.03 % |
| slow_cold | 8 | 98.87 mV | 98.94 mV | −0.07 % | 8.502 mA | 8.499 mA | +0.03 % |
| slow_cold | 11 | 113.19 mV | 113.26 mV | −0.06 % | 9.440 mA | 9.438 mA | +0.02 % |

The best pair was pre 0 and post 10 in every row, for the model and the transistors alike. With each middle code taken as s/15 of the way, the eye read 0.9 to 1.3 mV low at the same codes.

### 7.3 BER estimate

The BER estimate averages the Gaussian tail of each sample's margin over two PRBS7 periods at the pick. Its terms are these, each printed by the model bench:

- the clock path's random jitter (ber_rj_ps), through the slope at each sample, and the far-end noise (ber_noise_mv), both measured at the corner (section 7.1);
- a receiver input noise of 1 mV rms (ber_rx_noise_mv), added in quadrature, which stands for a retimer's equaliser and slicer that the bench receiver's 50 ohm and 200 fF leave out;
- the jitter of a 10 mV peak ripple on vdd_clk and vdd_mux (ber_ripple_mv) through the slopes that the supply step measures (ber_clk_ps_per_mv, ber_mux_ps_per_mv), taken as a dual Dirac of ber_ripple_ps peak-to-peak, half the samples early and half late, convolved with the random jitter;
- the residual even/odd difference after trim (ber_dj_evenodd_ps), which the superposed waveform already holds, because even and odd UIs take the trained setting's high time, so it is printed and not added again.

The host clock's jitter is not in it. ber_log10 says only how far the eye is from these, not that such a rate was shown, and the bathtub in `doc/img/margins.png` takes the same terms (`tools/plot_margins.py`).

## 8. Source-clocked MUX

Each MUX latch is the source-clocked latch of the transformer-coupled five-latch MUX (G. Rubiya and S. Vyshnavi, "Transformer-Coupled (TC) Technique for the 2:1 Mux and the 1:2 Demux To serialize-and-Deserialize (Serdes) High-Speed Data Sequence", IJIRSET vol. 6 no. 9, 2017, sections III and IV). The sense pair and the hold pair have separate source nodes and there is no clock pair and no tail. The departures from that reference are listed below.

| Departure | Reason |
|---|---|
| Each balun secondary is replaced by a CMOS clock driver that sinks the source node through an rppd degeneration resistor | The kit has no transformer. |
| The drivers' low rail vsrc comes from a half-scale replica latch half in the bias cell, regulated by an error amplifier | Without a tail the latch current follows supply and threshold. The replica holds the swing to 0.6 to 0.7 V per side at every corner. |
| The drivers' pull-up is a 5 uA PMOS | A strong pull-up lifts the idle source node above cut-off, and the off pair then conducts backwards and clamps the held level at fast_hot. |
| Channels of 0.13 um in the pairs, longer in mirrors | The kit has no low-threshold device. |

The MUX holds three identical cores, one each for the pre, main and post taps. Each core has its own clock buffer (`mux_clock`): a two-input NAND per clock phase, whose second input is the core's enable, and an inverter that drives the core's cka or ckb. The main and post enables are tied to vdd and the pre core's is en_pre, so the three cores see the same delay from ckp and ckn, and the shared pins see three equal NAND inputs (design review R4-4). With en_pre low the pre core's cka and ckb are held low, all 12 of its clock drivers are off, and the core draws only leakage. The pre core, its clock buffer and its keepers run from their own pin vddc, which the lane ties to vdd_mux, so the mux bench can read the pre core's current. Each latch carries about 0.25 mA into 2.7 kohm loads, half the current of the first release into twice the resistance, so the swing window is kept and the latches take half the energy. The clock drivers and both stages of every clock buffer are halved with them. The NAND PMOS is 2.7 µm, a little under half, so the mid-rail overlap stays where it was (failure notes 14.1 and 15.2).

### 8.1 Layout

The three MUX cores and their clock buffers are drawn by `layout/mux.py`, which `make layout` runs in KLayout. It places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, ptap1, ntap1) and wires them with explicit Metal1 to Metal4 shapes and vias. The clock driver, the latch and the selector are each drawn once and reused through the hierarchy of the schematic (mux_ckdrv, mux_latch, mux_select, mux_core, mux). From top to bottom the cores are pre, main and post. The post core is the main core mirrored about the shared vsrc rail, and the pre core is the main core mirrored about the shared vss rail. Each core has its own clock buffer (a NAND per phase, enabled by vdd for main and post and by en_pre for pre, then the second stage), drawn once and placed with its core's transform, so cka and ckb are drawn alike for every core. The pre core, its buffer and its well ties run from their own vddc rail. The cka and ckb tracks run on Metal4 with vsrc between them, and a vss shield beside every ckb track and a supply rail on each side of the ckp and ckn spines keep the three cores' clock loads equal. The three vsrc rails are joined at both ends. The GDS is written under `build/` and never committed. Every port and the latch outputs that the mux bench probes (xmain.l1p to xpre.l5n) are labelled on metal in the top cell.

The figures below are from `signoff run signoff/mux.toml` on this layout in the CI run of commit c83ef27 (SIGNOFF PASS), with the latches at half the first release's current and the bias cell of section 11. DRC is run with the kit's KLayout deck, main and extra rules, and LVS matches the extracted layout against `circuits/mux.sp`, which no longer holds estimated wire loads.

| Figure | Value |
|---|---|
| Area | 5950.6 µm² (112.00 × 53.13 µm), 3595.2 µm² with two cores |
| Extracted wiring capacitance, all nets | 727.8 fF (826.6 fF at the first release's latch current) |
| DRC markers | 0 |
| LVS | match, 252 devices and 25 ports |
| Least latch swing per side, MUX alone on PRBS7 (extracted) | 0.557 V at slow, 0.610 V at typical and slow_cold, 0.593 V at fast and 0.583 V at fast_hot (at least 0.55 V) |

The clock nets of the three cores carry nearly equal loads, as the table below shows. Each figure sums every extracted capacitor on the net in the netlist that `make extract` wrote for the layout of commit c83ef27, the layout of the CI run (a one-off sum, not a committed tool).

| Net | main | post | pre |
|---|---|---|---|
| cka | 17.16 fF | 17.03 fF | 17.16 fF |
| ckb | 25.67 fF | 25.67 fF | 25.45 fF |
| first-stage output, ckp side | 6.10 fF | 6.10 fF | 6.10 fF |
| first-stage output, ckn side | 6.15 fF | 6.15 fF | 6.15 fF |

The shared pins carry 22.32 fF (ckp) and 21.71 fF (ckn), en_pre 9.80 fF and vsrc 103.4 fF, and the probed latch nets of the three cores agree within 0.03 fF. Latch 2's long feed to the selector carries 13.6 fF and the other latch outputs 7.0 fF. The two-core layout's latch and output nets, extracted in the CI run of commit abcd6a3, are listed below against the schematic's former estimates.

| Net | Extracted | Former estimate |
|---|---|---|
| latch outputs l1, l3, l4, l5 | 8.0 and 6.4 fF | 5 fF |
| latch output l2, the long feed to the selector | 14.4 and 12.9 fF | 5 fF |
| MUX outputs, to the block edge | 4.3 and 3.8 fF | 10 fF |

About a third of each latch output is the PCell's own strip-to-strip coupling. Every lane corner and the mux bench simulate the extracted cores (capacitance only). Magic writes each finger as a device of its own (660 in all), and device evaluation dominates the lane's run time, so `make extract` merges the parallel fingers of Magic's netlist into 180 devices with a multiplier (`tools/merge_fingers.py`) and keeps every capacitor. It checks its output on every run and fails unless each group of model, terminals and length keeps Magic's total width and every capacitor of Magic's netlist is still there. The configurations sign off on that netlist. It matches the schematic in LVS, and the mux_alone bench gives the same figures on both netlists to every printed digit at typical and slow. The fingers are merged with m and not ng, because the kit's model divides a fringe capacitance by ng, which took 23 % of the gate capacitance away. The fault fault_layout leaves out the via between a hold pair's gate riser and the opposite output bus in a copy of the script, and LVS must fail on it.

![MUX layout](doc/img/mux_layout.png)

### 8.2 Hand-over dip and clock kick

The clock drivers conduct fully only near the top of the clock swing, about 0.9 V. The buffers' cka and ckb overlap at mid-rail, but at 0.9 V this leaves a gap in which both selector source nodes rise together. The MUX output therefore dips between two equal bits, and the latch outputs rise above vdd while a source node floats. The highest kick is at latches 1 and 3, where a serialiser data edge lands at the hand-over. Runs with ideal clocks in place of the second buffer stage showed that the dip follows the overlap at 0.9 V and nothing else. A narrower first-stage PMOS halved the dip at slow_cold but cost 15 mV of least swing and did not change the dip at the pre-driver's output, so it was not adopted. The pre-driver filters the dip to under 0.5 % of its swing. The mux bench prints, for each core, the overlap of cka and ckb at mid-rail and at 0.9 V (a negative overlap is a gap), averaged over both hand-overs, with the held level and the MUX output's dip. The figures of the CI run of commit c83ef27 with en_pre high are listed below (extracted MUX, latches at half the first release's current). With en_pre low the main and post cores' overlaps move by under 0.07 ps, their held level rises by 6 to 12 mV and their dip falls by 0.6 to 2.2 points.

| Corner | Overlap at mid-rail, main, post, pre | Overlap at 0.9 V, main, post, pre | Held level, least of the three | Dip, worst of the three | Pre core's lead on main |
|---|---|---|---|---|---|
| typical | 19.75, 19.77, 19.77 ps | −20.39, −20.35, −20.39 ps | 0.617 V | 27.7 % | 395.7 ps |
| slow | 28.03, 28.06, 28.06 ps | −43.36, −43.33, −43.40 ps | 0.613 V | 25.9 % | 394.8 ps |
| slow_cold | 29.42, 29.44, 29.44 ps | −32.59, −32.51, −32.59 ps | 0.621 V | 33.3 % | 394.8 ps |
| fast | 12.13, 12.14, 12.14 ps | −11.48, −11.46, −11.48 ps | 0.597 V | 27.0 % | 396.8 ps |
| fast_hot | 11.70, 11.72, 11.71 ps | −16.13, −16.10, −16.13 ps | 0.596 V | 21.3 % | 396.8 ps |

The three cores agree within 0.08 ps at every corner, so the gated NANDs keep them aligned (R4-4). The pre core's stream leads the main core's by one UI less 3.2 to 5.2 ps. Against the first release's latch current (CI of commit 73ec8ac) the held level is 4 to 35 mV lower and the dip up to 6.5 points higher, because each latch output now charges its extracted wire through twice the load resistance (R4-8). The pre-driver still filters the dip to under 0.5 % of its swing.

Three rows of the project's own bound these effects, as listed below.

| Row | Bound | Reason |
|---|---|---|
| mux_handover_dip | at most 50 % of the settled swing | half of the least 0.55 V swing still drives the pre-driver to 95 % of its swing at fast_hot |
| mux_handover_dip_predriver | at most 5 % of its settled swing | the driver passes a dip at most in proportion, so it costs at most 5 % of the far-end eye |
| mux_kick | at most 0.39 V above vdd | the 1.65 V gate-source bound of the process specification (SG13G2 Process Specification, section 2.1, NMOS at 125 °C) less the 1.26 V top of the supply |

## 9. Channel

The channel is the project's own model (`channel/`), two uncoupled 50 ohm lines of an 8 mm switch package trace, 250 mm of stripline and a 5 mm retimer package trace. Each line is an RLGC ladder with series R-L skin branches and shunt R-C dielectric branches, fitted with the delay taken out and followed by an ideal T line. The generator `channel/make_channel.py` writes `channel/channel.sp`. The specification's 9 to 9.5 dB at 1.25 GHz over this length needs about three to four times the loss of ordinary FR4, so the stripline's loss tangent is 0.079 and half of the loss at 1.25 GHz is skin loss. No standard's channel or compliance is claimed.

A second, short channel (`channel/short.sp`, written by the same generator) has the same two package traces and 80 mm of the same stripline, in ten ladder sections of 8 mm, because the short line has only about 9 dB of loss at 5 GHz to hide ladder error (failure note 17.10). It loses 3.12 dB at 1.25 GHz, against the plan's figure of about 4 dB for about 8 cm, which the same stripline cannot give at that length (about 100 mm would give 3.9 dB). The channel bench checks both channels, the short one's figures with the prefix short_, each transient pulse against the inverse FFT of its S21 (0.0021 % and 0.0033 % of the peak). The model trains on the channel that a lane bench runs, and lane_short runs the short channel at typical at the model's codes (section 2).

![channel loss](doc/img/channel_loss.png)

## 10. Sign-off

`signoff/tx.toml` is the lane's configuration (kind models). `signoff/mux.toml` and `signoff/driver.toml` (kind analog) hold the drawn MUX and the drawn driver to DRC, LVS and one locked row each on the block alone: the least latch swing of the MUX on PRBS7, and the driver's differential return loss with the pad cell beside it. `signoff/clkbuf.limits.toml` and `signoff/dutydet.limits.toml` are copies of the locked limits of the clock buffer and the detector, which bind once those blocks are drawn and have configurations of their own. It includes `signoff/tx.limits.toml`, an equal copy of the locked limits, and adds rows of the project's own on the MUX swing, held level, errors, hand-over dip and kick, the post core's lag and the pre core's lead, the pre core's current with en_pre low, the driver's low level with all three taps on one side and the pre tap's off currents, the bring-up margin, the driver block's wake-up margin at every corner, the lane run with pre at 2 or more, and a row asking for 254 compared bits in the lane so that every PRBS7 pattern meets both half-rate paths. Its benches are listed below.

| Bench | Kind | What it runs |
|---|---|---|
| model | command, every corner | the model steps of section 7 (block simulations, the logic's calibration on the model, the budget) |
| lane | command, every corner | its own model steps (training, edge responses and DAC steps at swing codes 0 and 15, and the pick, without the real-load, jitter and noise steps that only the model bench prints), then the transistor lane from its operating point with tx_logic in d_cosim, the model's codes and the enables as reset values (ENABLES_ON), PRBS7 through pads and channel from the first word that reaches the far end, and the comparison with the model |
| lane_pre2 | command, typical | the same lane at the model's least-current code set with pre at 2 or more, so the pre path carries data on transistors whatever the model picks |
| lane_short | command, typical | the same lane and its own model steps on the short channel (section 9) |
| bring_up | command, slow and slow_cold | the same lane from reset with the real sequencer, the logic's reset codes and calibration skipped, until ready has risen: en_clk to the first ck312 edge, en_drv to the driver current within 2 % of its final value, and ready against that time |
| duty | command, every corner | the logic's DCC setting on the model at 45 % and 55 % input, then one transistor run from clock input to driver output in which the input duty and the setting change at period boundaries: 50 % input at mid-scale for the distortion after the detector's tap, then 45 % and 55 % input each at the trained setting, its two neighbours and mid-scale |
| detector | deck, typical and slow_cold with 20 mismatch samples | the detector's trip in both swap states by bisection within the run |
| driver_wake | deck, every corner | bias cell, the three pre-drivers, driver, pads and far-end loads from a real en_drv edge, with the pre tap off and at pre 7: the time until the driver's and pre-drivers' supply currents are within 2 % of their final values, against the sequencer's 16 clk_word cycles from en_drv to ready |
| driver, return_loss, mux | deck, every corner | de-emphasis over every post code and pre-shoot over every pre code at swing code 11, de-emphasis at post code 15 at swing codes 0 and 15, the main tap's current at every swing code (DC sweep), the three-tap low level at swing code 15 and the pre tap's off currents from differences of supply currents; return loss at swing codes 0 and 15; MUX swing, errors, core offsets, hand-over overlap, dip and kick for each core, once with en_pre high and once, shorter, with en_pre low (extracted MUX, latches started resolved and sgate and vsrc at the level that a coarse 48 ns settling run of the same en_pre state ends on, then measured after an 8 ns preamble under reset) |
| mux_alone (signoff/mux.toml) | deck, every corner | the extracted MUX alone on PRBS7, fed through the serialiser's output impedance and the clock buffer's, loaded by the pre-drivers |
| driver_alone (signoff/driver.toml) | deck, every corner | the return-loss deck on the extracted driver, with the pad and bias cells as schematics |
| channel | command, no corners | channel loss and the pulse against the FFT of S21 |
| logic | command, no corners | the self-checking logic bench around the model |
| reset | command, no corners | the four-state reset test in Icarus with ck312 held still |
| flow | command, no corners | `flow/run.sh`, the stock OpenROAD flow on tx_logic at the slow and fast corners, and its route and timing reports |
| lane3g0 | command, typical | the transistor lane at 3.0 Gb/s on bench-fed PRBS7 words with fixed codes (stretch) |

The mux and driver cells carry their layout keys, so every bench that lists them simulates the extracted blocks, and no bench reads a device inside either by name, because the extracted netlists number their devices afresh (design review R5-1). The faults are patches that signoff applies to a copy of the project, and each must make a row fail. fault_logic plants a rounding slip in the duty loop (the final setting taken as (tA + tB) / 2 rounded down), which the logic bench must catch. Both circuit faults sit in the bias cell, which stays a schematic, because a patch to a drawn block's schematic no longer changes what is simulated. fault_circuit_model writes the main tap's pre-driver mirror as one unit where five belong, so that pre-driver's swing collapses, the main pair leaves 40 to 43 % of its tail in the off side, and the model's eye row fails at every swing code: at typical the model found no code set that reached its target, fell back to swing code 15 and gave 16.2 mV without failing itself (model bench on a patched copy of commit 69c33bc). fault_circuit_driver does the same to the post tap's pre-driver mirror, so the post pair barely steers, the de-emphasis at code 15 falls to 0.76 to 1.82 dB over the corners and the driver bench's de-emphasis range row fails. fault_layout in `signoff/mux.toml` leaves a via out of the MUX layout, and fault_layout in `signoff/driver.toml` leaves the MSB switch of both DACs off its branch (its drain lanes cross the source track without cuts), and LVS must catch each. CI (`.ci/run`) installs what it uses and runs `make test`. Every row or part not met yet is in `signoff/pending` with its reason.

## 11. Crossed corners

The five locked corners move process, supply, temperature and the passive devices together. The shortest bench of each block was therefore also run once, outside CI, at six crossings that the specification's ranges allow, listed below (`make crossed`, `tools/crossed.py`, schematic, seed 1, no mismatch). The runner's typical and slow runs reproduce the sign-off figures exactly.

| Crossing | Process | Supply | Temperature | rppd, cap_cmim |
|---|---|---|---|---|
| fast_hot_low_vdd | ff | 1.14 V | 125 °C | bcs |
| slow_cold_high_vdd | ss | 1.26 V | -40 °C | wcs |
| slow_cold_fast_rc | ss | 1.14 V | -40 °C | bcs |
| slow_hot_fast_rc | ss | 1.14 V | 125 °C | bcs |
| fast_cold_slow_rc | ff | 1.26 V | -40 °C | wcs |
| fast_hot_slow_rc | ff | 1.14 V | 125 °C | wcs |

`make crossed` runs the benches listed below at every crossing, with a model header that the runner writes for each. At most JOBS runs go at once, each on one thread (two by default, `make crossed JOBS=8` on eight cores), and `--bench` and `--corner` pick a part of the set.

| Bench | Kind | Cells | Judged |
|---|---|---|---|
| mux, driver, return_loss, detector | sign-off deck and post script | schematic | every row of the configuration on the bench |
| clkbuf, serialiser_reset, bias_step | deck of benches/blocks | schematic | the runner's own limits, and the MUX swing window for the bias step |
| lane | command of the configuration, model steps first | the configuration's, MUX and driver extracted since the driver was drawn | errors, bits, eye height and width, model agreement |
| duty | command of the configuration, model steps first | the configuration's, MUX and driver extracted since the driver was drawn | trimmed even/odd difference at 45 % and 55 % input |

The lane and the duty bench are given what signoff gives a command bench: the crossing's header, the netlist of the cells that the configuration lists for the bench (the extracted netlist wherever a cell has one), the run folder and the supply. A command that exits non-zero, prints a line that is not a figure, leaves out a judged figure or runs over its minutes in the configuration (60 for the lane, 45 for duty) fails at that crossing. Every row of the configuration on a judged figure applies, including those limited to other corners. The lane's energy per bit is printed below the table and is not judged, because the energy rows hold at typical alone.

The benches were mux, driver, return_loss, the clock buffer at eleven DCC settings and both input duties, the serialiser's reset at eight release phases, the bias cell's vsrc step, and the detector without mismatch. In the first run every de-emphasis, return loss, DCC range and step, serialiser and detector figure met its limit at every crossing, and no MUX bit error occurred. The MUX swing missed its window at three crossings (least 0.519 V, greatest 0.787 V), because the replica rail forced its current from iref, so the swing followed the rppd sheet resistance, and the vsrc loop undershot a 1 mA step by 11.2 % at fast_cold_slow_rc (failure notes, sections 9.1 and 9.2).

The bias cell now forces a replica current of 40 µA from iref plus a diode voltage over an rppd, so the current rises where the sheet resistance falls, and the replica's sink copies its mirror at any drain voltage (failure notes, section 9.6). The mux and bias step benches were run again at the crossings with that cell (`tools/crossed.py --bench mux --bench bias_step`, on a copy of this tree, schematic), and every row was met, as listed below.

| Crossing | Least and greatest MUX swing | vsrc undershoot after a 1 mA step |
|---|---|---|
| fast_hot_low_vdd | 0.592, 0.613 V | -0.5 % |
| slow_cold_high_vdd | 0.704, 0.735 V | 0.0 % |
| slow_cold_fast_rc | 0.620, 0.653 V | -3.6 % |
| slow_hot_fast_rc | 0.589, 0.633 V | -12.7 % |
| fast_cold_slow_rc | 0.671, 0.692 V | 4.7 % |
| fast_hot_slow_rc | 0.629, 0.662 V | -0.5 % |

The swing window is 0.55 to 0.75 V and the runner allows 10 % of undershoot. The undershoot is the dip below the final level after the peak, as a share of the lift, so a negative figure means that vsrc stayed above its final level. After the energy cut (main tap 5.46 mA, MUX latches at half current), `make crossed JOBS=6` ran every bench above and the lane and the duty bench at all six crossings, on commit 465b4d6 (the circuits of the CI run of commit c83ef27, MUX extracted for mux, lane and duty, schematic for the rest). It shared the machine with the CI run and `make supply`. Its figures are listed below.

| Figure (limit) | fast_hot_low_vdd | slow_cold_high_vdd | slow_cold_fast_rc | slow_hot_fast_rc | fast_cold_slow_rc | fast_hot_slow_rc |
|---|---|---|---|---|---|---|
| lane errors in 277 to 278 bits (0) | 0 | 0 | 0 | 0 | 0 | 0 |
| lane eye height (80 mV, own row 110 mV) | 121.9 mV | 129.0 mV | 104.4 mV | 100.6 mV | 147.2 mV | 135.1 mV |
| lane eye width (0.55 UI) | 0.907 UI | 0.903 UI | 0.900 UI | 0.888 UI | 0.909 UI | 0.887 UI |
| model against lane (20 %) | 1.8 % | 1.1 % | 1.0 % | 2.2 % | 1.6 % | 3.6 % |
| lane energy | 7.44 pJ/bit | 7.86 pJ/bit | 6.59 pJ/bit | 6.71 pJ/bit | 8.57 pJ/bit | 7.29 pJ/bit |
| duty after trim, 45 and 55 % (20 ps) | 5.5, 3.4 ps | 7.5, 8.3 ps | 11.1, 6.2 ps | 10.7, 9.4 ps | 6.0, 4.2 ps | 7.1, 5.2 ps |
| least and greatest MUX swing (0.55 to 0.75 V) | 0.584, 0.609 V | 0.688, 0.734 V | 0.614, 0.655 V | 0.578, 0.619 V | 0.658, 0.691 V | 0.626, 0.656 V |
| MUX held level (0.55 V) | 0.587 V | 0.695 V | 0.618 V | 0.584 V | 0.662 V | 0.631 V |
| MUX dip (50 %) | 14.4 % | 18.4 % | 30.9 % | 23.2 % | 12.8 % | 10.1 % |
| de-emphasis and pre-shoot at the top code (6 and 3 dB) | 8.56, 3.87 dB | 8.88, 3.89 dB | 9.04, 3.99 dB | 8.76, 4.00 dB | 8.62, 3.79 dB | 8.50, 3.81 dB |
| return loss (12 dB) | 22.6 dB | 22.7 dB | 22.5 dB | 22.8 dB | 22.8 dB | 22.3 dB |
| vsrc undershoot after a 1 mA step (10 %) | −3.5 % | −0.4 % | −8.1 % | −15.1 % | not judged | −3.7 % |

Every row of the specification was met at every crossing, and the MUX made no bit error. Two misses were found and are listed in `signoff/pending`. At slow_cold_fast_rc and slow_hot_fast_rc, where the slow devices meet the low-resistance rppd and 1.14 V, the lane's eye is 104.4 and 100.6 mV, under the project's own 110 mV row that the energy cut was sized for, though 20 mV or more over the specification's 80 mV. A main current about 10 % higher would restore it, at an estimated 0.35 pJ/bit. At fast_cold_slow_rc the runner counted the vsrc step bench as failed, because its operating point needed source stepping after gmin stepping failed and the runner fails any log that holds "failed". The bench held latches 2 and 4 of every core with no history, and the operating point found them balanced (failure note 16.6). The bench now starts them resolved, as the mux bench does, and `tools/crossed.py --bench bias_step --jobs 3` on commit 3714029 met every row at all six crossings by plain gmin stepping, with 0.08 % of undershoot and 0.677 V of swing at fast_cold_slow_rc. Skewed device corners (sf, fs) were not run.

With the swing code, `make crossed JOBS=7` ran every bench above at all six crossings on commit 69c33bc (MUX and driver extracted for the lane and duty, the driver extracted for the driver and return loss benches, schematic for the rest), on a machine shared with other MUX bench runs. Each crossing's lane ran at that crossing's own model's codes, swing code included. Its figures are listed below.

| Figure (limit) | fast_hot_low_vdd | slow_cold_high_vdd | slow_cold_fast_rc | slow_hot_fast_rc | fast_cold_slow_rc | fast_hot_slow_rc |
|---|---|---|---|---|---|---|
| swing and post code from the model (pre 0 everywhere) | 10, 10 | 9, 10 | 14, 10 | 15, 10 | 6, 10 | 8, 10 |
| lane errors in 277 to 278 bits (0) | 0 | 0 | 0 | 0 | 0 | 0 |
| lane eye height (80 mV, own row 110 mV) | 112.2 mV | 115.1 mV | 115.4 mV | 111.7 mV | 114.6 mV | 116.4 mV |
| lane eye width (0.55 UI) | 0.891 UI | 0.905 UI | 0.901 UI | 0.892 UI | 0.906 UI | 0.901 UI |
| model against lane (20 %) | 4.0 % | 0.5 % | 0.2 % | 2.4 % | 0.4 % | 2.1 % |
| lane energy | 7.38 pJ/bit | 7.59 pJ/bit | 7.09 pJ/bit | 7.27 pJ/bit | 7.79 pJ/bit | 6.91 pJ/bit |
| duty after trim, 45 and 55 % (20 ps) | 5.7, 3.5 ps | 7.5, 8.4 ps | 11.2, 6.3 ps | 10.8, 9.7 ps | 6.2, 4.5 ps | 6.9, 5.0 ps |
| least and greatest MUX swing (0.55 to 0.75 V) | 0.584, 0.609 V | 0.688, 0.734 V | 0.614, 0.655 V | 0.578, 0.619 V | 0.658, 0.691 V | 0.626, 0.656 V |
| de-emphasis at post 15, at code 0 (6 dB, ±0.5 dB) | 8.59, −0.17 dB | 8.89, −0.04 dB | 9.03, −0.11 dB | 8.77, −0.29 dB | 8.64, −0.05 dB | 8.55, −0.13 dB |
| de-emphasis spread over the swing codes (0.5 dB) | 0.03 dB | 0.10 dB | 0.16 dB | 0.03 dB | 0.06 dB | 0.01 dB |
| least main-tap rise a swing code (100 uA) | 218 uA | 212 uA | 192 uA | 186 uA | 238 uA | 218 uA |
| low level, pre 7, post 15, swing 15 (0.60 V) | 0.884 V | 0.996 V | 0.922 V | 0.923 V | 0.960 V | 0.856 V |
| return loss (12 dB) | 22.6 dB | 23.1 dB | 22.7 dB | 23.0 dB | 23.1 dB | 22.3 dB |
| vsrc undershoot after a 1 mA step (10 %) | −3.5 % | −0.4 % | −8.1 % | −15.1 % | no run | −3.7 % |

The lane's eye meets the project's 110 mV row at every crossing, 111.7 mV at least, so the pending item of the energy cut is closed. At slow_hot_fast_rc no code reached the model's 115 mV target, and the pick fell back to swing code 15, whose eye the lane measured at 111.7 mV against the model's 114.4 mV. The model's largest over-read is now 4.0 %, at fast_hot_low_vdd (116.7 mV against the lane's 112.2 mV), over the 3.6 % that the target's margin was sized for, so the lane's eye there has 2.2 mV to spare. The slow crossings pick the highest codes and the fast ones the lowest, and the energy spans 6.91 to 7.79 pJ/bit against 6.59 to 8.57 before. At fast_cold_slow_rc the vsrc step bench failed again: both gmin stepping methods failed at its operating point, source stepping then found it, and the runner counts the message as a failure (failure note 17.13). It is listed in `signoff/pending`.

## 12. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | Findings of the reviews of the plan and the test or run that covers each |
| doc/datasheet.rst | The lane's datasheet: ports, registers, operating conditions, results at every corner, energy, layout, model |
| doc/failures.rst | Design and bench failures met, with cause, fix and the run that showed each |

## 13. Known departures from the plan

The points below depart from the plan's figures. Each was measured on the bench named, on the schematic unless the row says otherwise.

| Point | Plan | Measured |
|---|---|---|
| Short channel | the same packages and about 8 cm of the same stripline, about 4 dB at 1.25 GHz | 3.12 dB with 80 mm, because the stripline loses about 2.5 dB in 80 mm; the length was kept (channel bench) |
| Pre-drivers and the swing code | to be decided by the driver's steering at slow_cold | the pair steers its whole tail at code 15 at slow_cold with fixed pre-drivers, but the de-emphasis then moved 0.54 dB over the swing codes at slow, so the pre-drivers follow half the span (section 4.3, driver bench development runs, driver extracted) |
| The model's over-read against the lane | at most 3.6 %, the margin of the 115 mV target | 4.0 % at fast_hot_low_vdd, where the lane's eye is 112.2 mV against the 110 mV row (make crossed on commit 69c33bc, MUX and driver extracted) |
| DCC range at the fast corner | about ±6 % of duty | 6.14 % after the DAC unit was cut to 0.72 of a diode finger (clock buffer block bench) |
| DCC half step near the trim points at the slow corner | about 5.3 ps of even/odd difference | 5.05 ps (clock buffer block bench) |
| Duty error common to ckp and ckn, which the detector cannot see | not budgeted | up to 13 ps at slow. The driver output follows the differential figure within 2 ps, so it does not reach the output (duty bench) |
| Distortion after the detector's tap at 50 % input | at most 8 ps | 6.9 to 11.9 ps with the 1010 pattern into the bench receiver's 50 ohm on the drawn driver (duty bench, CI of commit 051a116), 6.6 to 12.1 ps on the schematic driver (CI of commit c83ef27), over the plan's figure at typical, slow and slow_cold, against 3.3 to 5.8 ps before the latch current was halved (CI of commit 73ec8ac) and 0.4 to 1.2 ps with the two-core MUX. The likely cause is the latch load resistance, doubled to 2.7 kohm, on the unequal wires of the two half-rate paths (13.6 fF on latch 2's long feed to the selector, 7.0 fF on latch 5), which no separate run has checked (failure note 15.19). The duty rows, at most 20 ps after trim, hold at 5.9 to 10.7 ps on the drawn driver |
| Filter time constant of the detector | at least 150 ns | 192 to 294 ns, so T_SETTLE is 320 clk_word cycles (detector characterisation) |
| Driver settling after en_drv | not budgeted | 16 to 23 ns to 2 % of the final current, set by the mirror diode's 100 µA charging the tail gate (driver enable bench). ready follows en_drv by 16 clk_word cycles. In the lane from reset the vdd_drv current comes within 2 % of its final value 25.0 to 65.3 ns after en_drv (bring-up bench, CI of abcd6a3), most of it, as in the first release's lane, the channel's dielectric branches charging as the outputs' common mode steps down. With the three-tap driver it was 25.0 to 66.2 ns (CI of commit 73ec8ac), with the 5.46 mA driver 34.6 to 37.4 ns (CI of commit c83ef27), and on the drawn driver 32.6 ns at slow and slow_cold, read over 19.2 ns windows (CI of commit 051a116, failure note 16.7). The driver block alone (driver_wake, static data, every corner) settles in 25.7 to 33.2 ns |
| Lane run with the logic in d_cosim | about 300 UI from the operating point | 370 UI (148 ns), because the first PRBS7 word reaches the far end 36 ns into the run: 13.9 ns to the ser_rst release through the reset synchroniser, 2.5 ns to the first ck312 edge and 12.8 ns through the ck312 reset and pattern synchronisers before the first PRBS7 word, then 6.6 ns through serialiser, MUX, pre-driver, driver and channel (lane at typical, schematic MUX) |
| Driver pair overdrive at slow_cold | about 0.2 V | 0.33 V, with the tail keeping 0.27 V (8 mA driver; the 5.46 mA driver keeps the current density of every pair and tail) |
| Pre-driver 10-90 % edges | well under one UI | 0.51 to 0.58 UI |
| Pre-shoot per code, post code 0 | about 0.54 dB a code, 3.9 dB at code 7 | 0.53 to 0.60 dB a code, 3.81 to 3.96 dB at code 7 (driver bench, every corner, CI of commit c83ef27) |
| Driver low level with pre 7 and post 15 on one side at slow_cold | about 0.78 V | 0.832 V static with the 8 mA driver, because the tail currents at slow_cold are about 12 % short of 8 mA (driver bench and an operating point at slow_cold, CI of commit 73ec8ac). With the 5.46 mA driver it is 0.931 V at slow_cold and 0.924 to 1.023 V over the corners (CI of commit c83ef27) |
| vsrc load step when en_pre changes | about 0.7 mA | the pre core draws 3.1 to 3.6 mA from vddc with en_pre high with the first release's latch current (mux bench, every corner, CI of commit 73ec8ac), and 1.69 mA at typical with the latch current halved (mux bench, schematic MUX), so the step is still more than twice the plan's. The vsrc rows hold with all three cores on, and the logic changes en_pre only while en_drv is low (R4-9) |
| Load of the MUX on each clock pin | not budgeted | 86 fC per edge against 21 fC for the two-core MUX (mux_clkload block bench at typical), from three NAND inputs of the former first stage's strength (R4-4). The NANDs are now half that size, and the block bench was not run again |
| Driver wake-up with the pre tap on | not budgeted | at slow_cold the 8 mA driver's current settled in 29.1 ns against 20.1 ns without the pre tap, set by the bias cell's gated mirror (one driver operating-point run, not a bench). The 5.46 mA driver settles in 14.5 ns without the pre tap (driver enable block bench at slow_cold), and was not run with it. The bring-up bench runs the reset code pre 0 |
| A ck312 time-out with ENABLES_ON | en_drv low with timeout set | en_clk, en_drv and en_pre stay high (one Icarus run). The sequencer's CLOCK_WAIT time-out sets timeout and leaves the enables as they are, which is low in every sequence but the first one after a reset with ENABLES_ON, the setting that the lane bench's operating point uses. No logic-bench case covers it |
| CI run time | about 30 minutes, at most 200 CPU minutes | 234.3 CPU minutes and 49.3 minutes for commit bbb91d7 with the swing code, over the budget (pending). Before it, 183.6 CPU minutes and 35.5 minutes on 8 unshared cores for commit 051a116 with the driver drawn and no shared model steps, 27.3 times the typical lane's CPU (section 14). Earlier runs missed the budget: 348.4 CPU minutes for commit c83ef27 on cores shared with other runs, and 402.0 for commit 73ec8ac |

## 14. Run time

CI is budgeted in CPU minutes summed over the whole run, because a later run may get a machine with 2 cores and CI is given 120 minutes. The budget is 200 CPU minutes, which is 100 minutes on 2 cores and about 30 on 8. Every simulating bench prints its own CPU seconds as the figure cpu_s: a command bench from the accounting of itself and the children it waited for, and a deck from the ngspice process's own user and system time, which the deck's last line writes through `benches/ngspice_cpu.sh` (ngspice 45 reports wall time under `rusage`). `.ci/run` runs `make test` through `tools/cpu_run.py`, which prints the CPU and wall minutes of each phase and of the whole process tree, measured by the kernel and not summed by hand.

`.ci/run` gives `tools/cpu_run.py` the budget and the lane's run folder, so its last line also gives the ratio of the whole run's CPU minutes to the typical lane's CPU seconds. That ratio is the yardstick that a slower or shared machine does not move, and `.ci/run` fails plainly when the lane's figure cannot be read. A run on a machine shared with other runs reads 2.3 to 2.6 times high, so every figure below comes from a clean clone with nothing else running.

With the swing code, CI of commit bbb91d7 on a clean clone with nothing else running took 234.3 CPU minutes and 49.3 minutes on 8 cores, 27.8 times its typical lane's 505.1 CPU s, over the 200-minute budget, and the item is in `signoff/pending`. By bench (`tools/cpu_table.py`, CPU seconds over all runs): lane 2,524, mux 2,239, duty 1,823, model under fault_circuit_model 1,546, model 1,370, bring_up 1,097, lane_pre2 538, lane_short 496, detector 406, flow 397, lane3g0 375, driver 361 and 316 under its fault, driver_wake 117. Against the run of commit 051a116 below, every model training gained a second end code of edge responses and DAC steps, every deck holding the bias cell its swing DACs (the clock buffer table 55 against 40 CPU s at slow_cold), the model bench a supply step (about 25 CPU s a corner), and lane_short is new. The phases of the CI run of commit 051a116 on a clean clone (8 cores, empty HOME, nothing else running) are listed below.

| Phase | CPU minutes | Wall minutes |
|---|---:|---:|
| setup, channel, extract, lint | 0.2 | 0.2 |
| unit tests | 1.6 | 1.6 |
| `signoff run signoff/driver.toml` | 0.5 | 0.2 |
| `signoff run signoff/mux.toml` | 3.0 | 0.8 |
| `signoff run signoff/tx.toml` | 178.2 | 32.6 |
| whole run | 183.6 | 35.5 |

The benches of the same run are listed below (`tools/cpu_table.py`), summed over corners and mismatch samples, with the faults' reruns apart.

| Bench | Runs | CPU minutes | Share |
|---|---:|---:|---:|
| mux (three cores, en_pre high and low) | 5 | 38.0 | 21 % |
| lane, each with its own model steps (88 to 103 CPU s of its 400 to 504) | 5 | 36.4 | 20 % |
| duty, with its own training at 45 % and 55 % | 5 | 23.8 | 13 % |
| model under fault_circuit_model | 5 | 16.1 | 9 % |
| model, with the real-load, jitter and noise steps | 5 | 15.8 | 9 % |
| bring_up, slow and slow_cold | 2 | 15.8 | 9 % |
| driver, and driver under fault_circuit_driver | 10 | 7.0 | 4 % |
| lane_pre2 | 1 | 6.7 | 4 % |
| flow | 1 | 5.8 | 3 % |
| detector (20 samples at typical and at slow_cold) | 40 | 5.6 | 3 % |
| lane3g0 | 1 | 5.0 | 3 % |
| mux_alone (`signoff/mux.toml`) | 5 | 2.6 | 1 % |
| driver_wake | 5 | 1.2 | 1 % |
| logic, reset, channel, return_loss, fault_logic | 9 | 0.3 | 0 % |

The whole run took 183.6 CPU minutes and 35.5 minutes on 8 cores, 27.3 times the typical lane's 403.9 CPU s, which meets the 200-minute budget and would take about 92 minutes on 2 cores. The run before it, of commit 5c186b6, took 190.7 CPU minutes with the same benches (25.6 times its typical lane's 447.9 CPU s), so the spread from run to run is about 4 % on the whole and 11 % on one lane. A whole CI run of commit a7ef147, which changed only documents, pictures and a table label, gave every figure of the results table again in 186.8 CPU minutes and 36.7 minutes, 26.6 times its typical lane's 420.6 CPU s. Against the run of commit e91e20b (155.9 CPU minutes, with the shared steps), every bench that needs the model's codes now runs its own steps: the lanes their 88 to 103 CPU s without the real-load, jitter and noise steps, the model bench the whole 169 to 216, and the duty bench two trainings of its own. The bring-up no longer runs at typical, and the driver block bench (driver_wake) and the drawn driver's configuration add 1.7 CPU minutes. The extracted driver (40 devices, 203 capacitors) costs the lanes little beside the MUX's 180 devices. The first release's CI took 346 CPU minutes (commit a8a2b86), the two-tap lane 272.6 to 293.1, the three-tap lane 360.2 and 402.0, and the energy cut 348.4 on shared cores (commit c83ef27). The changes below were made, each measured on the bench named, and the table after them holds what was tried and not kept.

| Change | Measured effect |
|---|---|
| The lane starts at its operating point: tx_logic's ENABLES_ON keeps en_clk and en_drv high through reset, SER_RST_DELAY is 1, the driver's enable and the codes are held at their reset levels for the operating point, and bits are compared from the first PRBS7 bit at the far end (35.8 to 36.0 ns) or from the driver current's settled time if later (0 to 34.6 ns) | 370 UI in place of 732, the lane bench 729 to 915 CPU s a corner with its model steps, against 1,069 to 1,367 s of transient alone (lane, every corner) |
| The lane leaves out the model's real-load run, which gives only the model's energy and the table's load error | about 80 s a corner (model steps 182.5 s at typical in the lane) |
| The DCC table times each setting in two periods in place of three, the edge responses run with a 10 ps step, the detector's clock decks with a 20 ps step and its comparator trials by alter in place of reset (failure note 11.5) | model steps 320 to 330 down to 244 to 263 CPU s a corner, figures within 0.2 mV and 0.05 ps (model bench at typical and slow_cold) |
| The duty bench's three transistor runs are one run, in which the input duty and the setting change at period boundaries (failure note 11.6) | 769 down to 592 to 620 CPU s a corner, figures within 0.21 ps (duty bench at typical and slow_cold) |
| The driver bench steps at most 10 ps in place of 2 ps, with its first edge one UI in | 251 down to 51 to 54 CPU s a corner, figures within 0.001 dB, and the same again under fault_circuit_driver |
| The detector bisects swap state B around minus swap state A's trip, with no end trials, and ends each trial 3.9 ns after the third strobe | 19 trials a sample in place of 30, 708 to 787 down to 448 to 452 CPU s for 20 samples, raw offsets equal and residuals within 0.004 mV |
| The mux bench starts from resolved latches after a 48 ns preamble, with KLU (failure notes 10.6, 10.7) | 324 up to 432 to 451 CPU s a corner, the price of figures that no longer depend on the starting state |
| The bring-up bench is added at typical, slow and slow_cold | 790 to 848 CPU s a corner |
| The three-tap FFE: a third MUX core and its clock buffer, six serialiser streams (716 transistors against 616), a third pre-driver and the pre DAC in every lane-sized run | lane 713 to 771 CPU s a corner where it took the model bench's steps and 1,143 to 1,302 where it ran them, the serialiser's block bench 16 % slower (CI of commit 73ec8ac and the serialiser's check at typical) |
| The mux bench runs three cores, then a shorter second analysis with en_pre low | 432 to 451 up to 858 to 922 CPU s a corner (CI of commit 22e95ff, the same bench as in 73ec8ac) |
| The driver bench adds a pre sweep (codes 1 to 7) and three operating points | 51 to 54 up to 71 to 82 CPU s a corner (CI of commit 22e95ff, the same bench as in 73ec8ac) |
| The model steps add the pre tap's edge runs, four upper-code edge runs and one DC sweep of both DACs | about 60 CPU s a corner at typical and 27 at slow (model bench runs at those corners, each added run timed) |
| The lane benches and the model bench of a corner shared one run of the model steps (failure notes 14.7 and 14.11), until the third release took the sharing out | the steps ran once a corner in place of twice or three times. Without it every bench runs its own, and the lanes leave out the real-load, jitter, noise and SV data path steps: 88 to 103 CPU s a corner in a lane against 169 to 216 in the model bench (CI of commit 051a116) |
| The lane at pre 2 or more (lane_pre2) is added at typical | 592 CPU s with the steps taken from the typical lane (CI of commit 22e95ff) |
| The duty bench takes its 45 % training from the model steps that the lanes and the model bench of the corner share, and trains only at 55 % on its own | 116 to 139 CPU s a corner less, every duty figure equal to every printed digit (duty bench at typical and slow_cold) |
| The bring-up from reset runs at slow and slow_cold only, and the driver's wake-up at every corner on a driver block bench (driver_wake) | bring_up 474.8 CPU s a corner at two corners in place of three, driver_wake 14 CPU s a corner (CI of commit 051a116) |
| The model steps measure the clock path's random jitter stage by stage and the far-end noise at the picked codes, for the BER estimate | 111 to 146 CPU s a corner for the jitter and about 9 s for the noise (model steps of the CI run of commit c83ef27), once a corner and again under fault_circuit_model |
| Not kept: the mux bench with one preamble, en_pre falling inside the run and the en_pre-low windows opened 23.8 ns after the step | 852 down to 655 CPU s at typical with every figure within 3 µV, but at slow vsrc was still 10 mV low at the first measured bit and the greatest swing moved by 6.8 mV (failure note 15.4) |

The lane's cost per UI was studied on a 300 UI cut of the fast lane deck (extracted MUX, codes 9 and 57): 1.66 CPU s a UI, 8,558 accepted and 600 rejected time points, 37,036 Newton iterations of 13.4 ms on 4,546 equations, 86 % of it device evaluation and about 59 % of it the serialiser's 616 transistors (a trial with the serialiser doubled). The attempts below changed the deck alone, and none was kept for CPU, because each moved the far-end voltage at the UI centres by more than 0.5 mV or saved nothing. Note that the 20 ps step is itself within 1.7 mV of a 10 ps run.

| Attempt | CPU a UI | Far end at the UI centres | Kept |
|---|---:|---|---|
| baseline, trapezoidal, 20 ps cap, KLU | 1.66 s | | |
| Gear integration | 1.97 s | 0.82 mV off | no |
| 40 ps cap with a 40 ps d_cosim delay, which avoids Icarus' time reversal | 1.35 s | 2.4 mV off (bench-word deck) | no |
| no step cap | 2.01 s (bench-word deck) | 4.6 mV off | no |
| `.option bypass=1` (ngspice's OSDI devices have no bypass) | 1.80 s | 0.005 mV | no |
| `interp` output | same solve | MUX output 6.9 mV off | no |
| bench clock as a B source without breakpoints | 1.86 s (bench-word deck, 1.98 s base) | 1.48 mV off | no |
| channel replaced by two resistors (diagnostic) | time points 8,524 against 8,558 | | the channel costs about 1 % |
| `save` of the written vectors and `.option noinit` | within the run-to-run spread | identical | yes, for memory (394 to 100 MB) |

The rest goes mostly to four places: the serialiser's share of every lane-sized run (lane, lane_pre2, bring-up, duty and lane3g0), the mux bench with three cores and two analyses (38 CPU minutes), the model bench and its rerun under fault_circuit_model (32), and the bring-up's 580 UI from reset at two corners (16). The budget holds with about 16 CPU minutes to spare, which the swing codes and the drawn clock path of the third release's plan must fit in.
