return loss bench: driver and pads, ac from 10 MHz to 5 GHz at both end swing codes
* ----------------------------------------------------------------------------
* return_loss.sp    differential return loss of driver and pads
* ----------------------------------------------------------------------------
.include circuits/driver.sp
.include circuits/pad.sp
.include circuits/bias.sp

* ---- supply and bias ----
Vsup   vdd 0 {vdd}
Iref   vdd iref 100u
Xbias  iref 0 w0 w1 w2 w3 ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd 0 bias
* unused outputs end in 6 kohm, near a load diode's 0.6 V
Rclk   ib_clk 0 6k
Rprem  ib_pre_m 0 6k
Rprep  ib_pre_p 0 6k
Rprec  ib_pre_c 0 6k
Ven    en 0 {vdd}

* ---- swing code, both ends ----
* The pair's drain conductance shunts the termination and grows with the
* tail, while the code barely moves the capacitance, so the two end codes
* bound the return loss. They differ by at most 0.7 dB.
Vw0    w0 0 0
Vw1    w1 0 0
Vw2    w2 0 0
Vw3    w3 0 0

* ---- post code 10 ----
Vc0    c0 0 0
Vc1    c1 0 {vdd}
Vc2    c2 0 0
Vc3    c3 0 {vdd}

* ---- static pre-driver levels ----
* A long run of ones: the main pair steers into outn and the inverted post
* pair into outp, at the pre-driver's 0.5 V swing.
.param swing=0.5
Vmp    mp 0 {vdd}
Vmn    mn 0 {vdd-swing}
Vpp    pp 0 {vdd}
Vpn    pn 0 {vdd-swing}

* ---- driver and pads ----
* The pre tap is off (en_pre low, code 0), and the disabled pre-driver's
* loads hold both pre gates at vdd.
Xdrv   mp mn pp pn vdd vdd ib_drv_m ib_drv_p ib_drv_c en 0 c0 c1 c2 c3 0 0 0
+      outp outn vdd 0 driver
Xpad   outp outn vdd 0 pad

* ---- differential test current ----
* 1 A into outp and out of outn, so v(outp) - v(outn) reads the impedance.
Iport  outn outp dc 0 ac 1

.control
set num_threads=1
let vhigh = @vsup[dc]
set ext = .txt

* 10 MHz steps put a point exactly on 1.25 GHz, the band edge
foreach code 00 15
  ac lin 500 10meg 5g
  let zdiff = v(outp) - v(outn)
  wrdata rl_zdiff_swing$code$ext zdiff
  destroy all
  alter vw0 dc = $&vhigh
  alter vw1 dc = $&vhigh
  alter vw2 dc = $&vhigh
  alter vw3 dc = $&vhigh
end

* ---- CPU time of this run, for the post script ----
shell $ROOT/benches/ngspice_cpu.sh
.endc
.end
