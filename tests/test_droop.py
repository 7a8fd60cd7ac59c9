# ==============================================================================
# test_droop.py  converter and model under a falling droop
# ==============================================================================

from dataclasses import replace

import numpy as np
import pytest

from keaflash import droop, model
from keaflash.droop import DROP, LINES, PERIOD, SLEW, Case, Placed
from keaflash.linearity import CaptureError

VDD = 1.08
LSB = model.LSB
FIRST = 0.5e-9
DELAY = 0.2e-9


def with_apertures(apertures):
    return replace(model.ideal_parameters(), apertures=np.asarray(apertures, dtype=float))


# ------------------------------------------------------------------------------
# Model under the droop
# ------------------------------------------------------------------------------

def test_droop_input_rests_then_falls_through_the_level():
    vin = droop.droop_input(0.8, edge=10e-9)
    start = 10e-9 - DROP / SLEW
    assert vin(start - 0.1e-9) == pytest.approx(0.8 + DROP)
    assert vin(10e-9) == pytest.approx(0.8)
    assert vin(10.2e-9) == pytest.approx(0.8 - SLEW * 0.2e-9)


def test_model_transitions_fall_by_the_slew_times_the_aperture():
    # an aperture before the edge reads VIN higher, so each transition moves down
    parameters = with_apertures(np.full(model.SLICES, -0.5e-9))
    found = droop.model_transitions(parameters)
    assert found == pytest.approx(model.IDEAL - SLEW * 0.5e-9, abs=LSB / 64)


def test_model_transitions_follow_each_slice_aperture():
    apertures = np.where(np.arange(model.SLICES) % 2 == 0, -0.7e-9, -0.6e-9)
    found = droop.model_transitions(with_apertures(apertures))
    expected = model.IDEAL + SLEW * apertures
    assert found == pytest.approx(expected, abs=LSB / 64)
    # T(1) moves 0.1 ns x 50 mV/ns = 0.4 LSB further down than T(2)
    assert (found[1] - found[0]) / LSB - 1 == pytest.approx(0.4, abs=0.02)


def test_resolved_slices_take_the_largest_aperture_step():
    apertures = np.full(model.SLICES, -0.5e-9)
    apertures[27:] = -0.8e-9
    assert droop.resolved_slices(with_apertures(apertures)) == [16, 17, 18, 27, 28]
    apertures = np.full(model.SLICES, -0.5e-9)
    apertures[:5] = -0.3e-9
    assert droop.resolved_slices(with_apertures(apertures)) == [5, 6, 16, 17, 18]
    apertures = np.full(model.SLICES, -0.5e-9)
    apertures[18:] = -0.8e-9
    assert droop.resolved_slices(with_apertures(apertures)) == [16, 17, 18, 19]


# ------------------------------------------------------------------------------
# Placing transitions
# ------------------------------------------------------------------------------

STEP = LSB / 16


def levels_about(expected):
    return droop.case_levels(np.full(model.SLICES, expected), [16])


def test_case_levels_step_over_each_window_and_merge_overlaps():
    expected = model.IDEAL.copy()
    levels = droop.case_levels(expected, [16])
    assert levels == pytest.approx(expected[15] + (np.arange(6) - 2.5) / 16 * LSB)
    # T(16) and T(17) 0.2 LSB apart share one run of cases
    expected[16] = expected[15] + 0.2 * LSB
    levels = droop.case_levels(expected, [16, 17, 20])
    first = levels[levels < expected[17]]
    assert first.min() == pytest.approx(expected[15] - 5 / 32 * LSB)
    assert first.max() == pytest.approx(expected[16] + 5 / 32 * LSB)
    assert np.diff(first).max() <= LSB / 16 + 1e-12
    # 0.5125 LSB in ten cases, against twelve for two windows
    assert first.size == 10
    assert levels.size == 10 + 6


@pytest.mark.parametrize("order", [1, -1])
def test_place_midway_between_the_bracketing_cases(order):
    expected = 0.84
    levels = levels_about(expected)[::order]
    reached = levels > expected + 1.2 * STEP
    found = droop.place(16, levels, reached, expected, STEP)
    # the outcome changes between the cases at +1/32 and +3/32 LSB
    assert found.placed == pytest.approx(expected + STEP)
    assert found.distance == pytest.approx(1.5 * STEP / LSB)
    assert found.width == pytest.approx(STEP)
    assert not found.beyond


def test_place_beyond_the_cases_counts_one_step_out():
    expected = 0.84
    levels = levels_about(expected)
    found = droop.place(16, levels, np.ones(levels.size, dtype=bool), expected, STEP)
    assert found.beyond and found.side == -1
    assert found.placed == pytest.approx(levels.min() - STEP / 2)
    found = droop.place(16, levels, np.zeros(levels.size, dtype=bool), expected, STEP)
    assert found.side == 1
    assert found.placed == pytest.approx(levels.max() + STEP / 2)


def test_place_takes_the_farthest_of_several_changes():
    expected = 0.84
    levels = levels_about(expected)
    reached = np.array([0, 0, 1, 0, 0, 1], dtype=bool)
    found = droop.place(16, levels, reached, expected, STEP)
    assert found.placed == pytest.approx((levels[4] + levels[5]) / 2)


# ------------------------------------------------------------------------------
# Capture of the cases
# ------------------------------------------------------------------------------

def capture(levels, words, slew=SLEW):
    edges = 3 + 2 * len(levels) + 2
    time = np.arange(0, FIRST + edges * PERIOD, 5e-12)
    rises = FIRST + DELAY + np.arange(edges) * PERIOD
    corners = np.concatenate([[rise - 25e-12, rise + 25e-12, rise + PERIOD / 2 - 25e-12,
                               rise + PERIOD / 2 + 25e-12] for rise in rises])
    clkl = np.interp(time, corners, np.tile([0.0, VDD, VDD, 0.0], rises.size))
    vin = np.full_like(time, 1.0)
    therm = np.zeros((LINES, time.size))
    for number, (level, word) in enumerate(zip(levels, words)):
        edge = rises[3 + 2 * number]
        window = (time > edge - 1.6e-9) & (time < edge + 0.5e-9)
        vin[window] = level - slew * (time[window] - edge)
        held = (time > edge + 0.8e-9) & (time < edge + PERIOD + 0.8e-9)
        for line in range(LINES):
            therm[line, held] = VDD * ((word >> line) & 1)
    columns = {"_scale": time, "clkl": clkl, "vin": vin, "stim": vin}
    for line in range(LINES):
        columns[f"t{line}"] = therm[line]
    return columns


def test_read_cases_gives_level_and_word():
    levels = [0.80, 0.81, 0.79]
    words = [(1 << 12) - 1, (1 << 13) - 1, (1 << 11) - 1]
    cases = droop.read_cases(capture(levels, words), VDD, 3)
    assert [case.level for case in cases] == pytest.approx(levels, abs=0.05e-3)
    assert [case.word for case in cases] == words
    assert [case.code for case in cases] == [12, 13, 11]


def test_read_cases_fails_on_a_slow_droop():
    with pytest.raises(CaptureError, match="falls at 25.0 mV/ns"):
        droop.read_cases(capture([0.8], [0], slew=SLEW / 2), VDD, 1)


def test_read_cases_fails_on_a_short_capture():
    columns = capture([0.8, 0.81], [0, 0])
    with pytest.raises(CaptureError, match="CLKL rising edges"):
        droop.read_cases(columns, VDD, 6)


def test_transitions_from_cases_in_either_order():
    expected = 0.84
    levels = levels_about(expected)
    cases = [Case(level, (1 << 16) - 1 if level > expected - 2.5 * STEP else (1 << 15) - 1)
             for level in levels]
    for ordered in (cases, cases[::-1]):
        found = droop.code_transition(ordered, 16, expected)
        assert found.placed == pytest.approx(expected - 2 * STEP)
        found = droop.decision_transition(ordered, 16, expected)
        assert found.placed == pytest.approx(expected - 2 * STEP)


def test_transition_without_cases_fails():
    with pytest.raises(CaptureError, match="T\\(16\\): 1 cases"):
        droop.code_transition([Case(0.70, 0)], 16, 0.84)


def test_further_levels_search_out_then_fill_in():
    expected = 0.84
    levels = levels_about(expected)
    # beyond the cases below: six coarse cases down from the lowest
    found = droop.place(16, levels, np.ones(levels.size, dtype=bool), expected, STEP)
    wanted = droop.further_levels([found])
    assert wanted == pytest.approx(levels.min() - LSB / 4 * np.arange(6, 0, -1))
    # beyond above: up from the highest
    found = droop.place(16, levels, np.zeros(levels.size, dtype=bool), expected, STEP)
    assert droop.further_levels([found]) == pytest.approx(levels.max() + LSB / 4 * np.arange(1, 7))
    # a bracket of a coarse step is filled in at the case step
    coarse = np.array([0.80, 0.80 + LSB / 4])
    found = droop.place(16, coarse, [False, True], expected, STEP)
    assert droop.further_levels([found]) == pytest.approx(0.80 + STEP * np.arange(1, 4))
    # a bracket of one case step needs nothing more
    found = droop.place(16, levels, levels > expected, expected, STEP)
    assert droop.further_levels([found]).size == 0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def placed(k, value):
    return Placed(k, value, value, 0.0, 0, value, value)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_give_lag_and_dnl(order):
    parameters = model.ideal_parameters()
    slices = [16, 17, 18][::order]
    # T(17) lags 0.125 ns more than its neighbours, so code 16 is 0.5 LSB short
    lag = {16: 0.6e-9, 17: 0.725e-9, 18: 0.6e-9}
    decisions = {k: placed(k, model.IDEAL[k - 1] - SLEW * lag[k]) for k in slices}
    lags, dnl, by_kind, step = droop.figures(parameters, sorted(slices), decisions, decisions)
    assert lags[17] == pytest.approx(0.725e-9)
    assert dnl[16] == pytest.approx(-0.5)
    assert dnl[17] == pytest.approx(0.5)
    assert by_kind["interpolated"] == pytest.approx(0.725e-9)
    assert by_kind["direct"] == pytest.approx(0.6e-9)
    assert step == pytest.approx(0.125e-9)


def test_figures_need_two_neighbours():
    parameters = model.ideal_parameters()
    decisions = {16: placed(16, 0.84), 18: placed(18, 0.86)}
    with pytest.raises(CaptureError, match="no two neighbouring"):
        droop.figures(parameters, [16, 18], decisions, decisions)
