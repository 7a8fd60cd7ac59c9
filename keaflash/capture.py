# ==============================================================================
# capture.py  readers for ngspice data files
# ==============================================================================

import os
from pathlib import Path

import numpy as np

from keaflash.linearity import CaptureError

# The latches kick VIN by several mV during the clock edge, so VIN is read a
# tenth of a period before a sampling edge, where it has settled.
SETTLED = 0.1


def read_wrdata(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise CaptureError(f"{path}: {max(len(lines) - 1, 0)} data rows, too short")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise CaptureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CaptureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(header)}
    columns["_scale"] = data[:, 0]
    for name in names or []:
        if name not in columns:
            raise CaptureError(f"{path}: column {name} missing")
    return columns


def read_run(folder, filename, names, clock):
    """A bench's capture in its run folder, and the supply it ran at.

    The supply is the sign-off's SIGNOFF_VDD, else the clock's high level.
    """
    columns = read_wrdata(run_folder(folder) / filename, [clock, *names])
    vdd = float(os.environ.get("SIGNOFF_VDD") or np.max(columns[clock]))
    return columns, vdd


def run_folder(argument=None):
    """The bench run's folder: an argument, else the sign-off's SIGNOFF_DIR."""
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CaptureError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def crossings(time, signal, level, direction=0):
    """Times at which a signal passes a level, interpolated.

    direction is +1 for rising, -1 for falling and 0 for both.
    """
    above = signal > level
    index = np.flatnonzero(above[:-1] != above[1:])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
