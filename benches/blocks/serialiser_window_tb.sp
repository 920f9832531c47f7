serialiser_window_tb: 8:2 serialiser, word setup and hold sweep at the ck312 falling edge
* ----------------------------------------------------------------------------
* serialiser_window_tb.sp    word aperture sweep at the ck312 falling edge
* ----------------------------------------------------------------------------

.include circuits/serialiser.sp
* The word sources sit in the run folder, written by serialiser_words.py
* --window with the corner's ckp to ck312 fall delay, because the sweep is
* placed around the real falling edge.
.include serialiser_window_words.inc

* ---- supply ----
Vdd vdd 0 {vdd}

* ---- clock, 1.25 GHz through 100 ohm ----
Vckp sckp 0 PULSE(0 {vdd} 0.2n 40p 40p 360p 800p)
Vckn sckn 0 PULSE({vdd} 0 0.2n 40p 40p 360p 800p)
Rckp sckp ckp 100
Rckn sckn ckn 100

* ---- reset, released between two ckp edges ----
Vrst srst 0 PWL(0 {vdd} 2.98n {vdd} 3.02n 0)
Rrst srst rst 200

* ---- device under test ----
Xdut ckp ckn rst w0 w1 w2 w3 w4 w5 w6 w7 ck312 mf mfb ms msb pf pfb ps psb cf cfb cs csb vdd 0 serialiser

* ---- loads ----
* mux latch inputs, 15 fF each, and the logic's ck312 input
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
save v(vdd) v(ckp) v(ckn) v(rst) v(ck312) v(mf) v(mfb) v(ms) v(msb) v(pf) v(pfb) v(ps) v(psb) v(cf) v(cfb) v(cs) v(csb) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(xdut.e0) v(xdut.e0b) v(xdut.e0d) v(xdut.e0db) v(xdut.o0) v(xdut.o0b) v(xdut.o0d) v(xdut.o0db) i(vdd) i(vckp) i(vckn)
option numdgt=7
tran 1p 93.8n 0 10p
wrdata serialiser_window_tb.dat v(vdd) v(ckp) v(ckn) v(rst) v(ck312) v(mf) v(mfb) v(ms) v(msb) v(pf) v(pfb) v(ps) v(psb) v(cf) v(cfb) v(cs) v(csb) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(xdut.e0) v(xdut.e0b) v(xdut.e0d) v(xdut.e0db) v(xdut.o0) v(xdut.o0b) v(xdut.o0d) v(xdut.o0db) i(vdd) i(vckp) i(vckn)
quit
.endc

.end
