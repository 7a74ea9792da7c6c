# ============================================================================
# test_npc_enclosure.py : NPC around poly contacts (the kit's licon.15)
# ============================================================================
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "npc_enclosure.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import npc_enclosure  # noqa: E402
import sky130_draw  # noqa: E402


def nm(um):
    return int(round(um * 1000))


def contact_gds(path, left, right, bottom, top, npc=True, name="case"):
    """One 0.17 um licon on a 1 um poly, with NPC past its left, right,
    bottom and top edges by the given um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, nm(1.0), nm(1.0)))
    cell.shapes(layout.layer(66, 44)).insert(db.Box(nm(0.4), nm(0.4), nm(0.57), nm(0.57)))
    if npc:
        cell.shapes(layout.layer(95, 20)).insert(
            db.Box(nm(0.4 - left), nm(0.4 - bottom), nm(0.57 + right), nm(0.57 + top)))
    layout.write(str(path))
    return str(path)


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("margin, faults", [(0.1, 0), (0.2, 0), (0.095, 4), (0.05, 4)])
def test_even_margins(tmp_path, margin, faults):
    name, count, found = npc_enclosure.check(contact_gds(tmp_path / "c.gds", margin, margin, margin, margin))
    assert (name, count, len(found)) == ("case", 1, faults)


@pytest.mark.parametrize("sides", [(0.09, 0.2, 0.2, 0.2), (0.2, 0.09, 0.2, 0.2),
                                   (0.2, 0.2, 0.09, 0.2), (0.2, 0.2, 0.2, 0.09)])
def test_one_short_side_fails_whichever_it_is(tmp_path, sides):
    _, _, found = npc_enclosure.check(contact_gds(tmp_path / "c.gds", *sides))
    assert len(found) == 1
    assert "0.090 um" in found[0][2]


def test_the_short_side_is_placed(tmp_path):
    _, _, found = npc_enclosure.check(contact_gds(tmp_path / "c.gds", 0.2, 0.2, 0.2, 0.09))
    x, y, _ = found[0]
    # the contact's top edge, at y = 0.57 um, not its bottom at 0.4 um
    assert y == pytest.approx(0.57)


def test_contact_without_npc_fails(tmp_path):
    _, _, found = npc_enclosure.check(contact_gds(tmp_path / "c.gds", 0, 0, 0, 0, npc=False))
    assert [text for _, _, text in found] == ["outside NPC"]


def test_contact_half_out_of_npc_fails(tmp_path):
    _, _, found = npc_enclosure.check(contact_gds(tmp_path / "c.gds", 0.2, -0.1, 0.2, 0.2))
    assert "outside NPC" in [text for _, _, text in found]


def test_kit_resistor_leg_passes(tmp_path):
    canvas = sky130_draw.Canvas("leg")
    sky130_draw.res_leg(canvas, 5.0, 5.0, 10.0)
    path = str(tmp_path / "leg.gds")
    canvas.write(path)
    assert npc_enclosure.check(path) == ("leg", 2, [])


def test_slot_at_the_poly_end_fails(tmp_path):
    """A res_high_po slot drawn out to the end of its poly leaves 0.095 um
    of NPC past each end, which fails twice."""
    layout = db.Layout()
    cell = layout.create_cell("leg")
    cell.shapes(layout.layer(66, 20)).insert(db.Box(nm(-0.175), 0, nm(0.175), nm(14.16)))
    cell.shapes(layout.layer(66, 44)).insert(db.Box(nm(-0.095), 0, nm(0.095), nm(2.0)))
    cell.shapes(layout.layer(66, 44)).insert(db.Box(nm(-0.095), nm(12.16), nm(0.095), nm(14.16)))
    cell.shapes(layout.layer(95, 20)).insert(db.Box(nm(-0.27), nm(-0.095), nm(0.27), nm(14.255)))
    path = str(tmp_path / "leg.gds")
    layout.write(path)
    _, count, found = npc_enclosure.check(path)
    assert count == 2
    assert [text for _, _, text in found] == ["NPC encloses by 0.095 um"] * 2


def test_command_fails_on_a_fault_and_passes_a_clean_cell(tmp_path):
    good = contact_gds(tmp_path / "good.gds", 0.1, 0.1, 0.1, 0.1, name="good")
    bad = contact_gds(tmp_path / "bad.gds", 0.1, 0.1, 0.05, 0.1, name="bad")
    passed = run(good)
    assert passed.returncode == 0
    assert "good: 1 poly contacts, 0 licon.15 faults (NPC under 0.1 um on a side, or missing): pass" in passed.stdout
    for order in ((good, bad), (bad, good)):
        failed = run(*order)
        assert failed.returncode == 1
        assert "bad: 1 poly contacts, 1 licon.15 faults (NPC under 0.1 um on a side, or missing): fail" in failed.stdout


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode == 1
    assert "no file at" in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n")
    result = run(str(path))
    assert result.returncode == 1
    assert "can't be read as GDS" in result.stdout


def test_cell_without_poly_contact_is_undecided(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    result = run(path)
    assert result.returncode == 1
    assert "has no licon on poly" in result.stdout
