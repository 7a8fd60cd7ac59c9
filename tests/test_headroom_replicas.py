# ==============================================================================
# test_headroom_replicas.py  headroom deck copies against the array's devices
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PREAMPS = 17


def parameters(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def microns(value):
    if not value.endswith("u"):
        raise ValueError(f"size {value!r} is not in um")
    return float(value[:-1])


def array_fingers(preamp_text, array_text):
    """Finger width and length of each preamplifier's pair and tail, P0 to P16."""
    subckt = next(line for line in preamp_text.splitlines() if line.startswith(".subckt kf_preamp"))
    tail_line = next(line for line in preamp_text.splitlines() if line.startswith("xmtail"))
    tail = parameters(tail_line)
    sizes = {}
    for line in array_text.splitlines():
        match = re.match(r"xp(\d+)\s.*\bkf_preamp\b", line)
        if match:
            given = {**parameters(subckt), **parameters(line)}
            pair = (microns(given["pairw"]) / int(given["fingers"]), microns(given["pairl"]))
            sizes[int(match.group(1))] = {
                "input": pair, "reference": pair,
                "tail": (microns(tail["w"]) / int(tail["ng"]), microns(tail["l"]))}
    if sorted(sizes) != list(range(PREAMPS)):
        raise ValueError(f"preamplifiers found: {sorted(sizes)}")
    return sizes


def replica_mismatches(deck_text, sizes):
    """Replicas whose width or length differs from one finger of their device."""
    found, wrong = set(), []
    for line in deck_text.splitlines():
        match = re.match(r"x(input|reference|tail)(\d+)\s.*\bsg13_lv_nmos\b", line)
        if not match:
            continue
        kind, index = match.group(1), int(match.group(2))
        given = parameters(line)
        replica = (microns(given["w"]), microns(given["l"]))
        found.add((kind, index))
        if any(abs(a - b) > 1e-9 for a, b in zip(replica, sizes[index][kind])):
            wrong.append(f"{kind}{index}: {replica} against {sizes[index][kind]}")
    missing = {(kind, index) for index in sizes for kind in sizes[index]} - found
    if missing:
        raise ValueError(f"replicas missing: {sorted(missing)}")
    return wrong


def test_every_replica_is_one_finger_of_its_device():
    sizes = array_fingers((ROOT / "cir/kf_preamp.sp").read_text(), (ROOT / "cir/kf_array.sp").read_text())
    assert sizes[16]["reference"] == (5.0, 0.2)
    assert sizes[7]["reference"] == (5.0, 0.4)
    assert replica_mismatches((ROOT / "bench/headroom.sp").read_text(), sizes) == []


def test_replica_of_the_wrong_length_is_found():
    sizes = array_fingers((ROOT / "cir/kf_preamp.sp").read_text(), (ROOT / "cir/kf_array.sp").read_text())
    deck = (ROOT / "bench/headroom.sp").read_text()
    stale = re.sub(r"(xreference16 .*l=)0\.2u", r"\g<1>0.4u", deck)
    assert stale != deck
    assert replica_mismatches(stale, sizes) == ["reference16: (5.0, 0.4) against (5.0, 0.2)"]


def test_missing_replica_or_garbled_size_fails():
    sizes = array_fingers((ROOT / "cir/kf_preamp.sp").read_text(), (ROOT / "cir/kf_array.sp").read_text())
    deck = (ROOT / "bench/headroom.sp").read_text()
    with pytest.raises(ValueError, match="replicas missing"):
        replica_mismatches(re.sub(r"(?m)^xtail3 .*$", "", deck), sizes)
    with pytest.raises(ValueError, match="not in um"):
        replica_mismatches(re.sub(r"(xinput5 .*w=)5u", r"\g<1>5", deck), sizes)
