# ==============================================================================
# test_kickback.py  tap disturbance measurement
# ==============================================================================

import numpy as np
import pytest

from keaflash.kickback import TAPS, largest, main, tap_kicks
from keaflash.linearity import CaptureError

VDD = 1.2
PERIOD = 2.5e-9
FIRST = 0.5e-9
LEVEL_VIN = {"bottom": 0.66875, "middle": 0.84375, "top": 1.01875}


def capture(kicks, levels=("bottom", "middle", "top"), edges_per_level=8):
    """CLKL rising every period from 0.5 ns, VIN changing level at falling edges.

    The first level holds one edge more, as in the bench. kicks lists (tap,
    start, stop, value) windows.
    """
    edges = len(levels) * edges_per_level
    time = np.arange(0, FIRST + edges * PERIOD, 1e-12)
    phase = (time - FIRST) % PERIOD
    columns = {"_scale": time,
               "clkl": np.where((time >= FIRST) & (phase < PERIOD / 2), VDD, 0.0)}
    segment = np.clip(((time - FIRST - PERIOD / 2) // (edges_per_level * PERIOD)).astype(int),
                      0, len(levels) - 1)
    columns["vin"] = np.array([LEVEL_VIN[level] for level in levels])[segment]
    for tap in TAPS:
        columns[f"kick{tap}"] = np.zeros_like(time)
    for tap, start, stop, value in kicks:
        name = f"kick{tap}"
        columns[name] = np.where((time >= start) & (time < stop), value, columns[name])
    return columns


def edge(index):
    return FIRST + index * PERIOD


def test_known_kick_names_tap_and_level():
    # -0.4 mV on tap 8 around edge 12, the fourth edge of the middle level
    columns = capture([(8, edge(12) - 0.1e-9, edge(12) + 0.1e-9, -0.4e-3)])
    level, tap, kick, at = largest(tap_kicks(columns, VDD))
    assert (level, tap) == ("middle", 8)
    assert kick == pytest.approx(-0.4e-3)
    assert at == pytest.approx(edge(12) - 20e-12, abs=2e-12)


def test_kick_after_the_edge_is_not_counted():
    columns = capture([(8, edge(12) + 0.05e-9, edge(12) + 0.5e-9, 5e-3)])
    assert largest(tap_kicks(columns, VDD))[2] == pytest.approx(0.0)


def test_settling_after_a_level_change_is_left_out():
    # edges 9 and 10 follow the change to the middle level, edge 11 is judged
    columns = capture([(3, edge(9) - 0.1e-9, edge(10) + 0.1e-9, 9e-3),
                       (4, edge(11) - 0.1e-9, edge(11) + 0.1e-9, 0.3e-3)])
    assert largest(tap_kicks(columns, VDD))[:2] == ("middle", 4)


def test_first_edges_of_the_run_are_left_out():
    columns = capture([(1, 0.0, edge(1) + 0.1e-9, 9e-3)])
    assert largest(tap_kicks(columns, VDD))[2] == pytest.approx(0.0)


def test_worst_over_taps_and_levels_in_both_orders():
    small, large = (2, 5), (15, 20)
    for (tap_a, edge_a), (tap_b, edge_b) in ((small, large), (large, small)):
        columns = capture([(tap_a, edge(edge_a) - 0.1e-9, edge(edge_a) + 0.1e-9, 0.2e-3),
                           (tap_b, edge(edge_b) - 0.1e-9, edge(edge_b) + 0.1e-9, -0.7e-3)])
        level, tap, kick, _ = largest(tap_kicks(columns, VDD))
        assert tap == tap_b
        assert level == ("bottom" if edge_b < 9 else "top")
        assert kick == pytest.approx(-0.7e-3)


def test_every_tap_and_level_is_reported():
    kicks = tap_kicks(capture([]), VDD)
    assert len(kicks) == 3 * 15


def test_missing_level_fails():
    with pytest.raises(CaptureError, match="top"):
        tap_kicks(capture([], levels=("bottom", "middle")), VDD)


def test_main_prints_the_figure_and_names_the_tap(tmp_path, capsys):
    columns = capture([(11, edge(19) - 0.1e-9, edge(19) + 0.1e-9, 0.5e-3)], edges_per_level=7)
    names = ["clkl", "vin"] + [f"kick{tap}" for tap in TAPS]
    rows = np.column_stack([columns["_scale"][::5]] + [columns[name][::5] for name in names])
    np.savetxt(tmp_path / "kick.dat", rows, header=" ".join(["time"] + names), comments="")
    main([str(tmp_path)])
    output = capsys.readouterr().out
    assert "tap 11 at the top level" in output
    assert "tap_kick_mv = 0.5000" in output


def test_garbled_capture_fails(tmp_path):
    header = "time clkl vin " + " ".join(f"kick{tap}" for tap in TAPS)
    row = " ".join(["0"] * 18)
    (tmp_path / "kick.dat").write_text(f"{header}\n{row}\n{row.replace('0', 'x', 5)}\n{row}\n{row}\n")
    with pytest.raises(SystemExit, match="not a number"):
        main([str(tmp_path)])


def test_missing_column_fails(tmp_path):
    (tmp_path / "kick.dat").write_text("time clkl kick7 kick8 kick9\n0 0 0 0 0\n1 1 0 0 0\n"
                                       "2 0 0 0 0\n3 1 0 0 0\n")
    with pytest.raises(SystemExit, match="column vin missing"):
        main([str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="file missing"):
        main([str(tmp_path)])
