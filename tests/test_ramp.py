# ==============================================================================
# test_ramp.py  code checks of the ramp against known answers
# ==============================================================================

import numpy as np
import pytest

from keaflash import ramp
from keaflash.capture import SETTLED, crossings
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


def synthetic_capture(codes, release_edge=3, steps_per_period=50, valid_edge=None):
    """Clock, reset, valid and code bits of a converter with two conversions of latency.

    Reset is released before CLKD edge release_edge. valid rises with the edge
    valid_edge after the release (the third by default) and the code of the
    first conversion comes with it.
    """
    valid_edge = ramp.VALID_EDGE if valid_edge is None else valid_edge
    edges = len(codes) + release_edge + ramp.LATENCY + 1
    time = np.arange(edges * steps_per_period + 1) * PERIOD / steps_per_period
    phase = (time % PERIOD) / PERIOD
    clkd = np.where((phase > 0.02) & (phase < 0.52), VDD, 0.0)
    release = (release_edge - 0.5) * PERIOD
    rstn = np.where(time > release, VDD, 0.0)
    vin = 0.6 + time * 1e6
    # index of the last CLKD edge, the outputs following it by 0.08 periods
    last = np.floor((time / PERIOD) - 0.1).astype(int)
    valid = np.where(last >= release_edge + valid_edge - 1, VDD, 0.0)
    columns = {"_scale": time, "clkd": clkd, "rstn": rstn, "vin": vin, "valid": valid}
    index = np.clip(last - release_edge - (ramp.VALID_EDGE - 1), 0, len(codes) - 1)
    shown = np.array(codes)[index]
    for bit in range(5):
        level = ((shown >> bit) & 1) * VDD
        columns[f"d{bit}"] = np.where(shown == X, VDD / 2, level)
    return columns


def test_sampling_finds_codes_in_order():
    codes = [1, 2, 3, 3, 4, 17, 31, 30]
    found = [code for _, _, code in ramp.sample_codes(synthetic_capture(codes), VDD)]
    assert found[:len(codes)] == codes


def test_first_code_is_sampled_at_the_first_edge_after_release():
    # valid rises at the third edge after release, and the code it brings
    # was sampled at the first.
    columns = synthetic_capture([7, 8, 9, 10])
    edges = crossings(columns["_scale"], columns["clkd"], VDD / 2, +1)
    (first_edge, _, code), *_ = ramp.sample_codes(columns, VDD)
    assert code == 7
    assert first_edge == pytest.approx(edges[3])


def test_codes_before_valid_are_not_counted():
    # A code 0 held through reset and the pipeline's fill would read as the
    # deepest droop and make a bad step.
    codes = [12, 12, 13, 14, 14, 15]
    found = [code for _, _, code in ramp.sample_codes(synthetic_capture(codes), VDD)]
    assert 0 not in found
    assert ramp.code_checks(found) == (4, 0)


def test_sampling_marks_unknown():
    codes = [4, 5, X, 6, 7, 8]
    found = [code for _, _, code in ramp.sample_codes(synthetic_capture(codes), VDD)]
    assert X in found
    assert ramp.code_checks(found)[1] == 1


def test_valid_never_rising_fails():
    columns = synthetic_capture([1, 2, 3, 4, 5, 6])
    columns["valid"] = np.zeros_like(columns["valid"])
    with pytest.raises(CaptureError, match="valid never rises"):
        ramp.sample_codes(columns, VDD)


@pytest.mark.parametrize("edge", [2, 4])
def test_valid_at_another_edge_fails(edge):
    columns = synthetic_capture([1, 2, 3, 4, 5, 6], valid_edge=edge)
    with pytest.raises(CaptureError, match=f"valid rises at CLKD edge {edge} after the release"):
        ramp.sample_codes(columns, VDD)


def test_valid_high_in_reset_fails():
    columns = synthetic_capture([1, 2, 3, 4, 5, 6])
    columns["valid"] = np.full_like(columns["valid"], VDD)
    with pytest.raises(CaptureError, match="before reset is released"):
        ramp.sample_codes(columns, VDD)


@pytest.mark.parametrize("level, state", [(0.0, "low"), (VDD / 2, "unknown")])
def test_valid_falling_again_fails(level, state):
    columns = synthetic_capture([1, 2, 3, 4, 5, 6, 7, 8])
    late = columns["_scale"] > 9.3 * PERIOD
    columns["valid"] = np.where(late & (columns["_scale"] < 10.3 * PERIOD), level,
                                columns["valid"])
    with pytest.raises(CaptureError, match=f"valid is {state} again"):
        ramp.sample_codes(columns, VDD)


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


def write_capture(path, columns):
    names = ["clkd", "rstn", "vin", "d4", "d3", "d2", "d1", "d0", "valid"]
    rows = np.column_stack([columns["_scale"]] + [columns[name] for name in names])
    header = "time " + " ".join(names)
    np.savetxt(path, rows, header=header, comments="")


def test_post_script_reads_valid(tmp_path, capsys):
    write_capture(tmp_path / "ramp.dat", synthetic_capture([3, 3, 4, 5, 5, 6, 7]))
    ramp.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "codes = 5" in out
    assert "bad_steps = 0" in out


def test_post_script_without_valid_column_fails(tmp_path):
    columns = synthetic_capture([3, 3, 4, 5, 5, 6, 7])
    write_capture(tmp_path / "ramp.dat", columns)
    lines = (tmp_path / "ramp.dat").read_text().splitlines()
    (tmp_path / "ramp.dat").write_text(
        "\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(SystemExit, match="column valid missing"):
        ramp.main([str(tmp_path)])


def test_vin_is_read_before_the_sampling_edge():
    for edge, vin, _ in ramp.sample_codes(synthetic_capture([1, 2, 3, 4, 5]), VDD):
        assert vin == pytest.approx(0.6 + (edge - SETTLED * PERIOD) * 1e6, abs=1e-6)
