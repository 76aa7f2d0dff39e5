* bare_pmos_w4_l0p13_ng2, extracted by Magic
.subckt bare_pmos_w4_l0p13_ng2 D G S
X0 D G S b sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 S G D b sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 D G 1.192e-17
Cw1 D G 1.192e-17
Cw2 D S 2.046e-16
Cw3 D S 2.046e-16
Cw4 D b 1.335e-17
Cw5 G S 1.192e-17
Cw6 G S 1.192e-17
Cw7 G b 4.542e-17
Cw8 G untied_substrate 4.4666e-16
Cw9 S b 1.936e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends bare_pmos_w4_l0p13_ng2
