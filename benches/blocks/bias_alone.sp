bias dev deck: mirrors with vsrc left open, as the driver benches use the cell
* ----------------------------------------------------------------------------
* bias_alone.sp    bias cell with no MUX on vsrc
* ----------------------------------------------------------------------------
.include circuits/bias.sp

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Iref vdd iref PWL(0 0 10n 0 10.1n 100u)

Xbias iref vss vdd vdd vss vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
XLC  ib_clk   ib_clk   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPM ib_pre_m ib_pre_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPP ib_pre_p ib_pre_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDM ib_drv_m ib_drv_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDP ib_drv_p ib_drv_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

.tran 0.1n 2u
.control
run
meas tran vdrv_end   find v(ib_drv_m) at=1.99u
meas tran vsrc_lo    min  v(vsrc) from=1u to=2u
meas tran vsrc_hi    max  v(vsrc) from=1u to=2u
meas tran vrep_end   find v(xbias.vrep) at=1.99u
meas tran sgate_lo   min  v(xbias.sgate) from=1u to=2u
meas tran sgate_hi   max  v(xbias.sgate) from=1u to=2u
.endc
.end
