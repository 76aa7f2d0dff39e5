* static_dac: fixed base plus 6-bit binary PMOS array into the ring's top node, servoed gate bias
.subckt static_dac VDD VSS IBIAS STATIC0 STATIC1 STATIC2 STATIC3 STATIC4 STATIC5 TOP

* The servo's two loop outputs leave and re-enter through its ports, so the block bench can
* break each loop with the same cells.
XSERVO VDD VSS IBIAS TOP VBPS VBPS VCAS VCAS static_dac_servo
XARRAY VDD VSS VBPS STATIC0 STATIC1 STATIC2 STATIC3 STATIC4 STATIC5 TOP static_dac_array
.ends static_dac

.subckt static_dac_array VDD VSS VBPS STATIC0 STATIC1 STATIC2 STATIC3 STATIC4 STATIC5 TOP

* base, always on
XMBASE TOP VBPS VDD VDD sg13_lv_pmos w=4u l=0.5u m=90   $ unit 4u/0.5u near weak inversion, base of 90 units

* binary array, gates switched between VBPS and VDD
XB0 VDD VSS VBPS STATIC0 TOP static_dac_bit units=1
XB1 VDD VSS VBPS STATIC1 TOP static_dac_bit units=2
XB2 VDD VSS VBPS STATIC2 TOP static_dac_bit units=4
XB3 VDD VSS VBPS STATIC3 TOP static_dac_bit units=8
XB4 VDD VSS VBPS STATIC4 TOP static_dac_bit units=16
XB5 VDD VSS VBPS STATIC5 TOP static_dac_bit units=32

* gate bias routing over the array
XCWBPS VBPS VSS cparasitic c=50f
.ends static_dac_array

.subckt static_dac_bit VDD VSS VBPS EN TOP units=1
XMU TOP GATE VDD VDD sg13_lv_pmos w=4u l=0.5u m={units}   $ static unit
XMPT VBPS ENB GATE VDD sg13_lv_pmos w=1u l=0.13u m={units} $ one per unit, so the gate follows VBPS after a TOP step
XMNT VBPS EN GATE VSS sg13_lv_nmos w=0.5u l=0.13u          $ gate switch, DC path only
XMOFF GATE EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u         $ parks the gate at VDD when off
XMPI ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u           $ local inverter
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.36u l=0.13u          $ local inverter

* Dummy gates take the unit gates' place on VBPS while the bit is off, so the servo loop sees
* the same load at every code.
XMDUMMY VDD DUMMY VDD VDD sg13_lv_pmos w=4u l=0.5u m={units}   $ one unit gate each
XMDPT VBPS EN DUMMY VDD sg13_lv_pmos w=1u l=0.13u m={units}    $ as the unit gate switch
XMDNT VBPS ENB DUMMY VSS sg13_lv_nmos w=0.5u l=0.13u           $ as the unit gate switch
XMDOFF DUMMY ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u           $ parks the dummy gates at VDD when on
.ends static_dac_bit

* Array gate servo. The follower holds the replica's drain at TOP through a cascode, and the
* main stage drives VBPS until the replica current above IBIAS matches the reference current
* in the sense diode. Every array unit then carries what a replica unit does, IBIAS plus about
* 24 uA of servo current shared by 32 units (5.7 uA at tt), at any headroom.
.subckt static_dac_servo VDD VSS IBIAS TOP VBPS DRIVE VCAS FOLLOW

* replica and its cascode
XMREP REPLICA VBPS VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32   $ 32 array units as fingers, so each unit carries IBIAS/32 for the drawn ring; shared drains keep the node light
XMCAS IBIAS VCAS REPLICA REPLICA sg13_lv_pmos w=96u l=0.13u ng=16 $ own well, wide for a VSG that lets the replica drain reach 0.64 V (ss, 0.50 V headroom)

* reference current
XRREF VDD REF VSS rppd w=0.5u l=180u                          $ about 95 kohm, 8 uA at tt, rppd for its small spread
XMREFN REF REF VSS VSS sg13_lv_nmos w=2u l=1u ng=2            $ reference diode, two 1u fingers

* main stage, replica current above IBIAS raises VBPS
XMSENSE IBIAS IBIAS VSS VSS sg13_lv_nmos w=3u l=0.3u ng=2     $ 20 uA, holds IBIAS near 0.5 V (ss_cold), above the IBIAS sink's compliance and under the cascode
XMSENSEM SENSE IBIAS VSS VSS sg13_lv_nmos w=3u l=0.3u ng=2    $ turns the sense current up
XMSENSEP SENSE SENSE VDD VDD sg13_lv_pmos w=2u l=0.15u ng=2   $ mirror input, short for a fast mirror
XMUP DRIVE SENSE VDD VDD sg13_lv_pmos w=5.5u l=0.15u ng=5     $ 2.75 times the sense current, loop gain against margin at ss_cold
XMDOWN DRIVE REF VSS VSS sg13_lv_nmos w=15u l=1u ng=15        $ 7.5 reference diodes, 60 uA, sets the sense current

* follower bias from two array units, so its speed follows the servoed unit current
XMFBIASP FBIAS VBPS VDD VDD sg13_lv_pmos w=4u l=0.5u m=2       $ two array units, about 8 uA
XMFBIASN FBIAS FBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=4       $ follower bias diode

* follower, a common-gate pair that raises VCAS while TOP is above the replica drain
XMFOLLOWR GATE GATE REPLICA REPLICA sg13_lv_pmos w=3u l=0.25u ng=2 $ diode on the replica drain, own well, short so its sink keeps 0.12 V at TOP = 0.64 V
XMFOLLOWT FOLLOW GATE TOP TOP sg13_lv_pmos w=3u l=0.25u ng=2  $ common gate on TOP, own well, takes 6 uA from TOP
XMSINKR GATE FBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=3        $ 6 uA, three quarters of the bias diode
XMSINKT FOLLOW FBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=3      $ matches the other sink
XCFOLLOW FOLLOW VSS cap_cmim w=4.5u l=4.5u                    $ about 30 fF, holds the follower under the main loop's crossover

* wire and well loads
XCWREPLICA REPLICA VSS cparasitic c=10f
XCWELLREPLICA REPLICA VSS cparasitic c=40f                    $ n-wells of XMCAS (about 30 fF) and XMFOLLOWR (about 5 fF), rounded up
XCWSENSE SENSE VSS cparasitic c=5f                            $ mirror wiring to the XMUP gates
XCWIBIAS IBIAS VSS cparasitic c=5f
XCWVCAS VCAS VSS cparasitic c=5f
.ends static_dac_servo
