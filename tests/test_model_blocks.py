# ==============================================================================
# test_model_blocks.py  readers of the model's block runs
# ==============================================================================

import math

import numpy as np
import pytest

from keaflash import decks, model, model_bench, model_blocks
from keaflash.decks import DeckError
from keaflash.linearity import CaptureError

LSB = model.LSB
IDEAL = model.IDEAL
SWEEP = np.round(np.arange(0.60, 1.1005, 0.001), 6)


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def dc_columns(thresholds, gains, commons, sweep=SWEEP):
    columns = {"v(v-sweep)": sweep}
    for index, (level, gain) in enumerate(zip(thresholds, gains)):
        columns[f"d{index}"] = 0.2 * np.tanh(gain * (sweep - level) / 0.2)
    for index, common in enumerate(commons):
        columns[f"c{index}"] = common + 0.1 * (sweep - 0.85)
    return columns


def transfer(tmp_path, thresholds=IDEAL, gains=None):
    gains = np.full(31, 3.0) if gains is None else gains
    path = write_columns(tmp_path / "model_dc.dat", dc_columns(thresholds, gains, np.linspace(0.8, 1.0, 31)))
    return model_blocks.read_dc(path)


# ------------------------------------------------------------------------------
# DC transfer and sources
# ------------------------------------------------------------------------------

def test_dc_transfer_gives_transitions_gains_and_common_levels(tmp_path):
    gains = np.linspace(3.5, 1.8, 31)
    thresholds = IDEAL + 1e-3 * np.sin(np.arange(31))
    result = transfer(tmp_path, thresholds, gains)
    assert np.allclose(result.thresholds, thresholds, atol=2e-6)
    assert np.allclose(result.gains, gains, rtol=2e-3)
    commons = np.linspace(0.8, 1.0, 31) + 0.1 * (thresholds - 0.85)
    assert np.allclose(result.common_levels, commons, atol=1e-6)


def test_dc_transfer_with_a_swapped_output_fails(tmp_path):
    columns = dc_columns(IDEAL, np.full(31, 3.0), np.full(31, 0.9))
    columns["d7"] = -columns["d7"]
    with pytest.raises(CaptureError, match="sign is swapped"):
        model_blocks.read_dc(write_columns(tmp_path / "model_dc.dat", columns))


def test_dc_transfer_without_common_levels_fails(tmp_path):
    columns = dc_columns(IDEAL, np.full(31, 3.0), np.full(31, 0.9))
    del columns["c30"]
    with pytest.raises(CaptureError, match="column c30 missing"):
        model_blocks.read_dc(write_columns(tmp_path / "model_dc.dat", columns))


def source_log(resistances):
    return "\n".join(f"source {k} {value:g}" for k, value in enumerate(resistances, start=1))


def test_sources_read_in_slice_order():
    resistances = np.where(np.arange(1, 32) % 2, 20e3, 6e3) * np.linspace(1, 0.4, 31)
    assert np.allclose(model_blocks.read_sources(source_log(resistances)), resistances, rtol=1e-5)


@pytest.mark.parametrize("text, message", [
    (source_log(np.full(30, 5e3)), r"no result for T\(31\)"),
    (source_log(np.full(31, 5e3)).replace("source 4 5000", "source 4 5k"), "unreadable line"),
    (source_log(np.full(31, 5e3)).replace("source 9 5000", "source 9 -5000"), r"T\(9\) is -5000"),
])
def test_bad_sources_fail(text, message):
    with pytest.raises(DeckError, match=message):
        model_blocks.read_sources(text)


# ------------------------------------------------------------------------------
# Held levels and droops on the array
# ------------------------------------------------------------------------------

def test_stimulus_holds_each_level_at_its_edge_and_falls_through_the_droops():
    levels = model_blocks.CENTRES
    droops = np.array([0.70, 0.80])
    points, end = model_blocks.static_stimulus(levels, droops)
    times, values = np.array(points).T
    assert np.all(np.diff(times) > 0)
    edges = decks.FIRST + np.arange(model_blocks.LEAD_IN + levels.size + 2 * droops.size) * decks.PERIOD
    edges = edges + model_blocks.CLOCK_DELAY
    held = edges[model_blocks.LEAD_IN:model_blocks.LEAD_IN + levels.size]
    assert np.allclose(np.interp(held - 0.1e-9, times, values), levels)
    assert np.allclose(np.interp(held - 1.5e-9, times, values), levels)
    # each droop follows a conversion at rest, 80 mV above its edge level
    rests, fallen = edges[-4::2], edges[-3::2]
    assert np.allclose(np.interp(rests, times, values), droops + 80e-3)
    assert np.allclose(np.interp(fallen, times, values), droops)
    slope = (np.interp(fallen + 0.1e-9, times, values) - np.interp(fallen - 0.1e-9, times, values)) / 0.2e-9
    assert np.allclose(slope, -50e6)
    assert np.allclose(np.interp(fallen - 1.6e-9, times, values), droops + 80e-3)
    assert np.allclose(np.interp(fallen - 1.8e-9, times, values), droops + 80e-3)
    assert np.allclose(np.interp(fallen + 0.25e-9, times, values), droops - 12.5e-3)
    assert end > fallen[-1]


def test_edge_threshold_from_a_scaled_and_shifted_transfer(tmp_path):
    dc = transfer(tmp_path)
    # latch input at the edge 0.7 times the DC transfer, less 1 mV
    index = 0
    vin = model_blocks.CENTRES[:3]
    readings = 0.7 * dc.at(index, vin) - 1e-3
    level, gain = model_blocks.edge_threshold(index, vin, readings, dc)
    shift = 0.2 * math.atanh(1e-3 / 0.7 / 0.2) / 3.0
    assert level == pytest.approx(IDEAL[0] + shift, abs=2e-6)
    assert gain == pytest.approx(0.7 * 3.0, rel=5e-3)


def test_edge_threshold_with_a_falling_reading_fails(tmp_path):
    dc = transfer(tmp_path)
    vin = model_blocks.CENTRES[4:7]
    with pytest.raises(DeckError, match=r"latch input of T\(5\) falls"):
        model_blocks.edge_threshold(4, vin, -dc.at(4, vin), dc)


def test_droop_transition_between_the_cases_that_bracket_it():
    at_edge = np.array([0.80, 0.775, 0.825, 0.85])
    readings = 2.0 * (at_edge - 0.8135)
    assert model_blocks.droop_transition(3, at_edge, readings) == pytest.approx(0.8135)


def test_droop_transition_outside_the_cases_fails():
    at_edge = np.array([0.80, 0.825, 0.85])
    with pytest.raises(DeckError, match=r"T\(4\) under the droop crosses zero 0 times"):
        model_blocks.droop_transition(3, at_edge, 2.0 * (at_edge - 0.9))


def static_run(tmp_path, dc, shift, droops, lags, gain_ratio=0.7):
    """Capture of the array run: each slice reads a delayed VIN through its edge transfer."""
    levels = model_blocks.CENTRES
    points, end = model_blocks.static_stimulus(levels, droops)
    times, values = np.array(points).T
    time = np.arange(0, end, 5e-12)
    vin = np.interp(time, times, values)
    phase = (time - decks.FIRST) % decks.PERIOD
    clkl = np.where((time >= decks.FIRST - 0.01e-9) & (phase < decks.PERIOD / 2), 1.08, 0.0)
    clkl = np.convolve(clkl, np.ones(10) / 10, mode="same")
    columns = {"time": time, "clkl": clkl, "vin": vin, "vdda": np.full(time.size, 1.08),
               "vssa": np.zeros(time.size)}
    for index in range(31):
        lagged = np.interp(time - lags[index], time, vin)
        columns[f"d{index}"] = gain_ratio * dc.at(index, lagged) - shift[index]
    return write_columns(tmp_path / "model_static.dat", columns)


def test_static_run_gives_edge_thresholds_and_droop_levels(tmp_path):
    dc = transfer(tmp_path)
    shift = np.linspace(-1e-3, 1e-3, 31)
    lags = model.by_kind(0.6e-9, 0.85e-9, 0.7e-9)
    path = static_run(tmp_path, dc, shift, model_blocks.DROOPS, lags)
    result = model_blocks.read_static(path, dc, model_blocks.CENTRES, model_blocks.DROOPS)
    expected = IDEAL + 0.2 * np.arctanh(shift / 0.7 / 0.2) / 3.0
    assert np.allclose(result.thresholds, expected, atol=0.05e-3)
    assert np.allclose(result.gains, 2.1, rtol=0.02)
    assert result.slew == pytest.approx(50e6, rel=0.01)
    apertures = (result.droop_levels - result.thresholds) / result.slew
    assert np.allclose(apertures, -lags, atol=15e-12)


def test_static_run_with_a_missing_level_fails(tmp_path):
    dc = transfer(tmp_path)
    path = static_run(tmp_path, dc, np.zeros(31), np.array([]), np.zeros(31))
    with pytest.raises(DeckError, match="latch clock edges"):
        model_blocks.read_static(path, dc, model_blocks.CENTRES, model_blocks.DROOPS)


# ------------------------------------------------------------------------------
# Latch offsets, decision delays and deadline
# ------------------------------------------------------------------------------

T0, TAU, DEADLINE = 0.6e-9, 0.1e-9, 1.35e-9


def latch_delay(overdrive):
    with np.errstate(divide="ignore"):
        return T0 + TAU * np.log(LSB / 2 / np.abs(overdrive))


def offset_run(tmp_path, offsets, ratio=0.8, steps=model_blocks.OFFSET_STEPS,
               window=model_blocks.OFFSET_WINDOW, clkd_delay=0.1e-9):
    """Log and capture of the bisection on latches with a known offset, delay law and deadline.

    A latch decides high where ratio x is above its offset, after the law's
    delay from its clock edge; a decision later than the deadline leaves
    the SR latch on its previous bit.
    """
    low = np.full(31, -window)
    high = np.full(31, window)
    middle = np.zeros(31)
    lines, sources, decisions = [], [], []
    for step in range(steps):
        sources.append(middle.copy())
        split = np.where(ratio * middle > offsets, 0.9, -0.9)
        decisions.append(split > 0)
        lines += [f"step {step} {index} {middle[index]:.9g} {split[index]:g}" for index in range(31)]
        if steps <= model_blocks.OFFSET_STEPS or step > 0:
            high = np.where(split > 0, middle, high)
            low = np.where(split > 0, low, middle)
        middle = (low + high) / 2
    sources, decisions = np.array(sources), np.array(decisions)

    time = np.arange(0, model_blocks.OFFSET_FIRST + steps * decks.PERIOD, 5e-12)
    edges = 0.65e-9 + np.arange(steps) * decks.PERIOD
    clkl = np.zeros(time.size)
    clkd = np.zeros(time.size)
    for edge in edges:
        clkl[(time >= edge) & (time < edge + 1.25e-9)] = 1.08
        clkd[(time >= edge + clkd_delay) & (time < edge + clkd_delay + 1.25e-9)] = 1.08
    columns = {"time": time, "clkl": clkl, "clkd": clkd,
               "vdda": np.full(time.size, 1.08), "vssa": np.zeros(time.size)}
    step_of = np.clip(np.searchsorted(edges - 1.2e-9, time) - 1, 0, steps - 1)
    for index in range(31):
        columns[f"e{index}"] = ratio * sources[step_of, index]
        q = np.zeros(time.size)
        bit = 0
        for step, edge in enumerate(edges):
            delay = latch_delay(ratio * sources[step, index] - offsets[index])
            new = int(decisions[step, index])
            at = edge + (delay if delay <= DEADLINE else 0)
            if delay <= DEADLINE and new != bit:
                bit = new
            q[time >= at] = bit
        columns[f"q{index}"] = 1.08 * q
        columns[f"qb{index}"] = 1.08 * (1 - np.interp(time + 0.03e-9, time, q))
    return "\n".join(lines), write_columns(tmp_path / "latch_offsets.dat", columns)


def test_offsets_read_at_the_clock_edge(tmp_path):
    offsets = np.linspace(-9e-3, 11e-3, 31)
    text, path = offset_run(tmp_path, offsets)
    measured = model_blocks.read_offsets(text, path).offsets
    step = 2 * model_blocks.OFFSET_WINDOW / 2 ** model_blocks.OFFSET_STEPS
    assert np.all(np.abs(measured - offsets) <= 0.8 * step / 2 + 1e-9)
    assert np.corrcoef(measured, offsets)[0, 1] > 0.999


def test_offset_at_the_window_edge_fails(tmp_path):
    offsets = np.zeros(31)
    offsets[12] = 20e-3
    text, path = offset_run(tmp_path, offsets, ratio=1.0)
    with pytest.raises(DeckError, match=r"latch of T\(13\) reached the edge"):
        model_blocks.read_offsets(text, path)


def test_offsets_with_a_missing_decision_fail(tmp_path):
    text, path = offset_run(tmp_path, np.zeros(31))
    text = "\n".join(line for line in text.splitlines() if line != text.splitlines()[100])
    with pytest.raises(DeckError, match="no decision"):
        model_blocks.read_offsets(text, path)


def deadline_run(tmp_path, clkd_delay=0.1e-9):
    offsets = np.linspace(-0.3e-3, 0.3e-3, 31)
    steps = model_blocks.DEADLINE_STEPS
    text, path = offset_run(tmp_path, offsets, steps=steps, clkd_delay=clkd_delay)
    return model_blocks.read_offsets(text, path, steps)


def test_law_and_deadline_from_the_decisions(tmp_path):
    run = deadline_run(tmp_path)
    assert np.count_nonzero(run.tests & ~run.taken) > 0
    assert run.latest() == pytest.approx(DEADLINE, abs=0.07e-9)
    assert run.latest() <= DEADLINE + 5e-12
    law = model_blocks.regeneration(run)
    assert law.tau == pytest.approx(TAU, rel=0.05)
    assert law.t0 == pytest.approx(T0, abs=0.02e-9)
    assert law.t_available == pytest.approx(run.latest())
    # the encoder clock a period after the latch clock takes THERM later
    assert run.capture == pytest.approx(decks.PERIOD + 0.1e-9 - model_blocks.SETUP_SLOW, abs=0.01e-9)


def test_encoder_clock_before_the_deadline_bounds_it(tmp_path):
    # CLKD rising at the latch reset edge, as the encoder clock fault puts it
    run = deadline_run(tmp_path, clkd_delay=1.27e-9)
    assert run.capture == pytest.approx(1.27e-9 - model_blocks.SETUP_SLOW, abs=0.01e-9)
    assert model_blocks.regeneration(run).t_available == pytest.approx(run.capture)


def test_a_run_that_never_lost_a_bit_bounds_the_deadline_from_below():
    tests = np.ones((31, 4), dtype=bool)
    overdrives = np.tile([6e-3, -2e-3, 0.6e-3, -0.2e-3], (31, 1))
    run = model_blocks.LatchRun(np.zeros(31), overdrives, tests, latch_delay(overdrives), tests, tests, 2.3e-9)
    assert model_blocks.regeneration(run).t_available == pytest.approx(latch_delay(0.2e-3))


def test_too_few_decisions_for_the_law_fail():
    tests = np.zeros((31, 4), dtype=bool)
    tests[0] = True
    overdrives = np.tile([6e-3, -2e-3, 0.6e-3, -0.2e-3], (31, 1))
    run = model_blocks.LatchRun(np.zeros(31), overdrives, tests, latch_delay(overdrives), tests, tests, 2.3e-9)
    with pytest.raises(DeckError, match="10 needed"):
        model_blocks.regeneration(run)


# ------------------------------------------------------------------------------
# Noise and the fixture's droops
# ------------------------------------------------------------------------------

def test_noise_referred_through_the_gain():
    text = "\n".join(f"noise {k} 0.9 3e-4 8e-4 2.0" for k in range(1, 32))
    noise = model_blocks.read_noise(text, np.full(31, 2.5))
    assert np.allclose(noise, math.hypot(3e-4, 4e-4) / 2.5)


def test_droop_shape_falls_through_each_droop_edge():
    times, values = np.array(model_blocks.slice_shape()).T
    assert np.all(np.diff(times) > 0)
    for n in range(1, model_blocks.DROOP_CASES + 1):
        edge = model_blocks.SLICE_FIRST + (2 * n - 1) * decks.PERIOD + model_blocks.SLICE_CLOCK_DELAY
        assert np.interp(edge, times, values) == pytest.approx(0, abs=1e-9)
        slope = (np.interp(edge + 0.1e-9, times, values) - np.interp(edge - 0.1e-9, times, values)) / 0.2e-9
        assert slope == pytest.approx(-50e6)
        assert np.interp(edge - 1.65e-9, times, values) == pytest.approx(80e-3)
        # the conversion before the droop holds its start
        assert np.interp(edge - decks.PERIOD, times, values) == pytest.approx(80e-3)
    assert values[-1] == 0


def droop_log(levels, above):
    return "\n".join(f"droop {n} {level:.7f} {0.9 if up else -0.9}"
                     for n, (level, up) in enumerate(zip(levels, above), start=1))


def droop_capture(tmp_path, levels):
    points = [(0.0, levels[0] + 80e-3)]
    for n, level in enumerate(levels, start=1):
        edge = model_blocks.SLICE_FIRST + (2 * n - 1) * decks.PERIOD + model_blocks.SLICE_CLOCK_DELAY
        points += [(edge - 1.6e-9, level + 80e-3), (edge + 0.95e-9, level - 47.5e-3),
                   (edge + 1.05e-9, (levels[n] if n < len(levels) else level) + 80e-3)]
    times, values = np.array(points).T
    time = np.arange(0, times[-1], 5e-12)
    phase = (time - model_blocks.SLICE_FIRST - model_blocks.SLICE_CLOCK_DELAY) % decks.PERIOD
    started = time >= model_blocks.SLICE_FIRST + model_blocks.SLICE_CLOCK_DELAY - 1e-12
    clock = np.where((phase < 1.25e-9) & started, 1.08, 0.0)
    columns = {"time": time, "clkm": clock, "vin": np.interp(time, times, values),
               "vdda": np.full(time.size, 1.08), "vssa": np.zeros(time.size),
               "latch_input": np.zeros(time.size)}
    return write_columns(tmp_path / "model_slice.dat", columns)


def test_droop_transition_from_the_fixture_decisions(tmp_path):
    levels = [0.8200, 0.8180, 0.8190, 0.8195, 0.81925]
    path = droop_capture(tmp_path, levels)
    result = model_blocks.read_slice(droop_log(levels, [True, False, False, True, True]), path, 16)
    assert result.droop_level == pytest.approx(0.819125, abs=0.15e-3)
    assert result.slew == pytest.approx(50e6, rel=1e-3)


def test_droops_all_one_way_fail(tmp_path):
    levels = [0.8200, 0.8180, 0.8170, 0.8165, 0.8160]
    path = droop_capture(tmp_path, levels)
    with pytest.raises(DeckError, match="every droop decided above"):
        model_blocks.read_slice(droop_log(levels, [True] * 5), path, 16)


def test_kind_correction_moves_every_slice_on_a_node_of_its_kind():
    thresholds = IDEAL.copy()
    lags = model.by_kind(0.6e-9, 0.9e-9, 0.8e-9)
    static = model_blocks.Static(thresholds, np.full(31, 2.0), thresholds - 50e6 * lags, 50e6)
    # the fixture puts T(17) 2.5 mV lower, 50 ps later, and T(16) 1 mV higher, 20 ps earlier
    slices = {16: model_blocks.SliceDroop(16, static.droop_levels[15] + 1e-3, 50e6),
              17: model_blocks.SliceDroop(17, static.droop_levels[16] - 2.5e-3, 50e6)}
    result = model_bench.timing(static, slices)
    assert result.corrections["interpolated"] == pytest.approx(-50e-12)
    assert result.corrections["direct"] == pytest.approx(20e-12)
    # the top slices T(29) and T(31) are interpolated, T(30) direct
    expected = -lags + model.by_node(20e-12, -50e-12)
    assert np.allclose(result.apertures, expected, atol=1e-15)
    assert result.apertures[29] == pytest.approx(-0.8e-9 + 20e-12)
    assert result.apertures[28] == pytest.approx(-0.8e-9 - 50e-12)


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------

def test_echoed_lines_by_slice():
    found = decks.echoed("noise 1 0.9 1e-4\nother 3\nnoise 2 0.8 2e-4\n", "noise", 2, "deck")
    assert found == {1: [0.9, 1e-4], 2: [0.8, 2e-4]}
    with pytest.raises(DeckError, match="unreadable"):
        decks.echoed("noise 1 0.9\n", "noise", 2, "deck")


def test_log_errors_find_a_missing_image():
    assert decks.log_errors("ok\nError: bad\nUnable to open encoder.vvp\n") == [
        "Error: bad", "Unable to open encoder.vvp"]
    assert decks.log_errors("Note: fine\n") == []
