* ----------------------------------------------------------------------------
* mux.sp    two source-clocked five-latch 2:1 MUX cores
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
XMN out ph  vsrc vss sg13_lv_nmos w=10u  l=0.13u ng=5  ; about 120 ohm on, less than Rdeg
XMP out ph  vdd  vdd sg13_lv_pmos w=0.15u l=1u  ng=1  ; 5 uA keeper, 1 % of the pair current
.ends mux_ckdrv

* ============================================================================
* Latch and selector
* ============================================================================

* ---- source-clocked latch, transparent while phs is high ----
.subckt mux_latch dp dn qp qn phs phh vsrc vdd vss
* loads
XRLP vdd qp  vss rppd w=1u l=5u                        ; 1.35 kohm, 0.65 V at 0.48 mA
XRLN vdd qn  vss rppd w=1u l=5u                        ; 1.35 kohm, 0.65 V at 0.48 mA
* sense pair
XM1  qn  dp  ss  vss sg13_lv_nmos w=8u l=0.13u ng=4    ; 0.5 mA with the source 0.3 to 0.45 V
XM2  qp  dn  ss  vss sg13_lv_nmos w=8u l=0.13u ng=4    ; 0.5 mA with the source 0.3 to 0.45 V
* hold pair
XM3  qn  qp  sh  vss sg13_lv_nmos w=8u l=0.13u ng=4    ; same current as the sense pair
XM4  qp  qn  sh  vss sg13_lv_nmos w=8u l=0.13u ng=4    ; same current as the sense pair
* degeneration
XRS  ss  ks  vss rppd w=2u l=0.8u                      ; about 140 ohm, sets the current with vsrc
XRH  sh  kh  vss rppd w=2u l=0.8u                      ; about 140 ohm, sets the current with vsrc
* clock drivers
XDS  phs ks  vsrc vdd vss mux_ckdrv
XDH  phh kh  vsrc vdd vss mux_ckdrv
.ends mux_latch

* ---- source-clocked selector, a while pha is high, b while phb is high ----
.subckt mux_select ap an bp bn qp qn pha phb vsrc vdd vss
* loads
XRLP vdd qp  vss rppd w=1u l=5u                        ; 1.35 kohm, 0.65 V at 0.48 mA
XRLN vdd qn  vss rppd w=1u l=5u                        ; 1.35 kohm, 0.65 V at 0.48 mA
* data pair a
XM1  qn  ap  sa  vss sg13_lv_nmos w=8u l=0.13u ng=4    ; as the latch sense pair
XM2  qp  an  sa  vss sg13_lv_nmos w=8u l=0.13u ng=4    ; as the latch sense pair
* data pair b
XM3  qn  bp  sb  vss sg13_lv_nmos w=8u l=0.13u ng=4    ; as the latch sense pair
XM4  qp  bn  sb  vss sg13_lv_nmos w=8u l=0.13u ng=4    ; as the latch sense pair
* degeneration
XRA  sa  ka  vss rppd w=2u l=0.8u                      ; about 140 ohm, sets the current with vsrc
XRB  sb  kb  vss rppd w=2u l=0.8u                      ; about 140 ohm, sets the current with vsrc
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
* MUX
* ============================================================================

.subckt mux ckp ckn vsrc mf mfb ms msb pf pfb ps psb main_p main_n post_p post_n vdd vss

* ---- clock buffers ----
* Two stages from each clock pin, so cka follows ckp and ckb follows ckn. The
* drivers switch near vsrc + Vth, well above mid-rail, so equal edges would
* let go of one source node before the other is caught and bump the outputs.
* The first stage therefore falls a little faster than it rises, for about
* 15 ps of overlap. More overlap lets latch 5 go on sensing after latch 4 has
* opened, which breaks the held level at slow_cold.
XMPI ckp_b ckp vss vss sg13_lv_nmos w=4u  l=0.13u ng=2  ; fast fall, 15 fF pin load
XPPI ckp_b ckp vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=3  ; rise a little slower than the fall
XMNI ckn_b ckn vss vss sg13_lv_nmos w=4u  l=0.13u ng=2  ; fast fall, 15 fF pin load
XPNI ckn_b ckn vdd vdd sg13_lv_pmos w=6u  l=0.13u ng=3  ; rise a little slower than the fall
XMAM cka_m ckp_b vss vss sg13_lv_nmos w=10u l=0.13u ng=5  ; fall a little slower than the rise
XPAM cka_m ckp_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7  ; 100 fF of driver gates in 30 ps
XMBM ckb_m ckn_b vss vss sg13_lv_nmos w=10u l=0.13u ng=5  ; fall a little slower than the rise
XPBM ckb_m ckn_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7  ; 100 fF of driver gates in 30 ps
XMAP cka_p ckp_b vss vss sg13_lv_nmos w=10u l=0.13u ng=5  ; fall a little slower than the rise
XPAP cka_p ckp_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7  ; 100 fF of driver gates in 30 ps
XMBP ckb_p ckn_b vss vss sg13_lv_nmos w=10u l=0.13u ng=5  ; fall a little slower than the rise
XPBP ckb_p ckn_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7  ; 100 fF of driver gates in 30 ps

* ---- cores ----
XMAIN mf mfb ms msb main_p main_n cka_m ckb_m vsrc vdd vss mux_core
XPOST pf pfb ps psb post_p post_n cka_p ckb_p vsrc vdd vss mux_core

.ends mux
