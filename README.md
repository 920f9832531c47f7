# hostside-cml-tx

hostside-cml-tx is a 2.5 Gb/s NRZ current-mode transmitter lane for the host-side ports of a network switch chip, driving a retimer on the same board. It is built in IHP SG13G2 from the 1.2 V thin-oxide devices alone and is designed for low energy per bit. The lane is half rate. A static-CMOS 8:2 serialiser feeds two source-clocked five-latch 2:1 MUX cores (main and post tap), each followed by a tapered CML pre-driver, and a two-tap CML driver with 50 ohm rppd back-terminations drives the pads. A 1.25 GHz CML clock from the bench is buffered, duty-corrected and converted to CMOS in the lane.

## 1. Block diagram

```
 word8[7:0] from logic       ck312 (312.5 MHz) to logic
 (bench words today)  |           ^
                      v           |
               +------------------------+  mf ms pf ps   +-----------+  main  +-----------+
 ck_in 1.25 GHz| serialiser 8:2, /2 /4, |--------------->| mux:      |------->| predriver |--+
 50 ohm, 45 %  | post-tap mapping       |  1.25 Gb/s     | two source|  CML   | main      |  |  +--------+ pads    channel     bench
   |           +------------------------+  CMOS          | -clocked  |------->| predriver |--+->| driver |--o=================o--> receiver
   v                ^ ckp ckn                            | 5-latch   |  post  | post      |     | 2 taps |  200 fF  9.25 dB     50 ohm, 200 fF
 +---------+        |                                    | cores     |        +-----------+     +--------+
 | clkbuf  |--------+----------------------------------->|           |              ^               ^ post[3:0]
 | DCC 5 b |  ckp ckn (CMOS)                             +-----------+              |               |
 +---------+                                                  ^ vsrc           ib_pre_*        ib_drv_*
      ^ ib_clk                                                |                     |               |
      +------------------------------- bias (iref 100 uA, mirrors, MUX replica rail) ---------------+
```

## 2. Results

The table below holds the figures of the lane and its benches, printed by `tools/results_table.py` from the run. Each row names its bench in parentheses. Every figure is from `signoff run signoff/tx.toml` on the schematic netlists with estimated wire loads and junction areas (nothing is drawn yet), except the channel loss, which comes from the channel model alone. The lane's figures come from 288 to 289 compared PRBS7 bits (two periods and more, every pattern on both half-rate paths) at the far-end pad, which proves no error rate. ngspice's devices are silent in transient, so no noise is included.

| Row | Limit | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors at the far-end pad, 2.5 Gb/s (lane) | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared (lane) | at least 254 | 289 | 288 | 289 | 289 | 289 |
| Far-end eye height at post code 10 (lane) | at least 80 mV | 164.7 mV | 146.1 mV | 156.6 mV | 176.9 mV | 167.8 mV |
| Far-end eye width at post code 10 (lane) | at least 0.55 UI | 0.778 UI | 0.756 UI | 0.774 UI | 0.795 UI | 0.791 UI |
| Slice energy, clock buffer and far-end termination included (lane) | at most 24 pJ/bit at typical | 14.97 pJ/bit | 12.89 pJ/bit | 12.99 pJ/bit | 16.96 pJ/bit | 17.13 pJ/bit |
| De-emphasis at code 15 (driver) | at least 6 dB | 8.78 dB | 8.69 dB | 9.08 dB | 8.70 dB | 8.52 dB |
| De-emphasis at code 0 (driver) | within 0.5 dB | -0.10 dB | -0.25 dB | -0.11 dB | -0.07 dB | -0.19 dB |
| Largest de-emphasis step (driver) | at most 1 dB | 0.66 dB | 0.64 dB | 0.69 dB | 0.65 dB | 0.62 dB |
| Least de-emphasis step (driver) | at least 0 dB | 0.57 dB | 0.57 dB | 0.58 dB | 0.56 dB | 0.56 dB |
| Differential return loss to 1.25 GHz (return_loss) | at least 12 dB | 24.0 dB | 22.0 dB | 22.5 dB | 21.6 dB | 21.4 dB |
| Least MUX swing per side (mux) | at least 0.55 V | 0.663 V | 0.597 V | 0.620 V | 0.649 V | 0.663 V |
| Greatest MUX swing per side (mux) | at most 0.75 V | 0.693 V | 0.656 V | 0.669 V | 0.665 V | 0.685 V |
| MUX held level after five equal bits (mux) | at least 0.55 V | 0.672 V | 0.615 V | 0.633 V | 0.653 V | 0.668 V |
| MUX errors (mux) | 0 | 0 | 0 | 0 | 0 | 0 |
| Post-core offset (mux) | exactly 1 bit | 1 | 1 | 1 | 1 | 1 |
| Channel loss at 1.25 GHz (channel, model) | 9 to 9.5 dB | 9.25 dB | | | | |

The input clock has 45 % duty and the DCC sits at mid-scale (code 16), because the duty loop is not built yet. Rows of the specification not listed here (duty trim, detector offset, the model, the logic and its flow) are not built yet and stand in `signoff/pending`. The stretch energy of 14 pJ/bit is missed by 0.97 pJ/bit at typical. The whole sign-off run took 14 minutes on 8 cores (89 minutes of CPU), most of it the five lane runs of about 12 minutes each.

The energy of the lane at typical, from the same sign-off run on the schematic, is broken down by supply domain below, beside the plan's budget of 12.9 pJ/bit. The far-end termination carries part of the driver's tail current, so it is counted with the slice. The clock input's 50 ohm terminations sit on the clock buffer's supply and carry the bench clock's current.

| Domain | Lane, typical | Plan |
|---|---|---|
| driver and pads (vdd_drv) | 2.56 pJ/bit | 5.0 pJ/bit with the far end |
| far-end termination (bench receiver, share of the driver's tails) | 2.42 pJ/bit | (in the driver line) |
| pre-drivers (vdd_pre) | 1.60 pJ/bit | 1.7 pJ/bit |
| MUX cores and their 24 clock drivers (vdd_mux) | 3.32 pJ/bit | 2.9 pJ/bit, drivers in the clock line |
| clock buffer, DCC, CML-to-CMOS and 50 ohm input terminations (vdd_clk) | 4.39 pJ/bit | 2.4 pJ/bit, with the MUX clock drivers |
| serialiser and dividers (vdd_ser) | 0.23 pJ/bit | 0.5 pJ/bit |
| bias, replica and mirror outputs (vdd_bias) | 0.43 pJ/bit | 0.4 pJ/bit |
| slice | 14.97 pJ/bit | 12.9 pJ/bit |

The clock line holds about 3.8 pJ/bit that the bench clock's 0.8 V swing drives through the 50 ohm input terminations from vdd_clk (estimated from the source's swing and impedance). The clock buffer itself draws about 1.5 mA.

The far-end eye at typical below is from the same sign-off run (schematic, 289 bits, drawn by `tools/plot_eye.py`).

![far-end eye at typical](doc/img/lane_eye_typical.png)

## 3. Getting started

The project needs ngspice 45, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off tool of this team. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`).

On a fresh machine each of the two commands below installs the Python packages first. The first runs the lane at typical (about 10 minutes of one core) and prints its figures. The second runs the unit tests and then `signoff run` on every configuration in `signoff/` (about 20 minutes on 8 cores).

```
make lane CORNER=typical
make test
```

Other targets are `make sim-BENCH CORNER=...` for one bench at one corner (benches: lane, driver, return_loss, mux, channel), `make lane-behavioural` for the lane with behavioural blocks, and `make plots` for the far-end eye picture of the last lane run.

## 4. Cells

Each cell is a hand-written SPICE subcircuit in `circuits/`. `tx_lane.sp` only wires them together and gives each block its own supply pin, so a bench can read the energy by block.

| Cell | Function | Signal ports |
|---|---|---|
| serialiser | static-CMOS 8:2 serialiser, /2 and /4 dividers, post-tap mapping | ckp ckn rst w0..w7 ck312 mf mfb ms msb pf pfb ps psb |
| clkbuf | 50 ohm terminated CML input, CML buffer with a 5-bit current-injection DCC and a half-step cell, CML-to-CMOS | ckin_p ckin_n ib en_clk dcc0..dcc4 dcc_half ckp ckn |
| mux | both source-clocked five-latch 2:1 MUX cores with their 24 clock drivers | ckp ckn vsrc mf mfb ms msb pf pfb ps psb main_p main_n post_p post_n |
| predriver | three-stage tapered CML chain, fan-out 1.5 | in_p in_n ib en_drv out_p out_n |
| driver | main pair, cross-connected post pair with a 4-bit DAC (LSB Imain/32), rppd 50 ohm terminations | main_p main_n post_p post_n ib_main ib_post en_drv post0..post3 outp outn |
| pad | kit ESD diodes and the estimated pad metal, 200 fF per side | pad_p pad_n |
| bias | iref mirrors (100 uA to each block) and the MUX replica rail vsrc | iref ib_clk ib_pre_m ib_pre_p ib_drv_m ib_drv_p vsrc |

The duty detector (dutydet), the SystemVerilog logic, the real-number model and the MUX layout are not built yet. They are listed in `signoff/pending`.

## 5. Source-clocked MUX

Each MUX latch is the source-clocked latch of the transformer-coupled five-latch MUX (G. Rubiya and S. Vyshnavi, "Transformer-Coupled (TC) Technique for the 2:1 Mux and the 1:2 Demux To serialize-and-Deserialize (Serdes) High-Speed Data Sequence", IJIRSET vol. 6 no. 9, 2017, sections III and IV). The sense pair and the hold pair have separate source nodes and there is no clock pair and no tail. The departures from that reference are listed below.

| Departure | Reason |
|---|---|
| Each balun secondary is replaced by a CMOS clock driver that sinks the source node through an rppd degeneration resistor | The kit has no transformer. |
| The drivers' low rail vsrc comes from a quarter-scale replica latch half in the bias cell, regulated by an error amplifier | Without a tail the latch current follows supply and threshold. The replica holds the swing to 0.6 to 0.7 V per side at every corner. |
| The drivers' pull-up is a 5 uA PMOS | A strong pull-up lifts the idle source node above cut-off, and the off pair then conducts backwards and clamps the held level at fast_hot. |
| Channels of 0.13 um in the pairs, longer in mirrors | The kit has no low-threshold device. |

## 6. Channel

The channel is the project's own model (`channel/`), two uncoupled 50 ohm lines of an 8 mm switch package trace, 250 mm of stripline and a 5 mm retimer package trace. Each line is an RLGC ladder with series R-L skin branches and shunt R-C dielectric branches, fitted with the delay taken out and followed by an ideal T line. The generator `channel/make_channel.py` writes `channel/channel.sp`. The specification's 9 to 9.5 dB at 1.25 GHz over this length needs about three to four times the loss of ordinary FR4, so the stripline's loss tangent is 0.079 and half of the loss at 1.25 GHz is skin loss. No standard's channel or compliance is claimed.

![channel loss](doc/img/channel_loss.png)

## 7. Sign-off

`signoff/tx.toml` is the one configuration (kind models). It includes `signoff/tx.limits.toml`, an equal copy of the locked limits, and adds rows of the project's own on the MUX swing, held level, errors and post-tap offset, and a row asking for 254 compared bits in the lane so that every PRBS7 pattern meets both half-rate paths. CI (`.ci/run`) installs what it uses and runs `make test`. Every row or part not met yet is in `signoff/pending` with its reason.

## 8. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | Findings of the review of the plan and the test or run that covers each |
| doc/failures.rst | Design and bench failures met, with cause, fix and the run that showed each |

## 9. Known departures from the plan

The points below were measured on the block benches (schematic, `benches/blocks/`) and stand open for the duty loop and later work.

| Point | Plan | Measured |
|---|---|---|
| DCC step at the slow corner | 10.4 ps of even/odd difference | about 14 ps, which leaves about 1.8 ps of the duty budget's margin with dcc_half |
| DCC range at the fast corner | at least 8 % of duty | 8.15 % |
| Duty error common to ckp and ckn, which the detector cannot see | not budgeted | up to 8 ps at fast and fast_hot |
| Driver pair overdrive at slow_cold | about 0.2 V | 0.33 V, with the tail keeping 0.27 V |
| Pre-driver 10-90 % edges | well under one UI | 0.51 to 0.58 UI |
