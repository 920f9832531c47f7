* ----------------------------------------------------------------------------
* driver.sp    three-tap CML output driver with post and pre DACs
* ----------------------------------------------------------------------------
* The main pair sinks 5.46 mA. The cross-connected post and pre pairs sink
* binary DACs of 4 and 3 bits with a 171 uA LSB (Imain/32), so they subtract
* the previous and the next bit. Every tail and DAC branch is sized at 8 um
* per 100 uA, which the diodes carry. Each DAC switch is scaled with its
* branch and each DAC diode carries a replica switch, so every switch drops
* the same voltage and the branch ratios hold. The diodes are narrowed by 3 %
* because the tails run at a lower drain voltage than the diodes and would
* otherwise sink 3 % less. Size the tails and branches from the 8 um and not
* from the diodes' 7.75 um, or the 3 % is lost.

.subckt driver main_p main_n post_p post_n pre_p pre_n ib_main ib_post ib_pre en_drv en_pre
+ post0 post1 post2 post3 pre0 pre1 pre2 outp outn vdd vss

* ---- back-terminations ----
* 260 ohm/sq over 3.58/20 squares plus 3.5 ohm of heads is 50 ohm at typical
XRP   outp    vdd     vss  rppd w=20u l=3.58u                     ; 50 ohm, carries up to 9.2 mA
XRN   outn    vdd     vss  rppd w=20u l=3.58u                     ; 50 ohm, carries up to 9.2 mA

* ---- enable ----
* The tail gates sit near mid-rail at slow_cold, where both halves of a
* transmission gate are weak. The pass gates are made wide enough that the
* diode's 100 uA, and not their resistance, sets the wake-up time.
XMI1  en_b    en_drv  vdd  vdd  sg13_lv_pmos w=8u l=0.13u         ; inverter, drives 41 um of pass gate
XMI2  en_b    en_drv  vss  vss  sg13_lv_nmos w=4u l=0.13u         ; inverter, drives 41 um of pass gate

* ---- main tap ----
XMBM  ib_main ib_main vss  vss  sg13_lv_nmos w=7.75u l=0.5u ng=4  ; diode, 100 uA at 13 uA/um
XMGM1 ib_main en_drv  nbm  vss  sg13_lv_nmos w=27u l=0.13u        ; pass gate, 16 um of tail per um
XMGM2 ib_main en_b    nbm  vdd  sg13_lv_pmos w=27u l=0.13u        ; pass gate, 16 um of tail per um
XMGM3 nbm     en_b    vss  vss  sg13_lv_nmos w=1u l=0.13u         ; holds the tail off
XMMT  tm      nbm     vss  vss  sg13_lv_nmos w=436.8u l=0.5u ng=224 ; 5.46 mA, 1.95 um fingers as the diode's
XMMP  outn    main_p  tm   vss  sg13_lv_nmos w=60u l=0.13u ng=15  ; 91 uA/um as at 8 mA
XMMN  outp    main_n  tm   vss  sg13_lv_nmos w=60u l=0.13u ng=15  ; 91 uA/um as at 8 mA

* ---- post tap, cross-connected ----
XMPP  outp    post_p  tp   vss  sg13_lv_nmos w=32u l=0.13u ng=8   ; half the main pair for 2.56 mA
XMPN  outn    post_n  tp   vss  sg13_lv_nmos w=32u l=0.13u ng=8   ; half the main pair for 2.56 mA

* ---- post DAC bias ----
XMBP  ib_post ib_post sr   vss  sg13_lv_nmos w=7.75u l=0.5u ng=4  ; diode, 100 uA at 13 uA/um
XMSR  sr      vdd     vss  vss  sg13_lv_nmos w=2u l=0.13u         ; replica of the branch switches
XMGP1 ib_post en_drv  nbp  vss  sg13_lv_nmos w=14u l=0.13u        ; pass gate, 15 um of DAC per um
XMGP2 ib_post en_b    nbp  vdd  sg13_lv_pmos w=14u l=0.13u        ; pass gate, 15 um of DAC per um
XMGP3 nbp     en_b    vss  vss  sg13_lv_nmos w=1u l=0.13u         ; holds the DAC off

* ---- post DAC branches ----
XMD0  tp      nbp     s0   vss  sg13_lv_nmos w=13.65u l=0.5u ng=7 ; 171 uA, LSB
XMD1  tp      nbp     s1   vss  sg13_lv_nmos w=27.3u l=0.5u ng=14 ; 341 uA
XMD2  tp      nbp     s2   vss  sg13_lv_nmos w=54.6u l=0.5u ng=28 ; 683 uA
XMD3  tp      nbp     s3   vss  sg13_lv_nmos w=109.2u l=0.5u ng=56 ; 1.37 mA, MSB
XMS0  s0      post0   vss  vss  sg13_lv_nmos w=3.41u l=0.13u      ; 1.71 x replica
XMS1  s1      post1   vss  vss  sg13_lv_nmos w=6.82u l=0.13u ng=2 ; 3.41 x replica
XMS2  s2      post2   vss  vss  sg13_lv_nmos w=13.64u l=0.13u ng=4 ; 6.82 x replica
XMS3  s3      post3   vss  vss  sg13_lv_nmos w=27.28u l=0.13u ng=8 ; 13.6 x replica

* ---- pre tap, cross-connected ----
XMCP  outp    pre_p   tc   vss  sg13_lv_nmos w=16u l=0.13u ng=4   ; half the post pair for 1.19 mA
XMCN  outn    pre_n   tc   vss  sg13_lv_nmos w=16u l=0.13u ng=4   ; half the post pair for 1.19 mA

* ---- pre DAC bias ----
* The pre DAC takes en_pre through its own inverter, so the pre tap can stay
* off while the other two taps run.
XMIC1 en_pc   en_pre  vdd  vdd  sg13_lv_pmos w=2u l=0.13u         ; inverter, drives 8 um of gate
XMIC2 en_pc   en_pre  vss  vss  sg13_lv_nmos w=1u l=0.13u         ; inverter, drives 8 um of gate
XMBC  ib_pre  ib_pre  src  vss  sg13_lv_nmos w=7.75u l=0.5u ng=4  ; diode, 100 uA at 13 uA/um
XMSRC src     vdd     vss  vss  sg13_lv_nmos w=2u l=0.13u         ; replica of the branch switches
XMGC1 ib_pre  en_pre  nbc  vss  sg13_lv_nmos w=7u l=0.13u         ; pass gate, 14 um of DAC per um
XMGC2 ib_pre  en_pc   nbc  vdd  sg13_lv_pmos w=7u l=0.13u         ; pass gate, 14 um of DAC per um
XMGC3 nbc     en_pc   vss  vss  sg13_lv_nmos w=1u l=0.13u         ; holds the DAC off

* ---- pre DAC branches ----
XMDC0 tc      nbc     sc0  vss  sg13_lv_nmos w=13.65u l=0.5u ng=7 ; 171 uA, LSB
XMDC1 tc      nbc     sc1  vss  sg13_lv_nmos w=27.3u l=0.5u ng=14 ; 341 uA
XMDC2 tc      nbc     sc2  vss  sg13_lv_nmos w=54.6u l=0.5u ng=28 ; 683 uA, MSB
XMSC0 sc0     pre0    vss  vss  sg13_lv_nmos w=3.41u l=0.13u      ; 1.71 x replica
XMSC1 sc1     pre1    vss  vss  sg13_lv_nmos w=6.82u l=0.13u ng=2 ; 3.41 x replica
XMSC2 sc2     pre2    vss  vss  sg13_lv_nmos w=13.64u l=0.13u ng=4 ; 6.82 x replica

.ends driver
