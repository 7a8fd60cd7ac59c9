# ==============================================================================
# test_spectrum.py  dynamic figures against known records
# ==============================================================================

import math

import numpy as np
import pytest

from keaflash import spectrum
from keaflash.spectrum import SpectrumError
from keaflash.thresholds import IDEAL

SAMPLES = 4096
CYCLES  = 103
CENTRE  = 0.84375
SWING   = 0.2


def phase(cycles=CYCLES, samples=SAMPLES):
    return 2 * np.pi * cycles * np.arange(samples) / samples


def quantised_sine(cycles=CYCLES):
    vin = CENTRE + SWING * np.sin(phase(cycles))
    return np.sum(vin[:, None] > IDEAL, axis=1)


def tone(level_dbc, cycles):
    return 10 ** (level_dbc / 20) * np.sin(phase(cycles))


def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# ------------------------------------------------------------------------------
# Ideal 5-bit quantiser
# ------------------------------------------------------------------------------
# The 6.02 N + 1.76 dB rule takes the error as uniform over one LSB. With 103
# cycles coprime to 4096 points, the record samples 4096 evenly spaced phases
# of the sine, and the 5-bit error is 4 % above LSB^2 / 12 while the outer
# codes hold the fundamental at 15.9 rather than 16 LSB. Together they give
# 31.65 dB, which a grid of 2^20 phases also gives. 0.5 dB allows for that
# departure from the rule and fails a factor of 2 in error power.

def test_ideal_quantiser_sinad():
    figures = spectrum.analyse(quantised_sine(), CYCLES, SAMPLES)
    assert figures.sinad_db == pytest.approx(6.02 * 5 + 1.76, abs=0.5)
    assert figures.sinad_db == pytest.approx(31.65, abs=0.01)
    assert figures.enob == pytest.approx(4.97, abs=0.01)
    assert figures.snr_db > figures.sinad_db
    assert figures.sfdr_db > figures.sinad_db


def test_ideal_quantiser_has_no_leakage():
    bins, levels = spectrum.spectrum_db(quantised_sine(), CYCLES)
    assert levels[CYCLES] == 0.0
    assert levels[CYCLES - 1] < spectrum.LEAKAGE_DBC - 30
    assert levels[CYCLES + 1] < spectrum.LEAKAGE_DBC - 30
    assert bins.size == SAMPLES // 2 + 1


def test_full_scale_reference():
    # The fundamental of the quantised sine is 15.9 of 16 LSB.
    _, levels = spectrum.spectrum_db(quantised_sine(), full_scale=16)
    assert levels[CYCLES] == pytest.approx(20 * math.log10(15.905 / 16), abs=0.01)


# ------------------------------------------------------------------------------
# Planted tones
# ------------------------------------------------------------------------------
# These records hold no noise, so every figure is exact.

def test_third_harmonic():
    record = np.sin(phase()) + tone(-40, 3 * CYCLES)
    figures = spectrum.analyse(record, CYCLES, SAMPLES)
    assert figures.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert figures.sinad_db == pytest.approx(40.0, abs=0.01)
    assert figures.snr_db > 200
    assert figures.spurs[0] == (3 * CYCLES, pytest.approx(-40.0, abs=0.01))


def test_harmonic_and_spur():
    # A spur outside the harmonics counts as noise.
    spur = 500
    record = np.sin(phase()) + tone(-40, 3 * CYCLES) + tone(-45, spur)
    figures = spectrum.analyse(record, CYCLES, SAMPLES)
    sinad = -10 * math.log10(10 ** -4.0 + 10 ** -4.5)
    assert spur not in figures.harmonic_bins
    assert figures.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert figures.snr_db == pytest.approx(45.0, abs=0.01)
    assert figures.sinad_db == pytest.approx(sinad, abs=0.01)
    assert figures.enob == pytest.approx((sinad - 1.76) / 6.02, abs=0.002)


def test_spur_above_harmonic_sets_sfdr():
    record = np.sin(phase()) + tone(-50, 2 * CYCLES) + tone(-35, 777)
    figures = spectrum.analyse(record, CYCLES, SAMPLES)
    assert figures.sfdr_db == pytest.approx(35.0, abs=0.01)
    assert figures.snr_db == pytest.approx(35.0, abs=0.01)


def test_folded_harmonic():
    # 2 x 27 = 54 folds to bin 64 - 54 = 10.
    samples, cycles = 64, 27
    record = np.sin(phase(cycles, samples)) + 0.01 * np.sin(phase(2 * cycles, samples))
    figures = spectrum.analyse(record, cycles, samples)
    assert figures.harmonic_bins[0] == 10
    assert figures.spurs[0][0] == 10
    assert figures.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert figures.snr_db > 200


def test_harmonics_on_dc_and_signal_left_out():
    # For 3 cycles in 8 points, orders 5 and 6 repeat bins 1 and 2, order 7
    # lands on the signal and order 8 on DC.
    assert spectrum.harmonic_bins(3, 8) == (2, 1, 4)
    assert spectrum.harmonic_bins(CYCLES, SAMPLES) == tuple(order * CYCLES for order in range(2, 11))


# ------------------------------------------------------------------------------
# Rejected records
# ------------------------------------------------------------------------------

def test_wrong_length():
    with pytest.raises(SpectrumError, match="holds 4095 samples, expected 4096"):
        spectrum.analyse(quantised_sine()[:-1], CYCLES, SAMPLES)


def test_fractional_cycles():
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.analyse(np.sin(phase(103.5)), 103.5, SAMPLES)


def test_half_cycle_leaks():
    with pytest.raises(SpectrumError, match="leakage limit|not the signal bin"):
        spectrum.analyse(np.sin(phase(103.5)), CYCLES, SAMPLES)


def test_leakage_limit_on_neighbour():
    record = np.sin(phase()) + tone(-25, CYCLES + 1)
    with pytest.raises(SpectrumError, match="bin 104 lies at -25.0 dBc"):
        spectrum.analyse(record, CYCLES, SAMPLES)


def test_cycles_sharing_a_factor():
    with pytest.raises(SpectrumError, match="share the factor 8"):
        spectrum.analyse(np.sin(phase(104)), 104, SAMPLES)


def test_wrong_cycles():
    with pytest.raises(SpectrumError, match="largest bin is 103, not the signal bin 101"):
        spectrum.analyse(quantised_sine(), 101, SAMPLES)


def test_nan_sample():
    record = np.sin(phase())
    record[17] = np.nan
    with pytest.raises(SpectrumError, match="sample 17 is nan"):
        spectrum.analyse(record, CYCLES, SAMPLES)


def test_infinite_sample():
    record = np.sin(phase())
    record[5] = np.inf
    with pytest.raises(SpectrumError, match="not a finite number"):
        spectrum.analyse(record, CYCLES, SAMPLES)


def test_no_signal():
    with pytest.raises(SpectrumError, match="no signal"):
        spectrum.analyse(np.zeros(SAMPLES), CYCLES, SAMPLES)


# ------------------------------------------------------------------------------
# Record file and command line
# ------------------------------------------------------------------------------

def test_read_record(tmp_path):
    path = write_lines(tmp_path / "codes.txt", quantised_sine())
    assert np.array_equal(spectrum.read_record(path), quantised_sine())


def test_non_numeric_line(tmp_path):
    lines = list(quantised_sine())
    lines[41] = "x"
    path = write_lines(tmp_path / "codes.txt", lines)
    with pytest.raises(SpectrumError, match=r"codes.txt:42: not a number: 'x'"):
        spectrum.read_record(path)


def test_nan_line(tmp_path):
    lines = list(quantised_sine())
    lines[9] = "nan"
    path = write_lines(tmp_path / "codes.txt", lines)
    with pytest.raises(SpectrumError, match=r"codes.txt:10: 'nan' is not a finite number"):
        spectrum.read_record(path)


def test_empty_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(SpectrumError, match="no samples"):
        spectrum.read_record(path)


def test_command_line(tmp_path, capsys):
    path = write_lines(tmp_path / "codes.txt", quantised_sine())
    assert spectrum.main([str(path), "--cycles", "103", "--length", "4096"]) == 0
    output = capsys.readouterr().out
    assert "SINAD     31.65 dB" in output
    assert "   309   -44.91  3" in output


def test_command_line_error(tmp_path, capsys):
    path = write_lines(tmp_path / "codes.txt", quantised_sine())
    assert spectrum.main([str(path), "--cycles", "103", "--length", "1024"]) == 1
    assert "expected 1024" in capsys.readouterr().err
