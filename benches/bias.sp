* bias: maavr_bias alone on the core's PMOS half, supply ramp from zero
* ============================================================================
* bias.sp : bias branch and start-up device currents after a supply ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp and the core's PMOS half
* ----------------------------------------------------------------------------
vdd    vdd    0  pwl(0 0 10u {vdd})
xpa    pgate  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb    ngate  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Currents are read at the block's pins, because an extraction keeps no
* device names. The pgate pin carries only the drain current of xn2, and the
* vdd pin only that of the start-up device.
vbranch  pgate  pin_pgate  0
vstartup vdd    pin_vdd    0
xbias    pin_vdd 0 pin_pgate ngate maavr_bias

* Gear integration, because the trapezoidal rule rings on the pin currents
* by about 1% from one sample to the next.
.option method=gear
.tran 0.5u 2m

.control
save i(vbranch) i(vstartup)
run

let last       = length(time) - 1
let bias_na    = 1e9 * i(vbranch)[last]
let startup_na = 1e9 * i(vstartup)[last]

* settling, to the sample after the last one outside 1% of the final current
let outside    = abs(i(vbranch) - i(vbranch)[last]) gt (0.01 * abs(i(vbranch)[last]))
let settle_us  = 1e6 * vecmax(time[1, last] * outside[0, last - 1])

echo bias_na = $&bias_na
echo startup_na = $&startup_na
echo settle_us = $&settle_us
.endc
.end
