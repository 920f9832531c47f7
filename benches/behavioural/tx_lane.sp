* ----------------------------------------------------------------------------
* tx_lane.sp    behavioural lane top for bench bring-up
* ----------------------------------------------------------------------------
* Same ports as circuits/tx_lane.sp. An ideal comparator, a Verilog serialiser
* and a current-switch driver stand in for every cell, so the lane bench can be
* brought up before the transistor cells. Only `make lane-behavioural` uses it.

.subckt tx_lane ckin_p ckin_n iref rst w0 w1 w2 w3 w4 w5 w6 w7 ck312
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half en_clk en_drv en_pre post0 post1 post2 post3 pre0 pre1 pre2
+ swing0 swing1 swing2 swing3 det_clk det_swap det_out outp outn vdd vdd_clk vdd_ser vdd_mux vdd_pre vdd_drv vss

* input terminations and comparator
Rtp ckin_p ct 50
Rtn ckin_n ct 50
Cct ct vss 9.6p
Bck ckd vss V = v(ckin_p) - v(ckin_n)
ack [ckd] [ckd_d] ck_adc
.model ck_adc adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
ain [rst w7 w6 w5 w4 w3 w2 w1 w0] [rst_d wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0] in_adc
.model in_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Rref iref vss 5k

* duty detector stand-in, a passive load that always decides 0
Rdclk det_clk vss 100k
Rdswp det_swap vss 100k
Rdout det_out vss 10k

* serialiser
aser [ckd_d rst_d wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0] [ck312_d serial_d] null serial_model
.model serial_model d_cosim simulation="ivlng" sim_args=["lane_serial"] delay=20p
aout [ck312_d serial_d] [ck312 serial] out_dac
.model out_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=40p t_fall=40p)

* current-switch driver, 8 mA, with terminations and pads
Bdp outp vss I = 8m * (1 - v(serial) / 1.2)
Bdn outn vss I = 8m * v(serial) / 1.2
Rbp outp vdd 50
Rbn outn vdd 50
Cpp outp vss 200f
Cpn outn vss 200f
.ends tx_lane
