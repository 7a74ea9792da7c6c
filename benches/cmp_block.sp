* cmp_block: drawn comparator alone, trip point of inp against inn
* ============================================================================
* cmp_block.sp : maavr_cmp offset on a bench bias
* ============================================================================

* supply and bench bias
* The bench sinks the core's 95 nA from one copy of its PMOS diode, so xb0
* sees the gate voltage that the core gives it.
vdd   vdd      0   {vdd}
ibias pgate    0   95n
xpd   pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven   en       0   {vdd}
vinn  inn      0   0.45
vinp  inp      0   dc 0.45
xcmp  vdd 0 pgate en inp inn out maavr_cmp

* fallback sentinel
* Operating points and dc sweeps take its dc value of 0, but ngspice's
* transient fallback takes its waveform, so a point reads 1 here only when it
* came from that fallback.
vfallback fallback 0 dc 0 pwl(0 1 1 1)

.control
save v(inp) v(out) v(vdd) v(fallback) i(vdd)

* working vectors before the first analysis, so destroy keeps them
let half = 0
let lower = 0
let upper = 0
let mid = 0
let anchor = 0
let out_lower = 0
let out_upper = 0
let out_mid = 0
let fell_back = 0
let confirmed = 1
let fallbacks = 0
let iteration = 0
let last = 0
let sweep_from = 0
let sweep_to = 0
let supply_ua = 0
let distance = 0
let past = 0
let trip = -1
let step = 1u

* ----------------------------------------------------------------------------
* Bracket
* ----------------------------------------------------------------------------
* Both ends must be solved directly and decide opposite ways, otherwise the
* search below has nothing to halve.
let lower = 0.43
let upper = 0.47
alter vinp dc = $&lower
op
let half = v(vdd)/2
let out_lower = v(out)
let fell_back = v(fallback)
destroy
if fell_back > 0.5
  let confirmed = 0
  let fallbacks = fallbacks + 1
  echo bracket: the lower end needed the transient fallback
end
let anchor = lower
alter vinp dc = $&upper
op
let out_upper = v(out)
let fell_back = v(fallback)
let supply_ua = -1e6*i(vdd)
destroy
if fell_back > 0.5
  let confirmed = 0
  let fallbacks = fallbacks + 1
  echo bracket: the upper end needed the transient fallback
end
if (out_lower - half)*(out_upper - half) > 0
  let confirmed = 0
  echo bracket: out decides the same way 20 mV either side of inn
end
set halfv = "$&half"

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* Twelve halvings of 40 mV leave about 10 uV. A point that needed the
* transient fallback is solved again as the second point of a dc sweep from
* the last point that converged directly, so its decision comes from a
* settled comparator. The sweep ends a step past the point, because rounding
* can drop a last point that ends it exactly. A point that needs the
* fallback there too withholds the offset.
let iteration = 0
while iteration < 12
  let mid = (lower + upper)/2
  alter vinp dc = $&mid
  op
  let out_mid = v(out)
  let fell_back = v(fallback)
  destroy
  if fell_back > 0.5
    let fallbacks = fallbacks + 1
    let distance = mid - anchor
    let past = mid + distance
    dc vinp $&anchor $&past $&distance
    let out_mid = v(out)[1]
    let fell_back = (v(fallback)[1] gt 0.5) + (abs(v(inp)[1] - mid) gt 1n)
    destroy
    if fell_back > 0
      let confirmed = 0
      echo bisection: the point at iteration $&iteration stays unconfirmed
    end
  else
    let anchor = mid
  end
  if (out_mid - half)*(out_lower - half) > 0
    let lower = mid
  else
    let upper = mid
  end
  let iteration = iteration + 1
end

* ----------------------------------------------------------------------------
* Sweep across the bracket
* ----------------------------------------------------------------------------
* A 1 uV sweep over the last bracket and 10 uV either side interpolates the
* crossing. The sweep's first point is a cold operating point and is left
* out if it needed the fallback, every later point must have converged
* directly.
let sweep_from = lower - 10u
let sweep_to = upper + 10u
dc vinp $&sweep_from $&sweep_to $&step
let last = length(v(fallback)) - 1
if vecmax(v(fallback)[1,$&last]) > 0.5
  let confirmed = 0
  let fallbacks = fallbacks + 1
  echo sweep: a point past the first needed the transient fallback
end
if v(fallback)[0] > 0.5
  let fallbacks = fallbacks + 1
  let sweep_from = sweep_from + step
end
meas dc trip when v(out)=$halfv cross=1 from=$&sweep_from to=$&sweep_to

* A failed measure leaves the trip at -1, outside the sweep.
if trip < sweep_from
  let confirmed = 0
  echo sweep: out never crosses half the supply
end

let offset_mv = 1000*(trip - 0.45)
print fallbacks
if confirmed > 0
  print offset_mv supply_ua
else
  echo offset_mv withheld: the trip point is unconfirmed for the reason printed above
end
.endc
.end
