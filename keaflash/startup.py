# ==============================================================================
# startup.py  threshold settling after the supplies come up
# ==============================================================================
"""Figures of the start-up bench.

    python3 -m keaflash.startup [RUN_FOLDER]          figures, as the sign-off reads them
    python3 -m keaflash.startup --table RUN_FOLDER    the same, with each slice and edge

The bench writes startup.dat. Every time is given from the instant at which
the last of VDDA, the references and IBIAS reaches its final value.
"""

import argparse
import sys

import numpy as np

from keaflash import ramp
from keaflash.capture import SETTLED, crossings, read_run
from keaflash.linearity import CaptureError

OUTPUTS     = 31
TAPS        = 15
LSB         = 0.0125
RANGE_LOW   = 0.65
LIMIT       = 0.1 * LSB
NBIAS_LIMIT = 1e-3
# Slices whose nominal threshold lies within this distance of VIN count, and
# their gains for a quarter LSB up and down must agree to this share.
REACH       = 1.5 * LSB
LINEARITY   = 0.2
# The last edges of the hold give the final values, and must agree with the
# last one to a tenth of the limit.
FINAL_EDGES = 10
# A source is up once it is this share of its final value away from it.
ARRIVED     = 1e-4

SOURCES = ("supply", "top", "bottom", "ibias")


# ------------------------------------------------------------------------------
# Capture
# ------------------------------------------------------------------------------

def names():
    columns = list(SOURCES) + ["nbias", "vdda", "vssa", "idda", "clkl", "clkd", "rstn",
                               "vin", "valid"]
    columns += [f"c{bit}" for bit in range(ramp.BITS)]
    columns += [f"tap{index}" for index in range(1, TAPS + 1)]
    columns += [f"d{index}" for index in range(OUTPUTS)]
    columns += [f"q{index}" for index in range(OUTPUTS)]
    columns += [f"qb{index}" for index in range(OUTPUTS)]
    return columns


def arrival(time, signal, name):
    """First instant at which a ramped source holds its final value."""
    final = signal[-1]
    if not final > 0:
        raise CaptureError(f"{name} ends at {final:.4g}, it never rises")
    there = np.flatnonzero(np.abs(signal - final) <= ARRIVED * abs(final))
    if there.size == 0 or not np.all(np.diff(there) == 1):
        raise CaptureError(f"{name} does not stay at its final value once it gets there")
    return float(time[there[0]])


def sampling_edges(time, clock, vdda, vssa, period):
    """Rising latch clock edges at half the supply, once VDDA is half up.

    An edge closer than half a period to the one before is a glitch of the
    clock buffer while VDDA is low, and is dropped.
    """
    half = (vdda + vssa) / 2
    found = crossings(time, clock - half, 0, +1)
    found = found[np.interp(found, time, vdda) > 0.5 * vdda[-1]]
    edges = []
    for edge in found:
        if not edges or edge - edges[-1] > period / 2:
            edges.append(edge)
    return np.array(edges)


def vin_steps(vin_at_edges):
    """Last held edge, and the last edges of the steps up and down."""
    level = np.median(vin_at_edges)
    up = np.flatnonzero(vin_at_edges > level + LSB / 8)
    down = np.flatnonzero(vin_at_edges < level - LSB / 8)
    if up.size < 2 or down.size < 2:
        raise CaptureError(f"VIN steps up at {up.size} and down at {down.size} edges, "
                           "two or more each expected")
    if (np.any(np.diff(up) != 1) or np.any(np.diff(down) != 1) or down[0] != up[-1] + 1
            or down[-1] != vin_at_edges.size - 1):
        raise CaptureError("VIN does not step up and then down at the end of the capture")
    held = up[0] - 1
    if held < FINAL_EDGES:
        raise CaptureError(f"only {held + 1} sampling edges before the VIN steps")
    return held, up[-1], down[-1]


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def slice_gains(inputs, vin, held, up, down):
    """Gain of each slice at the sampling edge, and whether it is linear there.

    inputs holds each slice's latch input at every edge (slices by rows).
    """
    gains = (inputs[:, up] - inputs[:, down]) / (vin[up] - vin[down])
    rising = (inputs[:, up] - inputs[:, held]) / (vin[up] - vin[held])
    falling = (inputs[:, held] - inputs[:, down]) / (vin[held] - vin[down])
    linear = (gains > 0) & (np.abs(rising - falling) <= LINEARITY * np.abs(gains))
    return gains, linear


def in_reach(vin, gains, linear):
    """Slices whose nominal threshold lies within REACH of the held VIN.

    Every one of them must be linear there, so that a slice that is still
    settling is never left out for it.
    """
    nominal = RANGE_LOW + (np.arange(OUTPUTS) + 0.5) * LSB
    chosen = np.abs(vin - nominal) <= REACH + LSB / 8
    bent = np.flatnonzero(chosen & ~linear)
    if bent.size:
        raise CaptureError(f"T({bent[0] + 1}) is not linear at VIN {1e3 * vin:.2f} mV: its gains "
                           f"for the steps up and down differ by more than {LINEARITY:.0%}, "
                           "or it has no gain")
    return chosen


def threshold_errors(inputs, gains, held):
    """Each slice's threshold at every edge less its final place, referred to VIN."""
    return -(inputs[:, :held + 1] - inputs[:, [held]]) / gains[:, None]


def settled_from(errors, limit, name):
    """Index of the first edge from which every row stays within limit.

    The last FINAL_EDGES edges must agree with the final one to a tenth of
    the limit, and the first edge must lie outside it, so that both the
    start and the end of the settling are in the capture.
    """
    errors = np.atleast_2d(errors)
    tail = np.abs(errors[:, -FINAL_EDGES:]).max()
    if tail > limit / 10:
        raise CaptureError(f"{name} still moves by {1e3 * tail:.3f} mV over the last "
                           f"{FINAL_EDGES} edges of the hold")
    outside = np.flatnonzero(np.any(np.abs(errors) > limit, axis=0))
    if outside.size == 0 or outside[0] != 0:
        raise CaptureError(f"{name} is within {1e3 * limit:.3f} mV at the first edge, "
                           "the start is not in the capture")
    last = int(outside[-1])
    worst = int(np.argmax(np.abs(errors[:, last])))
    return last + 1, worst


# ------------------------------------------------------------------------------
# Latches and codes
# ------------------------------------------------------------------------------

def latch_states(columns, time, edges, vdda, code):
    """At each CLKD edge, the SR latches between states or wrong for the held code.

    A latch is between states when Q or QB lies between a quarter and three
    quarters of VDDA, or when both sit on the same side of half VDDA.
    """
    supply = np.interp(edges, time, vdda)
    between = np.zeros(edges.size, dtype=int)
    wrong = np.zeros(edges.size, dtype=int)
    for index in range(OUTPUTS):
        q = np.interp(edges, time, columns[f"q{index}"]) / supply
        qb = np.interp(edges, time, columns[f"qb{index}"]) / supply
        middle = ((q > 0.25) & (q < 0.75)) | ((qb > 0.25) & (qb < 0.75))
        between += middle | ((q > 0.5) == (qb > 0.5))
        wrong += (q > 0.5) != (index < code)
    return between, wrong


def average(time, signal):
    return float(np.trapezoid(signal, time) / (time[-1] - time[0]))


def stays_zero(counts):
    """Index of the first entry from which counts stay zero (len when the last is not)."""
    nonzero = np.flatnonzero(counts)
    return 0 if nonzero.size == 0 else int(nonzero[-1]) + 1


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def analyse(columns, vdd):
    time = columns["_scale"]
    up = max(arrival(time, columns[name], name) for name in SOURCES)

    clock_edges = crossings(time, columns["clkd"], vdd / 2, +1)
    if clock_edges.size < 8:
        raise CaptureError(f"only {clock_edges.size} CLKD edges in the capture")
    period = float(np.median(np.diff(clock_edges)))
    edges = sampling_edges(time, columns["clkl"], columns["vdda"], columns["vssa"], period)
    late = edges[edges > up]
    if late.size < 2 or np.ptp(np.diff(late)) > 0.05 * period:
        raise CaptureError("the latch clock edges after the supplies come up are not regular")

    vin = np.interp(edges - SETTLED * period, time, columns["vin"])
    held, up_edge, down_edge = vin_steps(vin)
    code = int(round((vin[held] - RANGE_LOW) / LSB))
    if abs(vin[held] - RANGE_LOW - code * LSB) > LSB / 8 or not 0 <= code <= OUTPUTS:
        raise CaptureError(f"VIN {1e3 * vin[held]:.2f} mV is not held at a code centre")

    inputs = np.array([np.interp(edges, time, columns[f"d{index}"]) for index in range(OUTPUTS)])
    gains, linear = slice_gains(inputs, vin, held, up_edge, down_edge)
    chosen = in_reach(vin[held], gains, linear)
    places = vin[held] - inputs[:, held] / gains
    errors = threshold_errors(inputs[chosen], gains[chosen], held)
    settled, worst = settled_from(errors, LIMIT, "the thresholds")
    slices = np.flatnonzero(chosen)

    nbias = np.interp(edges[:held + 1], time, columns["nbias"])
    nbias_settled, _ = settled_from(nbias - nbias[-1], NBIAS_LIMIT, "NBIAS")
    taps = np.array([np.interp(edges[:held + 1], time, columns[f"tap{index}"])
                     for index in range(1, TAPS + 1)])
    taps_settled, _ = settled_from(taps - taps[:, [-1]], LIMIT, "the taps")

    captures = clock_edges[(clock_edges > edges[0]) & (clock_edges < edges[held])]
    between, wrong = latch_states(columns, time, captures, columns["vdda"], code)
    if np.any(between[stays_zero(wrong):]):
        raise CaptureError("an SR latch is between states after the decisions are right")
    decided = stays_zero(wrong)
    if decided >= captures.size:
        raise CaptureError("the decisions are still wrong at the end of the hold")

    outputs = {name: columns[name] for name in ("_scale", "clkd", "rstn", "vin", "valid")}
    outputs.update({f"d{bit}": columns[f"c{bit}"] for bit in range(ramp.BITS)})
    conversions = ramp.sample_codes(outputs, vdd)
    codes = [found for _, _, found in conversions]

    window = (time >= edges[held - FINAL_EDGES]) & (time <= edges[held])
    figures = {
        "startup_ns":          (edges[settled] - up) * 1e9,
        "startup_slice":       int(slices[worst]) + 1,
        "slices_in_reach":     int(slices.size),
        "code":                code,
        "nbias_settle_ns":     (edges[nbias_settled] - up) * 1e9,
        "nbias_v":             float(nbias[-1]),
        "tap_settle_ns":       (edges[taps_settled] - up) * 1e9,
        "decisions_right_ns":  (captures[decided] - up) * 1e9,
        "sr_between_edges":    int(np.count_nonzero(between)),
        "sr_between_last_ns":  (captures[stays_zero(between) - 1] - up) * 1e9
                               if np.any(between) else float("nan"),
        "codes_checked":       len(codes),
        "codes_wrong":         sum(1 for found in codes if found != code),
        "idle_ma":             average(time[window], columns["idda"][window]) * 1e3,
        "up_ns":               up * 1e9,
    }
    detail = {"edges": edges, "held": held, "up": up, "slices": slices, "gains": gains[chosen],
              "places": places[chosen], "errors": errors, "nbias": nbias, "taps": taps}
    return figures, detail


def table(detail):
    lines = [f"{'slice':>5} {'gain':>6} {'place mV':>9} {'error at up mV':>15}"]
    edges, up = detail["edges"], detail["up"]
    first_up = int(np.searchsorted(edges, up))
    for slice_, gain, place, errors in zip(detail["slices"], detail["gains"],
                                           detail["places"], detail["errors"]):
        shown = errors[first_up] * 1e3 if first_up < errors.size else float("nan")
        lines.append(f"{slice_ + 1:>5} {gain:>6.3f} {place * 1e3:>9.3f} {shown:>15.3f}")
    lines.append("")
    header = " ".join(f"T({slice_ + 1}) mV".rjust(10) for slice_ in detail["slices"])
    lines.append(f"{'edge ns':>9} {'NBIAS mV':>9} {'tap err mV':>10} {header}")
    taps = detail["taps"]
    tap_error = np.abs(taps - taps[:, [-1]]).max(axis=0)
    for index in range(detail["held"] + 1):
        row = " ".join(f"{detail['errors'][row, index] * 1e3:>10.3f}"
                       for row in range(detail["slices"].size))
        lines.append(f"{(edges[index] - up) * 1e9:>9.2f} {detail['nbias'][index] * 1e3:>9.2f} "
                     f"{tap_error[index] * 1e3:>10.3f} {row}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args(argv)
    try:
        columns, vdd = read_run(args.folder, "startup.dat", names()[1:], "supply")
        figures, detail = analyse(columns, vdd)
    except CaptureError as error:
        sys.exit(f"startup: {error}")
    if args.table:
        print(table(detail))
        print()
    for name, value in figures.items():
        if isinstance(value, float) and np.isnan(value):
            continue
        text = f"{value:.4g}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")


if __name__ == "__main__":
    main()
