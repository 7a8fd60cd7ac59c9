# ==============================================================================
# spectrum.py  SINAD, SNR, SFDR and ENOB of coherent records
# ==============================================================================
"""Dynamic figures of a coherent record, taken without a window.

    python3 -m keaflash.spectrum FILE --cycles 103 --length 4096

FILE holds one sample a line. The signal is bin `cycles`, DC is left out,
and harmonics 2 to 10 are folded into the first Nyquist zone.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

HARMONICS   = range(2, 11)
LEAKAGE_DBC = -30.0
SPURS       = 5


class SpectrumError(ValueError):
    """A record that cannot give a figure."""


@dataclass(frozen=True)
class Figures:
    sinad_db: float
    snr_db: float
    sfdr_db: float
    enob: float
    harmonic_bins: tuple
    spurs: tuple


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------

def check_record(record, length=None):
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("record holds a value that is not a number") from None
    if values.ndim != 1:
        raise SpectrumError(f"record must be one sequence of samples, got shape {values.shape}")
    if length is not None and values.size != length:
        raise SpectrumError(f"record holds {values.size} samples, expected {length}")
    if values.size < 4:
        raise SpectrumError(f"record holds {values.size} samples, too few for a spectrum")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise SpectrumError(f"sample {bad[0]} is {values[bad[0]]}, not a finite number "
                            f"({bad.size} such samples)")
    return values


def check_cycles(cycles, length):
    try:
        whole = float(cycles).is_integer()
    except (TypeError, ValueError):
        raise SpectrumError(f"cycles {cycles!r} is not a number") from None
    if not whole:
        raise SpectrumError(f"{cycles} cycles is not a whole number, so the record is not coherent")
    cycles = int(cycles)
    if not 0 < cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles lies outside 1 to {(length - 1) // 2} for {length} samples")
    common = math.gcd(cycles, length)
    if common != 1:
        raise SpectrumError(f"{cycles} cycles and {length} samples share the factor {common}, "
                            f"so the record repeats the same {length // common} phases")
    return cycles


def check_coherent(power, cycles):
    # A whole number of cycles leaves nothing in the bins beside the signal,
    # and half a cycle too many or too few puts one of them near 0 dBc. The
    # limit of -30 dBc sits between the two: a quantised 5-bit sine of 103
    # cycles has nothing in either bin, and with 1 LSB rms of noise they lie
    # near -55 dBc.
    signal = power[cycles]
    if signal == 0:
        raise SpectrumError(f"record holds no signal in bin {cycles}")
    largest = 1 + int(np.argmax(power[1:]))
    if largest != cycles:
        raise SpectrumError(f"largest bin is {largest}, not the signal bin {cycles}, "
                            f"so the cycles are wrong or the record is not coherent")
    for neighbour in (cycles - 1, cycles + 1):
        if 0 < neighbour < power.size:
            level = ratio_db(power[neighbour], signal)
            if level > LEAKAGE_DBC:
                raise SpectrumError(f"bin {neighbour} lies at {level:.1f} dBc, above the "
                                    f"{LEAKAGE_DBC:.0f} dBc leakage limit, so the record is not coherent")


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def ratio_db(numerator, denominator):
    if denominator == 0:
        return math.inf
    if numerator == 0:
        return -math.inf
    return 10 * math.log10(numerator / denominator)


def power_spectrum(values):
    """One-sided power of bins 0 to N/2, where a sine of amplitude A gives A^2 / 2."""
    size = values.size
    power = np.abs(np.fft.rfft(values)) ** 2 / size ** 2
    power[1:(size + 1) // 2] *= 2
    return power


def folded_bin(order, cycles, length):
    """Bin of a harmonic once folded into 0 to N/2."""
    alias = order * cycles % length
    return min(alias, length - alias)


def harmonic_orders(cycles, length, orders=HARMONICS):
    """Each harmonic bin with its lowest order, leaving out DC and the signal."""
    bins = {}
    for order in orders:
        folded = folded_bin(order, cycles, length)
        if folded not in (0, cycles):
            bins.setdefault(folded, order)
    return bins


def harmonic_bins(cycles, length, orders=HARMONICS):
    return tuple(harmonic_orders(cycles, length, orders))


def spectrum_db(record, cycles=None, full_scale=None, length=None):
    """Bins 0 to N/2 and their levels, in dBFS given the full-scale amplitude, else in dBc."""
    values = check_record(record, length)
    power = power_spectrum(values)
    if full_scale is not None:
        if not full_scale > 0:
            raise SpectrumError(f"full scale {full_scale} must be above zero")
        reference = full_scale ** 2 / 2
    elif cycles is not None:
        reference = power[check_cycles(cycles, values.size)]
        if reference == 0:
            raise SpectrumError(f"record holds no signal in bin {cycles}")
    else:
        raise SpectrumError("give the cycles for dBc or the full scale for dBFS")
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(power / reference)
    return np.arange(power.size), levels


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def analyse(record, cycles, length=None, spurs=SPURS):
    values = check_record(record, length)
    cycles = check_cycles(cycles, values.size)
    power = power_spectrum(values)
    check_coherent(power, cycles)

    signal = power[cycles]
    others = power.copy()
    others[[0, cycles]] = 0
    harmonics = harmonic_bins(cycles, values.size)
    noise_only = others.copy()
    noise_only[list(harmonics)] = 0

    sinad = ratio_db(signal, others.sum())
    largest = np.argsort(others[1:])[::-1][:spurs] + 1
    return Figures(
        sinad_db=sinad,
        snr_db=ratio_db(signal, noise_only.sum()),
        sfdr_db=ratio_db(signal, others.max()),
        enob=(sinad - 1.76) / 6.02,
        harmonic_bins=harmonics,
        spurs=tuple((int(bin_), ratio_db(others[bin_], signal)) for bin_ in largest),
    )


# ------------------------------------------------------------------------------
# Record file
# ------------------------------------------------------------------------------

def read_record(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            try:
                value = float(text)
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise SpectrumError(f"{path}:{number}: {text!r} is not a finite number")
            values.append(value)
    if not values:
        raise SpectrumError(f"{path}: no samples")
    return np.array(values)


def report(figures, cycles, length):
    orders = harmonic_orders(cycles, length)
    lines = [
        f"SINAD  {figures.sinad_db:8.2f} dB",
        f"SNR    {figures.snr_db:8.2f} dB",
        f"SFDR   {figures.sfdr_db:8.2f} dB",
        f"ENOB   {figures.enob:8.2f} bits",
        "",
        f"{'bin':>6} {'dBc':>8}  harmonic",
    ]
    for bin_, level in figures.spurs:
        order = orders.get(bin_, "")
        lines.append(f"{bin_:>6} {level:>8.2f}  {order}".rstrip())
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m keaflash.spectrum",
                                     description="Dynamic figures of a coherent record, no window.")
    parser.add_argument("file", help="one sample a line")
    parser.add_argument("--cycles", type=float, required=True, help="cycles of the sine in the record")
    parser.add_argument("--length", type=int, required=True, help="samples the record must hold")
    parser.add_argument("--spurs", type=int, default=SPURS, help="largest other bins to list")
    args = parser.parse_args(argv)

    try:
        values = read_record(args.file)
        figures = analyse(values, args.cycles, args.length, args.spurs)
    except (OSError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.file}: {values.size} samples, {int(args.cycles)} cycles")
    print(report(figures, int(args.cycles), values.size))
    return 0


if __name__ == "__main__":
    sys.exit(main())
