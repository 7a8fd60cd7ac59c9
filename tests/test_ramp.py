# ==============================================================================
# test_ramp.py  code checks of the ramp against known answers
# ==============================================================================

import numpy as np
import pytest

from keaflash import ramp
from keaflash.capture import SETTLED
from keaflash.linearity import CaptureError

X = ramp.UNKNOWN
VDD = 1.2
PERIOD = 2.5e-9


def test_clean_ramp():
    assert ramp.code_checks([0, 0, 1, 2, 2, 3]) == (4, 0)


@pytest.mark.parametrize("codes, expected", [
    ([3, 4, 6, 7], (4, 1)),
    ([3, 5, 6, 7], (4, 1)),
    ([3, 4, 3, 4], (2, 1)),
    ([3, 2, 3, 4], (3, 1)),
    ([5, 5, 21, 6], (3, 2)),
])
def test_bad_steps(codes, expected):
    assert ramp.code_checks(codes) == expected


def test_unknown_code_is_bad():
    assert ramp.code_checks([3, X, 4, 5]) == (3, 1)
    assert ramp.code_checks([3, X, 5, 6]) == (3, 2)


def synthetic_capture(codes, release_edge=3, steps_per_period=50):
    """Clock, reset and code bits of a converter with two conversions of latency."""
    edges = len(codes) + release_edge + ramp.LATENCY + 1
    time = np.arange(edges * steps_per_period + 1) * PERIOD / steps_per_period
    phase = (time % PERIOD) / PERIOD
    clkd = np.where((phase > 0.02) & (phase < 0.52), VDD, 0.0)
    release = (release_edge - 0.5) * PERIOD
    rstn = np.where(time > release, VDD, 0.0)
    vin = 0.6 + time * 1e6
    columns = {"_scale": time, "clkd": clkd, "rstn": rstn, "vin": vin}
    index = np.clip(np.floor((time / PERIOD) - 0.1).astype(int) - release_edge - ramp.LATENCY,
                    0, len(codes) - 1)
    shown = np.array(codes)[index]
    for bit in range(5):
        level = ((shown >> bit) & 1) * VDD
        columns[f"d{bit}"] = np.where(shown == X, VDD / 2, level)
    return columns


def test_sampling_finds_codes_in_order():
    codes = [1, 2, 3, 3, 4, 17, 31, 30]
    found = [code for _, _, code in ramp.sample_codes(synthetic_capture(codes), VDD)]
    assert found[:len(codes) - 1] == codes[:len(codes) - 1]


def test_sampling_marks_unknown():
    codes = [4, 5, X, 6, 7, 8]
    found = [code for _, _, code in ramp.sample_codes(synthetic_capture(codes), VDD)]
    assert X in found
    assert ramp.code_checks(found)[1] == 1


def test_capture_without_release_fails():
    columns = synthetic_capture([1, 2, 3, 4, 5, 6])
    columns["rstn"] = np.zeros_like(columns["rstn"])
    with pytest.raises(CaptureError, match="released 0 times"):
        ramp.sample_codes(columns, VDD)


def test_short_capture_fails():
    columns = synthetic_capture([1, 2, 3, 4, 5, 6])
    short = {name: values[:120] for name, values in columns.items()}
    with pytest.raises(CaptureError):
        ramp.sample_codes(short, VDD)


def test_post_script_exits_non_zero(tmp_path):
    (tmp_path / "ramp.dat").write_text("clkd rstn vin\n0 0 0\n1 1 oops\n")
    with pytest.raises(SystemExit) as stop:
        ramp.main([str(tmp_path)])
    assert stop.value.code != 0


def test_vin_is_read_before_the_sampling_edge():
    for edge, vin, _ in ramp.sample_codes(synthetic_capture([1, 2, 3, 4, 5]), VDD):
        assert vin == pytest.approx(0.6 + (edge - SETTLED * PERIOD) * 1e6, abs=1e-6)
