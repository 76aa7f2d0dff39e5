* inverter, own extraction that lost Cw3 between VDD and Y
.subckt inverter A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.53p pd=3.53u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=1 m=2
X2 Y A VSS VSS sg13_lv_nmos ad=0.3975p pd=2.78u as=0.3975p ps=2.78u w=1.5u l=0.13u pre_layout=1 m=2
X4 Y VSS cap_cmim w=7u l=7u
Cw0 A Y 5.816e-17
Cw1 A VDD 2.616e-17
Cw2 A VSS 3.2e-17
Cw4 VSS Y 3e-16
Rsubstrate VSS 0 1m
.ends inverter
