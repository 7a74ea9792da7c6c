* buf_loop: loop gain of the output buffer, opened between VREF_BUF and VREF_BUF_SENSE
* ============================================================================
* buf_loop.sp : buffer phase margin, gain margin and unity-gain frequency
* ============================================================================
.param cload = 50p
.param iload = 0

* supply and macro, its sense pin on the bench's side of the break
vdd    vdd      0  {vdd}
xtop   vdd vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out
+      buf_en vref_buf fb maavr_macro

* code 57 of range 0, cmp_en low and BUF_EN high from logic-level sources
vhi    hi       0   {vdd}
rc0    code0    hi  1k
rc1    code1    0   1k
rc2    code2    0   1k
rc3    code3    hi  1k
rc4    code4    hi  1k
rc5    code5    hi  1k
rc6    code6    0   1k
ren    cmp_en   0   1k
rbuf   buf_en   hi  1k
rvt    vtrim    0   10meg       $ VTRIM left open in mission mode

* load, sourced out of the pin
cvref  vref     0   2p
cl     vref_buf 0   {cload}
il     vref_buf 0   dc {iload}

* loop break
* The loop is opened by a voltage and then a current injection, and their
* return ratios Tv and Ti give T = (Tv*Ti - 1)/(Tv + Ti + 2), the general
* formula of Middlebrook (Measurement of loop gain in feedback systems).
* Voltage injection alone reads a flat floor of the fb gate capacitance over
* cload above the output pole, which hides the -180 degree crossing and with
* it the gain margin.
vbreak  fb      vref_buf  dc 0 ac 1
iinject 0       vref_buf  dc 0 ac 0

.control
save v(vref) v(vref_buf) v(fb) i(vbreak)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Working vectors are made before the first analysis, so destroy keeps them.
let vref_v = 0
let vref_buf_v = 0
op
let vref_v = v(vref)
let vref_buf_v = v(vref_buf)
destroy
let offset_mv = 1000 * (vref_buf_v - vref_v)
echo vref_v = $&vref_v
echo vref_buf_v = $&vref_buf_v
echo offset_mv = $&offset_mv

let ready = (vref_v ge 0.35) * (vref_v le 0.55) * (abs(offset_mv) le 20)
set loop_node = vref_buf
.endc

* margins
.include benches/loop_margins.inc
.end
