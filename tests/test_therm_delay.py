# ==============================================================================
# test_therm_delay.py  THERM timing measurement
# ==============================================================================

import numpy as np
import pytest

from keaflash.linearity import CaptureError
from keaflash.therm_delay import LINES, main, therm_delays

VDD = 1.2
PERIOD = 2.5e-9


def square(time, first, high=PERIOD / 2):
    phase = (time - first) % PERIOD
    return np.where((time >= first) & (phase < high), VDD, 0.0)


def capture(changes, clkd_lead=0.0):
    """CLKL from 0.5 ns, CLKD leading it, and THERM edges at given times."""
    time = np.arange(0, 12e-9, 1e-12)
    columns = {"_scale": time,
               "clkl": square(time, 0.5e-9),
               "clkd": square(time, 0.5e-9 - clkd_lead)}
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


def test_worst_in_both_orders():
    early, late = (5, 3.0e-9 + 50e-12, VDD), (6, 5.5e-9 + 400e-12, VDD)
    for changes in ([early, late], [late, early]):
        delays = therm_delays(capture(changes), VDD)
        assert delays.min() == pytest.approx(50e-12, abs=2e-12)
        assert delays.max() == pytest.approx(400e-12, abs=2e-12)


def test_no_change_is_refused():
    with pytest.raises(CaptureError, match="no THERM"):
        therm_delays(capture([]), VDD)


def test_missing_column_fails(tmp_path):
    (tmp_path / "therm.dat").write_text("time clkl clkd\n0 0 0\n1 1 1\n2 0 0\n3 1 1\n")
    with pytest.raises(SystemExit, match="column t0 missing"):
        main([str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="file missing"):
        main([str(tmp_path)])
