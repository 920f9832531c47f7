* ----------------------------------------------------------------------------
* bias.sp    current mirrors and the MUX replica rail
* ----------------------------------------------------------------------------

* ============================================================================
* Swing DAC: one driver mirror output over the 4-bit swing code
* ============================================================================
* Eleven fingers always on and 1, 2, 4 and 8 switched copy the swing diode's
* 4.44 uA a finger: 48.9 uA at code 0 to 116 uA at code 15 in 4.44 uA steps.
* The switches sit in the drains, so every finger's gate and source see the
* diode's. Each is 0.5 um wide per finger, so all drop the same few mV, and
* the floor has an always-on one to match. Longer fingers scale the whole
* DAC down for the pre-driver bias.

.subckt swing_dac out g s0b s1b s2b s3b vdd vss length=2u
XFB   db   g    vdd vdd sg13_lv_pmos w=11u l={length} ng=11 ; eleven fingers, 48.9 uA, the code's floor
XF0   d0   g    vdd vdd sg13_lv_pmos w=1u l={length} ng=1   ; one finger, 4.44 uA, LSB
XF1   d1   g    vdd vdd sg13_lv_pmos w=2u l={length} ng=2   ; two fingers, 8.9 uA
XF2   d2   g    vdd vdd sg13_lv_pmos w=4u l={length} ng=4   ; four fingers, 17.8 uA
XF3   d3   g    vdd vdd sg13_lv_pmos w=8u l={length} ng=8   ; eight fingers, 35.6 uA, MSB
XSB   out  vss  db  vdd sg13_lv_pmos w=5.5u l=0.13u     ; always on, drops as a switch does
XS0   out  s0b  d0  vdd sg13_lv_pmos w=0.5u l=0.13u     ; 0.5 um per finger, equal drops
XS1   out  s1b  d1  vdd sg13_lv_pmos w=1u l=0.13u       ; 0.5 um per finger, equal drops
XS2   out  s2b  d2  vdd sg13_lv_pmos w=2u l=0.13u       ; 0.5 um per finger, equal drops
XS3   out  s3b  d3  vdd sg13_lv_pmos w=4u l=0.13u       ; 0.5 um per finger, equal drops
.ends swing_dac

.subckt bias iref en_pre swing0 swing1 swing2 swing3 ib_clk ib_pre_m ib_pre_p ib_pre_c ib_drv_m ib_drv_p ib_drv_c vsrc vdd vss

* ============================================================================
* Current mirrors
* ============================================================================

* ---- reference ----
* NMOS unit 8u/2u (20 uA at about 0.1 V of overdrive), PMOS unit 4u/2u. The
* PMOS diode needs 0.84 V at slow_cold, which leaves XMPD 0.17 V less drain
* than the reference diode, so every mirror uses 2 um channels.
XMREF iref  iref  vss vss sg13_lv_nmos w=40u l=2u ng=5   ; diode, five units
XMPD  pdiode iref vss vss sg13_lv_nmos w=40u l=2u ng=5   ; 100 uA into the PMOS diode
XPD   pdiode pdiode vdd vdd sg13_lv_pmos w=20u l=2u ng=5 ; diode, five units

* ---- clock buffer output, 100 uA into its load diode ----
XPCLK ib_clk   pdiode vdd vdd sg13_lv_pmos w=20u l=2u ng=5  ; five units

* ---- swing code ----
* The three driver outputs are swing DACs that copy a PMOS diode of nine
* 1u/2u fingers at 40 uA, 4.44 uA a finger, near the 5 uA/um of the units
* above. Every finger keeps the diode's width, because narrower NMOS fingers
* copying the 8 um reference sank 21 to 33 % less over the corners. Main,
* post and pre take the same code, so the driver's de-emphasis and
* pre-shoot in dB hold over it. The DACs sit on the PMOS side, where every
* finger sees about the diode's 0.6 to 0.75 V of drain: an NMOS DAC into
* one shared diode gave 14 % less than its design at code 15 at slow, its
* drains held 0.15 V under its diode's by the PMOS diode above them.
XMPS  psw     iref   vss  vss sg13_lv_nmos w=16u l=2u ng=2    ; two units, 40 uA into the swing diode
XPSW  psw     psw    vdd  vdd sg13_lv_pmos w=9u l=2u ng=9     ; diode, nine fingers, 4.44 uA each
XSIN0 sw0b    swing0 vdd  vdd sg13_lv_pmos w=1u l=0.13u       ; inverter, switch gates low for a one
XSIN1 sw0b    swing0 vss  vss sg13_lv_nmos w=0.5u l=0.13u     ; inverter, switch gates low for a one
XSIN2 sw1b    swing1 vdd  vdd sg13_lv_pmos w=1u l=0.13u       ; inverter, switch gates low for a one
XSIN3 sw1b    swing1 vss  vss sg13_lv_nmos w=0.5u l=0.13u     ; inverter, switch gates low for a one
XSIN4 sw2b    swing2 vdd  vdd sg13_lv_pmos w=1u l=0.13u       ; inverter, switch gates low for a one
XSIN5 sw2b    swing2 vss  vss sg13_lv_nmos w=0.5u l=0.13u     ; inverter, switch gates low for a one
XSIN6 sw3b    swing3 vdd  vdd sg13_lv_pmos w=1u l=0.13u       ; inverter, switch gates low for a one
XSIN7 sw3b    swing3 vss  vss sg13_lv_nmos w=0.5u l=0.13u     ; inverter, switch gates low for a one
XSWM  ib_drv_m psw   sw0b sw1b sw2b sw3b vdd vss swing_dac  ; main tap
XSWP  ib_drv_p psw   sw0b sw1b sw2b sw3b vdd vss swing_dac  ; post tap

* ---- pre-driver outputs, half on the swing code ----
* The pre-drivers take half of the swing code's span: 79 uA at code 0, 101 uA
* at code 11 and 109 uA at code 15 at typical. With 100 uA at every code the
* main pair switches later as its tail grows, and de-emphasis at post code
* 15 fell 0.54 dB from swing code 0 to 15 at slow. Following the whole span
* reversed it (0.70 dB at slow_cold) and left 13 % of the tail in the off
* side at code 0. The quarter-scale DAC copies a diode of its own, because
* its 8 um fingers on psw slowed the driver's wake-up by 22 ns at slow.
XMPT  pswd     iref   vss vss sg13_lv_nmos w=16u l=2u ng=2    ; two units, 40 uA as into psw
XPST  pswd     pswd   vdd vdd sg13_lv_pmos w=9u l=2u ng=9     ; diode, nine fingers as XPSW
XSWD  nsum     pswd   sw0b sw1b sw2b sw3b vdd vss swing_dac length=8u ; quarter scale, 12 to 29 uA
XPFX  nsum     pdiode vdd vdd sg13_lv_pmos w=20u l=8u ng=5    ; five units at quarter scale, 25 uA
XNSD  nsum     nsum   vss vss sg13_lv_nmos w=40u l=2u ng=5    ; diode, five units
XNSM  ppre     nsum   vss vss sg13_lv_nmos w=80u l=2u ng=10   ; ten units, twice the sum
XPPD  ppre     ppre   vdd vdd sg13_lv_pmos w=20u l=2u ng=5    ; diode, five units as pdiode
XPPRM ib_pre_m ppre   vdd vdd sg13_lv_pmos w=20u l=2u ng=5    ; five units
XPPRP ib_pre_p ppre   vdd vdd sg13_lv_pmos w=20u l=2u ng=5    ; five units

* ---- pre-cursor outputs, gated by en_pre ----
* With en_pre low the two mirror gates are parted from ppre and psw and
* pulled to vdd, so the pre tap's pre-driver and DAC diodes get no current.
* Closing a pass gate shares about 0.3 pF of gate with its diode and bumps
* its mirrors, which is why en_pre may change only while the driver is
* disabled. The swing code likewise.
XIPC1 en_prb   en_pre vdd vdd sg13_lv_pmos w=1u l=0.13u        ; inverter
XIPC2 en_prb   en_pre vss vss sg13_lv_nmos w=0.5u l=0.13u      ; inverter
XTPC1 ppre     en_pre gpc vss sg13_lv_nmos w=2u l=0.13u        ; pass gate, no DC current
XTPC2 ppre     en_prb gpc vdd sg13_lv_pmos w=2u l=0.13u        ; pass gate, no DC current
XUPC  gpc      en_pre vdd vdd sg13_lv_pmos w=1u l=0.13u        ; holds the mirror off
XPPRC ib_pre_c gpc    vdd vdd sg13_lv_pmos w=20u l=2u ng=5     ; five units, pre-cursor pre-driver
XTPS1 psw      en_pre gps vss sg13_lv_nmos w=2u l=0.13u        ; pass gate, no DC current
XTPS2 psw      en_prb gps vdd sg13_lv_pmos w=2u l=0.13u        ; pass gate, no DC current
XUPS  gps      en_pre vdd vdd sg13_lv_pmos w=1u l=0.13u        ; holds the mirror off
XSWC  ib_drv_c gps    sw0b sw1b sw2b sw3b vdd vss swing_dac   ; pre tap, copies psw

* ============================================================================
* MUX replica rail
* ============================================================================

* ---- replica latch half, half scale ----
* One side of an active latch pair with its load, degeneration and driver, all
* at half the width or twice the resistance. Its current is forced by XMRI,
* so vrep settles where a latch carries twice that. The devices keep the
* latch's finger width, because a 1 um finger carries about 9 % less than a
* 2 um one at the same bias.
XRR1  vdd  rr1  vss rppd w=1u l=5u                      ; two latch loads in series
XRR2  rr1  rr2  vss rppd w=1u l=5u                      ; two latch loads in series
XRR3  rr2  rr3  vss rppd w=1u l=5u                      ; two latch loads in series
XRR4  rr3  rdrn vss rppd w=1u l=5u                      ; two latch loads in series
XMRP  rdrn vdd  rsrc vss sg13_lv_nmos w=2u l=0.13u ng=2 ; half of a pair device, its 1 um fingers
XRD1  rsrc rd1  vss rppd w=2u l=0.8u                    ; two degenerations in series
XRD2  rd1  rd2  vss rppd w=2u l=0.8u                    ; two degenerations in series
XRD3  rd2  rd3  vss rppd w=2u l=0.8u                    ; two degenerations in series
XRD4  rd3  rdrv vss rppd w=2u l=0.8u                    ; two degenerations in series
XMRS  rdrv vdd  vrep vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; half of a driver NMOS, fingers near its 1 um
XCR   vrep vss cap_cmim w=10u l=10u                      ; holds vrep against follower kick

* ---- replica current ----
* The current is 40 uA from iref plus a diode voltage over an rppd (about
* 82 uA at typical), so it rises where the sheet resistance falls and the swing moves
* less than the load. The rppd share also grows at ss, where the latches lose
* the most swing to slow edges.
XMPA  pa   iref vss  vss sg13_lv_nmos w=8u l=2u ng=1      ; one unit, 20 uA
XPDA  pa   pa   vdd  vdd sg13_lv_pmos w=64u l=2u ng=4     ; diode, wide for drain room in XMPA
XPA   dref pa   vdd  vdd sg13_lv_pmos w=128u l=2u ng=8    ; 40 uA fixed share
XPV   vy   pa   vdd  vdd sg13_lv_pmos w=64u l=2u ng=4     ; 20 uA into XMV1
XMV1  vy   vx   vss  vss sg13_lv_nmos w=6u l=2u ng=1      ; 0.37 to 0.46 V at 20 uA
XMV2  vz   vy   vx   vss sg13_lv_nmos w=128u l=1u ng=4    ; follower, low Vgs for XPV's drain
XRX   vx   vss  vss  rppd w=1u l=19.5u                    ; 5 kohm, 1/R share
XCY   vy   vss  cap_cmim w=5u l=5u                        ; follower loop pole
XPB   vz   vz   vdd  vdd sg13_lv_pmos w=128u l=2u ng=4    ; diode, long to match XPB2
XPB2  dref vz   vdd  vdd sg13_lv_pmos w=128u l=2u ng=4    ; 1/R share into dref

* ---- replica sink ----
* vrep sits at 0.11 to 0.34 V, where XMRI is in triode at ss and would sink
* up to 15 % less than a diode mirror gives. XMRD is therefore not a diode.
* The amplifier holds its drain at vrep and sets both gates, so XMRI copies
* the sum in dref at any vrep.
XMRD  dref gref vss  vss sg13_lv_nmos w=54u l=2u ng=6     ; takes the sum in dref
XMRI  vrep gref vss  vss sg13_lv_nmos w=54u l=2u ng=6     ; replica current, equal to XMRD
XPT   tp   pa   vdd  vdd sg13_lv_pmos w=8u l=2u ng=1      ; 2.5 uA tail, low gm for a small XCG
XPI1  n1   dref tp   vdd sg13_lv_pmos w=16u l=1u ng=2     ; PMOS pair for inputs near vss
XPI2  gref vrep tp   vdd sg13_lv_pmos w=16u l=1u ng=2     ; PMOS pair for inputs near vss
* Loads of 4u/2u gave the operating point enough gain that gmin stepping
* failed at ff -40 C, so they are kept short.
XNL1  n1   n1   vss  vss sg13_lv_nmos w=1u l=0.5u ng=1    ; mirror load, diode
XNL2  gref n1   vss  vss sg13_lv_nmos w=1u l=0.5u ng=1    ; mirror load, short for low gain
XCG   gref dref cap_cmim w=36u l=36u                      ; 1.94 pF Miller around XMRD, dominant pole

* ---- level shifters ----
* vsrc and vrep sit between 0.11 and 0.34 V, too low for an NMOS pair and low
* enough at slow_cold to push a PMOS pair into triode once the sink gate
* climbs to 0.7 V. Matched PMOS followers lift both by one |Vgs| first.
XPFA  shfa  pdiode vdd  vdd sg13_lv_pmos w=4u l=2u ng=1   ; one unit, 20 uA
XPFB  shfb  pdiode vdd  vdd sg13_lv_pmos w=4u l=2u ng=1   ; one unit, 20 uA
XMFA  vss   vsrc   shfa vdd sg13_lv_pmos w=16u l=0.3u ng=8 ; follower, near threshold
XMFB  vss   vrep   shfb vdd sg13_lv_pmos w=16u l=0.3u ng=8 ; follower, near threshold

* ---- error amplifier ----
* A rise of vsrc raises the current of XMA, which the PMOS mirror copies
* into the output, so the sink gate rises.
XMT   otat  iref   vss  vss sg13_lv_nmos w=16u l=2u ng=2  ; two units, 40 uA tail
XMA   oda   shfa   otat vss sg13_lv_nmos w=8u l=2u ng=2   ; 20 uA, long for gain
XMB   sgate shfb   otat vss sg13_lv_nmos w=8u l=2u ng=2   ; 20 uA, long for gain
XPLA  oda   oda    vdd  vdd sg13_lv_pmos w=8u l=1u ng=2    ; mirror load, diode, pole above the loop
XPLB  sgate oda    vdd  vdd sg13_lv_pmos w=8u l=1u ng=2    ; mirror load

* ---- vsrc sink and decoupling ----
* The sink width puts its gate near the mirror diode's level at both
* slow_cold and fast_hot, which keeps the amplifier's systematic offset
* within about 12 mV. A wider sink leaves vsrc 25 mV low at fast_hot.
* Sink and decoupling were halved with the latch current, so the sink runs
* at the same current density and the vsrc pole stays where it was.
XMSK  vsrc  sgate  vss  vss sg13_lv_nmos w=55u l=0.13u ng=11 ; 3.5 mA at 0.15 V of drain, half of 7 mA
XCD   vsrc  vss cap_cmim w=56.6u l=56.6u                 ; 4.8 pF, edge charge of 24 half-size drivers
XCC   sgate vss cap_cmim w=30u l=30u                     ; 1.35 pF, dominant pole, 5 % undershoot at ff -40 C wcs

.ends bias
