# ==============================================================================
# therm_delay.py  THERM timing and decisions under full-scale steps
# ==============================================================================
"""THERM timing against CLKD, and wrong decisions, under full-scale steps.

    python3 -m keaflash.therm_delay [RUN_FOLDER]

The bench writes therm.dat with the columns clkl, clkd, vin and t0 to t30. A
conversion starts at a CLKL rising edge, and every THERM change up to the
next one belongs to it. Its delay is taken from the CLKD edge nearest that
CLKL edge, which is the edge that captures the previous conversion, so a
negative figure means THERM moves before the register has taken its data.
The first conversion is left out, because the SR latches leave their
power-up state in it.
"""

import argparse
import sys

import numpy as np

from keaflash.capture import SETTLED, crossings, read_run
from keaflash.linearity import CaptureError
from keaflash.thresholds import IDEAL

LINES = 31
SETTLING = 1
LSB = IDEAL[1] - IDEAL[0]


def conversion_edges(columns, vdd):
    """CLKL rising edges, and for each the CLKD edge nearest to it."""
    time = columns["_scale"]
    starts = crossings(time, columns["clkl"], vdd / 2, +1)
    captures = crossings(time, columns["clkd"], vdd / 2, +1)
    if starts.size < SETTLING + 3 or captures.size < 3:
        raise CaptureError(f"{starts.size} CLKL and {captures.size} CLKD edges, too few")
    nearest = captures[np.abs(captures[None, :] - starts[:, None]).argmin(axis=1)]
    return starts, nearest


def therm_delays(columns, vdd):
    """Delay of every THERM change from the CLKD edge of its conversion."""
    time = columns["_scale"]
    starts, nearest = conversion_edges(columns, vdd)
    delays = []
    for line in range(LINES):
        for change in crossings(time, columns[f"t{line}"], vdd / 2):
            conversion = np.searchsorted(starts, change) - 1
            if conversion >= SETTLING:
                delays.append(change - nearest[conversion])
    if not delays:
        raise CaptureError("no THERM line changes after the settling conversions")
    return np.array(delays)


def wrong_bits(columns, vdd):
    """THERM bits of whole conversions that disagree with VIN by over 1 LSB.

    Each conversion is read just before the next CLKL edge, and VIN just
    before its own sampling edge.
    """
    time = columns["_scale"]
    starts, _ = conversion_edges(columns, vdd)
    period = float(np.median(np.diff(starts)))
    wrong = 0
    for conversion in range(SETTLING, starts.size - 1):
        vin = np.interp(starts[conversion] - SETTLED * period, time, columns["vin"])
        read = starts[conversion + 1] - SETTLED * period
        for line in range(LINES):
            if abs(vin - IDEAL[line]) <= LSB:
                continue
            level = np.interp(read, time, columns[f"t{line}"])
            wrong += int((level > vdd / 2) != (vin > IDEAL[line]))
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        columns, vdd = read_run(args.folder, "therm.dat",
                                ["clkd", "vin"] + [f"t{line}" for line in range(LINES)], "clkl")
        delays = therm_delays(columns, vdd)
        wrong = wrong_bits(columns, vdd)
    except CaptureError as error:
        sys.exit(f"therm_delay: {error}")
    print(f"earliest_ns = {delays.min() * 1e9:.4f}")
    print(f"latest_ns = {delays.max() * 1e9:.4f}")
    print(f"changes = {delays.size}")
    print(f"wrong_bits = {wrong}")


if __name__ == "__main__":
    main()
