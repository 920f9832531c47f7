driver bias: currents from the bias cell into the loads
* ----------------------------------------------------------------------------
* driver_biascell.sp    currents the bias cell delivers into the driver loads
* ----------------------------------------------------------------------------
.include circuits/predriver.sp
.include circuits/driver.sp
.include circuits/bias.sp

Vsup   vdd 0 {vdd}
Iref   vdd iref 100u
Xbias  iref 0 vdd vdd 0 vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd 0 bias
Rclk   ib_clk 0 6k

Vsm    ib_pre_m pm 0
Vsp    ib_pre_p pp 0
Vdm    ib_drv_m dm 0
Vdp    ib_drv_p dp 0
Ven    en 0 {vdd}
Vc     code 0 {vdd}
Vin    in_hi 0 {vdd}
Vinl   in_lo 0 {vdd-0.65}
Vgh    g_hi 0 {vdd}
Vgl    g_lo 0 {vdd-0.5}

Xprem  in_hi in_lo pm en om_p om_n vdd 0 predriver
Xprep  in_hi in_lo pp en op_p op_n vdd 0 predriver
* pre tap off, its gates at the disabled pre-driver's vdd
Xdrv   g_hi g_lo g_lo g_hi vdd vdd dm dp ib_drv_c en 0 code code code code 0 0 0
+      outp outn vdd 0 driver
Rfp    outp vdd 50
Rfn    outn vdd 50

.control
op
print i(vsm) i(vsp) i(vdm) i(vdp) v(ib_drv_m) v(ib_pre_m) v(vsrc) v(xbias.pdiode)
.endc
.end
