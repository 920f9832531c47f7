* ----------------------------------------------------------------------------
* predriver.sp    three-stage tapered CML pre-driver
* ----------------------------------------------------------------------------
* Stage currents step by about 1.5 (0.25, 0.40, 0.58 mA) at 0.5 V per side
* with ib at 100 uA. ib follows half of the swing code's span (79 to 109 uA
* at typical), so the swing keeps pace with the driver pair's tail. Every
* tail mirrors ib at 25 uA/um with L = 0.5 um. en_drv low parts the tail
* gates from the diode and grounds them, so the rppd loads pull every output
* to vdd.

.subckt predriver in_p in_n ib en_drv out_p out_n vdd vss

* ---- bias and enable ----
XMB   ib     ib     vss    vss  sg13_lv_nmos w=4u l=0.5u ng=2    ; diode, 100 uA at 25 uA/um
XMI1  en_b   en_drv vdd    vdd  sg13_lv_pmos w=2u l=0.13u        ; inverter, drives 8 um of pass gate
XMI2  en_b   en_drv vss    vss  sg13_lv_nmos w=1u l=0.13u        ; inverter, drives 8 um of pass gate
XMT1  ib     en_drv nbias  vss  sg13_lv_nmos w=8u l=0.13u        ; pass gate, wide for the mid-rail tail gates
XMT2  ib     en_b   nbias  vdd  sg13_lv_pmos w=8u l=0.13u        ; pass gate, wide for the mid-rail tail gates
XMT3  nbias  en_b   vss    vss  sg13_lv_nmos w=1u l=0.13u        ; holds the tails off

* ---- stage 1 ----
XR1P  vdd    a_p    vss         rppd w=1u l=7.35u                ; 1980 ohm, 0.5 V at 0.25 mA
XR1N  vdd    a_n    vss         rppd w=1u l=7.35u                ; 1980 ohm, 0.5 V at 0.25 mA
XM1P  a_n    in_p   t1     vss  sg13_lv_nmos w=3.5u l=0.13u ng=2 ; 3.5 fF input, switches at 0.55 V
XM1N  a_p    in_n   t1     vss  sg13_lv_nmos w=3.5u l=0.13u ng=2 ; 3.5 fF input, switches at 0.55 V
XM1T  t1     nbias  vss    vss  sg13_lv_nmos w=10.1u l=0.5u ng=5 ; 0.25 mA
XW1P  a_p    vss                cparasitic c=2f                  ; wire estimate
XW1N  a_n    vss                cparasitic c=2f                  ; wire estimate

* ---- stage 2 ----
XR2P  vdd    b_p    vss         rppd w=1u l=4.57u                ; 1258 ohm, 0.5 V at 0.40 mA
XR2N  vdd    b_n    vss         rppd w=1u l=4.57u                ; 1258 ohm, 0.5 V at 0.40 mA
XM2P  b_n    a_p    t2     vss  sg13_lv_nmos w=5.2u l=0.13u ng=2 ; 1.5 x stage 1
XM2N  b_p    a_n    t2     vss  sg13_lv_nmos w=5.2u l=0.13u ng=2 ; 1.5 x stage 1
XM2T  t2     nbias  vss    vss  sg13_lv_nmos w=15.9u l=0.5u ng=8 ; 0.40 mA
XW2P  b_p    vss                cparasitic c=3f                  ; wire estimate
XW2N  b_n    vss                cparasitic c=3f                  ; wire estimate

* ---- stage 3 ----
XR3P  vdd    out_p  vss         rppd w=1u l=3.06u                ; 866 ohm, 0.5 V at 0.58 mA
XR3N  vdd    out_n  vss         rppd w=1u l=3.06u                ; 866 ohm, 0.5 V at 0.58 mA
XM3P  out_n  b_p    t3     vss  sg13_lv_nmos w=7.6u l=0.13u ng=3 ; 1.5 x stage 2
XM3N  out_p  b_n    t3     vss  sg13_lv_nmos w=7.6u l=0.13u ng=3 ; 1.5 x stage 2
XM3T  t3     nbias  vss    vss  sg13_lv_nmos w=23.1u l=0.5u ng=11 ; 0.58 mA, sized to the 60 um driver pair

* ---- route to the driver ----
XW3P  out_p  vss                cparasitic c=15f                 ; 150 um route to the driver pair
XW3N  out_n  vss                cparasitic c=15f                 ; 150 um route to the driver pair

.ends predriver
