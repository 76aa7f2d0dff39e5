Sub-carrier DDS through d_cosim into kit buffers

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramp
Vdd vdd 0 pwl(0 0 10n {vdd})

* 40 MHz clock, rising edges on multiples of 25 ns
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
Rclk clk_src clk 50

* reset released mid-period, as the sweep bench releases it
Vrst rst_src 0 pwl(0 0 37.475n 0 37.525n {vdd})
Rrst rst_src rst_n 50

* bridges and logic
Ain [clk rst_n] [clk_d rst_n_d] dds_in
.model dds_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Adds [rst_n_d clk_d] [code5_d code4_d code3_d code2_d code1_d code0_d] dds_cosim
.model dds_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dds.vvp" "+increment=8192"] delay=10p
Aout [code5_d code4_d code3_d code2_d code1_d code0_d] [code5_a code4_a code3_a code2_a code1_a code0_a] dds_out
.model dds_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* code drivers
Xbuf5 code5 code5_a vdd 0 sg13g2_buf_2
Xbuf4 code4 code4_a vdd 0 sg13g2_buf_2
Xbuf3 code3 code3_a vdd 0 sg13g2_buf_2
Xbuf2 code2 code2_a vdd 0 sg13g2_buf_2
Xbuf1 code1 code1_a vdd 0 sg13g2_buf_2
Xbuf0 code0 code0_a vdd 0 sg13g2_buf_2
Cload5 code5 0 20f
Cload4 code4 0 20f
Cload3 code3 0 20f
Cload2 code2 0 20f
Cload1 code1 0 20f
Cload0 code0 0 20f

* time step of the decks that hold the ring (doc/time_step.md), so d_cosim is tried with it
.option method=trap reltol=1e-4

.control
save clk vdd code5 code4 code3 code2 code1 code0
tran 1p 275.5n 0 3p

* code read from the buffered bits
meas tran vdd_end find v(vdd) at=270n
let threshold = vdd_end / 2
let code = 32 * (v(code5) gt threshold) + 16 * (v(code4) gt threshold) + 8 * (v(code3) gt threshold) + 4 * (v(code2) gt threshold) + 2 * (v(code1) gt threshold) + (v(code0) gt threshold)
meas tran code_reset find code at=25n
meas tran code_0 find code at=62.5n
meas tran code_1 find code at=87.5n
meas tran code_2 find code at=112.5n
meas tran code_3 find code at=137.5n
meas tran code_4 find code at=162.5n
meas tran code_5 find code at=187.5n
meas tran code_6 find code at=212.5n
meas tran code_7 find code at=237.5n
meas tran code_8 find code at=262.5n

* clock edge to buffered bit
meas tran delay_rise trig v(clk) val=threshold rise=1 td=70n targ v(code4) val=threshold rise=1 td=70n
meas tran delay_fall trig v(clk) val=threshold rise=1 td=170n targ v(code4) val=threshold fall=1 td=170n
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
print delay_rise_ps delay_fall_ps
.endc

.end
