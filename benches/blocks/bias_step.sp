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
Xbias iref vdd vdd vdd vss vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
Xdut ckp ckn vsrc vdd mf mfb ms msb pf pfb ps psb pf pfb ps psb
+ main_p main_n post_p post_n pre_p pre_n vdd vdd vss mux

* ---- starting state ----
* With the clocks static, latches 2 and 4 of every core hold with no history.
* Left free, the operating point leaves them balanced or resolved either way,
* and at fast_cold_slow_rc gmin stepping fails on them. They start resolved to
* the bits that latches 1 and 3 pass on, as after one clock cycle.
.ic v(xdut.xmain.l2p)={vdd} v(xdut.xmain.l2n)={vdd-0.6} v(xdut.xmain.l4p)={vdd-0.6} v(xdut.xmain.l4n)={vdd}
.ic v(xdut.xpost.l2p)={vdd} v(xdut.xpost.l2n)={vdd-0.6} v(xdut.xpost.l4p)={vdd-0.6} v(xdut.xpost.l4n)={vdd}
.ic v(xdut.xpre.l2p)={vdd}  v(xdut.xpre.l2n)={vdd-0.6}  v(xdut.xpre.l4p)={vdd-0.6}  v(xdut.xpre.l4n)={vdd}

.control
save all
foreach device xbias.xmsk xlc xlpm xlpp xldm xldp
  save @n.{$device}.nsg13_lv_nmos[ids]
end
tran 20p 300n

* ---- static levels, 1 ns before the load step ----
* ngspice holds .ic nodes only in a transient's operating point, so the levels
* come from the transient. They keep the names that op and print would give
* them, which the crossed-corner runner reads.
foreach node vsrc xbias.vrep xbias.sgate iref xbias.pdiode ib_clk ib_drv_p
  meas tran level find v($node) at=99n
  echo "v($node) = $&level"
end
foreach device xbias.xmsk xlc xlpm xlpp xldm xldp
  meas tran current find @n.{$device}.nsg13_lv_nmos[ids] at=99n
  echo "@n.{$device}.nsg13_lv_nmos[ids] = $&current"
end
meas tran main_high find v(main_p) at=99n
meas tran main_low  find v(main_n) at=99n
meas tran sense_high find v(xdut.xmain.l1p) at=99n
meas tran sense_low  find v(xdut.xmain.l1n) at=99n
let main = main_high - main_low
let sense = sense_high - sense_low
echo "v(main_p)-v(main_n) = $&main"
echo "v(xdut.xmain.l1p)-v(xdut.xmain.l1n) = $&sense"

* ---- load step ----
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
