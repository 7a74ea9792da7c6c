# ============================================================================
# trimrun.py : whole-circuit trim runs and their measurements
# ============================================================================
"""Shared code of the system and mission benches.

Both benches run the whole circuit with the trim logic in ngspice through
d_cosim, and take the code that it finds. Every figure is worked out here from
what ngspice printed, so each function below has its own tests in
tests/test_trimrun.py."""

import itertools
import os
import re
import subprocess
import sys

CODES = 128
BITS = 7
RANGE_BIT = 6
RANGE_TRIAL = 1 << RANGE_BIT
RANGE_HOLD = 3
CLOCK_PERIOD_US = 20.0
CLOCK_FIRST_EDGE_US = 10.0
CLOCK_RISE_US = 0.1
RESET_RELEASE_US = 50.0
START_EDGE = 26
# The range trial and the first code trial are each decided RANGE_HOLD + 1
# edges after they are set, the other code trials two edges after.
DECISION_EDGES = [START_EDGE + RANGE_HOLD + 1, START_EDGE + 2 * (RANGE_HOLD + 1)]
DECISION_EDGES += [DECISION_EDGES[-1] + 2 * (index + 1) for index in range(RANGE_BIT - 1)]
DONE_EDGE = DECISION_EDGES[-1]
RESOLUTION_MV = 0.1
CENTRE_CODE = 57
SAME_SAMPLE_V = 0.5e-3
BUFFER_LIMIT_V = 20e-3
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+\w+=\s*[-+0-9.eE]+)*\s*$")
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?([a-z]*)")
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    """A run that cannot give a figure."""


# ----------------------------------------------------------------------------
# environment and ngspice
# ----------------------------------------------------------------------------

def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def run_ngspice(folder, name, text, timeout_s=3600):
    """Write a deck into folder, run it, and return its printed values."""
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    # Notes on stderr can land inside a printed line, so the two streams are
    # kept apart and only stdout is read for values.
    log, notes = os.path.join(folder, name + ".log"), os.path.join(folder, name + ".err")
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err, timeout=timeout_s)
    with open(log) as handle:
        lines = handle.read().splitlines()
    with open(notes) as handle:
        errors = [line for line in lines + handle.read().splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {done.returncode}, " + "; ".join(errors[:3]))
    return parse_values(lines)


def parse_values(lines):
    """Return the name = number pairs of a log; a name printed twice is an error."""
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            number = float(text)
        except ValueError:
            raise BenchError(f"unreadable value {line.strip()!r}")
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = number
    return values


def spice_number(text, unit=""):
    """A number as SPICE writes it, with its scale suffix, followed by nothing
    or by the unit given (f for farads, say)."""
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match or match.group(3) not in ("", unit):
        raise BenchError(f"unreadable number {text!r}")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2) or "", 1.0)


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("ngspice printed no " + ", ".join(missing))
    return [values[name] for name in names]


# ----------------------------------------------------------------------------
# search reference
# ----------------------------------------------------------------------------

def search(decide):
    """The search's result for a decision function of the trial code.

    The range is decided first, on range 1 at code 0, and the native code is
    then found bit by bit inside that range."""
    code = RANGE_TRIAL if decide(RANGE_TRIAL) else 0
    for bit in reversed(range(RANGE_BIT)):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    return code


def reference_codes(overdrive_mv, resolution_mv=RESOLUTION_MV):
    """Every code the search may end on.

    overdrive_mv[code] is the comparator's DC input overdrive at that code, and
    a positive one keeps the trial bit. A decision whose overdrive is under the
    resolution may go either way, so each such code is tried both ways."""
    if len(overdrive_mv) != CODES:
        raise BenchError(f"{len(overdrive_mv)} overdrives, not {CODES}")
    unsure = sorted(code for code, value in enumerate(overdrive_mv) if abs(value) < resolution_mv)
    if len(unsure) > 8:
        raise BenchError(f"{len(unsure)} codes within the comparator's resolution")
    found = set()
    for choice in itertools.product((False, True), repeat=len(unsure)):
        forced = dict(zip(unsure, choice))
        found.add(search(lambda trial: forced.get(trial, overdrive_mv[trial] > 0)))
    return found


def visited(code_found):
    """The trial codes that a search ending on code_found has decided."""
    if not 0 <= code_found < CODES:
        raise BenchError(f"code {code_found} outside 0 to {CODES - 1}")
    trials, code = [RANGE_TRIAL], code_found & RANGE_TRIAL
    for bit in reversed(range(RANGE_BIT)):
        trial = code | (1 << bit)
        trials.append(trial)
        if code_found & (1 << bit):
            code = trial
    return trials


def code_error(code_found, reference):
    """Codes between the code found and the nearest reference code of the same range; another range is a whole range off."""
    if not reference:
        raise BenchError("no reference code")
    return min(abs(code_found - code) if (code_found ^ code) & RANGE_TRIAL == 0 else RANGE_TRIAL
               for code in reference)


def is_trim_failure(code):
    """Range 0 at code 0 and range 1 at code 63 are the ends of the union, and only they reject a part."""
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} outside 0 to {CODES - 1}")
    return code in (0, CODES - 1)


def bits_to_code(levels, vdd):
    """Code from the seven code-line voltages, LSB first; a level near mid-rail is an error."""
    if len(levels) != BITS:
        raise BenchError(f"{len(levels)} code lines, not {BITS}")
    code = 0
    for bit, level in enumerate(levels):
        if 0.3 * vdd < level < 0.7 * vdd:
            raise BenchError(f"code line {bit} at {level:.3f} V, neither level")
        code |= (level > 0.5 * vdd) << bit
    return code


def unknown_samples(levels, vdd):
    """Indices of comparator samples that sit between the logic thresholds."""
    return [index for index, level in enumerate(levels) if 0.3 * vdd < level < 0.7 * vdd]


def trim_result(values, vdd):
    """Code, reset output and final output of a trim run; an unfinished search or an unknown sample is an error."""
    samples = need(values, *[f"cmp_sample{index}" for index in range(BITS)])
    unknown = unknown_samples(samples, vdd)
    if unknown:
        raise BenchError(f"cmp_out unknown at sampling edges {unknown}")
    done, cmp_en = need(values, "done_end", "cmp_en_end")
    if done < 0.7 * vdd or cmp_en > 0.3 * vdd:
        raise BenchError(f"search did not finish: done {done:.2f} V, cmp_en {cmp_en:.2f} V")
    code = bits_to_code(need(values, *[f"code{bit}_end" for bit in range(BITS)]), vdd)
    vref_reset, vref_end = need(values, "vref_reset", "vref_end")
    return code, vref_reset, vref_end


def buffered_end(values, vref_end):
    """VREF_BUF at the end of a trim run; a buffer that is not running is an error."""
    vref_buf_end, = need(values, "vref_buf_end")
    if abs(vref_buf_end - vref_end) > BUFFER_LIMIT_V:
        raise BenchError(f"vref_buf {vref_buf_end:.4f} V is {1000 * (vref_buf_end - vref_end):.1f} mV from vref; the buffer is not running")
    return vref_buf_end


def same_sample(vref_reset, vref_centre):
    """The trim run and a DC deck must see the same mismatch draw, so their outputs at the centre code agree."""
    if abs(vref_reset - vref_centre) > SAME_SAMPLE_V:
        raise BenchError(f"reset output {vref_reset:.5f} V differs from {vref_centre:.5f} V at code {CENTRE_CODE} in the DC deck")


# ----------------------------------------------------------------------------
# mission figures
# ----------------------------------------------------------------------------

def box_tempco_ppm(temperatures, outputs):
    """Box-method temperature coefficient in ppm/C."""
    if len(temperatures) != len(outputs) or len(outputs) < 2:
        raise BenchError("temperature sweep is short or uneven")
    span = max(temperatures) - min(temperatures)
    mean = sum(outputs) / len(outputs)
    if span <= 0 or mean <= 0:
        raise BenchError("temperature sweep has no span or no output")
    return (max(outputs) - min(outputs)) / (mean * span) * 1e6


def line_pct_per_v(supplies, outputs, nominal):
    """Line sensitivity in %/V: the output's spread over the supply range, against the output at nominal."""
    if len(supplies) != len(outputs) or len(outputs) < 2:
        raise BenchError("supply sweep is short or uneven")
    span = max(supplies) - min(supplies)
    if span <= 0 or nominal <= 0:
        raise BenchError("supply sweep has no span or no output")
    return (max(outputs) - min(outputs)) / (nominal * span) * 100


def error_pct(output, target):
    if target <= 0:
        raise BenchError("target must be positive")
    return abs(output - target) / target * 100


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def read_target(root="."):
    with open(os.path.join(root, "benches", "target.inc")) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+vtarget\s*=\s*([0-9.]+)", line)
            if match:
                return float(match.group(1))
    raise BenchError("benches/target.inc gives no vtarget")


def edge_us(index):
    return CLOCK_FIRST_EDGE_US + index * CLOCK_PERIOD_US


def sample_us(index):
    """cmp_out as the flops take it: when the clock edge starts to rise."""
    return round(edge_us(index) - CLOCK_RISE_US / 2, 6)


STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_LIBRARIES = {"reset": "build/logic/maavr_trim_cosim.so", "random": "build/logic_random/maavr_trim_cosim.so"}


def logic_include(root, folder, start="reset"):
    """A copy of benches/maavr_logic.inc with the logic library's path filled in."""
    if start not in LOGIC_LIBRARIES:
        raise BenchError(f"no logic build for start {start!r}")
    library = LOGIC_LIBRARIES[start]
    if not os.path.isfile(os.path.join(root, library)):
        raise BenchError(f"{library} is missing; run make build")
    with open(os.path.join(root, "benches", "maavr_logic.inc")) as handle:
        text = handle.read()
    text, count = re.subn(r'simulation="[^"]*"', f'simulation="{os.path.join(root, library)}"', text)
    if count != 1:
        raise BenchError(f"benches/maavr_logic.inc holds {count} d_cosim library paths, not one")
    path = os.path.join(folder, "maavr_logic.inc")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def standard_cells():
    path = os.path.expandvars(STANDARD_CELLS)
    if not os.path.isfile(path):
        raise BenchError(f"no standard-cell netlist at {path}")
    return path


def trim_deck(env, root, vdd, temp, stop_us, start="reset"):
    """Whole circuit and logic: ramp, reset, wait, one search, mission mode."""
    period = CLOCK_PERIOD_US
    start_rise = edge_us(START_EDGE) - period / 2
    start_fall = edge_us(START_EDGE) + period / 2
    # The logic acts on an edge once the clock passes its input threshold,
    # about 5 ns before the middle of the rise, and the code lines that it
    # switches kick VREF and cmp_out at once. cmp_out is therefore read
    # where the rise starts, before the logic can act on the edge.
    samples = [sample_us(edge) for edge in DECISION_EDGES]
    measures = "\n".join(f"meas tran cmp_sample{index} find v(cmp_out) at={time}u" for index, time in enumerate(samples))
    end_from = stop_us - 20
    return f"""* system: whole circuit trimmed by its logic
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {root}/spice/maavr_top.spice
.include {standard_cells()}
.include {logic_include(root, env['SIGNOFF_DIR'], start)}

* the macro first, so its mismatch draws match the reference deck
xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en vdd 1k        $ buffered mode from power-up
xlogic vdd 0 clk_pin rst_pin start_pin cmp_out load_pin in0 in0 in0 in0 in0 in0 in0
+      code0 code1 code2 code3 code4 code5 code6 cmp_en busy done maavr_logic
cl    vref 0 2p
cl_buf vref_buf 0 2p

* supply and power-on reset
vdd   vdd 0 pwl(0 0 10u {vdd})
vrst  rst_src 0 pwl(0 0 {RESET_RELEASE_US}u 0 {RESET_RELEASE_US + 0.1}u {vdd})
rrst  rst_src rst_pin 1k

* tester: clock, start pulse, target through its own source impedance
vclk  clk_src 0 pulse(0 {vdd} {sample_us(0)}u {CLOCK_RISE_US}u {CLOCK_RISE_US}u {period / 2 - CLOCK_RISE_US}u {period}u)
rclk  clk_src clk_pin 1k
vst   start_src 0 pwl(0 0 {start_rise}u 0 {start_rise + 0.1}u {vdd} {start_fall}u {vdd} {start_fall + 0.1}u 0)
rst   start_src start_pin 1k
vtt   vtrim_src 0 {{vtarget}}
rtt   vtrim_src vtrim 10k
rld   load_pin 0 1k
rin   in0 0 1k
.include {root}/benches/target.inc

.control
option temp={temp}
* The step may grow to 1 us between clock edges, where the circuit is
* quiet, which halves the cost of the wait before the search. Every edge
* still sets its own breakpoints.
tran 0.2u {stop_us}u 0 1u
{measures}
meas tran vref_end avg v(vref) from={end_from}u to={stop_us}u
meas tran vref_buf_end avg v(vref_buf) from={end_from}u to={stop_us}u
meas tran vref_reset avg v(vref) from={START_EDGE * period - 60}u to={START_EDGE * period - 10}u
meas tran done_end find v(done) at={stop_us}u
{chr(10).join(f"meas tran code{bit}_end find v(code{bit}) at={stop_us}u" for bit in range(BITS))}
meas tran cmp_en_end find v(cmp_en) at={stop_us}u
.endc
.end
"""


def code_line_alters(vdd, indent=""):
    """Control lines that set the code sources vb0 to vb6 from the code held in the vector bit, LSB first."""
    steps = []
    for bit in range(BITS):
        steps += [f"let level = {vdd} * (bit - 2 * floor(bit / 2))", f"alter vb{bit} dc = $&level", "let bit = floor(bit / 2)"]
    return "\n".join(indent + step for step in steps)


def reference_deck(env, root, vdd, temp):
    """The same macro at DC: output and comparator at every code, and the comparator's trip point at the code nearest the target.

    The trip is taken where the search's close decisions are made, because
    the comparator's offset moves with its common-mode level (about 2.7 mV
    over 20 mV at fs)."""
    return f"""* system reference: every code at DC, comparator enabled
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {root}/spice/maavr_top.spice

xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p
vdd   vdd 0 {vdd}
{chr(10).join(f"vb{bit} b{bit} 0 0{chr(10)}rb{bit} b{bit} code{bit} 1k" for bit in range(BITS))}
ven   en_src 0 {vdd}
ren   en_src cmp_en 1k
vtt   vtrim_src 0 {{vtarget}}
rtt   vtrim_src vtrim 10k
.include {root}/benches/target.inc

.control
option temp={temp}
let code = 0
let bit = 0
let level = 0
let out = vector({CODES})
let decision = vector({CODES})
while code < {CODES}
  let bit = code
{code_line_alters(vdd, "  ")}
  op
  let out[code] = v(vref)
  let decision[code] = v(cmp_out)
  destroy
  let code = code + 1
end
let code = 0
while code < {CODES}
  let outvalue = out[code]
  let decisionvalue = decision[code]
  echo vref_code$&code = $&outvalue
  echo cmp_code$&code = $&decisionvalue
  let code = code + 1
end

* trip point at the code nearest the target
* Bisected with operating points, because under the kit's HSPICE
* compatibility mode every point of a dc sweep costs about as much as a whole
* operating point. Each halving keeps the bracket whose ends the comparator
* decides apart, and sixteen of them leave 0.6 uV of 40 mV.
let vref_trip = 0
let lower = 0
let upper = 0
let middle = 0
let decision_lower = 0
let decision_upper = 0
let decision_middle = 0
let side = 0
let iteration = 0
let nearest = 0
let gap = 1
let code = 0
while code < {CODES}
  if abs(out[code] - vtarget) < gap
    let gap = abs(out[code] - vtarget)
    let nearest = code
  end
  let code = code + 1
end
echo trip_code = $&nearest
let bit = nearest
{code_line_alters(vdd)}
op
let vref_trip = v(vref)
let lower = vref_trip - 0.02
let upper = vref_trip + 0.02
destroy
alter vtt dc = $&lower
op
let decision_lower = v(cmp_out)
destroy
alter vtt dc = $&upper
op
let decision_upper = v(cmp_out)
destroy
if decision_lower > {vdd / 2}
  echo error: comparator high at the low end of the trip search
end
if decision_upper < {vdd / 2}
  echo error: comparator low at the high end of the trip search
end
while iteration < 16
  let middle = (lower + upper) / 2
  alter vtt dc = $&middle
  op
  let decision_middle = v(cmp_out)
  destroy
  let side = (decision_middle - {vdd / 2}) * (decision_lower - {vdd / 2})
  if side > 0
    let lower = middle
  else
    let upper = middle
  end
  let iteration = iteration + 1
end
let offset_mv = 1000 * ((lower + upper) / 2 - vref_trip)
echo trip_offset_mv = $&offset_mv
.endc
.end
"""


TEMPERATURES = list(range(0, 71, 5))
SUPPLIES = [round(1.4 + 0.05 * step, 2) for step in range(9)]


def code_sources(code, vdd):
    return "\n".join(f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}\nrb{bit} b{bit} code{bit} 1k" for bit in range(BITS))


def mission_deck(env, root, code, vdd_trim, temp):
    """The trimmed macro in mission mode: a temperature sweep at the trim supply and a supply sweep."""
    centre = "\n".join(f"alter vb{bit} dc = {vdd_trim if CENTRE_CODE >> bit & 1 else 0}" for bit in range(BITS))
    trimmed = "\n".join(f"alter vb{bit} dc = {vdd_trim if code >> bit & 1 else 0}" for bit in range(BITS))
    return f"""* mission: trimmed output over temperature and supply
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {root}/spice/maavr_top.spice

xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en vdd 1k        $ buffered mode
cl    vref 0 2p
cl_buf vref_buf 0 2p
vdd   vdd 0 {vdd_trim}
{code_sources(code, vdd_trim)}
ren   cmp_en 0 1k
rvt   vtrim 0 10meg

.control
let point = 0
let value = 0

* same sample as the trim run
option temp=27
{centre}
op
let value = v(vref)
echo vref_centre = $&value
destroy
{trimmed}
op
let value = v(vref)
echo vref_trimmed = $&value
destroy

* temperature sweep at the trim supply
dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}
let point = 0
while point < {len(TEMPERATURES)}
  let value = v(vref)[point]
  echo temp_out$&point = $&value
  let value = v(vref_buf)[point]
  echo temp_buf_out$&point = $&value
  let point = point + 1
end
destroy

* supply sweep at the corner temperature
option temp={temp}
dc vdd {SUPPLIES[0]} {SUPPLIES[-1]} 0.05
let point = 0
while point < {len(SUPPLIES)}
  let value = v(vref)[point]
  echo line_out$&point = $&value
  let value = v(vref_buf)[point]
  echo line_buf_out$&point = $&value
  let point = point + 1
end
.endc
.end
"""


def main_guard(function):
    try:
        function()
    except (BenchError, subprocess.TimeoutExpired, subprocess.CalledProcessError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
