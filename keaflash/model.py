# ==============================================================================
# model.py  behavioural model of the flash converter
# ==============================================================================
"""Behavioural model of keaflash, one comparator slice at a time.

Slice k samples VIN at its own instant and compares it, with its noise, to
its threshold plus its latch offset referred to VIN:

    v_k(n) = VIN(t_n + aperture_k) + noise_k x_k(n) - (threshold_k + latch_offset_k / gain_k)

where x_k(n) are standard normal draws from a fixed seed, and threshold_k,
gain_k and latch_offset_k are taken at the latch clock edge. The latch sees
gain_k v_k(n) at its input and needs

    t_d = t0 + tau ln(v_ref / |gain_k v_k(n)|)

from the sampling edge to its later SR output. t_available is the longest
such delay at which the SR latch still takes the new bit: the StrongARM is
precharged at the latch clock's falling edge, and a decision not made by
then leaves the SR latch on its previous bit, so a THERM bit whose t_d
exceeds t_available keeps its value from the previous conversion. Otherwise
the bit is v_k(n) > 0, and the code is the encoder model's code of the
thermometer word.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from keaflash import linearity
from keaflash.encoder import WIDTH, encode
from keaflash.thresholds import BITS, IDEAL, RANGE_HIGH, RANGE_LOW

SLICES     = WIDTH
LSB        = (RANGE_HIGH - RANGE_LOW) / 2 ** BITS
TOP        = (29, 30, 31)
FULL_SCALE = 2 ** BITS / 2
SEED       = 1

RATE       = 400e6
SAMPLES    = 4096
CYCLES     = 103
CENTRE     = IDEAL[15]
AMPLITUDE  = 0.2

ARRAYS = ("thresholds", "gains", "latch_offsets", "apertures", "noise")
TIMING = ("t0", "tau", "v_ref", "t_available")
UNITS = {
    "thresholds":    "V at VIN",
    "gains":         "V/V at the threshold",
    "latch_offsets": "V at the latch input",
    "apertures":     "s after the sampling edge",
    "noise":         "V rms input-referred, estimated by ngspice .noise",
    "regeneration":  {"t0": "s", "tau": "s", "v_ref": "V at the latch input", "t_available": "s"},
}


class ParameterError(ValueError):
    """A parameter set that the model cannot use."""


class ModelError(ValueError):
    """A stimulus or a result that the model cannot give."""


# ------------------------------------------------------------------------------
# Slice kinds
# ------------------------------------------------------------------------------

def slice_kind(k):
    if k in TOP:
        return "top"
    return "direct" if k % 2 == 0 else "interpolated"


KINDS = tuple(slice_kind(k) for k in range(1, SLICES + 1))


def by_kind(direct, interpolated, top):
    """One value a slice, chosen by the slice's kind."""
    values = {"direct": direct, "interpolated": interpolated, "top": top}
    return np.array([values[kind] for kind in KINDS], dtype=float)


def node_kind(k):
    """Whether the slice's latch sits on a preamplifier output or between two."""
    return "direct" if k % 2 == 0 else "interpolated"


def by_node(direct, interpolated):
    """One value a slice, chosen by its node in the array, top slices included."""
    values = {"direct": direct, "interpolated": interpolated}
    return np.array([values[node_kind(k)] for k in range(1, SLICES + 1)], dtype=float)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.number)):
        raise ParameterError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is {value}, not a finite number")
    return float(value)


def check_array(name, values):
    if isinstance(values, np.ndarray):
        values = values.tolist()
    if not isinstance(values, (list, tuple)):
        raise ParameterError(f"{name} must be a list of {SLICES} numbers, got {type(values).__name__}")
    if len(values) != SLICES:
        raise ParameterError(f"{name} must hold {SLICES} entries, got {len(values)}")
    return np.array([check_number(f"{name} of T({k})", value)
                     for k, value in enumerate(values, start=1)])


@dataclass(frozen=True)
class Regeneration:
    t0: float
    tau: float
    v_ref: float
    t_available: float

    def __post_init__(self):
        for name in TIMING:
            object.__setattr__(self, name, check_number(f"regeneration {name}", getattr(self, name)))
        if self.tau <= 0:
            raise ParameterError(f"regeneration tau is {self.tau}, it must be above zero")
        if self.v_ref <= 0:
            raise ParameterError(f"regeneration v_ref is {self.v_ref}, it must be above zero")

    def delay(self, overdrive):
        """Decision delay at an overdrive at the latch input, infinite at zero overdrive."""
        with np.errstate(divide="ignore"):
            return self.t0 + self.tau * np.log(self.v_ref / np.abs(overdrive))

    def resolved(self, overdrive):
        return self.delay(overdrive) <= self.t_available


@dataclass
class Parameters:
    thresholds: np.ndarray
    gains: np.ndarray
    latch_offsets: np.ndarray
    apertures: np.ndarray
    noise: np.ndarray
    regeneration: Regeneration
    corner: str = "nominal"

    def __post_init__(self):
        for name in ARRAYS:
            setattr(self, name, check_array(name, getattr(self, name)))
        low = np.flatnonzero(self.gains <= 0)
        if low.size:
            raise ParameterError(f"gains of T({low[0] + 1}) is {self.gains[low[0]]}, it must be above zero")
        negative = np.flatnonzero(self.noise < 0)
        if negative.size:
            raise ParameterError(f"noise of T({negative[0] + 1}) is {self.noise[negative[0]]}, "
                                 f"it cannot be negative")
        if not isinstance(self.regeneration, Regeneration):
            raise ParameterError("regeneration must hold t0, tau, v_ref and t_available")
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError(f"corner {self.corner!r} must be a name")

    def effective_thresholds(self):
        """Each slice's threshold at VIN, with its latch offset referred through the gain."""
        return self.thresholds + self.latch_offsets / self.gains


def ideal_parameters(corner="ideal"):
    # tau of 1 fs resolves every overdrive within t_available except an exact
    # tie, which never resolves by the regeneration law.
    return Parameters(
        thresholds=IDEAL.copy(),
        gains=np.ones(SLICES),
        latch_offsets=np.zeros(SLICES),
        apertures=np.zeros(SLICES),
        noise=np.zeros(SLICES),
        regeneration=Regeneration(t0=0.0, tau=1e-15, v_ref=LSB / 2, t_available=1.25e-9),
        corner=corner,
    )


def table(parameters):
    lines = [f"corner {parameters.corner}",
             f"{'k':>3} {'kind':<13} {'T(k) mV':>9} {'gain':>6} {'latch mV':>9} "
             f"{'aperture ps':>12} {'noise uV rms (.noise estimate)':>31}"]
    for k in range(1, SLICES + 1):
        index = k - 1
        lines.append(f"{k:>3} {KINDS[index]:<13} {1e3 * parameters.thresholds[index]:>9.3f} "
                     f"{parameters.gains[index]:>6.2f} {1e3 * parameters.latch_offsets[index]:>9.3f} "
                     f"{1e12 * parameters.apertures[index]:>12.1f} {1e6 * parameters.noise[index]:>31.1f}")
    regeneration = parameters.regeneration
    lines.append(f"t0 {1e12 * regeneration.t0:.1f} ps at {1e3 * regeneration.v_ref:.3f} mV at the latch input, "
                 f"tau {1e12 * regeneration.tau:.1f} ps, t_available {1e12 * regeneration.t_available:.1f} ps")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def to_document(parameters):
    document = {"corner": parameters.corner}
    for name in ARRAYS:
        document[name] = getattr(parameters, name).tolist()
    document["regeneration"] = {name: getattr(parameters.regeneration, name) for name in TIMING}
    document["units"] = UNITS
    return document


def from_document(document):
    if not isinstance(document, dict):
        raise ParameterError("the file must hold one JSON object")
    required = {"corner", "regeneration", *ARRAYS}
    missing = sorted(required - document.keys())
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")
    unknown = sorted(document.keys() - required - {"units"})
    if unknown:
        raise ParameterError(f"unknown entry {', '.join(unknown)}")
    timing = document["regeneration"]
    if not isinstance(timing, dict) or set(timing) != set(TIMING):
        raise ParameterError(f"regeneration must hold exactly {', '.join(TIMING)}")
    return Parameters(regeneration=Regeneration(**timing), corner=document["corner"],
                      **{name: document[name] for name in ARRAYS})


def write_parameters(path, parameters):
    text = json.dumps(to_document(parameters), indent=2, allow_nan=False)
    Path(path).write_text(text + "\n")


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}:{error.lineno}: not JSON, {error.msg}") from None
    try:
        return from_document(document)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sine:
    centre: float
    amplitude: float
    frequency: float

    def __call__(self, time):
        return self.centre + self.amplitude * np.sin(2 * np.pi * self.frequency * np.asarray(time))


def coherent_sine(samples=SAMPLES, cycles=CYCLES, rate=RATE, centre=CENTRE, amplitude=AMPLITUDE):
    """A sine of whole cycles in the record, and the sampling instants n / rate."""
    return Sine(centre, amplitude, cycles * rate / samples), np.arange(samples) / rate


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

WEIGHTS = 1 << np.arange(SLICES, dtype=np.int64)


@dataclass
class Conversion:
    codes: np.ndarray
    therms: np.ndarray
    unresolved: int


def slice_inputs(vin, times):
    try:
        values = np.broadcast_to(np.asarray(vin(times), dtype=float), times.shape)
    except (TypeError, ValueError) as error:
        raise ModelError(f"VIN must take an array of times and give one value each: {error}") from None
    if not np.all(np.isfinite(values)):
        raise ModelError("VIN is not a finite number at every instant")
    return values


def convert(parameters, vin, instants, seed=SEED, initial=0):
    """Codes of VIN sampled at the given instants, with the THERM words and the unresolved decisions.

    initial is the THERM word held before the first conversion.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1:
        raise ModelError("instants must be one sequence of times")

    # Slice decisions
    times = instants[:, None] + parameters.apertures
    draws = np.random.default_rng(seed).standard_normal(times.shape)
    overdrive = (slice_inputs(vin, times) + parameters.noise * draws
                 - parameters.effective_thresholds())
    decided = overdrive > 0
    resolved = parameters.regeneration.resolved(parameters.gains * overdrive)

    # Unresolved latches hold
    bits = np.empty_like(decided)
    previous = (initial & WEIGHTS) != 0
    for n in range(instants.size):
        bits[n] = np.where(resolved[n], decided[n], previous)
        previous = bits[n]

    # Encoder
    therms = bits.astype(np.int64) @ WEIGHTS
    codes = np.array([encode(int(word)) for word in therms], dtype=int)
    return Conversion(codes, therms, int(np.count_nonzero(~resolved)))


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def dc_code(parameters, level):
    """Code of a DC input without noise, every decision resolved."""
    above = level > parameters.effective_thresholds()
    return encode(int(above.astype(np.int64) @ WEIGHTS))


def transitions(parameters):
    """Lowest DC input at which the code reaches k, for k = 1 to 31.

    With thresholds in order this is each slice's effective threshold. Out
    of order, the code is read between every pair of neighbouring thresholds.
    """
    edges = np.sort(parameters.effective_thresholds())
    levels = np.append((edges[:-1] + edges[1:]) / 2, edges[-1] + LSB)
    reached = np.maximum.accumulate([dc_code(parameters, level) for level in levels])
    return np.array([edges[np.argmax(reached >= k)] for k in range(1, SLICES + 1)])


def endpoint_linearity(transitions):
    """Endpoint DNL and INL of 31 transitions, in LSB."""
    values = linearity.check_transitions(transitions, SLICES)
    return linearity.dnl(values), linearity.inl(values)
