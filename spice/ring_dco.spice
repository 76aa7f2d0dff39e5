* ring_dco: three-stage current-starved ring with isolation and output buffer
.subckt ring_dco VDD VSS TOP OUT

* ring stages, PMOS n-well on TOP so no body effect slows them
XMP1 N2 N1 TOP TOP sg13_lv_pmos w=9.6u l=0.13u ng=4   $ 8/6 P/N ratio gave the fastest ring at a fixed V_TOP
XMN1 N2 N1 VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=3   $ wide enough that the drawn wiring leaves 4.30 GHz at ss_cold, TOP 0.08 V under VDD
XMP2 N3 N2 TOP TOP sg13_lv_pmos w=9.6u l=0.13u ng=4   $ as stage 1
XMN2 N3 N2 VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=3   $ as stage 1
XMP3 N1 N3 TOP TOP sg13_lv_pmos w=9.6u l=0.13u ng=4   $ as stage 1
XMN3 N1 N3 VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=3   $ as stage 1

* top-node decoupling
XCTOP TOP VSS cap_cmim w=32u l=32u   $ 1.55 pF: ripple under 3% and a 0.8 ns time constant against the ring's 500 ohm

* first isolation stage on TOP
XMPI1 ISO1 N1 TOP TOP sg13_lv_pmos w=2u l=0.13u     $ 0.21 of a ring stage, so OUT swings over 90% at ss_cold with the drawn AC load
XMNI1 ISO1 N1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u   $ as its PMOS

* second isolation stage, AC coupled and self-biased at its trip point on VDD
XCC ISO1 AC cap_cmim w=7u l=7u                      $ about 75 fF, keeps 0.7 V at AC at ss_cold
XRF AC ISO2 VSS rhigh w=0.5u l=7u                   $ about 23 kohm, 1.7 ns bias recovery
XMPI2 ISO2 AC VDD VDD sg13_lv_pmos w=4.25u l=0.13u ng=3    $ gain at ss_cold near 4.6 GHz
XMNI2 ISO2 AC VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2       $ gain at ss_cold near 4.6 GHz

* output buffer
XMPB1 B1 ISO2 VDD VDD sg13_lv_pmos w=6.25u l=0.13u ng=4    $ same P/N as the second stage
XMNB1 B1 ISO2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3     $ fanout about 3 into the output stage
* The output stage is AC coupled and self-biased as well. Above about 4 GHz every stage
* passes a near-sine, so any DC offset between stages clips one side and skews the duty
* cycle; biasing the last stage at its own trip point centres OUT on about VDD/2.
XCC2 B1 OUTGATE cap_cmim w=12u l=12u                $ about 220 fF, eight times the output stage input
XRF2 OUTGATE OUT VSS rhigh w=0.5u l=2.5u            $ about 8.4 kohm, 1.9 ns bias recovery
XMPB2 OUT OUTGATE VDD VDD sg13_lv_pmos w=14.5u l=0.13u ng=8  $ P/N near 1.8 puts the trip point near VDD/2
XMNB2 OUT OUTGATE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4     $ 90% swing into 50 fF at ss_cold, 4.6 GHz
.ends ring_dco
