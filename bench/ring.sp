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
let high = supply - 0.12
set points = ( 0.8 0.9 1.0 "$&high" "$&supply" )
set index = 0
foreach value $points
  alterparam vtop = $value
  reset
  tran 1p 12n 0 3p
  meas tran t_first when v(xdut.n1)=$value/2 rise=6
  meas tran t_last when v(xdut.n1)=$value/2 rise=16
  let f_ghz = 10 / (t_last - t_first) / 1e9
  meas tran i_avg avg i(vitop) from=t_first to=t_last
  let i_ua = i_avg * 1e6
  echo "v_top_$index = $value"
  echo "f_ghz_$index = $&f_ghz"
  echo "i_top_ua_$index = $&i_ua"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
