# ==============================================================================
# sizing.py  gm/ID and delay tables from ngspice
# ==============================================================================
"""Write gm/ID tables and delay tables for sg13_lv MOS at each corner.

    python3 -m keaflash.sizing --out build/sizing typical slow_cold ...
"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from keaflash.capture import read_wrdata
from keaflash.corners import CORNERS, model_lines, spiceinit

LENGTHS_UM = [0.13, 0.2, 0.3, 0.4, 0.5, 1.0, 2.0]
TABLE_WIDTH_UM = 10.0
VGS_STEP = 0.01
DELAY_WIDTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
PMOS_RATIO = 2.0
LATCH_LOAD_FF = 2.0
COLUMNS = ["vgs", "gm_id", "id_w", "gm_gds", "ft", "cgg_w", "cgd_w", "vdss"]
OP_VALUES = ("ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol", "vdss")
UNITS = ["V", "S/A", "uA/um", "1", "GHz", "fF/um", "fF/um", "V"]


# ------------------------------------------------------------------------------
# ngspice runner
# ------------------------------------------------------------------------------

def run_ngspice(deck, folder, name):
    """Run one deck in batch mode; raise on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log or "error:" in log:
        raise RuntimeError(f"ngspice failed on {path}; see {folder / (name + '.log')}")
    return log


# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------

def gmid_deck(corner, polarity):
    """DC sweep of VGS at VDS = VDD/2 for every length at once."""
    vdd = corner["vdd"]
    device = f"sg13_lv_{polarity}"
    lines = [f"gm/ID table {device} {corner['name']}"]
    lines += model_lines(corner)
    lines.append(f".temp {corner['temp']}")
    if polarity == "nmos":
        lines += ["vg g 0 0", f"vd d 0 {vdd / 2}"]
    else:
        lines += [f"vs s 0 {vdd}", "vg g 0 0", f"vd d 0 {vdd / 2}"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        name = f"xm{index}"
        if polarity == "nmos":
            lines.append(f"{name} d g 0 0 {device} w={TABLE_WIDTH_UM}u l={length}u")
        else:
            lines.append(f"{name} d g s s {device} w={TABLE_WIDTH_UM}u l={length}u")
        tag = f"@n.{name}.n{device}"
        saves += [f"{tag}[{p}]" for p in OP_VALUES]
    sweep = f"dc vg 0 {vdd} {VGS_STEP}" if polarity == "nmos" else f"dc vg {vdd} 0 -{VGS_STEP}"
    lets, columns = [], []
    for index in range(len(LENGTHS_UM)):
        tag = f"@n.xm{index}.n{device}"
        for p in OP_VALUES:
            lets.append(f"let {p}{index} = {tag}[{p}]")
            columns.append(f"{p}{index}")
    lines += [".control", "save " + " ".join(saves), sweep,
              "set wr_singlescale", "set wr_vecnames"]
    lines += lets
    lines += ["wrdata gmid.dat " + " ".join(columns), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid_tables(corner, polarity, folder):
    run_ngspice(gmid_deck(corner, polarity), folder, f"gmid_{polarity}")
    column = read_wrdata(folder / "gmid.dat")
    gate = column["_scale"]
    vgs = gate if polarity == "nmos" else corner["vdd"] - gate
    tables = {}
    for index, length in enumerate(LENGTHS_UM):
        ids = np.abs(column[f"ids{index}"])
        gm = np.abs(column[f"gm{index}"])
        gds = np.abs(column[f"gds{index}"])
        # PSP reports intrinsic cgg and cgd, with the overlaps apart
        overlap_s = np.abs(column[f"cgsol{index}"])
        overlap_d = np.abs(column[f"cgdol{index}"])
        cgg = np.abs(column[f"cgg{index}"]) + overlap_s + overlap_d
        cgd = np.abs(column[f"cgd{index}"]) + overlap_d
        vdss = np.abs(column[f"vdss{index}"])
        keep = ids > 1e-9 * TABLE_WIDTH_UM
        table = np.column_stack([
            vgs, gm / np.maximum(ids, 1e-30), ids / TABLE_WIDTH_UM * 1e6,
            gm / np.maximum(gds, 1e-30), gm / (2 * math.pi * np.maximum(cgg, 1e-30)) / 1e9,
            cgg / TABLE_WIDTH_UM * 1e15, cgd / TABLE_WIDTH_UM * 1e15, vdss])[keep]
        order = np.argsort(table[:, 0])
        tables[length] = table[order]
    return tables


def write_table(path, table, title):
    header = f"# {title}\n# " + ", ".join(f"{c} [{u}]" for c, u in zip(COLUMNS, UNITS))
    np.savetxt(path, table, delimiter=",", fmt="%.6g", header=header + "\n" + ",".join(COLUMNS),
               comments="")


# ------------------------------------------------------------------------------
# Delay tables
# ------------------------------------------------------------------------------

def inverter_line(name, node_in, node_out, width_n):
    width_p = PMOS_RATIO * width_n
    return [f"{name}n {node_out} {node_in} 0 0 sg13_lv_nmos w={width_n}u l=0.13u",
            f"{name}p {node_out} {node_in} vdd vdd sg13_lv_pmos w={width_p}u l=0.13u"]


def fo4_deck(corner, width_n):
    """Inverter driving four copies of itself, driven by a like stage."""
    vdd = corner["vdd"]
    lines = [f"FO4 delay {corner['name']} {width_n}u"] + model_lines(corner)
    lines += [f".temp {corner['temp']}", f"vsupply vdd 0 {vdd}",
              f"vin in 0 pulse(0 {vdd} 100p 30p 30p 800p 1.6n)"]
    lines += inverter_line("xd", "in", "a", width_n)
    lines += inverter_line("xu", "a", "b", width_n)
    for copy in range(4):
        lines += inverter_line(f"xl{copy}", "b", f"c{copy}", width_n)
        for fanout in range(4):
            lines += inverter_line(f"xf{copy}_{fanout}", f"c{copy}", f"f{copy}_{fanout}", width_n)
    half = vdd / 2
    lines += [".control", "save v(a) v(b)", "tran 1p 1.7n",
              f"meas tran tf trig v(a) val={half} rise=1 targ v(b) val={half} fall=1",
              f"meas tran tr trig v(a) val={half} fall=1 targ v(b) val={half} rise=1",
              "let tpd = (tf + tr) / 2 * 1e12",
              "echo \"fo4_ps = $&tpd\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def regeneration_deck(corner, width_n):
    """Cross-coupled inverters released from a 2 mV imbalance about VDD/2."""
    vdd = corner["vdd"]
    lines = [f"latch regeneration {corner['name']} {width_n}u"] + model_lines(corner)
    lines += [f".temp {corner['temp']}", f"vsupply vdd 0 {vdd}"]
    lines += inverter_line("xa", "b", "a", width_n)
    lines += inverter_line("xb", "a", "b", width_n)
    lines += [f"cla a 0 {LATCH_LOAD_FF}f", f"clb b 0 {LATCH_LOAD_FF}f",
              f".ic v(a)={vdd / 2 + 0.001} v(b)={vdd / 2 - 0.001}",
              ".control", "save v(a) v(b)", "tran 0.5p 2n uic",
              "let diff = v(a) - v(b)",
              "meas tran t1 when diff=0.01 rise=1",
              "meas tran t2 when diff=0.1 rise=1",
              "let tau = (t2 - t1) / ln(10) * 1e12",
              "echo \"tau_ps = $&tau\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure(log, name):
    for line in log.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise RuntimeError(f"figure {name} missing from ngspice output")


def delay_table(corner, folder):
    rows = []
    for width in DELAY_WIDTHS_UM:
        fo4 = figure(run_ngspice(fo4_deck(corner, width), folder, f"fo4_{width}"), "fo4_ps")
        tau = figure(run_ngspice(regeneration_deck(corner, width), folder, f"regen_{width}"),
                     "tau_ps")
        rows.append([width, PMOS_RATIO * width, fo4, tau])
    return np.array(rows)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def make_corner(name, out):
    corner = CORNERS[name]
    folder = out / name
    work = folder / "runs"
    for polarity in ("nmos", "pmos"):
        for length, table in gmid_tables(corner, polarity, work).items():
            write_table(folder / f"{polarity}_L{length:g}.csv", table,
                        f"sg13_lv_{polarity} L {length:g} um, VDS {corner['vdd'] / 2:g} V, "
                        f"{name} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)")
    delays = delay_table(corner, work)
    header = (f"# inverter FO4 delay and cross-coupled regeneration time constant, L 0.13 um, "
              f"{LATCH_LOAD_FF:g} fF per latch node, {name}\nwn_um,wp_um,fo4_ps,tau_ps")
    np.savetxt(folder / "delay.csv", delays, delimiter=",", fmt="%.4g", header=header, comments="")
    print(f"{name}: gm/ID tables for {len(LENGTHS_UM)} lengths, FO4 {delays[2, 2]:.1f} ps, "
          f"tau {delays[2, 3]:.1f} ps at Wn {DELAY_WIDTHS_UM[2]:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    for name in args.corners:
        if name not in CORNERS:
            sys.exit(f"unknown corner {name}")
        make_corner(name, args.out)


if __name__ == "__main__":
    main()
