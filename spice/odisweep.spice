* odisweep: split-bias current DAC and ring DCO, top level
.subckt odisweep VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 STATIC0 STATIC1 STATIC2 STATIC3 STATIC4 STATIC5
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TEST_EN TEST OUT

* bias
XREFERENCE VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBIAS VBN VCN reference_mirror

* static current into the top node
XSTATIC VDD VSS IBIAS STATIC0 STATIC1 STATIC2 STATIC3 STATIC4 STATIC5 TOP static_dac

* sub-carrier code drivers on VDD
XDRIVE0 CODEB0 CODE0 VDD VSS sg13g2_buf_2
XDRIVE1 CODEB1 CODE1 VDD VSS sg13g2_buf_2
XDRIVE2 CODEB2 CODE2 VDD VSS sg13g2_buf_2
XDRIVE3 CODEB3 CODE3 VDD VSS sg13g2_buf_2
XDRIVE4 CODEB4 CODE4 VDD VSS sg13g2_buf_2
XDRIVE5 CODEB5 CODE5 VDD VSS sg13g2_buf_2

* dynamic current out of the top node, or to the test pin
XDYNAMIC VDD VSS VBN VCN CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 DYN dynamic_dac
XMUX VDD VSS TEST_EN DYN TOP TEST test_mux

* oscillator
XRING VDD VSS TOP OUT ring_dco

* estimated wiring
XCWTOP TOP VSS cparasitic c=20f
XCWDYN DYN VSS cparasitic c=10f
XCWIBIAS IBIAS VSS cparasitic c=20f
XCWBN VBN VSS cparasitic c=20f
XCWCN VCN VSS cparasitic c=20f
.ends odisweep
