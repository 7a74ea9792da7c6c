* startup: supply ramp into 2 pF, and a start from the zero-current state
* ============================================================================
* startup.sp : start-up settling, overshoot, bias and start-up currents
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------
vdd    vdd      0  pwl(0 0 10u {vdd})
* the macro sits at the deck's top level, so signoff finds its blocks' inner nets
* in the extraction; the chip's ties of maavr_top are made here
xm     vdd vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en
+      vref_buf vref_buf maavr_macro
rbuf_en buf_en 0 1k          $ buffer off
cl     vref     0  2p
ccmp   cmp_out  0  2f                 $ one flop input of the trim logic

* code 57 of range 0 and cmp_en low from the logic's output impedance
rc0    code0    vdd  1k
rc1    code1    0    1k
rc2    code2    0    1k
rc3    code3    vdd  1k
rc4    code4    vdd  1k
rc5    code5    vdd  1k
rc6    code6    0    1k
ren    cmp_en   0    1k
rvt    vtrim    0    10k

* ----------------------------------------------------------------------------
* Zero-current state, supply already up
* ----------------------------------------------------------------------------
vdd_zero  vdd_zero  0  {vdd}
xzero  vdd_zero vdd_zero 0 vref_zero vtrim_zero code0_zero code1_zero code2_zero code3_zero
+      code4_zero code5_zero code6_zero cmp_en_zero cmp_out_zero buf_en_zero vref_buf_zero
+      vref_buf_zero maavr_macro
rbuf_en_zero buf_en_zero 0 1k
cl_zero    vref_zero     0  2p
ccmp_zero  cmp_out_zero  0  2f

rc0_zero   code0_zero   vdd_zero  1k
rc1_zero   code1_zero   0         1k
rc2_zero   code2_zero   0         1k
rc3_zero   code3_zero   vdd_zero  1k
rc4_zero   code4_zero   vdd_zero  1k
rc5_zero   code5_zero   vdd_zero  1k
rc6_zero   code6_zero   0         1k
ren_zero   cmp_en_zero  0         1k
rvt_zero   vtrim_zero   0         10k

* The operating point holds these nodes, and the transient releases them at
* t = 0, so the run starts from the beta multiplier's stable zero state.
.ic v(xzero.pgate)={vdd} v(xzero.ngate)=0 v(vref_zero)=0

* ----------------------------------------------------------------------------
* Measurement replicas
* ----------------------------------------------------------------------------
.include benches/bias_string.inc
* The control section reads the copy's resistance as 0.1 / -i(vstring).
vstring  string  0  0.1
xstring  string  0  bias_string

* A copy of maavr_bias is held at the end-of-run levels after the main run.
* The block draws from vdd only through its start-up device, so the current
* of vrun_vdd is the start-up device's current.
vrun_vdd     run_vdd     0  0
vrun_pgate   run_pgate   0  0
vrun_ngate   run_ngate   0  0
xbias_run    run_vdd 0 run_pgate run_ngate maavr_bias

.tran 0.5u 2m

.control
save v(vdd) v(vref) v(vref_zero) v(xm.pgate) v(xm.ngate) v(xm.xbias.nsrc) v(xzero.xbias.nsrc) i(vstring) i(vrun_vdd)
run

* end-of-run levels
let last           = length(time) - 1
let string_ohm     = 0.1 / (0 - i(vstring)[last])
let bias_na        = 1e9 * v(xm.xbias.nsrc)[last] / string_ohm
let bias_zero_na   = 1e9 * v(xzero.xbias.nsrc)[last] / string_ohm
let vref_v         = v(vref)[last]
let vref_zero_v    = v(vref_zero)[last]
let vdd_v          = v(vdd)[last]
let pgate_v        = v(xm.pgate)[last]
let ngate_v        = v(xm.ngate)[last]

* settling, to the sample after the last one outside 1%
let outside        = abs(v(vref) - vref_v) gt (0.01 * vref_v)
let settle_us      = 1e6 * vecmax(time[1, last] * outside[0, last - 1])
let outside        = abs(v(vref_zero) - vref_zero_v) gt (0.01 * vref_zero_v)
let settle_zero_us = 1e6 * vecmax(time[1, last] * outside[0, last - 1])

echo vref_v = $&vref_v
echo vref_zero_v = $&vref_zero_v
echo bias_na = $&bias_na
echo bias_zero_na = $&bias_zero_na

* overshoot above the final value after the ramp
* The mask zeroes the samples of the ramp, which cannot raise the maximum of
* a positive output. The figure is taken from vectors, not from a meas that
* could fail and keep an older value.
let after_ramp     = time ge 10e-6
let overshoot_mv   = 1000 * (vecmax(v(vref) * after_ramp) - vref_v)

* waveforms for the datasheet plot
let bias_branch_na = 1e9 * v(xm.xbias.nsrc) / string_ohm
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vref) bias_branch_na

* Settling figures are printed only while the bias branch carries at least
* half its 90 nA design current, so a dead bias leaves the row without a
* figure instead of passing on the native's leakage.
if bias_na >= 45
  echo settle_us = $&settle_us
  echo overshoot_mv = $&overshoot_mv
else
  echo no settling figure: ramp run ends with the bias branch below 45 nA
end
if bias_zero_na >= 45
  echo settle_zero_us = $&settle_zero_us
else
  echo no settling figure: zero-state run ends with the bias branch below 45 nA
end

* start-up device current at the end-of-run levels
alter vrun_vdd    dc = $&vdd_v
alter vrun_pgate  dc = $&pgate_v
alter vrun_ngate  dc = $&ngate_v
tran 0.1u 1u
let startup_na     = -1e9 * i(vrun_vdd)[0]
echo startup_na = $&startup_na
.endc
.end
