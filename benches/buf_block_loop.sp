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

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
ac dec 20 1m 100meg
let voltage_ratio = -v(out) / v(fb)
set voltage_plot = $curplot

alter vbreak ac = 0
alter iinject ac = 1
ac dec 20 1m 100meg
let voltage_ratio = {$voltage_plot}.voltage_ratio
let into_fb = -i(vbreak)
let current_ratio = (1 - into_fb) / into_fb
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)

let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let freq = real(frequency)
let points = length(freq)
* DC values at 1 mHz, far below the dominant pole
let dc_gain_db = loop_db[0]
let dc_deg = loop_deg[0]
echo dc_gain_db = $&dc_gain_db

* unity crossings, interpolated in log frequency
* The phase margin is the least over every crossing and ugf_hz is the last
* one, so a loop gain that rises back through 0 dB is judged too. The phase
* at a crossing is taken into (-360, 0] degrees, so a margin never reads
* above 180 degrees.
let unity_crossings = 0
let pm_deg = 1000
let ugf_hz = 0
let k = 1
while k < points
  let left = loop_db[k - 1]
  let right = loop_db[k]
  if (left * right) le 0
    if left ne right
      let share = left / (left - right)
      let log_f = log10(freq[k - 1]) + share * (log10(freq[k]) - log10(freq[k - 1]))
      let phase = loop_deg[k - 1] + share * (loop_deg[k] - loop_deg[k - 1])
      while phase > 0
        let phase = phase - 360
      end
      while phase le -360
        let phase = phase + 360
      end
      let ugf_hz = 10^log_f
      if (180 + phase) < pm_deg
        let pm_deg = 180 + phase
      end
      let unity_crossings = unity_crossings + 1
    end
  end
  let k = k + 1
end

* largest gain at or past -180 degrees, above the unity-gain frequency
let worst_db = -1000
let phase_crossings = 0
let k = 1
while k < points
  if freq[k] > ugf_hz
    let left = loop_deg[k - 1] + 180
    let right = loop_deg[k] + 180
    if right le 0
      if loop_db[k] > worst_db
        let worst_db = loop_db[k]
      end
    end
    if (left * right) le 0
      if left ne right
        let share = left / (left - right)
        let gain = loop_db[k - 1] + share * (loop_db[k] - loop_db[k - 1])
        if gain > worst_db
          let worst_db = gain
        end
        let phase_crossings = phase_crossings + 1
      end
    end
  end
  let k = k + 1
end

* When the phase never reaches -180 degrees within the sweep, the loss at
* 100 MHz is printed instead. It is a lower bound of the gain margin only
* while the loop gain keeps falling beyond the sweep.
let gm_db = -worst_db
let gm_bound = 0
if worst_db = -1000
  let gm_db = -loop_db[points - 1]
  let gm_bound = 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The margins are withheld unless out follows inp and the loop is negative
* feedback at DC.
let valid = (abs(offset_mv) le 20) * (dc_gain_db ge 20) * (abs(dc_deg) le 45)

* A phase above its DC value below the unity-gain frequency points to an
* open-loop pole in the right half-plane, where the margins of a Bode plot
* do not apply.
let lead_deg = vecmax(loop_deg * (freq lt ugf_hz)) - dc_deg
let stable_open = lead_deg le 10

let judged = valid * stable_open * (unity_crossings gt 0)
echo unity_crossings = $&unity_crossings
if valid = 0
  echo no margins: out or the loop gain at DC is out of its working range
end
if stable_open = 0
  echo no margins: the loop gain phase leads its DC value by $&lead_deg degrees
end
if unity_crossings = 0
  echo no margins: the loop gain never crosses 0 dB
end
if judged = 1
  echo ugf_hz = $&ugf_hz
  echo pm_deg = $&pm_deg
  echo gm_db = $&gm_db
  if gm_bound = 1
    echo gm_db is only a lower bound from the loss at 100 MHz
  end
end
.endc
.end
