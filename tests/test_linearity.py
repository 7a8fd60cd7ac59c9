# ==============================================================================
# test_linearity.py  offset, gain, DNL and INL against known answers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from keaflash import linearity, thresholds
from keaflash.linearity import CaptureError

CASES = Path(__file__).parent / "cases"
LSB = 0.0125


# ------------------------------------------------------------------------------
# Worked example: 3-bit, 1 V converter
# ------------------------------------------------------------------------------
# Testing Analog-to-Digital Converters, sections 8.3.1 and 8.3.2: a first
# transition at 72.5 mV gives 10 mV of offset, and a last transition at
# 0.875 V gives 7 % of gain error.

def three_bit(first, last):
    return np.linspace(first, last, 7)


def test_book_offset():
    ideal = linearity.ideal_transitions(3, 0.0, 1.0)
    assert ideal[0] == pytest.approx(0.0625)
    assert linearity.offset(three_bit(0.0725, 0.8125), ideal) == pytest.approx(0.010)


def test_book_gain_error():
    ideal = linearity.ideal_transitions(3, 0.0, 1.0)
    assert linearity.gain_error(three_bit(0.0725, 0.875), ideal) == pytest.approx(0.07)


def test_offset_sign():
    ideal = linearity.ideal_transitions(3, 0.0, 1.0)
    assert linearity.offset(three_bit(0.0525, 0.8125), ideal) == pytest.approx(-0.010)


def test_gain_error_below_one():
    ideal = linearity.ideal_transitions(3, 0.0, 1.0)
    assert linearity.gain_error(three_bit(0.0625, 0.7625), ideal) == pytest.approx(-0.05 / 0.75)


# ------------------------------------------------------------------------------
# Endpoint DNL and INL
# ------------------------------------------------------------------------------

def test_ideal_converter_is_flat():
    ideal = thresholds.IDEAL
    assert np.allclose(linearity.dnl(ideal), 0.0, atol=1e-12)
    assert np.allclose(linearity.inl(ideal), 0.0, atol=1e-12)


def test_one_moved_transition():
    moved = thresholds.IDEAL.copy()
    moved[10] += 0.3 * LSB
    dnl = linearity.dnl(moved)
    inl = linearity.inl(moved)
    assert dnl[9] == pytest.approx(0.3)
    assert dnl[10] == pytest.approx(-0.3)
    assert inl[10] == pytest.approx(0.3)
    assert np.count_nonzero(np.abs(dnl) > 1e-9) == 2


def test_endpoint_removes_offset_and_gain():
    scaled = 0.02 + 1.07 * thresholds.IDEAL
    assert np.allclose(linearity.dnl(scaled), 0.0, atol=1e-9)
    assert np.allclose(linearity.inl(scaled), 0.0, atol=1e-9)


@pytest.mark.parametrize("errors, expected", [
    ([0.3, -0.4, 0.1], (0.4, 1)),
    ([-0.4, 0.3, 0.1], (0.4, 0)),
    ([0.1, 0.45, -0.2], (0.45, 1)),
    ([0.1, -0.2, 0.45], (0.45, 2)),
])
def test_worst_in_both_orders(errors, expected):
    assert linearity.worst(errors) == pytest.approx(expected)


def test_too_few_transitions():
    with pytest.raises(CaptureError):
        linearity.dnl([0.1, 0.2])


def test_transition_not_finite():
    values = thresholds.IDEAL.copy()
    values[4] = np.nan
    with pytest.raises(CaptureError):
        linearity.inl(values)


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

def test_crossing_interpolates():
    sweep = np.array([0.80, 0.81, 0.82])
    assert linearity.zero_crossing(sweep, [-0.03, -0.01, 0.03]) == pytest.approx(0.8125)


def test_falling_output_is_refused():
    with pytest.raises(CaptureError, match="swapped"):
        linearity.zero_crossing([0.8, 0.81, 0.82], [0.02, 0.01, -0.01])


def test_no_crossing_is_refused():
    with pytest.raises(CaptureError, match="no zero crossing"):
        linearity.zero_crossing([0.8, 0.81, 0.82], [-0.03, -0.02, -0.01])


def test_two_crossings_are_refused():
    with pytest.raises(CaptureError, match="not monotonic"):
        linearity.zero_crossing([0.8, 0.81, 0.82, 0.83], [-0.01, 0.01, -0.01, 0.01])


# ------------------------------------------------------------------------------
# Bench captures
# ------------------------------------------------------------------------------

def write_capture(path, transitions, gain=4.0, step=0.001):
    sweep = np.arange(0.60, 1.10 + step / 2, step)
    names = ["v-sweep"] + [f"d{index}" for index in range(31)]
    lines = [" ".join(names)]
    for value in sweep:
        lines.append(" ".join([f"{value:.6e}"] + [f"{gain * (value - t):.6e}" for t in transitions]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_capture_with_planted_error(tmp_path):
    moved = thresholds.IDEAL.copy()
    moved[10] += 0.3 * LSB
    moved[30] -= 2 * LSB
    write_capture(tmp_path / "thresholds.dat", moved)
    found = thresholds.transitions_from_capture(tmp_path / "thresholds.dat")
    assert np.allclose(found, moved, atol=1e-9)
    figures = thresholds.figures(found)
    assert figures["top_error_mv"] == pytest.approx(-25.0)
    assert figures["threshold_error_mv"] == pytest.approx(25.0)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(-25.0 / 375.0 * 100)


def test_capture_dnl_figure(tmp_path):
    moved = thresholds.IDEAL.copy()
    moved[20] -= 0.4 * LSB
    write_capture(tmp_path / "thresholds.dat", moved)
    figures = thresholds.figures(thresholds.transitions_from_capture(tmp_path / "thresholds.dat"))
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert figures["threshold_error_mv"] == pytest.approx(5.0, abs=1e-6)


def test_short_capture_fails():
    with pytest.raises(CaptureError, match="too short"):
        thresholds.transitions_from_capture(CASES / "thresholds_short.dat")


def test_garbled_capture_fails(tmp_path):
    path = write_capture(tmp_path / "thresholds.dat", thresholds.IDEAL)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[3], "1.2.3e-2")
    path.write_text("\n".join(lines))
    with pytest.raises(CaptureError, match="not a number"):
        thresholds.transitions_from_capture(path)


def test_nan_in_capture_fails(tmp_path):
    path = write_capture(tmp_path / "thresholds.dat", thresholds.IDEAL)
    lines = path.read_text().splitlines()
    fields = lines[80].split()
    fields[7] = "nan"
    lines[80] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(CaptureError, match="finite"):
        thresholds.transitions_from_capture(path)


def test_missing_crossing_fails(tmp_path):
    moved = thresholds.IDEAL.copy()
    moved[30] = 1.2
    path = write_capture(tmp_path / "thresholds.dat", moved)
    with pytest.raises(CaptureError, match="d30: no zero crossing"):
        thresholds.transitions_from_capture(path)


def test_missing_column_fails(tmp_path):
    path = write_capture(tmp_path / "thresholds.dat", thresholds.IDEAL)
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines))
    with pytest.raises(CaptureError, match="d30 missing"):
        thresholds.transitions_from_capture(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CaptureError, match="missing"):
        thresholds.transitions_from_capture(tmp_path / "thresholds.dat")


def test_post_script_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        thresholds.main([str(tmp_path)])
    assert stop.value.code != 0
