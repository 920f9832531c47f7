clkbuf enable testbench, wake-up from en_clk and parked outputs
* ----------------------------------------------------------------------------
* clkbuf_enable.sp    clkbuf wake-up and parking from en_clk
* ----------------------------------------------------------------------------
.include circuits/clkbuf.sp

.param duty=0.45  code=16  half=0  en=1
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
VEN   en_clk   0  PWL(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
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

* ---- run -------------------------------------------------------------------
* en_clk rises at 5 ns and falls at 45 ns. The mirror gate line carries about
* 5 pF of gate, so the tails take tens of ns to come up from 100 uA.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p 60n 0 5p
wrdata wave_enable.txt v(ckp) v(ckn) i(vdd) i(vckp) i(vckn) v(ib)
.endc

.end
