#!/usr/bin/env python3
# ============================================================================
# npc_enclosure.py : NPC around every poly contact of a drawn cell
# ============================================================================
"""The kit's rule licon.15: NPC (95/20) encloses every licon on poly by at
least 0.1 um. signoff's KLayout deck has no such rule, so this holds it for
each drawn cell. A contact wholly or partly outside NPC fails as well as one
enclosed by less. A cell with no poly contact at all is an undecided result
and fails too."""

import argparse
import os
import sys

import klayout.db as db

POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
ENCLOSURE_UM = 0.1      # licon.15 of the kit
SHOWN = 5               # places printed for each cell


class EnclosureError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check(path):
    """(cell name, poly contacts, faults) of the GDS's one top cell, where
    each fault is (x, y, text) in um."""
    if not os.path.isfile(path):
        raise EnclosureError(f"no file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise EnclosureError(f"{path} can't be read as GDS ({problem})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise EnclosureError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu
    contacts = (region(layout, top, LICON) & region(layout, top, POLY)).merged()
    count = contacts.count()
    if count == 0:
        raise EnclosureError(f"{path}: {top.name} has no licon on poly, so licon.15 has nothing to judge")
    npc = region(layout, top, NPC).merged()
    faults = []
    distance = int(round(ENCLOSURE_UM / dbu))
    for pair in npc.enclosing_check(contacts, distance, False, db.Metrics.Euclidian).each():
        inner = pair.second
        gap = pair.distance() * dbu
        faults.append((inner.p1.x * dbu, inner.p1.y * dbu, f"NPC encloses by {gap:.3f} um"))
    for piece in (contacts - npc).each():
        box = piece.bbox()
        faults.append((box.left * dbu, box.bottom * dbu, "outside NPC"))
    faults.sort()
    return top.name, count, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="drawn cells to check")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.gds:
        try:
            name, count, faults = check(path)
        except EnclosureError as problem:
            print(f"error: {problem}")
            failed = True
            continue
        verdict = "fail" if faults else "pass"
        print(f"{name}: {count} poly contacts, {len(faults)} licon.15 faults "
              f"(NPC under {ENCLOSURE_UM} um on a side, or missing): {verdict}")
        for x, y, text in faults[:SHOWN]:
            print(f"  at ({x:.3f}, {y:.3f}): {text}")
        if len(faults) > SHOWN:
            print(f"  and {len(faults) - SHOWN} more")
        failed = failed or bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
