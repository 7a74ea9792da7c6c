* dac: output against range and trim code at 27 C
* ============================================================================
* dac.sp : both ranges of 64 trim codes, steps, overlap and cover of the target
* ============================================================================
* Point k of the sweep is range k/64 (code6) and code k mod 64 (code0 to
* code5). Steps and monotonicity are judged inside each range, the cover on
* the union (range 0 at code 0 to range 1 at code 63), and the overlap
* between range 0 at code 63 and range 1 at code 0.
.include spice/maavr_top.spice
.include benches/target.inc

vdd   vdd 0 {vdd}
xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p

* code lines through the logic's output impedance
vb0   b0 0 0
vb1   b1 0 0
vb2   b2 0 0
vb3   b3 0 0
vb4   b4 0 0
vb5   b5 0 0
vb6   b6 0 0
rb0   b0 code0 1k
rb1   b1 code1 1k
rb2   b2 code2 1k
rb3   b3 code3 1k
rb4   b4 code4 1k
rb5   b5 code5 1k
rb6   b6 code6 1k
ren   cmp_en 0 1k
rvt   vtrim  0 10k

.control
let level = 0
let out = vector(128)
let point = 0
let bit = 0
let lvl = 0
op
let level = v(vdd)
destroy
while point < 128
  let bit = point
  let lvl = level * (bit - 2 * floor(bit / 2))
  alter vb0 dc = $&lvl
  let bit = floor(bit / 2)
  let lvl = level * (bit - 2 * floor(bit / 2))
  alter vb1 dc = $&lvl
  let bit = floor(bit / 2)
  let lvl = level * (bit - 2 * floor(bit / 2))
  alter vb2 dc = $&lvl
  let bit = floor(bit / 2)
  let lvl = level * (bit - 2 * floor(bit / 2))
  alter vb3 dc = $&lvl
  let bit = floor(bit / 2)
  let lvl = level * (bit - 2 * floor(bit / 2))
  alter vb4 dc = $&lvl
  let bit = floor(bit / 2)
  let lvl = level * (bit - 2 * floor(bit / 2))
  alter vb5 dc = $&lvl
  let bit = floor(bit / 2)
  let lvl = level * (bit - 2 * floor(bit / 2))
  alter vb6 dc = $&lvl
  op
  let out[point] = v(vref)
  destroy
  let point = point + 1
end

* steps inside each range; the step from range 0 at code 63 to range 1 at
* code 0 is no code step and is left out
let step0 = out[1,63] - out[0,62]
let step1 = out[65,127] - out[64,126]
let extremes = vector(4)
let extremes[0] = vecmax(step0)
let extremes[1] = vecmax(step1)
let extremes[2] = vecmin(step0)
let extremes[3] = vecmin(step1)
let step_max_mv = 1000 * vecmax(extremes[0,1])
let step_min_mv = 1000 * vecmin(extremes[2,3])
let margin = vector(2)
let margin[0] = vtarget - out[0]
let margin[1] = out[127] - vtarget
let cover_mv = 1000 * vecmin(margin)
let overlap_mv = 1000 * (out[63] - out[64])
let shift_mv = 1000 * (out[64] - out[0])
let vref_centre_v = out[57]
let vref_r0_code0_v = out[0]
let vref_r0_code63_v = out[63]
let vref_r1_code0_v = out[64]
let vref_r1_code63_v = out[127]
echo step_max_mv = $&step_max_mv
echo step_min_mv = $&step_min_mv
echo cover_mv = $&cover_mv
echo overlap_mv = $&overlap_mv
echo shift_mv = $&shift_mv
echo vref_centre_v = $&vref_centre_v
echo vref_r0_code0_v = $&vref_r0_code0_v
echo vref_r0_code63_v = $&vref_r0_code63_v
echo vref_r1_code0_v = $&vref_r1_code0_v
echo vref_r1_code63_v = $&vref_r1_code63_v
let point = 0
while point < 128
  let value = out[point]
  echo vref_point$&point = $&value
  let point = point + 1
end
.endc
.end
