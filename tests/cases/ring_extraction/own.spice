* ring, own
.subckt ring VDD VSS TOP OUT
X0 n2 n1 VSS VSS sg13_lv_nmos w=2u l=0.13u pre_layout=1
Cw0 n1 VSS 2e-15
Cw1 n1 n2 0.5e-15
Cw2 n2 VSS 3e-15
Cw3 n3 VSS 4e-15
Cw4 iso1 VSS 1e-15
Cw5 ac VSS 1e-15
Cw6 iso2 VSS 1e-15
Cw7 b1 VSS 1e-15
Cw8 outgate VSS 1e-15
Cw9 OUT VSS 1e-15
Cw10 TOP VSS 1e-14
.ends ring
