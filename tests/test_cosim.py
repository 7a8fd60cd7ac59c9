# ==============================================================================
# test_cosim.py  kf_encoder through ngspice d_cosim
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np

from keaflash import decks, encoder

ROOT        = Path(__file__).resolve().parents[1]
DECK        = ROOT / "tests" / "cases" / "cosim_smoke.sp"
CONVERSIONS = 128
VDD         = 1.2
# Rows are taken at every multiple of 2.5 ns, midway between rising edges,
# and row n holds what the edge before it loaded. Reset is released at 5.6 ns,
# between row 2 and the edge at 6.25 ns. That edge drops conversion 2, and the
# next takes conversion 3, the first conversion the encoder keeps.
RELEASE_ROW = 2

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

    deck = "\n".join(decks.with_encoder(decks.expand(DECK), tmp_path))
    (tmp_path / "run.sp").write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    output = run.stdout[-2000:] + run.stderr[-2000:]
    assert run.returncode == 0, output
    assert "Unable to open" not in run.stdout + run.stderr, output

    # one row per multiple of 2.5 ns, time and level for each of d4 to d0
    # and valid
    levels = np.loadtxt(tmp_path / "cosim_smoke.txt")[:, 1::2]
    assert levels.shape[1] == encoder.BITS + 1
    assert levels.shape[0] >= CONVERSIONS + encoder.LATENCY
    bits, valid = levels[:, :encoder.BITS], levels[:, encoder.BITS]

    # no unknown level anywhere
    assert np.all((levels < 0.1 * VDD) | (levels > 0.9 * VDD))

    # Reset is released at 5.6 ns; the rising edge at 6.25 ns drops its word,
    # and those at 8.75 ns and 11.25 ns load the input and then the output
    # register, so valid is low in the rows at 0 to 10 ns and high from
    # 12.5 ns to the end.
    first_valid = RELEASE_ROW + encoder.VALID_EDGE
    rises = [row for row in range(1, len(valid)) if valid[row] > VDD / 2 >= valid[row - 1]]
    assert rises == [first_valid], rises
    assert np.all(valid[first_valid:] > VDD / 2)
    assert np.all(bits[:first_valid] < VDD / 2)

    weights = 1 << np.arange(encoder.BITS)[::-1]
    codes = (bits > VDD / 2).astype(int) @ weights

    # Each row holds the conversion two rows back, and the model gives the
    # same (code, valid) for the rows where the conversions were taken
    # during reset.
    therms = smoke_therms()
    resets = [0 if row < RELEASE_ROW else 1 for row in range(CONVERSIONS)]
    model = list(encoder.pipeline(therms + [0], resets + [1]))
    assert [int(level > VDD / 2) for level in valid[:CONVERSIONS + 1]] == \
        [valid_ for _, valid_ in model]
    held = [(row, code) for row, (code, valid_) in enumerate(model) if valid_]
    assert [int(codes[row]) for row, _ in held] == [code for _, code in held]
    expected = [encoder.encode(therm) for therm in therms[RELEASE_ROW + 1:]]
    valid_rows = slice(first_valid, CONVERSIONS + encoder.LATENCY)
    assert list(codes[valid_rows]) == expected
