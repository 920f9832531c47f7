driver enable: levels and currents with en_drv low
* ----------------------------------------------------------------------------
* driver_enable.sp    levels and currents with en_drv low
* ----------------------------------------------------------------------------
.include circuits/predriver.sp
.include circuits/driver.sp
.include circuits/pad.sp

Vpre   vdd_pre 0 {vdd}
Vdrv   vdd_drv 0 {vdd}
Vfar   vdd_far 0 {vdd}
Iprem  vdd_pre ib_pre_m 100u
Ipre   vdd_pre ib_pre_p 100u
Idrvm  vdd_drv ib_drv_m 100u
Idrvp  vdd_drv ib_drv_p 100u
Ven    en 0 0
Vc     code 0 {vdd}

Vmp    in_mp 0 {vdd}
Vmn    in_mn 0 {vdd-0.65}
Vpp    in_pp 0 {vdd-0.65}
Vpn    in_pn 0 {vdd}

Xprem  in_mp in_mn ib_pre_m en mp mn vdd_pre 0 predriver
Xprep  in_pp in_pn ib_pre_p en pp pn vdd_pre 0 predriver
Xdrv   mp mn pp pn ib_drv_m ib_drv_p en code code code code outp outn vdd_drv 0 driver
Xpad   outp outn vdd_far 0 pad
Rfp    outp vdd_far 50
Rfn    outn vdd_far 50

.control
op
let pre_ua = -i(vpre) * 1e6
let drv_ua = -(i(vdrv) + i(vfar)) * 1e6
let out_diff_mv = (v(outp) - v(outn)) * 1e3
print v(mp) v(mn) v(pp) v(pn) out_diff_mv pre_ua drv_ua
.endc
.end
