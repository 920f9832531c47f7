* ----------------------------------------------------------------------------
* channel_attenuator.sp    6.02 dB pads and 1 ns lines, known answers
* ----------------------------------------------------------------------------

* Each side is a 50 ohm T pad of exactly half voltage gain (R1 = 50/3,
* R2 = 200/3) ahead of a lossless 1 ns line, so S21dd = 0.5 exp(-j w 1 ns).

.subckt channel inp inn outp outn
Rp1  inp  pm   16.6666666667
Rp2  pm   0    66.6666666667
Rp3  pm   pt   16.6666666667
Tp   pt   0    outp 0 z0=50 td=1n rel=10

Rn1  inn  nm   16.6666666667
Rn2  nm   0    66.6666666667
Rn3  nm   nt   16.6666666667
Tn   nt   0    outn 0 z0=50 td=1n rel=10
.ends channel
