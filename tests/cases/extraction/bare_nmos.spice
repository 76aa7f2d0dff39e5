* bare_nmos_w1p5_l0p13_ng1, extracted by Magic
.subckt bare_nmos_w1p5_l0p13_ng1 D G S
X0 D G S b sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
Cw0 D G 9e-18
Cw1 D S 1.5345e-16
Cw2 G S 9e-18
Cw3 G b 7.6305e-16
.ends bare_nmos_w1p5_l0p13_ng1
