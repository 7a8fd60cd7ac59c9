# ==============================================================================
# test_kit_rules.py  LU.b and wide-line spacing measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"

ACTIV, GATPOLY, PSD, NWELL, POLYRES = (1, 0), (5, 0), (14, 0), (31, 0), (128, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(path, shapes):
    """One top cell of rectangles (layer, x0, y0, x1, y1) in um."""
    cell = gdstk.Cell("top")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(path)
    return path


def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True)


def measure(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    return figures


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_clean_layout_passes(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 15, 0, 17, 1), (METAL2, 0, 5, 1, 10), (METAL2, 1.3, 5, 1.5, 10)]
    assert measure(write(tmp_path / "clean.gds", shapes)) == {"lu_b_violations": 0, "wide_space_violations": 0}


def test_far_nplus_is_caught(tmp_path):
    # the nearer device is 14 um from the tie, the other reaches 22 um
    shapes = tie(0, 0) + [(ACTIV, 15, 0, 17, 1), (ACTIV, 19, 4, 23, 5)]
    assert measure(write(tmp_path / "far.gds", shapes))["lu_b_violations"] == 1


def test_diagonal_distance_is_euclidean(tmp_path):
    # 15 um along each axis from the tie corner is 21.2 um away
    near = tie(0, 0) + [(ACTIV, 13.9, 13.9, 14.4, 14.4)]
    far = tie(0, 0) + [(ACTIV, 16, 16, 16.5, 16.5)]
    assert measure(write(tmp_path / "near.gds", near))["lu_b_violations"] == 0
    assert measure(write(tmp_path / "far.gds", far))["lu_b_violations"] == 1


def test_nplus_in_nwell_and_pplus_are_not_counted(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 40, 0, 42, 1), (NWELL, 39, -1, 43, 2),
                          (ACTIV, 50, 0, 52, 1), (PSD, 49.9, -0.1, 52.1, 1.1)]
    assert measure(write(tmp_path / "wells.gds", shapes))["lu_b_violations"] == 0


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("space, expected", [(0.22, 1), (0.25, 0)])
def test_metal2_beside_a_wide_line(tmp_path, space, expected):
    shapes = [(METAL2, 0, 0, 1, 5), (METAL2, 1 + space, 0, 1.2 + space, 5)]
    assert measure(write(tmp_path / "m2.gds", shapes))["wide_space_violations"] == expected


def test_two_thin_lines_keep_the_plain_rule(tmp_path):
    shapes = [(METAL2, 0, 0, 0.2, 5), (METAL2, 0.42, 0, 0.62, 5)]
    assert measure(write(tmp_path / "thin.gds", shapes))["wide_space_violations"] == 0


def test_short_run_is_not_counted(tmp_path):
    shapes = [(METAL1, 0, 0, 1, 0.9), (METAL1, 1.2, 0, 1.4, 5)]
    assert measure(write(tmp_path / "run.gds", shapes))["wide_space_violations"] == 0


def test_metal1_wide_and_long(tmp_path):
    # 0.5 um passes the 0.22 um rule and misses the 0.6 um one
    shapes = [(METAL1, 0, 0, 12, 20), (METAL1, 12.5, 0, 24.5, 20)]
    assert measure(write(tmp_path / "m1.gds", shapes))["wide_space_violations"] == 1


def test_topmetal2_wide_over_a_long_run(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 16, 60)]
    assert measure(write(tmp_path / "tm2.gds", shapes))["wide_space_violations"] == 1
    shapes = [(TOPMETAL2, 0, 0, 6, 40), (TOPMETAL2, 10, 0, 16, 40)]
    assert measure(write(tmp_path / "tm2_short.gds", shapes))["wide_space_violations"] == 0


# ------------------------------------------------------------------------------
# Same cell as the netlist
# ------------------------------------------------------------------------------

DEVICES = tie(0, 0) + [(ACTIV, 5, 0, 7, 1), (GATPOLY, 5.8, -0.2, 6.2, 1.2), (POLYRES, 10, 0, 10.5, 5)]


def netlist(path, transistors, resistors):
    lines = [".subckt top a b c"]
    lines += [f"X{n} a b c c sg13_lv_nmos w=1u l=0.4u" for n in range(transistors)]
    lines += [f"X{10 + n} a b c rppd l=5u w=0.5u b=0" for n in range(resistors)]
    path.write_text("\n".join(lines + [".ends top", ""]))
    return path


def test_netlist_of_the_same_cell_passes(tmp_path):
    gds = write(tmp_path / "cell.gds", DEVICES)
    result = run(gds, "--netlist", netlist(tmp_path / "cell.spice", 1, 1))
    assert result.returncode == 0, result.stderr


def test_netlist_with_other_devices_fails(tmp_path):
    gds = write(tmp_path / "cell.gds", DEVICES)
    result = run(gds, "--netlist", netlist(tmp_path / "cell.spice", 2, 1))
    assert result.returncode != 0
    assert "1 transistors against 2" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    gds = write(tmp_path / "cell.gds", DEVICES)
    (tmp_path / "other.spice").write_text(".subckt other a\n.ends\n")
    assert run(gds, "--netlist", tmp_path / "other.spice").returncode != 0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    assert run(path).returncode != 0
