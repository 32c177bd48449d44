* a small extraction in Magic's form, written for the finger merge's tests
.subckt pair out in ctl avdd avss
X0 out in avss avss sg13_lv_nmos ad=0.34p pd=2.68u as=0.6p ps=4.2u w=1u l=0.5u pre_layout=0
X1 avss in out avss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X2 out in avss avss sg13_lv_nmos ad=0.34p pd=2.68u as=0.6p ps=4.2u w=1u l=0.5u pre_layout=0
X3 out ctl avdd avdd sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
X4 out in avss avss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.5u pre_layout=0
X5 out ctl avdd avdd sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u
+ l=0.13u pre_layout=0
C0 out avss 1.5f
C1 in out 0.02f
.ends
