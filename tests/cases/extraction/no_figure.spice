* inverter, extracted by Magic, with an NMOS finger of a size that has no bare device
.subckt inverter A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=3u l=0.13u pre_layout=0
Cw0 A Y 1e-16
Cw1 A VDD 5e-17
Cw2 A VSS 4e-17
.ends inverter
