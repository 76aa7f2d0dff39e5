* reference_mirror: IREF input, IBIAS for the static DAC servo, trimmed VBN and VCN for the dynamic DAC
.subckt reference_mirror VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBIAS VBN VCN

* input diode and cascoded copies
* The input diode has no cascode of its own, so IREF sits at one VGS (about 0.5 V). The
* copies are cascoded from a resistor branch that puts their VDS close to the input VGS.
XMIN IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u                 $ input unit, 20 uA near 0.5 V
XRCAS VDD VCASN VSS rhigh w=0.5u l=7u                         $ about 20 kohm, 18 uA so VCASN shrugs off the IBIAS node's swing
XMCASD VCASN VCASN VSS VSS sg13_lv_nmos w=1.2u l=8u ng=3      $ three long narrow fingers put VCASN near 0.9 V

* 1:8 copy sunk from the static DAC servo
XMCOPY XCOPY IREF VSS VSS sg13_lv_nmos w=16u l=1u ng=8        $ eight input units, 160 uA
XMCOPYC IBIAS VCASN XCOPY VSS sg13_lv_nmos w=16u l=0.5u ng=4  $ cascode, 40 uA a finger, light on the servo's sense node

* 1:2 copy into the dynamic reference's own VBP diode
XMCOPYD YCOPY IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=2        $ two input units, 40 uA
XMCOPYDC VBP VCASN YCOPY VSS sg13_lv_nmos w=8u l=0.5u ng=2    $ cascode, 20 uA a finger like the input
XMVBP VBP VBP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10         $ ten static DAC units (4u/0.5u), 4 uA each

* dynamic reference, base of 26 legs plus binary trim
XMBASE VBN VBP VDD VDD sg13_lv_pmos w=39.78u l=0.5u ng=26     $ 26 legs of 1.53u/0.5u, one array unit current each, full scale in step with the ring current
XTRIM0 VDD VSS VBP TRIM0 VBN reference_trim_leg w=1.53u ng=1  $ 1 leg
XTRIM1 VDD VSS VBP TRIM1 VBN reference_trim_leg w=3.06u ng=2  $ 2 legs
XTRIM2 VDD VSS VBP TRIM2 VBN reference_trim_leg w=6.12u ng=4  $ 4 legs
XTRIM3 VDD VSS VBP TRIM3 VBN reference_trim_leg w=12.24u ng=8 $ 8 legs
XTRIM4 VDD VSS VBP TRIM4 VBN reference_trim_leg w=24.48u ng=16 $ 16 legs

* dynamic cascode bias
* Fed from VBP rather than a resistor, so VCN does not follow the supply.
XMCNP VCN VBP VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8          $ eight static units, 32 uA so VCN charges the cascode gates quickly
XMCND VCN VCN VSS VSS sg13_lv_nmos w=1.6u l=1u               $ puts the array unit VDS near 0.29 V at tt

* cascoded diode, 42 array units
* The array sources are two 0.8u/4u halves in series, which carry about 10% less than one
* 0.8u/8u at the same VGS, so the diode and the detector are split the same way.
XMDIODE YDIODE VBN ZDIODE VSS sg13_lv_nmos w=33.6u l=4u ng=42   $ 42 array sources (two 0.8u/4u in series), same density as the array at T = 16
XMDIODELOW ZDIODE VBN VSS VSS sg13_lv_nmos w=33.6u l=4u ng=42   $ their halves at VSS
XMDIODEC VBN VCN YDIODE VSS sg13_lv_nmos w=84u l=1u ng=42     $ 42 array cascodes (2u/1u)

* start-up kick on VBN
* The legs alone would take about 60 ns to charge the array gates. A PMOS kick charges VBN
* until five array units out-pull two legs, which is 40% of their final current at T = 16
* and 64% at T = 0, and stays off in steady state.
XMDET KICK VBN ZDET VSS sg13_lv_nmos w=4u l=4u ng=5            $ five array sources (two 0.8u/4u in series)
XMDETLOW ZDET VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=5          $ their halves at VSS
XMDETLOAD KICK VBP VDD VDD sg13_lv_pmos w=3.06u l=0.5u ng=2   $ two legs
XMKICKP KICKB KICK VDD VDD sg13_lv_pmos w=0.5u l=0.13u        $ inverter, minimum
XMKICKN KICKB KICK VSS VSS sg13_lv_nmos w=0.36u l=0.13u       $ inverter, minimum
XMKICK VBN KICKB VDD VDD sg13_lv_pmos w=2u l=0.5u             $ a few hundred uA into the array gates

* start-up kick on IREF
* The reference rises with the supply and alone would need about 28 ns to charge the pin
* and the mirror gates. A PMOS charges IREF until a copy of the input current outpulls
* the resistor, about 60% of 20 uA at tt, and stays off in steady state.
XMSTARTC START IREF VSS VSS sg13_lv_nmos w=2u l=1u            $ one input unit, 20 uA in steady state
XRSTART VDD START VSS rppd w=0.5u l=95u                       $ about 46 kohm, threshold near 12 uA, rppd for its small spread
XMSTARTP STARTB START VDD VDD sg13_lv_pmos w=0.5u l=0.13u     $ inverter, minimum
XMSTARTN STARTB START VSS VSS sg13_lv_nmos w=0.36u l=0.13u    $ inverter, minimum
XMSTART IREF STARTB VDD VDD sg13_lv_pmos w=2u l=0.5u          $ narrower leaves a slow tail at ss_hot, wider overshoots at ss_cold

* wire loads
XCVBP VBP VSS cparasitic c=10f
XCVBN VBN VSS cparasitic c=10f
XCVCN VCN VSS cparasitic c=10f
.ends reference_mirror

* one trim bit, PMOS legs whose gates sit at VBP when on and at VDD when off
.subckt reference_trim_leg VDD VSS VBP EN OUT w=1.53u ng=1
XMLEG OUT GATE VDD VDD sg13_lv_pmos w={w} l=0.5u ng={ng}     $ legs of 1.53u/0.5u
XMPT VBP ENB GATE VDD sg13_lv_pmos w=1u l=0.13u               $ gate switch, no DC current
XMNT VBP EN GATE VSS sg13_lv_nmos w=0.5u l=0.13u              $ gate switch, no DC current
XMOFF GATE EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u             $ parks the gate at VDD when off
XMPI ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u               $ local inverter, minimum
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.36u l=0.13u              $ local inverter, minimum
.ends reference_trim_leg
