* ----------------------------------------------------------------------------
* mux.sp    three source-clocked five-latch 2:1 MUX cores
* ----------------------------------------------------------------------------

* ============================================================================
* Clock driver
* ============================================================================

* ---- source-node driver, sinks into vsrc while ph is high ----
* The pull-up is kept to a few uA on purpose. Once the driver lets go, the
* pair's own current lifts its source node to cut-off within about 10 ps, and
* a strong pull-up would lift it further, where the off pair conducts backwards
* into its low output and clamps the held swing.
.subckt mux_ckdrv ph out vsrc vdd vss
XMN out ph  vsrc vss sg13_lv_nmos w=5u   l=0.13u ng=5  ; about 240 ohm on, less than Rdeg, half the pair current
XMP out ph  vdd  vdd sg13_lv_pmos w=0.15u l=1u  ng=1  ; 5 uA keeper, 2 % of the pair current
.ends mux_ckdrv

* ============================================================================
* Latch and selector
* ============================================================================

* ---- source-clocked latch, transparent while phs is high ----
.subckt mux_latch dp dn qp qn phs phh vsrc vdd vss
* loads
XRLP vdd qp  vss rppd w=0.5u l=5u                      ; 2.7 kohm, 0.65 V at 0.24 mA
XRLN vdd qn  vss rppd w=0.5u l=5u                      ; 2.7 kohm, 0.65 V at 0.24 mA
* sense pair
XM1  qn  dp  ss  vss sg13_lv_nmos w=4u l=0.13u ng=4    ; 0.25 mA with the source 0.3 to 0.45 V
XM2  qp  dn  ss  vss sg13_lv_nmos w=4u l=0.13u ng=4    ; 0.25 mA with the source 0.3 to 0.45 V
* hold pair
XM3  qn  qp  sh  vss sg13_lv_nmos w=4u l=0.13u ng=4    ; same current as the sense pair
XM4  qp  qn  sh  vss sg13_lv_nmos w=4u l=0.13u ng=4    ; same current as the sense pair
* degeneration
XRS  ss  ks  vss rppd w=1u l=0.8u                      ; about 280 ohm, sets the current with vsrc
XRH  sh  kh  vss rppd w=1u l=0.8u                      ; about 280 ohm, sets the current with vsrc
* clock drivers
XDS  phs ks  vsrc vdd vss mux_ckdrv
XDH  phh kh  vsrc vdd vss mux_ckdrv
.ends mux_latch

* ---- source-clocked selector, a while pha is high, b while phb is high ----
.subckt mux_select ap an bp bn qp qn pha phb vsrc vdd vss
* loads
XRLP vdd qp  vss rppd w=0.5u l=5u                      ; 2.7 kohm, 0.65 V at 0.24 mA
XRLN vdd qn  vss rppd w=0.5u l=5u                      ; 2.7 kohm, 0.65 V at 0.24 mA
* data pair a
XM1  qn  ap  sa  vss sg13_lv_nmos w=4u l=0.13u ng=4    ; as the latch sense pair
XM2  qp  an  sa  vss sg13_lv_nmos w=4u l=0.13u ng=4    ; as the latch sense pair
* data pair b
XM3  qn  bp  sb  vss sg13_lv_nmos w=4u l=0.13u ng=4    ; as the latch sense pair
XM4  qp  bn  sb  vss sg13_lv_nmos w=4u l=0.13u ng=4    ; as the latch sense pair
* degeneration
XRA  sa  ka  vss rppd w=1u l=0.8u                      ; about 280 ohm, sets the current with vsrc
XRB  sb  kb  vss rppd w=1u l=0.8u                      ; about 280 ohm, sets the current with vsrc
* clock drivers
XDA  pha ka  vsrc vdd vss mux_ckdrv
XDB  phb kb  vsrc vdd vss mux_ckdrv
.ends mux_select

* ============================================================================
* MUX core
* ============================================================================

* ---- five latches and the selector ----
* cka is high in the first half of the ckp cycle, ckb in the second. The
* streams change 50 to 250 ps after ckp rises, so latches 1 and 3 follow them
* while cka is high and close as it falls, which leaves at least 150 ps of
* setup and half a cycle of hold. The first-out bit then leaves while cka is
* high, one cycle later, and the second-out bit, half a cycle behind it,
* while ckb is high.
.subckt mux_core fp fn sp sn qp qn cka ckb vsrc vdd vss
* first-out path
XL1  fp  fn  l1p l1n cka ckb vsrc vdd vss mux_latch
XL2  l1p l1n l2p l2n ckb cka vsrc vdd vss mux_latch
* second-out path
XL3  sp  sn  l3p l3n cka ckb vsrc vdd vss mux_latch
XL4  l3p l3n l4p l4n ckb cka vsrc vdd vss mux_latch
XL5  l4p l4n l5p l5n cka ckb vsrc vdd vss mux_latch
* selector
XSEL l2p l2n l5p l5n qp qn cka ckb vsrc vdd vss mux_select
.ends mux_core

* ============================================================================
* Clock buffers
* ============================================================================

* ---- gated two-stage buffer of one core ----
* cka follows ckp and ckb follows ckn while en is high. With en low both are
* held low, so every clock driver of the core is off and the core draws no
* current. The drivers switch near vsrc + Vth, well above mid-rail, so equal
* edges would let go of one source node before the other is caught and bump
* the outputs. The NAND therefore falls a little faster than it rises, which
* gives the hand-over overlap. More overlap lets latch 5 go on sensing after
* latch 4 has opened, which breaks the held level at slow_cold.
* Both stages are sized for the half-width clock drivers. Halving them as
* well cut the overlap at mid-rail by 2 ps, so the NAND PMOS is 5 % narrower
* than half, to keep it at about 20 ps at typical.
* The enable device is the lower one of each NMOS stack, so the clock input
* switches the device at the output node.
.subckt mux_clock ckp ckn en cka ckb vdd vss
* first stage, ckp side
XMPA ckp_b ckp   sp  vss sg13_lv_nmos w=4u   l=0.13u ng=4  ; two in series fall as one 2 um device, half load
XMPE sp    en    vss vss sg13_lv_nmos w=4u   l=0.13u ng=4  ; as XMPA
XPPA ckp_b ckp   vdd vdd sg13_lv_pmos w=2.7u  l=0.13u ng=3 ; slower rise, 20 ps overlap at mid-rail
XPPE ckp_b en    vdd vdd sg13_lv_pmos w=2.7u  l=0.13u ng=3 ; as XPPA, holds ckp_b high with en low
* first stage, ckn side
XMNA ckn_b ckn   sn  vss sg13_lv_nmos w=4u   l=0.13u ng=4  ; two in series fall as one 2 um device, half load
XMNE sn    en    vss vss sg13_lv_nmos w=4u   l=0.13u ng=4  ; as XMNA
XPNA ckn_b ckn   vdd vdd sg13_lv_pmos w=2.7u  l=0.13u ng=3 ; slower rise, 20 ps overlap at mid-rail
XPNE ckn_b en    vdd vdd sg13_lv_pmos w=2.7u  l=0.13u ng=3 ; as XPNA, holds ckn_b high with en low
* second stage
XMA  cka   ckp_b vss vss sg13_lv_nmos w=5u   l=0.13u ng=5  ; fall a little slower than the rise
XPA  cka   ckp_b vdd vdd sg13_lv_pmos w=7u   l=0.13u ng=7  ; 50 fF of driver gates in 30 ps
XMB  ckb   ckn_b vss vss sg13_lv_nmos w=5u   l=0.13u ng=5  ; fall a little slower than the rise
XPB  ckb   ckn_b vdd vdd sg13_lv_pmos w=7u   l=0.13u ng=7  ; 50 fF of driver gates in 30 ps
.ends mux_clock

* ============================================================================
* MUX
* ============================================================================

* The pre core and its clock buffer run from vddc alone, so its current can
* be read apart from the other two.
.subckt mux ckp ckn vsrc en_pre mf mfb ms msb pf pfb ps psb cf cfb cs csb
+ main_p main_n post_p post_n pre_p pre_n vdd vddc vss

* ---- clock buffers ----
XCKM  ckp ckn vdd    cka_m ckb_m vdd  vss mux_clock
XCKP  ckp ckn vdd    cka_p ckb_p vdd  vss mux_clock
XCKC  ckp ckn en_pre cka_c ckb_c vddc vss mux_clock

* ---- cores ----
XMAIN mf mfb ms msb main_p main_n cka_m ckb_m vsrc vdd  vss mux_core
XPOST pf pfb ps psb post_p post_n cka_p ckb_p vsrc vdd  vss mux_core
XPRE  cf cfb cs csb pre_p  pre_n  cka_c ckb_c vsrc vddc vss mux_core

.ends mux
