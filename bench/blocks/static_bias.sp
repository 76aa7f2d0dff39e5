* static DAC block bench, static current against headroom and code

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

* top node held by the bench through an ammeter
Vtop top_src 0 0.9
Vtop_meter top top_src 0

* blocks
Xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 vbp vbn vcn reference_mirror
Xstatic vdd 0 vbp static0 static1 static2 static3 static4 static5 top static_dac

.control
set num_threads=1
op
let supply = v(vdd)
let top_start = supply - 0.40
let top_stop = supply - 0.049
set top_start = "$&top_start"
set top_stop = "$&top_stop"
set supply = "$&supply"
set spread_worst = 0

* headroom 0.40 V down to 0.05 V in 50 mV steps, point k at 400 - 50 k mV
foreach code 0 32 63
  let bit = 0
  while bit < 6
    let level = (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1))) * $supply
    set bit = "$&bit"
    set level = "$&level"
    alter vstatic$bit dc = $level
    let bit = bit + 1
  end
  dc vtop $top_start $top_stop 0.05
  let current_ua = i(vtop_meter) * 1e6
  foreach point 0 2 4 5 6 7
    let value = current_ua[$point]
    let mv = 400 - 50 * $point
    echo "i_static_ua_c{$code}_h$&mv = $&value"
  end

  * spread from 0.10 to 0.40 V of headroom, points 0 to 6
  let window = current_ua[0,6]
  let spread = (vecmax(window) - vecmin(window)) / vecmin(window) * 100
  echo "spread_pct_c$code = $&spread"
  if spread > $spread_worst
    set spread_worst = "$&spread"
  end
end
echo "current_spread_pct = $spread_worst"
.endc
.end
