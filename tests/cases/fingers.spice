* pair, extracted by Magic
.subckt pair out tail bias avss
X0 out bias tail avss sg13_lv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.3u pre_layout=0
X1 tail bias out avss sg13_lv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.3u pre_layout=0
X2 avss avss avss avss sg13_lv_nmos ad=1.33p pd=7.38u as=0 ps=0 w=7u l=2u pre_layout=0
X3 tail bias avss avss sg13_lv_nmos ad=2.38p pd=14.68u as=1.33p ps=7.38u w=7u l=2u pre_layout=0
Cw0 avss out 4.5e-15
Cw1 tail out 3.9e-16
.ends pair
