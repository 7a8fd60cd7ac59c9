# ==============================================================================
# therm_delay.py  THERM timing against the encoder clock
# ==============================================================================
"""Earliest and latest THERM change after the CLKD edge of its conversion.

    python3 -m keaflash.therm_delay [RUN_FOLDER]

The bench writes therm.dat with the columns clkl, clkd and t0 to t30. A
conversion starts at a CLKL rising edge, and every THERM change up to the
next one belongs to it. Its delay is taken from the CLKD edge nearest that
CLKL edge, which is the edge that captures the previous conversion, so a
negative figure means THERM moves before the register has taken its data.
"""

import argparse
import os
import sys

import numpy as np

from keaflash.capture import crossings, read_wrdata, run_folder
from keaflash.linearity import CaptureError

LINES = 31


def therm_delays(columns, vdd):
    """Delay of every THERM change from the CLKD edge of its conversion."""
    time = columns["_scale"]
    starts = crossings(time, columns["clkl"], vdd / 2, +1)
    captures = crossings(time, columns["clkd"], vdd / 2, +1)
    if starts.size < 3 or captures.size < 3:
        raise CaptureError(f"{starts.size} CLKL and {captures.size} CLKD edges, too few")
    nearest = captures[np.abs(captures[None, :] - starts[:, None]).argmin(axis=1)]
    delays = []
    for line in range(LINES):
        for change in crossings(time, columns[f"t{line}"], vdd / 2):
            conversion = np.searchsorted(starts, change) - 1
            if conversion >= 0:
                delays.append(change - nearest[conversion])
    if not delays:
        raise CaptureError("no THERM line changes after the first CLKL edge")
    return np.array(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        columns = read_wrdata(folder / "therm.dat",
                              ["clkl", "clkd"] + [f"t{line}" for line in range(LINES)])
        vdd = float(os.environ.get("SIGNOFF_VDD") or np.max(columns["clkl"]))
        delays = therm_delays(columns, vdd)
    except CaptureError as error:
        sys.exit(f"therm_delay: {error}")
    print(f"earliest_ns = {delays.min() * 1e9:.4f}")
    print(f"latest_ns = {delays.max() * 1e9:.4f}")
    print(f"changes = {delays.size}")


if __name__ == "__main__":
    main()
