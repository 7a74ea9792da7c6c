* smoke: trim search through maavr_logic.inc against a resistor DAC
* ============================================================================
* smoke.sp : logic search through the bridges, behavioural stand-in
* ============================================================================
* Run by make test-logic, which sets ROOT and writes the include below with
* the library path filled in. The stand-in is a resistor DAC and a
* behavioural comparator, so this deck tests the logic and its bridges only.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/build/logic/tests/maavr_logic.inc"

.param vdd          = 1.6
.param target_range = 1
.param target_code  = 37
.csparam target_range = 1
.csparam target_code  = 37
.temp 27

* ----------------------------------------------------------------------------
* Supply and logic
* ----------------------------------------------------------------------------
vdd    vdd  0  pwl(0 0 10u {vdd})
xlogic vdd 0 clk rst_n start cmp code_load ci0 ci1 ci2 ci3 ci4 ci5 ci6
+      code0 code1 code2 code3 code4 code5 code6 cmp_en busy done maavr_logic
cbusy  busy  0  2f                    $ one flop input
cdone  done  0  2f

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* Rising clock edges fall at 10 us plus multiples of 20 us, so the start
* pulse is sampled once, at 110 us. The range trial and the first code
* trial are each decided 4 edges after they are set and the other five code
* trials 2 edges after, so the last decision lands 18 edges on, at 470 us.
vclk    sclk    0  pulse(0 {vdd} 10u 50n 50n 9.95u 20u)
vrst    srst    0  pwl(0 0 50u 0 50.1u {vdd})
vstart  sstart  0  pwl(0 0 100u 0 100.05u {vdd} 120u {vdd} 120.05u 0)
rclk    sclk    clk        1k
rrst    srst    rst_n      1k
rstart  sstart  start      1k
rload   code_load 0        1k
rci0    ci0     0          1k
rci1    ci1     0          1k
rci2    ci2     0          1k
rci3    ci3     0          1k
rci4    ci4     0          1k
rci5    ci5     0          1k
rci6    ci6     0          1k

* ----------------------------------------------------------------------------
* Analog stand-in
* ----------------------------------------------------------------------------
* Weighted resistors give vdac = vdd * (code[5:0] + 48 * code[6]) / 111, so
* range 1 starts 48 steps up and the ranges overlap by 16 steps. The
* comparator is high while vdac sits below the middle of the target step,
* which stands for VREF below VTRIM. A target above the overlap is reached
* by range 1 alone, so the search must end on the target range and code.
* The legs are megohms so that the drop across each output buffer stays well
* under the half step of 7.2 mV.
r0     code0  vdac  32meg
r1     code1  vdac  16meg
r2     code2  vdac  8meg
r3     code3  vdac  4meg
r4     code4  vdac  2meg
r5     code5  vdac  1meg
r6     code6  vdac  {32meg / 48}
cdac   vdac   0     50f
bcmp   scmp   0     v = {vdd} * (v(cmp_en) > {vdd / 2} ? 1 : 0) *
+                   (0.5 + 0.5 * tanh(2000 * ({vdd} * ({target_code} + 48 * {target_range} + 0.5) / 111 - v(vdac))))
rcmp   scmp   cmp   10k

.control
set num_threads=1
tran 100n 520u

meas tran vdd_end find v(vdd) at=510u
let half = vdd_end / 2

meas tran r0 find v(code0) at=40u
meas tran r1 find v(code1) at=40u
meas tran r2 find v(code2) at=40u
meas tran r3 find v(code3) at=40u
meas tran r4 find v(code4) at=40u
meas tran r5 find v(code5) at=40u
meas tran r6 find v(code6) at=40u
meas tran en_busy find v(cmp_en) at=200u
meas tran e0 find v(code0) at=510u
meas tran e1 find v(code1) at=510u
meas tran e2 find v(code2) at=510u
meas tran e3 find v(code3) at=510u
meas tran e4 find v(code4) at=510u
meas tran e5 find v(code5) at=510u
meas tran e6 find v(code6) at=510u
meas tran done_early find v(done) at=460u
meas tran en_end find v(cmp_en) at=510u
meas tran done_end find v(done) at=510u
meas tran busy_end find v(busy) at=510u

let code_reset = (r0 gt half) + 2 * (r1 gt half) + 4 * (r2 gt half) + 8 * (r3 gt half) + 16 * (r4 gt half) + 32 * (r5 gt half) + 64 * (r6 gt half)
let code_end = (e0 gt half) + 2 * (e1 gt half) + 4 * (e2 gt half) + 8 * (e3 gt half) + 16 * (e4 gt half) + 32 * (e5 gt half) + 64 * (e6 gt half)
let expected_code = 64 * target_range + target_code
echo code_reset = $&code_reset
echo code_end = $&code_end
echo expected_code = $&expected_code

if code_reset = 57 & code_end = expected_code & en_busy gt half & done_early lt half & en_end lt half & done_end gt half & busy_end lt half
  echo smoke = pass
else
  echo smoke = fail
end
.endc
.end
