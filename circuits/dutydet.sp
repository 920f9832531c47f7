* ----------------------------------------------------------------------------
* dutydet.sp    duty detector, low-pass, swap and StrongARM
* ----------------------------------------------------------------------------

.subckt dutydet ckp ckn det_clk det_swap det_out vdd vss

* ============================================================================
* Low-pass filters
* ============================================================================

* 200 squares of rppd into 4.06 pF, plus the 0.49 pF input capacitor behind
* the swap, give 238 ns at typical and about 193 ns at fast (234 ohm/sq,
* cap_cmim 10 % low), above the 150 ns that keeps the sampled ripple small.
* Nothing draws DC from vfp or vfn, so resistor mismatch moves tau only.
XWCP  ckp vss cparasitic c=10f                          ; tap wire from the clock buffer
XWCN  ckn vss cparasitic c=10f                          ; tap wire from the clock buffer
XRP1  ckp fp1 vss rppd w=1u l=50u b=0                   ; 13 kohm, quarter of the filter
XRP2  fp1 fp2 vss rppd w=1u l=50u b=0                   ; 13 kohm, quarter of the filter
XRP3  fp2 fp3 vss rppd w=1u l=50u b=0                   ; 13 kohm, quarter of the filter
XRP4  fp3 vfp vss rppd w=1u l=50u b=0                   ; 13 kohm, quarter of the filter
XRN1  ckn fn1 vss rppd w=1u l=50u b=0                   ; 13 kohm, quarter of the filter
XRN2  fn1 fn2 vss rppd w=1u l=50u b=0                   ; 13 kohm, quarter of the filter
XRN3  fn2 fn3 vss rppd w=1u l=50u b=0                   ; 13 kohm, quarter of the filter
XRN4  fn3 vfn vss rppd w=1u l=50u b=0                   ; 13 kohm, quarter of the filter
XCP   vfp vss cap_cmim w=52u l=52u                      ; 4.06 pF, sets tau with 52 kohm
XCN   vfn vss cap_cmim w=52u l=52u                      ; 4.06 pF, sets tau with 52 kohm
XWFP  vfp vss cparasitic c=15f                          ; line to the swap
XWFN  vfn vss cparasitic c=15f                          ; line to the swap

* ============================================================================
* Control buffers
* ============================================================================

* ---- swap polarity ----
XMSBP swb det_swap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; minimum logic
XMSBN swb det_swap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic
XMSWP sw  swb      vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; minimum logic
XMSWN sw  swb      vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic

* ---- strobe ----
XMC1P clkb det_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; light load on the logic's pin
XMC1N clkb det_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load on the logic's pin
XMC2P clk  clkb    vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; drives tail and four precharge gates
XMC2N clk  clkb    vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; drives tail and four precharge gates
XWCK  clk  vss cparasitic c=5f                              ; strobe line across the comparator

* ============================================================================
* Input swap
* ============================================================================

* The filter outputs sit at vdd/2, where either device alone is near
* threshold at slow_cold, so every path is a full transmission gate. The
* gates pass only the comparator's kickback, no DC. A pair measures 2.2 kohm
* at typical and 9.9 kohm at slow_cold, which recharges the input capacitor
* within a strobe period.
XTA1N vfp swb inp vss sg13_lv_nmos w=2u l=0.13u ng=1   ; swap A, vfp to inp, sets the pair resistance
XTA1P vfp sw  inp vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; swap A, vfp to inp, twice the NMOS for mobility
XTA2N vfn swb inn vss sg13_lv_nmos w=2u l=0.13u ng=1   ; swap A, vfn to inn, sets the pair resistance
XTA2P vfn sw  inn vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; swap A, vfn to inn, twice the NMOS for mobility
XTB1N vfp sw  inn vss sg13_lv_nmos w=2u l=0.13u ng=1   ; swap B, vfp to inn, sets the pair resistance
XTB1P vfp swb inn vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; swap B, vfp to inn, twice the NMOS for mobility
XTB2N vfn sw  inp vss sg13_lv_nmos w=2u l=0.13u ng=1   ; swap B, vfn to inp, sets the pair resistance
XTB2P vfn swb inp vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; swap B, vfn to inp, twice the NMOS for mobility

* ---- kickback reservoirs ----
* The comparator's kickback current would otherwise flow through the gate
* in use, whose resistance differs between swap states by its mismatch and
* leaves an error that chopping keeps. A local capacitor on each input
* takes the charge, and its own mismatch moves with the comparator.
XCKP  inp vss cap_cmim w=18u l=18u                     ; 0.49 pF, holds the kick to about 13 mV
XCKN  inn vss cap_cmim w=18u l=18u                     ; 0.49 pF, holds the kick to about 13 mV
XWIP  inp vss cparasitic c=5f                          ; swap to comparator
XWIN  inn vss cparasitic c=5f                          ; swap to comparator

* ============================================================================
* StrongARM comparator
* ============================================================================

* NMOS input pair at 0.5 um, where threshold is 0.38 V at slow_cold against
* 0.53 V at minimum length, so the pair still conducts with its gates at
* 0.57 V. outa falls first when inp is above inn.
XMT   tail clk  vss  vss sg13_lv_nmos w=2u l=0.13u ng=2  ; tail, 0.3 ns decision at typical on 1 mV
XM1   xa   inp  tail vss sg13_lv_nmos w=4u l=0.5u ng=2   ; input, long for threshold and match
XM2   xb   inn  tail vss sg13_lv_nmos w=4u l=0.5u ng=2   ; input, long for threshold and match
XM3   outa outb xa   vss sg13_lv_nmos w=1u l=0.13u ng=1  ; latch NMOS, light on the outputs
XM4   outb outa xb   vss sg13_lv_nmos w=1u l=0.13u ng=1  ; latch NMOS, light on the outputs
XM5   outa outb vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; latch PMOS, light on the outputs
XM6   outb outa vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; latch PMOS, light on the outputs

* ---- precharge ----
* The inner nodes are reset as well as the outputs, which leaves no charge
* from the last decision.
XMPA  outa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; output reset, well inside the low phase
XMPB  outb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; output reset, well inside the low phase
XMPX  xa   clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; inner node reset, well inside the low phase
XMPY  xb   clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; inner node reset, well inside the low phase
XWOA  outa vss cparasitic c=2f                          ; latch wire
XWOB  outb vss cparasitic c=2f                          ; latch wire

* ============================================================================
* Output latch
* ============================================================================

* ---- output inverters ----
* Each StrongARM output sees one equal inverter whatever the latch holds. A
* set-reset latch on the outputs themselves loads them by its state and
* tips a small input toward the last decision.
XMIAP da outa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; minimum logic, equal loads
XMIAN da outa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic, equal loads
XMIBP db outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; minimum logic, equal loads
XMIBN db outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic, equal loads

* ---- set-reset latch ----
* NOR latch. Both inverter outputs are low in precharge, so it holds the
* last decision until the next strobe.
XMS1P ns1  da   vdd  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; series pair, doubled
XMS2P qb   q    ns1  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; series pair, doubled
XMS1N qb   da   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic
XMS2N qb   q    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic
XMR1P nr1  db   vdd  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; series pair, doubled
XMR2P q    qb   nr1  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; series pair, doubled
XMR1N q    db   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic
XMR2N q    qb   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic

* ---- output buffer ----
XMOP  det_out qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; drives the route to the logic
XMON  det_out qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the route to the logic
XWDO  det_out vss cparasitic c=10f                         ; route to the logic

.ends dutydet
