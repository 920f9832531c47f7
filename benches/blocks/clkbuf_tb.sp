clkbuf testbench, 1.25 GHz clock at 45 and 55 % duty over every DCC setting
* ----------------------------------------------------------------------------
* clkbuf_tb.sp    clkbuf duty sweep over every DCC setting
* ----------------------------------------------------------------------------
.include circuits/clkbuf.sp

.param duty=0.45  setting=32  en=1
.param code={floor(setting/2)}
.param half={setting-2*code}
.param period=800p  edge=100p  delay=200p
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* ---- supply and bias -------------------------------------------------------
VDD   vdd   0  {vdd}
VSS   vss   0  0
VIBS  ib_src 0 {vdd}
IB    ib_src ib 100u

* ---- clock source ----------------------------------------------------------
* A host CML driver with 50 ohm loads to vdd and a 16 mA tail. Into the
* floating 100 ohm termination it gives 0.4 V peak-to-peak per side about a
* common mode of vdd - 0.4 V. A linear 100 ps ramp is 60 ps from 20 to
* 80 %. The pulse width counts from the 50 % points, so one edge time is
* taken off the high time.
VCKP  emf_p 0  PULSE({vdd-0.8} {vdd} {delay} {edge} {edge} {duty*period-edge} {period})
VCKN  emf_n 0  PULSE({vdd} {vdd-0.8} {delay} {edge} {edge} {duty*period-edge} {period})
RSP   emf_p ckin_p 50
RSN   emf_n ckin_n 50

* ---- controls --------------------------------------------------------------
VEN   en_clk   0  {en*vdd}
VD0   dcc0     0  {bit0*vdd}
VD1   dcc1     0  {bit1*vdd}
VD2   dcc2     0  {bit2*vdd}
VD3   dcc3     0  {bit3*vdd}
VD4   dcc4     0  {bit4*vdd}
VDH   dcc_half 0  {half*vdd}

* ---- cell and load ---------------------------------------------------------
XDUT  ckin_p ckin_n ib en_clk dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half ckp ckn vdd vss clkbuf
XLP   ckp vss cparasitic c=150f
XLN   ckn vss cparasitic c=150f

* ---- sweep -----------------------------------------------------------------
* Each run writes the outputs and the supply and source currents from 3 ns
* on, after the bias and the first edges have settled. The setting s holds
* dcc[4:0] = s[5:1] and dcc_half = s[0].
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach duty 0.45 0.55
  foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    alterparam duty=$duty
    alterparam setting=$setting
    reset
    tran 1p 7n 3n 2p
    set file = "wave_{$duty}_{$setting}.txt"
    wrdata $file v(ckp) v(ckn) i(vdd) i(vckp) i(vckn)
  end
end

alterparam duty=0.45
alterparam setting=32
alterparam en=0
reset
tran 1p 7n 3n 2p
wrdata wave_off.txt v(ckp) v(ckn) i(vdd) i(vckp) i(vckn)
.endc

.end
