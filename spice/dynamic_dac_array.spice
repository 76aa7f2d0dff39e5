* dynamic_dac_array: 63 cascoded NMOS unit sources and one dummy, 8 by 8
.subckt dynamic_dac_array VSS VBN VCN B0 B1 B2 T1 T2 T3 T4 T5 T6 T7

* Every unit is its own instance so that each one draws its own mismatch.

* segment B0, 1 unit
XMS_B0_1 S_B0_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_B0_1 B0 VCN S_B0_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment B1, 2 units
XMS_B1_1 S_B1_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_B1_1 B1 VCN S_B1_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_B1_2 S_B1_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_B1_2 B1 VCN S_B1_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment B2, 4 units
XMS_B2_1 S_B2_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_B2_1 B2 VCN S_B2_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_B2_2 S_B2_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_B2_2 B2 VCN S_B2_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_B2_3 S_B2_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_B2_3 B2 VCN S_B2_3 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_B2_4 S_B2_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_B2_4 B2 VCN S_B2_4 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment T1, 8 units
XMS_T1_1 S_T1_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T1_1 T1 VCN S_T1_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T1_2 S_T1_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T1_2 T1 VCN S_T1_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T1_3 S_T1_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T1_3 T1 VCN S_T1_3 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T1_4 S_T1_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T1_4 T1 VCN S_T1_4 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T1_5 S_T1_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T1_5 T1 VCN S_T1_5 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T1_6 S_T1_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T1_6 T1 VCN S_T1_6 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T1_7 S_T1_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T1_7 T1 VCN S_T1_7 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T1_8 S_T1_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T1_8 T1 VCN S_T1_8 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment T2, 8 units
XMS_T2_1 S_T2_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T2_1 T2 VCN S_T2_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T2_2 S_T2_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T2_2 T2 VCN S_T2_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T2_3 S_T2_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T2_3 T2 VCN S_T2_3 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T2_4 S_T2_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T2_4 T2 VCN S_T2_4 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T2_5 S_T2_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T2_5 T2 VCN S_T2_5 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T2_6 S_T2_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T2_6 T2 VCN S_T2_6 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T2_7 S_T2_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T2_7 T2 VCN S_T2_7 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T2_8 S_T2_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T2_8 T2 VCN S_T2_8 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment T3, 8 units
XMS_T3_1 S_T3_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T3_1 T3 VCN S_T3_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T3_2 S_T3_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T3_2 T3 VCN S_T3_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T3_3 S_T3_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T3_3 T3 VCN S_T3_3 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T3_4 S_T3_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T3_4 T3 VCN S_T3_4 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T3_5 S_T3_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T3_5 T3 VCN S_T3_5 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T3_6 S_T3_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T3_6 T3 VCN S_T3_6 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T3_7 S_T3_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T3_7 T3 VCN S_T3_7 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T3_8 S_T3_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T3_8 T3 VCN S_T3_8 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment T4, 8 units
XMS_T4_1 S_T4_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T4_1 T4 VCN S_T4_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T4_2 S_T4_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T4_2 T4 VCN S_T4_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T4_3 S_T4_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T4_3 T4 VCN S_T4_3 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T4_4 S_T4_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T4_4 T4 VCN S_T4_4 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T4_5 S_T4_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T4_5 T4 VCN S_T4_5 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T4_6 S_T4_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T4_6 T4 VCN S_T4_6 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T4_7 S_T4_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T4_7 T4 VCN S_T4_7 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T4_8 S_T4_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T4_8 T4 VCN S_T4_8 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment T5, 8 units
XMS_T5_1 S_T5_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T5_1 T5 VCN S_T5_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T5_2 S_T5_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T5_2 T5 VCN S_T5_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T5_3 S_T5_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T5_3 T5 VCN S_T5_3 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T5_4 S_T5_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T5_4 T5 VCN S_T5_4 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T5_5 S_T5_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T5_5 T5 VCN S_T5_5 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T5_6 S_T5_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T5_6 T5 VCN S_T5_6 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T5_7 S_T5_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T5_7 T5 VCN S_T5_7 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T5_8 S_T5_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T5_8 T5 VCN S_T5_8 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment T6, 8 units
XMS_T6_1 S_T6_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T6_1 T6 VCN S_T6_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T6_2 S_T6_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T6_2 T6 VCN S_T6_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T6_3 S_T6_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T6_3 T6 VCN S_T6_3 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T6_4 S_T6_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T6_4 T6 VCN S_T6_4 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T6_5 S_T6_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T6_5 T6 VCN S_T6_5 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T6_6 S_T6_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T6_6 T6 VCN S_T6_6 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T6_7 S_T6_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T6_7 T6 VCN S_T6_7 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T6_8 S_T6_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T6_8 T6 VCN S_T6_8 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* segment T7, 8 units
XMS_T7_1 S_T7_1 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T7_1 T7 VCN S_T7_1 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T7_2 S_T7_2 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T7_2 T7 VCN S_T7_2 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T7_3 S_T7_3 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T7_3 T7 VCN S_T7_3 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T7_4 S_T7_4 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T7_4 T7 VCN S_T7_4 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T7_5 S_T7_5 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T7_5 T7 VCN S_T7_5 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T7_6 S_T7_6 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T7_6 T7 VCN S_T7_6 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T7_7 S_T7_7 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T7_7 T7 VCN S_T7_7 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN
XMS_T7_8 S_T7_8 VBN VSS VSS sg13_lv_nmos w=0.8u l=8u      $ unit source, least area for 1.3% sigma
XMC_T7_8 T7 VCN S_T7_8 VSS sg13_lv_nmos w=2u l=1u       $ unit cascode, small gate load on VCN

* dummy unit, switched off
XMS_DUMMY S_DUMMY VSS VSS VSS sg13_lv_nmos w=0.8u l=8u       $ same as a unit source
XMC_DUMMY VSS VSS S_DUMMY VSS sg13_lv_nmos w=2u l=1u         $ same as a unit cascode

* wire loads until the array is drawn
XCVBN VBN VSS cparasitic c=20f
XCVCN VCN VSS cparasitic c=20f
XCB0 B0 VSS cparasitic c=3f
XCB1 B1 VSS cparasitic c=4f
XCB2 B2 VSS cparasitic c=6f
XCT1 T1 VSS cparasitic c=10f
XCT2 T2 VSS cparasitic c=10f
XCT3 T3 VSS cparasitic c=10f
XCT4 T4 VSS cparasitic c=10f
XCT5 T5 VSS cparasitic c=10f
XCT6 T6 VSS cparasitic c=10f
XCT7 T7 VSS cparasitic c=10f
.ends dynamic_dac_array
