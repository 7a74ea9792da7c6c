# ============================================================================
# test_range_settle.py : range settling bench against the logic's hold
# ============================================================================
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trimrun  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_logic_hold_matches_the_benches():
    match = re.search(r"localparam\s+(?:int\s+)?(?:unsigned\s+)?RANGE_HOLD\s*=\s*(\d+)", read("rtl/maavr_trim.sv"))
    assert match, "rtl/maavr_trim.sv gives no RANGE_HOLD"
    assert int(match.group(1)) == trimrun.RANGE_HOLD


def test_deck_reads_at_the_decisions():
    deck = read("benches/range_settle.sp")
    changes = [float(value) for value in re.findall(r"^vr6\s+s6 0 pwl\(0 0 (\d+)u 0 [\d.]+u \{vdd\} (\d+)u", deck, re.M)[0]]
    reads = [float(value) for value in re.findall(r"meas tran (?:first|second)_at find v\(vref\) at=(\d+)u", deck)]
    holds = [float(value) for value in re.findall(r"meas tran (?:first|second)_code_hold find v\(vref\) at=(\d+)u", deck)]
    decision = (trimrun.RANGE_HOLD + 1) * trimrun.CLOCK_PERIOD_US
    assert [read_at - change for read_at, change in zip(reads, changes)] == [decision, decision]
    assert [read_at - change for read_at, change in zip(holds, changes)] == [2 * trimrun.CLOCK_PERIOD_US] * 2


def test_every_read_is_a_time_point():
    deck = read("benches/range_settle.sp")
    reads = {float(value) for value in re.findall(r"meas tran \w+ find v\(vref\) at=(\d+)u", deck)}
    corners = re.findall(r"^vread\s+read 0 pwl\(([^)]*)\)", deck, re.M)
    assert len(corners) == 1, "the deck needs one vread source"
    times = {float(value) for value in re.findall(r"([\d.]+)u", corners[0])}
    assert len(reads) == 4 and reads == times
