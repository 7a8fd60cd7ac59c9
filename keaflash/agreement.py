# ==============================================================================
# agreement.py  model transitions against the transistor converter
# ==============================================================================
"""The agreement bench of the sign-off, a command bench.

    python3 -m keaflash.agreement              in a sign-off run (SIGNOFF_* set)
    python3 -m keaflash.agreement --table      the same, with every transition

The model's static part is built from its block runs at the sign-off's
corner, as in the model bench: the thresholds and gains at the latch clock
edge from the array with its latch input loads on held levels, and the
latch offsets behind their sources. No run of the whole converter goes into
it. Noise, apertures and regeneration do not move a DC transition and are
not simulated here. The whole converter (kf_adc with the encoder in
d_cosim) then converts four DC levels about each of the model's 31
transitions, at -3/16, -1/16, +1/16 and +3/16 LSB, in two windows side by
side. The first run takes the inner pair of each bracket, and a second,
short run the outer level on the side where the inner pair did not
bracket the transition, after the level that comes before it in the whole
staircase. Each transistor transition is placed midway between the two
levels at the VIN node that bracket it, and the figure is its distance from
the model's transition plus half the bracket's step.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from keaflash import decks, model, model_bench
from keaflash.decks import DeckError, Setting
from keaflash.capture import read_wrdata
from keaflash.linearity import CaptureError
from keaflash.ramp import BITS, UNKNOWN, sample_codes

ROOT = decks.ROOT

OFFSETS  = np.array([-3, -1, 1, 3]) / 16
INNER    = OFFSETS[1:3]
STEP     = 1 / 8
LEAD_IN  = 5
# The staircase runs as two windows side by side, T(1) to T(16) and T(17) to
# T(31), so that the longest run of the sign-off takes half the wall time.
WINDOWS  = 2


@dataclass
class Transition:
    k: int
    model: float
    transistor: float
    distance: float
    beyond: bool


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def bracket_levels(transitions, offsets=OFFSETS):
    """VIN levels about each model transition, ascending, and their transition."""
    levels = transitions[:, None] + np.asarray(offsets)[None, :] * model.LSB
    owners = np.repeat(np.arange(1, transitions.size + 1), len(offsets))
    return levels.ravel(), owners


def outer_levels(model_transitions, conversions):
    """Outer levels of the brackets that the inner pairs leave open, each after its staircase predecessor.

    An inner pair brackets T(k) where the lower level gives a code below k
    and the upper one k or more. Otherwise the outer level on each open side
    is converted, preceded by the level that comes before it in the whole
    four-level staircase, so that it follows the same step as there.
    """
    model_transitions = np.asarray(model_transitions)
    whole, _ = bracket_levels(model_transitions)
    vin = np.array([level for _, level, _ in conversions])
    codes = np.array([code for _, _, code in conversions])
    wanted = []
    for k, expected in enumerate(model_transitions, start=1):
        pair = [int(np.argmin(np.abs(vin - (expected + offset * model.LSB)))) for offset in INNER]
        low, high = (codes[index] >= k for index in pair)
        sides = ([OFFSETS[0]] if low else []) + ([OFFSETS[-1]] if not high else [])
        for offset in sides:
            place = int(np.argmin(np.abs(whole - (expected + offset * model.LSB))))
            wanted += ([whole[place - 1]] if place > 0 else []) + [whole[place]]
    return np.array(sorted(set(wanted)))


# ------------------------------------------------------------------------------
# Transitions
# ------------------------------------------------------------------------------

def transistor_transitions(model_transitions, conversions):
    """Each transition of the transistor converter, placed in its bracket."""
    model_transitions = np.asarray(model_transitions)
    vin = np.array([level for _, level, _ in conversions])
    codes = np.array([code for _, _, code in conversions])
    if np.any(codes == UNKNOWN):
        first = int(np.flatnonzero(codes == UNKNOWN)[0])
        raise CaptureError(f"conversion {first} gave an unknown code at VIN {1e3 * vin[first]:.2f} mV")
    step = STEP * model.LSB
    results = []
    for k, expected in enumerate(model_transitions, start=1):
        near = np.abs(vin - expected) <= (OFFSETS.max() + STEP / 2) * model.LSB
        # The latches' kick moves VIN at the top by up to 0.43 mV off its
        # level at slow_cold, a third of the step.
        inner = [np.any(np.abs(vin - expected - offset * model.LSB) < STEP / 2 * model.LSB) for offset in INNER]
        if not all(inner):
            raise CaptureError(f"T({k}): {np.count_nonzero(near)} conversions in its bracket, "
                               f"and its inner pair is not among them")
        order = np.argsort(vin[near])
        levels, reached = vin[near][order], codes[near][order] >= k

        # A side with no conversion lies beyond the bracket, at least one
        # step out. Codes that cross back and forth give several crossings,
        # and the farthest counts.
        beyond = bool(reached.all() or not reached.any())
        if reached.all():
            levels, reached = np.insert(levels, 0, levels[0] - step), np.insert(reached, 0, False)
        elif not reached.any():
            levels, reached = np.append(levels, levels[-1] + step), np.append(reached, True)
        changes = np.flatnonzero(reached[:-1] != reached[1:])
        placed = (levels[changes] + levels[changes + 1]) / 2
        errors = np.abs(placed - expected) + (levels[changes + 1] - levels[changes]) / 2
        farthest = int(np.argmax(errors))
        placed, distance = placed[farthest], errors[farthest]
        results.append(Transition(k, float(expected), float(placed),
                                  float(distance / model.LSB), beyond))
    return results


def table(results):
    lines = [f"{'k':>3} {'model mV':>9} {'transistor mV':>14} {'error LSB':>10}"]
    for item in results:
        note = "  beyond the bracket, a lower bound" if item.beyond else ""
        lines.append(f"{item.k:>3} {1e3 * item.model:>9.3f} {1e3 * item.transistor:>14.3f} "
                     f"{item.distance:>10.4f}{note}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def converter_run(setting, levels, tag="window", windows=WINDOWS):
    """Codes of the whole converter at the given levels, in windows run side by side."""
    runs = []
    for number, half in enumerate(np.array_split(levels, windows), start=1):
        window = setting.below(f"{tag}{number}")
        decks.prepare(window)
        points, end = decks.staircase(half, LEAD_IN)
        deck = decks.with_encoder(decks.expand(ROOT / "bench" / "agreement.sp"), window.folder)
        stimulus = decks.source_lines(points, end, "staircase about the model's transitions")
        runs.append((window, f"agreement_{tag}{number}", stimulus + deck))

    started = []
    try:
        for window, name, lines in runs:
            started.append(decks.start(window, name, lines))
        conversions = []
        for run in started:
            decks.finish(run)
            columns = read_wrdata(run.setting.folder / "agreement.dat",
                                  ["clkd", "rstn", "vin", "valid"] + [f"d{bit}" for bit in range(BITS)])
            conversions += sample_codes(columns, float(np.max(columns["clkd"])))
        return conversions
    except BaseException:
        for run in started:
            decks.stop(run)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--table", action="store_true", help="print every transition")
    args = parser.parse_args(argv)
    try:
        setting = Setting.from_environment()
        parameters = model_bench.extract_static(setting)
        static_cpu = setting.cpu_seconds()
        expected = model.transitions(parameters)
        inner, _ = bracket_levels(expected, INNER)
        conversions = converter_run(setting, inner)
        outer = outer_levels(expected, conversions)
        if outer.size:
            conversions += converter_run(setting, outer, "outer", windows=1)
        results = transistor_transitions(expected, conversions)
    except (DeckError, CaptureError, model.ParameterError) as error:
        sys.exit(f"agreement bench: {error}")

    model.write_parameters(setting.folder / "model_parameters.json", parameters)
    (setting.folder / "agreement_table.txt").write_text(table(results) + "\n")
    if args.table:
        print(table(results))
        print()
    worst = max(results, key=lambda item: item.distance)
    signed = np.array([item.transistor - item.model for item in results]) / model.LSB
    if any(item.beyond for item in results):
        print(f"note: {sum(item.beyond for item in results)} transitions lie beyond their bracket "
              f"and count at the next grid step, a lower bound")
    print(f"transition_error_lsb = {worst.distance:.4f}")
    print(f"worst_transition = {worst.k}")
    print(f"mean_shift_lsb = {signed.mean():.4f}")
    print(f"beyond = {sum(item.beyond for item in results)}")
    print(f"conversions = {len(conversions)}")
    print(f"model_cpu_s = {static_cpu:.1f}")
    print(f"converter_cpu_s = {setting.cpu_seconds() - static_cpu:.1f}")


if __name__ == "__main__":
    main()
