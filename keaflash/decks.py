# ==============================================================================
# decks.py  project decks inlined for runs outside the sign-off
# ==============================================================================

import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VVP  = ROOT / "build" / "encoder" / "kf_encoder.vvp"
LINK = "encoder.vvp"

INCLUDE = re.compile(r"\s*\.include\s+(\S+)", re.IGNORECASE)


def expand(path):
    """The deck's lines with every project .include inlined and $ROOT replaced, as the sign-off does."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match:
            lines += expand(ROOT / match.group(1).strip("'\""))
        else:
            lines.append(line)
    return lines


def with_encoder(lines, folder):
    """Lines that reach the compiled encoder through a lowercase link in the run folder.

    ngspice lowercases the netlist, sim_args included, so a path with
    capitals or from elsewhere does not survive.
    """
    if not VVP.is_file():
        raise FileNotFoundError(f"{VVP} missing, run make encoder-cosim")
    link = Path(folder) / LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    return [line.replace(str(VVP), LINK) for line in lines]


# ------------------------------------------------------------------------------
# Staircase stimulus
# ------------------------------------------------------------------------------
# The converter decks clock at 2.5 ns from 0.5 ns. VIN moves 1.0 ns after each
# clock source edge, after the latches have taken their decision and before
# their inputs are released.

PERIOD = 2.5e-9
FIRST  = 0.5e-9
MOVE   = 1.0e-9
EDGE   = 20e-12


def staircase(levels, lead_in):
    """PWL points: the first level through reset and lead_in conversions, then one level a period."""
    held = np.concatenate([np.full(lead_in, levels[0]), levels])
    points = [(0.0, held[0])]
    for n in range(1, held.size):
        moved = FIRST + (n - 1) * PERIOD + MOVE
        points += [(moved, held[n - 1]), (moved + EDGE, held[n])]
    end = FIRST + (held.size + 2) * PERIOD
    points.append((end, held[-1]))
    return points, end


def source_lines(points, end, title):
    text = [f"+ {time * 1e9:.4f}n {value:.7f}" for time, value in points]
    return ([f"* {title}", "vstair STIM 0 pwl(", *text, "+ )",
             f".csparam tstop = {end + 0.5e-9:.4e}"])
