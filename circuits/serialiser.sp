* ----------------------------------------------------------------------------
* serialiser.sp    static-CMOS 8:2 serialiser with /2 and /4 dividers
* ----------------------------------------------------------------------------

* ============================================================================
* Flip-flops
* ============================================================================

* ---- master-slave flop, rising edge of ck ----
.subckt serialiser_dff d ck ckb q vdd vss
* master pass gate
XM1  d   ckb m   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; settles m within a half cycle at slow_cold
XM2  d   ck  m   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; passes the high level without a Vth drop
XM3  mb  m   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; drives the slave gate and s
XM4  mb  m   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  ; matches XM3 at the 2:1 mobility ratio
* master keeper
XM5  mk  mb  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM6  mk  mb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM7  mk  ck  m   vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
XM8  mk  ckb m   vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
* slave pass gate
XM9  mb  ck  s   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; sets clock-to-output with XM10
XM10 mb  ckb s   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; sets clock-to-output with XM9
XM11 q   s   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; one local gate load
XM12 q   s   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  ; matches XM11
* slave keeper
XM13 sk  q   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM14 sk  q   vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM15 sk  ckb s   vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
XM16 sk  ck  s   vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
.ends serialiser_dff

* ---- master-slave flop with asynchronous clear ----
* The clear sets mb high in the master as well as q low in the slave, so q
* stays low after the release whichever latch is open.
.subckt serialiser_dffr d ck ckb rst rstb q vdd vss
* master pass gate
XM1  d   ckb m   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; settles m within a half cycle at slow_cold
XM2  d   ck  m   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; passes the high level without a Vth drop
* master nand, sets mb
XM3  mb  m   mn  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; two in series, so twice the inverter width
XM4  mn  rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; two in series, so twice the inverter width
XM5  mb  m   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  ; inverter pull-up width
XM6  mb  rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; set pull-up, as XM5
* master keeper
XM7  mk  mb  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM8  mk  mb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM9  mk  ck  m   vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
XM10 mk  ckb m   vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
* slave pass gate
XM11 mb  ck  s   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; sets clock-to-output with XM12
XM12 mb  ckb s   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ; sets clock-to-output with XM11
* slave nor, clears q
XM13 q   s   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; two local gate loads
XM14 q   rst vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; clear pull-down, as XM13
XM15 q   s   qp  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ; two in series, so twice the inverter width
XM16 qp  rst vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ; two in series, so twice the inverter width
* slave keeper
XM17 sk  q   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM18 sk  q   vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM19 sk  ckb s   vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
XM20 sk  ck  s   vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
.ends serialiser_dffr

* ---- output flop, drives a mux latch input ----
.subckt serialiser_dffo d ck ckb q vdd vss
* master pass gate
XM1  d   ckb m   vss sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; settles m and mb 150 ps before the edge at slow
XM2  d   ck  m   vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  ; passes the high level without a Vth drop
XM3  mb  m   vss vss sg13_lv_nmos w=1.0u  l=0.13u ng=1  ; charges s and the output gate quickly
XM4  mb  m   vdd vdd sg13_lv_pmos w=1.6u  l=0.13u ng=1  ; rise matched to fall at s
* master keeper
XM5  mk  mb  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM6  mk  mb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM7  mk  ck  m   vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
XM8  mk  ckb m   vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
* slave pass gate
XM9  mb  ck  s   vss sg13_lv_nmos w=1.0u  l=0.13u ng=1  ; drives the 4.8 um output gate
XM10 mb  ckb s   vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; drives the 4.8 um output gate
* output driver
XM11 q   s   vss vss sg13_lv_nmos w=2.6u  l=0.13u ng=2  ; 15 fF latch input plus wire in 40 ps
XM12 q   s   vdd vdd sg13_lv_pmos w=2.2u  l=0.13u ng=2  ; rise matched to fall for the pair skew
* slave keeper
XM13 sk  q   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM14 sk  q   vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, switched so never contends
XM15 sk  ckb s   vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
XM16 sk  ck  s   vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  ; minimum, closes the loop only
.ends serialiser_dffo

* ============================================================================
* Gates
* ============================================================================

* ---- and-or-invert, y = not(a1.a2 + b1.b2) ----
.subckt serialiser_aoi22 a1 a2 b1 b2 y vdd vss
XM1  y   a1  na  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; two in series, one inverter load
XM2  na  a2  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; two in series, one inverter load
XM3  y   b1  nb  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; two in series, one inverter load
XM4  nb  b2  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; two in series, one inverter load
XM5  y   a1  pm  vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; two in series, 2:1 mobility ratio
XM6  y   a2  pm  vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; two in series, 2:1 mobility ratio
XM7  pm  b1  vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; two in series, 2:1 mobility ratio
XM8  pm  b2  vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; two in series, 2:1 mobility ratio
.ends serialiser_aoi22

* ---- inverter, small ----
.subckt serialiser_inv a y vdd vss
XM1  y   a   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; a few local gate loads
XM2  y   a   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  ; matches XM1
.ends serialiser_inv

* ---- inverter, medium ----
.subckt serialiser_invx2 a y vdd vss
XM1  y   a   vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=1  ; drives a 4 um gate in one stage
XM2  y   a   vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  ; matches XM1
.ends serialiser_invx2

* ---- inverter, line driver ----
.subckt serialiser_invx4 a y vdd vss
XM1  y   a   vss vss sg13_lv_nmos w=1.2u  l=0.13u ng=1  ; 20 to 30 fF net in under 50 ps
XM2  y   a   vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1  ; matches XM1
.ends serialiser_invx4

* ---- two-input nor ----
.subckt serialiser_nor2 a b y vdd vss
XM1  y   a   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; one flop input load
XM2  y   b   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  ; one flop input load
XM3  y   a   pm  vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; two in series
XM4  pm  b   vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1  ; two in series
.ends serialiser_nor2

* ============================================================================
* Serialiser
* ============================================================================

.subckt serialiser ckp ckn rst w0 w1 w2 w3 w4 w5 w6 w7 ck312 mf mfb ms msb pf pfb ps psb cf cfb cs csb vdd vss

* ---- clock input ----
* Each pin drives one inverter, so ck follows ckp and ckb follows ckn with the
* same single-stage delay and the pass gates see no extra skew.
XMC1 ckb ckp vss vss sg13_lv_nmos w=4.0u l=0.13u ng=4  ; under 40 fF pin load, 70 fF tree in 30 ps
XMC2 ckb ckp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=4  ; matches XMC1
XMC3 ck  ckn vss vss sg13_lv_nmos w=4.0u l=0.13u ng=4  ; under 40 fF pin load, 70 fF tree in 30 ps
XMC4 ck  ckn vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=4  ; matches XMC3
XWC1 ck  vss cparasitic c=19f  ; clock spine estimate, 27 flops
XWC2 ckb vss cparasitic c=19f  ; clock spine estimate, 27 flops

* ---- reset synchroniser ----
* rst clears both stages at once. The first stage takes the release on a ckp
* rising edge and the second passes it on at the next falling edge, so the
* dividers leave reset while ckp is low, with their slaves holding and their
* masters open. A release inside the high phase would race the master keeper
* of a cleared flop. The falling-edge second stage leaves the first half a
* ckp period to settle, which is enough for an event that happens once at
* start-up.
XIR1 rst   rstn  vdd vss serialiser_inv  ; two set inputs and XIR2
XIR2 rstn  rstd  vdd vss serialiser_inv  ; two clear inputs
XS1  vdd   ck  ckb rstd rstn sync vdd vss serialiser_dffr  ; one flop input load
XS2  sync  ckb ck  rstd rstn run  vdd vss serialiser_dffr  ; one small inverter load

* ---- divider reset ----
* The release must reach the dividers within half a ckp period of the falling
* edge, so they get their own lightly loaded pair of nets. The capture
* register waits for a ck312 edge and takes its reset from a slower tree.
XIR3 run   rsti  vdd vss serialiser_invx2  ; two clear inputs and two inverters
XIR4 rsti  rstb  vdd vss serialiser_invx2  ; two set inputs, inside half a period at slow_cold

* ---- capture register reset ----
XIR5 rsti  rstcb vdd vss serialiser_invx4  ; eight set inputs
XIR6 rstcb rstci vdd vss serialiser_invx4  ; eight clear inputs
XWR1 rstcb vss cparasitic c=10f  ; reset net across eight flops
XWR2 rstci vss cparasitic c=10f  ; reset net across eight flops

* ---- dividers ----
* A synchronous two-bit counter, cleared through the synchroniser, so the
* third rising edge of ckp after rst falls raises ck312, about 290 ps after
* that edge at typical. A release that reaches the first stage inside its
* setup time is taken one edge later, and at slow_cold that happens for rst
* falling up to at least 50 ps ahead of a ckp rising edge. div2 runs at
* 625 MHz and div4, buffered, is ck312.
XD0  ndiv2 ck ckb rsti rstb div2 vdd vss serialiser_dffr
XI0  div2  ndiv2 vdd vss serialiser_inv
XD1  ddiv4 ck ckb rsti rstb div4 vdd vss serialiser_dffr
XI1  div4  ndiv4 vdd vss serialiser_invx2  ; drives the ck312 driver gate
XA1  div4 div2 ndiv4 ndiv2 ddiv4 vdd vss serialiser_aoi22
XI2  ndiv4 ck312 vdd vss serialiser_invx4  ; 20 fF logic load and wire
XWD1 ck312 vss cparasitic c=5f  ; output wire to the pin

* ---- load strobe ----
* The shift registers load on the edge two cycles after the one that drops
* ck312, so the capture register has settled 1.6 ns before it is read. While
* rst is high and ckp runs, the strobe stays high and the cleared capture
* register is loaded on every edge, so the streams carry zeros.
XN1  div4 div2 dload vdd vss serialiser_nor2
XL1  dload ck ckb load vdd vss serialiser_dffo  ; strong output for six mux gates
XI3  load  loadb vdd vss serialiser_invx4  ; six mux gates and wire
XWL1 load  vss cparasitic c=8f  ; across both shift registers
XWL2 loadb vss cparasitic c=8f  ; across both shift registers

* ---- capture register, falling edge of ck312 ----
XI5  ck312 cck  vdd vss serialiser_invx4  ; 8 flops, fast edge for a short hold
XI6  cck   cckb vdd vss serialiser_invx4  ; 8 flops, follows cck within 30 ps
XWK1 cck   vss cparasitic c=5f  ; across eight flops
XWK2 cckb  vss cparasitic c=5f  ; across eight flops
XC0  w0 cck cckb rstci rstcb c0 vdd vss serialiser_dffr
XC1  w1 cck cckb rstci rstcb c1 vdd vss serialiser_dffr
XC2  w2 cck cckb rstci rstcb c2 vdd vss serialiser_dffr
XC3  w3 cck cckb rstci rstcb c3 vdd vss serialiser_dffr
XC4  w4 cck cckb rstci rstcb c4 vdd vss serialiser_dffr
XC5  w5 cck cckb rstci rstcb c5 vdd vss serialiser_dffr
XC6  w6 cck cckb rstci rstcb c6 vdd vss serialiser_dffr
XC7  w7 cck cckb rstci rstcb c7 vdd vss serialiser_dffr

* ---- even shift register ----
* The top stage reloads c6 on every edge, and only its value at the load edge
* reaches the output.
XE3  c6   ck ckb e3 vdd vss serialiser_dff
XAE2 c4 load e3 loadb ne2 vdd vss serialiser_aoi22
XIE2 ne2  de2 vdd vss serialiser_inv
XE2  de2  ck ckb e2 vdd vss serialiser_dff
XAE1 c2 load e2 loadb ne1 vdd vss serialiser_aoi22
XIE1 ne1  de1 vdd vss serialiser_inv
XE1  de1  ck ckb e1 vdd vss serialiser_dff
XAE0 c0 load e1 loadb ne0 vdd vss serialiser_aoi22
XIE0 ne0  de0 vdd vss serialiser_inv
XE0  de0  ck ckb e0 vdd vss serialiser_dff
XIE  e0   e0b vdd vss serialiser_invx2  ; one output flop master, kept at XIED's size

* ---- odd shift register ----
* The odd bits leave one cycle behind the even bits. The load multiplexers sit
* one stage higher than in the even register and the bottom stage only shifts,
* so the lag costs no flop. XO3 takes c5 on the load edge and c7 on the next
* edge, when the capture register still holds the same word.
XAO3 c5 load c7 loadb no3 vdd vss serialiser_aoi22
XIO3 no3  do3 vdd vss serialiser_inv
XO3  do3  ck ckb o3 vdd vss serialiser_dff
XAO2 c3 load o3 loadb no2 vdd vss serialiser_aoi22
XIO2 no2  do2 vdd vss serialiser_inv
XO2  do2  ck ckb o2 vdd vss serialiser_dff
XAO1 c1 load o2 loadb no1 vdd vss serialiser_aoi22
XIO1 no1  do1 vdd vss serialiser_inv
XO1  do1  ck ckb o1 vdd vss serialiser_dff
XO0  o1   ck ckb o0 vdd vss serialiser_dff
XIO  o0   o0b vdd vss serialiser_invx2  ; two output flop masters

* ---- one-cycle delays ----
* e0 carries f[k+1] and o0 carries s[k] in cycle k, so one more even tap and
* one more odd tap complete the three cores. A plain shift register stage is
* enough for each, because it drives no more than two output flop masters and
* an inverter.
XED  e0   ck ckb e0d vdd vss serialiser_dff    ; f[k] for mf and ps
XIED e0d  e0db vdd vss serialiser_invx2        ; as XIE
XOD  o0   ck ckb o0d vdd vss serialiser_dff    ; s[k-1] for pf
XIOD o0d  o0db vdd vss serialiser_invx2        ; as XIO, one master only

* ---- output flops ----
* Each complement comes from its own flop fed with the inverted data, so true
* and complement leave on the same clock path. Every output flop drives its
* own stream and nothing else, so the twelve streams see equal loads and the
* three cores get aligned data. Only flops feed the output rank, which keeps
* the load multiplexers out of its setup path. A word reaches cs on the third
* ckp edge after the ck312 falling edge and mf on the fourth. Twelve flops are
* the least that give every stream and complement its own.
XFCF  o0   ck ckb cf  vdd vss serialiser_dffo  ; pre, s[k-1]
XFCFB o0b  ck ckb cfb vdd vss serialiser_dffo
XFCS  e0   ck ckb cs  vdd vss serialiser_dffo  ; pre, f[k]
XFCSB e0b  ck ckb csb vdd vss serialiser_dffo
XFMF  e0d  ck ckb mf  vdd vss serialiser_dffo  ; main, f[k-1]
XFMFB e0db ck ckb mfb vdd vss serialiser_dffo
XFMS  o0   ck ckb ms  vdd vss serialiser_dffo  ; main, s[k-1]
XFMSB o0b  ck ckb msb vdd vss serialiser_dffo
XFPF  o0d  ck ckb pf  vdd vss serialiser_dffo  ; post, s[k-2]
XFPFB o0db ck ckb pfb vdd vss serialiser_dffo
XFPS  e0d  ck ckb ps  vdd vss serialiser_dffo  ; post, f[k-1]
XFPSB e0db ck ckb psb vdd vss serialiser_dffo
XWO1  cf  vss cparasitic c=3f  ; route to the mux
XWO2  cfb vss cparasitic c=3f  ; route to the mux
XWO3  cs  vss cparasitic c=3f  ; route to the mux
XWO4  csb vss cparasitic c=3f  ; route to the mux
XWO5  mf  vss cparasitic c=3f  ; route to the mux
XWO6  mfb vss cparasitic c=3f  ; route to the mux
XWO7  ms  vss cparasitic c=3f  ; route to the mux
XWO8  msb vss cparasitic c=3f  ; route to the mux
XWO9  pf  vss cparasitic c=3f  ; route to the mux
XWO10 pfb vss cparasitic c=3f  ; route to the mux
XWO11 ps  vss cparasitic c=3f  ; route to the mux
XWO12 psb vss cparasitic c=3f  ; route to the mux

.ends serialiser
