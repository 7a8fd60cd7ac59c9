# ==============================================================================
# test_stress.py  terminal voltage and rail excursion measurement
# ==============================================================================

import numpy as np
import pytest

from keaflash.linearity import CaptureError
from keaflash.stress import main, rail_excursion, read_devices, read_raw, terminal_stress

MODELS = """\
    10 : .model xadc.xl0.xm1:sg13g2_lv_nmos_psp psp103va type=+1 level=103.6
    11 : .model xadc.xl0.xm2:sg13g2_lv_pmos_psp psp103va type=-1 level=103.6
    12 : .model xadc.xarray.xr1:res_rppd r3_cmc rsh=260
"""
NMOS = ("    20 : n.xadc.xl0.xm1.nsg13_lv_nmos xadc.xl0.d xadc.xl0.g xadc.xl0.s vssa"
        " xadc.xl0.xm1:sg13g2_lv_nmos_psp w=1e-06 l=1.3e-07\n")
PMOS = ("    21 : n.xadc.xl0.xm2.nsg13_lv_pmos xadc.xl0.d xadc.xl0.g vdda vdda"
        " xadc.xl0.xm2:sg13g2_lv_pmos_psp w=2e-06 l=1.3e-07\n")
RPPD = ("    22 : n.xadc.xarray.xr1.nr1 xadc.op0 vssa xadc.op1 xadc.xarray.xr1.dt"
        " xadc.xarray.xr1:res_rppd l=1e-05 w=5e-07\n")
OTHERS = """\
    23 : c.xadc.cw0 xadc.op0 vssa 15f
    30 : vsupply supply 0 1.2
    31 : rsupply supply vdda 0.5
    32 : c.cload xadc.op1 0 1p
"""


def listing(*devices):
    return "\tstress title\n     1 : stress title\n" + MODELS + "".join(devices) + OTHERS


def vectors():
    """Four time points; the NMOS gate reaches 1.7 V at the third."""
    return {
        "time": np.array([0.0, 1e-9, 2e-9, 3e-9]),
        "v(vdda)": np.full(4, 1.2),
        "v(vssa)": np.zeros(4),
        "v(xadc.xl0.d)": np.array([0.1, 0.2, 1.2, 0.1]),
        "v(xadc.xl0.g)": np.array([1.0, 1.1, 1.7, 1.0]),
        "v(xadc.xl0.s)": np.array([0.0, 0.0, 0.0, -0.3]),
        "v(xadc.op0)": np.array([1.0, 1.45, 1.2, 1.0]),
        "v(xadc.op1)": np.array([1.0, 1.0, 1.0, 1.0]),
        # thermal node of the poly resistor, not a voltage
        "v(xadc.xarray.xr1.dt)": np.full(4, 50.0),
    }


def raw_bytes(columns, points=None):
    names = list(columns)
    count = len(columns["time"]) if points is None else points
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    lines.append("Binary:")
    table = np.column_stack([columns[name] for name in names]).astype("<f8")
    return ("\n".join(lines) + "\n").encode() + table.tobytes()


def run_folder(tmp_path, text, columns):
    (tmp_path / "devices.lst").write_text(text)
    (tmp_path / "stress.raw").write_bytes(raw_bytes(columns))
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_devices_and_terminals():
    devices = read_devices(listing(NMOS, RPPD))
    names = {device.name: device.nodes for device in devices}
    assert names["n.xadc.xl0.xm1.nsg13_lv_nmos"] == ["xadc.xl0.d", "xadc.xl0.g", "xadc.xl0.s", "vssa"]
    # three electrical terminals for the poly resistor, none for bench parts
    assert names["n.xadc.xarray.xr1.nr1"] == ["xadc.op0", "vssa", "xadc.op1"]
    assert "c.xadc.cw0" in names
    assert "c.cload" not in names and "rsupply" not in names


def test_known_terminal_voltage(tmp_path, capsys):
    main([str(run_folder(tmp_path, listing(NMOS, RPPD), vectors()))])
    out = capsys.readouterr().out
    assert "max_terminal_v = 1.7000" in out
    assert "n.xadc.xl0.xm1.nsg13_lv_nmos" in out


def test_known_rail_excursion(tmp_path, capsys):
    main([str(run_folder(tmp_path, listing(NMOS, RPPD), vectors()))])
    out = capsys.readouterr().out
    # gate 0.5 V above VDDA beats the source 0.3 V below VSSA
    assert "rail_excursion_mv = 500.00" in out
    assert "xadc.xl0.g" in out


def test_excursion_below_ground_is_found():
    columns = vectors()
    columns["v(xadc.xl0.g)"] = np.array([1.0, 1.1, 1.15, 1.0])
    excursion, node, rail, _ = rail_excursion(read_devices(listing(NMOS)), columns)
    assert excursion == pytest.approx(0.3)
    assert (node, rail) == ("xadc.xl0.s", "VSSA")


def test_excursion_follows_the_cell_rails():
    # a bouncing VDDA takes the excursion with it
    columns = vectors()
    columns["v(vdda)"] = np.array([1.2, 1.2, 1.6, 1.2])
    excursion, node, _, _ = rail_excursion(read_devices(listing(NMOS)), columns)
    assert excursion == pytest.approx(0.3)
    assert node == "xadc.xl0.s"


# ------------------------------------------------------------------------------
# Worst of several, both orders
# ------------------------------------------------------------------------------

def test_worst_device_in_both_orders():
    columns = vectors()
    for order in ((NMOS, RPPD), (RPPD, NMOS)):
        volts, device, high, low, at = terminal_stress(read_devices(listing(*order)), columns)
        assert volts == pytest.approx(1.7)
        assert device == "n.xadc.xl0.xm1.nsg13_lv_nmos"
        assert (high, at) == ("xadc.xl0.g", 2e-9)


def test_worst_device_when_the_resistor_leads():
    columns = vectors()
    columns["v(xadc.xl0.g)"] = np.array([1.0, 1.1, 1.3, 1.0])
    for order in ((NMOS, PMOS, RPPD), (RPPD, PMOS, NMOS)):
        volts, device, high, low, _ = terminal_stress(read_devices(listing(*order)), columns)
        assert volts == pytest.approx(1.45)
        assert device == "n.xadc.xarray.xr1.nr1"
        assert (high, low) == ("xadc.op0", "vssa")


# ------------------------------------------------------------------------------
# Missing and garbled captures
# ------------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "devices.lst").write_text(listing(NMOS))
    with pytest.raises(SystemExit, match="stress.raw: file missing"):
        main([str(tmp_path)])


def test_truncated_raw_file_fails(tmp_path):
    folder = run_folder(tmp_path, listing(NMOS), vectors())
    data = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(data[:-20])
    with pytest.raises(SystemExit, match="raw file holds"):
        main([str(folder)])


def test_raw_file_without_binary_section_fails():
    with pytest.raises(CaptureError, match="no binary section"):
        read_raw(b"Title: test\nNo. Variables: 2\nNo. Points: 4\n")


def test_node_missing_from_the_raw_file_fails(tmp_path):
    columns = vectors()
    del columns["v(xadc.xl0.s)"]
    with pytest.raises(SystemExit, match="node xadc.xl0.s not in the raw file"):
        main([str(run_folder(tmp_path, listing(NMOS), columns))])


def test_device_with_an_unknown_model_fails():
    text = listing(NMOS).replace(".model xadc.xl0.xm1:sg13g2_lv_nmos_psp psp103va",
                                 ".model xadc.xl0.xm1:sg13g2_lv_nmos_psp mystery")
    with pytest.raises(CaptureError, match="model kind mystery unknown"):
        read_devices(text)


def test_listing_without_converter_devices_fails():
    with pytest.raises(CaptureError, match="no device under xadc"):
        read_devices("     1 : title\n    30 : vsupply supply 0 1.2\n")


def test_unknown_element_in_the_converter_fails():
    text = listing(NMOS) + "    40 : e.xadc.xl0.e1 xadc.xl0.d 0 xadc.xl0.g 0 1\n"
    with pytest.raises(CaptureError, match="element kind e unknown"):
        read_devices(text)
