# ==============================================================================
# thresholds.py  DNL and INL from the array's zero crossings
# ==============================================================================
"""Figures of the thresholds bench.

    python3 -m keaflash.thresholds [RUN_FOLDER]          figures, as the sign-off reads them
    python3 -m keaflash.thresholds --table RUN_FOLDER    table of every transition
"""

import argparse
import sys

import numpy as np

from keaflash import linearity
from keaflash.capture import read_wrdata, run_folder

BITS = 5
RANGE_LOW = 0.65
RANGE_HIGH = 1.05
OUTPUTS = 2 ** BITS - 1
IDEAL = linearity.ideal_transitions(BITS, RANGE_LOW, RANGE_HIGH)


def transitions_from_capture(path):
    """T(1) to T(31) from the swept outputs d0 to d30."""
    names = [f"d{index}" for index in range(OUTPUTS)]
    columns = read_wrdata(path, names)
    sweep = columns["_scale"]
    return np.array([linearity.zero_crossing(sweep, columns[name], name) for name in names])


def figures(transitions):
    transitions = linearity.check_transitions(transitions, OUTPUTS)
    dnl_lsb, _ = linearity.worst(linearity.dnl(transitions))
    inl_lsb, _ = linearity.worst(linearity.inl(transitions))
    return {
        "dnl_lsb": dnl_lsb,
        "inl_lsb": inl_lsb,
        "offset_mv": 1e3 * linearity.offset(transitions, IDEAL),
        "gain_error_pct": 100 * linearity.gain_error(transitions, IDEAL),
        "top_error_mv": 1e3 * (transitions[-1] - IDEAL[-1]),
        "threshold_error_mv": 1e3 * linearity.worst(transitions - IDEAL)[0],
    }


def table(transitions):
    dnl = np.append(linearity.dnl(transitions), np.nan)
    inl = linearity.inl(transitions)
    lines = [f"{'k':>3} {'T(k) mV':>10} {'ideal mV':>10} {'error mV':>9} {'DNL LSB':>8} {'INL LSB':>8}"]
    for k, (value, ideal) in enumerate(zip(transitions, IDEAL), start=1):
        lines.append(f"{k:>3} {1e3 * value:>10.3f} {1e3 * ideal:>10.3f} {1e3 * (value - ideal):>9.3f} "
                     f"{dnl[k - 1]:>8.3f} {inl[k - 1]:>8.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        transitions = transitions_from_capture(folder / "thresholds.dat")
        results = figures(transitions)
    except linearity.CaptureError as error:
        sys.exit(f"thresholds: {error}")
    if args.table:
        print(table(transitions))
        print()
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
