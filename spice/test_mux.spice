* test_mux: steers the dynamic DAC output to the ring's top node or to the test pin
.subckt test_mux VDD VSS TEST_EN IN TOP TEST

* local inverter
XMPI TEST_ENB TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u       $ drives two gates of a few fF
XMNI TEST_ENB TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ drives two gates of a few fF

* IN to TOP, closed while TEST_EN is low
* The gates are longer than minimum to keep the off leakage at ff_hot well under 0.2% of code 7.
XMNTOP IN TEST_ENB TOP VSS sg13_lv_nmos w=4u l=0.2u           $ carries the low half of the 0.35 to 1.1 V range
XMPTOP IN TEST_EN TOP VDD sg13_lv_pmos w=16u l=0.2u           $ carries the top node range, R_on a few hundred ohm

* IN to TEST, closed while TEST_EN is high
XMNTEST IN TEST_EN TEST VSS sg13_lv_nmos w=4u l=0.2u          $ same as the top gate so both paths drop alike
XMPTEST IN TEST_ENB TEST VDD sg13_lv_pmos w=16u l=0.2u        $ same as the top gate so both paths drop alike
.ends test_mux
