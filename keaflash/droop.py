# ==============================================================================
# droop.py  converter and model under a fast falling droop
# ==============================================================================
"""The droop bench of the sign-off, a command bench.

    python3 -m keaflash.droop              in a sign-off run (SIGNOFF_* set)
    python3 -m keaflash.droop --table      the same, with every resolved slice

VIN falls at 50 mV/ns through a sampling edge, from a rest 80 mV above its
level there, as the first droop of an 80 mV, 100 MHz grid resonance does.
The model, with its parameters from the block runs at this corner, gives
the code transitions under that droop, in VIN at the sampling edge. The
whole converter on transistors then converts eight cases 1/16 LSB apart
about each model transition of the resolved slices, and each transition is
placed midway between the two cases that bracket it. A slice's lag is the
distance of its decision's transition below its slow transition (the
model's static threshold) over the slew.
"""

import argparse
import os
import sys
from dataclasses import dataclass, replace

import numpy as np

from keaflash import decks, model, model_bench
from keaflash.capture import crossings, read_wrdata
from keaflash.encoder import encode
from keaflash.linearity import CaptureError

ROOT = model_bench.ROOT

SLEW    = 50e6
DROP    = 80e-3
# cases about each transition, 1/16 LSB apart; the outer ones lie past the
# 0.25 LSB agreement limit less half a step, so a transition beyond them
# counts as a miss
OFFSETS = (np.arange(8) - 3.5) / 16
# a transition beyond its bracket is looked for further out on a coarser grid
COARSE  = (np.arange(1, 9)) / 4
MIDDLE  = (16, 17, 18)
# VIN is read this long before the edge, clear of the latch kick, and
# carried on along the slew
READ_BEFORE = 0.25e-9
WINDOWS = 2
PERIOD  = decks.PERIOD
LINES   = model.SLICES


@dataclass
class Case:
    level: float
    word: int

    @property
    def code(self):
        return encode(self.word)

    def decided(self, k):
        return bool((self.word >> (k - 1)) & 1)


@dataclass
class Placed:
    k: int
    expected: float
    placed: float
    distance: float
    beyond: bool


# ------------------------------------------------------------------------------
# Model under the droop
# ------------------------------------------------------------------------------

def droop_input(level, edge=0.0):
    """VIN at rest DROP above level, falling at SLEW to pass level at the edge."""
    start = edge - DROP / SLEW

    def vin(time):
        time = np.asarray(time, dtype=float)
        return np.where(time < start, level + DROP, level - SLEW * (time - edge))

    return vin


def model_codes(parameters, levels):
    """The model's code for each level at the sampling edge, without noise."""
    quiet = replace(parameters, noise=np.zeros(model.SLICES))
    codes = []
    for level in levels:
        rest_word = int((level + DROP > quiet.effective_thresholds()).astype(np.int64) @ model.WEIGHTS)
        conversion = model.convert(quiet, droop_input(level), np.array([0.0]), initial=rest_word)
        codes.append(int(conversion.codes[0]))
    return np.array(codes)


def model_transitions(parameters):
    """Lowest level at the sampling edge at which the model's code reaches k, k = 1 to 31."""
    step = model.LSB / 128
    thresholds = parameters.effective_thresholds() + SLEW * parameters.apertures
    levels = np.arange(thresholds.min() - 2 * model.LSB, thresholds.max() + 2 * model.LSB, step)
    reached = np.maximum.accumulate(model_codes(parameters, levels))
    if reached[0] != 0 or reached[-1] != model.SLICES:
        raise model.ModelError("the model's droop codes do not span 0 to 31 over the swept levels")
    first = np.array([np.argmax(reached >= k) for k in range(1, model.SLICES + 1)])
    return levels[first] - step / 2


def resolved_slices(parameters):
    """The middle slices and the pair of neighbours with the largest aperture step."""
    steps = np.abs(np.diff(parameters.apertures))
    worst = int(np.argmax(steps)) + 1
    return sorted(set(MIDDLE) | {worst, worst + 1})


# ------------------------------------------------------------------------------
# Transitions from cases
# ------------------------------------------------------------------------------

def place(k, levels, reached, expected, step):
    """A transition placed midway between the two levels that bracket it.

    A side with no case lies beyond the bracket, at least one step out. Where
    the outcome changes more than once the farthest change counts.
    """
    order = np.argsort(levels)
    levels, reached = np.asarray(levels, dtype=float)[order], np.asarray(reached, dtype=bool)[order]
    beyond = bool(reached.all() or not reached.any())
    if reached.all():
        levels, reached = np.insert(levels, 0, levels[0] - step), np.insert(reached, 0, False)
    elif not reached.any():
        levels, reached = np.append(levels, levels[-1] + step), np.append(reached, True)
    changes = np.flatnonzero(reached[:-1] != reached[1:])
    placed = (levels[changes] + levels[changes + 1]) / 2
    errors = np.abs(placed - expected) + (levels[changes + 1] - levels[changes]) / 2
    farthest = int(np.argmax(errors))
    return Placed(k, float(expected), float(placed[farthest]),
                  float(errors[farthest] / model.LSB), beyond)


def near(cases, expected, reach):
    return [case for case in cases if abs(case.level - expected) <= reach]


def code_transition(cases, k, expected, step, reach):
    chosen = near(cases, expected, reach)
    if len(chosen) < 2:
        raise CaptureError(f"T({k}): {len(chosen)} cases about its droop transition, 2 needed")
    return place(k, [case.level for case in chosen], [case.code >= k for case in chosen], expected, step)


def decision_transition(cases, k, expected, step, reach):
    chosen = near(cases, expected, reach)
    if len(chosen) < 2:
        raise CaptureError(f"T({k}): {len(chosen)} cases about its droop transition, 2 needed")
    return place(k, [case.level for case in chosen], [case.decided(k) for case in chosen], expected, step)


# ------------------------------------------------------------------------------
# Converter runs
# ------------------------------------------------------------------------------

def read_cases(columns, vdd, count):
    """Level at the sampling edge and THERM word of each case, in run order."""
    time = columns["_scale"]
    rises = crossings(time, columns["clkl"], vdd / 2, +1)
    if rises.size < 3 + 2 * count:
        raise CaptureError(f"{rises.size} CLKL rising edges, {3 + 2 * count} needed for {count} cases")
    cases = []
    for number in range(count):
        edge = rises[3 + 2 * number]
        early, late = np.interp([edge - 0.6e-9, edge - READ_BEFORE], time, columns["vin"])
        slew = (early - late) / (0.6e-9 - READ_BEFORE)
        if abs(slew / SLEW - 1) > 0.05:
            raise CaptureError(f"case {number}: VIN falls at {slew * 1e-6:.1f} mV/ns before its "
                               f"edge at {edge * 1e9:.3f} ns, not {SLEW * 1e-6:.0f}")
        level = late - SLEW * READ_BEFORE
        settled = edge + PERIOD - READ_BEFORE
        high = [np.interp(settled, time, columns[f"t{line}"]) > vdd / 2 for line in range(LINES)]
        cases.append(Case(float(level), int(sum(int(bit) << line for line, bit in enumerate(high)))))
    return cases


def converter_run(setting, levels, tag):
    """Cases at the given levels, in windows run side by side."""
    started = []
    try:
        for number, part in enumerate(np.array_split(np.asarray(levels), WINDOWS), start=1):
            if part.size == 0:
                continue
            window = model_bench.Setting(setting.folder / f"{tag}{number}", setting.header,
                                         setting.netlist, setting.corner)
            model_bench.prepare(window)
            body = decks.expand(ROOT / "bench" / "droop.sp")
            control = body.index(".control") + 1
            listed = " ".join(f"{level:.7f}" for level in part)
            body[control:control] = [f"set levels = ( {listed} )"]
            lines = [f".csparam slew = {SLEW:.6g}", f".csparam drop = {DROP:.6g}"] + body
            started.append((window, part.size, model_bench.start(window, "droop", lines)))
        cases = []
        for window, count, run in started:
            model_bench.finish(run)
            names = ["clkl", "stim", "vin"] + [f"t{line}" for line in range(LINES)]
            columns = read_wrdata(window.folder / "droop.dat", names)
            cases += read_cases(columns, setting_vdd(), count)
        return cases
    except BaseException:
        for _, _, run in started:
            model_bench.stop(run)
        raise


def setting_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise model_bench.BenchError("SIGNOFF_VDD is not set")
    return float(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(setting, parameters):
    """Transistor and model transitions of the resolved slices."""
    expected = model_transitions(parameters)
    slices = resolved_slices(parameters)
    reach = (OFFSETS.max() + 1 / 32) * model.LSB
    step = model.LSB / 16
    levels = np.concatenate([expected[k - 1] + OFFSETS * model.LSB for k in slices])
    cases = converter_run(setting, levels, "fine")

    # A transition beyond its bracket gets a coarse search outward.
    codes = {k: code_transition(cases, k, expected[k - 1], step, reach) for k in slices}
    missed = [k for k in slices if codes[k].beyond]
    if missed:
        outward = []
        for k in missed:
            side = -1 if all(case.code >= k for case in near(cases, expected[k - 1], reach)) else 1
            outward.append(expected[k - 1] + side * (OFFSETS.max() * model.LSB + COARSE * model.LSB))
        cases += converter_run(setting, np.concatenate(outward), "coarse")
        wide = reach + COARSE.max() * model.LSB
        for k in missed:
            codes[k] = code_transition(cases, k, expected[k - 1], model.LSB / 4, wide)
    reach_all = reach + (COARSE.max() * model.LSB if missed else 0)
    decisions = {k: decision_transition(cases, k, expected[k - 1], step, reach_all) for k in slices}
    return slices, expected, codes, decisions, cases


def figures(parameters, slices, codes, decisions):
    slow = parameters.effective_thresholds()
    lags = {k: (slow[k - 1] - decisions[k].placed) / SLEW for k in slices}
    dnl = {k: (codes[k + 1].placed - codes[k].placed) / model.LSB - 1
           for k in slices if k + 1 in codes}
    if not dnl:
        raise CaptureError("no two neighbouring slices resolved, so no DNL under the droop")
    by_kind = {}
    for k in slices:
        kind = model.KINDS[k - 1]
        by_kind[kind] = max(by_kind.get(kind, -np.inf), lags[k])
    steps = [abs(lags[k + 1] - lags[k]) for k in slices if k + 1 in lags]
    return lags, dnl, by_kind, max(steps)


def table(parameters, slices, codes, decisions, lags, dnl):
    slow = parameters.effective_thresholds()
    lines = [f"{'k':>3} {'kind':<13} {'slow mV':>9} {'model mV':>9} {'code mV':>9} "
             f"{'slice mV':>9} {'lag ns':>7} {'DNL LSB':>8} {'error LSB':>10}"]
    for k in slices:
        shown = f"{dnl[k]:>8.3f}" if k in dnl else f"{'':>8}"
        note = "  beyond, a lower bound" if codes[k].beyond or decisions[k].beyond else ""
        lines.append(f"{k:>3} {model.KINDS[k - 1]:<13} {1e3 * slow[k - 1]:>9.3f} "
                     f"{1e3 * codes[k].expected:>9.3f} {1e3 * codes[k].placed:>9.3f} "
                     f"{1e3 * decisions[k].placed:>9.3f} {1e9 * lags[k]:>7.3f} {shown} "
                     f"{codes[k].distance:>10.4f}{note}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--table", action="store_true", help="print every resolved slice")
    args = parser.parse_args(argv)
    try:
        setting = model_bench.Setting.from_environment()
        parameters, _ = model_bench.extract(setting)
        slices, expected, codes, decisions, cases = measure(setting, parameters)
        lags, dnl, by_kind, lag_step = figures(parameters, slices, codes, decisions)
    except (model_bench.BenchError, CaptureError, model.ParameterError, model.ModelError) as error:
        sys.exit(f"droop bench: {error}")

    text = table(parameters, slices, codes, decisions, lags, dnl)
    (setting.folder / "droop_table.txt").write_text(text + "\n")
    model.write_parameters(setting.folder / "model_parameters.json", parameters)
    if args.table:
        print(text)
        print()
    beyond = sum(codes[k].beyond or decisions[k].beyond for k in slices)
    if beyond:
        print(f"note: {beyond} transitions lie beyond their cases and count at the next step, a bound")
    print(f"dnl_droop_lsb = {max(abs(value) for value in dnl.values()):.4f}")
    print(f"droop_agreement_lsb = {max(codes[k].distance for k in slices):.4f}")
    for kind in ("direct", "interpolated", "top"):
        if kind in by_kind:
            print(f"lag_{kind}_ns = {1e9 * by_kind[kind]:.4f}")
    print(f"lag_step_ns = {1e9 * lag_step:.4f}")
    print(f"beyond = {beyond}")
    print(f"cases = {len(cases)}")


if __name__ == "__main__":
    main()
