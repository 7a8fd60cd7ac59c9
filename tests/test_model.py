# ==============================================================================
# test_model.py  behavioural model against the ideal quantiser
# ==============================================================================

import dataclasses
import json
import math
import re

import numpy as np
import pytest

from keaflash import model, spectrum
from keaflash.linearity import CaptureError
from keaflash.model import LSB, ModelError, ParameterError, Regeneration
from keaflash.thresholds import IDEAL

SINE, INSTANTS = model.coherent_sine()


def sinad(parameters, seed=model.SEED):
    codes = model.convert(parameters, SINE, INSTANTS, seed=seed).codes
    return spectrum.analyse(codes, model.CYCLES, model.SAMPLES).sinad_db


def with_changes(**changes):
    return dataclasses.replace(model.ideal_parameters(), **changes)


def one_slice(k, value, base=0.0):
    values = np.full(model.SLICES, base)
    values[k - 1] = value
    return values


def levels_at(levels):
    """VIN held at one level a conversion, sampled on the nominal edges."""
    levels = np.asarray(levels, dtype=float)
    return lambda time: levels[np.rint(np.asarray(time) * model.RATE).astype(int)]


@pytest.fixture(scope="module")
def ideal_sinad():
    return sinad(model.ideal_parameters())


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------

def test_sine_stimulus():
    assert SINE.frequency == pytest.approx(10.059e6, abs=1e3)
    assert SINE(INSTANTS).min() == pytest.approx(0.64375, abs=1e-6)
    assert SINE(INSTANTS).max() == pytest.approx(1.04375, abs=1e-6)
    assert model.CENTRE == 0.84375


def test_ideal_codes():
    # The first sample lies exactly on T(16), an overdrive that never
    # resolves, and the latch keeps its initial low state as the ideal
    # quantiser's VIN > T(16) does.
    conversion = model.convert(model.ideal_parameters(), SINE, INSTANTS)
    ideal = np.sum(SINE(INSTANTS)[:, None] > IDEAL, axis=1)
    assert np.array_equal(conversion.codes, ideal)
    assert conversion.unresolved == 1
    assert np.array_equal(conversion.therms, (1 << ideal) - 1)


def test_ideal_sinad(ideal_sinad):
    assert ideal_sinad == pytest.approx(6.02 * 5 + 1.76, abs=0.5)
    assert ideal_sinad == pytest.approx(31.65, abs=0.01)


def test_ideal_level_in_dbfs():
    codes = model.convert(model.ideal_parameters(), SINE, INSTANTS).codes
    _, levels = spectrum.spectrum_db(codes, full_scale=model.FULL_SCALE)
    assert levels[model.CYCLES] == pytest.approx(-0.05, abs=0.01)


def test_ideal_transitions():
    transitions = model.transitions(model.ideal_parameters())
    assert np.allclose(transitions, IDEAL, rtol=0, atol=1e-12)
    dnl, inl = model.endpoint_linearity(transitions)
    assert np.allclose(dnl, 0, atol=1e-9)
    assert np.allclose(inl, 0, atol=1e-9)


# ------------------------------------------------------------------------------
# Apertures
# ------------------------------------------------------------------------------

def test_slice_kinds():
    assert model.KINDS[:4] == ("interpolated", "direct", "interpolated", "direct")
    assert model.KINDS[27:] == ("direct", "top", "top", "top")
    assert model.KINDS.count("direct") == 14
    assert model.KINDS.count("interpolated") == 14


def test_negative_aperture_samples_early():
    # A ramp through T(16) at t = 0, read by T(16) 100 ps early and late.
    ramp = lambda time: IDEAL[15] + 1e7 * np.asarray(time)
    early = with_changes(apertures=one_slice(16, -100e-12))
    late = with_changes(apertures=one_slice(16, 100e-12))
    assert model.convert(early, ramp, [0.0]).codes[0] == 15
    assert model.convert(late, ramp, [0.0]).codes[0] == 16


def test_common_aperture_shifts_only(ideal_sinad):
    shifted = with_changes(apertures=np.full(model.SLICES, 0.3e-9))
    assert sinad(shifted) == pytest.approx(ideal_sinad, abs=0.05)


def test_skew_between_kinds(ideal_sinad):
    # 0.3 ns against a slope of up to 12.6 mV/ns moves an interpolated
    # decision by up to 0.3 LSB. To first order the 14 interpolated slices
    # add 0.021 LSB^2 to the 0.087 LSB^2 of quantisation error, about half
    # of which lies along the sine's derivative and reads as a phase shift
    # of the signal, so SINAD falls by about 0.5 dB.
    skewed = with_changes(apertures=model.by_kind(direct=0.0, interpolated=0.3e-9, top=0.0))
    loss = ideal_sinad - sinad(skewed)
    assert 0.3 < loss < 1.0


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_of_one_lsb(ideal_sinad):
    # Independent noise of sigma in every slice gives the code a variance of
    # about sigma / sqrt(pi) LSB at 1 LSB spacing, 0.56 LSB^2, so SINAD falls
    # to near 10 log10(128 / 0.56) = 23.6 dB.
    noisy = with_changes(noise=np.full(model.SLICES, LSB))
    value = sinad(noisy)
    assert value == pytest.approx(23.6, abs=1.0)
    assert ideal_sinad - value > 6


def test_noise_seed_is_fixed():
    noisy = with_changes(noise=np.full(model.SLICES, LSB))
    first = model.convert(noisy, SINE, INSTANTS, seed=7).codes
    again = model.convert(noisy, SINE, INSTANTS, seed=7).codes
    other = model.convert(noisy, SINE, INSTANTS, seed=8).codes
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ------------------------------------------------------------------------------
# Regeneration
# ------------------------------------------------------------------------------

SLOW = Regeneration(t0=0.5e-9, tau=0.2e-9, v_ref=LSB / 2, t_available=1.0e-9)


def test_delay_law():
    assert SLOW.delay(LSB / 2) == pytest.approx(0.5e-9)
    assert SLOW.delay(-LSB / 2 / math.e) == pytest.approx(0.7e-9)
    assert SLOW.delay(0.0) == math.inf
    smallest = LSB / 2 * math.exp(-2.5)
    assert SLOW.resolved(1.01 * smallest) and not SLOW.resolved(0.99 * smallest)


def test_unresolved_latch_holds():
    # t_available leaves 2.5 tau after t0, so T(16) resolves above 0.51 mV
    # of overdrive. Steps of 0.2 mV keep the previous conversion's bit.
    slow = with_changes(regeneration=SLOW)
    steps = IDEAL[15] + np.array([5e-3, -0.2e-3, -5e-3, 0.2e-3])
    conversion = model.convert(slow, levels_at(steps), np.arange(4) / model.RATE)
    assert list(conversion.codes) == [16, 16, 15, 15]
    assert [int(word >> 15) & 1 for word in conversion.therms] == [1, 1, 0, 0]
    assert conversion.unresolved == 2


def test_initial_state_held():
    slow = with_changes(regeneration=SLOW)
    level = levels_at([IDEAL[15] + 0.2e-3])
    assert model.convert(slow, level, [0.0], initial=(1 << 16) - 1).codes[0] == 16
    assert model.convert(slow, level, [0.0], initial=(1 << 15) - 1).codes[0] == 15


def test_slow_latch_on_sine(ideal_sinad):
    slow = with_changes(regeneration=SLOW)
    conversion = model.convert(slow, SINE, INSTANTS)
    assert conversion.unresolved > 0
    assert spectrum.analyse(conversion.codes, model.CYCLES).sinad_db < ideal_sinad


# ------------------------------------------------------------------------------
# Latch offsets and static transfer
# ------------------------------------------------------------------------------

def test_latch_offset_through_gain():
    shifted = with_changes(latch_offsets=one_slice(20, LSB), gains=one_slice(20, 2.0, base=4.0))
    transitions = model.transitions(shifted)
    moved = (transitions - IDEAL) / LSB
    assert moved[19] == pytest.approx(0.5)
    assert np.allclose(np.delete(moved, 19), 0, atol=1e-9)
    dnl, _ = model.endpoint_linearity(transitions)
    assert dnl[18] == pytest.approx(0.5)
    assert dnl[19] == pytest.approx(-0.5)


def test_latch_offset_in_conversion():
    shifted = with_changes(latch_offsets=one_slice(20, LSB), gains=one_slice(20, 2.0, base=4.0))
    levels = IDEAL[19] + np.array([0.4, 0.6]) * LSB
    codes = model.convert(shifted, levels_at(levels), np.arange(2) / model.RATE).codes
    assert list(codes) == [19, 20]


def test_threshold_past_its_neighbour():
    # With T(10) 0.5 LSB above T(11), VIN between them leaves a bubble at
    # THERM[9], and the encoder's majority of three clears THERM[10] and sets
    # THERM[9]. The two slices then act as if swapped.
    crossed = with_changes(thresholds=IDEAL + one_slice(10, 1.5 * LSB))
    transitions = model.transitions(crossed)
    assert model.dc_code(crossed, IDEAL[10] + 0.25 * LSB) == 10
    assert np.array_equal(transitions, np.sort(crossed.thresholds))
    dnl, _ = model.endpoint_linearity(transitions)
    assert dnl[8:11] == pytest.approx([1.0, -0.5, -0.5])


def test_linearity_needs_31_transitions():
    with pytest.raises(CaptureError, match="need 31 transitions"):
        model.endpoint_linearity(IDEAL[:30])


def test_vin_must_be_vectorised():
    with pytest.raises(ModelError, match="VIN must take an array"):
        model.convert(model.ideal_parameters(), lambda time: [0.8, 0.9], INSTANTS[:4])


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def written(tmp_path, **changes):
    """A parameter file of the ideal set with entries replaced."""
    document = model.to_document(model.ideal_parameters(corner="slow_cold"))
    document.update(changes)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(document))
    return path


def test_round_trip(tmp_path):
    original = with_changes(latch_offsets=one_slice(3, 1e-3), apertures=model.by_kind(0, 20e-12, -15e-12),
                            noise=np.full(model.SLICES, 0.4e-3), corner="fast_hot")
    path = tmp_path / "fast_hot.json"
    model.write_parameters(path, original)
    restored = model.read_parameters(path)
    assert restored.corner == "fast_hot"
    assert restored.regeneration == original.regeneration
    for name in model.ARRAYS:
        assert np.array_equal(getattr(restored, name), getattr(original, name))
    assert "estimated by ngspice .noise" in json.loads(path.read_text())["units"]["noise"]


def test_table_labels_noise():
    assert "noise uV rms (.noise estimate)" in model.table(model.ideal_parameters())


@pytest.mark.parametrize("changes, message", [
    ({"gains": [1.0] * 30}, "gains must hold 31 entries, got 30"),
    ({"noise": [0.0] * 30 + [float("nan")]}, "noise of T(31) is nan, not a finite number"),
    ({"thresholds": list(IDEAL[:30]) + ["0.9"]}, "thresholds of T(31) is '0.9', not a number"),
    ({"apertures": None}, "apertures must be a list of 31 numbers"),
    ({"gains": [1.0] * 4 + [0.0] + [1.0] * 26}, "gains of T(5) is 0.0, it must be above zero"),
    ({"noise": [0.0] * 2 + [-1e-3] + [0.0] * 28}, "noise of T(3) is -0.001, it cannot be negative"),
    ({"regeneration": {"t0": 0, "tau": 0, "v_ref": LSB / 2, "t_available": 1e-9}},
     "regeneration tau is 0.0, it must be above zero"),
    ({"regeneration": {"t0": 0, "tau": 1e-12, "v_ref": LSB / 2}}, "regeneration must hold exactly"),
    ({"seed": 3}, "unknown entry seed"),
])
def test_invalid_file(tmp_path, changes, message):
    path = written(tmp_path, **changes)
    with pytest.raises(ParameterError) as error:
        model.read_parameters(path)
    assert str(error.value).startswith(f"{path}: ")
    assert message in str(error.value)


def test_missing_entry(tmp_path):
    document = model.to_document(model.ideal_parameters())
    del document["latch_offsets"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(document))
    with pytest.raises(ParameterError, match="missing latch_offsets"):
        model.read_parameters(path)


def test_not_json(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "typical",\n "gains": [1.0,,]}\n')
    with pytest.raises(ParameterError, match=r"parameters.json:2: not JSON"):
        model.read_parameters(path)


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="No such file"):
        model.read_parameters(tmp_path / "absent.json")


def test_direct_construction_is_checked():
    with pytest.raises(ParameterError, match=re.escape("gains of T(1) is -3.0")):
        with_changes(gains=one_slice(1, -3.0, base=1.0))
