# ==============================================================================
# test_slice_fixture.py  slice fixture generator and its output
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("slice_fixture", ROOT / "bench" / "slice_fixture.py")
slice_fixture = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slice_fixture)

LATCH = """\
.subckt kf_latch VDDA VSSA CLK INP INN Q QB
xmtail   TAIL   CLK    VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmeqp    INP    OUTP   INN   VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmeqn    INP    OUTN   INN   VDDA  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmqa     Q      OUTN   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmqb     Q      QB     VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmqc     Q      QB     QS    VSSA  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmqd     QS     OUTN   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xmba     QB     OUTP   VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmbb     QB     Q      VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmbc     QB     Q      QBS   VSSA  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmbd     QBS    OUTP   VSSA  VSSA  sg13_lv_nmos  w=2u    l=0.13u  ng=1
.ends kf_latch
"""


def load_devices(text):
    lines = slice_fixture.load_latch(slice_fixture.latch_devices(text)).splitlines()
    return {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("xm")}


def test_load_latch_keeps_equalizer_and_drops_sr_feedback():
    devices = load_devices(LATCH)
    assert devices["xmeqp"] == ["INP", "OUTP", "INN", "VDDA"]
    assert devices["xmeqn"] == ["INP", "OUTN", "INN", "VDDA"]
    assert devices["xmtail"] == ["TAIL", "CLK", "VSSA", "VSSA"]
    for name in ("xmqb", "xmqc", "xmbb", "xmbc"):
        assert name not in devices


def test_sr_inputs_become_gate_load_on_their_bulk():
    devices = load_devices(LATCH)
    assert devices["xmqa"] == ["VDDA", "OUTN", "VDDA", "VDDA"]
    assert devices["xmqd"] == ["VSSA", "OUTN", "VSSA", "VSSA"]
    assert devices["xmba"] == ["VDDA", "OUTP", "VDDA", "VDDA"]
    assert devices["xmbd"] == ["VSSA", "OUTP", "VSSA", "VSSA"]


def test_latch_without_sr_inputs_fails():
    garbled = LATCH.replace("xmqd     QS     OUTN", "xmqd     QS     QB  ")
    with pytest.raises(SystemExit):
        load_devices(garbled)


def test_missing_latch_fails():
    with pytest.raises(SystemExit):
        slice_fixture.latch_devices(LATCH.replace("kf_latch", "kf_other"))


def test_committed_fixture_is_the_generators():
    assert (ROOT / "bench" / "slice.inc").read_text() == slice_fixture.fixture()
