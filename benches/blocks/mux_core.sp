mux dev deck: three cores on bench streams with the bias cell
* ----------------------------------------------------------------------------
* mux_core.sp    three MUX cores on bench-fed streams
* ----------------------------------------------------------------------------
.include circuits/mux.sp
.include circuits/bias.sp
.param tstop=16n

* ---- supplies ----
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpre en_pre 0 {vdd}
Iref vdd iref 100u

* ---- clocks, 1.25 GHz through 30 ohm ----
Vckp ckp_s 0 PULSE(0 {vdd} 0 40p 40p 360p 800p)
Vckn ckn_s 0 PULSE({vdd} 0 0 40p 40p 360p 800p)
Rckp ckp_s ckp 30
Rckn ckn_s ckn 30

* ---- streams, launched 150 ps after ckp rises ----
Vmf_s mf_s 0 PWL(0n 0 3.35n 0 3.4n {vdd} 4.15n {vdd} 4.2n 0 12.15n 0 12.2n {vdd} 12.95n {vdd} 13n 0 14.55n 0 14.6n {vdd} 15.35n {vdd} 15.4n 0 16.95n 0 17n {vdd} 18.55n {vdd} 18.6n 0 19.35n 0 19.4n {vdd} 20.95n {vdd} 21n 0 21.75n 0 21.8n {vdd} 22.55n {vdd} 22.6n 0 23.35n 0 23.4n {vdd} 24.95n {vdd} 25n 0 25.75n 0 25.8n {vdd} 28.95n {vdd} 29n 0 29.75n 0 29.8n {vdd} 31.35n {vdd} 31.4n 0 33.75n 0 33.8n {vdd} 35.35n {vdd} 35.4n 0 36.15n 0 36.2n {vdd} 36.95n {vdd} 37n 0 38.55n 0 38.6n {vdd} 39.35n {vdd} 39.4n 0 40.15n 0 40.2n {vdd})
Vmfb_s mfb_s 0 PWL(0n {vdd} 3.35n {vdd} 3.4n 0 4.15n 0 4.2n {vdd} 12.15n {vdd} 12.2n 0 12.95n 0 13n {vdd} 14.55n {vdd} 14.6n 0 15.35n 0 15.4n {vdd} 16.95n {vdd} 17n 0 18.55n 0 18.6n {vdd} 19.35n {vdd} 19.4n 0 20.95n 0 21n {vdd} 21.75n {vdd} 21.8n 0 22.55n 0 22.6n {vdd} 23.35n {vdd} 23.4n 0 24.95n 0 25n {vdd} 25.75n {vdd} 25.8n 0 28.95n 0 29n {vdd} 29.75n {vdd} 29.8n 0 31.35n 0 31.4n {vdd} 33.75n {vdd} 33.8n 0 35.35n 0 35.4n {vdd} 36.15n {vdd} 36.2n 0 36.95n 0 37n {vdd} 38.55n {vdd} 38.6n 0 39.35n 0 39.4n {vdd} 40.15n {vdd} 40.2n 0)
Vms_s ms_s 0 PWL(0n 0 14.55n 0 14.6n {vdd} 15.35n {vdd} 15.4n 0 19.35n 0 19.4n {vdd} 20.95n {vdd} 21n 0 24.15n 0 24.2n {vdd} 24.95n {vdd} 25n 0 25.75n 0 25.8n {vdd} 26.55n {vdd} 26.6n 0 28.95n 0 29n {vdd} 32.15n {vdd} 32.2n 0 33.75n 0 33.8n {vdd} 34.55n {vdd} 34.6n 0 36.95n 0 37n {vdd} 37.75n {vdd} 37.8n 0 38.55n 0 38.6n {vdd} 40.15n {vdd} 40.2n 0)
Vmsb_s msb_s 0 PWL(0n {vdd} 14.55n {vdd} 14.6n 0 15.35n 0 15.4n {vdd} 19.35n {vdd} 19.4n 0 20.95n 0 21n {vdd} 24.15n {vdd} 24.2n 0 24.95n 0 25n {vdd} 25.75n {vdd} 25.8n 0 26.55n 0 26.6n {vdd} 28.95n {vdd} 29n 0 32.15n 0 32.2n {vdd} 33.75n {vdd} 33.8n 0 34.55n 0 34.6n {vdd} 36.95n {vdd} 37n 0 37.75n 0 37.8n {vdd} 38.55n {vdd} 38.6n 0 40.15n 0 40.2n {vdd})
Vpf_s pf_s 0 PWL(0n 0 15.35n 0 15.4n {vdd} 16.15n {vdd} 16.2n 0 20.15n 0 20.2n {vdd} 21.75n {vdd} 21.8n 0 24.95n 0 25n {vdd} 25.75n {vdd} 25.8n 0 26.55n 0 26.6n {vdd} 27.35n {vdd} 27.4n 0 29.75n 0 29.8n {vdd} 32.95n {vdd} 33n 0 34.55n 0 34.6n {vdd} 35.35n {vdd} 35.4n 0 37.75n 0 37.8n {vdd} 38.55n {vdd} 38.6n 0 39.35n 0 39.4n {vdd} 40.95n {vdd} 41n 0)
Vpfb_s pfb_s 0 PWL(0n {vdd} 15.35n {vdd} 15.4n 0 16.15n 0 16.2n {vdd} 20.15n {vdd} 20.2n 0 21.75n 0 21.8n {vdd} 24.95n {vdd} 25n 0 25.75n 0 25.8n {vdd} 26.55n {vdd} 26.6n 0 27.35n 0 27.4n {vdd} 29.75n {vdd} 29.8n 0 32.95n 0 33n {vdd} 34.55n {vdd} 34.6n 0 35.35n 0 35.4n {vdd} 37.75n {vdd} 37.8n 0 38.55n 0 38.6n {vdd} 39.35n {vdd} 39.4n 0 40.95n 0 41n {vdd})
Vps_s ps_s 0 PWL(0n 0 3.35n 0 3.4n {vdd} 4.15n {vdd} 4.2n 0 12.15n 0 12.2n {vdd} 12.95n {vdd} 13n 0 14.55n 0 14.6n {vdd} 15.35n {vdd} 15.4n 0 16.95n 0 17n {vdd} 18.55n {vdd} 18.6n 0 19.35n 0 19.4n {vdd} 20.95n {vdd} 21n 0 21.75n 0 21.8n {vdd} 22.55n {vdd} 22.6n 0 23.35n 0 23.4n {vdd} 24.95n {vdd} 25n 0 25.75n 0 25.8n {vdd} 28.95n {vdd} 29n 0 29.75n 0 29.8n {vdd} 31.35n {vdd} 31.4n 0 33.75n 0 33.8n {vdd} 35.35n {vdd} 35.4n 0 36.15n 0 36.2n {vdd} 36.95n {vdd} 37n 0 38.55n 0 38.6n {vdd} 39.35n {vdd} 39.4n 0 40.15n 0 40.2n {vdd})
Vpsb_s psb_s 0 PWL(0n {vdd} 3.35n {vdd} 3.4n 0 4.15n 0 4.2n {vdd} 12.15n {vdd} 12.2n 0 12.95n 0 13n {vdd} 14.55n {vdd} 14.6n 0 15.35n 0 15.4n {vdd} 16.95n {vdd} 17n 0 18.55n 0 18.6n {vdd} 19.35n {vdd} 19.4n 0 20.95n 0 21n {vdd} 21.75n {vdd} 21.8n 0 22.55n 0 22.6n {vdd} 23.35n {vdd} 23.4n 0 24.95n 0 25n {vdd} 25.75n {vdd} 25.8n 0 28.95n 0 29n {vdd} 29.75n {vdd} 29.8n 0 31.35n 0 31.4n {vdd} 33.75n {vdd} 33.8n 0 35.35n 0 35.4n {vdd} 36.15n {vdd} 36.2n 0 36.95n 0 37n {vdd} 38.55n {vdd} 38.6n 0 39.35n 0 39.4n {vdd} 40.15n {vdd} 40.2n 0)
Rmf  mf_s  mf  200
Rmfb mfb_s mfb 200
Rms  ms_s  ms  200
Rmsb msb_s msb 200
Rpf  pf_s  pf  200
Rpfb pfb_s pfb 200
Rps  ps_s  ps  200
Rpsb psb_s psb 200
* the pre core takes the post streams, whose mapping it shares
Rcf  pf_s  cf  200
Rcfb pfb_s cfb 200
Rcs  ps_s  cs  200
Rcsb psb_s csb 200

* ---- device under test ----
Xbias iref en_pre vdd vdd vss vdd ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss bias
XLC  ib_clk   ib_clk   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPM ib_pre_m ib_pre_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPP ib_pre_p ib_pre_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLPC ib_pre_c ib_pre_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDM ib_drv_m ib_drv_m 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDP ib_drv_p ib_drv_p 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLDC ib_drv_c ib_drv_c 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Xdut ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb
+ main_p main_n post_p post_n pre_p pre_n vdd vdd vss mux

* ---- pre-driver input estimate ----
XLMP main_p 0 cparasitic c=20f
XLMN main_n 0 cparasitic c=20f
XLPP post_p 0 cparasitic c=20f
XLPN post_n 0 cparasitic c=20f
XLCP pre_p  0 cparasitic c=20f
XLCN pre_n  0 cparasitic c=20f

.tran 2p {tstop}
.control
run
meas tran vsrcavg avg v(vsrc) from=6n to=16n
meas tran vsrcmin min v(vsrc) from=6n to=16n
meas tran vsrcmax max v(vsrc) from=6n to=16n
meas tran idd avg i(Vdd) from=6n to=16n
wrdata mux_core.txt v(vsrc) v(ckp) v(main_p) v(main_n) v(post_p) v(post_n) v(xdut.xmain.l1p) v(xdut.xmain.l1n) v(xdut.xmain.l2p) v(xdut.xmain.l2n) v(xdut.xmain.l5p) v(xdut.xmain.l5n) v(xdut.xmain.xl5.ss) v(xdut.xmain.xl5.sh) v(xdut.xmain.xl5.ks) v(xdut.xmain.xl5.kh) v(xdut.xmain.l4p) v(xdut.xmain.l4n) v(xdut.cka_m) v(xdut.ckb_m)
.endc
.end
