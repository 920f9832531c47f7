predriver chain: edges, swing and driver headroom at code 15
* ----------------------------------------------------------------------------
* predriver_chain.sp    pre-driver edges, swing and driver headroom at code 15
* ----------------------------------------------------------------------------
.include circuits/predriver.sp
.include circuits/driver.sp
.include circuits/pad.sp

Vsup   vdd 0 {vdd}
Iprem  vdd ib_pre_m 100u
Ipre   vdd ib_pre_p 100u
Idrvm  vdd ib_drv_m 100u
Idrvp  vdd ib_drv_p 100u
Ven    en 0 {vdd}
Vc     code 0 {vdd}

.param swing=0.65 ui=400p ramp=100p
Vmp    src_mp 0 pulse({vdd-swing} {vdd} {5*ui-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Vmn    src_mn 0 pulse({vdd} {vdd-swing} {5*ui-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Vpp    src_pp 0 pulse({vdd-swing} {vdd} {6*ui-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Vpn    src_pn 0 pulse({vdd} {vdd-swing} {6*ui-ramp/2} {ramp} {ramp} {5*ui-ramp} {10*ui})
Rmp    src_mp in_mp 600
Rmn    src_mn in_mn 600
Rpp    src_pp in_pp 600
Rpn    src_pn in_pn 600

Xprem  in_mp in_mn ib_pre_m en mp mn vdd 0 predriver
Xprep  in_pp in_pn ib_pre_p en pp pn vdd 0 predriver
Xdrv   mp mn pp pn vdd vdd ib_drv_m ib_drv_p 0 en 0 code code code code 0 0 0 outp outn vdd 0 driver
Xpad   outp outn vdd 0 pad
Rfp    outp vdd 50
Rfn    outn vdd 50

.control
tran 2p 8.4n
let vpre = v(mp) - v(mn)
let vout = v(outp) - v(outn)
meas tran pre_high max v(mp) from=4n to=8n
meas tran pre_low min v(mp) from=4n to=8n
meas tran pre_rise trig v(mp) val=pre_low+0.1*(pre_high-pre_low) rise=1 from=5n targ v(mp) val=pre_low+0.9*(pre_high-pre_low) rise=1 from=5n
meas tran pre_fall trig v(mp) val=pre_low+0.9*(pre_high-pre_low) fall=1 from=5n targ v(mp) val=pre_low+0.1*(pre_high-pre_low) fall=1 from=5n
meas tran st1_high max v(xprem.a_p) from=4n to=8n
meas tran st1_low min v(xprem.a_p) from=4n to=8n
meas tran st2_high max v(xprem.b_p) from=4n to=8n
meas tran st2_low min v(xprem.b_p) from=4n to=8n
meas tran tail_min min v(xdrv.tm) from=4n to=8n
meas tran tailp_min min v(xdrv.tp) from=4n to=8n
meas tran out_low min v(outn) from=4n to=8n
meas tran delay trig v(in_mp) val=0.8 rise=1 from=5n targ vout val=0 rise=1 from=5n
let pre_swing = pre_high - pre_low
print pre_swing pre_rise pre_fall tail_min tailp_min out_low delay
print st1_high-st1_low st2_high-st2_low
wrdata chain.txt vpre vout v(xdrv.tm)
.endc
.end
