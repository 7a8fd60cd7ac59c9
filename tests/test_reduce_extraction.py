# ==============================================================================
# test_reduce_extraction.py  finger merging and star-mesh reduction
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("reduce_extraction", ROOT / "layout" / "reduce_extraction.py")
reduce_extraction = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce_extraction)

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# Two fingers of one pair device in opposite orientations, a third finger of
# another device, a shorted dummy pair and a floating body net F between A, B
# and ground.
NETLIST = """* case
.subckt cell A B VSSA
X1 A G T VSSA sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.4u pre_layout=0
X2 T G A VSSA sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=5u l=0.4u pre_layout=0
X3 B G T VSSA sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.4u pre_layout=0
X4 A A A VSSA sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.4u pre_layout=0
X5 A A A VSSA sg13_lv_nmos ad=2p pd=1u as=2p ps=1u w=5u l=0.4u pre_layout=0
X6 A B VSSA rppd l=30u w=0.5u b=0
Rfloat0 F 0 1e15
C0 F A 1e-15
C1 F B 2e-15
C2 F VSSA 7e-15
C3 A B 1e-16
C4 B A 1e-16
.ends
""".splitlines(keepends=True)


def reduced():
    lines = reduce_extraction.merge_fingers(reduce_extraction.join_lines(NETLIST))
    return reduce_extraction.eliminate_floating(lines)


def transistors(lines):
    return [line.split() for line in lines if reduce_extraction.is_mos(line.split())]


def capacitance(lines, a, b):
    total = 0.0
    for line in lines:
        fields = line.split()
        if line.startswith("C") and {fields[1], fields[2]} == {a, b}:
            total += float(fields[3])
    return total


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def test_fingers_of_one_device_merge_with_their_areas():
    lines, _, _ = reduced()
    devices = {tuple(fields[1:4]): fields for fields in transistors(lines)}
    pair = dict(item.split("=") for item in devices[("A", "G", "T")][6:])
    assert pair["ng"] == "2"
    assert float(pair["w"]) == pytest.approx(10e-6)
    # X2 is turned round, so its as and ps land on A
    assert float(pair["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert float(pair["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(pair["pd"]) == pytest.approx(2e-6 + 8e-6)


def test_other_nets_and_dummies_stay_apart():
    lines, _, _ = reduced()
    devices = transistors(lines)
    assert len(devices) == 3
    dummy = [fields for fields in devices if fields[1] == fields[2] == fields[3] == "A"][0]
    assert dict(item.split("=") for item in dummy[6:])["ng"] == "2"


# ------------------------------------------------------------------------------
# Floating nets
# ------------------------------------------------------------------------------

def test_floating_net_goes_by_star_mesh():
    lines, left_out, floating = reduced()
    assert floating == 1
    assert left_out == 0.0
    assert not any(" F " in f" {line} " for line in lines)
    # C(A,B) = 0.2 fF given + 1 * 2 / 10 fF through F
    assert capacitance(lines, "A", "B") == pytest.approx(0.2e-15 + 0.2e-15)
    assert capacitance(lines, "A", "VSSA") == pytest.approx(0.7e-15)
    assert capacitance(lines, "B", "VSSA") == pytest.approx(1.4e-15)


def test_resistors_kept_and_capacitors_inside_the_subcircuit():
    lines, _, _ = reduced()
    assert any(line.startswith("X6 A B VSSA rppd") for line in lines)
    assert lines[-1].lower().startswith(".ends")
    assert lines[-2].startswith("Cw")


def test_values_with_suffixes():
    assert reduce_extraction.parse_si("0.95p") == pytest.approx(0.95e-12)
    assert reduce_extraction.parse_si("0.15514m") == pytest.approx(0.15514e-3)
    assert reduce_extraction.parse_si("3.2594e-16") == pytest.approx(3.2594e-16)
