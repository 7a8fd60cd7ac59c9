# ==============================================================================
# datasheet_plots.py  datasheet curves from one sign-off run
# ==============================================================================
"""Draw the datasheet's curves from the run folders of one sign-off run.

    python3 -m keaflash.datasheet_plots build/signoff/keaflash doc

The folder is the one that `signoff run signoff/keaflash.toml` leaves,
holding spec/BENCH/RUN for every bench run.
"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from keaflash import linearity, model, model_blocks, spectrum  # noqa: E402
from keaflash.decks import DeckError  # noqa: E402
from keaflash.capture import read_wrdata  # noqa: E402
from keaflash.linearity import CaptureError  # noqa: E402
from keaflash.ramp import BITS, UNKNOWN, sample_codes  # noqa: E402
from keaflash.slices import figure_of  # noqa: E402
from keaflash.thresholds import transitions_from_capture  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 110

# each process corner at its own supply and temperature
CORNER_RUNS = {
    "typical":   ("typical", 1.2, 27.0),
    "slow_cold": ("slow_cold", 1.08, -40.0),
    "fast_hot":  ("fast_hot", 1.32, 125.0),
}


class PlotError(RuntimeError):
    """A run folder that the plots need is missing or unreadable."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def runs(root, bench):
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no runs of bench {bench}")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def corner_run(root, bench, corner, vdd=None, temp=None):
    """The run of a bench at one corner, at the given supply and temperature if swept."""
    found = []
    for path in runs(root, bench):
        name = path.name
        if not (name == corner or name.startswith(corner + "_")) or "_sample_" in name:
            continue
        padded = name + "_"
        if vdd is not None and f"_vdd_{vdd:g}_" not in padded:
            continue
        if temp is not None and f"_temp_{temp:g}_" not in padded:
            continue
        found.append(path)
    if len(found) != 1:
        raise PlotError(f"{bench} at {corner} {vdd or ''} {temp or ''}: {len(found)} runs found")
    return found[0]


def finish(figure, axis, xlabel, ylabel, path, legend=8):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=legend)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def linearity_plot(root, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    codes = np.arange(1, 31)
    for label, (corner, vdd, temp) in CORNER_RUNS.items():
        run = corner_run(root, "thresholds", corner, vdd, temp)
        levels = transitions_from_capture(run / "thresholds.dat")
        text = f"{label}, {vdd} V, {temp:g} C"
        upper.plot(codes, linearity.dnl(levels), marker=".", label=text)
        lower.plot(np.arange(1, 32), linearity.inl(levels), marker=".", label=text)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code k (transition T(k))")
    for axis in (upper, lower):
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.grid(alpha=0.3)
    upper.legend(fontsize=7)
    save(figure, out / "datasheet_dnl_inl.png")


def ramp_plot(root, out):
    run = corner_run(root, "ramp", "typical")
    columns = read_wrdata(run / "ramp.dat", ["clkd", "rstn", "vin", "valid"]
                          + [f"d{bit}" for bit in range(BITS)])
    vdd = float(np.max(columns["clkd"]))
    conversions = sample_codes(columns, vdd)
    vin = np.array([level for _, level, _ in conversions])
    codes = np.array([code for _, _, code in conversions])
    if np.any(codes == UNKNOWN):
        raise PlotError(f"{run}: the ramp holds an unknown code")
    ideal = np.clip(np.floor((vin - model.IDEAL[0]) / model.LSB) + 1, 0, 31)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.step(1e3 * vin, codes, where="post", label="converter, typical")
    axis.plot(1e3 * vin, ideal, linestyle=":", color="grey", label="ideal")
    finish(figure, axis, "VIN at the sampling edge (mV)", "code", out / "datasheet_ramp.png")


def offset_plot(root, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("typical", "slow_cold"):
        values = [figure_of(path / "run.log", "offset_mv") for path in runs(root, "offset")
                  if path.name.startswith(corner + "_sample_")]
        if len(values) < 2:
            raise PlotError(f"offset at {corner}: {len(values)} samples")
        sigma = np.std(values, ddof=1)
        axis.hist(values, bins=np.arange(-7, 7.5, 1.0), alpha=0.55,
                  label=f"{corner}, {len(values)} samples, sigma {sigma:.2f} mV")
    finish(figure, axis, "offset of T(29) (mV)", "samples", out / "datasheet_offset.png")


def decision_plot(root, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for temp in (-40.0, 125.0):
        run = corner_run(root, "model", "slow_cold", temp=temp)
        latches = model_blocks.read_offsets((run / "latch_offsets.log").read_text(errors="replace"),
                                            run / "latch_offsets.dat", model_blocks.DEADLINE_STEPS)
        law = model_blocks.regeneration(latches)
        t0, tau, v_ref = law.t0, law.tau, law.v_ref
        taken = latches.tests & latches.taken
        shown = axis.plot(1e3 * np.abs(latches.overdrives[taken]), 1e9 * latches.delays[taken], "o",
                          markersize=3, label=f"31 latches, slow_cold, {temp:g} C")
        axis.axhline(1e9 * law.t_available, color=shown[0].get_color(), linestyle=":", linewidth=0.8)
        span = np.geomspace(1e-6, 20e-3, 50)
        axis.plot(1e3 * span, 1e9 * (t0 + tau * np.log(v_ref / span)), color=shown[0].get_color(),
                  linewidth=0.8, label=f"t0 {1e9 * t0:.3f} ns, tau {1e12 * tau:.0f} ps")
    axis.set_xscale("log")
    finish(figure, axis, "overdrive at the latch input (mV)", "CLKL to later SR output (ns)",
           out / "datasheet_decision.png", legend=7)


def spectrum_plot(root, out):
    run = corner_run(root, "model", "slow_cold", temp=-40.0)
    codes = np.loadtxt(run / "sine_codes.txt")
    bins, levels = spectrum.spectrum_db(codes, full_scale=2 ** BITS / 2)
    figures = spectrum.analyse(codes, model.CYCLES, model.SAMPLES)
    figure, axis = plt.subplots(figsize=SIZE)
    frequency = bins * model.RATE / model.SAMPLES / 1e6
    axis.plot(frequency[1:], levels[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-90, 5)
    axis.set_title(f"model, slow_cold, -40 C: SINAD {figures.sinad_db:.2f} dB, "
                   f"SFDR {figures.sfdr_db:.2f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "datasheet_spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", help="folder of one signoff run of signoff/keaflash.toml")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (linearity_plot, ramp_plot, offset_plot, decision_plot, spectrum_plot):
            plot(args.run, out)
    except (PlotError, CaptureError, model.ParameterError, spectrum.SpectrumError,
            DeckError, OSError) as error:
        sys.exit(f"datasheet plots: {error}")


if __name__ == "__main__":
    main()
