# ============================================================================
# test_wire_caps.py : wire capacitance of the macro's top level
# ============================================================================
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "wire_caps.py")
CASES = os.path.join(ROOT, "tests", "cases", "wire_caps")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import wire_caps  # noqa: E402

FIGURE = re.compile(r"(\w+) = (-?\d+\.\d\d)")
DIGITAL = ("code0", "code1", "code2", "code3", "code4", "code5", "code6", "cmp_en")


def copy_case(tmp_path, name):
    target = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def run(case, *extra):
    command = [sys.executable, SCRIPT, "--schematic", os.path.join(case, "schematic.spice"),
               "--extracted", os.path.join(case, "extracted"), *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def fails(result, message):
    assert result.returncode == 2
    assert message in result.stderr
    assert "wire_vref_ff" not in result.stdout


# known answers

def test_single_block_known_answer():
    found = figures(run(os.path.join(CASES, "single")))

    # The 0.8 fF to code3 is on vref too, so the wire is 110.8 - 10.3 fF.
    assert found["wire_vref_ff"] == 100.50
    assert found["couple_vref_code3_ff"] == 0.50
    assert found["wire_pgate_ff"] == 0.00
    assert found["wire_code3_ff"] == 0.50
    assert found["couple_vref_worst_ff"] == 0.50


def test_two_blocks_known_answer():
    found = figures(run(os.path.join(CASES, "pair")))
    wires = {name: value for name, value in found.items() if name.startswith("wire_")}
    assert wires == {"wire_vref_ff": 100.00, "wire_pgate_ff": 41.00, "wire_vdd_ff": 30.00,
                     "wire_vss_ff": 189.70, "wire_code3_ff": 12.80, "wire_cmp_en_ff": 9.90}
    couplings = {("vref", "code3"): 0.50, ("vref", "code5"): 0.20, ("vref", "cmp_en"): 0.20,
                 ("pgate", "code3"): 0.30, ("pgate", "cmp_en"): 0.70}
    for net in ("vref", "pgate"):
        for line in DIGITAL:
            assert found[f"couple_{net}_{line}_ff"] == couplings.get((net, line), 0.0)
    assert found["couple_vref_worst_ff"] == 0.50
    assert found["couple_pgate_worst_ff"] == 0.70


def test_datasheet_table():
    rows = [line.split() for line in run(os.path.join(CASES, "pair")).stdout.splitlines()]
    assert ["vref", "100.00", "0.50", "code3"] in rows
    assert ["pgate", "41.00", "0.70", "cmp_en"] in rows
    rows = [line.split() for line in run(os.path.join(CASES, "single")).stdout.splitlines()]
    assert ["pgate", "0.00", "0.00", "none"] in rows


def test_two_ports_on_one_net(tmp_path):
    case = copy_case(tmp_path, "single")
    edit(case / "schematic.spice", "xcore vss vref code3 pgate", "xcore vss vref vref pgate")
    found = figures(run(case))

    # The block's 0.3 fF between the two ports lies within vref, so it counts on neither side.
    assert found["wire_vref_ff"] == 100.80
    assert found["couple_vref_code3_ff"] == 0.80


def test_names_in_capitals(tmp_path):
    case = copy_case(tmp_path, "single")
    edit(case / "schematic.spice", ".subckt maavr_macro", ".SUBCKT Maavr_Macro")
    edit(case / "schematic.spice", "xcore vss vref", "XCORE VSS VREF")
    edit(case / "extracted" / "maavr_macro.spice", "C1 vref code3", "C1 Vref CODE3")
    found = figures(run(case))
    assert found["wire_vref_ff"] == 100.50
    assert found["couple_vref_code3_ff"] == 0.50


def test_other_macro_name(tmp_path):
    case = copy_case(tmp_path, "single")
    edit(case / "schematic.spice", ".subckt maavr_macro", ".subckt maavr_alt")
    macro = case / "extracted" / "maavr_macro.spice"
    edit(macro, ".subckt maavr_macro", ".subckt maavr_alt")
    macro.rename(case / "extracted" / "maavr_alt.spice")
    assert figures(run(case, "--macro", "maavr_alt"))["wire_vref_ff"] == 100.50
    fails(run(case), "no .subckt maavr_macro line")


# worst coupling

@pytest.mark.parametrize("first, last", [(0.7, 0.2), (0.2, 0.7)])
def test_worst_coupling_either_order(first, last):
    couplings = {(net, line): 0.0 for net in ("vref", "pgate") for line in DIGITAL}
    couplings["vref", "code0"] = first
    couplings["vref", "cmp_en"] = last
    couplings["pgate", "code1"] = last
    couplings["pgate", "code6"] = first
    worst = wire_caps.worst_couplings(couplings)
    assert worst["vref"] == (0.7, "code0" if first > last else "cmp_en")
    assert worst["pgate"] == (0.7, "code6" if first > last else "code1")


def test_worst_coupling_takes_magnitude(tmp_path):
    case = copy_case(tmp_path, "pair")
    edit(case / "extracted" / "maavr_macro.spice", "C1 vref code3 8e-16", "C1 vref code3 0f")
    found = figures(run(case))
    assert found["couple_vref_code3_ff"] == -0.30
    assert found["couple_vref_worst_ff"] == 0.30


# values

@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.001p", 1e-15), ("3.3n", 3.3e-9), ("4u", 4e-6),
    ("5m", 5e-3), ("2k", 2e3), ("1meg", 1e6), ("1MEG", 1e6), (".5f", 0.5e-15), ("10fF", 1e-14),
    ("2.5E-13", 2.5e-13), ("7", 7.0),
])
def test_parse_value(text, farads):
    assert wire_caps.parse_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3f", "abc", "1x", "1e", "f", "", "1f2"])
def test_parse_value_garbled(text):
    with pytest.raises(wire_caps.WireError):
        wire_caps.parse_value(text)


@pytest.mark.parametrize("written", ["110f", "1.1e-13", "0.11p", "1.1E-13", "0.00011n"])
def test_value_forms_give_one_answer(tmp_path, written):
    case = copy_case(tmp_path, "single")
    edit(case / "extracted" / "maavr_macro.spice", "C0 vref vss 110f", f"C0 vref vss {written}")
    assert figures(run(case))["wire_vref_ff"] == 100.50


# budgets

@pytest.mark.parametrize("old, new, code, message", [
    ("C0 vref vss 110f", "C0 vref vss 159.5f", 0, "budgets met"),
    ("C0 vref vss 110f", "C0 vref vss 159.51f", 1, "wire on vref is 150.01 fF"),
    ("C1 vref code3 0.8f", "C1 vref code3 1.29f", 0, "budgets met"),
    ("C1 vref code3 0.8f", "C1 vref code3 1.3f", 1, "coupling from code3 to vref is 1 fF"),
    ("C2 pgate vss 2f", "C2 pgate vss 2f\nC3 pgate cmp_en 0.99f", 0, "budgets met"),
    ("C2 pgate vss 2f", "C2 pgate vss 2f\nC3 cmp_en pgate 1f", 1, "coupling from cmp_en to pgate is 1 fF"),
])
def test_budget_edges(tmp_path, old, new, code, message):
    case = copy_case(tmp_path, "single")
    edit(case / "extracted" / "maavr_macro.spice", old, new)
    result = run(case, "--budget")
    assert result.returncode == code
    assert message in result.stdout
    assert "wire_vref_ff = " in result.stdout


def test_budget_only_when_asked(tmp_path):
    case = copy_case(tmp_path, "single")
    edit(case / "extracted" / "maavr_macro.spice", "C0 vref vss 110f", "C0 vref vss 400f")
    result = run(case)
    assert figures(result)["wire_vref_ff"] == 390.50
    assert "budget" not in result.stdout
    assert run(case, "--budget").returncode == 1


# failures

SCHEMATIC = "schematic.spice"
MACRO = "extracted/maavr_macro.spice"
BLOCK = "extracted/blk_core.spice"
INSTANCE = "xcore vss vref code3 pgate blk_core"


@pytest.mark.parametrize("name, old, new, message", [
    (SCHEMATIC, ".subckt maavr_macro", ".subckt maavr_other", "no .subckt maavr_macro line"),
    (SCHEMATIC, INSTANCE, "", "holds no instances"),
    (SCHEMATIC, ".subckt", "+ cmp_en\n.subckt", "begins with a continuation line"),
    (SCHEMATIC, INSTANCE, "xcore vss vref code3 pgate cmp_en blk_core", "joins 5 nets"),
    (SCHEMATIC, INSTANCE, "xcore vss vref code3 blk_core", "joins 3 nets"),
    (SCHEMATIC, INSTANCE, "xcore vss code0 code3 pgate blk_core", "joins vref"),
    (MACRO, ".subckt maavr_macro", "* .subckt maavr_macro", "no .subckt maavr_macro line"),
    (BLOCK, ".subckt blk_core", ".subckt blk_other", "no .subckt blk_core line"),
    (MACRO, "C1 vref code3 0.8f", "C1 vref code3 0.8q", "does not parse"),
    (MACRO, "C1 vref code3 0.8f", "C1 vref code3 1.2.3f", "does not parse"),
    (MACRO, "C1 vref code3 0.8f", "C1 vref code3", "does not parse"),
    (BLOCK, "C0 vref vss 10f", "C0 vref vss ten", "does not parse"),
    (MACRO, "code6 cmp_en\n", "code6\n", "holds no net cmp_en"),
    (MACRO, "C2 pgate vss 2f", "C2 bias vss 2f", "holds no net pgate"),
    (MACRO, "C0 vref vss 110f", "C0 vref vss 8.9f", "exceeds the macro's on vref (-0.60 fF)"),
])
def test_broken_input_fails(tmp_path, name, old, new, message):
    case = copy_case(tmp_path, "single")
    edit(case / name, old, new)
    fails(run(case, "--budget"), message)


@pytest.mark.parametrize("name, message", [
    (SCHEMATIC, "no file at"),
    (MACRO, "no file at"),
    (BLOCK, "has no extraction"),
])
def test_missing_file_fails(tmp_path, name, message):
    case = copy_case(tmp_path, "single")
    (case / name).unlink()
    fails(run(case), message)


def test_garbled_file_fails(tmp_path):
    case = copy_case(tmp_path, "single")
    (case / MACRO).write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\x00\x00")
    fails(run(case), "can't be read")


def test_truncated_extraction_fails(tmp_path):
    case = copy_case(tmp_path, "single")
    text = (case / MACRO).read_text()
    (case / MACRO).write_text(text[:text.index(".subckt") + 10])
    fails(run(case), "no .subckt maavr_macro line")


def test_small_negative_wire_is_printed(tmp_path):
    case = copy_case(tmp_path, "single")
    edit(case / MACRO, "C0 vref vss 110f", "C0 vref vss 9.1f\nC3 vss code0 1f")
    assert figures(run(case))["wire_vref_ff"] == -0.40
