mux dev deck: charge drawn by each clock pin per edge
* ----------------------------------------------------------------------------
* mux_clkload.sp    clock pin load of the MUX cell
* ----------------------------------------------------------------------------
.include circuits/mux.sp
.include circuits/bias.sp

* ---- supplies and bias ----
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vpre en_pre 0 {vdd}
Iref vdd iref 100u
Xbias iref en_pre vdd vdd vss vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
XLC  ib_clk   ib_clk   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPM ib_pre_m ib_pre_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPP ib_pre_p ib_pre_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPC ib_pre_c ib_pre_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDM ib_drv_m ib_drv_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDP ib_drv_p ib_drv_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDC ib_drv_c ib_drv_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* ---- clocks straight from ideal sources, so their current is the pin's ----
Vckp ckp 0 PULSE(0 {vdd} 1n 40p 40p 360p 800p)
Vckn ckn 0 PULSE({vdd} 0 1n 40p 40p 360p 800p)

* ---- static streams ----
Vmf mf 0 {vdd}
Vmfb mfb 0 0
Vms ms 0 0
Vmsb msb 0 {vdd}
Vpf pf 0 0
Vpfb pfb 0 {vdd}
Vps ps 0 {vdd}
Vpsb psb 0 0
Vcf cf 0 {vdd}
Vcfb cfb 0 0
Vcs cs 0 0
Vcsb csb 0 {vdd}

Xdut ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb
+ main_p main_n post_p post_n pre_p pre_n vdd vdd vss mux
XLMP main_p 0 cparasitic c=20f
XLMN main_n 0 cparasitic c=20f
XLPP post_p 0 cparasitic c=20f
XLPN post_n 0 cparasitic c=20f
XLCP pre_p  0 cparasitic c=20f
XLCN pre_n  0 cparasitic c=20f

.tran 1p 5n
.control
run
* charge into each pin over one rising edge; over vdd it is the pin load
let qckp = -i(Vckp)
let qckn = -i(Vckn)
meas tran charge_ckp integ qckp from=3.39n to=3.75n
meas tran charge_ckn integ qckn from=3.79n to=4.15n
.endc
.end
