* ============================================================================
* loop_margins.inc : loop gain, phase and gain margins of the buffer
* ============================================================================
* The control section that both loop decks share. The deck breaks the loop
* with vbreak (fb to the output, ac 1) and iinject (into the output, ac 0),
* sets loop_node to its output node and sets ready from its own operating
* point, before it includes this file.

.control
* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
ac dec 20 1m 100meg
let voltage_ratio = -v($loop_node) / v(fb)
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
* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt freq loop_db loop_deg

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
* The margins are withheld unless the deck's operating point is ready and
* the loop is negative feedback at DC.
let valid = ready * (dc_gain_db ge 20) * (abs(dc_deg) le 45)

* A phase above its DC value below the unity-gain frequency points to an
* open-loop pole in the right half-plane, where the margins of a Bode plot
* do not apply.
let lead_deg = vecmax(loop_deg * (freq lt ugf_hz)) - dc_deg
let stable_open = lead_deg le 10

let judged = valid * stable_open * (unity_crossings gt 0)
echo unity_crossings = $&unity_crossings
if valid = 0
  echo no margins: the operating point or the loop gain at DC is out of its working range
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
