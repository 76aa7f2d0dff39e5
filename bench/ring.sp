* ring_dco with its top node forced: frequency and current against V_TOP
.include ../spice/ring_dco.spice
.param vtop=0.9

Vdd vdd 0 {vdd}
Vtop top_src 0 {vtop}
Vitop top_src top 0
Xdut vdd 0 top out ring_dco
Cload out 0 50f

* kick one ring node, the symmetric ring can sit at its trip point
.ic v(xdut.n1)=0

* time step of every deck that holds the ring (doc/time_step.md)
.option method=trap reltol=1e-4
.control
op
let supply = v(vdd)
let high = supply - 0.08
let half_supply = supply / 2
set half = "$&half_supply"
set supply_volts = "$&supply"
set points = ( 0.8 0.9 1.0 "$&high" "$&supply" )
set index = 0
foreach value $points
  alterparam vtop = $value
  reset
  tran 1p 40n 0 3p

  * two windows of twenty periods back to back, the later one counts
  meas tran t_first when v(xdut.n1)=$value/2 rise=6
  meas tran t_middle when v(xdut.n1)=$value/2 rise=26
  meas tran t_last when v(xdut.n1)=$value/2 rise=46
  let f_early = 20 / (t_middle - t_first)
  let f_ghz = 20 / (t_last - t_middle) / 1e9
  let drift_mhz = abs(f_ghz * 1e9 - f_early) / 1e6
  meas tran i_avg avg i(vitop) from=t_middle to=t_last
  let i_ua = i_avg * 1e6

  * OUT swing and duty cycle in the same window, fifteen output periods for the duty
  meas tran out_max max v(out) from=t_middle to=t_last
  meas tran out_min min v(out) from=t_middle to=t_last
  meas tran out_rise_first when v(out)=$half rise=30
  meas tran out_rise_last when v(out)=$half rise=45
  meas tran out_fall_first when v(out)=$half fall=30
  meas tran out_fall_last when v(out)=$half fall=45
  let out_period = (out_rise_last - out_rise_first) / 15
  let high_first = (out_fall_first - out_rise_first) / out_period
  let high_last = (out_fall_last - out_rise_last) / out_period
  let duty = 50 * (high_first - floor(high_first) + high_last - floor(high_last))
  let swing = 100 * (out_max - out_min) / $supply_volts
  echo "v_top_$index = $value"
  echo "f_ghz_$index = $&f_ghz"
  echo "drift_mhz_$index = $&drift_mhz"
  echo "i_top_ua_$index = $&i_ua"
  echo "out_swing_pct_$index = $&swing"
  echo "duty_pct_$index = $&duty"
  if $index eq 3
    set reach = "$&f_ghz"
    set reach_drift = "$&drift_mhz"
  end
  let next = $index + 1
  set index = "$&next"
end

* reach at the least headroom of the servoed static DAC, from a settled window only
* Variables, not vectors, because each tran opens a new plot that hides the last one's.
if $reach_drift > 1
  echo "ring: the window at VDD - 0.08 V drifted $reach_drift MHz from the one before"
  echo "f_reach_ghz = unsettled"
else
  echo "f_reach_ghz = $reach"
end
.endc
.end
