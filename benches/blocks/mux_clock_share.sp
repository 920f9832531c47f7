mux dev deck: clock share of the MUX supply, buffers and cores on their own supplies
* ----------------------------------------------------------------------------
* mux_clock_share.sp    clock share of the MUX supply current
* ----------------------------------------------------------------------------
.include circuits/mux.sp
.include circuits/predriver.sp
.include circuits/bias.sp

* ============================================================================
* Sources
* ============================================================================

* ---- supplies ----
* The MUX cell is wired out by hand, so the clock buffers of main and post sit
* on vclk and their cores on vcore. Together they are the cell's vdd. The
* latch current is left running rather than cut, because with vsrc lifted to
* vdd the clock-driver NMOS never forms a channel and its gate load would be
* understated. The pre core and its buffer sit on vddc with en_pre low, as at
* the model's codes.
Vclk  vclk   0 {vdd}
Vcore vcore  0 {vdd}
Vddc  vddc   0 {vdd}
Vdd   vdd    0 {vdd}
Vss   vss    0 0
Iref  vdd    iref 100u
Ven   en_drv 0 {vdd}
Vpre  en_pre 0 0

* ---- clocks, 1.25 GHz CMOS through 30 ohm ----
Vckp ckp_s 0 PULSE(0 {vdd} 0 40p 40p 360p 800p)
Vckn ckn_s 0 PULSE({vdd} 0 0 40p 40p 360p 800p)
Rckp ckp_s ckp 30
Rckn ckn_s ckn 30

* ---- streams, 100 ps after ckp rises, through the flop's 940 ohm ----
* Each stream repeats at a different multiple of the word cycle, so every
* latch sees both static and toggling bits.
Vmf  mf_s  0 PULSE(0 {vdd} 0.1n 40p 40p 0.76n 1.6n)
Vmfb mfb_s 0 PULSE({vdd} 0 0.1n 40p 40p 0.76n 1.6n)
Vms  ms_s  0 PULSE(0 {vdd} 0.1n 40p 40p 1.56n 3.2n)
Vmsb msb_s 0 PULSE({vdd} 0 0.1n 40p 40p 1.56n 3.2n)
Vpf  pf_s  0 PULSE(0 {vdd} 0.1n 40p 40p 2.36n 4.8n)
Vpfb pfb_s 0 PULSE({vdd} 0 0.1n 40p 40p 2.36n 4.8n)
Vps  ps_s  0 PULSE(0 {vdd} 0.9n 40p 40p 0.76n 1.6n)
Vpsb psb_s 0 PULSE({vdd} 0 0.9n 40p 40p 0.76n 1.6n)
Rmf  mf_s  mf  940
Rmfb mfb_s mfb 940
Rms  ms_s  ms  940
Rmsb msb_s msb 940
Rpf  pf_s  pf  940
Rpfb pfb_s pfb 940
Rps  ps_s  ps  940
Rpsb psb_s psb 940

* ---- pre core streams, static while it is gated ----
Vcf  cf  0 {vdd}
Vcfb cfb 0 0
Vcs  cs  0 0
Vcsb csb 0 {vdd}

* ============================================================================
* Cells
* ============================================================================

* ---- MUX, as the mux subcircuit with the supplies parted ----
XCKM  ckp ckn vclk   cka_m ckb_m vclk vss mux_clock
XCKP  ckp ckn vclk   cka_p ckb_p vclk vss mux_clock
XCKC  ckp ckn en_pre cka_c ckb_c vddc vss mux_clock
XMAIN mf mfb ms msb main_p main_n cka_m ckb_m vsrc vcore vss mux_core
XPOST pf pfb ps psb post_p post_n cka_p ckb_p vsrc vcore vss mux_core
XPRE  cf cfb cs csb pre_p  pre_n  cka_c ckb_c vsrc vddc  vss mux_core

* ---- bias and pre-drivers ----
Xbias iref en_pre vdd vdd vss vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
Xprem main_p main_n ib_pre_m en_drv dmain_p dmain_n vdd vss predriver
Xprep post_p post_n ib_pre_p en_drv dpost_p dpost_n vdd vss predriver
Xprec pre_p  pre_n  ib_pre_c en_pre dpre_p  dpre_n  vdd vss predriver

* ---- loads ----
XLCK ib_clk   ib_clk   vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; clkbuf bias diode
XLDM ib_drv_m ib_drv_m vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; driver bias diode
XLDP ib_drv_p ib_drv_p vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; driver bias diode
XLDC ib_drv_c ib_drv_c vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; driver bias diode
XLMP dmain_p vss cparasitic c=30f                              ; driver main pair gate
XLMN dmain_n vss cparasitic c=30f                              ; driver main pair gate
XLPP dpost_p vss cparasitic c=30f                              ; driver post pair gate
XLPN dpost_n vss cparasitic c=30f                              ; driver post pair gate
XLCP dpre_p  vss cparasitic c=30f                              ; driver pre pair gate
XLCN dpre_n  vss cparasitic c=30f                              ; driver pre pair gate

* ---- starting state, latches resolved ----
.ic v(xmain.l1p)={vdd-0.6} v(xmain.l1n)={vdd} v(xmain.l2p)={vdd-0.6} v(xmain.l2n)={vdd}
.ic v(xmain.l3p)={vdd-0.6} v(xmain.l3n)={vdd} v(xmain.l4p)={vdd-0.6} v(xmain.l4n)={vdd}
.ic v(xmain.l5p)={vdd-0.6} v(xmain.l5n)={vdd}
.ic v(xpost.l1p)={vdd-0.6} v(xpost.l1n)={vdd} v(xpost.l2p)={vdd-0.6} v(xpost.l2n)={vdd}
.ic v(xpost.l3p)={vdd-0.6} v(xpost.l3n)={vdd} v(xpost.l4p)={vdd-0.6} v(xpost.l4n)={vdd}
.ic v(xpost.l5p)={vdd-0.6} v(xpost.l5n)={vdd}
.ic v(xpre.l1p)={vdd-0.6} v(xpre.l1n)={vdd} v(xpre.l2p)={vdd-0.6} v(xpre.l2n)={vdd}
.ic v(xpre.l3p)={vdd-0.6} v(xpre.l3n)={vdd} v(xpre.l4p)={vdd-0.6} v(xpre.l4n)={vdd}
.ic v(xpre.l5p)={vdd-0.6} v(xpre.l5n)={vdd}
.ic v(main_p)={vdd-0.6} v(main_n)={vdd} v(post_p)={vdd-0.6} v(post_n)={vdd}
.ic v(pre_p)={vdd-0.6} v(pre_n)={vdd}

* ============================================================================
* Run
* ============================================================================

* The window is 24 whole clock cycles after 24 ns of settling.
.param rate=2.5e9
.csparam supply={vdd}
.csparam bitrate={rate}
.option klu

* The supply and rate go in under names of their own, because a vector
* named vdd in the control section is the node voltage.
.control
tran 10p 43.2n 24n
meas tran clock_a avg i(vclk)  from=24n to=43.2n
meas tran core_a  avg i(vcore) from=24n to=43.2n
let clock_ma   = -clock_a * 1e3
let core_ma    = -core_a * 1e3
let mux_ma     = clock_ma + core_ma
let clock_pj   = clock_ma * 1e-3 * supply / bitrate * 1e12
let core_pj    = core_ma * 1e-3 * supply / bitrate * 1e12
let mux_pj     = clock_pj + core_pj
let clock_frac = clock_ma / mux_ma
print clock_ma
print core_ma
print mux_ma
print clock_pj
print core_pj
print mux_pj
print clock_frac
.endc
.end
