# ==============================================================================
# kf_array.py  preamplifier array, strings and ladder layout
# ==============================================================================
"""Write the kf_array layout.

    python3 layout/kf_array.py [--out build/gds/kf_array.gds]
"""

import argparse
import math
import os
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Device sizes (um), as in cir/kf_preamp.sp, cir/kf_array.sp, cir/kf_ladder.sp
# ------------------------------------------------------------------------------

TAIL_W,   TAIL_L,   TAIL_FINGERS = 55.0, 0.5, 11
BIAS_W,   BIAS_L,   BIAS_FINGERS = 20.0, 0.5, 4
STRING_W, STRING_L               = 0.5, 30.5
LADDER_W, LADDER_L               = 20.0, 7.4
CAP_SIDE                         = 16.3

# lower and upper half of each string segment, P k to P k+1, k = 0 to 15
SEGMENT_L = [(length, length) for length in
             [30.5] * 7 + [28.82, 25.78, 23.09, 20.65, 18.47, 16.53, 14.75, 13.19]] + [(13.6, 10.0)]

Preamp = namedtuple("Preamp", "pair_width fingers load_length load_width pair_length", defaults=[0.4])

# pair width and fingers, load length and width, pair length where not 0.4
SIZES = [
    Preamp(20.0, 4, 30.0,  2.0),     # P0
    Preamp(20.0, 4, 30.0,  2.0),     # P1
    Preamp(20.0, 4, 30.0,  2.0),     # P2
    Preamp(20.0, 4, 30.0,  2.0),     # P3
    Preamp(20.0, 4, 30.0,  2.0),     # P4
    Preamp(20.0, 4, 30.0,  2.0),     # P5
    Preamp(20.0, 4, 30.0,  2.0),     # P6
    Preamp(20.0, 4, 30.0,  2.0),     # P7
    Preamp(20.0, 4, 28.4,  2.12),    # P8
    Preamp(20.0, 4, 26.87, 2.24),    # P9
    Preamp(20.0, 4, 25.36, 2.36),    # P10
    Preamp(20.0, 4, 23.99, 2.5),     # P11
    Preamp(30.0, 6, 22.69, 2.64),    # P12
    Preamp(30.0, 6, 21.46, 2.79),    # P13
    Preamp(30.0, 6, 20.26, 2.96),    # P14
    Preamp(30.0, 6, 19.17, 3.12),    # P15
    Preamp(60.0, 12, 15.0, 4.0, 0.2),  # P16
]

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# One cell of PITCH a tap, x from the left edge of P0's cell, y from the VSSA
# rail under the tails. Strings lie below it, loads, ladder and caps above.

PREAMPS   = len(SIZES)
PITCH     = 20.0
BIAS_CELL = PREAMPS // 2
TAP_X     = PITCH / 2
STRING_X  = [2.5, 7.5, 12.5, 17.5]     # P up, N up, P down, N down
OUTN_X    = TAP_X - 3.0
OUTP_X    = TAP_X + 3.0
LOAD_GAP  = 1.0
OUT_PIN_X = {"ON": OUTN_X, "OP": OUTP_X, "OPI": 15.5, "ONI": 24.5}

# The output lines pass the pair on Metal3 clear of its VIN via stacks,
# which lie 1.56 um and 4.68 um from the centre of a 6-finger pair and
# 2.34 um from that of a 4-finger one. The loads hang over the lines, and
# their dummies move out with the load width.

VSSA_RAIL   = (0.0, 1.2)
TAIL_Y      = 2.7
PAIR_Y      = 10.0
LOAD_BOTTOM = 17.5
LOAD_TOP    = LOAD_BOTTOM + max(size.load_length for size in SIZES)
VDDA_RAIL   = (LOAD_TOP + 0.13, LOAD_TOP + 1.3)
LADDER_Y    = VDDA_RAIL[1] + 2.2
CAP_Y       = LADDER_Y + LADDER_W / 2
TAB_Y       = LADDER_Y + LADDER_W + 1.5
STRING_Y    = -3.0 - STRING_L
TOP_OP_Y, TOP_ON_Y       = -1.9, -1.1
BOTTOM_OP_Y, BOTTOM_ON_Y = STRING_Y - 1.1, STRING_Y - 1.9
RAIL_X      = (-5.0, PREAMPS * PITCH + 5.0)
RING        = (RAIL_X[0] - 4.0, BOTTOM_ON_Y - 3.4, RAIL_X[1] + 4.0, TAB_Y + 3.5)
RING_WIDTH  = 1.0

# GDS layers, from the kit's layer table
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25

# pad and strap half widths, set by the minimum metal areas
PAD1  = 0.155
PAD   = 0.195
STRAP = 0.195

# centre of an rppd PCell's contact head beyond the end of its body
HEAD = 0.28

# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------


class Kit:
    """The kit's SG13_dev PCells, each made once through the klayout module."""

    def __init__(self, library):
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(root), str(root / "pycell4klayout-api/source/python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401
        self.pya, self.library, self.made = pya, library, {}

    def cell(self, name, **params):
        key = (name, *sorted(params.items()))
        if key in self.made:
            return self.made[key]
        layout = self.pya.Layout()
        layout.dbu = 0.001
        variant = layout.create_cell(name, "SG13_dev", {k: f"{v:g}u" if isinstance(v, float) else str(v)
                                                        for k, v in params.items()})
        options = self.pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(variant.cell_index())
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pcell.gds")
            layout.write(path, options)
            read = gdstk.read_gds(path)
        cell = read.top_level()[0]
        cell.name = f"{name}_{len(self.made)}"
        self.library.add(cell)
        self.made[key] = cell
        return cell

    def nmos(self, finger_w, length, fingers):
        # The PCell draws no contacts on a finger that is off the 10 nm grid.
        if abs(finger_w * 100 - round(finger_w * 100)) > 1e-6:
            sys.exit(f"kf_array: finger width {finger_w:g} um is not a multiple of 10 nm")
        return self.cell("nmos", w=finger_w * fingers, l=length, ng=fingers)

    def finger_pitch(self, finger_w, length):
        return self.nmos(finger_w, length, 1).bounding_box()[1][0] - 0.3


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def pad(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, x, y, low, high):
    """Stacked vias from metal low up to metal high at (x, y); metal 6 is TopMetal1."""
    for level in range(low, high):
        if level == 5:
            pad(cell, VIA[5], x, y, 0.21)
            pad(cell, METAL[5], x, y, 0.31)
            pad(cell, METAL[6], x, y, 0.82)
        else:
            pad(cell, VIA[level], x, y, 0.095)
            for metal in (level, level + 1):
                pad(cell, METAL[metal], x, y, PAD1 if metal == 1 else PAD)


def poly_contact(cell, x, y):
    pad(cell, CONT, x, y, 0.08)
    pad(cell, METAL[1], x, y, PAD1)


def tie(cell, x0, y0, x1, y1):
    """Substrate tie strip with one row of contacts along its length."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    box(cell, METAL[1], x0, y0, x1, y1)
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 0.3) // 0.36) + 1
    first = (length - 0.36 * (count - 1)) / 2
    for n in range(count):
        if along_x:
            pad(cell, CONT, x0 + first + 0.36 * n, (y0 + y1) / 2, 0.08)
        else:
            pad(cell, CONT, (x0 + x1) / 2, y0 + first + 0.36 * n, 0.08)


def label(cell, text, metal, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=METAL[metal][0], texttype=LABEL))


# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------

class Row:
    """NMOS PCells side by side sharing end diffusions, a dummy finger at each end.

    Diffusion k lies at strip(k), k = -1 for the left dummy's outer one; the
    gate right of diffusion k lies at gate(k).
    """

    def __init__(self, kit, cell, centre, y0, finger_w, length, units):
        self.pitch = kit.finger_pitch(finger_w, length)
        self.fingers = sum(units)
        self.x0 = centre - (0.3 + (self.fingers + 2) * self.pitch) / 2
        self.y0, self.top, self.length = y0, y0 + finger_w, length
        x = self.x0
        for fingers in [1, *units, 1]:
            cell.add(gdstk.Reference(kit.nmos(finger_w, length, fingers), (x, y0)))
            x += fingers * self.pitch

    def strip(self, k):
        return self.x0 + 0.15 + (k + 1) * self.pitch

    def gate(self, k):
        return self.strip(k) + self.pitch / 2

    def bar(self, cell, first, last, below):
        """Poly bar joining gates first to last beyond the row's edge; returns its centre."""
        y0, y1 = (self.y0 - 0.70, self.y0 - 0.18) if below else (self.top + 0.18, self.top + 0.70)
        # at least 0.3 um wide, to enclose a poly contact by 0.07 um (Cnt.d)
        half = max(self.length / 2, 0.15)
        box(cell, GATPOLY, self.gate(first) - half, y0, self.gate(last) + half, y1)
        return (y0 + y1) / 2

    def strap(self, cell, strips, y):
        """Metal2 strap at height y over the given diffusions."""
        xs = [self.strip(k) for k in strips]
        box(cell, METAL[2], min(xs) - PAD, y - STRAP, max(xs) + PAD, y + STRAP)
        for x in xs:
            via(cell, x, y, 1, 2)

    def dummy_to_strip(self, cell, gate, strip, below):
        """Tie a dummy's gate to one of its diffusions."""
        y = self.bar(cell, gate, gate, below)
        poly_contact(cell, self.gate(gate), y)
        box(cell, METAL[1], min(self.gate(gate) - PAD1, self.strip(strip) - 0.08), y - PAD1,
            max(self.gate(gate) + PAD1, self.strip(strip) + 0.08), y + PAD1)
        edge = self.y0 + 0.2 if below else self.top - 0.2
        box(cell, METAL[1], self.strip(strip) - 0.08, y, self.strip(strip) + 0.08, edge)


# ------------------------------------------------------------------------------
# Preamplifier cell
# ------------------------------------------------------------------------------

def tail(kit, cell, x):
    """Tail mirror, sources down to the VSSA rail, drains on a TAIL strap; returns the strap's y."""
    row = Row(kit, cell, x + PITCH / 2, TAIL_Y, TAIL_W / TAIL_FINGERS, TAIL_L, [TAIL_FINGERS])
    last = TAIL_FINGERS
    right_on_tail = last % 2 == 1
    sources = [-1, *range(0, last + 1, 2)] + [last + 1] * (not right_on_tail)
    drains = [*range(1, last + 1, 2)] + [last + 1] * right_on_tail
    for k in sources:
        box(cell, METAL[1], row.strip(k) - 0.08, VSSA_RAIL[1] - 0.1, row.strip(k) + 0.08, row.y0 + 0.2)
    tail_y = row.top - 0.35
    row.strap(cell, drains, tail_y)

    bar_y = row.bar(cell, 0, last - 1, True)
    for k in range(last):
        poly_contact(cell, row.gate(k), bar_y)
        via(cell, row.gate(k), bar_y, 1, 2)
    row.dummy_to_strip(cell, -1, 0, True)
    row.dummy_to_strip(cell, last, last + 1, not right_on_tail)
    return tail_y


def bias_half(kit, cell, x, to_left):
    """Half of the bias master, gates and drain on IBIAS, with its edge at x."""
    half = BIAS_FINGERS // 2
    finger_w = BIAS_W / BIAS_FINGERS
    pitch = kit.finger_pitch(finger_w, BIAS_L)
    x0 = x - (0.3 + half * pitch) if to_left else x
    cell.add(gdstk.Reference(kit.nmos(finger_w, BIAS_L, half), (x0, TAIL_Y)))
    strips = [x0 + 0.15 + k * pitch for k in range(half + 1)]
    gates = [s + pitch / 2 for s in strips[:-1]]
    bar_y = TAIL_Y - 0.44
    box(cell, GATPOLY, gates[0] - BIAS_L / 2, TAIL_Y - 0.70, gates[-1] + BIAS_L / 2, TAIL_Y - 0.18)
    for k, s in enumerate(strips):
        if k % 2 == 0:
            box(cell, METAL[1], s - 0.08, VSSA_RAIL[1] - 0.1, s + 0.08, TAIL_Y + 0.2)
        else:
            box(cell, METAL[1], s - 0.08, bar_y, s + 0.08, TAIL_Y + 0.2)
            box(cell, METAL[1], s - pitch / 2 - PAD1, bar_y - PAD1, s + pitch / 2 + PAD1, bar_y + PAD1)
    for g in gates:
        poly_contact(cell, g, bar_y)
        via(cell, g, bar_y, 1, 2)


def finger_order(fingers):
    """Device of each finger: A A B B B B A A for a multiple of 4, else A B B A repeated."""
    if fingers % 4 == 0:
        half = fingers // 2
        return "A" * half + "B" * fingers + "A" * half
    return "ABBA" * (fingers // 2)


def groups(order, device):
    """First and last finger of each run of one device."""
    runs, first = [], None
    for k, name in enumerate(order + " "):
        if name == device and first is None:
            first = k
        elif name != device and first is not None:
            runs.append((first, k - 1))
            first = None
    return runs


def pair(kit, cell, x, width, fingers, length):
    """Common-centroid pair with a dummy at each end; A takes VIN and OUTN, B the tap and OUTP.

    Returns the row, its source diffusions, and the y of the TAIL strap, the
    VIN bars and the tap bars.
    """
    order = finger_order(fingers)
    last = len(order)
    units = [b - a + 1 for a, b in sorted(groups(order, "A") + groups(order, "B"))]
    row = Row(kit, cell, x + PITCH / 2, PAIR_Y, width / fingers, length, units)

    # Fingers of A and B meet only on a source, so a finger-by-finger order
    # puts drains of A on both ends, and each dummy on the A drain beside it.
    meet = next(k for k in range(1, last) if order[k - 1] != order[k])
    sources = [k for k in range(last + 1) if k % 2 == meet % 2]
    drains = {name: [k for k in range(last + 1) if k % 2 != meet % 2 and
                     name in (order[max(k - 1, 0)], order[min(k, last - 1)])] for name in "AB"}
    for k in drains["A"]:
        if k in drains["B"]:
            sys.exit(f"kf_array: diffusion {k} of the pair is a drain of both devices")
    for outer, inner in ((-1, 0), (last + 1, last)):
        for strips in (sources, *drains.values()):
            if inner in strips:
                strips.append(outer)

    # straps: TAIL low, OUTN middle, OUTP high
    tail_y, outn_y, outp_y = row.y0 + 0.4, (row.y0 + row.top) / 2, row.top - 0.4
    row.strap(cell, sources, tail_y)
    row.strap(cell, drains["A"], outn_y)
    row.strap(cell, drains["B"], outp_y)
    for strips, line_x, y in ((drains["A"], x + OUTN_X, outn_y), (drains["B"], x + OUTP_X, outp_y)):
        xs = [row.strip(k) for k in strips] + [line_x]
        box(cell, METAL[2], min(xs) - PAD, y - STRAP, max(xs) + PAD, y + STRAP)
        via(cell, line_x, y, 2, 3)

    # B gates from below to the tap line, A gates from above to VIN
    tap_groups = groups(order, "B")
    centres = [(row.gate(first) + row.gate(last_gate)) / 2 for first, last_gate in tap_groups]
    for first, last_gate in tap_groups:
        bar_y = row.bar(cell, first, last_gate, True)
    for centre in centres:
        poly_contact(cell, centre, bar_y)
    box(cell, METAL[1], centres[0] - PAD1, bar_y - PAD1, centres[-1] + PAD1, bar_y + PAD1)
    via(cell, x + TAP_X, bar_y, 1, 3)
    for first, last_gate in groups(order, "A"):
        vin_y = row.bar(cell, first, last_gate, False)
        centre = (row.gate(first) + row.gate(last_gate)) / 2
        poly_contact(cell, centre, vin_y)
        via(cell, centre, vin_y, 1, 4)

    row.dummy_to_strip(cell, -1, -1, True)
    row.dummy_to_strip(cell, last, last + 1, True)
    return row, sources, tail_y, vin_y, bar_y


def loads(kit, cell, x, length, width):
    """Loads and their dummies hanging from the VDDA rail; returns the bottom heads' y."""
    resistor = kit.cell("rppd", w=width, l=length, b=0)
    bottom = LOAD_TOP - length
    head, top_head = bottom - HEAD, LOAD_TOP + HEAD
    dummy = width + LOAD_GAP
    for centre, output in ((OUTN_X - dummy, False), (OUTN_X, True), (OUTP_X, True), (OUTP_X + dummy, False)):
        cell.add(gdstk.Reference(resistor, (x + centre - width / 2, bottom)))
        if output:
            via(cell, x + centre, head, 1, 3)
        else:
            via(cell, x + centre, head, 1, 2)
            via(cell, x + centre, top_head, 1, 2)
            box(cell, METAL[2], x + centre - PAD, head, x + centre + PAD, top_head)
    return head


def preamplifier(kit, cell, index):
    """Preamplifier index: tail, pair, loads, and its output and tap lines."""
    x = index * PITCH
    tail_y = tail(kit, cell, x)
    if index == BIAS_CELL:
        bias_half(kit, cell, x + 1.0, False)
        bias_half(kit, cell, x + PITCH - 1.0, True)
    size = SIZES[index]
    pair_row, sources, pair_tail_y, vin_y, tap_y = pair(kit, cell, x, size.pair_width, size.fingers,
                                                        size.pair_length)

    # TAIL from the tail's drains up to the pair's outer sources
    ends = (min(sources), max(sources))
    for strip in ends:
        px = pair_row.strip(strip)
        box(cell, METAL[2], px - PAD, tail_y, px + PAD, pair_tail_y)
    box(cell, METAL[2], pair_row.strip(ends[0]) - PAD, tail_y - STRAP,
        pair_row.strip(ends[1]) + PAD, tail_y + STRAP)

    # outputs down to the strings, tap line up to the ladder
    head = loads(kit, cell, x, size.load_length, size.load_width)
    end = index in (0, PREAMPS - 1)
    bottom = (TOP_ON_Y, TOP_OP_Y) if end else (RING[1], RING[1])
    for lx, low in zip((OUTN_X, OUTP_X), bottom):
        box(cell, METAL[3], x + lx - 0.15, low, x + lx + 0.15, head)
    box(cell, METAL[3], x + TAP_X - 0.15, tap_y, x + TAP_X + 0.15, LADDER_Y + 0.5)
    return vin_y


# ------------------------------------------------------------------------------
# Interpolation strings
# ------------------------------------------------------------------------------

def strings(kit, cell):
    """Both strings as vertical segments, direct nodes on top, interpolated below.

    Each cell holds four segments: the P and N segments rising from the
    interpolated node on its left and those falling to the one on its right.
    The outer slots of P0 and P16 hold dummies shorted to the end node, as
    long as the cell's other pair.
    Every resistor starts at the interpolated end, and a shorter one reaches
    its direct node on Metal1.
    """
    bottom_head = STRING_Y - HEAD
    for index in range(PREAMPS):
        x = index * PITCH
        for slot, sx in enumerate(STRING_X):
            cx = x + sx
            segment = min(max(index - (slot < 2), 0), PREAMPS - 2)
            dummy = (index == 0 and slot < 2) or (index == PREAMPS - 1 and slot >= 2)
            length = SEGMENT_L[segment][(slot < 2) != dummy]
            resistor = kit.cell("rppd", w=STRING_W, l=length, b=0)
            top_head = STRING_Y + length + HEAD
            cell.add(gdstk.Reference(resistor, (cx - STRING_W / 2, STRING_Y)))
            top = TOP_OP_Y if slot % 2 == 0 else TOP_ON_Y
            box(cell, METAL[1], cx - PAD1, top_head - PAD1, cx + PAD1, top + PAD1)
            via(cell, cx, top, 1, 2)
            if dummy:
                box(cell, METAL[1], cx - PAD1, bottom_head - PAD1, cx + PAD1, top_head)
            else:
                bottom = BOTTOM_OP_Y if slot % 2 == 0 else BOTTOM_ON_Y
                box(cell, METAL[1], cx - PAD1, bottom - PAD1, cx + PAD1, bottom_head + PAD1)
                via(cell, cx, bottom, 1, 2)

        # direct nodes join the preamplifier outputs
        for y, xs in ((TOP_OP_Y, (STRING_X[0], STRING_X[2], OUTP_X)), (TOP_ON_Y, (STRING_X[1], STRING_X[3], OUTN_X))):
            box(cell, METAL[2], x + min(xs) - PAD, y - STRAP, x + max(xs) + PAD, y + STRAP)
        via(cell, x + OUTP_X, TOP_OP_Y, 2, 3)
        via(cell, x + OUTN_X, TOP_ON_Y, 2, 3)

        # interpolated nodes to the right of this cell
        if index < PREAMPS - 1:
            box(cell, METAL[2], x + STRING_X[2] - PAD, BOTTOM_OP_Y - STRAP,
                x + PITCH + STRING_X[0] + PAD, BOTTOM_OP_Y + STRAP)
            box(cell, METAL[2], x + STRING_X[3] - PAD, BOTTOM_ON_Y - STRAP,
                x + PITCH + STRING_X[1] + PAD, BOTTOM_ON_Y + STRAP)
            for name, y in (("OPI", BOTTOM_OP_Y), ("ONI", BOTTOM_ON_Y)):
                px = x + OUT_PIN_X[name]
                via(cell, px, y, 2, 3)
                box(cell, METAL[3], px - 0.15, RING[1], px + 0.15, y)


# ------------------------------------------------------------------------------
# Ladder and tap capacitors
# ------------------------------------------------------------------------------

def ladder(kit, cell):
    """Segments along the row across the cell edges, a dummy at each end; taps at cell centres."""
    resistor = kit.cell("rppd", w=LADDER_W, l=LADDER_L, b=0)
    capacitor = kit.cell("cmim", w=CAP_SIDE, l=CAP_SIDE)
    low, high = LADDER_Y + 0.02, LADDER_Y + LADDER_W - 0.02
    middle = LADDER_Y + LADDER_W / 2
    for segment in range(PREAMPS + 1):
        cx = segment * PITCH
        cell.add(gdstk.Reference(resistor, (cx + LADDER_L / 2, LADDER_Y), rotation=math.pi / 2))

    for tap in range(PREAMPS):
        x = tap * PITCH
        box(cell, METAL[1], x + LADDER_L / 2 + 0.13, low, x + PITCH - LADDER_L / 2 - 0.13, high)
        via(cell, x + TAP_X, LADDER_Y + 0.5, 1, 3)
        cell.add(gdstk.Reference(capacitor, (x + TAP_X - CAP_SIDE / 2, CAP_Y - CAP_SIDE / 2)))
        box(cell, METAL[1], x + TAP_X - PAD1, high - 0.1, x + TAP_X + PAD1, TAB_Y)
        box(cell, METAL[6], x + TAP_X - 0.82, CAP_Y + CAP_SIDE / 2 - 0.5, x + TAP_X + 0.82, TAB_Y)
        via(cell, x + TAP_X, TAB_Y, 1, 6)

    # dummy segments shorted to the end taps
    for inner, outer in ((LADDER_L / 2 + HEAD, -LADDER_L / 2 - HEAD),
                         (PREAMPS * PITCH - LADDER_L / 2 - HEAD, PREAMPS * PITCH + LADDER_L / 2 + HEAD)):
        for x in (inner, outer):
            via(cell, x, middle, 1, 2)
        box(cell, METAL[2], inner, middle - PAD, outer, middle + PAD)

    # capacitor bottom plates to VSSA
    plate = CAP_SIDE / 2 + 0.6
    box(cell, METAL[5], RING[0] + 0.2, CAP_Y - plate - 1.6, RING[2] - 0.2, CAP_Y - plate + 0.4)
    for x in (RING[0] + RING_WIDTH / 2, RING[2] - RING_WIDTH / 2):
        via(cell, x, CAP_Y - plate - 0.6, 1, 5)
    return middle


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def array(kit, name="kf_array"):
    """The whole array with its rails, substrate ring and port labels."""
    cell = gdstk.Cell(name)
    vin_ys = {round(preamplifier(kit, cell, index), 3) for index in range(PREAMPS)}
    if len(vin_ys) != 1:
        sys.exit("kf_array: the pairs' VIN bars are not in line, so give every pair the same finger width")
    vin_y = vin_ys.pop()
    strings(kit, cell)
    middle = ladder(kit, cell)

    # supplies, bias and input lines across the row
    box(cell, METAL[1], RING[0], VSSA_RAIL[0], RING[2], VSSA_RAIL[1])
    tie(cell, RING[0] + RING_WIDTH, VSSA_RAIL[0] + 0.3, RING[2] - RING_WIDTH, VSSA_RAIL[1] - 0.3)
    box(cell, METAL[1], RAIL_X[0], VDDA_RAIL[0], RAIL_X[1], VDDA_RAIL[1])
    nbias_y = TAIL_Y - 0.44
    box(cell, METAL[2], 0.5, nbias_y - STRAP, PREAMPS * PITCH - 0.5, nbias_y + STRAP)
    box(cell, METAL[4], 0.5, vin_y - 1.0, PREAMPS * PITCH - 0.5, vin_y + 1.0)

    # substrate ring
    x0, y0, x1, y1 = RING
    tie(cell, x0, y0, x1, y0 + RING_WIDTH)
    tie(cell, x0, y1 - RING_WIDTH, x1, y1)
    tie(cell, x0, y0 + RING_WIDTH, x0 + RING_WIDTH, y1 - RING_WIDTH)
    tie(cell, x1 - RING_WIDTH, y0 + RING_WIDTH, x1, y1 - RING_WIDTH)

    # ports
    label(cell, "VSSA", 1, x0 + RING_WIDTH / 2, (VSSA_RAIL[0] + VSSA_RAIL[1]) / 2)
    label(cell, "VDDA", 1, RAIL_X[0] + 0.5, (VDDA_RAIL[0] + VDDA_RAIL[1]) / 2)
    label(cell, "VIN", 4, 1.0, vin_y)
    label(cell, "IBIAS", 2, 1.0, nbias_y)
    label(cell, "VREFN", 1, TAP_X, middle)
    label(cell, "VREFP", 1, (PREAMPS - 1) * PITCH + TAP_X, middle)
    pin_y = y0 + RING_WIDTH / 2
    for index in range(1, PREAMPS - 1):
        x = index * PITCH
        label(cell, f"OP{2 * index - 1}", 3, x + OUT_PIN_X["OP"], pin_y)
        label(cell, f"ON{2 * index - 1}", 3, x + OUT_PIN_X["ON"], pin_y)
    for index in range(PREAMPS - 1):
        x = index * PITCH
        label(cell, f"OP{2 * index}", 3, x + OUT_PIN_X["OPI"], pin_y)
        label(cell, f"ON{2 * index}", 3, x + OUT_PIN_X["ONI"], pin_y)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/kf_array.gds")
    args = parser.parse_args(argv)
    if any(size.fingers % 2 for size in SIZES) or BIAS_FINGERS % 2:
        sys.exit("kf_array: every pair and the bias master need an even finger count")
    library = gdstk.Library("kf_array", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    library.add(array(kit))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
