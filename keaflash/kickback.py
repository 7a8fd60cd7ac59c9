# ==============================================================================
# kickback.py  ladder tap disturbance at the sampling edges
# ==============================================================================
"""Largest tap disturbance just before a sampling edge, over every tap and level.

    python3 -m keaflash.kickback [RUN_FOLDER]

The bench writes kick.dat with the columns clkl, vin and kick1 to kick15,
each tap less its value at rest. VIN dwells at the bottom, the middle and the
top of the range in turn. An edge is judged once the two edges before it saw
the same level, which leaves out the settling after each change of level.
"""

import argparse
import sys

import numpy as np

from keaflash.capture import crossings, read_run
from keaflash.linearity import CaptureError

TAPS = tuple(range(1, 16))
LEVELS = ("bottom", "middle", "top")
BOUNDS = (0.75, 0.95)
SETTLING = 2
AHEAD = 20e-12


def level_names(vin):
    """bottom, middle or top for each VIN value."""
    return [LEVELS[int(np.searchsorted(BOUNDS, value))] for value in np.atleast_1d(vin)]


def tap_kicks(columns, vdd):
    """Largest magnitude of each tap's disturbance 20 ps before a settled CLKL rise.

    Returns {(level, tap): (kick, time)}, with every level present.
    """
    time = columns["_scale"]
    edges = crossings(time, columns["clkl"], vdd / 2, +1)
    instants = edges - AHEAD
    levels = level_names(np.interp(instants, time, columns["vin"]))
    worst = {}
    for index in range(SETTLING, edges.size):
        if len(set(levels[index - SETTLING:index + 1])) > 1:
            continue
        for tap in TAPS:
            kick = float(np.interp(instants[index], time, columns[f"kick{tap}"]))
            key = (levels[index], tap)
            if key not in worst or abs(kick) > abs(worst[key][0]):
                worst[key] = (kick, float(instants[index]))
    missing = [level for level in LEVELS if (level, TAPS[0]) not in worst]
    if missing:
        raise CaptureError(f"no settled CLKL edge at the {', '.join(missing)} level "
                           f"({edges.size} edges in the capture)")
    return worst


def largest(kicks):
    """Level, tap, kick and time of the largest magnitude."""
    (level, tap), (kick, at) = max(kicks.items(), key=lambda item: abs(item[1][0]))
    return level, tap, kick, at


def report(kicks):
    lines = ["tap " + "".join(f"{level:>10}" for level in LEVELS) + "   (mV)"]
    for tap in TAPS:
        lines.append(f"{tap:3d} " + "".join(f"{kicks[(level, tap)][0] * 1e3:10.4f}" for level in LEVELS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        columns, vdd = read_run(args.folder, "kick.dat",
                                ["vin"] + [f"kick{tap}" for tap in TAPS], "clkl")
        kicks = tap_kicks(columns, vdd)
    except CaptureError as error:
        sys.exit(f"kickback: {error}")
    level, tap, kick, at = largest(kicks)
    print(report(kicks))
    print(f"largest: tap {tap} at the {level} level, {kick * 1e3:.4f} mV at {at * 1e9:.3f} ns")
    print(f"tap_kick_mv = {abs(kick) * 1e3:.4f}")


if __name__ == "__main__":
    main()
