# ==============================================================================
# model_blocks.py  the model's block runs, each deck with its reader
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from keaflash import decks, model
from keaflash.capture import crossings, read_wrdata
from keaflash.decks import ROOT, DeckError
from keaflash.linearity import zero_crossing
from keaflash.thresholds import OUTPUTS

BENCH = ROOT / "bench"

# VIN is read a tenth of a period before a clock edge where it is held, since
# the latches kick it during the edge.
BEFORE_EDGE = 0.1e-9
PERIOD      = decks.PERIOD

CENTRES = model.IDEAL[0] - model.LSB / 2 + model.LSB * np.arange(OUTPUTS + 1)

# The static run holds every other code centre and both ends, so each
# transition has a held level within 1.5 LSB on either side, and holds each
# for two conversions, reading the second: after a step of 2 LSB the middle
# thresholds read up to 0.8 mV higher at the next edge than one conversion
# later (design notes 8.6).
LEVELS = CENTRES[list(range(0, OUTPUTS, 2)) + [OUTPUTS]]
HOLD   = 2


def include(name):
    return f".include {BENCH / name}"


def half_supply(columns):
    return (columns["vdda"] + columns["vssa"]) / 2


def rising_edges(columns, clock):
    return crossings(columns["_scale"], columns[clock] - half_supply(columns), 0, +1)


# ------------------------------------------------------------------------------
# DC transfer (model_dc.sp)
# ------------------------------------------------------------------------------

@dataclass
class Transfer:
    sweep: np.ndarray
    differences: np.ndarray
    commons: np.ndarray
    thresholds: np.ndarray
    gains: np.ndarray
    common_levels: np.ndarray

    def at(self, index, level):
        """Output pair difference of T(index + 1) at a VIN level, from the sweep."""
        return np.interp(level, self.sweep, self.differences[index])


def dc_lines():
    return [include("model_dc.sp")]


def read_dc(path):
    """Each slice's DC transition, gain and common level at it."""
    names = [f"d{index}" for index in range(OUTPUTS)] + [f"c{index}" for index in range(OUTPUTS)]
    columns = read_wrdata(path, names)
    sweep = columns["_scale"]
    differences = np.array([columns[f"d{index}"] for index in range(OUTPUTS)])
    commons = np.array([columns[f"c{index}"] for index in range(OUTPUTS)])
    levels = np.array([zero_crossing(sweep, differences[index], f"d{index}") for index in range(OUTPUTS)])
    gains = np.array([np.interp(level, sweep, np.gradient(difference, sweep))
                      for level, difference in zip(levels, differences)])
    low = np.flatnonzero(gains <= 0)
    if low.size:
        raise DeckError(f"model_dc: gain at T({low[0] + 1}) is {gains[low[0]]:.3g}")
    common_levels = np.array([np.interp(level, sweep, common) for level, common in zip(levels, commons)])
    return Transfer(sweep, differences, commons, levels, gains, common_levels)


# ------------------------------------------------------------------------------
# Source resistances (model_sources.sp)
# ------------------------------------------------------------------------------

def sources_lines(thresholds):
    return decks.parameter_lines("th", thresholds) + [include("model_sources.sp")]


def read_sources(text):
    """Differential source resistance of each latch input pair at its transition, ohm."""
    found = decks.echoed(text, "source", 1, "model_sources")
    missing = sorted(set(range(1, OUTPUTS + 1)) - found.keys())
    if missing:
        raise DeckError(f"model_sources: no result for T({missing[0]}) ({len(missing)} missing)")
    resistances = np.array([found[k][0] for k in range(1, OUTPUTS + 1)])
    bad = np.flatnonzero(~(resistances > 0))
    if bad.size:
        raise DeckError(f"model_sources: source resistance of T({bad[0] + 1}) is {resistances[bad[0]]:g}")
    return resistances


# ------------------------------------------------------------------------------
# Held and drooping VIN on the array (model_static.sp)
# ------------------------------------------------------------------------------
# One conversion a level. A held level is reached 0.65 ns after the previous
# clock source edge, while the latches would still be deciding in the
# converter; this run has no decisions, and the early move leaves the
# ladder's slowest mode time to settle. A droop holds its start level and
# falls at the droop slew from 1.6 ns before its clock edge until 0.55 ns
# after the source edge, past the latest clock edge (0.28 ns after the
# source edge at slow_cold, -40 C).

MOVE        = 0.45e-9
DROOP_END   = 0.55e-9
MOVE_EDGE   = 0.2e-9
CLOCK_DELAY = 0.25e-9
LEAD_IN     = 2

SLEW        = 50e6
DROOP_START = 80e-3
DROOP_LEAD  = DROOP_START / SLEW

# Droop cases every 2 LSB from 65 mV below T(1) to 15 mV below T(31), so
# that every slice's transition under the droop lies between two of them.
DROOP_STEP  = 2 * model.LSB
DROOPS      = np.arange(model.IDEAL[0] - 65e-3, model.IDEAL[-1] - 15e-3 + 1e-6, DROOP_STEP)


def static_stimulus(levels, droops=(), hold=1):
    """PWL points of held levels, hold conversions each, then droops, after lead-in conversions.

    Each droop follows a conversion held at its start, as a droop of the
    rail follows the rail at rest, so that the latch inputs carry a decision
    from above into it.
    """
    held = np.concatenate([np.full(LEAD_IN, levels[0]), np.repeat(levels, hold)])
    starts = [(level, False) for level in held]
    for level in droops:
        starts += [(level + DROOP_START, False), (level + DROOP_START, True)]
    count = len(starts)
    points = [(0.0, starts[0][0])]
    for n, (level, falling) in enumerate(starts):
        source = decks.FIRST + n * PERIOD
        if falling:
            start = source + CLOCK_DELAY - DROOP_LEAD
            moved = source + DROOP_END
            points += [(start, level), (moved, level - SLEW * (moved - start))]
        else:
            moved = source + MOVE
            points.append((moved, level))
        if n + 1 < count:
            points.append((moved + MOVE_EDGE, starts[n + 1][0]))
    end = decks.FIRST + (count - 1) * PERIOD + DROOP_END + MOVE_EDGE
    points.append((end, points[-1][1]))
    return points, end


def static_lines(levels, droops=(), hold=1):
    points, end = static_stimulus(levels, droops, hold)
    return (decks.source_lines(points, end, "held levels, then droops", name="vrail") +
            [include("model_static.sp")])


@dataclass
class Static:
    thresholds: np.ndarray
    gains: np.ndarray
    droop_levels: np.ndarray
    slew: float


def read_static(path, transfer, levels, droops=(), hold=1):
    """Thresholds and gains at the latch clock edge, and the edge level of each transition under the droop.

    A slice's reading at the held levels about its DC transition is taken as
    a scaled and shifted copy of its DC transfer, which gives its threshold
    and gain at the edge from two held levels.
    """
    names = ["clkl", "vin", "vdda", "vssa"] + [f"d{index}" for index in range(OUTPUTS)]
    columns = read_wrdata(path, names)
    time = columns["_scale"]
    edges = rising_edges(columns, "clkl")
    count = LEAD_IN + hold * len(levels) + 2 * len(droops)
    if edges.size < count:
        raise DeckError(f"{path.name}: {edges.size} latch clock edges, {count} expected")
    held = edges[LEAD_IN + hold - 1:LEAD_IN + hold * len(levels):hold]
    vin = np.interp(held - BEFORE_EDGE, time, columns["vin"])
    wrong = np.flatnonzero(np.abs(vin - np.asarray(levels)) > model.LSB / 8)
    if wrong.size:
        raise DeckError(f"{path.name}: VIN {1e3 * vin[wrong[0]]:.2f} mV at a held level of "
                        f"{1e3 * levels[wrong[0]]:.2f} mV")
    readings = np.array([np.interp(held, time, columns[f"d{index}"]) for index in range(OUTPUTS)])
    thresholds, gains = [], []
    for index in range(OUTPUTS):
        level, gain = edge_threshold(index, vin, readings[index], transfer)
        thresholds.append(level)
        gains.append(gain)
    thresholds, gains = np.array(thresholds), np.array(gains)

    droop_levels, slew = np.array([]), 0.0
    if len(droops):
        fallen = edges[LEAD_IN + hold * len(levels) + 1:count:2]
        at_edge, slew = ramp_at_edges(time, columns["vin"], fallen)
        if not 0.95 * SLEW < slew < 1.05 * SLEW:
            raise DeckError(f"{path.name}: VIN falls at {1e-6 * slew:.1f} mV/ns through the edges, "
                            f"{1e-6 * SLEW:.0f} mV/ns wanted")
        droop_readings = np.array([np.interp(fallen, time, columns[f"d{index}"]) for index in range(OUTPUTS)])
        droop_levels = np.array([droop_transition(index, at_edge, droop_readings[index])
                                 for index in range(OUTPUTS)])
    return Static(thresholds, gains, droop_levels, slew)


def ramp_at_edges(time, vin, edges):
    """VIN of a falling ramp at each edge, and its slew.

    The latches kick VIN at their clock edge, so the ramp is read over the
    half nanosecond before it and carried on to the edge.
    """
    early = np.interp(edges - 0.6e-9, time, vin)
    late = np.interp(edges - BEFORE_EDGE, time, vin)
    slopes = (early - late) / (0.6e-9 - BEFORE_EDGE)
    return late - slopes * BEFORE_EDGE, float(np.mean(slopes))


def edge_threshold(index, vin, readings, transfer):
    """Threshold and gain of one slice at the edge, from the two held levels nearest its DC transition."""
    dc = transfer.thresholds[index]
    below = np.flatnonzero(vin < dc)
    above = np.flatnonzero(vin >= dc)
    if not below.size or not above.size:
        raise DeckError(f"model_static: no held level on both sides of T({index + 1})")
    pair = [below[np.argmax(vin[below])], above[np.argmin(vin[above])]]
    if vin[pair[1]] - vin[pair[0]] > 2.5 * model.LSB:
        raise DeckError(f"model_static: held levels about T({index + 1}) are "
                        f"{1e3 * (vin[pair[1]] - vin[pair[0]]):.1f} mV apart")
    shape = transfer.at(index, vin[pair])
    scale = (readings[pair[1]] - readings[pair[0]]) / (shape[1] - shape[0])
    shift = readings[pair[0]] - scale * shape[0]
    if not scale > 0:
        raise DeckError(f"model_static: the latch input of T({index + 1}) falls from "
                        f"{1e3 * vin[pair[0]]:.2f} to {1e3 * vin[pair[1]]:.2f} mV")
    curve = scale * transfer.differences[index] + shift
    level = zero_crossing(transfer.sweep, curve, f"T({index + 1}) at the edge")
    if not vin[pair[0]] - model.LSB < level < vin[pair[1]] + model.LSB:
        raise DeckError(f"model_static: T({index + 1}) at the edge, {1e3 * level:.2f} mV, lies over "
                        f"1 LSB outside its held levels")
    slope = np.interp(level, transfer.sweep, np.gradient(curve, transfer.sweep))
    return float(level), float(slope)


def droop_transition(index, at_edge, readings):
    """Edge level at which the latch input of one slice is zero under the droop."""
    order = np.argsort(at_edge)
    levels, values = at_edge[order], readings[order]
    changes = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if changes.size != 1:
        raise DeckError(f"model_static: the latch input of T({index + 1}) under the droop crosses "
                        f"zero {changes.size} times over the droop levels")
    i = changes[0]
    return float(levels[i] - values[i] * (levels[i + 1] - levels[i]) / (values[i + 1] - values[i]))


# ------------------------------------------------------------------------------
# Latch offsets, decision delays and deadline (latch_offsets.sp)
# ------------------------------------------------------------------------------

OFFSET_WINDOW  = 16e-3
OFFSET_STEPS   = 6
DEADLINE_STEPS = 15
OFFSET_FIRST   = 0.5e-9
OFFSET_STOP    = 1.2e-9

# Setup of the encoder's input flip-flop at the slow library, which the
# latch output must meet at the CLKD edge that takes the conversion.
SETUP_SLOW = 0.19e-9


def offsets_lines(common_levels, resistances, steps=OFFSET_STEPS):
    """Lines of the latch run; the deadline's run holds a relative tolerance of 1e-4.

    A relative tolerance of 1e-3 gave the same offsets within 8 uV at a
    third less CPU time, but moved the latest decision that the SR latch
    took by 0.09 ns, so the deadline's run sets 1e-4 itself.
    """
    deadline = steps > OFFSET_STEPS
    tstop = OFFSET_FIRST + (steps - 1) * PERIOD + OFFSET_STOP + (1.0e-9 if deadline else 0.6e-9)
    tolerance = [f".option reltol={1e-4 if deadline else 1e-3:g}"]
    return (decks.parameter_lines("common", common_levels, netlist=True) +
            decks.parameter_lines("source", resistances, netlist=True) + tolerance +
            [f".param steps = {steps}", f".param late = {int(deadline)}", f".csparam tstop = {tstop:.4e}",
             include("latch_offsets.sp")])


@dataclass
class LatchRun:
    offsets: np.ndarray
    overdrives: np.ndarray
    decisions: np.ndarray
    delays: np.ndarray
    tests: np.ndarray
    taken: np.ndarray
    capture: float

    def latest(self):
        """Longest delay from the clock edge to the later SR output of a decision that the SR latch took."""
        return float(np.nanmax(np.where(self.tests & self.taken, self.delays, np.nan)))


def read_offsets(text, path, steps=OFFSET_STEPS):
    """Input offset of each latch at its clock edge, and each decision's overdrive, delay and fate.

    Each step's source differential and its reading at the edge follow a
    line, through which the bisection's last bracket is read at the edge.
    Arrays over decisions are indexed [latch, step]. The overdrive is the
    source's distance from the balance, read at the edge through that line:
    the inputs still move after the edge, and the line leaves out what the
    last step left in them. A decision is a test
    of the deadline where the StrongARM decided the bit that the SR latch
    did not hold, and taken where the SR latch holds that bit at the end of
    the period.
    """
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "step":
            continue
        try:
            step, index, middle, split = int(parts[1]), int(parts[2]), float(parts[3]), float(parts[4])
        except (ValueError, IndexError):
            raise DeckError(f"latch_offsets: unreadable line {line.strip()!r}") from None
        found[step, index] = (middle, split)
    missing = [(step, index) for step in range(steps) for index in range(OUTPUTS)
               if (step, index) not in found]
    if missing:
        raise DeckError(f"latch_offsets: no decision of the latch of T({missing[0][1] + 1}) "
                        f"at step {missing[0][0]} ({len(missing)} missing)")

    names = ["clkl", "clkd", "vdda", "vssa"] + [f"{kind}{index}" for index in range(OUTPUTS)
                                                 for kind in ("e", "q", "qb")]
    columns = read_wrdata(path, names)
    time = columns["_scale"]
    half = half_supply(columns)
    edges = rising_edges(columns, "clkl")
    if edges.size < steps:
        raise DeckError(f"{path.name}: {edges.size} latch clock edges, {steps} expected")
    edges = edges[:steps]

    # The deadline's run takes its first step as a lead-in.
    first = 1 if steps > OFFSET_STEPS else 0
    offsets, overdrives, decisions, delays, tests, taken, firsts = [], [], [], [], [], [], []
    for index in range(OUTPUTS):
        low, high = -OFFSET_WINDOW, OFFSET_WINDOW
        sources, splits = [], []
        for step in range(steps):
            middle, split = found[step, index]
            sources.append(middle)
            splits.append(split)
            if step < first:
                continue
            if split > 0:
                high = middle
            else:
                low = middle
        if low == -OFFSET_WINDOW or high == OFFSET_WINDOW:
            raise DeckError(f"latch_offsets: the latch of T({index + 1}) reached the edge of the "
                            f"{1e3 * OFFSET_WINDOW:.0f} mV window")
        readings = np.interp(edges, time, columns[f"e{index}"])
        ratio, shift = np.polyfit(sources, readings, 1)
        balance = (low + high) / 2
        offsets.append(ratio * balance + shift)
        overdrives.append(ratio * (np.array(sources) - balance))
        decided = np.array(splits) > 0
        decisions.append(decided)

        q = columns[f"q{index}"] - half
        q_edges = crossings(time, q, 0)
        qb_edges = crossings(time, columns[f"qb{index}"] - half, 0)
        held = np.interp(edges - 0.05e-9, time, q) > 0
        final = np.interp(np.minimum(edges + 0.95 * PERIOD, time[-1]), time, q) > 0
        latch_delays = []
        for edge in edges:
            rise = q_edges[(q_edges > edge) & (q_edges < edge + PERIOD)]
            fall = qb_edges[(qb_edges > edge) & (qb_edges < edge + PERIOD)]
            if rise.size == 1 and fall.size == 1:
                latch_delays.append(max(rise[0], fall[0]) - edge)
                firsts.append(min(rise[0], fall[0]) - edge)
            else:
                latch_delays.append(np.nan)
        delays.append(latch_delays)
        # The first conversion starts from the operating point, where the SR
        # latch may sit between states, so it is no test.
        test = decided != held
        test[0] = False
        tests.append(test)
        taken.append(final == decided)

    if not firsts:
        raise DeckError(f"{path.name}: no SR latch switched")
    clocks = rising_edges(columns, "clkd")
    captures = [clocks[clocks > edge + min(firsts)][0] - edge for edge in edges
                if np.any(clocks > edge + min(firsts))]
    if not captures:
        raise DeckError(f"{path.name}: no CLKD edge after the first THERM change")
    return LatchRun(np.array(offsets), np.array(overdrives), np.array(decisions), np.array(delays),
                    np.array(tests), np.array(taken), float(np.median(captures)) - SETUP_SLOW)


def regeneration(run):
    """t0 and tau of t_d = t0 + tau ln(v_ref / |v|) at the latch input, and the deadline.

    The decisions that the SR latches took are fitted together, since the
    31 latches are one cell. The deadline is the longest delay of a decision
    that the SR latch took, or the CLKD edge that takes the conversion less
    the setup, where that comes first. Where no decision came too late for
    its SR latch, the longest delay taken is only a lower bound of the
    latch deadline, which counts more decisions unresolved, and the bench
    says so.
    """
    v_ref = model.LSB / 2
    use = run.tests & run.taken & np.isfinite(run.delays) & (np.abs(run.overdrives) > 0)
    if np.count_nonzero(use) < 10:
        raise DeckError(f"latch_offsets: {np.count_nonzero(use)} decisions switched an SR latch, "
                        f"10 needed for the decision delay")
    tau, t0 = np.polyfit(np.log(v_ref / np.abs(run.overdrives[use])), run.delays[use], 1)
    if tau <= 0:
        raise DeckError("latch_offsets: decision delay does not grow at smaller overdrive")
    available = min(run.latest(), run.capture)
    return model.Regeneration(t0=t0, tau=tau, v_ref=v_ref, t_available=available)


# ------------------------------------------------------------------------------
# Noise estimate (model_noise.sp)
# ------------------------------------------------------------------------------

def noise_lines(thresholds):
    return decks.parameter_lines("th", thresholds) + [include("model_noise.sp")]


def read_noise(text, gains):
    """Input-referred noise of each slice, V rms, from .noise.

    The array output's noise and the latch input stage's noise, each
    integrated from 100 kHz to 100 GHz, are referred to VIN through the
    slice's DC gain and added in power.
    """
    found = decks.echoed(text, "noise", 4, "model_noise")
    missing = sorted(set(range(1, OUTPUTS + 1)) - found.keys())
    if missing:
        raise DeckError(f"model_noise: no result for T({missing[0]}) ({len(missing)} missing)")
    array_noise = np.array([found[k][1] for k in range(1, OUTPUTS + 1)])
    stage_noise = np.array([found[k][2] / found[k][3] for k in range(1, OUTPUTS + 1)])
    return np.sqrt(array_noise ** 2 + stage_noise ** 2) / gains


# ------------------------------------------------------------------------------
# Slice under the droop (model_slice.sp)
# ------------------------------------------------------------------------------
# Conversion 0 holds the first droop's start. Droop n (from 1) falls
# through conversion 2n - 1 and is bisected on its edge level, and each
# later droop follows a conversion held at its start, as in the array run.
# The fixture's clock source rises at 0.3 ns.

SLICE_FIRST       = 0.3e-9
DROOP_CASES       = 5
DROOP_WINDOW      = 12e-3
SLICE_SHAPE_EDGE  = 0.1e-9
SLICE_STOP        = 1.15e-9
SLICE_CLOCK_DELAY = 0.2e-9


def droop_conversion(n):
    """Conversion, from 0, through which droop n (from 1) falls."""
    return 2 * n - 1


def slice_shape():
    """PWL points of the droop shape, added to the held level."""
    points = [(0.0, DROOP_START)]
    for n in range(1, DROOP_CASES + 1):
        source = SLICE_FIRST + droop_conversion(n) * PERIOD
        start = source + SLICE_CLOCK_DELAY - DROOP_LEAD
        end = source + SLICE_STOP
        points += [(start, DROOP_START), (end, DROOP_START - SLEW * (end - start))]
        points.append((end + SLICE_SHAPE_EDGE, DROOP_START if n < DROOP_CASES else 0.0))
    return points


def slice_lines(k, droop_level):
    tstop = SLICE_FIRST + droop_conversion(DROOP_CASES) * PERIOD + SLICE_STOP + 0.1e-9
    shape = " ".join(f"{time * 1e9:.4f}n {value:.6f}" for time, value in slice_shape())
    return [f".param slice = {k}", f".param droop_level = {droop_level:.7f}",
            f".param window = {DROOP_WINDOW:.4g}", f".param droops = {DROOP_CASES}",
            f".param tstop = {tstop:.4e}", f"vshape VSHAPE 0 pwl({shape})", include("model_slice.sp")]


@dataclass
class SliceDroop:
    slice: int
    droop_level: float
    slew: float


def read_slice(text, path, k):
    """Edge level of the slice's transition under the droop, from its own decisions."""
    columns = read_wrdata(path, ["clkm", "vin", "vdda", "vssa", "latch_input"])
    time = columns["_scale"]
    edges = rising_edges(columns, "clkm")
    droops = decks.echoed(text, "droop", 2, path.name)
    if sorted(droops) != list(range(1, DROOP_CASES + 1)):
        raise DeckError(f"{path.name}: droop decisions {sorted(droops)}, 1 to {DROOP_CASES} expected")
    fallen = [droop_conversion(n) for n in range(1, DROOP_CASES + 1)]
    if edges.size < fallen[-1] + 1:
        raise DeckError(f"{path.name}: {edges.size} latch clock edges, {fallen[-1] + 1} expected")
    at_edge, slew = ramp_at_edges(time, columns["vin"], edges[fallen])
    above = np.array([droops[n][1] > 0 for n in range(1, DROOP_CASES + 1)])
    if above.all() or not above.any():
        raise DeckError(f"{path.name}: every droop decided {'above' if above.all() else 'below'}, "
                        f"the {1e3 * DROOP_WINDOW:.0f} mV window missed the transition")
    below_level = at_edge[~above].max()
    above_level = at_edge[above].min()
    if below_level > above_level:
        raise DeckError(f"{path.name}: droop decisions out of order "
                        f"({1e3 * below_level:.2f} mV below, {1e3 * above_level:.2f} mV above)")
    return SliceDroop(k, float((below_level + above_level) / 2), slew)
