# ==============================================================================
# encoder.py  reference model of the bubble-correcting encoder
# ==============================================================================

import argparse
import random
import sys

WIDTH   = 31
BITS    = 5
MASK    = (1 << WIDTH) - 1
LATENCY = 2
SEED    = 4001


class VectorFileError(ValueError):
    pass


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


def pipeline(therms):
    # Code held during each cycle. A rising edge ends every cycle and loads
    # both registers, which start from reset at zero.
    therm_q = 0
    code = 0
    for therm in therms:
        yield code
        therm_q, code = therm, encode(therm_q)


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


def stimulus(seed=SEED):
    rng = random.Random(seed)
    return (clean_codes() + single_bubbles() + double_bubbles()
            + random_words(rng) + latency_sequences(rng))


# ------------------------------------------------------------------------------
# Vector file
# ------------------------------------------------------------------------------
# One line per cycle: the therm word driven in that cycle and the code that
# the output holds LATENCY cycles later, both in hex.

def vectors(therms):
    outputs = list(pipeline(list(therms) + [0] * LATENCY))
    return list(zip(therms, outputs[LATENCY:]))


def write_vectors(path, pairs):
    with open(path, "w") as handle:
        for therm, code in pairs:
            handle.write(f"{therm:08x} {code:02x}\n")


def read_vectors(path):
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            where = f"{path}:{number}"
            if len(fields) != 2:
                raise VectorFileError(f"{where}: expected 2 hex fields, found {len(fields)}")
            try:
                therm, code = (int(field, 16) for field in fields)
            except ValueError:
                raise VectorFileError(f"{where}: not hex: {line.strip()!r}") from None
            if therm > MASK or code >= 1 << BITS:
                raise VectorFileError(f"{where}: value out of range: {line.strip()!r}")
            if code != encode(therm):
                raise VectorFileError(f"{where}: code {code} disagrees with the model ({encode(therm)})")
            pairs.append((therm, code))
    if not pairs:
        raise VectorFileError(f"{path}: no vectors")
    return pairs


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
        pairs = read_vectors(args.file)
    except (OSError, VectorFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vectors = {len(pairs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
