* dynamic_dac: 3-to-7 thermometer decoder, switch drivers and current steering around the unit array
.subckt dynamic_dac VDD VSS VBN VCN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OUT

* unit array
XARRAY VSS VBN VCN B0 B1 B2 T1 T2 T3 T4 T5 T6 T7 dynamic_dac_array

* binary bits, active-low selects
XINV0 VDD VSS CODE0 SELB_B0 dynamic_dac_inv
XINV1 VDD VSS CODE1 SELB_B1 dynamic_dac_inv
XINV2 VDD VSS CODE2 SELB_B2 dynamic_dac_inv

* thermometer decoder on CODE5..CODE3, active-low selects (segment k is on for code[5:3] >= k)
XDEC1 VDD VSS CODE5 CODE4 CODE3 SELB_T1 dynamic_dac_nor3
XDEC2 VDD VSS CODE5 CODE4 SELB_T2 dynamic_dac_nor2
XDEC3 VDD VSS CODE4 CODE3 CODE5 SELB_T3 dynamic_dac_aoi21
XDEC4 VDD VSS CODE5 SELB_T4 dynamic_dac_inv
XDEC5 VDD VSS CODE4 CODE3 CODE5 SELB_T5 dynamic_dac_oai21
XDEC6 VDD VSS CODE5 CODE4 SELB_T6 dynamic_dac_nand2
XDEC7 VDD VSS CODE5 CODE4 CODE3 SELB_T7 dynamic_dac_nand3

* drivers and steering pairs
XSWB0 VDD VSS SELB_B0 B0 OUT dynamic_dac_switch w=0.5u
XSWB1 VDD VSS SELB_B1 B1 OUT dynamic_dac_switch w=0.5u
XSWB2 VDD VSS SELB_B2 B2 OUT dynamic_dac_switch w=0.5u
XSWT1 VDD VSS SELB_T1 T1 OUT dynamic_dac_switch w=1u
XSWT2 VDD VSS SELB_T2 T2 OUT dynamic_dac_switch w=1u
XSWT3 VDD VSS SELB_T3 T3 OUT dynamic_dac_switch w=1u
XSWT4 VDD VSS SELB_T4 T4 OUT dynamic_dac_switch w=1u
XSWT5 VDD VSS SELB_T5 T5 OUT dynamic_dac_switch w=1u
XSWT6 VDD VSS SELB_T6 T6 OUT dynamic_dac_switch w=1u
XSWT7 VDD VSS SELB_T7 T7 OUT dynamic_dac_switch w=1u

* wire loads
XCOUT OUT VSS cparasitic c=20f
.ends dynamic_dac

* Steering pair for one segment. The on side switches one inverter ahead of the dump side,
* so a segment turning on is never left floating.
.subckt dynamic_dac_switch VDD VSS SELB SEG OUT w=1u
XINVON VDD VSS SELB ON dynamic_dac_inv
XINVOFF VDD VSS ON OFF dynamic_dac_inv
XMOUT OUT ON SEG VSS sg13_lv_nmos w={w} l=0.13u               $ under 10 mV drop at 8 units, acts as a second cascode when OUT is high
XMDUMP VDD OFF SEG VSS sg13_lv_nmos w={w} l=0.13u             $ matches the output switch so the segment node stays put
XCON ON VSS cparasitic c=1f
XCOFF OFF VSS cparasitic c=1f
.ends dynamic_dac_switch

* logic gates on VDD
.subckt dynamic_dac_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u                     $ drives one switch gate in well under 100 ps
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u                   $ half the PMOS width for a mid-rail trip point
.ends dynamic_dac_inv

.subckt dynamic_dac_nand2 VDD VSS A B Y
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u                    $ as the inverter
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u                    $ as the inverter
XMNA Y A NAB VSS sg13_lv_nmos w=1u l=0.13u                    $ two in series, twice the inverter
XMNB NAB B VSS VSS sg13_lv_nmos w=1u l=0.13u                  $ two in series, twice the inverter
.ends dynamic_dac_nand2

.subckt dynamic_dac_nand3 VDD VSS A B C Y
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u                    $ as the inverter
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u                    $ as the inverter
XMPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u                    $ as the inverter
XMNA Y A NAB VSS sg13_lv_nmos w=1.5u l=0.13u                  $ three in series, three times the inverter
XMNB NAB B NBC VSS sg13_lv_nmos w=1.5u l=0.13u                $ three in series, three times the inverter
XMNC NBC C VSS VSS sg13_lv_nmos w=1.5u l=0.13u                $ three in series, three times the inverter
.ends dynamic_dac_nand3

.subckt dynamic_dac_nor2 VDD VSS A B Y
XMPA PAB A VDD VDD sg13_lv_pmos w=2u l=0.13u                  $ two in series, twice the inverter
XMPB Y B PAB VDD sg13_lv_pmos w=2u l=0.13u                    $ two in series, twice the inverter
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u                  $ as the inverter
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u                  $ as the inverter
.ends dynamic_dac_nor2

.subckt dynamic_dac_nor3 VDD VSS A B C Y
XMPA PAB A VDD VDD sg13_lv_pmos w=3u l=0.13u                  $ three in series, three times the inverter
XMPB PBC B PAB VDD sg13_lv_pmos w=3u l=0.13u                  $ three in series, three times the inverter
XMPC Y C PBC VDD sg13_lv_pmos w=3u l=0.13u                    $ three in series, three times the inverter
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u                  $ as the inverter
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u                  $ as the inverter
XMNC Y C VSS VSS sg13_lv_nmos w=0.5u l=0.13u                  $ as the inverter
.ends dynamic_dac_nor3

* Y = not ((A and B) or C)
.subckt dynamic_dac_aoi21 VDD VSS A B C Y
XMPA PAB A VDD VDD sg13_lv_pmos w=2u l=0.13u                  $ two in series, twice the inverter
XMPB PAB B VDD VDD sg13_lv_pmos w=2u l=0.13u                  $ two in series, twice the inverter
XMPC Y C PAB VDD sg13_lv_pmos w=2u l=0.13u                    $ two in series, twice the inverter
XMNA Y A NAB VSS sg13_lv_nmos w=1u l=0.13u                    $ two in series, twice the inverter
XMNB NAB B VSS VSS sg13_lv_nmos w=1u l=0.13u                  $ two in series, twice the inverter
XMNC Y C VSS VSS sg13_lv_nmos w=0.5u l=0.13u                  $ as the inverter
.ends dynamic_dac_aoi21

* Y = not ((A or B) and C)
.subckt dynamic_dac_oai21 VDD VSS A B C Y
XMPA PAB A VDD VDD sg13_lv_pmos w=2u l=0.13u                  $ two in series, twice the inverter
XMPB Y B PAB VDD sg13_lv_pmos w=2u l=0.13u                    $ two in series, twice the inverter
XMPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u                    $ as the inverter
XMNA NAB A VSS VSS sg13_lv_nmos w=1u l=0.13u                  $ two in series, twice the inverter
XMNB NAB B VSS VSS sg13_lv_nmos w=1u l=0.13u                  $ two in series, twice the inverter
XMNC Y C NAB VSS sg13_lv_nmos w=1u l=0.13u                    $ two in series, twice the inverter
.ends dynamic_dac_oai21
