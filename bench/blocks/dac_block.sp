* dynamic DAC block bench, reference mirror, dynamic DAC and test mux

.include ../../spice/dynamic_dac.spice

.option method=gear reltol=1e-4

* Supply, reference current and the bench's held nodes ramped from zero in 10 ns, so that
* nothing flows before the rail. The dc values set up the code 63 compliance sweep after
* the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
Iref 0 iref dc 20u pwl(0 0 10n 20u)
Rref iref 0 1meg
Cref iref 0 1p

* trim at 16
Vtrim_high trim_high 0 dc {vdd} pwl(0 0 10n {vdd})
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 trim_high trim4 1k

* code staircase, 0 to 63, 4n a code from 200n
Vcode0 code_src0 0 dc {vdd} pwl(0 0 204n 0 204.05n {vdd} 208n {vdd} 208.05n 0 212n 0 212.05n {vdd} 
+ 216n {vdd} 216.05n 0 220n 0 220.05n {vdd} 224n {vdd} 224.05n 0 228n 0 228.05n {vdd} 
+ 232n {vdd} 232.05n 0 236n 0 236.05n {vdd} 240n {vdd} 240.05n 0 244n 0 244.05n {vdd} 
+ 248n {vdd} 248.05n 0 252n 0 252.05n {vdd} 256n {vdd} 256.05n 0 260n 0 260.05n {vdd} 
+ 264n {vdd} 264.05n 0 268n 0 268.05n {vdd} 272n {vdd} 272.05n 0 276n 0 276.05n {vdd} 
+ 280n {vdd} 280.05n 0 284n 0 284.05n {vdd} 288n {vdd} 288.05n 0 292n 0 292.05n {vdd} 
+ 296n {vdd} 296.05n 0 300n 0 300.05n {vdd} 304n {vdd} 304.05n 0 308n 0 308.05n {vdd} 
+ 312n {vdd} 312.05n 0 316n 0 316.05n {vdd} 320n {vdd} 320.05n 0 324n 0 324.05n {vdd} 
+ 328n {vdd} 328.05n 0 332n 0 332.05n {vdd} 336n {vdd} 336.05n 0 340n 0 340.05n {vdd} 
+ 344n {vdd} 344.05n 0 348n 0 348.05n {vdd} 352n {vdd} 352.05n 0 356n 0 356.05n {vdd} 
+ 360n {vdd} 360.05n 0 364n 0 364.05n {vdd} 368n {vdd} 368.05n 0 372n 0 372.05n {vdd} 
+ 376n {vdd} 376.05n 0 380n 0 380.05n {vdd} 384n {vdd} 384.05n 0 388n 0 388.05n {vdd} 
+ 392n {vdd} 392.05n 0 396n 0 396.05n {vdd} 400n {vdd} 400.05n 0 404n 0 404.05n {vdd} 
+ 408n {vdd} 408.05n 0 412n 0 412.05n {vdd} 416n {vdd} 416.05n 0 420n 0 420.05n {vdd} 
+ 424n {vdd} 424.05n 0 428n 0 428.05n {vdd} 432n {vdd} 432.05n 0 436n 0 436.05n {vdd} 
+ 440n {vdd} 440.05n 0 444n 0 444.05n {vdd} 448n {vdd} 448.05n 0 452n 0 452.05n {vdd})
Rcode0 code_src0 code0 1k
Vcode1 code_src1 0 dc {vdd} pwl(0 0 208n 0 208.05n {vdd} 216n {vdd} 216.05n 0 224n 0 224.05n {vdd} 
+ 232n {vdd} 232.05n 0 240n 0 240.05n {vdd} 248n {vdd} 248.05n 0 256n 0 256.05n {vdd} 
+ 264n {vdd} 264.05n 0 272n 0 272.05n {vdd} 280n {vdd} 280.05n 0 288n 0 288.05n {vdd} 
+ 296n {vdd} 296.05n 0 304n 0 304.05n {vdd} 312n {vdd} 312.05n 0 320n 0 320.05n {vdd} 
+ 328n {vdd} 328.05n 0 336n 0 336.05n {vdd} 344n {vdd} 344.05n 0 352n 0 352.05n {vdd} 
+ 360n {vdd} 360.05n 0 368n 0 368.05n {vdd} 376n {vdd} 376.05n 0 384n 0 384.05n {vdd} 
+ 392n {vdd} 392.05n 0 400n 0 400.05n {vdd} 408n {vdd} 408.05n 0 416n 0 416.05n {vdd} 
+ 424n {vdd} 424.05n 0 432n 0 432.05n {vdd} 440n {vdd} 440.05n 0 448n 0 448.05n {vdd})
Rcode1 code_src1 code1 1k
Vcode2 code_src2 0 dc {vdd} pwl(0 0 216n 0 216.05n {vdd} 232n {vdd} 232.05n 0 248n 0 248.05n {vdd} 
+ 264n {vdd} 264.05n 0 280n 0 280.05n {vdd} 296n {vdd} 296.05n 0 312n 0 312.05n {vdd} 
+ 328n {vdd} 328.05n 0 344n 0 344.05n {vdd} 360n {vdd} 360.05n 0 376n 0 376.05n {vdd} 
+ 392n {vdd} 392.05n 0 408n 0 408.05n {vdd} 424n {vdd} 424.05n 0 440n 0 440.05n {vdd})
Rcode2 code_src2 code2 1k
Vcode3 code_src3 0 dc {vdd} pwl(0 0 232n 0 232.05n {vdd} 264n {vdd} 264.05n 0 296n 0 296.05n {vdd} 
+ 328n {vdd} 328.05n 0 360n 0 360.05n {vdd} 392n {vdd} 392.05n 0 424n 0 424.05n {vdd})
Rcode3 code_src3 code3 1k
Vcode4 code_src4 0 dc {vdd} pwl(0 0 264n 0 264.05n {vdd} 328n {vdd} 328.05n 0 392n 0 392.05n {vdd})
Rcode4 code_src4 code4 1k
Vcode5 code_src5 0 dc {vdd} pwl(0 0 328n 0 328.05n {vdd})
Rcode5 code_src5 code5 1k

Vtest_en test_en_src 0 dc {vdd} pwl(0 0 10n {vdd})
Rtest_en test_en_src test_en 1k

* test pin at 0.9 V
Vtest test_src 0 dc 0.9 pwl(0 0 10n 0.9)
Rtest test_src test_meter 50
Vmeter test_meter test 0

* ring top node stand-in at 0.9 V
Vtop top_src 0 dc 0.9 pwl(0 0 10n 0.9)
Rtop top_src top_meter 50
Vtop_meter top_meter top 0

* IBIAS sunk from the static DAC's servo, code 32, its top node at 0.9 V through 50 ohm, on
* its own supply so that the servo stays out of the power figure
Vdd_static vdd_static 0 dc {vdd} pwl(0 0 10n {vdd})
Vstatic_top static_top_src 0 dc 0.9 pwl(0 0 10n 0.9)
Rstatic_top static_top_src static_top 50
Rstatic_low 0 static_low 1k
Rstatic_high vdd_static static_high 1k
Xstatic vdd_static 0 ibias static_low static_low static_low static_low static_low static_high static_top static_dac
XCWIBIAS ibias 0 cparasitic c=20f

* blocks
Xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 ibias vbn vcn reference_mirror
Xdac vdd 0 vbn vcn code0 code1 code2 code3 code4 code5 out dynamic_dac
Xmux vdd 0 test_en out top test test_mux

* Reference start-up from its dead state: a second mirror with IREF and the start-up node
* discharged as the starting guess. Its supply and reference stay at zero through the
* transient, and are raised only for that operating point.
Vdd_dead vdd_dead 0 0
Iref_dead 0 iref_dead dc 20u pwl(0 0 1u 0)
Rref_dead iref_dead 0 1meg
Rtrim4_dead vdd_dead trim4_dead 1k
Ribias_dead vdd_dead ibias_dead 2k
Xref_dead vdd_dead 0 iref_dead trim0 trim1 trim2 trim3 trim4_dead ibias_dead vbn_dead vcn_dead reference_mirror
.nodeset v(iref_dead)=0 v(xref_dead.start)=0 v(xref_dead.startb)={vdd}

.control
set num_threads=1
save v(vdd) v(xref.vbp) v(vbn) v(vcn) v(out) v(test) i(vmeter) i(vtop_meter) i(vdd)
tran 20p 458n 0 50p

* bias settling, final values taken just before the staircase
let t90 = 9n
meas tran vbp_final avg v(xref.vbp) from=180n to=195n
meas tran vbn_final avg v(vbn) from=180n to=195n
meas tran vcn_final avg v(vcn) from=180n to=195n
let err_vbp = abs(v(xref.vbp) - vbp_final) / vbp_final
let err_vbn = abs(v(vbn) - vbn_final) / vbn_final
let err_vcn = abs(v(vcn) - vcn_final) / vcn_final
meas tran t_vbp when err_vbp=0.01 fall=last from=0 to=195n
meas tran t_vbn when err_vbn=0.01 fall=last from=0 to=195n
meas tran t_vcn when err_vcn=0.01 fall=last from=0 to=195n
let settle_vbp_ns = (t_vbp - t90) * 1e9
let settle_vbn_ns = (t_vbn - t90) * 1e9
let settle_vcn_ns = (t_vcn - t90) * 1e9

* references and dump at code 0
meas tran idd avg i(vdd) from=180n to=195n
meas tran vdd_final avg v(vdd) from=180n to=195n
let power_uw = -idd * vdd_final * 1e6
let out_top = vdd_final - 0.12
set vdd_final = "$&vdd_final"
set out_top = "$&out_top"

echo "settle_vbp_ns = $&settle_vbp_ns"
echo "settle_vbn_ns = $&settle_vbn_ns"
echo "settle_vcn_ns = $&settle_vcn_ns"
echo "power_uw = $&power_uw"

* code currents, averaged over the second half of each code
linearize i(vmeter)
let meter = i(vmeter)
let current = vector(64)
let code = 0
while code < 64
  let first = floor((2e-07 + code * 4e-09 + 4e-09 / 2) / 20p)
  let last = floor((2e-07 + (code + 1) * 4e-09 - 0.1n) / 20p)
  let current[code] = mean(meter[first,last])
  let code = code + 1
end

* endpoint line
let lsb = (current[63] - current[0]) / 63
let codes = vector(64)
let inl = (current - current[0] - codes * lsb) / lsb
let dnl = (current[1,63] - current[0,62]) / lsb - 1
let inl_lsb = maximum(abs(inl))
let dnl_lsb = maximum(abs(dnl))
let full_scale_ua = current[63] * 1e6
let code0_ua = current[0] * 1e6
let code7_ua = current[7] * 1e6
let code63_ua = current[63] * 1e6
print full_scale_ua code0_ua code7_ua code63_ua inl_lsb dnl_lsb
set code7_ua = "$&code7_ua"

* compliance at code 63, test pin swept in DC
dc Vtest 0.2 $vdd_final 0.005
let it = i(vmeter)
meas dc i_ref find it when v(out)=0.9
let ratio = it / i_ref
meas dc out_low_v find v(out) when ratio=0.995 rise=1
meas dc i_top find it when v(out)=$out_top
let high_ratio_pct = (i_top / i_ref - 1) * 100
let drop = v(test) - v(out)
meas dc mux_drop_v find drop when v(out)=0.9
let mux_drop_mv = mux_drop_v * 1000

* leakage of the open gate, TOP at 0.9 V and IN at 0.6 V
meas dc leak find i(vtop_meter) when v(out)=0.6
let leak_pct_code7 = abs(leak) / $code7_ua * 1e8
echo "high_ratio_pct = $&high_ratio_pct"
echo "mux_drop_mv = $&mux_drop_mv"
echo "leak_pct_code7 = $&leak_pct_code7"

* IREF start-up kick: its leakage in steady state, and its threshold as the input current it
* holds with the reference source open, against the steady input current
save all
op
let input_ua = (20e-6 - v(iref) / 1e6) * 1e6
let start_leak_na = abs(@n.xref.xmstart.nsg13_lv_pmos[ids]) * 1e9
let iref_v = v(iref)
set iref_v = "$&iref_v"
set input_ua = "$&input_ua"
echo "start_leak_na = $&start_leak_na"
echo "start_input_ua = $input_ua"
alter iref dc = 0
op
let start_threshold_ua = (@n.xref.xmstart.nsg13_lv_pmos[ids] - v(iref) / 1e6) * 1e6
let start_threshold_pct = start_threshold_ua / $input_ua * 100
echo "start_threshold_ua = $&start_threshold_ua"
echo "start_threshold_pct = $&start_threshold_pct"
alter iref dc = 20e-6

* the dead-state mirror must land where the working one is, with its kick off
alter vdd_dead dc = $vdd_final
op
let dead_error_mv = abs(v(iref_dead) - $iref_v) * 1000
let dead_leak_na = abs(@n.xref_dead.xmstart.nsg13_lv_pmos[ids]) * 1e9
let start_dead_ok = 0
if dead_error_mv < 1
  if dead_leak_na < 20
    let start_dead_ok = 1
  end
end
echo "start_dead_error_mv = $&dead_error_mv"
echo "start_dead_ok = $&start_dead_ok"
.endc
.end
