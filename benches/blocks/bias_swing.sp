bias swing dev deck: driver and pre-driver mirror outputs over the swing code
* ----------------------------------------------------------------------------
* bias_swing.sp    driver and pre-driver mirror outputs over the swing code
* ----------------------------------------------------------------------------
.include circuits/bias.sp
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Iref vdd iref 100u
* swing code as a swept voltage, decoded to its bits
Vcode code 0 0
B0 swing0 0 V={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
B1 swing1 0 V={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
B2 swing2 0 V={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
B3 swing3 0 V={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
Xbias iref vdd swing0 swing1 swing2 swing3 ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
Vm ib_drv_m dm 0
Vp ib_drv_p dp 0
Vc ib_drv_c dc_ 0
XLDM dm dm 0 0 sg13_lv_nmos w=7.75u l=0.5u ng=4
XLDP dp dp 0 0 sg13_lv_nmos w=7.75u l=0.5u ng=4
XLDC dc_ dc_ 0 0 sg13_lv_nmos w=7.75u l=0.5u ng=4
XLC  ib_clk   ib_clk   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Vpm ib_pre_m pm 0
XLPM pm pm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPP ib_pre_p ib_pre_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPC ib_pre_c ib_pre_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
.control
set num_threads=1
dc Vcode 0 15 1
print i(Vm) i(Vp) i(Vc) i(Vpm) v(xbias.psw) i(Vdd)
.endc
.end
