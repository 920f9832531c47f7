* latch pair, extracted by Magic
.subckt pair inp inn outp outn tail vdd vss
X0 outn inp tail vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 tail inp outn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 outp inn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 outn inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 vdd vss outp vss rppd l=5u w=1u b=0
X5 tail inn outp vss sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 vdd vss outn vss rppd l=5u w=1u b=0
X7 outp vdd vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=1u pre_layout=0
X8 outn inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
Cw0 outp outn 1.2e-15
Cw1 tail vss 4.5e-15
Rfloat0 net_1_2 0 1e15
.ends
