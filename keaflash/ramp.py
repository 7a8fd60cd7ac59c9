# ==============================================================================
# ramp.py  code checks of the converter's ramp
# ==============================================================================
"""Figures of the ramp bench.

    python3 -m keaflash.ramp [RUN_FOLDER]          figures, as the sign-off reads them
    python3 -m keaflash.ramp --table RUN_FOLDER    code of every conversion

The bench writes ramp.dat with the columns clkd, rstn, vin, d4 to d0 and
valid. Codes are counted from the first CLKD edge at which the encoder's valid
is high, which must be the edge its pipeline latency predicts, and valid must
stay high from there to the end of the capture.
"""

import argparse
import sys

import numpy as np

from keaflash.capture import SETTLED, crossings, read_run
from keaflash.linearity import CaptureError

BITS = 5
# CLKD edges from the edge that samples a conversion to the edge that loads
# its code: the encoder registers THERM at the next edge and the code at the
# one after.
LATENCY = 2
# The encoder's valid rises at the third CLKD edge after reset is released:
# the first is dropped, because the SR latches may hold their power-up state
# there, the second loads the input register with the conversion sampled at
# the first, and the third loads its code.
VALID_EDGE = 3
UNKNOWN = -1


def logic_level(value, vdd):
    if value > 0.75 * vdd:
        return 1
    if value < 0.25 * vdd:
        return 0
    return None


def valid_edge(edges, levels, release):
    """Index of the first CLKD edge after which valid is high.

    levels holds valid's logic level half a period after each edge (None for
    unknown). Valid must be low until the pipeline latency's edge after the
    release, high from it on, and never low or unknown again.
    """
    released = int(np.searchsorted(edges, release))
    high = [index for index, level in enumerate(levels) if level == 1]
    if not high:
        raise CaptureError("valid never rises")
    first = high[0]
    if first < released:
        raise CaptureError(f"valid is high after CLKD edge {first}, before reset "
                           "is released")
    if first != released + VALID_EDGE - 1:
        raise CaptureError(f"valid rises at CLKD edge {first - released + 1} after the "
                           f"release, the pipeline latency predicts edge {VALID_EDGE}")
    for index in range(first, len(levels)):
        if levels[index] != 1:
            state = "unknown" if levels[index] is None else "low"
            raise CaptureError(f"valid is {state} again {index - first} CLKD edges "
                               "after it rose")
    return first


def sample_codes(columns, vdd):
    """Output code after each CLKD edge from the one at which valid rises.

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
    # outputs are read half a period after each edge, inside the capture
    samples = edges + period / 2
    samples = samples[samples <= time[-1]]
    levels = [logic_level(np.interp(sample, time, columns["valid"]), vdd)
              for sample in samples]
    first = valid_edge(edges, levels, release[0])
    results = []
    for index in range(first, samples.size):
        sample = samples[index]
        bits = [logic_level(np.interp(sample, time, columns[f"d{bit}"]), vdd)
                for bit in range(BITS - 1, -1, -1)]
        code = UNKNOWN if None in bits else int("".join(map(str, bits)), 2)
        sampled = edges[index - LATENCY]
        settled = sampled - SETTLED * period
        results.append((sampled, float(np.interp(settled, time, columns["vin"])), code))
    if len(results) < 2:
        raise CaptureError("fewer than two conversions after valid rose")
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
                                ["rstn", "vin", "valid"] + [f"d{bit}" for bit in range(BITS)],
                                "clkd")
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
