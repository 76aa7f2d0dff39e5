* inverter, extracted by Magic, the devices and capacitors in another order
.subckt inverter A Y VDD VSS
X3 Y A VSS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X0 Y A VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 Y VSS cap_cmim w=7u l=7u
Cw5 VSS A 1e-17
Cw4 VSS Y 3e-16
Cw3 Y VDD 2e-16
Cw2 VSS A 4e-17
Cw1 VDD A 5e-17
Cw0 Y A 1e-16
Rsubstrate VSS 0 1m
.ends inverter
