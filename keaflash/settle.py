# ==============================================================================
# settle.py  decisions after in-range input steps
# ==============================================================================
"""Decisions of the first conversion after each in-range input step.

    python3 -m keaflash.settle [RUN_FOLDER]

The bench writes settle.dat with the columns clkl, droop (the stimulus ahead
of the grid RC), vin and t0 to t30. Each step leaves the rest level and is
judged in the conversion sampled on the first CLKL rising edge after it
arrives, which is when VIN at the pin is halfway to its new level. Every
decision 1 LSB or more from the new level must be right.
"""

import argparse
import sys

import numpy as np

from keaflash.capture import SETTLED, crossings, read_run
from keaflash.linearity import CaptureError
from keaflash.thresholds import IDEAL

LINES = 31
LSB = IDEAL[1] - IDEAL[0]
CASES = 24
GRID = 0.1e-9


def judged_wrong(columns, vdd, level, instant):
    """Thresholds, as k of T(k), read wrong at an instant for a settled VIN."""
    time = columns["_scale"]
    wrong = []
    for line in range(LINES):
        if abs(level - IDEAL[line]) < LSB:
            continue
        high = np.interp(instant, time, columns[f"t{line}"]) > vdd / 2
        if high != (level > IDEAL[line]):
            wrong.append(line + 1)
    return wrong


def step_cases(columns, vdd):
    """One record for each step: level, arrival, sampling edge and wrong thresholds."""
    time, droop, vin = columns["_scale"], columns["droop"], columns["vin"]
    rises = crossings(time, columns["clkl"], vdd / 2, +1)
    falls = crossings(time, columns["clkl"], vdd / 2, -1)
    if rises.size < 3 or falls.size < 2:
        raise CaptureError(f"{rises.size} rising and {falls.size} falling CLKL edges, too few")
    period = float(np.median(np.diff(rises)))
    rest = droop[0]
    cases = []
    for departure in crossings(time, droop, rest - LSB / 2, -1):
        level = float(np.interp(departure + 0.2e-9, time, droop))
        passing = crossings(time, vin, (rest + level) / 2, -1)
        passing = passing[passing > departure]
        if passing.size == 0:
            raise CaptureError(f"VIN never reaches the step that leaves at {departure * 1e9:.3f} ns")
        arrival = passing[0]
        later = rises[rises > arrival]
        if later.size < 2:
            raise CaptureError(f"the step arriving at {arrival * 1e9:.3f} ns has no whole conversion after it")
        sampling, following = later[0], later[1]
        fall = falls[falls < sampling][-1]
        before = judged_wrong(columns, vdd, rest, sampling - SETTLED * period)
        if before:
            raise CaptureError(f"the conversion before the step at {arrival * 1e9:.3f} ns reads "
                               f"T({before[0]}) wrong at rest, so the case did not start from rest")
        cases.append({"level": level, "arrival": arrival, "sampling": sampling,
                      "after_fall": arrival - fall, "lead": sampling - arrival,
                      "wrong": judged_wrong(columns, vdd, level, following - SETTLED * period)})
    if len(cases) != CASES:
        raise CaptureError(f"{len(cases)} steps in the capture, the bench makes {CASES}")
    return cases, period


def arrival_groups(cases):
    """Cases grouped by their arrival after the CLKL falling edge, earliest first."""
    groups = {}
    for case in cases:
        groups.setdefault(round(case["after_fall"] / GRID), []).append(case)
    return [groups[key] for key in sorted(groups)]


def settle_time(cases):
    """Lead before the sampling edge of the latest arrival converted right.

    Every arrival up to it must be right too. Returns the lead and whether
    any arrival passed; with none, the lead is that of the earliest arrival.
    """
    groups = arrival_groups(cases)
    passed = None
    for group in groups:
        if any(case["wrong"] for case in group):
            break
        passed = group
    if passed is None:
        return max(case["lead"] for case in groups[0]), False
    return max(case["lead"] for case in passed), True


def wrong_bits(cases, period):
    """Wrong decisions over the steps arriving half a period or more before sampling."""
    early = [case for case in cases if case["lead"] >= period / 2]
    if not early:
        raise CaptureError("no step arrives half a period or more before its sampling edge")
    return sum(len(case["wrong"]) for case in early)


def report(cases):
    lines = ["   level  after fall  before sampling  wrong"]
    for group in arrival_groups(cases):
        for case in group:
            wrong = " ".join(f"T({k})" for k in case["wrong"]) or "none"
            lines.append(f"{case['level']:8.4f} V {case['after_fall'] * 1e9:7.3f} ns "
                         f"{case['lead'] * 1e9:10.3f} ns    {wrong}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        columns, vdd = read_run(args.folder, "settle.dat",
                                ["droop", "vin"] + [f"t{line}" for line in range(LINES)], "clkl")
        cases, period = step_cases(columns, vdd)
        lead, settled = settle_time(cases)
        wrong = wrong_bits(cases, period)
    except CaptureError as error:
        sys.exit(f"settle: {error}")
    print(report(cases))
    if not settled:
        print(f"settle: no arrival is converted right, the earliest lies {lead * 1e9:.3f} ns "
              "before its sampling edge")
        if lead <= period / 2:
            sys.exit("settle: not settled at the earliest arrival, so no settling time can be given")
    print(f"settle_ns = {lead * 1e9:.4f}")
    print(f"wrong_bits = {wrong}")


if __name__ == "__main__":
    main()
