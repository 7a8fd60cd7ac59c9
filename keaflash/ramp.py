# ==============================================================================
# ramp.py  code checks of the converter's ramp
# ==============================================================================
"""Figures of the ramp bench.

    python3 -m keaflash.ramp [RUN_FOLDER]          figures, as the sign-off reads them
    python3 -m keaflash.ramp --table RUN_FOLDER    code of every conversion

The bench writes ramp.dat with the columns clkd, rstn, d4 to d0 and vin.
"""

import argparse
import sys

import numpy as np

from keaflash.capture import SETTLED, crossings, read_run
from keaflash.linearity import CaptureError

BITS = 5
LATENCY = 2
UNKNOWN = -1


def logic_level(value, vdd):
    if value > 0.75 * vdd:
        return 1
    if value < 0.25 * vdd:
        return 0
    return None


def sample_codes(columns, vdd):
    """Output code after each CLKD edge once the pipeline has filled.

    Returns the sampling edge of each conversion, VIN there, and the code.
    """
    time = columns["_scale"]
    edges = crossings(time, columns["clkd"], vdd / 2, +1)
    release = crossings(time, columns["rstn"], vdd / 2, +1)
    if edges.size < LATENCY + 4:
        raise CaptureError(f"only {edges.size} CLKD edges in the capture")
    if release.size != 1:
        raise CaptureError(f"reset is released {release.size} times, expected once")
    period = float(np.median(np.diff(edges)))
    first = int(np.searchsorted(edges, release[0])) + LATENCY
    results = []
    for index in range(first, edges.size):
        sample = edges[index] + period / 2
        if sample > time[-1]:
            break
        bits = [logic_level(np.interp(sample, time, columns[f"d{bit}"]), vdd)
                for bit in range(BITS - 1, -1, -1)]
        code = UNKNOWN if None in bits else int("".join(map(str, bits)), 2)
        sampled = edges[index - LATENCY]
        settled = sampled - SETTLED * period
        results.append((sampled, float(np.interp(settled, time, columns["vin"])), code))
    if len(results) < 2:
        raise CaptureError("fewer than two conversions after the pipeline filled")
    return results


def code_checks(codes):
    """Distinct known codes, and steps that are neither 0 nor +1.

    An unknown code is a bad step of its own, and the next known code is
    compared with the last known one.
    """
    bad = 0
    previous = None
    for code in codes:
        if code == UNKNOWN:
            bad += 1
            continue
        if previous is not None and code - previous not in (0, 1):
            bad += 1
        previous = code
    known = {code for code in codes if code != UNKNOWN}
    return len(known), bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args(argv)
    try:
        columns, vdd = read_run(args.folder, "ramp.dat",
                                ["rstn", "vin"] + [f"d{bit}" for bit in range(BITS)], "clkd")
        conversions = sample_codes(columns, vdd)
    except CaptureError as error:
        sys.exit(f"ramp: {error}")
    codes = [code for _, _, code in conversions]
    distinct, bad = code_checks(codes)
    if args.table:
        print(f"{'n':>4} {'edge ns':>9} {'VIN mV':>8} {'code':>5}")
        for number, (edge, vin, code) in enumerate(conversions):
            shown = "X" if code == UNKNOWN else str(code)
            print(f"{number:>4} {edge * 1e9:>9.3f} {vin * 1e3:>8.2f} {shown:>5}")
        print()
    print(f"codes = {distinct}")
    print(f"bad_steps = {bad}")
    print(f"conversions = {len(codes)}")


if __name__ == "__main__":
    main()
