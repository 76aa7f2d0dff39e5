* static_dac: fixed base plus 6-bit binary PMOS array into the ring's top node
.subckt static_dac VDD VSS VBP STATIC0 STATIC1 STATIC2 STATIC3 STATIC4 STATIC5 TOP

* base, always on
XMBASE TOP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u m=90   $ unit 4u/0.5u, 4 uA at tt near weak inversion, base of 90 units

* binary array, gates switched between VBP and VDD
XB0 VDD VSS VBP STATIC0 TOP static_dac_bit units=1
XB1 VDD VSS VBP STATIC1 TOP static_dac_bit units=2
XB2 VDD VSS VBP STATIC2 TOP static_dac_bit units=4
XB3 VDD VSS VBP STATIC3 TOP static_dac_bit units=8
XB4 VDD VSS VBP STATIC4 TOP static_dac_bit units=16
XB5 VDD VSS VBP STATIC5 TOP static_dac_bit units=32
.ends static_dac

.subckt static_dac_bit VDD VSS VBP EN TOP units=1
XMU TOP GATE VDD VDD sg13_lv_pmos w=4u l=0.5u m={units}   $ static unit
XMPT VBP ENB GATE VDD sg13_lv_pmos w=1u l=0.13u m={units} $ one per unit, so the gate follows VBP after a TOP step
XMNT VBP EN GATE VSS sg13_lv_nmos w=0.5u l=0.13u          $ gate switch, DC path only
XMOFF GATE EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u         $ parks the gate at VDD when off
XMPI ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u           $ local inverter
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.36u l=0.13u          $ local inverter
.ends static_dac_bit
