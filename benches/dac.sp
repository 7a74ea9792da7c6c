* dac: output against trim code at 27 C
* ============================================================================
* dac.sp : 64 trim codes, steps and range against the target
* ============================================================================
.include spice/maavr_top.spice
.include benches/target.inc

vdd   vdd 0 {vdd}
xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p

* code lines through the logic's output impedance
vb0   b0 0 0
vb1   b1 0 0
vb2   b2 0 0
vb3   b3 0 0
vb4   b4 0 0
vb5   b5 0 0
rb0   b0 code0 1k
rb1   b1 code1 1k
rb2   b2 code2 1k
rb3   b3 code3 1k
rb4   b4 code4 1k
rb5   b5 code5 1k
ren   cmp_en 0 1k
rvt   vtrim  0 10k

.control
let level = 0
let out = vector(64)
let code = 0
let bit = 0
let lvl = 0
op
let level = v(vdd)
destroy
while code < 64
  let bit = code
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
  op
  let out[code] = v(vref)
  destroy
  let code = code + 1
end

* steps
let step = out[1,63] - out[0,62]
let step_max_mv = 1000 * vecmax(step)
let step_min_mv = 1000 * vecmin(step)
let margin = vector(2)
let margin[0] = vtarget - out[0]
let margin[1] = out[63] - vtarget
let cover_mv = 1000 * vecmin(margin)
let vref_code0_v = out[0]
let vref_code20_v = out[20]
let vref_code63_v = out[63]
echo step_max_mv = $&step_max_mv
echo step_min_mv = $&step_min_mv
echo cover_mv = $&cover_mv
echo vref_code0_v = $&vref_code0_v
echo vref_code20_v = $&vref_code20_v
echo vref_code63_v = $&vref_code63_v
.endc
.end
