* buf_startup: supply ramp with BUF_EN high, VREF_BUF into 2 pF and 50 pF
* ============================================================================
* buf_startup.sp : start-up settling of VREF_BUF with the buffer enabled
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp, macro with 2 pF on VREF_BUF
* ----------------------------------------------------------------------------
vdd     vdd      0  pwl(0 0 10u {vdd})
* the macro sits at the deck's top level, so signoff finds its blocks' inner nets
* in the extraction; the chip's ties of maavr_top are made here
xm      vdd vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en
+       vref_buf vref_buf maavr_macro
rbuf_en buf_en   vdd  1k
cl      vref     0  2p
cl_buf  vref_buf 0  2p
ccmp    cmp_out  0  2f                 $ one flop input of the trim logic

* code 57 of range 0 and cmp_en low from the logic's output impedance
rc0     code0    vdd  1k
rc1     code1    0    1k
rc2     code2    0    1k
rc3     code3    vdd  1k
rc4     code4    vdd  1k
rc5     code5    vdd  1k
rc6     code6    0    1k
ren     cmp_en   0    1k
rvt     vtrim    0    10k

* ----------------------------------------------------------------------------
* Second macro, 50 pF on VREF_BUF
* ----------------------------------------------------------------------------
x50     vdd vdd 0 vref_50 vtrim_50 code0_50 code1_50 code2_50 code3_50 code4_50 code5_50 code6_50
+       cmp_en_50 cmp_out_50 buf_en_50 vref_buf_50 vref_buf_50 maavr_macro
rbuf_en_50 buf_en_50   vdd  1k
cl_50      vref_50     0    2p
cl_buf_50  vref_buf_50 0    50p
ccmp_50    cmp_out_50  0    2f

rc0_50  code0_50   vdd  1k
rc1_50  code1_50   0    1k
rc2_50  code2_50   0    1k
rc3_50  code3_50   vdd  1k
rc4_50  code4_50   vdd  1k
rc5_50  code5_50   vdd  1k
rc6_50  code6_50   0    1k
ren_50  cmp_en_50  0    1k
rvt_50  vtrim_50   0    10k

* ----------------------------------------------------------------------------
* Measurement replica
* ----------------------------------------------------------------------------
.include benches/bias_string.inc
* The control section reads the copy's resistance as 0.1 / -i(vstring).
vstring  string  0  0.1
xstring  string  0  bias_string

.tran 0.5u 2m

.control
save v(vref) v(vref_buf) v(vref_50) v(vref_buf_50) v(xm.xbias.nsrc) v(x50.xbias.nsrc) i(vstring)
run

* end-of-run levels
let last             = length(time) - 1
let string_ohm       = 0.1 / (0 - i(vstring)[last])
let bias_na          = 1e9 * v(xm.xbias.nsrc)[last] / string_ohm
let bias_50p_na      = 1e9 * v(x50.xbias.nsrc)[last] / string_ohm
let vref_v           = v(vref)[last]
let vref_50p_v       = v(vref_50)[last]
let vref_buf_v       = v(vref_buf)[last]
let vref_buf_50p_v   = v(vref_buf_50)[last]

* settling against the steady VREF, to the sample after the last one outside 1%
let outside          = abs(v(vref_buf) - vref_v) gt (0.01 * vref_v)
let settle_us        = 1e6 * vecmax(time[1, last] * outside[0, last - 1])
let outside          = abs(v(vref_buf_50) - vref_50p_v) gt (0.01 * vref_50p_v)
let settle_50p_us    = 1e6 * vecmax(time[1, last] * outside[0, last - 1])

* overshoot of VREF_BUF above the steady VREF after the ramp
let after_ramp       = time ge 10e-6
let overshoot_mv     = 1000 * (vecmax(v(vref_buf) * after_ramp) - vref_v)
let overshoot_50p_mv = 1000 * (vecmax(v(vref_buf_50) * after_ramp) - vref_50p_v)

echo vref_v = $&vref_v
echo vref_buf_v = $&vref_buf_v
echo vref_buf_50p_v = $&vref_buf_50p_v
echo bias_na = $&bias_na
echo bias_50p_na = $&bias_50p_na

* Settling figures are printed only while the bias branch carries at least
* half its 90 nA design current, so a dead bias leaves the row without a
* figure instead of passing on the native's leakage.
if bias_na >= 45
  echo settle_us = $&settle_us
  echo overshoot_mv = $&overshoot_mv
else
  echo no settling figure: the 2 pF run ends with the bias branch below 45 nA
end
if bias_50p_na >= 45
  echo settle_50p_us = $&settle_50p_us
  echo overshoot_50p_mv = $&overshoot_50p_mv
else
  echo no settling figure: the 50 pF run ends with the bias branch below 45 nA
end
.endc
.end
