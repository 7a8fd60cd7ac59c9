# ==============================================================================
# test_cosim.py  kf_encoder through ngspice d_cosim
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from keaflash import encoder

ROOT        = Path(__file__).resolve().parents[1]
DECK        = ROOT / "tests" / "cases" / "cosim_smoke.sp"
CONVERSIONS = 128
VDD         = 1.2

VVP         = ROOT / "build" / "encoder" / "kf_encoder.vvp"


def expand(path):
    # Inline every .include and replace $ROOT, as the sign-off does with a deck.
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines += expand(ROOT / match.group(1).strip("'\""))
        else:
            lines.append(line)
    return lines


def smoke_therms():
    counts = [n // 2 if n < 64 else (127 - n) // 2 for n in range(CONVERSIONS)]
    therms = [encoder.thermometer(count) for count in counts]
    therms[20] |= 1 << 11
    therms[40] &= ~(1 << 18)
    return therms


def test_cosim_smoke(tmp_path):
    for tool in ("ngspice", "iverilog", "make"):
        assert shutil.which(tool), f"{tool} is needed"
    subprocess.run(["make", "-s", "-f", "mk/encoder.mk", "encoder-cosim"],
                   cwd=ROOT, check=True)

    # ngspice lowercases the netlist, sim_args included, so the compiled
    # encoder is reached through a lowercase link in the run folder
    (tmp_path / "encoder.vvp").symlink_to(VVP)
    deck = "\n".join(expand(DECK)).replace(str(VVP), "encoder.vvp")
    (tmp_path / "run.sp").write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    output = run.stdout[-2000:] + run.stderr[-2000:]
    assert run.returncode == 0, output
    assert "Unable to open" not in run.stdout + run.stderr, output

    # one row per multiple of 2.5 ns, time and level for each of d4 to d0
    levels = np.loadtxt(tmp_path / "cosim_smoke.txt")[:, 1::2]
    assert levels.shape[0] >= CONVERSIONS + encoder.LATENCY

    # no unknown level once reset is released
    settled = levels[encoder.LATENCY:]
    assert np.all((settled < 0.1 * VDD) | (settled > 0.9 * VDD))

    weights = 1 << np.arange(encoder.BITS)[::-1]
    codes = (levels > VDD / 2).astype(int) @ weights
    expected = [encoder.encode(therm) for therm in smoke_therms()]
    assert list(codes[encoder.LATENCY:CONVERSIONS + encoder.LATENCY]) == expected
