* load: output resistance of the reference under a 10 nA load
* ============================================================================
* load.sp : VREF shift with 10 nA drawn out of and into the pin
* ============================================================================
.include spice/maavr_top.spice

vdd   vdd 0 {vdd}
xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p
iload vref 0 0             $ 10 nA step, out of and into the pin

* code 57 of range 0 through the logic's output impedance
vlow  low  0 0
vhigh high 0 {vdd}
rb0   high code0 1k
rb1   low  code1 1k
rb2   low  code2 1k
rb3   high code3 1k
rb4   high code4 1k
rb5   high code5 1k
rb6   low  code6 1k
ren   cmp_en 0 1k
rvt   vtrim  0 10meg       $ VTRIM left open in mission mode

.control
* Three operating points, because a dc sweep of iload runs about six times
* slower under the kit's HSPICE compatibility mode.
let load_a = 10n
let vref_v = 0
let sourcing_v = 0
let sinking_v = 0
let sinking_a = -load_a

op
let vref_v = v(vref)
destroy

alter iload dc = $&load_a
op
let sourcing_v = v(vref)
destroy

alter iload dc = $&sinking_a
op
let sinking_v = v(vref)
destroy

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let rout_out_kohm = 1e-3 * (vref_v - sourcing_v) / load_a
let rout_in_kohm  = 1e-3 * (sinking_v - vref_v) / load_a
let shift_out_mv  = 1e3 * (vref_v - sourcing_v)
let shift_in_mv   = 1e3 * (sinking_v - vref_v)
let both = vector(2)
let both[0] = rout_out_kohm
let both[1] = rout_in_kohm
let rout_kohm = vecmax(both)
let both[0] = abs(shift_out_mv)
let both[1] = abs(shift_in_mv)
let shift_mv = vecmax(both)
echo vref_v = $&vref_v
echo rout_out_kohm = $&rout_out_kohm
echo rout_in_kohm = $&rout_in_kohm
echo rout_kohm = $&rout_kohm
echo shift_out_mv = $&shift_out_mv
echo shift_in_mv = $&shift_in_mv
echo shift_mv = $&shift_mv
.endc
.end
