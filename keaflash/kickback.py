# ==============================================================================
# kickback.py  ladder tap disturbance at the sampling edges
# ==============================================================================
"""Largest tap disturbance just before a sampling edge.

    python3 -m keaflash.kickback [RUN_FOLDER]

The bench writes kick.dat with the columns clkl and kick7 to kick9, each tap
less its value at rest. The first two conversions are left out while the
taps settle from the operating point.
"""

import argparse
import sys

import numpy as np

from keaflash.capture import crossings, read_run
from keaflash.linearity import CaptureError

TAPS = ("kick7", "kick8", "kick9")
SETTLING = 2
AHEAD = 20e-12


def tap_kick(columns, vdd):
    """Largest magnitude of any tap disturbance 20 ps before a CLKL rise."""
    time = columns["_scale"]
    edges = crossings(time, columns["clkl"], vdd / 2, +1)
    if edges.size < SETTLING + 2:
        raise CaptureError(f"only {edges.size} CLKL edges in the capture")
    instants = edges[SETTLING:] - AHEAD
    return max(float(np.max(np.abs(np.interp(instants, time, columns[name]))))
               for name in TAPS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        columns, vdd = read_run(args.folder, "kick.dat", TAPS, "clkl")
        kick = tap_kick(columns, vdd)
    except CaptureError as error:
        sys.exit(f"kickback: {error}")
    print(f"tap_kick_mv = {kick * 1e3:.4f}")


if __name__ == "__main__":
    main()
