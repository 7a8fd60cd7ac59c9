# ==============================================================================
# stress.py  terminal voltages and rail excursions of the converter
# ==============================================================================
"""Largest voltage across any device, and largest excursion past the rails.

    python3 -m keaflash.stress [RUN_FOLDER]

The bench writes devices.lst (the expanded netlist from listing e) and
stress.raw (every node voltage, ngspice binary raw). Every device under the
converter instance counts. Terminal voltages are taken between every pair of
a device's electrical terminals at every time point of the simulator, and the
excursion of every terminal node is taken against the converter's own VDDA
and VSSA nodes. The thermal node of the kit's poly resistor carries a
temperature rise, not a voltage, so it is left out.
"""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from keaflash.capture import run_folder
from keaflash.linearity import CaptureError

INSTANCE = "xadc."
SUPPLY = "vdda"
GROUND = "vssa"

# electrical terminals by element letter, and by compiled model for N devices
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2}
MODEL_TERMINALS = {"psp103va": 4, "pspnqs103va": 4, "r3_cmc": 3}

LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


@dataclass
class Device:
    name: str
    nodes: list


# ------------------------------------------------------------------------------
# Expanded netlist
# ------------------------------------------------------------------------------

def read_devices(text, instance=INSTANCE):
    """Devices under one instance, with their electrical terminal nodes."""
    models = {}
    elements = []
    for raw_line in text.splitlines():
        match = LINE.match(raw_line)
        if not match:
            continue
        fields = match.group(1).split()
        if fields[0].lower() == ".model" and len(fields) >= 3:
            models[fields[1].lower()] = fields[2].lower()
        elif fields[0][0].isalpha() and fields[0][0] != ".":
            elements.append(fields)

    devices = []
    for fields in elements:
        name = fields[0].lower()
        letter = name[0]
        body = name.split(".", 1)[1] if "." in name else ""
        if not body.startswith(instance):
            continue
        if letter == "n":
            if len(fields) < 6:
                raise CaptureError(f"device {name}: too few fields")
            model = fields[5].lower()
            if model not in models:
                raise CaptureError(f"device {name}: model {model} not in the listing")
            kind = models[model]
            if kind not in MODEL_TERMINALS:
                raise CaptureError(f"device {name}: model kind {kind} unknown")
            count = MODEL_TERMINALS[kind]
        elif letter in TERMINALS:
            count = TERMINALS[letter]
        else:
            raise CaptureError(f"device {name}: element kind {letter} unknown")
        if len(fields) < count + 1:
            raise CaptureError(f"device {name}: too few nodes")
        devices.append(Device(name, [node.lower() for node in fields[1:count + 1]]))
    if not devices:
        raise CaptureError(f"no device under {instance.rstrip('.')} in the listing")
    return devices


# ------------------------------------------------------------------------------
# ngspice binary raw file
# ------------------------------------------------------------------------------

def read_raw(data):
    """Vectors of the first real plot of an ngspice binary raw file."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CaptureError("raw file has no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise CaptureError("raw file holds a complex plot")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise CaptureError("raw file header lacks its sizes") from None
    if len(names) != count:
        raise CaptureError(f"raw file lists {len(names)} of {count} variables")
    payload = data[marker + len(b"Binary:\n"):]
    body = np.frombuffer(payload[:len(payload) // 8 * 8], dtype="<f8")
    if body.size < count * points or points < 3:
        raise CaptureError(f"raw file holds {body.size} of {count * points} values")
    table = body[:count * points].reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise CaptureError("raw file holds a value that is not finite")
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table[:, 0]) < 0):
        raise CaptureError("raw file time is not monotonic")
    return vectors


def node_voltage(vectors, node):
    if node == "0":
        return np.zeros_like(next(iter(vectors.values())))
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise CaptureError(f"node {node} not in the raw file")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def terminal_stress(devices, vectors):
    """Largest voltage between two terminals of any device.

    Returns the voltage, the device, its two terminal nodes and the time.
    """
    time = vectors["time"]
    worst = (-1.0, None, None, None, None)
    for device in devices:
        levels = np.array([node_voltage(vectors, node) for node in device.nodes])
        spread = levels.max(axis=0) - levels.min(axis=0)
        index = int(np.argmax(spread))
        if spread[index] > worst[0]:
            high = device.nodes[int(np.argmax(levels[:, index]))]
            low = device.nodes[int(np.argmin(levels[:, index]))]
            worst = (float(spread[index]), device.name, high, low, float(time[index]))
    return worst


def rail_excursion(devices, vectors, supply=SUPPLY, ground=GROUND):
    """Largest excursion of any terminal node above VDDA or below VSSA.

    Returns the excursion, the node, the rail it passes and the time.
    """
    time = vectors["time"]
    top = node_voltage(vectors, supply)
    bottom = node_voltage(vectors, ground)
    nodes = sorted({node for device in devices for node in device.nodes})
    worst = (-np.inf, None, None, None)
    for node in nodes:
        level = node_voltage(vectors, node)
        for rail, excursion in (("VDDA", level - top), ("VSSA", bottom - level)):
            index = int(np.argmax(excursion))
            if excursion[index] > worst[0]:
                worst = (float(excursion[index]), node, rail, float(time[index]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        for name in ("devices.lst", "stress.raw"):
            if not (folder / name).is_file():
                raise CaptureError(f"{folder / name}: file missing")
        devices = read_devices((folder / "devices.lst").read_text(errors="replace"))
        vectors = read_raw((folder / "stress.raw").read_bytes())
        if "time" not in vectors:
            raise CaptureError("raw file has no time vector")
        volts, device, high, low, at = terminal_stress(devices, vectors)
        excursion, node, rail, when = rail_excursion(devices, vectors)
    except CaptureError as error:
        sys.exit(f"stress: {error}")
    print(f"devices checked: {len(devices)}")
    print(f"worst device: {device}, {volts:.4f} V from {high} to {low} at {at * 1e9:.3f} ns")
    print(f"worst node: {node}, {excursion * 1e3:.2f} mV past {rail} at {when * 1e9:.3f} ns")
    print(f"max_terminal_v = {volts:.4f}")
    print(f"rail_excursion_mv = {excursion * 1e3:.2f}")


if __name__ == "__main__":
    main()
