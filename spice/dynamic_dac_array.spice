* dynamic_dac_array: 63 cascoded NMOS unit sources and one dummy, 8 by 8
.subckt dynamic_dac_array VSS VBN VCN B0 B1 B2 T1 T2 T3 T4 T5 T6 T7

* Every unit is its own instance so that each one draws its own mismatch. Each source is two
* 0.8u/4u halves in series under one gate, as drawn.

* segment B0, 1 unit
XMS1_B0_1 M_B0_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_B0_1 S_B0_1 VBN M_B0_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_B0_1 B0 VCN S_B0_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment B1, 2 units
XMS1_B1_1 M_B1_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_B1_1 S_B1_1 VBN M_B1_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_B1_1 B1 VCN S_B1_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_B1_2 M_B1_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_B1_2 S_B1_2 VBN M_B1_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_B1_2 B1 VCN S_B1_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment B2, 4 units
XMS1_B2_1 M_B2_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_B2_1 S_B2_1 VBN M_B2_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_B2_1 B2 VCN S_B2_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_B2_2 M_B2_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_B2_2 S_B2_2 VBN M_B2_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_B2_2 B2 VCN S_B2_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_B2_3 M_B2_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_B2_3 S_B2_3 VBN M_B2_3 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_B2_3 B2 VCN S_B2_3 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_B2_4 M_B2_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_B2_4 S_B2_4 VBN M_B2_4 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_B2_4 B2 VCN S_B2_4 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment T1, 8 units
XMS1_T1_1 M_T1_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T1_1 S_T1_1 VBN M_T1_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T1_1 T1 VCN S_T1_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T1_2 M_T1_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T1_2 S_T1_2 VBN M_T1_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T1_2 T1 VCN S_T1_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T1_3 M_T1_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T1_3 S_T1_3 VBN M_T1_3 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T1_3 T1 VCN S_T1_3 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T1_4 M_T1_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T1_4 S_T1_4 VBN M_T1_4 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T1_4 T1 VCN S_T1_4 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T1_5 M_T1_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T1_5 S_T1_5 VBN M_T1_5 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T1_5 T1 VCN S_T1_5 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T1_6 M_T1_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T1_6 S_T1_6 VBN M_T1_6 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T1_6 T1 VCN S_T1_6 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T1_7 M_T1_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T1_7 S_T1_7 VBN M_T1_7 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T1_7 T1 VCN S_T1_7 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T1_8 M_T1_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T1_8 S_T1_8 VBN M_T1_8 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T1_8 T1 VCN S_T1_8 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment T2, 8 units
XMS1_T2_1 M_T2_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T2_1 S_T2_1 VBN M_T2_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T2_1 T2 VCN S_T2_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T2_2 M_T2_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T2_2 S_T2_2 VBN M_T2_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T2_2 T2 VCN S_T2_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T2_3 M_T2_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T2_3 S_T2_3 VBN M_T2_3 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T2_3 T2 VCN S_T2_3 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T2_4 M_T2_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T2_4 S_T2_4 VBN M_T2_4 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T2_4 T2 VCN S_T2_4 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T2_5 M_T2_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T2_5 S_T2_5 VBN M_T2_5 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T2_5 T2 VCN S_T2_5 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T2_6 M_T2_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T2_6 S_T2_6 VBN M_T2_6 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T2_6 T2 VCN S_T2_6 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T2_7 M_T2_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T2_7 S_T2_7 VBN M_T2_7 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T2_7 T2 VCN S_T2_7 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T2_8 M_T2_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T2_8 S_T2_8 VBN M_T2_8 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T2_8 T2 VCN S_T2_8 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment T3, 8 units
XMS1_T3_1 M_T3_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T3_1 S_T3_1 VBN M_T3_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T3_1 T3 VCN S_T3_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T3_2 M_T3_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T3_2 S_T3_2 VBN M_T3_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T3_2 T3 VCN S_T3_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T3_3 M_T3_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T3_3 S_T3_3 VBN M_T3_3 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T3_3 T3 VCN S_T3_3 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T3_4 M_T3_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T3_4 S_T3_4 VBN M_T3_4 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T3_4 T3 VCN S_T3_4 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T3_5 M_T3_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T3_5 S_T3_5 VBN M_T3_5 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T3_5 T3 VCN S_T3_5 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T3_6 M_T3_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T3_6 S_T3_6 VBN M_T3_6 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T3_6 T3 VCN S_T3_6 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T3_7 M_T3_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T3_7 S_T3_7 VBN M_T3_7 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T3_7 T3 VCN S_T3_7 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T3_8 M_T3_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T3_8 S_T3_8 VBN M_T3_8 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T3_8 T3 VCN S_T3_8 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment T4, 8 units
XMS1_T4_1 M_T4_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T4_1 S_T4_1 VBN M_T4_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T4_1 T4 VCN S_T4_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T4_2 M_T4_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T4_2 S_T4_2 VBN M_T4_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T4_2 T4 VCN S_T4_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T4_3 M_T4_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T4_3 S_T4_3 VBN M_T4_3 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T4_3 T4 VCN S_T4_3 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T4_4 M_T4_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T4_4 S_T4_4 VBN M_T4_4 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T4_4 T4 VCN S_T4_4 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T4_5 M_T4_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T4_5 S_T4_5 VBN M_T4_5 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T4_5 T4 VCN S_T4_5 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T4_6 M_T4_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T4_6 S_T4_6 VBN M_T4_6 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T4_6 T4 VCN S_T4_6 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T4_7 M_T4_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T4_7 S_T4_7 VBN M_T4_7 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T4_7 T4 VCN S_T4_7 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T4_8 M_T4_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T4_8 S_T4_8 VBN M_T4_8 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T4_8 T4 VCN S_T4_8 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment T5, 8 units
XMS1_T5_1 M_T5_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T5_1 S_T5_1 VBN M_T5_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T5_1 T5 VCN S_T5_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T5_2 M_T5_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T5_2 S_T5_2 VBN M_T5_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T5_2 T5 VCN S_T5_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T5_3 M_T5_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T5_3 S_T5_3 VBN M_T5_3 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T5_3 T5 VCN S_T5_3 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T5_4 M_T5_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T5_4 S_T5_4 VBN M_T5_4 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T5_4 T5 VCN S_T5_4 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T5_5 M_T5_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T5_5 S_T5_5 VBN M_T5_5 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T5_5 T5 VCN S_T5_5 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T5_6 M_T5_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T5_6 S_T5_6 VBN M_T5_6 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T5_6 T5 VCN S_T5_6 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T5_7 M_T5_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T5_7 S_T5_7 VBN M_T5_7 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T5_7 T5 VCN S_T5_7 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T5_8 M_T5_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T5_8 S_T5_8 VBN M_T5_8 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T5_8 T5 VCN S_T5_8 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment T6, 8 units
XMS1_T6_1 M_T6_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T6_1 S_T6_1 VBN M_T6_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T6_1 T6 VCN S_T6_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T6_2 M_T6_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T6_2 S_T6_2 VBN M_T6_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T6_2 T6 VCN S_T6_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T6_3 M_T6_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T6_3 S_T6_3 VBN M_T6_3 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T6_3 T6 VCN S_T6_3 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T6_4 M_T6_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T6_4 S_T6_4 VBN M_T6_4 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T6_4 T6 VCN S_T6_4 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T6_5 M_T6_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T6_5 S_T6_5 VBN M_T6_5 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T6_5 T6 VCN S_T6_5 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T6_6 M_T6_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T6_6 S_T6_6 VBN M_T6_6 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T6_6 T6 VCN S_T6_6 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T6_7 M_T6_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T6_7 S_T6_7 VBN M_T6_7 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T6_7 T6 VCN S_T6_7 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T6_8 M_T6_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T6_8 S_T6_8 VBN M_T6_8 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T6_8 T6 VCN S_T6_8 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* segment T7, 8 units
XMS1_T7_1 M_T7_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T7_1 S_T7_1 VBN M_T7_1 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T7_1 T7 VCN S_T7_1 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T7_2 M_T7_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T7_2 S_T7_2 VBN M_T7_2 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T7_2 T7 VCN S_T7_2 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T7_3 M_T7_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T7_3 S_T7_3 VBN M_T7_3 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T7_3 T7 VCN S_T7_3 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T7_4 M_T7_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T7_4 S_T7_4 VBN M_T7_4 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T7_4 T7 VCN S_T7_4 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T7_5 M_T7_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T7_5 S_T7_5 VBN M_T7_5 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T7_5 T7 VCN S_T7_5 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T7_6 M_T7_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T7_6 S_T7_6 VBN M_T7_6 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T7_6 T7 VCN S_T7_6 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T7_7 M_T7_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T7_7 S_T7_7 VBN M_T7_7 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T7_7 T7 VCN S_T7_7 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN
XMS1_T7_8 M_T7_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=4u      $ source half at VSS, 0.8u/8u in all for 1.3% sigma
XMS2_T7_8 S_T7_8 VBN M_T7_8 VSS sg13_lv_nmos w=0.8u l=4u   $ source half, split so that a tile is 5.2 um wide
XMC_T7_8 T7 VCN S_T7_8 VSS sg13_lv_nmos w=2u l=1u          $ unit cascode, small gate load on VCN

* dummy units, gates and cascode drains on VSS so they carry no current
* The dummy inside the 8 by 8 block fills its one spare place, and the ring of 36 around it
* gives every edge unit the neighbours of an inner one. They are drawn, so they stay here for LVS.
XMS1_DUMMY M_DUMMY VSS VSS VSS sg13_lv_nmos w=0.8u l=4u    $ same as a unit source half
XMS2_DUMMY S_DUMMY VSS M_DUMMY VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_DUMMY VSS VSS S_DUMMY VSS sg13_lv_nmos w=2u l=1u       $ same as a unit cascode
XMS1_RING_1 M_RING_1 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_1 S_RING_1 VSS M_RING_1 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_1 VSS VSS S_RING_1 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_2 M_RING_2 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_2 S_RING_2 VSS M_RING_2 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_2 VSS VSS S_RING_2 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_3 M_RING_3 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_3 S_RING_3 VSS M_RING_3 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_3 VSS VSS S_RING_3 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_4 M_RING_4 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_4 S_RING_4 VSS M_RING_4 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_4 VSS VSS S_RING_4 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_5 M_RING_5 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_5 S_RING_5 VSS M_RING_5 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_5 VSS VSS S_RING_5 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_6 M_RING_6 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_6 S_RING_6 VSS M_RING_6 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_6 VSS VSS S_RING_6 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_7 M_RING_7 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_7 S_RING_7 VSS M_RING_7 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_7 VSS VSS S_RING_7 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_8 M_RING_8 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_8 S_RING_8 VSS M_RING_8 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_8 VSS VSS S_RING_8 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_9 M_RING_9 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u  $ same as a unit source half
XMS2_RING_9 S_RING_9 VSS M_RING_9 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_9 VSS VSS S_RING_9 VSS sg13_lv_nmos w=2u l=1u     $ same as a unit cascode
XMS1_RING_10 M_RING_10 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_10 S_RING_10 VSS M_RING_10 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_10 VSS VSS S_RING_10 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_11 M_RING_11 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_11 S_RING_11 VSS M_RING_11 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_11 VSS VSS S_RING_11 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_12 M_RING_12 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_12 S_RING_12 VSS M_RING_12 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_12 VSS VSS S_RING_12 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_13 M_RING_13 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_13 S_RING_13 VSS M_RING_13 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_13 VSS VSS S_RING_13 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_14 M_RING_14 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_14 S_RING_14 VSS M_RING_14 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_14 VSS VSS S_RING_14 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_15 M_RING_15 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_15 S_RING_15 VSS M_RING_15 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_15 VSS VSS S_RING_15 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_16 M_RING_16 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_16 S_RING_16 VSS M_RING_16 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_16 VSS VSS S_RING_16 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_17 M_RING_17 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_17 S_RING_17 VSS M_RING_17 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_17 VSS VSS S_RING_17 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_18 M_RING_18 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_18 S_RING_18 VSS M_RING_18 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_18 VSS VSS S_RING_18 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_19 M_RING_19 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_19 S_RING_19 VSS M_RING_19 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_19 VSS VSS S_RING_19 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_20 M_RING_20 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_20 S_RING_20 VSS M_RING_20 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_20 VSS VSS S_RING_20 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_21 M_RING_21 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_21 S_RING_21 VSS M_RING_21 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_21 VSS VSS S_RING_21 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_22 M_RING_22 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_22 S_RING_22 VSS M_RING_22 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_22 VSS VSS S_RING_22 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_23 M_RING_23 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_23 S_RING_23 VSS M_RING_23 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_23 VSS VSS S_RING_23 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_24 M_RING_24 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_24 S_RING_24 VSS M_RING_24 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_24 VSS VSS S_RING_24 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_25 M_RING_25 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_25 S_RING_25 VSS M_RING_25 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_25 VSS VSS S_RING_25 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_26 M_RING_26 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_26 S_RING_26 VSS M_RING_26 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_26 VSS VSS S_RING_26 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_27 M_RING_27 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_27 S_RING_27 VSS M_RING_27 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_27 VSS VSS S_RING_27 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_28 M_RING_28 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_28 S_RING_28 VSS M_RING_28 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_28 VSS VSS S_RING_28 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_29 M_RING_29 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_29 S_RING_29 VSS M_RING_29 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_29 VSS VSS S_RING_29 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_30 M_RING_30 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_30 S_RING_30 VSS M_RING_30 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_30 VSS VSS S_RING_30 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_31 M_RING_31 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_31 S_RING_31 VSS M_RING_31 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_31 VSS VSS S_RING_31 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_32 M_RING_32 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_32 S_RING_32 VSS M_RING_32 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_32 VSS VSS S_RING_32 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_33 M_RING_33 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_33 S_RING_33 VSS M_RING_33 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_33 VSS VSS S_RING_33 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_34 M_RING_34 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_34 S_RING_34 VSS M_RING_34 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_34 VSS VSS S_RING_34 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_35 M_RING_35 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_35 S_RING_35 VSS M_RING_35 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_35 VSS VSS S_RING_35 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
XMS1_RING_36 M_RING_36 VSS VSS VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMS2_RING_36 S_RING_36 VSS M_RING_36 VSS sg13_lv_nmos w=0.8u l=4u $ same as a unit source half
XMC_RING_36 VSS VSS S_RING_36 VSS sg13_lv_nmos w=2u l=1u   $ same as a unit cascode
.ends dynamic_dac_array
