* unit array bench, dynamic DAC and its reference with OUT held at V_TOP, 64 codes

.include ../../spice/dynamic_dac.spice
.include ../../spice/reference_mirror.spice

.option method=gear reltol=1e-4

* OUT at the top-node voltage that the ring sets at tt
.param v_top=0.92

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Cref iref 0 1p

* trim at 16
Vtrim_high trim_high 0 {vdd}
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 trim_high trim4 1k

* code staircase, code k from 5 ns + 5 ns k
Vcode0 code_src0 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd}
+ 25n {vdd} 25.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 40n 0 40.05n {vdd}
+ 45n {vdd} 45.05n 0 50n 0 50.05n {vdd} 55n {vdd} 55.05n 0 60n 0 60.05n {vdd}
+ 65n {vdd} 65.05n 0 70n 0 70.05n {vdd} 75n {vdd} 75.05n 0 80n 0 80.05n {vdd}
+ 85n {vdd} 85.05n 0 90n 0 90.05n {vdd} 95n {vdd} 95.05n 0 100n 0 100.05n {vdd}
+ 105n {vdd} 105.05n 0 110n 0 110.05n {vdd} 115n {vdd} 115.05n 0 120n 0 120.05n {vdd}
+ 125n {vdd} 125.05n 0 130n 0 130.05n {vdd} 135n {vdd} 135.05n 0 140n 0 140.05n {vdd}
+ 145n {vdd} 145.05n 0 150n 0 150.05n {vdd} 155n {vdd} 155.05n 0 160n 0 160.05n {vdd}
+ 165n {vdd} 165.05n 0 170n 0 170.05n {vdd} 175n {vdd} 175.05n 0 180n 0 180.05n {vdd}
+ 185n {vdd} 185.05n 0 190n 0 190.05n {vdd} 195n {vdd} 195.05n 0 200n 0 200.05n {vdd}
+ 205n {vdd} 205.05n 0 210n 0 210.05n {vdd} 215n {vdd} 215.05n 0 220n 0 220.05n {vdd}
+ 225n {vdd} 225.05n 0 230n 0 230.05n {vdd} 235n {vdd} 235.05n 0 240n 0 240.05n {vdd}
+ 245n {vdd} 245.05n 0 250n 0 250.05n {vdd} 255n {vdd} 255.05n 0 260n 0 260.05n {vdd}
+ 265n {vdd} 265.05n 0 270n 0 270.05n {vdd} 275n {vdd} 275.05n 0 280n 0 280.05n {vdd}
+ 285n {vdd} 285.05n 0 290n 0 290.05n {vdd} 295n {vdd} 295.05n 0 300n 0 300.05n {vdd}
+ 305n {vdd} 305.05n 0 310n 0 310.05n {vdd} 315n {vdd} 315.05n 0 320n 0 320.05n {vdd})
Rcode0 code_src0 code0 1k
Vcode1 code_src1 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd}
+ 45n {vdd} 45.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0 75n 0 75.05n {vdd}
+ 85n {vdd} 85.05n 0 95n 0 95.05n {vdd} 105n {vdd} 105.05n 0 115n 0 115.05n {vdd}
+ 125n {vdd} 125.05n 0 135n 0 135.05n {vdd} 145n {vdd} 145.05n 0 155n 0 155.05n {vdd}
+ 165n {vdd} 165.05n 0 175n 0 175.05n {vdd} 185n {vdd} 185.05n 0 195n 0 195.05n {vdd}
+ 205n {vdd} 205.05n 0 215n 0 215.05n {vdd} 225n {vdd} 225.05n 0 235n 0 235.05n {vdd}
+ 245n {vdd} 245.05n 0 255n 0 255.05n {vdd} 265n {vdd} 265.05n 0 275n 0 275.05n {vdd}
+ 285n {vdd} 285.05n 0 295n 0 295.05n {vdd} 305n {vdd} 305.05n 0 315n 0 315.05n {vdd})
Rcode1 code_src1 code1 1k
Vcode2 code_src2 0 pwl(0 0 25n 0 25.05n {vdd} 45n {vdd} 45.05n 0 65n 0 65.05n {vdd}
+ 85n {vdd} 85.05n 0 105n 0 105.05n {vdd} 125n {vdd} 125.05n 0 145n 0 145.05n {vdd}
+ 165n {vdd} 165.05n 0 185n 0 185.05n {vdd} 205n {vdd} 205.05n 0 225n 0 225.05n {vdd}
+ 245n {vdd} 245.05n 0 265n 0 265.05n {vdd} 285n {vdd} 285.05n 0 305n 0 305.05n {vdd})
Rcode2 code_src2 code2 1k
Vcode3 code_src3 0 pwl(0 0 45n 0 45.05n {vdd} 85n {vdd} 85.05n 0 125n 0 125.05n {vdd}
+ 165n {vdd} 165.05n 0 205n 0 205.05n {vdd} 245n {vdd} 245.05n 0 285n 0 285.05n {vdd})
Rcode3 code_src3 code3 1k
Vcode4 code_src4 0 pwl(0 0 85n 0 85.05n {vdd} 165n {vdd} 165.05n 0 245n 0 245.05n {vdd})
Rcode4 code_src4 code4 1k
Vcode5 code_src5 0 pwl(0 0 165n 0 165.05n {vdd})
Rcode5 code_src5 code5 1k

Vtop top 0 {v_top}
Vmeter top out 0

* blocks, the static DAC's 160 uA bias copy drawn straight from VDD
Xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 vdd vbn vcn reference_mirror
Xdac vdd 0 vbn vcn code0 code1 code2 code3 code4 code5 out dynamic_dac

.control
set num_threads=1
save i(vmeter)
tran 10p 325n 0 100p

* each code averaged from 3.5 ns after its change, when the segment outputs have settled
linearize i(vmeter)
let meter = i(vmeter)
let current = vector(64)
let code = 0
while code < 64
  let first = floor((8.5e-9 + code * 5e-9) / 10p)
  let last = floor((9.9e-9 + code * 5e-9) / 10p)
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
let full_scale_ua = (current[63] - current[0]) * 1e6
print full_scale_ua inl_lsb dnl_lsb
.endc
.end
