# ==============================================================================
# linearity.py  offset, gain error, endpoint DNL and INL
# ==============================================================================
"""Static figures of a converter from its code transitions.

The transitions follow the chapter on testing analog-to-digital converters
(sections 8.3 and 8.4): transition k of an N-bit converter ideally lies at
(k - 0.5) LSB above the bottom of the range, offset is the first transition
less its ideal place, gain error compares the span of the first and last
transitions with its ideal span, and the endpoint DNL and INL take their LSB
from the first and last transitions.
"""

import numpy as np


class CaptureError(ValueError):
    """A capture that cannot give a figure."""


def ideal_transitions(bits, low, high):
    """Ideal transitions T(1) to T(2^bits - 1) of a range [low, high)."""
    lsb = (high - low) / 2 ** bits
    return low + (np.arange(1, 2 ** bits) - 0.5) * lsb


def check_transitions(transitions, count=None):
    values = np.asarray(transitions, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise CaptureError(f"need at least 3 transitions, got {values.size}")
    if count is not None and values.size != count:
        raise CaptureError(f"need {count} transitions, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise CaptureError("a transition is not a finite number")
    return values


def offset(transitions, ideal):
    """First transition less its ideal place, in the unit of the inputs."""
    values = check_transitions(transitions)
    return values[0] - ideal[0]


def gain_error(transitions, ideal):
    """Span of first to last transition against the ideal span, as a fraction."""
    values = check_transitions(transitions)
    ideal_span = ideal[-1] - ideal[0]
    return ((values[-1] - values[0]) - ideal_span) / ideal_span


def endpoint_lsb(transitions):
    values = check_transitions(transitions)
    return (values[-1] - values[0]) / (values.size - 1)


def dnl(transitions):
    """Width of each inner code in endpoint LSB, less one."""
    values = check_transitions(transitions)
    return np.diff(values) / endpoint_lsb(values) - 1.0


def inl(transitions):
    """Distance of each transition from the endpoint line, in LSB."""
    values = check_transitions(transitions)
    steps = np.arange(values.size)
    return (values - values[0]) / endpoint_lsb(values) - steps


def worst(errors):
    """The largest magnitude of a list of errors, and where it lies."""
    errors = np.asarray(errors, dtype=float)
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), index


# ------------------------------------------------------------------------------
# Crossings of a swept differential output
# ------------------------------------------------------------------------------

def zero_crossing(sweep, signal, name="output"):
    """Input at which a rising differential output crosses zero."""
    sweep = np.asarray(sweep, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if sweep.size < 2 or sweep.size != signal.size:
        raise CaptureError(f"{name}: sweep and signal differ in length or are too short")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(signal))):
        raise CaptureError(f"{name}: capture holds a value that is not a finite number")
    if np.any(np.diff(sweep) <= 0):
        raise CaptureError(f"{name}: sweep is not increasing")
    above = signal > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise CaptureError(f"{name}: no zero crossing inside the sweep")
    if changes.size > 1:
        raise CaptureError(f"{name}: {changes.size} zero crossings, the output is not monotonic")
    index = changes[0]
    if above[index]:
        raise CaptureError(f"{name}: output falls through zero, so its sign is swapped")
    x0, x1 = sweep[index], sweep[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return x0 - y0 * (x1 - x0) / (y1 - y0)
