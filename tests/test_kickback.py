# ==============================================================================
# test_kickback.py  tap disturbance measurement
# ==============================================================================

import numpy as np
import pytest

from keaflash.kickback import main, tap_kick
from keaflash.linearity import CaptureError

VDD = 1.2
PERIOD = 2.5e-9


def capture(kicks, edges=8):
    """CLKL rising every period from 0.5 ns; each tap column a step list."""
    time = np.arange(0, (edges + 0.5) * PERIOD, 1e-12)
    phase = (time - 0.5e-9) % PERIOD
    columns = {"_scale": time,
               "clkl": np.where((time >= 0.5e-9) & (phase < PERIOD / 2), VDD, 0.0)}
    for name in ("kick7", "kick8", "kick9"):
        columns[name] = np.zeros_like(time)
    for name, start, stop, value in kicks:
        columns[name] = np.where((time >= start) & (time < stop), value, columns[name])
    return columns


def test_known_kick_before_an_edge():
    # -0.4 mV on tap 8 around the fourth edge at 8.0 ns
    columns = capture([("kick8", 7.9e-9, 8.1e-9, -0.4e-3)])
    assert tap_kick(columns, VDD) == pytest.approx(0.4e-3)


def test_kick_after_the_edge_is_not_counted():
    columns = capture([("kick8", 8.05e-9, 8.5e-9, 5e-3)])
    assert tap_kick(columns, VDD) == pytest.approx(0.0)


def test_settling_conversions_are_left_out():
    columns = capture([("kick7", 0.0, 3.1e-9, 9e-3)])
    assert tap_kick(columns, VDD) == pytest.approx(0.0)


def test_worst_tap_in_both_orders():
    for small, large in (("kick7", "kick9"), ("kick9", "kick7")):
        columns = capture([(small, 7.9e-9, 8.1e-9, 0.2e-3), (large, 10.4e-9, 10.6e-9, 0.7e-3)])
        assert tap_kick(columns, VDD) == pytest.approx(0.7e-3)


def test_too_few_edges_fail():
    with pytest.raises(CaptureError, match="CLKL edges"):
        tap_kick(capture([], edges=2), VDD)


def test_garbled_capture_fails(tmp_path):
    (tmp_path / "kick.dat").write_text("time clkl kick7 kick8 kick9\n0 0 0 0 0\n1 1 x 0 0\n"
                                       "2 0 0 0 0\n3 1 0 0 0\n")
    with pytest.raises(SystemExit, match="not a number"):
        main([str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="file missing"):
        main([str(tmp_path)])
