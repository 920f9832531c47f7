driver wake-up: bias cell, pre-drivers, driver and pads from en_drv, pre 0 and pre 7
* ----------------------------------------------------------------------------
* driver_wake.sp    driver wake-up from en_drv against the ready wait
* ----------------------------------------------------------------------------
.include circuits/predriver.sp
.include circuits/driver.sp
.include circuits/pad.sp
.include circuits/bias.sp

.param t_en=5n edge=50p pre_on=0

* ---- supplies ----
* The lane's supply pins, with the far end apart so that the driver's
* current is the sum of its own supply and the terminations'.
Vbias  vdd_bias 0 {vdd}
Vpre   vdd_pre  0 {vdd}
Vdrv   vdd_drv  0 {vdd}
Vfar   vdd_far  0 {vdd}

* ---- bias cell, 100 uA reference, swing code 0 ----
* The swing DACs charge the driver's tail gates, whose size does not follow
* the code, so the least code wakes slowest (31 against 20 ns at pre 0, slow).
Iref   vdd_bias iref 100u
Xbias  iref en_pre 0 0 0 0 ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd_bias 0 bias
* clock buffer mirror ends in 6 kohm, near a load diode's 0.6 V
Rclk   ib_clk 0 6k

* ---- enables ----
* en_drv and en_pre leave the sequencer on the same clk_word edge, each
* through 200 ohm with a 50 ps edge as the lane's logic pins. en_pre rises
* only with the pre tap on.
Vend   end_src 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
Rend   end_src en_drv 200
Venp   enp_src 0 pwl(0 0 {t_en} 0 {t_en+edge} {pre_on*vdd})
Renp   enp_src en_pre 200

* ---- codes ----
* post 10, the logic's reset code, and pre 7 or 0
Vc0    c0 0 0
Vc1    c1 0 {vdd}
Vc2    c2 0 0
Vc3    c3 0 {vdd}
Vk0    k0 0 {pre_on*vdd}
Vk1    k1 0 {pre_on*vdd}
Vk2    k2 0 {pre_on*vdd}

* ---- MUX-level data ----
* An isolated one (010) held still, high at vdd and low 0.65 V below,
* through the MUX load's 600 ohm. It steers all three taps into outn, so
* the tails' currents show without data ripple.
.param swing=0.65
Vmp    src_mp 0 {vdd}
Vmn    src_mn 0 {vdd-swing}
Vpp    src_pp 0 {vdd-swing}
Vpn    src_pn 0 {vdd}
Vcp    src_cp 0 {vdd-swing}
Vcn    src_cn 0 {vdd}
Rmp    src_mp in_mp 600
Rmn    src_mn in_mn 600
Rpp    src_pp in_pp 600
Rpn    src_pn in_pn 600
Rcp    src_cp in_cp 600
Rcn    src_cn in_cn 600

* ---- transmitter ----
Xprem  in_mp in_mn ib_pre_m en_drv mp mn vdd_pre 0 predriver
Xprep  in_pp in_pn ib_pre_p en_drv pp pn vdd_pre 0 predriver
Xprec  in_cp in_cn ib_pre_c en_pre cp cn vdd_pre 0 predriver
Xdrv   mp mn pp pn cp cn ib_drv_m ib_drv_p ib_drv_c en_drv en_pre c0 c1 c2 c3 k0 k1 k2
+      outp outn vdd_drv 0 driver
Xpad   outp outn vdd_drv 0 pad

* ---- far end ----
Rfp    outp vdd_far 50
Rfn    outn vdd_far 50

.control
set num_threads=1

* The operating point is the disabled state, because en_drv starts low.
tran 20p 1u 0 200p
wrdata wake_pre0.txt v(en_drv) v(vdd_drv) i(vdrv) i(vfar) i(vpre)

alterparam pre_on=1
reset
tran 20p 1u 0 200p
wrdata wake_pre7.txt v(en_drv) v(vdd_drv) i(vdrv) i(vfar) i(vpre)

* ---- CPU time of this run, for the post script ----
shell $ROOT/benches/ngspice_cpu.sh
.endc
.end
