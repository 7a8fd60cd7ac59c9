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
    # The first word after reset is dropped, and each later one comes out
    # two cycles after the cycle that drove it.
    therms = [encoder.thermometer(count) for count in (5, 9, 31, 0, 17, 2)]
    assert list(encoder.pipeline(therms)) == [(0, 0), (0, 0), (0, 0), (9, 1), (31, 1), (0, 1)]


def test_valid_after_reset():
    # Reset held over the edges ending cycles 4 and 5: the outputs clear in
    # the cycle after, the word of cycle 6 is dropped, and valid rises with
    # the third edge after release.
    therms = [encoder.thermometer(count) for count in range(1, 12)]
    rst_n = [1, 1, 1, 1, 0, 0, 1, 1, 1, 1, 1]
    assert list(encoder.pipeline(therms, rst_n)) == [
        (0, 0), (0, 0), (0, 0), (2, 1), (3, 1), (0, 0), (0, 0), (0, 0), (0, 0),
        (8, 1), (9, 1)]


def test_one_cycle_reset_drops_a_word():
    therms = [encoder.thermometer(count) for count in range(1, 10)]
    rst_n = [1, 1, 1, 0, 1, 1, 1, 1, 1]
    assert list(encoder.pipeline(therms, rst_n)) == [
        (0, 0), (0, 0), (0, 0), (2, 1), (0, 0), (0, 0), (0, 0), (6, 1), (7, 1)]


def test_valid_never_rises_in_reset():
    therms = [encoder.thermometer(31)] * 6
    assert all(valid == 0 for _, valid in encoder.pipeline(therms, [0] * 6))


def test_vectors_round_trip(tmp_path):
    path = tmp_path / "vectors.txt"
    encoder.main(["vectors", str(path)])
    rows = encoder.read_vectors(path)
    assert len(rows) >= 1000
    full = encoder.thermometer(encoder.WIDTH)
    assert rows[:4] == [(full, 1, 0, 0), (0, 1, 0, 1), (1, 1, 1, 1), (3, 1, 2, 1)]
    assert all(row.code == encoder.encode(row.therm) for row in rows if row.valid)


def test_vectors_hold_resets(tmp_path):
    # Each reset cycle clears its own line and the line before it, and the
    # line after it drops its word, as does the first line of the bench.
    rows = encoder.vectors(encoder.stimulus())
    resets = [index for index, row in enumerate(rows) if not row.rst_n]
    assert resets
    cleared = {0} | {index for reset in resets for index in (reset - 1, reset, reset + 1)}
    assert {index for index, row in enumerate(rows) if not row.valid} == cleared
    assert all(row.code == 0 for row in rows if not row.valid)


def test_check_command(tmp_path, capsys):
    path = tmp_path / "vectors.txt"
    assert encoder.main(["vectors", str(path)]) == 0
    assert encoder.main(["check", str(path)]) == 0
    assert "vectors = " in capsys.readouterr().out


def test_word_after_reset_dropped_in_file(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("7fffffff 1 00 0\n00000003 1 00 0\n00000007 0 00 0\n"
                    "0000000f 1 00 0\n0000001f 1 05 1\n")
    assert [row.valid for row in encoder.read_vectors(path)] == [0, 0, 0, 0, 1]


@pytest.mark.parametrize("text, message", [
    ("00000003 1 02 1\n0000000g 1 01 1\n", "not hex"),
    ("00000003 1 02 1\n00000007 1 03\n", "expected 4 hex fields"),
    ("00000003 02\n", "expected 4 hex fields"),
    ("80000000 1 00 1\n", "out of range"),
    ("00000003 2 02 1\n", "out of range"),
    ("00000003 1 02 2\n", "out of range"),
    ("7fffffff 1 00 0\n00000003 1 05 1\n", "vectors.txt:2: .*disagrees with the model"),
    ("7fffffff 1 00 0\n00000003 1 02 0\n", "vectors.txt:2: .*disagrees with the model"),
    ("7fffffff 1 00 0\n00000003 0 02 1\n", "vectors.txt:2: .*disagrees with the model"),
    ("7fffffff 1 00 0\n00000003 1 02 1\n00000007 0 03 1\n",
     "vectors.txt:2: .*disagrees with the model"),
    ("00000003 1 02 1\n", "vectors.txt:1: .*disagrees with the model"),
    ("7fffffff 1 00 0\n00000003 1 00 0\n00000007 0 00 0\n0000000f 1 04 1\n",
     "vectors.txt:4: .*disagrees with the model"),
    ("", "no vectors"),
])
def test_garbled_vectors_rejected(tmp_path, text, message):
    path = tmp_path / "vectors.txt"
    path.write_text(text)
    with pytest.raises(encoder.VectorFileError, match=message):
        encoder.read_vectors(path)
