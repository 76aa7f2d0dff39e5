* inverter, extracted by Magic, with a capacitor cut short
.subckt inverter A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 A Y
Cw1 A VDD 5e-17
.ends inverter
