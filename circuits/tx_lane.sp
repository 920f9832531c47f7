* ----------------------------------------------------------------------------
* tx_lane.sp    transmitter lane top, cells wired together
* ----------------------------------------------------------------------------

.subckt tx_lane ckin_p ckin_n iref rst w0 w1 w2 w3 w4 w5 w6 w7 ck312
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half en_clk en_drv en_pre post0 post1 post2 post3 pre0 pre1 pre2
+ swing0 swing1 swing2 swing3 det_clk det_swap det_out outp outn vdd_bias vdd_clk vdd_ser vdd_mux vdd_pre vdd_drv vss

* Each block has its own supply pin, so a bench can read the energy by block.
* The ib mirror outputs of bias stay on vdd_bias.

* bias
xbias iref en_pre swing0 swing1 swing2 swing3 ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd_bias vss bias

* clock
xclk ckin_p ckin_n ib_clk en_clk dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half ckp ckn vdd_clk vss clkbuf

* duty detector, on the bias supply
xdet ckp ckn det_clk det_swap det_out vdd_bias vss dutydet

* serialiser
xser ckp ckn rst w0 w1 w2 w3 w4 w5 w6 w7 ck312 mf mfb ms msb pf pfb ps psb cf cfb cs csb vdd_ser vss serialiser

* mux cores, the pre-cursor core on the MUX supply
xmux ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb main_p main_n post_p post_n pre_p pre_n
+ vdd_mux vdd_mux vss mux

* pre-drivers
xprem main_p main_n ib_pre_m en_drv dmain_p dmain_n vdd_pre vss predriver
xprep post_p post_n ib_pre_p en_drv dpost_p dpost_n vdd_pre vss predriver
xprec pre_p pre_n ib_pre_c en_pre dpre_p dpre_n vdd_pre vss predriver

* driver and pads
xdrv dmain_p dmain_n dpost_p dpost_n dpre_p dpre_n ib_drv_m ib_drv_p ib_drv_c en_drv en_pre
+ post0 post1 post2 post3 pre0 pre1 pre2
+ outp outn vdd_drv vss driver
xpad outp outn vdd_drv vss pad

.ends tx_lane
