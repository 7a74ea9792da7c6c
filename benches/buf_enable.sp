* buf_enable: enable and disable of the output buffer in mission mode
* ============================================================================
* buf_enable.sp : enable time, VREF kicks, off and quiescent current
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, macro and loads
* ----------------------------------------------------------------------------
* vbuf carries the buffer's own supply current, taken from the same vdd.
vdd     vdd      0        pwl(0 0 10u {vdd})
vbuf    vdd      vdd_buf  0
xtop    vdd vdd_buf 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out
+       buf_en vref_buf vref_buf maavr_macro
cl      vref     0        2p
cl_buf  vref_buf 0        50p

* BUF_EN rises at 600 us, once the core has started, and falls at 1.6 ms.
ven     sbuf_en  0        pwl(0 0 600u 0 600.05u {vdd} 1.6m {vdd} 1.60005m 0)
rbuf_en sbuf_en  buf_en   1k

* code 57 of range 0 and cmp_en low from the logic's output impedance
rc0     code0    vdd      1k
rc1     code1    0        1k
rc2     code2    0        1k
rc3     code3    vdd      1k
rc4     code4    vdd      1k
rc5     code5    vdd      1k
rc6     code6    0        1k
ren     cmp_en   0        1k
rvt     vtrim    0        10meg     $ VTRIM left open in mission mode

.tran 1u 2m

.control
save v(vref) v(vref_buf) i(vbuf)
run

* ----------------------------------------------------------------------------
* Levels at the edges
* ----------------------------------------------------------------------------
let t_rise      = 600u
let t_fall      = 1.6m
let samples     = length(time)
let last        = samples - 1
let index       = vector(samples)
let vref        = v(vref)
let vbuf        = v(vref_buf)
let before_rise = time lt t_rise
let enabled     = (time ge t_rise) * (time lt t_fall)
let disabled    = time ge t_fall
let end_off     = vecmax(index * before_rise)
let end_on      = vecmax(index * enabled)
let vref_off_v  = vref[end_off]
let vref_on_v   = vref[end_on]
let vbuf_on_v   = vbuf[end_on]
let vbuf_off_v  = vbuf[last]

* ----------------------------------------------------------------------------
* Currents
* ----------------------------------------------------------------------------
* i(vbuf) alternates from sample to sample under the trapezoidal rule, so
* both currents are averages over a window (gear gives the same averages).
meas tran off_a avg i(vbuf) from=400u to=590u
meas tran on_a  avg i(vbuf) from=1.5m to=1.59m
let off_na       = 1e9 * off_a
let quiescent_na = 1e9 * on_a

* ----------------------------------------------------------------------------
* Enable time, overshoot and VREF kicks
* ----------------------------------------------------------------------------
let outside              = (abs(vbuf - vbuf_on_v) gt 0.01 * vbuf_on_v) * enabled
let enable_us            = 1e6 * max(vecmax(time[1, last] * outside[0, last - 1]) - t_rise, 0)
let overshoot_mv         = 1000 * (vecmax(vbuf * enabled) - vbuf_on_v)
let vref_kick_rise_mv    = 1000 * vecmax(abs(vref - vref_off_v) * enabled)
let vref_kick_fall_mv    = 1000 * vecmax(abs(vref - vref_on_v) * disabled)

* VREF recovery, to the sample after the last one outside 0.45 mV
let outside              = (abs(vref - vref_on_v) gt 0.45m) * enabled
let vref_recover_rise_us = 1e6 * max(vecmax(time[1, last] * outside[0, last - 1]) - t_rise, 0)
let outside              = (abs(vref - vref[last]) gt 0.45m) * disabled
let vref_recover_fall_us = 1e6 * max(vecmax(time[1, last] * outside[0, last - 1]) - t_fall, 0)

echo vref_v = $&vref_on_v
echo vref_buf_v = $&vbuf_on_v

* Figures are printed only when VREF has started before the edge, within 1%
* of its level at the end of the enabled window, and VREF_BUF has then come
* within 1% of VREF.
let started = abs(vref_off_v - vref_on_v) lt 0.01 * vref_on_v
let came_up = abs(vbuf_on_v - vref_on_v) lt 0.01 * vref_on_v
if started & came_up
  echo off_na = $&off_na
  echo quiescent_na = $&quiescent_na
  echo enable_us = $&enable_us
  echo overshoot_mv = $&overshoot_mv
  echo vref_kick_rise_mv = $&vref_kick_rise_mv
  echo vref_kick_fall_mv = $&vref_kick_fall_mv
  echo vref_recover_rise_us = $&vref_recover_rise_us
  echo vref_recover_fall_us = $&vref_recover_fall_us
  echo vref_buf_off_v = $&vbuf_off_v
else
  echo no enable figure: VREF had not started before the edge or VREF_BUF did not come up
end
.endc
.end
