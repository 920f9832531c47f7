* ----------------------------------------------------------------------------
* clkbuf.sp    clock input, duty corrector and CML-to-CMOS
* ----------------------------------------------------------------------------

.subckt clkbuf ckin_p ckin_n ib en_clk dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half ckp ckn vdd vss

* ---- input termination -----------------------------------------------------
* The input is DC-coupled and the centre tap has no DC path, so the clock's
* source sets the common mode and none of its current reaches vdd. Accepted
* input: common mode 0.70 to 1.05 V with 0.3 to 0.4 V peak-to-peak per side.
* Below 0.70 V the tail loses its headroom at slow_cold.
XRTP  ckin_p ct vss   rppd w=10u l=1.66u b=0           ; 50 ohm half of the 100 ohm, wide for matching
XRTN  ct ckin_n vss   rppd w=10u l=1.66u b=0           ; 50 ohm half of the 100 ohm, wide for matching
XCCT  ct vss cap_cmim w=80u l=80u                      ; 9.6 pF, 7 ohm at 2.5 GHz against 25 ohm common mode
XWIP  ckin_p vss cparasitic c=20f                      ; wire estimate
XWIN  ckin_n vss cparasitic c=20f                      ; wire estimate

* ---- enable ----------------------------------------------------------------
XMENP en_b en_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; minimum logic
XMENN en_b en_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum logic

* ---- bias mirror -----------------------------------------------------------
* Every mirror device is a row of 1 um by 2 um fingers at 2.5 uA each, so the
* tails are exact finger ratios of the diode. The DAC uses 0.75 um fingers,
* so its weights are exact ratios of each other and its unit is about 3/4 of a
* diode finger.
XWIB  ib vss cparasitic c=25f                          ; mirror gate line across the cell
XMDIO ib ib vss vss sg13_lv_nmos w=40u l=2u ng=40      ; 100 uA diode, 40 unit fingers
XMOFF ib en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; pulls the mirror gate low when off

* ---- CML buffer ------------------------------------------------------------
XMT   tail ib vss vss sg13_lv_nmos w=80u l=2u ng=80    ; 200 uA tail, 80 unit fingers
XM1   bo_n ckin_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4  ; switches fully on 0.3 V per side
XM2   bo_p ckin_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4  ; switches fully on 0.3 V per side
XRLP  vdd bo_p vss rppd w=0.5u l=3.25u b=0             ; 1.8 kohm, 0.36 V swing per side
XRLN  vdd bo_n vss rppd w=0.5u l=3.25u b=0             ; 1.8 kohm, 0.36 V swing per side
XWBP  bo_p vss cparasitic c=10f                        ; wire to both converters
XWBN  bo_n vss cparasitic c=10f                        ; wire to both converters

* ---- duty DAC complements --------------------------------------------------
XMI0P d0_b dcc0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; minimum logic
XMI0N d0_b dcc0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; minimum logic
XMI1P d1_b dcc1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; minimum logic
XMI1N d1_b dcc1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; minimum logic
XMI2P d2_b dcc2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; minimum logic
XMI2N d2_b dcc2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; minimum logic
XMI3P d3_b dcc3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; minimum logic
XMI3N d3_b dcc3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; minimum logic
XMI4P d4_b dcc4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; minimum logic
XMI4N d4_b dcc4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; minimum logic
XMIHP dh_b dcc_half vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum logic
XMIHN dh_b dcc_half vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum logic

* ---- duty DAC --------------------------------------------------------------
* A set bit sinks its current from bo_n and a clear bit from bo_p. The fixed
* half-unit cell on bo_p cancels the odd unit of the binary sum, so code 16
* with dcc_half clear is balanced.
XMS0  s0 ib vss vss sg13_lv_nmos w=0.75u l=2u ng=1     ; LSB, least for 6 % reach at fast
XMS1  s1 ib vss vss sg13_lv_nmos w=1.5u l=2u ng=2      ; 2 units
XMS2  s2 ib vss vss sg13_lv_nmos w=3u l=2u ng=4        ; 4 units
XMS3  s3 ib vss vss sg13_lv_nmos w=6u l=2u ng=8        ; 8 units
XMS4  s4 ib vss vss sg13_lv_nmos w=12u l=2u ng=16      ; MSB, 16 units
XMSHA sh_m ib vss vss sg13_lv_nmos w=0.75u l=2u ng=1   ; half unit, two fingers in series
XMSHB sh ib sh_m vss sg13_lv_nmos w=0.75u l=2u ng=1    ; half unit, two fingers in series
XMSFA sf_m ib vss vss sg13_lv_nmos w=0.75u l=2u ng=1   ; fixed half unit, two in series
XMSFB sf ib sf_m vss sg13_lv_nmos w=0.75u l=2u ng=1    ; fixed half unit, two in series

* steering switches
XMW0N bo_n dcc0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; small cell, least drain load
XMW0P bo_p d0_b s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; small cell, least drain load
XMW1N bo_n dcc1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; small cell, least drain load
XMW1P bo_p d1_b s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; small cell, least drain load
XMW2N bo_n dcc2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; small cell, least drain load
XMW2P bo_p d2_b s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; small cell, least drain load
XMW3N bo_n dcc3 s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; 8 units, 15 uA
XMW3P bo_p d3_b s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; 8 units, 15 uA
XMW4N bo_n dcc4 s4 vss sg13_lv_nmos w=1u l=0.13u ng=1       ; 16 units, 30 uA
XMW4P bo_p d4_b s4 vss sg13_lv_nmos w=1u l=0.13u ng=1       ; 16 units, 30 uA
XMWHN bo_n dcc_half sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small cell, least drain load
XMWHP bo_p dh_b sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; small cell, least drain load
XMWF  bo_p vdd sf vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; always on, matches the switches

* ---- CML-to-CMOS converters ------------------------------------------------
* Two equal mirror-load converters with swapped inputs. Each is slower on the
* edge that waits for its mirror, and the first cross-coupled pair below
* takes that edge from both, so the asymmetry cancels between ckp and ckn.
XMTA  ta ib vss vss sg13_lv_nmos w=60u l=2u ng=60      ; 150 uA tail, 60 unit fingers
XMA1  ma bo_p ta vss sg13_lv_nmos w=4u l=0.13u ng=2    ; switches fully on 0.36 V per side
XMA2  ca bo_n ta vss sg13_lv_nmos w=4u l=0.13u ng=2    ; switches fully on 0.36 V per side
XMA3  ma ma vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     ; mirror, output rests near mid-rail
XMA4  ca ma vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     ; mirror, output rests near mid-rail

XMTB  tb ib vss vss sg13_lv_nmos w=60u l=2u ng=60      ; 150 uA tail, 60 unit fingers
XMB1  mb bo_n tb vss sg13_lv_nmos w=4u l=0.13u ng=2    ; switches fully on 0.36 V per side
XMB2  cb bo_p tb vss sg13_lv_nmos w=4u l=0.13u ng=2    ; switches fully on 0.36 V per side
XMB3  mb mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     ; mirror, output rests near mid-rail
XMB4  cb mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     ; mirror, output rests near mid-rail

* parking
* Both converter outputs are pulled high, the way the unbiased mirrors drift,
* so nothing fights and no current flows. The first gate of the ckp side
* then forces ckp low and the ckn side passes ckn high.
XMPKA ca en_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; holds ca high when off
XMPKB cb en_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; holds cb high when off

* ---- CMOS drivers ----------------------------------------------------------
* Four stages, so a rising and a falling output each pass two PMOS and two
* NMOS edges and the P to N strength ratio cancels over temperature. The
* first stage is a NAND on both sides, the ckn side with its enable tied
* high. Its PMOS is wider than 2:1 to balance the weak NMOS of the keeper.
XMP1A xa ca vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1      ; light load on the converter
XMQ1A xa en_clk vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1  ; enable input of the gate
XMN1A xa ca n1a vss sg13_lv_nmos w=1.4u l=0.13u ng=1      ; stack of two, as 0.7 um
XMR1A n1a en_clk vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; stack of two, as 0.7 um
XMP2A ya xa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2        ; fan-out of three
XMN2A ya xa vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1      ; fan-out of three
XMP3A za ya vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4        ; fan-out of three
XMN3A za ya vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2      ; fan-out of three
XMP4A ckp za vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10     ; 150 fF in under 50 ps
XMN4A ckp za vss vss sg13_lv_nmos w=9u l=0.13u ng=4       ; 150 fF in under 50 ps

XMP1B xb cb vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1      ; light load on the converter
XMQ1B xb vdd vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1     ; matches the enable input
XMN1B xb cb n1b vss sg13_lv_nmos w=1.4u l=0.13u ng=1      ; stack of two, as 0.7 um
XMR1B n1b vdd vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1    ; matches the enable input
XMP2B yb xb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2        ; fan-out of three
XMN2B yb xb vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1      ; fan-out of three
XMP3B zb yb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4        ; fan-out of three
XMN3B zb yb vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2      ; fan-out of three
XMP4B ckn zb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10     ; 150 fF in under 50 ps
XMN4B ckn zb vss vss sg13_lv_nmos w=9u l=0.13u ng=4       ; 150 fF in under 50 ps

* cross-coupled pairs
* The first pair holds each side until the other converter has switched too,
* so both output edges follow the slower converter edge and ckp and ckn stay
* complements. Its NMOS width trims the skew between the corners.
XMKP1 xa xb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1      ; near the first stage
XMKN1 xa xb vss vss sg13_lv_nmos w=0.33u l=0.13u ng=1     ; sets the skew balance
XMKP2 xb xa vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1      ; near the first stage
XMKN2 xb xa vss vss sg13_lv_nmos w=0.33u l=0.13u ng=1     ; sets the skew balance
XMKP3 za zb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; a quarter of the third stage
XMKN3 za zb vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1      ; a quarter of the third stage
XMKP4 zb za vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; a quarter of the third stage
XMKN4 zb za vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1      ; a quarter of the third stage

XWOP  ckp vss cparasitic c=5f                          ; wire estimate to the pin
XWON  ckn vss cparasitic c=5f                          ; wire estimate to the pin

.ends clkbuf
