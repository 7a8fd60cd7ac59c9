# ==============================================================================
# test_slices.py  per-slice statistics of a sweep
# ==============================================================================

import numpy as np
import pytest

from keaflash.linearity import CaptureError
from keaflash.slices import group, main, statistics


def sweep(root, cases):
    """Run folders under root, one per (name, value), each with its run.log."""
    for name, text in cases:
        folder = root / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return root


def test_known_sigma_by_slice(tmp_path):
    # 1, 2, 3, 4 mV on T(30) and a constant 0.5 mV on T(16)
    cases = [(f"typical_slice_30.0_sample_{n}", f"step 1\noffset_mv = {n}\n") for n in range(1, 5)]
    cases += [(f"typical_slice_16.0_sample_{n}", "offset_mv = 0.5\n") for n in range(1, 5)]
    found = group(sweep(tmp_path, cases), "offset_mv")
    count, mean, sigma = statistics(found["typical_slice_30.0"])
    assert count == 4
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5 / 3))
    assert statistics(found["typical_slice_16.0"])[2] == pytest.approx(0.0)


def test_worst_is_largest_magnitude_in_both_orders(tmp_path, capsys):
    for order, values in (("a", (-3.0, 1.0)), ("b", (1.0, -3.0))):
        root = tmp_path / order
        sweep(root / "spec" / "offset",
              [(f"typical_sample_{n}", f"offset_mv = {value}\n") for n, value in enumerate(values, 1)])
        assert main([str(root), "offset", "offset_mv"]) == 0
        assert capsys.readouterr().out.splitlines()[1].split()[-1] == "-3.000"


def test_missing_figure_fails(tmp_path):
    root = sweep(tmp_path, [("typical_sample_1", "offset_mv = 1.0\n"),
                            ("typical_sample_2", "transition outside the search window\n")])
    with pytest.raises(CaptureError, match="printed 0 times"):
        group(root, "offset_mv")


def test_garbled_figure_fails(tmp_path):
    root = sweep(tmp_path, [("typical_sample_1", "offset_mv = 1.0.3\n")])
    with pytest.raises(CaptureError, match="not a number"):
        group(root, "offset_mv")


def test_nan_figure_fails(tmp_path):
    root = sweep(tmp_path, [("typical_sample_1", "offset_mv = nan\n")])
    with pytest.raises(CaptureError, match="is nan"):
        group(root, "offset_mv")


def test_missing_log_and_empty_sweep_fail(tmp_path):
    (tmp_path / "typical_sample_1").mkdir()
    with pytest.raises(CaptureError, match="file missing"):
        group(tmp_path, "offset_mv")
    assert main([str(tmp_path / "none"), "offset", "offset_mv"]) == 1
