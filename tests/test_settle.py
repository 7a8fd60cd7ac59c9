# ==============================================================================
# test_settle.py  decisions after in-range steps
# ==============================================================================

import numpy as np
import pytest

from keaflash.linearity import CaptureError
from keaflash.settle import LINES, main, settle_time, step_cases, wrong_bits
from keaflash.thresholds import IDEAL

VDD = 1.2
PERIOD = 2.5e-9
FIRST = 0.5e-9
REST = 1.05
LEVELS = (0.825, 0.8375, 0.85, 0.8625, 1.0, 1.0125)
OFFSETS = (0.0, 0.3e-9, 0.6e-9, 0.9e-9)
LAG = 50e-12
DECIDE = 0.3e-9


def capture(low=1.26e-9, offsets=None, wrong=(), flip_rest=()):
    """A converter that decides right except where told, stepped as the bench does.

    Case n steps after CLKL falling edge 2 + 3n (from 0) and returns at the
    next falling edge. wrong lists (case, k) for T(k) read wrong in the
    case's judged conversion, flip_rest the same for the conversion before.
    """
    plan = [(level, offset) for level in LEVELS for offset in OFFSETS]
    if offsets is not None:
        plan = [(level, offsets[index]) for index, (level, _) in enumerate(plan)]
    edges = 3 * len(plan) + 5
    time = np.arange(0, FIRST + edges * PERIOD, 2e-12)
    rises = FIRST + np.arange(edges) * PERIOD
    falls = rises + PERIOD - low
    droop = np.full_like(time, REST)
    for case, (level, offset) in enumerate(plan):
        fall = falls[2 + 3 * case]
        droop[(time >= fall + offset - LAG) & (time < falls[3 + 3 * case] - LAG)] = level
    vin = np.interp(time - LAG, time, droop)
    phase = (time - FIRST) % PERIOD
    columns = {"_scale": time, "droop": droop, "vin": vin,
               "clkl": np.where((time >= FIRST) & (phase < PERIOD - low), VDD, 0.0)}
    decisions = np.interp(rises, time, vin)[:, None] > IDEAL[None, :]
    for case, k in wrong:
        decisions[3 + 3 * case, k - 1] ^= True
    for case, k in flip_rest:
        decisions[2 + 3 * case, k - 1] ^= True
    conversion = np.searchsorted(rises + DECIDE, time, side="right") - 1
    for line in range(LINES):
        columns[f"t{line}"] = np.where(conversion >= 0, VDD * decisions[np.maximum(conversion, 0), line], 0.0)
    return columns


def write(folder, columns):
    names = ["clkl", "droop", "vin"] + [f"t{line}" for line in range(LINES)]
    keep = slice(None, None, 2)
    rows = np.column_stack([columns["_scale"][keep]] + [columns[name][keep] for name in names])
    np.savetxt(folder / "settle.dat", rows, header=" ".join(["time"] + names), comments="", fmt="%.6g")


def case_index(level, offset):
    return LEVELS.index(level) * len(OFFSETS) + OFFSETS.index(offset)


def test_every_case_right():
    cases, period = step_cases(capture(), VDD)
    assert len(cases) == 24
    assert period == pytest.approx(PERIOD, abs=1e-12)
    lead, settled = settle_time(cases)
    assert settled
    # the latest arrival, 0.9 ns after a falling edge 1.26 ns before sampling
    assert lead == pytest.approx(0.36e-9, abs=3e-12)
    assert wrong_bits(cases, period) == 0


def test_levels_and_leads_are_measured():
    cases, _ = step_cases(capture(), VDD)
    first = cases[case_index(0.8375, 0.3e-9)]
    assert first["level"] == pytest.approx(0.8375)
    assert first["after_fall"] == pytest.approx(0.3e-9, abs=3e-12)
    assert first["lead"] == pytest.approx(0.96e-9, abs=3e-12)


def test_wrong_late_arrival_sets_the_settling_time():
    # T(17) wrong 0.3 ns after the falling edge, as found on the schematic
    cases, period = step_cases(capture(wrong=[(case_index(0.8375, 0.3e-9), 17)]), VDD)
    assert settle_time(cases) == (pytest.approx(1.26e-9, abs=3e-12), True)
    assert wrong_bits(cases, period) == 0


def test_a_later_right_arrival_does_not_hide_an_earlier_wrong_one():
    cases, _ = step_cases(capture(wrong=[(case_index(1.0, 0.6e-9), 30)]), VDD)
    assert settle_time(cases)[0] == pytest.approx(0.96e-9, abs=3e-12)


def test_thresholds_within_one_lsb_are_not_judged():
    # T(16) lies 0.5 LSB above 0.8375 V and T(18) 1.5 LSB above it
    cases, period = step_cases(capture(wrong=[(case_index(0.8375, 0.0), 16)]), VDD)
    assert wrong_bits(cases, period) == 0
    cases, period = step_cases(capture(wrong=[(case_index(0.8375, 0.0), 18)]), VDD)
    assert wrong_bits(cases, period) == 1


def test_wrong_bits_count_only_early_arrivals():
    wrong = [(case_index(0.825, 0.0), 16), (case_index(0.825, 0.0), 20),
             (case_index(1.0125, 0.0), 31), (case_index(0.85, 0.6e-9), 18)]
    cases, period = step_cases(capture(wrong=wrong), VDD)
    assert wrong_bits(cases, period) == 3


def test_largest_lead_of_a_group_in_both_orders():
    base = [offset for _ in LEVELS for offset in OFFSETS]
    for early, late in ((0, 4), (4, 0)):
        offsets = list(base)
        offsets[early], offsets[late] = 0.0, 0.04e-9
        cases, _ = step_cases(capture(offsets=offsets,
                                      wrong=[(case_index(0.85, 0.3e-9), 18)]), VDD)
        assert settle_time(cases)[0] == pytest.approx(1.26e-9, abs=3e-12)


def figures(output):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in output.splitlines() if " = " in line)}


def test_earliest_wrong_prints_its_lead_and_a_message(tmp_path, capsys):
    write(tmp_path, capture(wrong=[(case_index(0.825, 0.0), 16)]))
    main([str(tmp_path)])
    output = capsys.readouterr().out
    assert "no arrival is converted right" in output
    assert figures(output) == {"settle_ns": pytest.approx(1.26, abs=0.005), "wrong_bits": 1}


def test_main_prints_both_figures(tmp_path, capsys):
    write(tmp_path, capture(wrong=[(case_index(0.8375, 0.6e-9), 17)]))
    main([str(tmp_path)])
    output = capsys.readouterr().out
    assert figures(output) == {"settle_ns": pytest.approx(0.96, abs=0.005), "wrong_bits": 0}
    assert "T(17)" in output


def test_no_arrival_half_a_period_ahead_fails():
    cases, period = step_cases(capture(low=1.1e-9), VDD)
    with pytest.raises(CaptureError, match="half a period"):
        wrong_bits(cases, period)


def test_case_not_starting_from_rest_fails():
    with pytest.raises(CaptureError, match="from rest"):
        step_cases(capture(flip_rest=[(5, 31)]), VDD)


def test_truncated_capture_fails():
    columns = capture()
    keep = columns["_scale"] < 40e-9
    short = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(CaptureError, match="no whole conversion|the bench makes 24"):
        step_cases(short, VDD)


def test_garbled_capture_fails(tmp_path):
    header = "time clkl droop vin " + " ".join(f"t{line}" for line in range(LINES))
    row = " ".join(["0"] * 35)
    (tmp_path / "settle.dat").write_text(f"{header}\n{row}\n{row[:-1]}nan?\n{row}\n{row}\n")
    with pytest.raises(SystemExit, match="not a number"):
        main([str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="file missing"):
        main([str(tmp_path)])
