# ==============================================================================
# test_therm_delay.py  THERM timing and decision checks
# ==============================================================================

import numpy as np
import pytest

from keaflash.linearity import CaptureError
from keaflash.therm_delay import LINES, main, therm_delays, wrong_bits
from keaflash.thresholds import IDEAL

VDD = 1.2
PERIOD = 2.5e-9
FIRST = 0.5e-9


def square(time, first, high=PERIOD / 2):
    phase = (time - first) % PERIOD
    return np.where((time >= first) & (phase < high), VDD, 0.0)


def capture(changes, clkd_lead=0.0, conversions=5):
    """CLKL from 0.5 ns, CLKD leading it, and THERM edges at given times."""
    time = np.arange(0, FIRST + conversions * PERIOD, 1e-12)
    columns = {"_scale": time,
               "clkl": square(time, FIRST),
               "clkd": square(time, FIRST - clkd_lead),
               "vin": np.full_like(time, 0.6)}
    for line in range(LINES):
        columns[f"t{line}"] = np.zeros_like(time)
    for line, at, level in changes:
        columns[f"t{line}"] = np.where(time >= at, level, columns[f"t{line}"])
    return columns


def test_known_delays():
    # CLKD 30 ps ahead of CLKL, changes 80 ps and 700 ps after CLKL edges
    columns = capture([(3, 3.0e-9 + 80e-12, VDD), (20, 5.5e-9 + 700e-12, VDD)], 30e-12)
    delays = therm_delays(columns, VDD)
    assert delays.min() == pytest.approx(110e-12, abs=2e-12)
    assert delays.max() == pytest.approx(730e-12, abs=2e-12)


def test_change_before_clkd_is_negative():
    # CLKD 150 ps late, change 60 ps after CLKL, so 90 ps before CLKD
    columns = capture([(7, 3.0e-9 + 60e-12, VDD)], -150e-12)
    assert therm_delays(columns, VDD).min() == pytest.approx(-90e-12, abs=2e-12)


def test_first_conversion_is_left_out():
    columns = capture([(7, 0.5e-9 + 10e-12, VDD), (8, 3.0e-9 + 200e-12, VDD)])
    assert therm_delays(columns, VDD).min() == pytest.approx(200e-12, abs=2e-12)


def test_worst_in_both_orders():
    early, late = (5, 3.0e-9 + 50e-12, VDD), (6, 5.5e-9 + 400e-12, VDD)
    for changes in ([early, late], [late, early]):
        delays = therm_delays(capture(changes), VDD)
        assert delays.min() == pytest.approx(50e-12, abs=2e-12)
        assert delays.max() == pytest.approx(400e-12, abs=2e-12)


def test_no_change_is_refused():
    with pytest.raises(CaptureError, match="no THERM"):
        therm_delays(capture([]), VDD)


def test_right_decisions_give_no_wrong_bits():
    # VIN 0.6 V lies below every threshold and every line stays low
    assert wrong_bits(capture([]), VDD) == 0


def test_wrong_bits_are_counted():
    # VIN at 0.9 V: T(1) to T(19) lie more than 1 LSB below it, T(20) and
    # T(21) within 1 LSB, so lines 19 and 20 are not judged
    columns = capture([])
    columns["vin"] = np.full_like(columns["_scale"], 0.9)
    for line in range(18):
        columns[f"t{line}"] = np.full_like(columns["_scale"], VDD)
    assert abs(IDEAL[19] - 0.9) < IDEAL[1] - IDEAL[0] < abs(IDEAL[18] - 0.9)
    # line 18 stays low in each of the three judged conversions
    assert wrong_bits(columns, VDD) == 3
    columns["t19"] = np.full_like(columns["_scale"], VDD)
    columns["t25"] = np.full_like(columns["_scale"], VDD)
    assert wrong_bits(columns, VDD) == 6


def test_missing_column_fails(tmp_path):
    (tmp_path / "therm.dat").write_text("time clkl clkd vin\n0 0 0 0\n1 1 1 0\n2 0 0 0\n3 1 1 0\n")
    with pytest.raises(SystemExit, match="column t0 missing"):
        main([str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="file missing"):
        main([str(tmp_path)])
