driver enable: disabled currents and supply settling after en_drv
* ----------------------------------------------------------------------------
* driver_enable.sp    driver and pre-driver disabled state and wake-up
* ----------------------------------------------------------------------------
.include circuits/predriver.sp
* The schematic driver, not the extracted one, because the deck probes
* devices and nets inside it.
.include circuits/driver.sp
.include circuits/pad.sp
.include circuits/bias.sp

.param t_en=5n  edge=50p

* ---- supplies and bias -----------------------------------------------------
Vbias  vdd_bias 0 {vdd}
Vpre   vdd_pre  0 {vdd}
Vdrv   vdd_drv  0 {vdd}
Vfar   vdd_far  0 {vdd}
Iref   vdd_bias iref 100u
Xbias  iref 0 vdd_bias vdd_bias 0 vdd_bias ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd_bias 0 bias
Rclk   ib_clk 0 6k

* ---- controls --------------------------------------------------------------
* en_drv comes from a logic output, 200 ohm with a 50 ps edge as in the lane.
Ven    en_src 0 PWL(0 0 {t_en} 0 {t_en+edge} {vdd})
Rend   en_src en 200
Vc     code 0 {vdd}

* ---- static data -----------------------------------------------------------
Vmp    in_mp 0 {vdd}
Vmn    in_mn 0 {vdd-0.65}
Vpp    in_pp 0 {vdd-0.65}
Vpn    in_pn 0 {vdd}

* ---- cells and far end -----------------------------------------------------
Xprem  in_mp in_mn ib_pre_m en mp mn vdd_pre 0 predriver
Xprep  in_pp in_pn ib_pre_p en pp pn vdd_pre 0 predriver
* pre tap off, its gates at the disabled pre-driver's supply
Xdrv   mp mn pp pn vdd_pre vdd_pre ib_drv_m ib_drv_p ib_drv_c en 0 code code code code 0 0 0
+      outp outn vdd_drv 0 driver
Xpad   outp outn vdd_far 0 pad
Rfp    outp vdd_far 50
Rfn    outn vdd_far 50

* ---- run -------------------------------------------------------------------
* The operating point is the disabled state, since en_drv starts low. The
* far-end terminations carry part of the tails, so they count with the
* driver. The final current is the mean over the last 40 ns, and the settle
* time runs from en_drv at vdd/2 to the last 2 % crossing. The charge drawn
* through Rend gives the load that the cells put on en_drv.
.control
op
let pre_ua = -i(vpre) * 1e6
let drv_ua = -(i(vdrv) + i(vfar)) * 1e6
let out_diff_mv = (v(outp) - v(outn)) * 1e3
echo disabled
print v(mp) v(mn) v(pp) v(pn) out_diff_mv pre_ua drv_ua

tran 20p 1u 0 200p
let pre_ua = -i(vpre) * 1e6
let drv_ua = -(i(vdrv) + i(vfar)) * 1e6

meas tran pre_final avg pre_ua from=960n to=1u
meas tran drv_final avg drv_ua from=960n to=1u
let pre_error = abs(pre_ua / pre_final - 1)
let drv_error = abs(drv_ua / drv_final - 1)

let en_level = v(en) / v(vdd_drv)
meas tran t_en_mid when en_level=0.5 rise=1
meas tran en_rise_ps trig en_level val=0.1 rise=1 targ en_level val=0.9 rise=1
meas tran en_charge integ i(ven) from=4n to=10n
let en_load_ff = -en_charge / v(vdd_drv)[0] * 1e15
let en_rise_ps = en_rise_ps * 1e12

meas tran t_pre when pre_error=0.02 cross=last
meas tran t_drv when drv_error=0.02 cross=last
let pre_settle_ns = (t_pre - t_en_mid) * 1e9
let drv_settle_ns = (t_drv - t_en_mid) * 1e9

echo enabled
print pre_final drv_final pre_settle_ns drv_settle_ns en_load_ff en_rise_ps
wrdata wave_enable.txt pre_ua drv_ua v(en) v(xdrv.nbm) v(xdrv.nbp) v(xprem.nbias) v(ib_drv_m) v(ib_drv_p)
.endc
.end
