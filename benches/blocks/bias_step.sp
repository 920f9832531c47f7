bias dev deck: vsrc loop step response with the MUX as load
* ----------------------------------------------------------------------------
* bias_step.sp    vsrc regulation, dc levels and load step
* ----------------------------------------------------------------------------
.include circuits/mux.sp
.include circuits/bias.sp

* ---- supplies and reference ----
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Iref vdd iref 100u

* ---- static clocks, so one source node of every stage sinks ----
Vckp ckp 0 {vdd}
Vckn ckn 0 0
Vmf mf 0 {vdd}
Vmfb mfb 0 0
Vms ms 0 0
Vmsb msb 0 {vdd}
Vpf pf 0 {vdd}
Vpfb pfb 0 0
Vps ps 0 0
Vpsb psb 0 {vdd}

* ---- loads of the mirror outputs, as the pre-driver diode ----
XLC ib_clk   ib_clk   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPM ib_pre_m ib_pre_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPP ib_pre_p ib_pre_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDM ib_drv_m ib_drv_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDP ib_drv_p ib_drv_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPC ib_pre_c ib_pre_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDC ib_drv_c ib_drv_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* ---- load step into vsrc, 1 mA, 50 ps edges ----
Istep 0 vsrc PULSE(0 1m 100n 50p 50p 100n 400n)

* all three cores on, the heaviest vsrc load
Xbias iref vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
Xdut ckp ckn vsrc vdd mf mfb ms msb pf pfb ps psb pf pfb ps psb
+ main_p main_n post_p post_n pre_p pre_n vdd vdd vss mux

.control
op
print v(vsrc) v(xbias.vrep) v(xbias.sgate) v(main_p)-v(main_n) v(xdut.xmain.l1p)-v(xdut.xmain.l1n)
print @n.xbias.xmsk.nsg13_lv_nmos[ids] v(iref) v(xbias.pdiode) v(ib_clk) v(ib_drv_p)
print @n.xlc.nsg13_lv_nmos[ids] @n.xlpm.nsg13_lv_nmos[ids] @n.xlpp.nsg13_lv_nmos[ids] @n.xldm.nsg13_lv_nmos[ids] @n.xldp.nsg13_lv_nmos[ids]
tran 20p 300n
* settling of a 1 mA step on and off; ringing shows as an undershoot after the peak
meas tran vbefore find v(vsrc) at=99n
meas tran vpeak   max  v(vsrc) from=100n to=110n
meas tran vdip    min  v(vsrc) from=101.5n to=130n
meas tran vstep   find v(vsrc) at=199n
meas tran vdrop   min  v(vsrc) from=200n to=210n
meas tran vrise   max  v(vsrc) from=201.5n to=230n
meas tran vafter  find v(vsrc) at=299n
let lift = vpeak - vbefore
let ring = (vstep - vdip) / (vpeak - vstep)
let settle = vstep - vbefore
print lift ring settle
wrdata bias_step.txt v(vsrc) v(xbias.sgate)
.endc
.end
