mux bench: serialiser, three MUX cores, pre-drivers and bias on a short PRBS7
* ----------------------------------------------------------------------------
* mux.sp    MUX cores on serialised PRBS7 words
* ----------------------------------------------------------------------------
.include circuits/serialiser.sp
.include circuits/mux.sp
.include circuits/predriver.sp
.include circuits/bias.sp

* ============================================================================
* Sources
* ============================================================================

* ---- supplies and reference, the MUX on its own supply ----
* vddc carries the pre core and its clock buffer alone.
Vdd  vdd  0 {vdd}
Vddm vddm 0 {vdd}
Vddc vddc 0 {vdd}
Vss  vss  0 0
Iref vdd  iref 100u
Ven  en_drv 0 {vdd}
Vpre en_pre 0 {vdd}

* ---- clocks, 1.25 GHz CMOS through 30 ohm ----
Vckp ckp_s 0 PULSE(0 {vdd} 0 40p 40p 360p 800p)
Vckn ckn_s 0 PULSE({vdd} 0 0 40p 40p 360p 800p)
Rckp ckp_s ckp 30
Rckn ckn_s ckn 30

* ---- preamble ----
* The clocks run under reset for ten cycles before anything else happens,
* from the vsrc loop's settled state (see Starting state). Every later time is
* counted from the preamble's end, so the preamble must stay a whole number of
* cycles, or the release and the words move against ckp. hold keeps reset and
* words back during the settling runs.
.param start=8n
.param hold=1u
.csparam start={start}

* ---- reset, released mid-cycle at 4.2 ns ----
Vrst rst_s 0 PWL(0 {vdd} 4.2n {vdd} 4.25n 0) td={start+hold}
Rrst rst_s rst 100

* ---- words ----
* ck312 rises 0.2 to 0.4 ns after the third ckp edge that follows the
* release (6.4 ns) and every 3.2 ns after that. Each word changes at 7.2 ns
* plus a multiple of 3.2 ns, 0.4 to 0.6 ns after ck312 rises, and is loaded
* on the falling edge 1.0 to 1.3 ns later. The post script reads the words
* back at the load edges and checks them against its own list.
* words 0x00 0x00 0x10 0x00 0x40 0x30 0x14 0x4F 0x34 0x57 0xBE 0x70 0x00
Vw0 w0_s 0 PWL(0 0 29.6n 0 29.65n {vdd} 32.8n {vdd} 32.85n 0 36n 0 36.05n {vdd} 39.2n {vdd} 39.25n 0) td={start+hold}
Vw1 w1_s 0 PWL(0 0 29.6n 0 29.65n {vdd} 32.8n {vdd} 32.85n 0 36n 0 36.05n {vdd} 42.4n {vdd} 42.45n 0) td={start+hold}
Vw2 w2_s 0 PWL(0 0 26.4n 0 26.45n {vdd} 42.4n {vdd} 42.45n 0) td={start+hold}
Vw3 w3_s 0 PWL(0 0 29.6n 0 29.65n {vdd} 32.8n {vdd} 32.85n 0 39.2n 0 39.25n {vdd} 42.4n {vdd} 42.45n 0) td={start+hold}
Vw4 w4_s 0 PWL(0 0 13.6n 0 13.65n {vdd} 16.8n {vdd} 16.85n 0 23.2n 0 23.25n {vdd} 29.6n {vdd} 29.65n 0 32.8n 0 32.85n {vdd} 45.6n {vdd} 45.65n 0) td={start+hold}
Vw5 w5_s 0 PWL(0 0 23.2n 0 23.25n {vdd} 26.4n {vdd} 26.45n 0 32.8n 0 32.85n {vdd} 36n {vdd} 36.05n 0 39.2n 0 39.25n {vdd} 45.6n {vdd} 45.65n 0) td={start+hold}
Vw6 w6_s 0 PWL(0 0 20n 0 20.05n {vdd} 23.2n {vdd} 23.25n 0 29.6n 0 29.65n {vdd} 32.8n {vdd} 32.85n 0 36n 0 36.05n {vdd} 39.2n {vdd} 39.25n 0 42.4n 0 42.45n {vdd} 45.6n {vdd} 45.65n 0) td={start+hold}
Vw7 w7_s 0 PWL(0 0 39.2n 0 39.25n {vdd} 42.4n {vdd} 42.45n 0) td={start+hold}
Rw0 w0_s w0 100
Rw1 w1_s w1 100
Rw2 w2_s w2 100
Rw3 w3_s w3 100
Rw4 w4_s w4 100
Rw5 w5_s w5 100
Rw6 w6_s w6 100
Rw7 w7_s w7 100

* ============================================================================
* Cells
* ============================================================================

Xbias iref en_pre vdd vdd vss vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
Xser  ckp ckn rst w0 w1 w2 w3 w4 w5 w6 w7 ck312 mf mfb ms msb pf pfb ps psb cf cfb cs csb
+ vdd vss serialiser
Xmux  ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb
+ main_p main_n post_p post_n pre_p pre_n vddm vddc vss mux
Xprem main_p main_n ib_pre_m en_drv dmain_p dmain_n vdd vss predriver
Xprep post_p post_n ib_pre_p en_drv dpost_p dpost_n vdd vss predriver
Xprec pre_p  pre_n  ib_pre_c en_pre dpre_p  dpre_n  vdd vss predriver

* ---- loads ----
XLCK ib_clk   ib_clk   vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; clkbuf bias diode
XLDM ib_drv_m ib_drv_m vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; driver bias diode
XLDP ib_drv_p ib_drv_p vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; driver bias diode
XLDC ib_drv_c ib_drv_c vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; driver bias diode
XL312 ck312 vss cparasitic c=20f                               ; logic clock input
XLMP dmain_p vss cparasitic c=30f                              ; driver main pair gate
XLMN dmain_n vss cparasitic c=30f                              ; driver main pair gate
XLPP dpost_p vss cparasitic c=30f                              ; driver post pair gate
XLPN dpost_n vss cparasitic c=30f                              ; driver post pair gate
XLCP dpre_p  vss cparasitic c=30f                              ; driver pre pair gate
XLCN dpre_n  vss cparasitic c=30f                              ; driver pre pair gate

* ============================================================================
* Starting state
* ============================================================================
* Every latch pair and every MUX output start resolved to the zeros that the
* serialiser sends under reset. Left free, the operating point can solve to
* latches balanced at about 0.89 V on both sides, and the figures then depend
* on which solution the solver finds.
.ic v(xmux.xmain.l1p)={vdd-0.6} v(xmux.xmain.l1n)={vdd}
.ic v(xmux.xmain.l2p)={vdd-0.6} v(xmux.xmain.l2n)={vdd}
.ic v(xmux.xmain.l3p)={vdd-0.6} v(xmux.xmain.l3n)={vdd}
.ic v(xmux.xmain.l4p)={vdd-0.6} v(xmux.xmain.l4n)={vdd}
.ic v(xmux.xmain.l5p)={vdd-0.6} v(xmux.xmain.l5n)={vdd}
.ic v(xmux.xpost.l1p)={vdd-0.6} v(xmux.xpost.l1n)={vdd}
.ic v(xmux.xpost.l2p)={vdd-0.6} v(xmux.xpost.l2n)={vdd}
.ic v(xmux.xpost.l3p)={vdd-0.6} v(xmux.xpost.l3n)={vdd}
.ic v(xmux.xpost.l4p)={vdd-0.6} v(xmux.xpost.l4n)={vdd}
.ic v(xmux.xpost.l5p)={vdd-0.6} v(xmux.xpost.l5n)={vdd}
.ic v(xmux.xpre.l1p)={vdd-0.6} v(xmux.xpre.l1n)={vdd}
.ic v(xmux.xpre.l2p)={vdd-0.6} v(xmux.xpre.l2n)={vdd}
.ic v(xmux.xpre.l3p)={vdd-0.6} v(xmux.xpre.l3n)={vdd}
.ic v(xmux.xpre.l4p)={vdd-0.6} v(xmux.xpre.l4n)={vdd}
.ic v(xmux.xpre.l5p)={vdd-0.6} v(xmux.xpre.l5n)={vdd}
.ic v(main_p)={vdd-0.6} v(main_n)={vdd}
.ic v(post_p)={vdd-0.6} v(post_n)={vdd}
.ic v(pre_p)={vdd-0.6}  v(pre_n)={vdd}

* ---- vsrc loop ----
* From the operating point, where the clocks stand still, the vsrc loop
* settles to its level with the clocks running with a time constant of 6 ns
* at typical, 15 ns at slow_cold and 23 ns at slow. Each measured analysis
* therefore starts with sgate and vsrc held at the level that a settling run
* of its own en_pre state ends on.
.param settled=0 sgate_start=0 vsrc_start=0
.if (settled == 1)
.ic v(xbias.sgate)={sgate_start} v(vsrc)={vsrc_start}
.endif

* ============================================================================
* Run
* ============================================================================

* KLU, because Sparse keeps reordering the matrix at ss and -40 C. Both
* solvers give the same figures to every printed digit.
.option klu

* ---- settling runs ----
* 48 ns under reset for each en_pre state, averaged over the last four clock
* cycles. The step is left to the truncation error there, at about 55 % of
* the CPU of the 10 ps cap. sgate then starts within 1.3 mV of the level that
* the 10 ps analyses settle to at typical and slow_cold and within 4.5 mV at
* slow, where the loop is slowest (23 ns), against 21 to 30 mV from the
* operating point. The preamble and the 12 ns before the first measured bit
* settle the rest.
.param settle=48n
.param settle_from={settle-3.2n}
.csparam settle={settle}
.csparam settle_from={settle_from}

* ---- en_pre high, then en_pre low ----
* The second analysis stops 36 ns after the preamble, when the lone 1 and
* the first 27 PRBS7 bits have passed the pre-drivers.
.param stop_high={start+53n}
.param stop_low={start+36n}
.csparam stop_high={stop_high}
.csparam stop_low={stop_low}

.control
let steady = start + 12n

* ---- settling runs ----
tran 40p $&settle $&settle_from
meas tran sgate_settled_high avg v(xbias.sgate) from=$&settle_from to=$&settle
meas tran vsrc_settled_high avg v(vsrc) from=$&settle_from to=$&settle
set sgate_high = "$&sgate_settled_high"
set vsrc_high = "$&vsrc_settled_high"

alter vpre dc=0
tran 40p $&settle $&settle_from
meas tran sgate_settled_low avg v(xbias.sgate) from=$&settle_from to=$&settle
meas tran vsrc_settled_low avg v(vsrc) from=$&settle_from to=$&settle
set sgate_low = "$&sgate_settled_low"
set vsrc_low = "$&vsrc_settled_low"

* ---- en_pre high ----
alterparam hold=0
alterparam settled=1
alterparam sgate_start=$sgate_high
alterparam vsrc_start=$vsrc_high
reset
tran 10p $&stop_high $&start
let last = stop_high - 1n
meas tran vsrc_min min v(vsrc) from=$&steady to=$&last
meas tran vsrc_max max v(vsrc) from=$&steady to=$&last
let imux = -i(Vddm)
meas tran imux_a avg imux from=$&steady to=$&last
let ipre = -i(vddc)
wrdata mux_wave.txt v(ckp) v(ck312) v(rst) v(vsrc) v(vddm) v(vddc) ipre
+ v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
+ v(main_p) v(main_n) v(post_p) v(post_n) v(pre_p) v(pre_n)
+ v(dmain_p) v(dmain_n) v(dpost_p) v(dpost_n) v(dpre_p) v(dpre_n)
+ v(xmux.cka_m) v(xmux.ckb_m) v(xmux.cka_p) v(xmux.ckb_p) v(xmux.cka_c) v(xmux.ckb_c)
+ v(xmux.xmain.l1p) v(xmux.xmain.l1n) v(xmux.xmain.l2p) v(xmux.xmain.l2n)
+ v(xmux.xmain.l3p) v(xmux.xmain.l3n) v(xmux.xmain.l4p) v(xmux.xmain.l4n)
+ v(xmux.xmain.l5p) v(xmux.xmain.l5n)
+ v(xmux.xpost.l1p) v(xmux.xpost.l1n) v(xmux.xpost.l2p) v(xmux.xpost.l2n)
+ v(xmux.xpost.l3p) v(xmux.xpost.l3n) v(xmux.xpost.l4p) v(xmux.xpost.l4n)
+ v(xmux.xpost.l5p) v(xmux.xpost.l5n)
+ v(xmux.xpre.l1p) v(xmux.xpre.l1n) v(xmux.xpre.l2p) v(xmux.xpre.l2n)
+ v(xmux.xpre.l3p) v(xmux.xpre.l3n) v(xmux.xpre.l4p) v(xmux.xpre.l4n)
+ v(xmux.xpre.l5p) v(xmux.xpre.l5n)

* ---- en_pre low ----
* reset reloads the deck, so vpre is altered after it
alterparam sgate_start=$sgate_low
alterparam vsrc_start=$vsrc_low
reset
alter vpre dc=0
tran 10p $&stop_low $&start
let ipre = -i(vddc)
wrdata mux_low_wave.txt v(ckp) v(ck312) v(rst) v(vsrc) v(vddm) v(vddc) ipre
+ v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
+ v(main_p) v(main_n) v(post_p) v(post_n) v(pre_p) v(pre_n)
+ v(dmain_p) v(dmain_n) v(dpost_p) v(dpost_n) v(dpre_p) v(dpre_n)
+ v(xmux.cka_m) v(xmux.ckb_m) v(xmux.cka_p) v(xmux.ckb_p) v(xmux.cka_c) v(xmux.ckb_c)
+ v(xmux.xmain.l1p) v(xmux.xmain.l1n) v(xmux.xmain.l2p) v(xmux.xmain.l2n)
+ v(xmux.xmain.l3p) v(xmux.xmain.l3n) v(xmux.xmain.l4p) v(xmux.xmain.l4n)
+ v(xmux.xmain.l5p) v(xmux.xmain.l5n)
+ v(xmux.xpost.l1p) v(xmux.xpost.l1n) v(xmux.xpost.l2p) v(xmux.xpost.l2n)
+ v(xmux.xpost.l3p) v(xmux.xpost.l3n) v(xmux.xpost.l4p) v(xmux.xpost.l4n)
+ v(xmux.xpost.l5p) v(xmux.xpost.l5n)
+ v(xmux.xpre.l1p) v(xmux.xpre.l1n) v(xmux.xpre.l2p) v(xmux.xpre.l2n)
+ v(xmux.xpre.l3p) v(xmux.xpre.l3n) v(xmux.xpre.l4p) v(xmux.xpre.l4n)
+ v(xmux.xpre.l5p) v(xmux.xpre.l5n)

* ---- CPU time of both runs, for the post script ----
shell $ROOT/benches/ngspice_cpu.sh
.endc
.end
