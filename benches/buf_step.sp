* buf_step: load regulation, short circuit and load-step recovery of VREF_BUF
* ============================================================================
* buf_step.sp : VREF_BUF under a 1 uA load, a short and load steps
* ============================================================================
.include spice/maavr_top.spice

.param cload = 50p

* ----------------------------------------------------------------------------
* Supply, macro and loads
* ----------------------------------------------------------------------------
vdd     vdd      0  {vdd}
xtop    vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
cl      vref     0  2p
cl_buf  vref_buf 0  {cload}

* 1 uA sourced out of the pin, edges of 100 ns
iload   vref_buf 0  dc 0 pwl(0 0 100u 0 100.1u 1u 1.1m 1u 1.1001m 0)

* The short is closed by altering rshort to 1 ohm, so vshort reads the
* current drawn while the rest of the deck sees an open pin.
rshort  vref_buf short 1e12
vshort  short    0  0

* code 57 of range 0 through the logic's output impedance
vlow    low      0  0
vhigh   high     0  {vdd}
rb0     high     code0   1k
rb1     low      code1   1k
rb2     low      code2   1k
rb3     high     code3   1k
rb4     high     code4   1k
rb5     high     code5   1k
rb6     low      code6   1k
ren     cmp_en   0       1k
rbuf_en high     buf_en  1k
rvt     vtrim    0       10meg     $ VTRIM left open in mission mode

.control
save v(vref) v(vref_buf) i(vshort)

* ----------------------------------------------------------------------------
* Load regulation and short, operating points
* ----------------------------------------------------------------------------
* Working vectors are made before the first analysis, so destroy keeps them.
let load_a       = 1u
let vref0_v      = 0
let vbuf0_v      = 0
let vref1_v      = 0
let vbuf1_v      = 0
let vref_short_v = 0
let short_a      = 0

op
let vref0_v = v(vref)
let vbuf0_v = v(vref_buf)
destroy

alter iload dc = $&load_a
op
let vref1_v = v(vref)
let vbuf1_v = v(vref_buf)
destroy

alter iload dc = 0
alter rshort = 1
op
let vref_short_v = v(vref)
let short_a = i(vshort)
destroy
alter rshort = 1e12

let reg_mv        = 1000 * (vbuf0_v - vbuf1_v)
let offset_mv     = 1000 * (vbuf0_v - vref0_v)
let short_ua      = 1e6 * short_a
let vref_short_mv = 1000 * (vref_short_v - vref0_v)
echo vref_v = $&vref0_v
echo vref_buf_v = $&vbuf0_v
echo offset_mv = $&offset_mv
echo short_ua = $&short_ua
echo vref_short_mv = $&vref_short_mv

* The regulation figure needs the buffer to follow VREF at both loads.
let follows = (abs(vbuf0_v - vref0_v) lt 0.01 * vref0_v) * (abs(vbuf1_v - vref0_v) lt 0.01 * vref0_v)
if follows
  echo reg_mv = $&reg_mv
else
  echo reg_mv not printed because VREF_BUF is not within 1% of VREF
end

* ----------------------------------------------------------------------------
* Load steps
* ----------------------------------------------------------------------------
* 100 us to settle from the operating point, the step to 1 uA at 100 us and
* back to 0 at 1.1 ms, each followed by 1 ms.
tran 1u 2.1m
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(vref_buf) v(vref)

let t_up           = 100u
let t_down         = 1.1m
let band           = 0.45m
let samples        = length(time)
let last           = samples - 1
let index          = vector(samples)
let vbuf           = v(vref_buf)
let vref           = v(vref)

* segment levels, from the last sample before each edge and at the end
let before_up      = time lt t_up
let in_up          = (time ge t_up) * (time lt t_down)
let in_down        = time ge t_down
let end_pre        = vecmax(index * before_up)
let end_up         = vecmax(index * in_up)
let pre_v          = vbuf[end_pre]
let final_up_v     = vbuf[end_up]
let final_down_v   = vbuf[last]
let vref_pre_v     = vref[end_pre]
let vref_end_v     = vref[last]

* recovery, to the sample after the last one outside the band
let outside        = (abs(vbuf - final_up_v) gt band) * in_up
let settle_up_us   = 1e6 * max(vecmax(time[1, last] * outside[0, last - 1]) - t_up, 0)
let outside        = (abs(vbuf - final_down_v) gt band) * in_down
let settle_down_us = 1e6 * max(vecmax(time[1, last] * outside[0, last - 1]) - t_down, 0)
let settle_us      = max(settle_up_us, settle_down_us)

* excursions
let dip_mv         = 1000 * (final_up_v - vecmin(vbuf * in_up + (1 - in_up)))
let overshoot_mv   = 1000 * (vecmax(vbuf * in_down) - final_down_v)
let vref_step_mv   = 1000 * vecmax(abs(vref - vref_pre_v) * (time ge t_up))

* The transient figures are printed only when VREF_BUF before the step and
* at the end of each segment, and VREF at the end, agree with the operating
* points within 0.1 mV, so a run that has not settled gives none.
let levels         = vector(4)
let levels[0]      = pre_v - vbuf0_v
let levels[1]      = final_up_v - vbuf1_v
let levels[2]      = final_down_v - vbuf0_v
let levels[3]      = vref_end_v - vref0_v
let agree_mv       = 1000 * vecmax(abs(levels))

echo final_up_v = $&final_up_v
echo final_down_v = $&final_down_v
echo agree_mv = $&agree_mv
if follows & (agree_mv lt 0.1)
  echo settle_up_us = $&settle_up_us
  echo settle_down_us = $&settle_down_us
  echo settle_us = $&settle_us
  echo dip_mv = $&dip_mv
  echo overshoot_mv = $&overshoot_mv
  echo vref_step_mv = $&vref_step_mv
else
  echo no load-step figure: VREF_BUF does not follow VREF or its levels disagree with the operating points
end
.endc
.end
