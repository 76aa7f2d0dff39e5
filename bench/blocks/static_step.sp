* static DAC block bench, supply ramp and TOP steps with the real ring

.option method=trap reltol=1e-4

* trim at 16, its top bit from the ramped supply
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k

* Supply ramp and TOP steps with the real ring at static code 0: VDD and the reference
* current from zero in 10 ns, at 44 ns a 60 uA sink on TOP (the dynamic DAC's full scale,
* about 15% of the current), at 64 ns static code 0 to 63.
Vdd3 vdd3 0 pwl(0 0 10n {vdd})
Iref3 vdd3 iref3 pwl(0 0 10n 20u)
Rref3 iref3 0 1meg
Cref3 iref3 0 1p
Rtrim3_4 vdd3 trim3_4 1k
Vstep3 step3_src 0 pwl(0 0 64n 0 64.05n {vdd})
Rstep3_0 step3_src step3_0 1k
Rstep3_1 step3_src step3_1 1k
Rstep3_2 step3_src step3_2 1k
Rstep3_3 step3_src step3_3 1k
Rstep3_4 step3_src step3_4 1k
Rstep3_5 step3_src step3_5 1k
Xref3 vdd3 0 iref3 trim0 trim1 trim2 trim3 trim3_4 ibias3 vbn3 vcn3 reference_mirror
XCWIBIAS3 ibias3 0 cparasitic c=20f
Xstatic3 vdd3 0 ibias3 step3_0 step3_1 step3_2 step3_3 step3_4 step3_5 ramp_dac static_dac
Vramp_meter ramp_dac ramp_top 0
Xring3 vdd3 0 ramp_top ramp_out ring_dco
Cout3 ramp_out 0 50f
Idynamic3 ramp_top 0 pwl(0 0 44n 0 44.05n 60u)

.control
set num_threads=1
* Supply ramp with the real ring: VBPS within 1% of its value at 44 ns, counted from VDD at
* 90% (9 ns). TOP is averaged over four ring periods 5 ns and 18 ns after each step.
save v(xstatic3.vbps) v(ramp_top) v(xring3.n1)
* Voltages only, so a coarser step than the ring decks serves here
tran 1p 84n 0 5p
let bias_settle_ns = 1000
meas tran vbps_final avg v(xstatic3.vbps) from=42n to=44n
let vbps_error = abs(v(xstatic3.vbps) - vbps_final) / vbps_final
meas tran vbps_settled when vbps_error=0.01 fall=last from=9n to=44n
let bias_settle_ns = (vbps_settled - 9n) * 1e9
echo "bias_settle_ns = $&bias_settle_ns"
foreach event 1 2
  if $event = 1
    set name = dynamic
    set soon = 49.05n
    set late = 62n
    set settled = 42n
  else
    set name = static
    set soon = 69.05n
    set late = 82n
    set settled = 62n
  end
  let top_error = 100
  let top_move = 0
  meas tran soon_start when v(xring3.n1)=0.5 rise=1 from=$soon
  meas tran soon_stop when v(xring3.n1)=0.5 rise=5 from=$soon
  meas tran soon_top avg v(ramp_top) from=soon_start to=soon_stop
  meas tran late_start when v(xring3.n1)=0.5 rise=1 from=$late
  meas tran late_stop when v(xring3.n1)=0.5 rise=5 from=$late
  meas tran late_top avg v(ramp_top) from=late_start to=late_stop
  meas tran early_start when v(xring3.n1)=0.5 rise=1 from=$settled
  meas tran early_stop when v(xring3.n1)=0.5 rise=5 from=$settled
  meas tran early_top avg v(ramp_top) from=early_start to=early_stop
  let top_error = abs(soon_top - late_top) / late_top * 100
  let top_move = (late_top - early_top) * 1000
  echo "top_error_pct_{$name} = $&top_error"
  echo "top_step_mv_{$name} = $&top_move"
end

.endc
.end
