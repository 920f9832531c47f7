mux dev deck: held swing of one latch against the strength of its driver pull-up
* ----------------------------------------------------------------------------
* mux_keeper.sp    held swing against driver pull-up strength
* ----------------------------------------------------------------------------
* Two latches of the mux_latch circuit hold a long run of ones. The first
* has the cell's 0.15u/1u pull-up, the second a 2u/0.13u inverter PMOS that
* lifts its idle source node to vdd.
.include circuits/mux.sp
.include circuits/bias.sp

* ---- supplies and bias ----
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Iref vdd iref 100u
Xbias iref vss vdd vdd vss vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
XLC  ib_clk   ib_clk   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPM ib_pre_m ib_pre_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPP ib_pre_p ib_pre_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDM ib_drv_m ib_drv_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDP ib_drv_p ib_drv_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* ---- phases, as the cell's buffered cka and ckb ----
Vpa pha 0 PULSE(0 {vdd} 0 30p 60p 380p 800p)
Vpb phb 0 PULSE({vdd} 0 0 60p 30p 380p 800p)

* ---- CML input from a latch of the cell, a long run of ones ----
Vdin din 0 {vdd}
Vdin_b dinb 0 0
Xsrc din dinb dp dn pha phb vsrc vdd vss mux_latch

* ---- latch as drawn ----
Xweak dp dn qwp qwn phb pha vsrc vdd vss mux_latch

* ---- latch with a full inverter pull-up ----
XRLP vdd qsp vss rppd w=1u l=5u
XRLN vdd qsn vss rppd w=1u l=5u
XM1  qsn dp  ss  vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2  qsp dn  ss  vss sg13_lv_nmos w=8u l=0.13u ng=4
XM3  qsn qsp sh  vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4  qsp qsn sh  vss sg13_lv_nmos w=8u l=0.13u ng=4
XRS  ss  ks  vss rppd w=2u l=0.8u
XRH  sh  kh  vss rppd w=2u l=0.8u
XNS  ks  phb vsrc vss sg13_lv_nmos w=10u l=0.13u ng=5
XPS  ks  phb vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1
XNH  kh  pha vsrc vss sg13_lv_nmos w=10u l=0.13u ng=5
XPH  kh  pha vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=1
XWP  qsp vss cparasitic c=5f
XWN  qsn vss cparasitic c=5f

* ---- next-stage loads ----
XLWP qwp vss cparasitic c=15f
XLWN qwn vss cparasitic c=15f
XLSP qsp vss cparasitic c=15f
XLSN qsn vss cparasitic c=15f

.tran 5p 12n
.control
run
let vdiff_weak = v(qwp) - v(qwn)
let vdiff_full = v(qsp) - v(qsn)
* held level at the end of each hold phase, last cycles
meas tran weak_held  find vdiff_weak at=11.58n
meas tran weak_sense find vdiff_weak at=11.18n
meas tran full_held  find vdiff_full at=11.58n
meas tran full_sense find vdiff_full at=11.18n
meas tran weak_node  find v(xweak.sh) at=11.18n
meas tran full_node  find v(sh) at=11.18n
.endc
.end
