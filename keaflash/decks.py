# ==============================================================================
# decks.py  project decks inlined for runs outside the sign-off
# ==============================================================================

import re
from pathlib import Path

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
