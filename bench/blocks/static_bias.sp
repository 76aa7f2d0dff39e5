* static DAC block bench, static current against headroom, bias loop margins and time constant

.option method=gear reltol=1e-4

* supply and reference current
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Cref iref 0 1p

* trim at 16
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

* static code through 1 kohm, set by the control section
Vstatic0 static_src0 0 0
Vstatic1 static_src1 0 0
Vstatic2 static_src2 0 0
Vstatic3 static_src3 0 0
Vstatic4 static_src4 0 0
Vstatic5 static_src5 0 0
Rstatic0 static_src0 static0 1k
Rstatic1 static_src1 static1 1k
Rstatic2 static_src2 static2 1k
Rstatic3 static_src3 static3 1k
Rstatic4 static_src4 static4 1k
Rstatic5 static_src5 static5 1k

* current against headroom: static DAC with TOP held by the bench through an ammeter
Vtop top_src 0 0.9
Vtop_meter top top_src 0
Xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 ibias vbn vcn reference_mirror
Vsupply_meter vdd vdd_static 0
Xstatic vdd_static 0 ibias static0 static1 static2 static3 static4 static5 top static_dac
XCWIBIAS ibias 0 cparasitic c=20f

* Loop gain: the two halves of static_dac, wired as in its subcircuit, with a Middlebrook
* injection pair at the main stage output (DRIVE to VBPS) and at the follower output
* (FOLLOW to VCAS). Both the replica path and the path through the array and TOP are closed.
Xref2 vdd 0 iref2 trim0 trim1 trim2 trim3 trim4 ibias2 vbn2 vcn2 reference_mirror
Iref2 0 iref2 20u
Rref2 iref2 0 1meg
Cref2 iref2 0 1p
XCWIBIAS2 ibias2 0 cparasitic c=20f
Xservo vdd 0 ibias2 loop_top vbps drive vcas follow static_dac_servo
Xarray vdd 0 vbps static0 static1 static2 static3 static4 static5 array_out static_dac_array
Varray_meter array_out loop_top 0
Vmain vbps drive dc 0 ac 0
Imain 0 vbps dc 0 ac 0
Vfollow vcas follow dc 0 ac 0
Ifollow 0 vcas dc 0 ac 0

* small reference step for the closed-loop time constant, 2% of IBIAS
Istep ibias2 0 dc 0 pwl(0 0 2n 0 2.02n 3.2u)

* Ring stand-in: the ring's incremental resistance near 500 ohm (doc/ring_corners.md, 1.75
* to 2.3 mS near f_H) to a bench source that sets the headroom, its 1.55 pF cap_cmim and the
* top node's wiring and device load.
Vring ring_src 0 0.6
Vring_meter ring_src ring_mid 0
Xring_load loop_top ring_mid 0 rppd w=2u l=3.85u
Xring_cap loop_top 0 cap_cmim w=32u l=32u
XCWRING loop_top 0 cparasitic c=70f

* Start-up from the dead state, with TOP at VSS and VBPS at VDD as the starting guess of every
* operating point. A ring does not oscillate in an operating point and its trip-point current
* is far from its running current, so TOP is loaded by 1.6 kohm to VSS instead: like the ring it
* draws nothing at TOP = 0, and it puts TOP inside the operating range from code 0 to 63.
* The supply is raised only for that operating point.
Vdd4 vdd4 0 0
Iref4 0 iref4 20u
Rref4 iref4 0 1meg
Rtrim4_4 vdd4 trim4_4 1k
Xref4 vdd4 0 iref4 trim0 trim1 trim2 trim3 trim4_4 ibias4 vbn4 vcn4 reference_mirror
XCWIBIAS4 ibias4 0 cparasitic c=20f
Xstatic4 vdd4 0 ibias4 static0 static1 static2 static3 static4 static5 dead_dac static_dac
Vdead_meter dead_dac dead_top 0
Xdead_load dead_top 0 0 rppd w=1u l=6u
.nodeset v(dead_top)=0 v(xstatic4.vbps)={vdd}

.control
set num_threads=1
op
let supply = v(vdd)
let top_start = supply - 0.60
let top_stop = supply - 0.0399
set top_start = "$&top_start"
set top_stop = "$&top_stop"
set supply = "$&supply"
set spread_worst = 0
set main_worst = 180
set follower_worst = 180
set tau_worst = 0
set startup_top = 10
set startup_ok = 1

foreach code 0 32 63
  let bit = 0
  while bit < 6
    let level = (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1))) * $supply
    set bit = "$&bit"
    set level = "$&level"
    alter vstatic$bit dc = $level
    let bit = bit + 1
  end

  * headroom 0.60 V down to 0.04 V in 10 mV steps, point k at 600 - 10 k mV. The budget
  * holds from 0.08 to 0.50 V, and the wider points serve the crossed-corner estimates.
  dc vtop $top_start $top_stop 0.01
  let current_ua = i(vtop_meter) * 1e6
  foreach point 0 10 20 30 40 45 50 52 55
    let value = current_ua[$point]
    let mv = 600 - 10 * $point
    echo "i_static_ua_c{$code}_h$&mv = $&value"
  end
  let window = current_ua[10,52]
  let spread = (vecmax(window) - vecmin(window)) / vecmin(window) * 100
  echo "spread_pct_c$code = $&spread"
  if spread > $spread_worst
    set spread_worst = "$&spread"
  end
  let saturated = current_ua[20]
  set saturated = "$&saturated"

  * start-up from the dead state, and the servo's own supply current at 0.20 V of headroom
  alter vtop dc = $supply - 0.2
  alter vdd4 dc = $supply
  op
  let dead_top_v = v(dead_top)
  let dead_ua = i(vdead_meter) * 1e6
  let working = 0
  if dead_top_v > 0.5
    if abs(dead_ua - $saturated) < 0.05 * $saturated
      let working = 1
    end
  end
  echo "startup_top_v_c$code = $&dead_top_v"
  echo "startup_current_ua_c$code = $&dead_ua"
  if dead_top_v < $startup_top
    set startup_top = "$&dead_top_v"
  end
  if working < $startup_ok
    set startup_ok = "$&working"
  end
  let servo_uw = (i(vsupply_meter) - i(vtop_meter)) * $supply * 1e6
  echo "servo_power_uw_c$code = $&servo_uw"
  alter vdd4 dc = 0

  foreach mv 80 400 500
    * stand-in source for TOP at VDD less the headroom, two passes
    let target = $supply - $mv / 1000
    set target = "$&target"
    foreach pass 1 2
      op
      let rload = (v(loop_top) - v(ring_src)) / i(vring_meter)
      let source = $target - i(vring_meter) * rload
      set source = "$&source"
      alter vring dc = $source
    end
    op
    let headroom = $supply - v(loop_top)
    echo "loop_headroom_c{$code}_h$mv = $&headroom"

    * Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), the phase taken from 1 kHz, where both
    * loops are well below their dominant pole. A loop with no crossover, or with its low
    * frequency phase near 180 degrees, gets -180 and fails the row.
    foreach which 1 2
      if $which = 1
        set name = main
        set source_y = vbps
        set source_x = drive
        set injector = main
      else
        set name = follower
        set source_y = vcas
        set source_x = follow
        set injector = follow
      end
      alter v$injector ac = 1
      ac dec 10 1k 20g
      let voltage_ratio = -v($source_x) / v($source_y)
      set voltage_plot = $curplot
      alter v$injector ac = 0
      alter i$injector ac = 1
      ac dec 10 1k 20g
      alter i$injector ac = 0
      let current_ratio = i(v$injector) / (1 - i(v$injector))
      let gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
      let gain_db = db(gain)
      let phase = 180 / pi * cph(gain)
      let margin = -180
      let crossover = 0
      if gain_db[0] > 0
        if abs(phase[0]) < 90
          meas ac first_cross when gain_db=0 fall=1
          meas ac last_cross when gain_db=0 fall=last
          meas ac first_phase find phase at=first_cross
          meas ac last_phase find phase at=last_cross
          let margin = 180 + first_phase
          if 180 + last_phase < margin
            let margin = 180 + last_phase
          end
          let crossover = first_cross / 1e6
        end
      end
      echo "{$name}_margin_deg_c{$code}_h$mv = $&margin"
      echo "{$name}_crossover_mhz_c{$code}_h$mv = $&crossover"
      if $which = 1
        if margin < $main_worst
          set main_worst = "$&margin"
        end
      else
        if margin < $follower_worst
          set follower_worst = "$&margin"
        end
      end
    end

    * Closed-loop time constant: the static current after a 2% IBIAS step, from the last
    * times its error is above 1/e and above 1/e^3 of the step. A failed measure leaves the
    * starting value of 1 us, which shows as a failure.
    save i(varray_meter)
    tran 10p 25n 0 40p
    save all
    let tau = 1000
    meas tran before avg i(varray_meter) from=1n to=2n
    meas tran after avg i(varray_meter) from=23n to=25n
    let error = abs(i(varray_meter) - after) / abs(after - before)
    meas tran slow_time when error=0.3679 fall=last from=2.02n to=25n
    meas tran fast_time when error=0.0498 fall=last from=2.02n to=25n
    let tau = (fast_time - slow_time) / 2 * 1e9
    echo "loop_time_constant_ns_c{$code}_h$mv = $&tau"
    if tau > $tau_worst
      set tau_worst = "$&tau"
    end
  end
end

echo "current_spread_pct = $spread_worst"
echo "startup_top_v = $startup_top"
echo "startup_ok = $startup_ok"
* the row takes the worse of the two amplifiers
set margin_worst = $main_worst
if $follower_worst < $main_worst
  set margin_worst = $follower_worst
end
echo "main_margin_deg = $main_worst"
echo "follower_margin_deg = $follower_worst"
echo "phase_margin_deg = $margin_worst"
echo "loop_time_constant_ns = $tau_worst"
.endc
.end
