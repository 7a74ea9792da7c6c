* buf_block_loop: loop gain of the drawn buffer alone, opened between out and fb
* ============================================================================
* buf_block_loop.sp : maavr_buf alone, phase margin at 50 pF and no load
* ============================================================================

.param cload = 50p

* supply and bench bias
* The bench sinks the beta multiplier's current from a PMOS diode, as the
* core's own bench does, so the buffer sees pgate as the bias block gives it.
vdd    vdd      0   {vdd}
ibias  pgate    0   95n
xpd    pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
vinp   inp      0   0.45
ven    en       0   {vdd}
xbuf   vdd 0 pgate en inp fb out maavr_buf

* load
cl     out      0   {cload}

* loop break
* The loop is opened by a voltage and then a current injection, and their
* return ratios Tv and Ti give T = (Tv*Ti - 1)/(Tv + Ti + 2), the general
* formula of Middlebrook (Measurement of loop gain in feedback systems).
vbreak  fb      out  dc 0 ac 1
iinject 0       out  dc 0 ac 0

.control
save v(out) v(fb) i(vbreak)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Working vectors are made before the first analysis, so destroy keeps them.
let out_v = 0
op
let out_v = v(out)
destroy
let offset_mv = 1000 * (out_v - 0.45)
echo out_v = $&out_v
echo offset_mv = $&offset_mv

let ready = abs(offset_mv) le 20
set loop_node = out
.endc

* margins
.include benches/loop_margins.inc
.end
