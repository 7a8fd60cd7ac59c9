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

    model_dc.sp       DC transfer, gain and common level of every slice
    model_sources.sp  source resistance of every latch input pair at its
                      transition
    model_static.sp   the array with its latch input loads, held levels and
                      droops: thresholds and gains at the latch clock edge,
                      and every slice's transition under a 50 mV/ns droop
    latch_offsets.sp  31 latches behind their sources, bisected to their
                      balance: offsets, decision delays and the latest
                      decision that the SR latch still takes
    model_noise.sp    .noise of each output and of the latch input stage
    model_slice.sp    the slice fixture: T(16), T(17) and T(29) under the
                      droop, by their own decisions
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from keaflash import decks, model, model_blocks, spectrum
from keaflash.decks import DeckError, Setting
from keaflash.linearity import CaptureError

# one slice of each kind
# One fixture run for each node kind. The top slices take the correction of
# their node: with a correction of its own kind, the direct T(30) lay 46 ps
# from its fixture run (design notes 8.7).
KIND_SLICES = {"direct": 16, "interpolated": 17}
KINDS = ("direct", "interpolated", "top")


# ------------------------------------------------------------------------------
# Static part
# ------------------------------------------------------------------------------

@dataclass
class StaticPart:
    transfer: model_blocks.Transfer
    static: model_blocks.Static
    resistances: np.ndarray
    latches: model_blocks.LatchRun
    noise: np.ndarray = None

    @property
    def offsets(self):
        return self.latches.offsets


def static_part(setting, droops=False, noise=False, steps=model_blocks.OFFSET_STEPS):
    """Thresholds and gains at the latch clock edge, and the latch offsets behind their sources.

    The array run is the longest, so the DC, source, latch and noise runs go
    one after the other beside it.
    """
    decks.prepare(setting)
    levels, hold = model_blocks.LEVELS, model_blocks.HOLD
    cases = model_blocks.DROOPS if droops else ()
    array_run = decks.start(setting, "model_static", model_blocks.static_lines(levels, cases, hold))
    try:
        decks.simulate(setting, "model_dc", model_blocks.dc_lines())
        transfer = model_blocks.read_dc(setting.folder / "model_dc.dat")
        text = decks.simulate(setting, "model_sources", model_blocks.sources_lines(transfer.thresholds))
        resistances = model_blocks.read_sources(text)
        text = decks.simulate(setting, "latch_offsets",
                              model_blocks.offsets_lines(transfer.common_levels, resistances, steps))
        latches = model_blocks.read_offsets(text, setting.folder / "latch_offsets.dat", steps)
        estimate = None
        if noise:
            text = decks.simulate(setting, "model_noise", model_blocks.noise_lines(transfer.thresholds))
            estimate = model_blocks.read_noise(text, transfer.gains)
    except BaseException:
        decks.stop(array_run)
        raise
    decks.finish(array_run)
    static = model_blocks.read_static(setting.folder / "model_static.dat", transfer, levels, cases, hold)
    return StaticPart(transfer, static, resistances, latches, estimate)


def static_parameters(part, corner):
    """The model with its static part only; apertures, noise and regeneration at the ideal set's values."""
    ideal = model.ideal_parameters()
    return model.Parameters(
        thresholds=part.static.thresholds, gains=part.static.gains, latch_offsets=part.offsets,
        apertures=ideal.apertures, noise=ideal.noise, regeneration=ideal.regeneration,
        corner=corner)


def extract_static(setting):
    """The model's static part at this corner: thresholds, gains and latch offsets."""
    return static_parameters(static_part(setting), f"{setting.corner}, static part only")


# ------------------------------------------------------------------------------
# Apertures and regeneration
# ------------------------------------------------------------------------------

@dataclass
class Timing:
    apertures: np.ndarray
    array_apertures: np.ndarray
    corrections: dict
    slices: dict


def slice_runs(setting, static):
    """The three kinds' fixture runs, two at a time."""
    # Each fixture run has a folder of its own, since the deck writes model_slice.dat.
    def start(k):
        return decks.start(setting.below(f"slice_{k}"), f"model_slice_{k}",
                           model_blocks.slice_lines(k, static.droop_levels[k - 1]))

    def read(run, k):
        return model_blocks.read_slice(decks.finish(run), run.setting.folder / "model_slice.dat", k)

    results = {}
    waiting = list(KIND_SLICES.values())
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < 2:
                k = waiting.pop(0)
                running.append((k, start(k)))
            k, run = running.pop(0)
            results[k] = read(run, k)
    except BaseException:
        for _, run in running:
            decks.stop(run)
        raise
    return results


def timing(static, slices):
    """Each slice's aperture under the droop.

    The array run gives every slice the edge level of its transition under
    the droop from its latch input at the edge. The fixture run of one
    direct and one interpolated slice gives that level from the latch's own
    decisions, and the difference, as a time, is added to every slice on a
    node of that kind.
    """
    array_apertures = (static.droop_levels - static.thresholds) / static.slew
    corrections = {}
    for kind, k in KIND_SLICES.items():
        run = slices[k]
        measured = (run.droop_level - static.thresholds[k - 1]) / run.slew
        corrections[kind] = measured - array_apertures[k - 1]
    apertures = array_apertures + model.by_node(corrections["direct"], corrections["interpolated"])
    return Timing(apertures, array_apertures, corrections, slices)


def extract(setting):
    """The model's full parameter set at this corner, with its static part and timing runs."""
    part = static_part(setting, droops=True, noise=True, steps=model_blocks.DEADLINE_STEPS)
    slices = slice_runs(setting, part.static)
    result = timing(part.static, slices)
    parameters = model.Parameters(
        thresholds=part.static.thresholds, gains=part.static.gains, latch_offsets=part.offsets,
        apertures=result.apertures, noise=part.noise,
        regeneration=model_blocks.regeneration(part.latches), corner=setting.corner)
    return parameters, part, result


def extract_timing(setting):
    """The static part and every slice's aperture, with no noise and every decision resolved.

    A noise-free model with the ideal regeneration gives the code
    transitions under a droop, so the latch run takes the offsets' six steps
    and no deadline, and no noise run is made.
    """
    part = static_part(setting, droops=True)
    result = timing(part.static, slice_runs(setting, part.static))
    ideal = model.ideal_parameters()
    parameters = model.Parameters(
        thresholds=part.static.thresholds, gains=part.static.gains, latch_offsets=part.offsets,
        apertures=result.apertures, noise=ideal.noise, regeneration=ideal.regeneration,
        corner=f"{setting.corner}, static part and apertures")
    return parameters, part, result


def parameters_at_corner():
    """The model's parameters at the corner of the sign-off run that calls it ($SIGNOFF_*)."""
    return extract(Setting.from_environment())[0]


# ------------------------------------------------------------------------------
# SINAD
# ------------------------------------------------------------------------------

def sine_test(parameters):
    sine, instants = model.coherent_sine()
    conversion = model.convert(parameters, sine, instants)
    figures = spectrum.analyse(conversion.codes, model.CYCLES, model.SAMPLES)
    return conversion, figures


def largest_step(values):
    return float(np.abs(np.diff(values)).max())


def mismatch_linearity(setting):
    """Endpoint DNL and INL of the array alone and of the model with each latch's offset."""
    part = static_part(setting)
    converter = model.transitions(static_parameters(part, "mismatch sample"))
    array_dnl, array_inl = model.endpoint_linearity(part.transfer.thresholds)
    dnl, inl = model.endpoint_linearity(converter)
    shares = part.offsets / part.static.gains
    return {
        "dnl_lsb": np.abs(dnl).max(),
        "inl_lsb": np.abs(inl).max(),
        "array_dnl_lsb": np.abs(array_dnl).max(),
        "array_inl_lsb": np.abs(array_inl).max(),
        "latch_offset_sigma_mv": 1e3 * part.offsets.std(ddof=1),
        "latch_share_sigma_mv": 1e3 * shares.std(ddof=1),
        "block_cpu_s": setting.cpu_seconds(),
    }


def law_floor(regeneration):
    """Smallest latch input overdrive that the delay law resolves within t_available."""
    return regeneration.v_ref * np.exp(-(regeneration.t_available - regeneration.t0) / regeneration.tau)


def lost_overdrive(latches):
    """Largest latch input overdrive of a decision that came too late for its SR latch, uV; zero if none."""
    lost = latches.tests & ~latches.taken
    return 1e6 * np.abs(latches.overdrives[lost]).max() if lost.any() else 0.0


def cpu_table(setting):
    return "\n".join(f"{name:<24} {seconds:8.1f}" for name, seconds in setting.cpu.items())


def report_lines(parameters, part, result, setting, conversion, figures):
    kinds = {kind: [k - 1 for k in range(1, model.SLICES + 1) if model.slice_kind(k) == kind] for kind in KINDS}
    latches = part.latches
    lines = [
        f"sinad_db = {figures.sinad_db:.3f}",
        f"snr_db = {figures.snr_db:.3f}",
        f"sfdr_db = {figures.sfdr_db:.3f}",
        f"enob = {figures.enob:.3f}",
        f"unresolved = {conversion.unresolved}",
        f"noise_estimate_uv = {1e6 * parameters.noise.max():.1f}",
        f"aperture_step_ps = {1e12 * largest_step(parameters.apertures):.1f}",
    ]
    for kind in KINDS:
        lines.append(f"aperture_{kind}_ps = {1e12 * parameters.apertures[kinds[kind]].mean():.1f}")
    for kind in KIND_SLICES:
        lines.append(f"aperture_correction_{kind}_ps = {1e12 * result.corrections[kind]:.1f}")
    lines += [
        f"aperture_latest_ps = {1e12 * parameters.apertures.min():.1f}",
        f"droop_slew_mv_ns = {1e-6 * part.static.slew:.2f}",
        f"edge_shift_mv = {1e3 * np.abs(parameters.thresholds - part.transfer.thresholds).max():.3f}",
        f"gain_lowest = {parameters.gains.min():.3f}",
        f"t0_ns = {1e9 * parameters.regeneration.t0:.4f}",
        f"tau_ps = {1e12 * parameters.regeneration.tau:.1f}",
        f"t_available_ns = {1e9 * parameters.regeneration.t_available:.4f}",
        f"latch_deadline_ns = {1e9 * latches.latest():.4f}",
        f"capture_less_setup_ns = {1e9 * latches.capture:.4f}",
        f"deadline_tests = {np.count_nonzero(latches.tests)}",
        f"deadline_lost = {np.count_nonzero(latches.tests & ~latches.taken)}",
        f"lost_overdrive_uv = {lost_overdrive(latches):.2f}",
        f"law_resolves_uv = {1e6 * law_floor(parameters.regeneration):.4f}",
        f"block_cpu_s = {setting.cpu_seconds():.1f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--table", action="store_true", help="print the parameters and the spectrum")
    parser.add_argument("--mismatch", action="store_true",
                        help="linearity of the converter with each latch's offset, no sine")
    args = parser.parse_args(argv)
    failures = (DeckError, CaptureError, model.ParameterError, model.ModelError, spectrum.SpectrumError)
    if args.mismatch:
        try:
            setting = Setting.from_environment()
            figures = mismatch_linearity(setting)
        except failures as error:
            sys.exit(f"model bench: {error}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        (setting.folder / "block_cpu.txt").write_text(cpu_table(setting) + "\n")
        return
    try:
        setting = Setting.from_environment()
        parameters, part, result = extract(setting)
        conversion, figures = sine_test(parameters)
    except failures as error:
        sys.exit(f"model bench: {error}")

    model.write_parameters(setting.folder / "model_parameters.json", parameters)
    np.savetxt(setting.folder / "sine_codes.txt", conversion.codes, fmt="%d")
    report = model.table(parameters) + "\n\n" + spectrum.report(figures, model.CYCLES, model.SAMPLES)
    (setting.folder / "model_report.txt").write_text(report + "\n")
    (setting.folder / "block_cpu.txt").write_text(cpu_table(setting) + "\n")
    if args.table:
        print(report.replace("=", " "))
        print()
    if not np.any(part.latches.tests & ~part.latches.taken):
        print("note: no decision of the latch run came too late for its SR latch, so t_available "
              "is the longest delay taken, a lower bound of the latch deadline")
    for line in report_lines(parameters, part, result, setting, conversion, figures):
        print(line)


if __name__ == "__main__":
    main()
