* cmp: comparator trip point, tail headroom, supply current and decision time
* ============================================================================
* cmp.sp : comparator offset, headroom, current and resolution
* ============================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and macro
vdd   vdd     0   {vdd}
* the macro sits at the deck's top level, so signoff finds its blocks' inner nets
* in the extraction; the chip's ties of maavr_top are made here
xm    vdd vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en
+     vref_buf vref_buf maavr_macro
rbuf_en buf_en 0 1k          $ buffer off
cl    vref    0   2p

* code 57 of range 0 and enable, from logic-level sources
vhi   hi      0   {vdd}
rc0   code0   hi  1k
rc1   code1   0   1k
rc2   code2   0   1k
rc3   code3   hi  1k
rc4   code4   hi  1k
rc5   code5   hi  1k
rc6   code6   0   1k
ven   en      0   dc {vdd} pwl(0 0 2u 0 2.005u {vdd})
ren   en      cmp_en 1k

* tester target
* vstep carries the overdrive steps of the transient on top of the trip
* point. Its dc value is zero, so the sweeps see vt alone.
vt    vt      0   dc 0.45
vstep vs      vt  dc 0 pwl(0 0)
rvt   vs      vtrim 10k

* next stage
xload cmp_out 0 0 vdd vdd buf_out sky130_fd_sc_hd__buf_1

* device replicas
* An extraction keeps no device names, so the tail, stage-2 and bias figures
* come from copies of one tail finger, one stage-2 source and xb0. Their
* gates and drains are driven by ideal followers of the comparator's own
* labelled nets, so the copies load nothing, and each draws its own mismatch
* in a sample. They draw from their own copy of the supply, which keeps
* them out of the supply currents below.
erep   rep   0 vdd 0 1
egtail gtail 0 xm.xcmp.pb   0 1
edtail dtail 0 xm.xcmp.cs   0 1
xrtail dtail gtail rep rep sky130_fd_pr__pfet_01v8     w=4 l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58
egsrc  gsrc  0 xm.xcmp.pc   0 1
edsrc  dsrc  0 xm.xcmp.out2 0 1
xrsrc  dsrc  gsrc  rep rep sky130_fd_pr__pfet_01v8_lvt w=2 l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
egb    gb    0 xm.pgate     0 1
edb    db    0 xm.xcmp.bd   0 1
xrb    db    gb    rep rep sky130_fd_pr__pfet_01v8     w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fallback sentinel
* Operating points and dc sweeps take its dc value of 0, but ngspice's
* transient fallback takes its waveform, so a point reads 1 here only when it
* came from that fallback, which may leave the comparator unresolved.
vfallback fallback 0 dc 0 pwl(0 1 1 1)

.control
save all @m.xrtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xrtail.msky130_fd_pr__pfet_01v8[id] @m.xrsrc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrb.msky130_fd_pr__pfet_01v8[id]

* ----------------------------------------------------------------------------
* Trip point
* ----------------------------------------------------------------------------
* Measures are never reused, because a failed one keeps its old value.
* Working vectors are made before the first analysis, so destroy keeps them.
let half = 0
let lower = 0
let upper = 0
let mid = 0
let applied = 0
let out_lower = 0
let out_mid = 0
let side = 0
let iteration = 0
let coarse = 0
let anchor = 0
let delta = 0
let past = 0
let last = 0
let fell_back = 0
let confirmed = 1
let trip_fallbacks = 0
let vref_op = 0
let sweep_from = 0
let sweep_to = 0
let tran_settled = 0
let decided = 0
let grid = 5u
op
let half = v(vdd)/2
let vref_op = v(vref)
let anchor = v(vt)
let lower = v(vref) - 20m
let upper = v(vref) + 20m
let fell_back = v(fallback)
destroy
set halfv = "$&half"
if fell_back > 0.5
  let confirmed = 0
  let trip_fallbacks = 1
  echo trip search: the first operating point needed the transient fallback
end

* The trip point is first bisected with operating points, because under the
* kit's HSPICE compatibility mode every point of a dc sweep costs about as
* much as a whole operating point of the macro. The lower end of the bracket
* comes first, then sixteen halvings of 40 mV leave 0.6 uV.
* A point that needed the transient fallback is solved again as the second
* point of a dc sweep from the last point that converged directly, so its
* decision is a DC one reached from a settled macro. The sweep ends a step
* past the point, because rounding can drop a last point that ends it
* exactly. A point that needs the fallback there too sits within a fraction
* of a microvolt of the trip point. The search then ends if the bracket is
* already narrower than one step of the sweep below, and otherwise splits
* the bracket at its lower quarter. A decision that none of these confirms
* withholds the offset.
let iteration = -1
while iteration < 16
  if iteration < 0
    let mid = lower
  else
    let mid = (lower + upper)/2
  end
  alter vt dc = $&mid
  op
  let applied = v(vt)
  let out_mid = v(cmp_out)
  let fell_back = v(fallback)
  destroy
  let decided = 1
  if fell_back > 0.5
    let trip_fallbacks = trip_fallbacks + 1
    let delta = applied - anchor
    let fell_back = 1
    if abs(delta) > 0
      let past = applied + delta
      dc vt $&anchor $&past $&delta
      let out_mid = v(cmp_out)[1]
      let fell_back = (vecmax(v(fallback)[0,1]) gt 0.5) + (abs(v(vt)[1] - applied) gt 1n)
      destroy
    end
    if fell_back > 0
      if upper - lower < grid
        let decided = 0
        let fell_back = 0
      else
        if iteration > -1
          let mid = lower + (upper - lower)/4
          alter vt dc = $&mid
          op
          let applied = v(vt)
          let out_mid = v(cmp_out)
          let fell_back = v(fallback)
          destroy
          if fell_back < 0.5
            let anchor = applied
          end
        end
      end
    end
    if fell_back > 0.5
      let confirmed = 0
      echo trip search: the decision at iteration $&iteration stays unconfirmed
    end
  else
    let anchor = applied
  end
  if decided < 1
    echo trip search: ends at iteration $&iteration with a bracket narrower than one sweep step
    let iteration = 16
  else
    if iteration < 0
      let out_lower = out_mid
    else
      let side = (out_mid - half)*(out_lower - half)
      if side > 0
        let lower = mid
      else
        let upper = mid
      end
    end
    let iteration = iteration + 1
  end
end
let coarse = (lower + upper)/2

* sweep across the bracket
* The first point of a sweep is a cold operating point. If it needed the
* transient fallback, it is left out of the measures, and the points after it
* converge from their neighbours. A later point that needed the fallback sits
* where the comparator balances, so the sweep is run again half a step over,
* and the offset is withheld if that one needs the fallback too.
let flo = coarse - 200u
let fhi = coarse + 200u
let below = coarse - 190u
let above = coarse + 190u
set below = "$&below"
set above = "$&above"
let sweep_from = flo
let sweep_to = fhi
dc vt $&flo $&fhi $&grid
let last = length(v(fallback)) - 1
let fell_back = vecmax(v(fallback)[1,$&last])
if fell_back > 0.5
  let trip_fallbacks = trip_fallbacks + 1
  destroy
  let sweep_from = flo + grid/2
  let sweep_to = fhi + grid/2
  dc vt $&sweep_from $&sweep_to $&grid
  let last = length(v(fallback)) - 1
  let fell_back = vecmax(v(fallback)[1,$&last])
  if fell_back > 0.5
    let confirmed = 0
    echo trip sweep: a point past the first needed the transient fallback on both grids
  end
end
let fell_back = v(fallback)[0]
if fell_back > 0.5
  let trip_fallbacks = trip_fallbacks + 1
  let sweep_from = sweep_from + grid
end
meas dc trip when v(cmp_out)=$halfv cross=1 from=$&sweep_from to=$&sweep_to
meas dc vref_trip find v(vref) at=$&trip
meas dc vtrim_trip find v(vtrim) at=$&trip
meas dc out_below find v(cmp_out) at=$below
meas dc out_above find v(cmp_out) at=$above

* A macro that the fallback left in another state, such as a bias that has
* not started, shows as a vref far from the first operating point. Points
* that converged directly agree with it to tens of microvolts.
if abs(vref_trip - vref_op) > 100u
  let confirmed = 0
  echo trip sweep: vref at the trip point is more than 0.1 mV from the first operating point
end
let offset_mv = 1000*(vtrim_trip - vref_trip)
let vref_v = vref_trip
set vrefdc = "$&vref_trip"
print trip_fallbacks
if confirmed > 0
  print offset_mv vref_v
else
  echo offset_mv withheld: the trip point is unconfirmed for the reason printed above
end

* polarity +1 means cmp_out is high while vtrim is above vref
let polarity = 1
if out_below > $halfv
  let polarity = -1
end
if confirmed > 0
  print polarity
end

* output levels 0.1 mV either side of the trip point
let odn = trip - 100u
let odp = trip + 100u
meas dc out_odn find v(cmp_out) at=$&odn
meas dc out_odp find v(cmp_out) at=$&odp
let out_high_v = max(out_odn, out_odp)
let out_low_v = min(out_odn, out_odp)
if confirmed > 0
  print out_high_v out_low_v
end

* ----------------------------------------------------------------------------
* Tail headroom at the trip point
* ----------------------------------------------------------------------------
let vsd = v(vdd) - v(xm.xcmp.cs)
let vdsat = @m.xrtail.msky130_fd_pr__pfet_01v8[vdsat]
let itail = 32*@m.xrtail.msky130_fd_pr__pfet_01v8[id]
meas dc vsd_trip find vsd at=$&trip
meas dc vdsat_trip find vdsat at=$&trip
meas dc itail_trip find itail at=$&trip
let tail_vsd_mv = 1000*vsd_trip
let tail_vdsat_mv = 1000*vdsat_trip
let tail_margin_mv = tail_vsd_mv - tail_vdsat_mv
let tail_ua = 1e6*abs(itail_trip)
if confirmed > 0
  print tail_vsd_mv tail_vdsat_mv tail_margin_mv tail_ua
end

* ----------------------------------------------------------------------------
* Enable, currents and 0.1 mV decisions
* ----------------------------------------------------------------------------
* The comparator starts disabled and is enabled at 2 us into an overdrive
* that drives cmp_out high. It is then saturated by 10 mV before each 0.1 mV
* step, at 35 us toward high and at 70 us toward low. Each window ends in a
* 10 mV step, so a decision that never comes reads as a long time instead of
* a failed measure.
alter vt dc = $&trip
let odh = 100u*polarity
let odl = -odh
let sath = 10m*polarity
let satl = -sath
alter @vstep[pwl] = [ 0 0 0.5u 0 0.6u $&odh 22.5u $&odh 22.6u $&sath 25u $&sath 25.1u $&satl 35u $&satl 35.1u $&odh 60u $&odh 60.1u $&sath 70u $&sath 70.1u $&odl 90u $&odl 90.1u $&satl ]
tran 20n 95u 0 100n

* A transient takes the sentinel's waveform from its first point, so the
* sentinel cannot mark this run's own operating point. Its figures ask for
* vref within 0.1 mV of the first operating point instead.
let tran_settled = confirmed*(abs(v(vref)[0] - vref_op) lt 100u)

* supply current, averaged over trapezoidal ringing
meas tran ioff avg i(vdd) from=1u to=1.9u
meas tran ion avg i(vdd) from=18u to=22u
meas tran out_off find v(cmp_out) at=1.9u
meas tran leak_tail find @m.xrtail.msky130_fd_pr__pfet_01v8[id] at=1.9u
meas tran leak_stage2 find @m.xrsrc.msky130_fd_pr__pfet_01v8_lvt[id] at=1.9u
meas tran leak_bias find @m.xrb.msky130_fd_pr__pfet_01v8[id] at=1.9u

* disturbance of pgate and vref at enable
let late = (abs(v(vref) - $vrefdc) gt 100u)*time
meas tran vref_last max late from=2u to=22u
meas tran vref_off find v(vref) at=1.9u
meas tran vref_top max v(vref) from=2u to=22u
meas tran vref_bottom min v(vref) from=2u to=22u
meas tran vref_22 find v(vref) at=22u
meas tran pgate_off find v(xm.pgate) at=1.9u
meas tran pgate_top max v(xm.pgate) from=2u to=22u
meas tran pgate_bottom min v(xm.pgate) from=2u to=22u

* decisions
meas tran t_enable when v(cmp_out)=$halfv rise=last from=2u to=24.9u
meas tran t_rise when v(cmp_out)=$halfv cross=last from=35u to=69.9u
meas tran t_fall when v(cmp_out)=$halfv cross=last from=70u to=95u

let cmp_on_ua = 1e6*(ioff - ion)
let out_off_v = out_off
let cmp_off_na = 1e9*(32*abs(leak_tail) + 2*abs(leak_stage2) + abs(leak_bias))
let pgate_kick_mv = 1000*max(pgate_top - pgate_off, pgate_off - pgate_bottom)
let vref_kick_mv = 1000*max(vref_top - vref_off, vref_off - vref_bottom)
let vref_settle_us = 1e6*max(vref_last - 2u, 0)
let vref_error_uv = 1e6*(vref_22 - $vrefdc)
let resolve_en_us = 1e6*(t_enable - 2u)
let resolve_us = 1e6*max(t_rise - 35.05u, t_fall - 70.05u)
if tran_settled > 0
  print out_off_v cmp_on_ua cmp_off_na pgate_kick_mv vref_kick_mv vref_settle_us vref_error_uv
  print resolve_en_us resolve_us
else
  echo transient figures withheld: the trip point is unconfirmed or vref starts the transient more than 0.1 mV from its operating point
end
.endc
.end
