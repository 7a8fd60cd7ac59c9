# ==============================================================================
# slice_fixture.py  writes slice.inc, the offset and decision fixture
# ==============================================================================
"""Types out bench/slice.inc: run it after a change to the fixture or the latch.

    python3 bench/slice_fixture.py > bench/slice.inc
"""

import re
import sys
from pathlib import Path

LATCHES = 31
FULL_REACH = 2
LATCH = Path(__file__).resolve().parent.parent / "cir" / "kf_latch.sp"

# The SR latch's nets. Its devices gated by the StrongARM outputs stay as
# gate load, the others go.
SR_NETS = {"Q", "QB", "QS", "QBS"}
STRONGARM_OUTPUTS = {"OUTP", "OUTN"}
BULK = {"sg13_lv_nmos": "VSSA", "sg13_lv_pmos": "VDDA"}

HEAD = """\
* ==============================================================================
* slice.inc  slice fixture for the offset and decision benches
* ==============================================================================
* Typed out by bench/slice_fixture.py from cir/kf_latch.sp, do not edit by hand.
* The deck sets the parameter slice (k of the measured threshold T(k)). The
* latch of T(k) and two neighbours each side are whole kf_latch cells. The
* others are kf_latch without its SR latch, so their StrongARM still decides
* and drives the input equalizer, which kicks the array as in the converter.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupply  SUPPLY  0      {vdd}
rsupply  SUPPLY  VDDA   0.5
csupply  VDDA    0      200p
rground  VSSA    0      0.5
cground  VSSA    0      200p

vrefp    REFPS   0      1.04375
rrefp    REFPS   VREFP  10
vrefn    REFNS   0      0.64375
rrefn    REFNS   VREFN  10

* bias current, 50 uA sunk by the array
ibias    VDDA    IBIAS  50u
rbias    VDDA    IBIAS  1meg

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* 400 MHz, 50 ohm source, 50 ps edges
vclk     CLKS    0      pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rclk     CLKS    CLK    50

xclock   VDDA    VSSA   CLK    CLKL   CLKD   kf_clkbuf

* estimated clock spine along the array, latch pins at its far end
cwclkl   CLKL    VSSA   150f
rwclk    CLKL    CLKM   25
cwclkm   CLKM    VSSA   150f

* encoder clock pin and its wiring
cwclkd   CLKD    VSSA   40f

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

xarray   VDDA VSSA VIN VREFP VREFN IBIAS
+ OP30 OP29 OP28 OP27 OP26 OP25 OP24 OP23 OP22 OP21 OP20 OP19 OP18 OP17 OP16 OP15
+ OP14 OP13 OP12 OP11 OP10 OP9 OP8 OP7 OP6 OP5 OP4 OP3 OP2 OP1 OP0
+ ON30 ON29 ON28 ON27 ON26 ON25 ON24 ON23 ON22 ON21 ON20 ON19 ON18 ON17 ON16 ON15
+ ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
+ kf_array

* estimated wiring on the array's ports
.include cir/kf_array_wiring.inc

* ------------------------------------------------------------------------------
* Latch without its SR latch
* ------------------------------------------------------------------------------

* Every device of kf_latch with its sizes, less the SR latch. Its four
* devices gated by OUTP and OUTN stay as gate load, with drain and source on
* their bulk. A far latch decides the same way in every conversion, so its
* SR latch never switches, and dropping it moved the measured latch input
* by 0.05 % (design notes 10.4).
"""

TAIL = """
* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------
"""


def latch_devices(text):
    """Device lines of the kf_latch subcircuit, as field lists."""
    inside = False
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "kf_latch":
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("xm"):
            devices.append(fields)
    if not devices:
        sys.exit(f"slice_fixture: no kf_latch devices in {LATCH}")
    return devices


def load_latch(devices):
    """Subcircuit text of the latch without its SR latch."""
    lines = [".subckt slice_latch_load VDDA VSSA CLK INP INN"]
    kept_gates = 0
    for name, drain, gate, source, bulk, model, *sizes in devices:
        if model not in BULK:
            sys.exit(f"slice_fixture: device {name} has model {model}, not a sg13_lv MOS")
        if SR_NETS & {drain, gate, source}:
            if gate not in STRONGARM_OUTPUTS:
                continue
            drain = source = BULK[model]
            kept_gates += 1
        widths = [8, 9] + [0] * len(sizes)
        lines.append(f"{name:<8} {drain:<6} {gate:<6} {source:<5} {bulk:<5} {model:<13} "
                     + "".join(f"{size:<{width}}" for size, width in zip(sizes, widths)))
    if kept_gates != 4:
        sys.exit(f"slice_fixture: {kept_gates} SR latch devices gated by the StrongARM, 4 expected")
    lines.append(".ends slice_latch_load")
    return "\n".join(lines) + "\n"


def latch(index):
    full = (f"xl{index:<3} VDDA VSSA CLKM OP{index:<3} ON{index:<3} Q{index:<3} QB{index:<3} kf_latch\n"
            f"cwq{index:<3} Q{index:<3} VSSA  10f")
    load = f"xl{index:<3} VDDA VSSA CLKM OP{index:<3} ON{index:<3} slice_latch_load"
    return (f".if (abs({index} - (slice - 1)) <= {FULL_REACH})\n{full}\n"
            f".else\n{load}\n.endif")


def fixture():
    devices = latch_devices(re.sub(r"\n\+", " ", LATCH.read_text()))
    latches = "\n\n".join(latch(index) for index in reversed(range(LATCHES)))
    return HEAD + load_latch(devices) + TAIL + "\n" + latches + "\n"


if __name__ == "__main__":
    sys.stdout.write(fixture())
