predriver input: capacitance of the pre-driver and driver pair
* ----------------------------------------------------------------------------
* predriver_input.sp    input capacitance of the pre-driver and the driver pair
* ----------------------------------------------------------------------------
.include circuits/predriver.sp
.include circuits/driver.sp

Vsup   vdd 0 {vdd}
Ipre   vdd ib_pre 100u
Idrvm  vdd ib_drv_m 100u
Idrvp  vdd ib_drv_p 100u
Ven    en 0 {vdd}
Vc     code 0 {vdd}

* ---- pre-driver input, the high and the low side ----
Vhi    in_hi 0 dc {vdd} ac 1
Vlo    in_lo 0 dc {vdd-0.65} ac 1
Xph    in_hi in_lo_ref ib_pre en ph_p ph_n vdd 0 predriver
Vlr    in_lo_ref 0 {vdd-0.65}
Ipre2  vdd ib_pre2 100u
Xpl    in_lo in_hi_ref ib_pre2 en pl_p pl_n vdd 0 predriver
Vhr    in_hi_ref 0 {vdd}

* ---- driver main pair gates, high and low side ----
Vgh    g_hi 0 dc {vdd} ac 1
Vgl    g_lo 0 {vdd-0.5}
Vpp    pp 0 {vdd}
Vpn    pn 0 {vdd-0.5}
Xd     g_hi g_lo pp pn vdd vdd ib_drv_m ib_drv_p 0 en 0 code code code code 0 0 0 outp outn vdd 0 driver
Rfp    outp vdd 50
Rfn    outn vdd 50

.control
ac lin 1 1g 1g
let c_pre_high = -imag(i(vhi))/(2*pi*1e9)*1e15
let c_pre_low  = -imag(i(vlo))/(2*pi*1e9)*1e15
let c_drv_high = -imag(i(vgh))/(2*pi*1e9)*1e15
print c_pre_high c_pre_low c_drv_high
.endc
.end
