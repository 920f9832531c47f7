driver headroom: levels and tail drop with static inputs
* ----------------------------------------------------------------------------
* driver_headroom.sp    driver levels and tail headroom, static inputs
* ----------------------------------------------------------------------------
* The schematic driver, not the extracted one, because the deck probes
* devices inside it.
.include circuits/driver.sp
.include circuits/pad.sp
.param swing=0.5

Vdd   vdd 0 {vdd}
Iibm  vdd ibm 100u
Iibp  vdd ibp 100u
Ven   en 0 {vdd}
Vc0   c0 0 {vdd}
Vc1   c1 0 {vdd}
Vc2   c2 0 {vdd}
Vc3   c3 0 {vdd}

* main bit 1 after a post bit 0, both currents into outn
Vmp   mp 0 {vdd}
Vmn   mn 0 {vdd-swing}
Vpp   pp 0 {vdd-swing}
Vpn   pn 0 {vdd}

* pre tap off at code 0, its bias input at vss as the gated mirror leaves it
Xd    mp mn pp pn vdd vdd ibm ibp 0 en 0 c0 c1 c2 c3 0 0 0 outp outn vdd 0 driver
Xpad  outp outn vdd 0 pad
Rfp   outp vdd 50
Rfn   outn vdd 50

.control
op
let vth_m  = @n.xd.xmmp.nsg13_lv_nmos[vth]
let vgs_m  = v(mp) - v(xd.tm)
print v(outn) v(outp) v(xd.tm) v(xd.tp) vgs_m vth_m
print @n.xd.xmmp.nsg13_lv_nmos[vdss] @n.xd.xmmt.nsg13_lv_nmos[vdss] @n.xd.xmmt.nsg13_lv_nmos[ids]
print @n.xd.xmpn.nsg13_lv_nmos[ids] @n.xd.xmmn.nsg13_lv_nmos[ids]
print i(vdd)
.endc
.end
