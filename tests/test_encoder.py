# ==============================================================================
# test_encoder.py  known answers of the encoder model
# ==============================================================================

import pytest

from keaflash import encoder


def word(bits):
    return int(bits.replace("_", ""), 2)


@pytest.mark.parametrize("count", [0, 1, 15, 16, 30, 31])
def test_clean_code(count):
    assert encoder.encode(encoder.thermometer(count)) == count


def test_zero_inside_ones():
    # ones 0 to 19, hole at 10
    therm = word("0000000000_0_1111111110_1111111111")
    assert encoder.correct_bubbles(therm) == encoder.thermometer(20)
    assert encoder.encode(therm) == 20


def test_one_inside_zeros():
    assert encoder.encode(encoder.thermometer(7) | 1 << 20) == 7


def test_window_reaches_one_place():
    # Each answer moves if the majority window is off by one either way.
    top = encoder.thermometer(12)
    assert encoder.encode(top | 1 << 13) == 13
    assert encoder.encode(top | 1 << 14) == 12
    assert encoder.encode(top ^ 1 << 10) == 11
    assert encoder.encode(top ^ 1 << 9) == 12


def test_ends():
    assert encoder.encode(0b10) == 1
    assert encoder.encode(encoder.thermometer(31) ^ 1 << 29) == 30
    assert encoder.encode(encoder.thermometer(31) ^ 1) == 31


def test_single_bubbles_within_one_lsb():
    for therm in encoder.single_bubbles():
        assert abs(encoder.encode(therm) - bin(therm).count("1")) <= 1


def test_two_cycle_latency():
    therms = [encoder.thermometer(count) for count in (5, 9, 31, 0, 17)]
    assert list(encoder.pipeline(therms)) == [0, 0, 5, 9, 31]


def test_vectors_round_trip(tmp_path):
    path = tmp_path / "vectors.txt"
    encoder.main(["vectors", str(path)])
    pairs = encoder.read_vectors(path)
    assert len(pairs) >= 1000
    assert pairs[:3] == [(0, 0), (1, 1), (3, 2)]


@pytest.mark.parametrize("text, message", [
    ("00000003 02\n0000000g 01\n", "not hex"),
    ("00000003 02\n00000007\n", "expected 2 hex fields"),
    ("80000000 00\n", "out of range"),
    ("00000003 05\n", "disagrees with the model"),
    ("", "no vectors"),
])
def test_garbled_vectors_rejected(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(encoder.VectorFileError, match=message):
        encoder.read_vectors(path)
