# ==============================================================================
# model_bench.py  model parameters from block runs, and the SINAD
# ==============================================================================
"""The model bench of the sign-off, a command bench.

    python3 -m keaflash.model_bench            in a sign-off run (SIGNOFF_* set)
    python3 -m keaflash.model_bench --table    the same, with the spectrum's table
    python3 -m keaflash.model_bench --mismatch DNL and INL with each latch's offset, in a
                                               mismatch run

Block runs at the sign-off's corner, each through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, give the model its parameters:

    thresholds.sp     DC transitions and the gain at each
    model_edges.sp    the whole converter's latch inputs at the latch clock
                      edge, one code centre a conversion: the thresholds
                      and gains that the latches see
    model_noise.sp    .noise of each output and of the latch input stage
    latch_offsets.sp  input offset of 31 latches by bisection
    model_slice.sp    latch input, decision time and aperture of T(16),
                      T(17) and T(29), one of each slice kind
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from keaflash import decks, model, spectrum
from keaflash.capture import crossings, read_wrdata
from keaflash.corners import spiceinit
from keaflash.linearity import CaptureError, zero_crossing
from keaflash.thresholds import OUTPUTS, transitions_from_capture

ROOT = Path(__file__).resolve().parent.parent

# one slice of each kind
KIND_SLICES = {"direct": 16, "interpolated": 17, "top": 29}

# model_slice.sp stimulus
HELD       = (-10e-3, 3e-3, -3e-3, 1e-3, -1e-3, 10e-3)
RAMPS      = (7, 8)
SLOPE      = 5e6
BEFORE_EDGE = 0.1e-9
PERIOD      = decks.PERIOD

# Setup of the encoder's input flip-flop at the slow library, which the
# latch output must meet at the CLKD edge that follows the conversion.
SETUP_SLOW = 0.19e-9


class BenchError(RuntimeError):
    """A block run that failed or gave no usable result."""


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    corner: str

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not in a sign-off run: {', '.join(missing)} unset")
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
        if os.environ.get("SIGNOFF_TEMP"):
            corner += f", {float(os.environ['SIGNOFF_TEMP']):g} C"
        return cls(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), corner)


def prepare(setting):
    setting.folder.mkdir(parents=True, exist_ok=True)
    (setting.folder / ".spiceinit").write_text(
        spiceinit() + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def start(setting, name, lines):
    """Starts one deck of the given body lines after the corner's header and cells."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join([f"model bench: {name}",
                               f".include {setting.header}",
                               f".include {setting.netlist}",
                               *lines, ".end"]) + "\n")
    log = setting.folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setting.folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
    return name, log, process


def finish(started):
    """Waits for a started deck and returns its log, failing on any ngspice error."""
    name, log, process = started
    status = process.wait()
    text = log.read_text(errors="replace")
    # A d_cosim model that cannot load its image only warns, and its outputs
    # then sit at their low level.
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") or "Unable to open" in line
              or "mismatched XSPICE/co-simulator" in line]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise BenchError(f"{name}: ngspice failed, {detail} (see {log})")
    return text


def stop(started):
    """Ends a started deck that is still running, after a failure elsewhere."""
    process = started[2]
    if process.poll() is None:
        process.kill()
        process.wait()


def simulate(setting, name, lines):
    return finish(start(setting, name, lines))


# ------------------------------------------------------------------------------
# Thresholds and gains
# ------------------------------------------------------------------------------

def thresholds_and_gains(setting):
    simulate(setting, "thresholds", [f".include {ROOT / 'bench/thresholds.sp'}"])
    path = setting.folder / "thresholds.dat"
    levels = transitions_from_capture(path)
    columns = read_wrdata(path)
    sweep = columns["_scale"]
    gains = []
    for index, level in enumerate(levels):
        slope = np.gradient(columns[f"d{index}"], sweep)
        gains.append(float(np.interp(level, sweep, slope)))
    gains = np.array(gains)
    if np.any(gains <= 0):
        raise BenchError(f"thresholds: gain at T({np.argmin(gains) + 1}) is {gains.min():.3g}")
    return levels, gains


# ------------------------------------------------------------------------------
# Thresholds at the sampling edge
# ------------------------------------------------------------------------------
# The latch inputs are emptied by the equalizer once a period and have not
# settled to their DC values when the latch samples, which moves the end
# thresholds by up to 2 mV from the DC sweep. The whole converter holds VIN
# at each of the 32 code centres for one conversion, and each slice's
# threshold is where its latch input, read at the latch clock edge, crosses
# zero between the two centres about it.

EDGE_LEAD_IN = 3


CENTRES = model.IDEAL[0] - model.LSB / 2 + model.LSB * np.arange(OUTPUTS + 1)


def start_edges(setting):
    points, end = decks.staircase(CENTRES, EDGE_LEAD_IN)
    deck = decks.with_encoder(decks.expand(ROOT / "bench" / "model_edges.sp"), setting.folder)
    return start(setting, "model_edges", decks.source_lines(points, end, "one code centre a conversion") + deck)


def finish_edges(setting, started):
    """Thresholds and gains of the 31 slices at the latch clock edge."""
    finish(started)
    names = ["clkl", "vin", "vdda", "vssa"] + [f"d{index}" for index in range(OUTPUTS)]
    columns = read_wrdata(setting.folder / "model_edges.dat", names)
    return read_edge_thresholds(columns, CENTRES)


def read_edge_thresholds(columns, centres=CENTRES):
    time = columns["_scale"]
    half = (columns["vdda"] + columns["vssa"]) / 2
    edges = crossings(time, columns["clkl"] - half, 0, +1)
    vin = np.interp(edges - BEFORE_EDGE, time, columns["vin"])
    held = []
    for centre in centres:
        near = np.flatnonzero(np.abs(vin - centre) < model.LSB / 8)
        if near.size == 0:
            raise BenchError(f"model_edges: no conversion at {1e3 * centre:.3f} mV")
        held.append(near[-1])
    levels, gains = [], []
    for index in range(OUTPUTS):
        below, above = held[index], held[index + 1]
        inputs = np.interp(edges[[below, above]], time, columns[f"d{index}"])
        if not inputs[0] < 0 < inputs[1]:
            raise BenchError(f"model_edges: the latch input of T({index + 1}) does not cross zero "
                             f"between {1e3 * vin[below]:.2f} and {1e3 * vin[above]:.2f} mV "
                             f"({1e3 * inputs[0]:.2f}, {1e3 * inputs[1]:.2f} mV)")
        slope = (inputs[1] - inputs[0]) / (vin[above] - vin[below])
        levels.append(vin[below] - inputs[0] / slope)
        gains.append(slope)
    return np.array(levels), np.array(gains)


# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

NOISE_LINE = re.compile(r"^noise (\d+) (\S+) (\S+) (\S+) (\S+)\s*$")


def noise_estimate(setting, levels, gains):
    """Input-referred noise of each slice, V rms, from .noise.

    The array output's noise and the latch input stage's noise, each
    integrated from 100 kHz to 100 GHz, are referred to VIN through the
    slice's DC gain and added in power.
    """
    lines = [f".csparam th{k} = {level:.7f}" for k, level in enumerate(levels, start=1)]
    text = simulate(setting, "model_noise", lines + [f".include {ROOT / 'bench/model_noise.sp'}"])
    found = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line.strip())
        if match:
            k = int(match.group(1))
            try:
                found[k] = [float(match.group(index)) for index in range(2, 6)]
            except ValueError:
                raise BenchError(f"model_noise: unreadable line {line.strip()!r}") from None
    missing = sorted(set(range(1, OUTPUTS + 1)) - found.keys())
    if missing:
        raise BenchError(f"model_noise: no result for T({missing[0]}) ({len(missing)} missing)")
    array_noise = np.array([found[k][1] for k in range(1, OUTPUTS + 1)])
    stage_noise = np.array([found[k][2] / found[k][3] for k in range(1, OUTPUTS + 1)])
    return np.sqrt(array_noise ** 2 + stage_noise ** 2) / gains


# ------------------------------------------------------------------------------
# Latch offsets
# ------------------------------------------------------------------------------

OFFSET_LINE = re.compile(r"^offset (\d+) (\S+)\s*$")
OFFSET_WINDOW = 16e-3


def latch_offsets(setting):
    """Input offset of each latch, V at its input, index k - 1 for T(k)."""
    text = simulate(setting, "latch_offsets", [f".include {ROOT / 'bench/latch_offsets.sp'}"])
    found = {}
    for line in text.splitlines():
        match = OFFSET_LINE.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise BenchError(f"latch_offsets: unreadable line {line.strip()!r}") from None
    missing = sorted(set(range(OUTPUTS)) - found.keys())
    if missing:
        raise BenchError(f"latch_offsets: no result for the latch of T({missing[0] + 1})")
    offsets = np.array([found[index] for index in range(OUTPUTS)])
    edge = np.flatnonzero(np.abs(offsets) > OFFSET_WINDOW - 0.5e-3)
    if edge.size:
        raise BenchError(f"latch_offsets: the latch of T({edge[0] + 1}) reached the edge of the "
                         f"{1e3 * OFFSET_WINDOW:.0f} mV window")
    return offsets


# ------------------------------------------------------------------------------
# Slice timing
# ------------------------------------------------------------------------------

@dataclass
class SliceTiming:
    slice: int
    gain: float
    zero: float
    aperture: float
    overdrives: np.ndarray
    delays: np.ndarray
    capture: float


def slice_timing(setting, k, threshold):
    """Dynamic gain, aperture and decision delays of slice k (model_slice.sp)."""
    name = f"model_slice_{k}"
    simulate(setting, name, [f".param slice = {k}", f".param threshold = {threshold:.7f}",
                             f".include {ROOT / 'bench/model_slice.sp'}"])
    data = setting.folder / f"{name}.dat"
    (setting.folder / "model_slice.dat").replace(data)
    return read_slice_timing(data, k, threshold)


def read_slice_timing(path, k, threshold):
    columns = read_wrdata(path, ["clkm", "clkd", "vin", "vdda", "vssa", "q", "qb", "latch_input"])
    time = columns["_scale"]
    half = (columns["vdda"] + columns["vssa"]) / 2
    edges = crossings(time, columns["clkm"] - half, 0, +1)
    clocks = crossings(time, columns["clkd"] - half, 0, +1)
    if edges.size < RAMPS[-1] + 1 or clocks.size < RAMPS[-1] + 1:
        raise BenchError(f"{path.name}: {edges.size} latch clock edges, {RAMPS[-1] + 1} expected")
    latch_input = np.interp(edges, time, columns["latch_input"])
    vin = np.interp(edges - BEFORE_EDGE, time, columns["vin"])

    # dynamic gain and zero from the held conversions
    held = np.arange(1, len(HELD) + 1)
    gain, intercept = np.polyfit(vin[held], latch_input[held], 1)
    zero = -intercept / gain
    if gain <= 0:
        raise BenchError(f"{path.name}: latch input falls with VIN (gain {gain:.3g})")

    # decision delay to the later SR output
    # A conversion whose SR outputs do not both switch within the period,
    # or switch the wrong way, gives no delay and is left out of the fit.
    q_edges = crossings(time, columns["q"] - half, 0)
    qb_edges = crossings(time, columns["qb"] - half, 0)
    overdrives, delays, first_changes = [], [], []
    for n in held:
        window = (edges[n], edges[n] + PERIOD)
        q = q_edges[(q_edges > window[0]) & (q_edges < window[1])]
        qb = qb_edges[(qb_edges > window[0]) & (qb_edges < window[1])]
        late = edges[n] + 0.9 * PERIOD
        above = np.interp(late, time, columns["q"]) > np.interp(late, time, half)
        if q.size == 1 and qb.size == 1 and above == (vin[n] > zero):
            overdrives.append(vin[n] - zero)
            delays.append(max(q[0], qb[0]) - edges[n])
            first_changes.append(min(q[0], qb[0]) - edges[n])
    if len(delays) < 3:
        raise BenchError(f"{path.name}: {len(delays)} of {held.size} held conversions switched "
                         f"the SR outputs the right way, 3 needed for the decision delay")

    # The encoder takes a conversion at the first CLKD edge after its
    # earliest THERM change, the edge that starts the next conversion.
    fastest = min(first_changes)
    captures = []
    for n in held:
        later = clocks[clocks > edges[n] + fastest]
        if later.size:
            captures.append(later[0] - edges[n])
    if not captures:
        raise BenchError(f"{path.name}: no CLKD edge after the first THERM change")
    capture = float(np.median(captures))

    # aperture from the rising and the falling ramp
    rise, fall = RAMPS
    crossed_up = crossings(time, columns["vin"] - threshold, 0, +1)
    crossed_down = crossings(time, columns["vin"] - threshold, 0, -1)
    up = crossed_up[np.argmin(np.abs(crossed_up - edges[rise]))]
    down = crossed_down[np.argmin(np.abs(crossed_down - edges[fall]))]
    aperture = ((latch_input[rise] - latch_input[fall]) / (2 * gain * SLOPE)
                - ((edges[rise] - up) + (edges[fall] - down)) / 2)

    return SliceTiming(slice=k, gain=float(gain), zero=float(zero), aperture=float(aperture),
                       overdrives=np.array(overdrives), delays=np.array(delays),
                       capture=capture)


def regeneration(timing):
    """t0 and tau of t_d = t0 + tau ln(v_ref / |v|), least squares."""
    v_ref = model.LSB / 2
    slope, t0 = np.polyfit(np.log(v_ref / np.abs(timing.overdrives)), timing.delays, 1)
    if slope <= 0:
        raise BenchError(f"T({timing.slice}): decision delay does not grow at smaller overdrive")
    return t0, slope, v_ref


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def extract_static(setting):
    """The model's static part at this corner: thresholds, gains and latch offsets.

    Noise, apertures and regeneration do not move a DC transition, so they
    are left at the ideal set's values and not simulated.
    """
    prepare(setting)
    edges = start_edges(setting)
    try:
        offsets = latch_offsets(setting)
    except BaseException:
        stop(edges)
        raise
    levels, gains = finish_edges(setting, edges)
    return static_parameters(levels, gains, offsets, f"{setting.corner}, static part only")


def static_parameters(levels, gains, offsets, corner):
    ideal = model.ideal_parameters()
    return model.Parameters(
        thresholds=levels, gains=gains, latch_offsets=offsets,
        apertures=ideal.apertures, noise=ideal.noise, regeneration=ideal.regeneration,
        corner=corner)


def extract(setting):
    """The model's parameters at this corner, from the block runs."""
    prepare(setting)

    # The whole-converter run is the longest, so the others run beside it.
    edges = start_edges(setting)
    try:
        dc_levels, dc_gains = thresholds_and_gains(setting)
        noise = noise_estimate(setting, dc_levels, dc_gains)
        offsets = latch_offsets(setting)
        timings = {kind: slice_timing(setting, k, dc_levels[k - 1]) for kind, k in KIND_SLICES.items()}
    except BaseException:
        stop(edges)
        raise
    levels, gains = finish_edges(setting, edges)

    # The slowest kind sets the regeneration of every slice.
    laws = {kind: regeneration(timing) for kind, timing in timings.items()}
    slowest = max(laws, key=lambda kind: laws[kind][0])
    t0, tau, v_ref = laws[slowest]
    available = timings[slowest].capture - SETUP_SLOW

    parameters = model.Parameters(
        thresholds=levels, gains=gains, latch_offsets=offsets,
        apertures=model.by_kind(*(timings[kind].aperture for kind in ("direct", "interpolated", "top"))),
        noise=noise,
        regeneration=model.Regeneration(t0=t0, tau=tau, v_ref=v_ref, t_available=available),
        corner=setting.corner)
    return parameters, timings


# ------------------------------------------------------------------------------
# SINAD
# ------------------------------------------------------------------------------

def sine_test(parameters):
    sine, instants = model.coherent_sine()
    conversion = model.convert(parameters, sine, instants)
    figures = spectrum.analyse(conversion.codes, model.CYCLES, model.SAMPLES)
    return conversion, figures


def mismatch_linearity(setting):
    """Endpoint DNL and INL of the array alone and with each latch's offset."""
    prepare(setting)
    levels, gains = thresholds_and_gains(setting)
    offsets = latch_offsets(setting)
    converter = model.transitions(static_parameters(levels, gains, offsets, "mismatch sample"))
    array_dnl, array_inl = model.endpoint_linearity(levels)
    dnl, inl = model.endpoint_linearity(converter)
    return {
        "dnl_lsb": np.abs(dnl).max(),
        "inl_lsb": np.abs(inl).max(),
        "array_dnl_lsb": np.abs(array_dnl).max(),
        "array_inl_lsb": np.abs(array_inl).max(),
        "latch_offset_sigma_mv": 1e3 * offsets.std(ddof=1),
        "latch_share_sigma_mv": 1e3 * (offsets / gains).std(ddof=1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--table", action="store_true", help="print the parameters and the spectrum")
    parser.add_argument("--mismatch", action="store_true",
                        help="linearity of the converter with each latch's offset, no sine")
    args = parser.parse_args(argv)
    if args.mismatch:
        try:
            figures = mismatch_linearity(Setting.from_environment())
        except (BenchError, CaptureError) as error:
            sys.exit(f"model bench: {error}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        return
    try:
        setting = Setting.from_environment()
        parameters, timings = extract(setting)
        dc_thresholds = transitions_from_capture(setting.folder / "thresholds.dat")
        conversion, figures = sine_test(parameters)
    except (BenchError, CaptureError, model.ParameterError, model.ModelError,
            spectrum.SpectrumError) as error:
        sys.exit(f"model bench: {error}")

    model.write_parameters(setting.folder / "model_parameters.json", parameters)
    np.savetxt(setting.folder / "sine_codes.txt", conversion.codes, fmt="%d")
    report = model.table(parameters) + "\n\n" + spectrum.report(figures, model.CYCLES, model.SAMPLES)
    (setting.folder / "model_report.txt").write_text(report + "\n")
    if args.table:
        print(report.replace("=", " "))
        print()

    direct, interpolated, top = (timings[kind] for kind in ("direct", "interpolated", "top"))
    print(f"sinad_db = {figures.sinad_db:.3f}")
    print(f"snr_db = {figures.snr_db:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.3f}")
    print(f"enob = {figures.enob:.3f}")
    print(f"unresolved = {conversion.unresolved}")
    print(f"noise_estimate_uv = {1e6 * parameters.noise.max():.1f}")
    print(f"aperture_direct_ps = {1e12 * direct.aperture:.1f}")
    print(f"aperture_interpolated_ps = {1e12 * interpolated.aperture:.1f}")
    print(f"aperture_top_ps = {1e12 * top.aperture:.1f}")
    print(f"dynamic_gain_top = {top.gain:.3f}")
    print(f"edge_shift_mv = {1e3 * np.abs(parameters.thresholds - dc_thresholds).max():.3f}")
    print(f"t0_ns = {1e9 * parameters.regeneration.t0:.4f}")
    print(f"tau_ps = {1e12 * parameters.regeneration.tau:.1f}")


if __name__ == "__main__":
    main()
