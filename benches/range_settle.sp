* range_settle: VREF after a range change, at the next decision
* ============================================================================
* range_settle.sp : settling of VREF after each range change of the search
* ============================================================================
* The search changes the range twice at most: from the reset code (range 0,
* code 57) to its first trial (range 1, code 0) while enabling the
* comparator, and from there to range 0, code 32 when the range decision
* picks range 0. Each switches the M2 share's gate, whose charge lands on
* node a. The logic decides the trial after a range change RANGE_HOLD + 1
* edges of its 20 us clock after setting it (rtl/maavr_trim.sv), 80 us, where
* a code trial waits two edges, 40 us. tests/test_range_settle.py keeps the
* deck's times and the logic's hold equal.
.include spice/maavr_top.spice
.include benches/target.inc
* changes at 200 us and 1100 us, decisions 80 us after each

vdd   vdd 0 {vdd}
xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p
ccmp  cmp_out 0 2f           $ one flop input of the trim logic

* code lines and cmp_en through the logic's output impedance, 1 ns edges
* code 57 = 111001: code0, code3, code4 and code5 high; code 0 of range 1:
* code6 high; code 32 of range 0: code5 high
vr0   s0 0 pwl(0 {vdd} 200u {vdd} 200.001u 0)
vr3   s3 0 pwl(0 {vdd} 200u {vdd} 200.001u 0)
vr4   s4 0 pwl(0 {vdd} 200u {vdd} 200.001u 0)
vr5   s5 0 pwl(0 {vdd} 200u {vdd} 200.001u 0 1100u 0 1100.001u {vdd})
vr6   s6 0 pwl(0 0 200u 0 200.001u {vdd} 1100u {vdd} 1100.001u 0)
ven   sen 0 pwl(0 0 200u 0 200.001u {vdd})
rc0   s0 code0 1k
rc1   code1 0 1k
rc2   code2 0 1k
rc3   s3 code3 1k
rc4   s4 code4 1k
rc5   s5 code5 1k
rc6   s6 code6 1k
ren   sen cmp_en 1k
vtt   vtrim_src 0 {vtarget}
rtt   vtrim_src vtrim 10k

* Its corners put a time point on each read below, so no read is
* interpolated across the long steps of a settled output.
vread read 0 pwl(0 0 240u 0 280u 0 1140u 0 1180u 0)

.control
save vref
* The step may grow to 1 us once VREF settles.
tran 0.1u 2000u 0 1u
* the value at the next decision against the value long after, for each change
meas tran first_at find v(vref) at=280u
meas tran first_final avg v(vref) from=1000u to=1100u
meas tran second_at find v(vref) at=1180u
meas tran first_code_hold find v(vref) at=240u
meas tran second_code_hold find v(vref) at=1140u
meas tran second_final avg v(vref) from=1900u to=2000u
let first_err = 1000 * abs(first_at - first_final)
let second_err = 1000 * abs(second_at - second_final)
let errors = vector(2)
let errors[0] = first_err
let errors[1] = second_err
let settle_error_mv = vecmax(errors)
echo to_range1_error_mv = $&first_err
echo to_range0_error_mv = $&second_err
echo settle_error_mv = $&settle_error_mv

* the same read after a code trial's hold of 40 us
let errors[0] = 1000 * abs(first_code_hold - first_final)
let errors[1] = 1000 * abs(second_code_hold - second_final)
let code_hold_error_mv = vecmax(errors)
echo code_hold_error_mv = $&code_hold_error_mv
.endc
.end
