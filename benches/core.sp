* core: drawn core alone, trim steps at its ends and at the carry
* ============================================================================
* core.sp : maavr_core on a bench bias, steps at codes 0 and 31
* ============================================================================

* supply and bench bias
* The bench sinks the beta multiplier's current from the PMOS diode and gives
* ngate the bias block's NMOS diode, so the core sees its own mirrors.
vdd   vdd   0   {vdd}
ibias pgate 0   95n
xn1   ngate ngate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcore vdd 0 pgate ngate code0 code1 code2 code3 code4 code5 code6 vref maavr_core
cl    vref  0   2p

* code lines through the logic's output impedance
vb0   b0 0 0
vb1   b1 0 0
vb2   b2 0 0
vb3   b3 0 0
vb4   b4 0 0
vb5   b5 0 0
vb6   b6 0 0            $ range 0 throughout
rb0   b0 code0 1k
rb1   b1 code1 1k
rb2   b2 code2 1k
rb3   b3 code3 1k
rb4   b4 code4 1k
rb5   b5 code5 1k
rb6   b6 code6 1k

.control
* working vectors before the first analysis, so destroy keeps them
let level = 0
let current_na = 0
let out = vector(5)

* code 0
op
let level = v(vdd)
let out[0] = v(vref)
let current_na = -1e9 * i(vdd)
destroy

* code 1
alter vb0 dc = $&level
op
let out[1] = v(vref)
destroy

* code 31
alter vb1 dc = $&level
alter vb2 dc = $&level
alter vb3 dc = $&level
alter vb4 dc = $&level
op
let out[2] = v(vref)
destroy

* code 32
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = $&level
op
let out[3] = v(vref)
destroy

* code 63
alter vb0 dc = $&level
alter vb1 dc = $&level
alter vb2 dc = $&level
alter vb3 dc = $&level
alter vb4 dc = $&level
op
let out[4] = v(vref)
destroy

let step_code0_mv = 1000 * (out[1] - out[0])
let step_carry_mv = 1000 * (out[3] - out[2])
let span_mv = 1000 * (out[4] - out[0])
let vref_code0_v = out[0]
echo step_code0_mv = $&step_code0_mv
echo step_carry_mv = $&step_carry_mv
echo span_mv = $&span_mv
echo vref_code0_v = $&vref_code0_v
echo core_current_na = $&current_na
.endc
.end
