serialiser_reset_tb: 8:2 serialiser, ck312 start-up after an asynchronous reset release
* ----------------------------------------------------------------------------
* serialiser_reset_tb.sp    ck312 start-up at one reset release phase
* ----------------------------------------------------------------------------

.include circuits/serialiser.sp
* The reset source and the maximum time step sit in the run folder, written
* by tools/serialiser_reset_run for each release phase.
.include serialiser_reset_case.inc

* ---- supply ----
Vdd vdd 0 {vdd}

* ---- clock, 1.25 GHz through 100 ohm ----
Vckp sckp 0 PULSE(0 {vdd} 0.2n 40p 40p 360p 800p)
Vckn sckn 0 PULSE({vdd} 0 0.2n 40p 40p 360p 800p)
Rckp sckp ckp 100
Rckn sckn ckn 100

* ---- reset through 200 ohm ----
Rrst srst rst 200

* ---- words held at zero ----
Vw0 w0 0 0
Vw1 w1 0 0
Vw2 w2 0 0
Vw3 w3 0 0
Vw4 w4 0 0
Vw5 w5 0 0
Vw6 w6 0 0
Vw7 w7 0 0

* ---- device under test ----
Xdut ckp ckn rst w0 w1 w2 w3 w4 w5 w6 w7 ck312 mf mfb ms msb pf pfb ps psb cf cfb cs csb vdd 0 serialiser

* ---- loads ----
XL1  mf    0 cparasitic c=15f
XL2  mfb   0 cparasitic c=15f
XL3  ms    0 cparasitic c=15f
XL4  msb   0 cparasitic c=15f
XL5  pf    0 cparasitic c=15f
XL6  pfb   0 cparasitic c=15f
XL7  ps    0 cparasitic c=15f
XL8  psb   0 cparasitic c=15f
XL9  cf    0 cparasitic c=15f
XL10 cfb   0 cparasitic c=15f
XL11 cs    0 cparasitic c=15f
XL12 csb   0 cparasitic c=15f
XL13 ck312 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(ckp) v(rst) v(ck312)
option numdgt=7
tran 1p 9n 0 $&max_step
wrdata serialiser_reset_tb.dat v(vdd) v(ckp) v(rst) v(ck312)
quit
.endc

.end
