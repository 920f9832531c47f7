mux_alone bench: three MUX cores on PRBS7 streams, bias and pre-driver loads
* ----------------------------------------------------------------------------
* mux_alone.sp    MUX cores alone, latch swing on PRBS7
* ----------------------------------------------------------------------------
.include circuits/mux.sp
.include circuits/bias.sp
.include circuits/predriver.sp

* ============================================================================
* Sources
* ============================================================================

* ---- supplies and reference ----
Vdd  vdd    0 {vdd}
Vss  vss    0 0
Iref vdd    iref 100u
Ven  en_drv 0 {vdd}
Vpre en_pre 0 {vdd}

* ---- clock, 1.25 GHz from the clock buffer ----
* The MUX pins take the clock buffer's CMOS outputs, so the clock swings rail
* to rail here and its CML swing stays inside that cell. Its last inverter
* (9u/20u) is about 100 ohm near either rail and 176 ohm at mid-rail. Its ckp
* edge into the lane's 150 fF is 44 ps (20-80 %) at typical, and this ramp
* gives 45 ps at the MUX pins.
Vckp ckp_s 0 PULSE(0 {vdd} 0.2n 75p 75p 325p 800p)
Vckn ckn_s 0 PULSE({vdd} 0 0.2n 75p 75p 325p 800p)
Rckp ckp_s ckp 100
Rckn ckn_s ckn 100

* ---- streams from the serialiser's output flops ----
* The flop's output inverter (2.6u/2.2u) is 290 ohm low and 940 ohm high near
* the rails. The higher is used for both levels, so the kick of the latch
* sources back into its gates is not understated. Its edges into one latch
* input are 40 ps rising and 35 ps falling (20-80 %) at typical, and these
* ramps give 40 and 34 ps at the MUX pins. Every stream changes 100 ps after
* ckp rises. The bits are prbs7(72) from state 0x7F, two to a cycle. The
* post core takes (late, first) and runs one bit behind the main core, the
* pre core takes (second, next) and runs one bit ahead.
*   first  (bit 2k)    000100100110110101101111011000110100
*   second (bit 2k+1)  000000100000110000101000111100100010
*   late   (bit 2k-1)  000000010000011000010100011110010001
*   next   (bit 2k+2)  001001001101101011011110110001101000
Vfst  fst_s  0 PWL(0 0 2.71n 0 2.77n {vdd} 3.51n {vdd} 3.57n 0 5.11n 0 5.17n {vdd}
+ 5.91n {vdd} 5.97n 0 7.51n 0 7.57n {vdd} 9.11n {vdd} 9.17n 0 9.91n 0 9.97n {vdd}
+ 11.51n {vdd} 11.57n 0 12.31n 0 12.37n {vdd} 13.11n {vdd} 13.17n 0
+ 13.91n 0 13.97n {vdd} 15.51n {vdd} 15.57n 0 16.31n 0 16.37n {vdd}
+ 19.51n {vdd} 19.57n 0 20.31n 0 20.37n {vdd} 21.91n {vdd} 21.97n 0
+ 24.31n 0 24.37n {vdd} 25.91n {vdd} 25.97n 0 26.71n 0 26.77n {vdd}
+ 27.51n {vdd} 27.57n 0)
Vfstb fstb_s 0 PWL(0 {vdd} 2.71n {vdd} 2.77n 0 3.51n 0 3.57n {vdd} 5.11n {vdd} 5.17n 0
+ 5.91n 0 5.97n {vdd} 7.51n {vdd} 7.57n 0 9.11n 0 9.17n {vdd} 9.91n {vdd} 9.97n 0
+ 11.51n 0 11.57n {vdd} 12.31n {vdd} 12.37n 0 13.11n 0 13.17n {vdd}
+ 13.91n {vdd} 13.97n 0 15.51n 0 15.57n {vdd} 16.31n {vdd} 16.37n 0
+ 19.51n 0 19.57n {vdd} 20.31n {vdd} 20.37n 0 21.91n 0 21.97n {vdd}
+ 24.31n {vdd} 24.37n 0 25.91n 0 25.97n {vdd} 26.71n {vdd} 26.77n 0
+ 27.51n 0 27.57n {vdd})
Vsnd  snd_s  0 PWL(0 0 5.11n 0 5.17n {vdd} 5.91n {vdd} 5.97n 0 9.91n 0 9.97n {vdd}
+ 11.51n {vdd} 11.57n 0 14.71n 0 14.77n {vdd} 15.51n {vdd} 15.57n 0
+ 16.31n 0 16.37n {vdd} 17.11n {vdd} 17.17n 0 19.51n 0 19.57n {vdd}
+ 22.71n {vdd} 22.77n 0 24.31n 0 24.37n {vdd} 25.11n {vdd} 25.17n 0
+ 27.51n 0 27.57n {vdd} 28.31n {vdd} 28.37n 0)
Vsndb sndb_s 0 PWL(0 {vdd} 5.11n {vdd} 5.17n 0 5.91n 0 5.97n {vdd} 9.91n {vdd} 9.97n 0
+ 11.51n 0 11.57n {vdd} 14.71n {vdd} 14.77n 0 15.51n 0 15.57n {vdd}
+ 16.31n {vdd} 16.37n 0 17.11n 0 17.17n {vdd} 19.51n {vdd} 19.57n 0
+ 22.71n 0 22.77n {vdd} 24.31n {vdd} 24.37n 0 25.11n 0 25.17n {vdd}
+ 27.51n {vdd} 27.57n 0 28.31n 0 28.37n {vdd})
Vlat  lat_s  0 PWL(0 0 5.91n 0 5.97n {vdd} 6.71n {vdd} 6.77n 0 10.71n 0 10.77n {vdd}
+ 12.31n {vdd} 12.37n 0 15.51n 0 15.57n {vdd} 16.31n {vdd} 16.37n 0
+ 17.11n 0 17.17n {vdd} 17.91n {vdd} 17.97n 0 20.31n 0 20.37n {vdd}
+ 23.51n {vdd} 23.57n 0 25.11n 0 25.17n {vdd} 25.91n {vdd} 25.97n 0
+ 28.31n 0 28.37n {vdd})
Vlatb latb_s 0 PWL(0 {vdd} 5.91n {vdd} 5.97n 0 6.71n 0 6.77n {vdd}
+ 10.71n {vdd} 10.77n 0 12.31n 0 12.37n {vdd} 15.51n {vdd} 15.57n 0
+ 16.31n 0 16.37n {vdd} 17.11n {vdd} 17.17n 0 17.91n 0 17.97n {vdd}
+ 20.31n {vdd} 20.37n 0 23.51n 0 23.57n {vdd} 25.11n {vdd} 25.17n 0
+ 25.91n 0 25.97n {vdd} 28.31n {vdd} 28.37n 0)

Vnxt  nxt_s  0 PWL(0 0 1.91n 0 1.97n {vdd} 2.71n {vdd} 2.77n 0 4.31n 0 4.37n {vdd}
+ 5.11n {vdd} 5.17n 0 6.71n 0 6.77n {vdd} 8.31n {vdd} 8.37n 0 9.11n 0 9.17n {vdd}
+ 10.71n {vdd} 10.77n 0 11.51n 0 11.57n {vdd} 12.31n {vdd} 12.37n 0
+ 13.11n 0 13.17n {vdd} 14.71n {vdd} 14.77n 0 15.51n 0 15.57n {vdd}
+ 18.71n {vdd} 18.77n 0 19.51n 0 19.57n {vdd} 21.11n {vdd} 21.17n 0
+ 23.51n 0 23.57n {vdd} 25.11n {vdd} 25.17n 0 25.91n 0 25.97n {vdd}
+ 26.71n {vdd} 26.77n 0)
Vnxtb nxtb_s 0 PWL(0 {vdd} 1.91n {vdd} 1.97n 0 2.71n 0 2.77n {vdd} 4.31n {vdd} 4.37n 0
+ 5.11n 0 5.17n {vdd} 6.71n {vdd} 6.77n 0 8.31n 0 8.37n {vdd} 9.11n {vdd} 9.17n 0
+ 10.71n 0 10.77n {vdd} 11.51n {vdd} 11.57n 0 12.31n 0 12.37n {vdd}
+ 13.11n {vdd} 13.17n 0 14.71n 0 14.77n {vdd} 15.51n {vdd} 15.57n 0
+ 18.71n 0 18.77n {vdd} 19.51n {vdd} 19.57n 0 21.11n 0 21.17n {vdd}
+ 23.51n {vdd} 23.57n 0 25.11n 0 25.17n {vdd} 25.91n {vdd} 25.97n 0
+ 26.71n 0 26.77n {vdd})

* ---- source resistance ----
* ps and psb carry the same bits as mf and mfb, and cf and cfb the same as
* ms and msb, from flops of their own.
Rmf  fst_s  mf  940
Rmfb fstb_s mfb 940
Rms  snd_s  ms  940
Rmsb sndb_s msb 940
Rpf  lat_s  pf  940
Rpfb latb_s pfb 940
Rps  fst_s  ps  940
Rpsb fstb_s psb 940
Rcf  snd_s  cf  940
Rcfb sndb_s cfb 940
Rcs  nxt_s  cs  940
Rcsb nxtb_s csb 940

* ============================================================================
* Cells
* ============================================================================

Xbias iref en_pre vdd vdd vss vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
Xmux  ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb
+ main_p main_n post_p post_n pre_p pre_n vdd vdd vss mux
Xprem main_p main_n ib_pre_m en_drv dmain_p dmain_n vdd vss predriver
Xprep post_p post_n ib_pre_p en_drv dpost_p dpost_n vdd vss predriver
Xprec pre_p  pre_n  ib_pre_c en_pre dpre_p  dpre_n  vdd vss predriver

* ---- loads ----
* The pre-drivers are the MUX's load. Their outputs carry the driver gates.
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

* ============================================================================
* Run
* ============================================================================

* A 20 ps step limit reads the swing within about 1 mV of a 10 ps one. At
* 50 ps the slow corner reads 7 mV high.
.tran 20p 31n
.control
set wr_singlescale
set wr_vecnames
run
let main1 = v(xmux.xmain.l1p) - v(xmux.xmain.l1n)
let main2 = v(xmux.xmain.l2p) - v(xmux.xmain.l2n)
let main3 = v(xmux.xmain.l3p) - v(xmux.xmain.l3n)
let main4 = v(xmux.xmain.l4p) - v(xmux.xmain.l4n)
let main5 = v(xmux.xmain.l5p) - v(xmux.xmain.l5n)
let mainout = v(main_p) - v(main_n)
let post1 = v(xmux.xpost.l1p) - v(xmux.xpost.l1n)
let post2 = v(xmux.xpost.l2p) - v(xmux.xpost.l2n)
let post3 = v(xmux.xpost.l3p) - v(xmux.xpost.l3n)
let post4 = v(xmux.xpost.l4p) - v(xmux.xpost.l4n)
let post5 = v(xmux.xpost.l5p) - v(xmux.xpost.l5n)
let postout = v(post_p) - v(post_n)
let pre1 = v(xmux.xpre.l1p) - v(xmux.xpre.l1n)
let pre2 = v(xmux.xpre.l2p) - v(xmux.xpre.l2n)
let pre3 = v(xmux.xpre.l3p) - v(xmux.xpre.l3n)
let pre4 = v(xmux.xpre.l4p) - v(xmux.xpre.l4n)
let pre5 = v(xmux.xpre.l5p) - v(xmux.xpre.l5n)
let preout = v(pre_p) - v(pre_n)
wrdata mux_alone_wave.txt v(ckp) main1 main2 main3 main4 main5 mainout
+ post1 post2 post3 post4 post5 postout
+ pre1 pre2 pre3 pre4 pre5 preout

* ---- CPU time of this run, for the post script ----
shell $ROOT/benches/ngspice_cpu.sh
.endc
.end
