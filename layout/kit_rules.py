# ==============================================================================
# kit_rules.py  latch-up tie distance and wide-line spacing
# ==============================================================================
"""Measure two of the kit's rules on the top cell of a GDS file.

    python3 layout/kit_rules.py build/gds/kf_array.gds [--netlist kf_array.spice]

Prints lu_b_violations and wide_space_violations, each a count, and the place
of the first few violations. With a netlist extracted from the same cell, the
GDS must hold exactly its transistors, poly resistors and MIM capacitors.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers and rules (um)
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, PSD, NWELL, MIM, POLYRES = (1, 0), (5, 0), (14, 0), (31, 0), (36, 0), (128, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

TIE_DISTANCE = 20.0
CIRCLE_SIDES = 64

# layer, line wider than, parallel run above, least space
WIDE_SPACE = [
    (METAL1,    0.30,  1.0, 0.22),
    (METAL1,   10.0,  10.0, 0.60),
    *[(metal,   0.39,  1.0, 0.24) for metal in (METAL2, METAL3, METAL4, METAL5)],
    *[(metal,  10.0,  10.0, 0.60) for metal in (METAL2, METAL3, METAL4, METAL5)],
    (TOPMETAL2, 5.0,  50.0, 5.00),
]

SHOWN = 5


class RuleError(Exception):
    pass


def read_top(path):
    """The layout of a GDS file and its one top cell."""
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def lu_b(layout, top):
    """N+ pieces outside NWell with some part farther than TIE_DISTANCE from every tie."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    # The polygon's corners lie on the circle, so it is slightly inside it and
    # the growth errs on the strict side (by 25 nm at 20 um).
    radius = TIE_DISTANCE / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * n / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * n / CIRCLE_SIDES)))
                         for n in range(CIRCLE_SIDES)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    far = (nplus - reach.merged()).merged()
    return [place(piece.bbox(), dbu) for piece in far.each()]


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def wide_space(layout, top):
    """Spaces below the rule beside a wide part whose own parallel run passes the rule's."""
    dbu = layout.dbu
    found = []
    for layer, width, run, space in WIDE_SPACE:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # An edge of a wide part lies inside the part grown by one unit.
        near_wide = wide.sized(1)
        least_run = round(run / dbu) + 1
        pairs = metal.space_check(round(space / dbu), False, db.Region.Projection, None, least_run, None)
        for pair in pairs.each():
            if any(db.Edges([side]).inside_part(near_wide).length() >= least_run
                   for side in (pair.first, pair.second)):
                found.append(f"{layer[0]}/{layer[1]} {space:g} um at {place(pair.bbox(), dbu)}")
    return found


# ------------------------------------------------------------------------------
# Same cell as the netlist
# ------------------------------------------------------------------------------

DEVICE_KINDS = {"transistors": r"sg13_\w*(nmos|pmos)", "poly resistors": r"rppd|rhigh", "MIM capacitors": r"cap_cmim"}


def netlist_devices(path, name):
    """Device counts of subcircuit name in a flat SPICE netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not body:
        raise RuleError(f"{path}: no subcircuit {name}")
    models = [line.split()[-1 - sum("=" in word for word in line.split())].lower()
              for line in body.group(0).splitlines() if line[:1].lower() == "x"]
    return {kind: sum(bool(re.fullmatch(pattern, model)) for model in models) for kind, pattern in DEVICE_KINDS.items()}


def drawn_devices(layout, top):
    """Channel, resistor body and MIM plate counts of the layout."""
    channels = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    return {"transistors": channels.count(), "poly resistors": region(layout, top, POLYRES).count(),
            "MIM capacitors": region(layout, top, MIM).count()}


def same_cell(layout, top, netlist):
    wanted, drawn = netlist_devices(netlist, top.name), drawn_devices(layout, top)
    differ = [f"{drawn[kind]} {kind} against {wanted[kind]}" for kind in DEVICE_KINDS if drawn[kind] != wanted[kind]]
    if differ:
        raise RuleError(f"the GDS is not the layout of {netlist}: it has " + ", ".join(differ))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="extracted netlist of the same cell")
    args = parser.parse_args(argv)
    try:
        layout, top = read_top(args.gds)
        if args.netlist:
            same_cell(layout, top, args.netlist)
    except RuleError as error:
        sys.exit(f"kit_rules: {error}")
    for name, found in (("lu_b", lu_b(layout, top)), ("wide_space", wide_space(layout, top))):
        for where in found[:SHOWN]:
            print(f"{name}: {where}")
        print(f"{name}_violations = {len(found)}")


if __name__ == "__main__":
    main()
