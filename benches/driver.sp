driver bench: pre-drivers, driver and pads into 50 ohm, every swing, post and pre code
* ----------------------------------------------------------------------------
* driver.sp    pre-drivers, driver and pads over every tap and swing code
* ----------------------------------------------------------------------------
.include circuits/predriver.sp
.include circuits/driver.sp
.include circuits/pad.sp
.include circuits/bias.sp

* ---- supplies ----
* The pre-drivers, the driver and the far end have their own sources so that
* each block's current can be read apart. The pre-cursor pre-driver has one
* of its own as well.
Vsup   vdd      0 {vdd}
Vpre   vdd_pre  0 {vdd}
Vprc   vdd_prc  0 {vdd}
Vdrv   vdd_drv  0 {vdd}
Vfar   vdd_far  0 {vdd}
Vbias  vdd_bias 0 {vdd}

* ---- bias cell, 100 uA reference ----
Iref   vdd_bias iref 100u
Xbias  iref en_pre w0 w1 w2 w3 ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd_bias 0 bias
* unused outputs end in 6 kohm, near a load diode's 0.6 V
Rclk   ib_clk 0 6k
Vmpc   ib_pre_c ib_prc 0
Vmdc   ib_drv_c ib_drc 0
Ven    en     0 {vdd}
Venp   en_pre 0 0

* ---- swing code ----
* One voltage carries the code and the bits are decoded from it, so a dc
* sweep steps every code. Code 11 is the logic's reset value.
Vsw    swing_code 0 11
Bsw0   w0 0 V=vdd*(floor((v(swing_code)+0.5)/1)-2*floor((v(swing_code)+0.5)/2))
Bsw1   w1 0 V=vdd*(floor((v(swing_code)+0.5)/2)-2*floor((v(swing_code)+0.5)/4))
Bsw2   w2 0 V=vdd*(floor((v(swing_code)+0.5)/4)-2*floor((v(swing_code)+0.5)/8))
Bsw3   w3 0 V=vdd*(floor((v(swing_code)+0.5)/8)-2*floor((v(swing_code)+0.5)/16))

* ---- post code ----
Vc0    c0 0 0
Vc1    c1 0 0
Vc2    c2 0 0
Vc3    c3 0 0

* ---- pre code ----
Vk0    k0 0 0
Vk1    k1 0 0
Vk2    k2 0 0

* ---- MUX-level data ----
* Pattern 0000011111 at 2.5 Gb/s, high at vdd and low 0.65 V below, with
* 100 ps ramps (60 ps 20-80 %) through the MUX load's 600 ohm. The post
* stream is the main stream one UI later and the pre stream one UI earlier.
* The transient starts from the settled run of zeros, so the first rising
* edge comes one UI in (lead), and the pre stream is already high there.
* The dc values hold an isolated one (010), which steers all three taps
* into outn, for the operating points.
.param swing=0.65 ui=400p ramp=100p lead=400p
Vmp    src_mp 0 dc {vdd}       pulse({vdd-swing} {vdd} {lead-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Vmn    src_mn 0 dc {vdd-swing} pulse({vdd} {vdd-swing} {lead-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Vpp    src_pp 0 dc {vdd-swing} pulse({vdd-swing} {vdd} {lead+ui-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Vpn    src_pn 0 dc {vdd}       pulse({vdd} {vdd-swing} {lead+ui-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Vcp    src_cp 0 dc {vdd-swing} pulse({vdd} {vdd-swing} {lead+4*ui-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Vcn    src_cn 0 dc {vdd}       pulse({vdd-swing} {vdd} {lead+4*ui-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Rmp    src_mp in_mp 600
Rmn    src_mn in_mn 600
Rpp    src_pp in_pp 600
Rpn    src_pn in_pn 600
Rcp    src_cp in_cp 600
Rcn    src_cn in_cn 600

* ---- transmitter ----
Xprem  in_mp in_mn ib_pre_m en mp mn vdd_pre 0 predriver
Xprep  in_pp in_pn ib_pre_p en pp pn vdd_pre 0 predriver
Xprec  in_cp in_cn ib_prc en_pre cp cn vdd_prc 0 predriver
Xdrv   mp mn pp pn cp cn ib_drv_m ib_drv_p ib_drc en en_pre c0 c1 c2 c3 k0 k1 k2
+      outp outn vdd_drv 0 driver
Xpad   outp outn vdd 0 pad

* ---- far end ----
Rfp    outp vdd_far 50
Rfn    outn vdd_far 50

* KLU factors this deck about a tenth faster than Sparse 1.3, with the same
* figures to six digits.
.option klu

.control
set num_threads=1
let vhigh = @vsup[dc]
* Vectors made before the first analysis sit in the const plot, so these
* two outlive destroy all.
let on_supply_ma = 0
let off_supply_ma = 0
set ext = .txt

* ============================================================================
* Main tap over the swing code
* ============================================================================
* The isolated one steers the main tap into outn. With the post tap at code
* 0 and the pre tap off, the driver and far-end supplies carry the main tail
* alone, and outp shows what the off side of the pair still conducts.
dc vsw 0 15 1
wrdata swing_main$ext i(vdrv) i(vfar) v(vdd_far) v(outp) v(outn)
destroy all

* ============================================================================
* Operating points, pre code 7
* ============================================================================

alter venp dc = $&vhigh
alter vk0 dc = $&vhigh
alter vk1 dc = $&vhigh
alter vk2 dc = $&vhigh

* ---- headroom, post code 15, top swing code ----
alter vc0 dc = $&vhigh
alter vc1 dc = $&vhigh
alter vc2 dc = $&vhigh
alter vc3 dc = $&vhigh
alter vsw dc = 15
op
let outp_v = v(outp)
let outn_v = v(outn)
echo "pre_post_outp_v = $&outp_v" > pre_points.txt
echo "pre_post_outn_v = $&outn_v" >> pre_points.txt
destroy all
alter vsw dc = 11

* ---- pre path on and off, post code 0 ----
* The drawn driver's devices carry no schematic names, so the pre DAC's
* current is taken from the driver and far-end supplies: pre code 7 against
* pre code 0 with en_pre low, where the DAC's switches are open. Those
* supplies are printed to 12 digits, because echo keeps six and the
* difference is tens of nA on 6 mA.
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
foreach state on off
  op
  let predriver_ma = -i(vprc) * 1000
  let mirror_ma = (i(vmpc) + i(vmdc)) * 1000
  let {$state}_supply_ma = -(i(vdrv) + i(vfar)) * 1000
  echo "{$state}_predriver_ma = $&predriver_ma" >> pre_points.txt
  echo "{$state}_mirror_ma = $&mirror_ma" >> pre_points.txt
  destroy all
  alter venp dc = 0
end

* ---- pre code 0, en_pre low ----
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
op
let base_supply_ma = -(i(vdrv) + i(vfar)) * 1000
set numdgt = 12
print on_supply_ma >> pre_points.txt
print off_supply_ma >> pre_points.txt
print base_supply_ma >> pre_points.txt
unset numdgt
destroy all

* ============================================================================
* Post sweep, pre tap off
* ============================================================================

alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let c = $code
  let b0 = vhigh * (c % 2)
  let b1 = vhigh * (floor(c / 2) % 2)
  let b2 = vhigh * (floor(c / 4) % 2)
  let b3 = vhigh * (floor(c / 8) % 2)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3

  * A 10 ps step moves no figure more than 0.001 dB from a 2 ps step at
  * typical, slow_cold and fast, with 5.5 times fewer points. The run still
  * ends 8.8 ns after the first edge, because the outputs drift 0.8 mV a
  * period and the least level comes from the last one.
  tran 10p 9.2n 0 10p
  let vdiff = v(outp) - v(outn)
  wrdata wave_code$code$ext vdiff v(outp) v(outn)
  if c = 10
    meas tran ipre avg i(vpre) from=0.4n to=8.4n
    meas tran idrv avg i(vdrv) from=0.4n to=8.4n
    meas tran ifar avg i(vfar) from=0.4n to=8.4n
    meas tran ibias avg i(vbias) from=0.4n to=8.4n
    let pre_ma = -ipre * 1000
    let drv_ma = -(idrv + ifar) * 1000
    let bias_ma = -ibias * 1000
    echo "supply_pre_ma = $&pre_ma"
    echo "supply_drv_ma = $&drv_ma"
    echo "supply_bias_ma = $&bias_ma"
  end

  * ---- supply currents of pre code 0 ----
  if c = 0
    meas tran iprc avg i(vprc) from=0.4n to=8.4n > meas.log
    meas tran idrv avg i(vdrv) from=0.4n to=8.4n > meas.log
    meas tran ifar avg i(vfar) from=0.4n to=8.4n > meas.log
    meas tran ibias avg i(vbias) from=0.4n to=8.4n > meas.log
    let prc_ma = -iprc * 1000
    let drv_ma = -(idrv + ifar) * 1000
    let bias_ma = -ibias * 1000
    echo "vdd_v = $&vhigh" > pre_supply.txt
    echo "pre0_predriver_ma = $&prc_ma" >> pre_supply.txt
    echo "pre0_driver_ma = $&drv_ma" >> pre_supply.txt
    echo "pre0_bias_ma = $&bias_ma" >> pre_supply.txt
  end
  destroy all
end

* ============================================================================
* Pre sweep, post code 0
* ============================================================================

* Pre code 0 is the post sweep's code 00 run, with en_pre low as the logic
* sets it for that code.
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter venp dc = $&vhigh
foreach code 1 2 3 4 5 6 7
  let c = $code
  let b0 = vhigh * (c % 2)
  let b1 = vhigh * (floor(c / 2) % 2)
  let b2 = vhigh * (floor(c / 4) % 2)
  alter vk0 dc = $&b0
  alter vk1 dc = $&b1
  alter vk2 dc = $&b2

  tran 10p 9.2n 0 10p
  let vdiff = v(outp) - v(outn)
  wrdata wave_pre$code$ext vdiff v(outp) v(outn)

  meas tran iprc avg i(vprc) from=0.4n to=8.4n > meas.log
  meas tran idrv avg i(vdrv) from=0.4n to=8.4n > meas.log
  meas tran ifar avg i(vfar) from=0.4n to=8.4n > meas.log
  meas tran ibias avg i(vbias) from=0.4n to=8.4n > meas.log
  let prc_ma = -iprc * 1000
  let drv_ma = -(idrv + ifar) * 1000
  let bias_ma = -ibias * 1000
  echo "pre{$code}_predriver_ma = $&prc_ma" >> pre_supply.txt
  echo "pre{$code}_driver_ma = $&drv_ma" >> pre_supply.txt
  echo "pre{$code}_bias_ma = $&bias_ma" >> pre_supply.txt
  destroy all
end

* ============================================================================
* Post code 15 at both end swing codes
* ============================================================================

* The post sweep above gives code 11. De-emphasis falls steadily with the
* swing code, so the two ends bound its spread over all sixteen.
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter venp dc = 0
alter vc0 dc = $&vhigh
alter vc1 dc = $&vhigh
alter vc2 dc = $&vhigh
alter vc3 dc = $&vhigh
foreach code 00 15
  alter vsw dc = $code
  tran 10p 9.2n 0 10p
  let vdiff = v(outp) - v(outn)
  wrdata wave_swing$code$ext vdiff v(outp) v(outn)
  destroy all
end

* ---- CPU time of this run, for the post script ----
shell $ROOT/benches/ngspice_cpu.sh
.endc
.end
