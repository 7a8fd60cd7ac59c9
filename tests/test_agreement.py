# ==============================================================================
# test_agreement.py  transitions placed from the staircase's codes
# ==============================================================================

import numpy as np
import pytest

from keaflash import agreement, decks, model
from keaflash.linearity import CaptureError
from keaflash.ramp import UNKNOWN

LSB = model.LSB
IDEAL = model.ideal_parameters().thresholds


def converted(levels, transitions):
    """Conversions of an ideal converter whose transitions are given."""
    return [(0.0, level, int(np.count_nonzero(level >= transitions))) for level in levels]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_brackets_sit_about_each_transition():
    levels, owners = agreement.bracket_levels(IDEAL)
    assert levels.size == 4 * 31
    assert np.all(np.diff(levels) > 0)
    offsets = (levels - IDEAL[owners - 1]) / LSB
    assert np.allclose(offsets[:4], [-3 / 16, -1 / 16, 1 / 16, 3 / 16])


def test_staircase_holds_each_level_for_one_sampling_edge():
    levels, _ = agreement.bracket_levels(IDEAL)
    points, end = decks.staircase(levels, agreement.LEAD_IN)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    edges = decks.FIRST + np.arange(agreement.LEAD_IN + levels.size) * decks.PERIOD
    held = np.interp(edges, times, values)
    assert np.allclose(held[agreement.LEAD_IN:], levels)
    assert end > edges[-1] + 2 * decks.PERIOD


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_a_converter_equal_to_the_model_scores_half_a_step():
    levels, _ = agreement.bracket_levels(IDEAL)
    results = agreement.transistor_transitions(IDEAL, converted(levels, IDEAL))
    assert max(item.distance for item in results) == pytest.approx(1 / 16)
    assert not any(item.beyond for item in results)


def test_a_shift_of_an_eighth_lsb_reads_three_sixteenths():
    levels, _ = agreement.bracket_levels(IDEAL)
    moved = IDEAL.copy()
    moved[9] += LSB / 8
    results = agreement.transistor_transitions(IDEAL, converted(levels, moved))
    assert results[9].distance == pytest.approx(3 / 16)
    assert results[9].transistor == pytest.approx(IDEAL[9] + LSB / 8)


def test_a_transition_beyond_the_bracket_fails_the_limit():
    levels, _ = agreement.bracket_levels(IDEAL)
    moved = IDEAL.copy()
    moved[20] -= 0.3 * LSB
    results = agreement.transistor_transitions(IDEAL, converted(levels, moved))
    assert results[20].beyond
    assert results[20].distance > 0.25


def test_codes_crossing_back_are_placed_by_the_farther_edge():
    levels, _ = agreement.bracket_levels(IDEAL)
    conversions = converted(levels, IDEAL)
    # bracket of T(5): levels 16 to 19, codes 4 4 5 5 become 4 5 4 5, which
    # cross at -2/16, 0 and +2/16 LSB
    conversions[17] = (0.0, conversions[17][1], 5)
    conversions[18] = (0.0, conversions[18][1], 4)
    results = agreement.transistor_transitions(IDEAL, conversions)
    assert results[4].distance == pytest.approx(2 / 16 + 1 / 16)


def test_an_unknown_code_fails():
    levels, _ = agreement.bracket_levels(IDEAL)
    conversions = converted(levels, IDEAL)
    conversions[40] = (0.0, conversions[40][1], UNKNOWN)
    with pytest.raises(CaptureError, match="unknown code"):
        agreement.transistor_transitions(IDEAL, conversions)


def test_a_missing_conversion_fails():
    levels, _ = agreement.bracket_levels(IDEAL)
    conversions = converted(levels, IDEAL)
    del conversions[61]
    with pytest.raises(CaptureError, match="T\\(16\\)"):
        agreement.transistor_transitions(IDEAL, conversions)


# ------------------------------------------------------------------------------
# Inner pairs first, outer levels where they are open
# ------------------------------------------------------------------------------

def test_inner_pairs_that_bracket_need_no_outer_level():
    inner, _ = agreement.bracket_levels(IDEAL, agreement.INNER)
    assert inner.size == 2 * 31
    assert agreement.outer_levels(IDEAL, converted(inner, IDEAL)).size == 0


def test_an_open_side_gets_its_outer_level_after_its_predecessor():
    inner, _ = agreement.bracket_levels(IDEAL, agreement.INNER)
    whole, _ = agreement.bracket_levels(IDEAL)
    moved = IDEAL.copy()
    moved[9] -= 0.1 * LSB     # T(10) below its inner pair
    moved[20] += 0.1 * LSB    # T(21) above it
    outer = agreement.outer_levels(IDEAL, converted(inner, moved))
    expected = [IDEAL[8] + 3 / 16 * LSB, IDEAL[9] - 3 / 16 * LSB,
                IDEAL[20] + 1 / 16 * LSB, IDEAL[20] + 3 / 16 * LSB]
    assert outer == pytest.approx(expected)
    assert set(np.round(outer, 9)) <= set(np.round(whole, 9))


def test_the_lowest_transition_has_no_predecessor():
    inner, _ = agreement.bracket_levels(IDEAL, agreement.INNER)
    moved = IDEAL.copy()
    moved[0] -= 0.1 * LSB
    outer = agreement.outer_levels(IDEAL, converted(inner, moved))
    assert outer == pytest.approx([IDEAL[0] - 3 / 16 * LSB])


@pytest.mark.parametrize("shift", [-0.3, -0.1, 0.0, 0.05, 0.1, 0.3])
def test_two_runs_place_as_the_whole_staircase_does(shift):
    moved = IDEAL.copy()
    moved[14] += shift * LSB
    moved[15] -= shift * LSB
    whole, _ = agreement.bracket_levels(IDEAL)
    expected = agreement.transistor_transitions(IDEAL, converted(whole, moved))
    inner, _ = agreement.bracket_levels(IDEAL, agreement.INNER)
    conversions = converted(inner, moved)
    conversions += converted(agreement.outer_levels(IDEAL, conversions), moved)
    found = agreement.transistor_transitions(IDEAL, conversions)
    assert [item.distance for item in found] == pytest.approx([item.distance for item in expected])
    assert [item.beyond for item in found] == [item.beyond for item in expected]


def test_inner_pair_found_with_vin_off_its_level():
    inner, _ = agreement.bracket_levels(IDEAL, agreement.INNER)
    conversions = [(time, level - 0.43e-3, code) for time, level, code in converted(inner, IDEAL)]
    results = agreement.transistor_transitions(IDEAL, conversions)
    assert max(item.distance for item in results) == pytest.approx(1 / 16 + 0.43e-3 / LSB)
