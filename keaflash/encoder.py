# ==============================================================================
# encoder.py  reference model of the bubble-correcting encoder
# ==============================================================================

import argparse
import itertools
import random
import sys
from typing import NamedTuple

WIDTH      = 31
BITS       = 5
MASK       = (1 << WIDTH) - 1
LATENCY    = 2
VALID_EDGE = 3
SEED       = 4001


class VectorFileError(ValueError):
    pass


class Vector(NamedTuple):
    """One cycle of the bench: the inputs driven in it, and the outputs that
    the encoder holds LATENCY cycles later."""
    therm: int
    rst_n: int
    code: int
    valid: int


# ------------------------------------------------------------------------------
# Encoder equations
# ------------------------------------------------------------------------------

def thermometer(count):
    return (1 << count) - 1


def correct_bubbles(therm):
    below = ((therm << 1) | 1) & MASK
    above = therm >> 1
    return (below & therm) | (therm & above) | (below & above)


def bit(word, index):
    return (word >> index) & 1


def to_binary(clean):
    # Bit b is set for counts low to low + 2^b - 1. Index 31 reads as the
    # zero above the top.
    code = 0
    for position in range(BITS):
        step = 1 << position
        for low in range(step, WIDTH + 1, 2 * step):
            inside = bit(clean, low - 1) & (1 - bit(clean, low + step - 1))
            code |= inside << position
    return code


def encode(therm):
    return to_binary(correct_bubbles(therm))


def pipeline(therms, rst_n=None):
    """(code, valid) held during each cycle.

    A rising edge ends every cycle. rst_n gives the reset level of each cycle
    (default: 1 throughout): 0 clears the registers before the edge that ends
    the cycle and holds them clear through it, as the asynchronous reset does.
    Otherwise the edge loads therm into the input register and the code of
    the input register into the output register, except that the first edge
    after a release loads zeros into the input register: the word it would
    take was decided before that edge, by latches that may not have been
    clocked yet. The registers start from reset: code 0 and valid low. valid
    rises at the third edge after a release, once the output register holds
    a conversion sampled after it, and code is 0 while valid is low.
    """
    therm_q = 0
    code = 0
    started = 0
    loaded = 0
    valid = 0
    for therm, running in zip(therms, itertools.repeat(1) if rst_n is None else rst_n):
        yield code, valid
        if running:
            therm_q, code = therm if started else 0, encode(therm_q)
            started, loaded, valid = 1, started, loaded
        else:
            therm_q, code, started, loaded, valid = 0, 0, 0, 0, 0


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def clean_codes():
    return [thermometer(count) for count in range(WIDTH + 1)]


def single_bubbles():
    return [thermometer(count) ^ (1 << position)
            for count in range(WIDTH + 1)
            for position in range(WIDTH)]


def double_bubbles():
    words = []
    for count in range(WIDTH + 1):
        base = thermometer(count)
        for gap in (1, 2):
            for position in range(WIDTH - gap):
                words.append(base ^ (1 << position) ^ (1 << (position + gap)))
        for inside in range(count):
            for outside in range(count, WIDTH):
                if outside - inside <= 4:
                    words.append(base ^ (1 << inside) ^ (1 << outside))
    return words


def random_words(rng, length=600):
    words = [rng.getrandbits(WIDTH) for _ in range(length // 2)]
    for _ in range(length - len(words)):
        base = thermometer(rng.getrandbits(5) % (WIDTH + 1))
        words.append(base ^ (rng.getrandbits(WIDTH) & rng.getrandbits(WIDTH)
                             & rng.getrandbits(WIDTH)))
    return words


def latency_sequences(rng):
    full = thermometer(WIDTH)
    toggles = [0, full] * 8
    ramp = [thermometer(count) for count in range(WIDTH + 1)]
    ramp += ramp[-2::-1]
    shuffled = clean_codes()
    rng.shuffle(shuffled)
    return toggles + ramp + shuffled


def reset_sequences(rng):
    """Random words with resets held for one to three cycles in between.

    Each reset clears the two conversions in the pipeline and drops the word
    of the first cycle after it, so valid falls and rises again at the third
    edge after the release.
    """
    words = []
    for held in (1, 2, 3, 1, 2):
        words += [(rng.getrandbits(WIDTH), 1) for _ in range(6)]
        words += [(rng.getrandbits(WIDTH), 0) for _ in range(held)]
    words += [(rng.getrandbits(WIDTH), 1) for _ in range(6)]
    return words


def stimulus(seed=SEED):
    """(therm, rst_n) of every cycle of the bench.

    The bench releases reset with the first cycle, whose word the encoder
    drops, so a full-scale word stands there ahead of the clean codes.
    """
    rng = random.Random(seed)
    words = ([thermometer(WIDTH)] + clean_codes() + single_bubbles() + double_bubbles()
             + random_words(rng) + latency_sequences(rng))
    return [(word, 1) for word in words] + reset_sequences(rng)


# ------------------------------------------------------------------------------
# Vector file
# ------------------------------------------------------------------------------
# One line per cycle: the therm word and the reset level rst_n driven in that
# cycle, then the code and valid that the output holds LATENCY cycles later,
# all in hex. A reset in that cycle or the next clears the conversion, and so
# does a reset in the cycle before, whose release drops the word; such a line
# holds code 0 and valid 0.

def vectors(cycles):
    """Vector of each (therm, rst_n) cycle, the pipeline run LATENCY cycles on."""
    cycles = list(cycles)
    therms = [therm for therm, _ in cycles] + [0] * LATENCY
    resets = [rst_n for _, rst_n in cycles] + [1] * LATENCY
    outputs = list(pipeline(therms, resets))[LATENCY:]
    return [Vector(therm, rst_n, code, valid)
            for (therm, rst_n), (code, valid) in zip(cycles, outputs)]


def write_vectors(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(f"{row.therm:08x} {row.rst_n:x} {row.code:02x} {row.valid:x}\n")


def read_vectors(path):
    rows = []
    places = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            where = f"{path}:{number}"
            if len(fields) != 4:
                raise VectorFileError(f"{where}: expected 4 hex fields, found {len(fields)}")
            try:
                therm, rst_n, code, valid = (int(field, 16) for field in fields)
            except ValueError:
                raise VectorFileError(f"{where}: not hex: {line.strip()!r}") from None
            if therm > MASK or rst_n > 1 or code >= 1 << BITS or valid > 1:
                raise VectorFileError(f"{where}: value out of range: {line.strip()!r}")
            rows.append(Vector(therm, rst_n, code, valid))
            places.append(where)
    if not rows:
        raise VectorFileError(f"{path}: no vectors")
    model = vectors((row.therm, row.rst_n) for row in rows)
    for where, row, expected in zip(places, rows, model):
        if (row.code, row.valid) != (expected.code, expected.valid):
            raise VectorFileError(
                f"{where}: code {row.code} valid {row.valid} disagrees with the model "
                f"(code {expected.code} valid {expected.valid})")
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keaflash.encoder")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("vectors", help="write the encoder bench vectors")
    write.add_argument("file")
    write.add_argument("--seed", type=int, default=SEED)
    check = commands.add_parser("check", help="read and check a vector file")
    check.add_argument("file")
    args = parser.parse_args(argv)

    if args.command == "vectors":
        write_vectors(args.file, vectors(stimulus(args.seed)))
        return 0

    try:
        rows = read_vectors(args.file)
    except (OSError, VectorFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vectors = {len(rows)}")
    print(f"valid_low = {sum(1 for row in rows if not row.valid)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
