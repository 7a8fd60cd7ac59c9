# ==============================================================================
# droop.py  converter and model under a fast falling droop
# ==============================================================================
"""The droop bench of the sign-off, a command bench.

    python3 -m keaflash.droop              in a sign-off run (SIGNOFF_* set)
    python3 -m keaflash.droop --table      the same, with every resolved slice

VIN falls at 50 mV/ns through a sampling edge, from a rest 80 mV above its
level there, as the first droop of an 80 mV, 100 MHz grid resonance does.
The model, with its static part and apertures from the block runs at this
corner and without noise, gives the code transitions under that droop, in
VIN at the sampling edge. The whole converter on transistors then converts
cases 1/16 LSB apart over 5/32 LSB about each model transition of the
resolved slices, and further cases where a transition lies outside them,
and each transition is placed midway between the two cases that bracket
it. A slice's lag is the distance of its decision's transition below its
slow transition (the model's static threshold) over the slew.
"""

import argparse
import os
import sys
from dataclasses import dataclass, replace

import numpy as np

from keaflash import decks, model, model_bench
from keaflash.decks import DeckError, Setting
from keaflash.capture import crossings, read_wrdata
from keaflash.encoder import encode
from keaflash.linearity import CaptureError

ROOT = decks.ROOT

SLEW    = 50e6
DROP    = 80e-3
# cases 1/16 LSB apart over 5/32 LSB either side of each model transition,
# windows that overlap merged
STEP    = 1 / 16
WINDOW  = 5 / 32
# a transition beyond the cases is looked for further out, SEARCH cases on
# a coarser grid, and a bracket wider than a step is filled in, with a
# bounded number of further runs
COARSE  = 1 / 4
SEARCH  = 6
PASSES  = 3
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
    side: int
    low: float
    high: float

    @property
    def beyond(self):
        return self.side != 0

    @property
    def width(self):
        return self.high - self.low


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
    """The model's code for each level at the sampling edge, without noise.

    A decision that the model leaves unresolved keeps the rest's bit.
    """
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

    A side with no case lies beyond the cases, at least one step out (side
    -1 below them, +1 above). Where the outcome changes more than once the
    farthest change counts.
    """
    order = np.argsort(levels)
    levels, reached = np.asarray(levels, dtype=float)[order], np.asarray(reached, dtype=bool)[order]
    side = -1 if reached.all() else (1 if not reached.any() else 0)
    if reached.all():
        levels, reached = np.insert(levels, 0, levels[0] - step), np.insert(reached, 0, False)
    elif not reached.any():
        levels, reached = np.append(levels, levels[-1] + step), np.append(reached, True)
    changes = np.flatnonzero(reached[:-1] != reached[1:])
    placed = (levels[changes] + levels[changes + 1]) / 2
    errors = np.abs(placed - expected) + (levels[changes + 1] - levels[changes]) / 2
    farthest = int(np.argmax(errors))
    change = changes[farthest]
    return Placed(k, float(expected), float(placed[farthest]), float(errors[farthest] / model.LSB),
                  side, float(levels[change]), float(levels[change + 1]))


def case_levels(expected, slices):
    """Levels STEP apart or closer over WINDOW about each resolved transition, overlaps merged."""
    step, reach = STEP * model.LSB, WINDOW * model.LSB
    spans = []
    for low, high in sorted((expected[k - 1] - reach, expected[k - 1] + reach) for k in slices):
        if spans and low <= spans[-1][1] + step:
            spans[-1][1] = max(spans[-1][1], high)
        else:
            spans.append([low, high])
    levels = []
    for low, high in spans:
        count = int(np.ceil((high - low) / step - 1e-9)) + 1
        levels += list(np.linspace(low, high, count))
    return np.array(levels)


def code_transition(cases, k, expected):
    if len(cases) < 2:
        raise CaptureError(f"T({k}): {len(cases)} cases, 2 needed")
    return place(k, [case.level for case in cases], [case.code >= k for case in cases],
                 expected, STEP * model.LSB)


def decision_transition(cases, k, expected):
    if len(cases) < 2:
        raise CaptureError(f"T({k}): {len(cases)} cases, 2 needed")
    return place(k, [case.level for case in cases], [case.decided(k) for case in cases],
                 expected, STEP * model.LSB)


def further_levels(found):
    """Levels that the transitions need next: out past the cases on a coarse grid, or inside a wide bracket."""
    step, coarse = STEP * model.LSB, COARSE * model.LSB
    wanted = []
    for item in found:
        if item.beyond:
            edge = item.high if item.side < 0 else item.low
            wanted += list(edge + item.side * coarse * np.arange(1, SEARCH + 1))
        elif item.width > 1.5 * coarse:
            # from the bracket end nearer the model's transition
            outward = 1 if abs(item.low - item.expected) <= abs(item.high - item.expected) else -1
            edge = item.low if outward > 0 else item.high
            search = edge + outward * coarse * np.arange(1, SEARCH + 1)
            wanted += [level for level in search if item.low < level < item.high]
        elif item.width > 1.5 * step:
            count = int(np.ceil(item.width / step - 1e-9))
            wanted += list(item.low + item.width * np.arange(1, count) / count)
    unique = []
    for level in sorted(wanted):
        if not unique or level - unique[-1] > step / 4:
            unique.append(level)
    return np.array(unique)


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
    """Cases at the given levels, in windows run side by side, each in a folder of its own."""
    started = []
    try:
        windows = min(WINDOWS, int(np.ceil(len(levels) / 8)))
        for number, part in enumerate(np.array_split(np.asarray(levels), windows), start=1):
            if part.size == 0:
                continue
            body = decks.expand(ROOT / "bench" / "droop.sp")
            control = body.index(".control") + 1
            listed = " ".join(f"{level:.7f}" for level in part)
            body[control:control] = [f"set levels = ( {listed} )"]
            lines = [f".csparam slew = {SLEW:.6g}", f".csparam drop = {DROP:.6g}"] + body
            started.append((part.size, decks.start(setting.below(f"{tag}{number}"), f"droop_{tag}{number}", lines)))
        cases = []
        for count, run in started:
            decks.finish(run)
            names = ["clkl", "stim", "vin"] + [f"t{line}" for line in range(LINES)]
            columns = read_wrdata(run.setting.folder / "droop.dat", names)
            cases += read_cases(columns, supply(), count)
        return cases
    except BaseException:
        for _, run in started:
            decks.stop(run)
        raise


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise DeckError("SIGNOFF_VDD is not set")
    return float(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(setting, parameters):
    """Transistor and model transitions of the resolved slices."""
    expected = model_transitions(parameters)
    slices = resolved_slices(parameters)
    cases = converter_run(setting, case_levels(expected, slices), "cases")

    for number in range(1, PASSES + 1):
        codes = {k: code_transition(cases, k, expected[k - 1]) for k in slices}
        decisions = {k: decision_transition(cases, k, expected[k - 1]) for k in slices}
        wanted = further_levels([*codes.values(), *decisions.values()])
        if wanted.size == 0:
            return slices, expected, codes, decisions, cases
        cases += converter_run(setting, wanted, f"further{number}")
    codes = {k: code_transition(cases, k, expected[k - 1]) for k in slices}
    decisions = {k: decision_transition(cases, k, expected[k - 1]) for k in slices}
    open_items = [item.k for item in [*codes.values(), *decisions.values()]
                  if item.beyond or item.width > 1.5 * STEP * model.LSB]
    if open_items:
        raise CaptureError(f"T({open_items[0]}) is not bracketed within {STEP:.4f} LSB after "
                           f"{PASSES} further runs")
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
        setting = Setting.from_environment()
        parameters, _, _ = model_bench.extract_timing(setting)
        slices, expected, codes, decisions, cases = measure(setting, parameters)
        lags, dnl, by_kind, lag_step = figures(parameters, slices, codes, decisions)
    except (DeckError, CaptureError, model.ParameterError, model.ModelError) as error:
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
    print(f"block_cpu_s = {setting.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
