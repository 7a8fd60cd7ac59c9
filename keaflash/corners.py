# ==============================================================================
# corners.py  process, supply and temperature corners
# ==============================================================================

import os
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "keaflash.limits.toml"
RES_SECTION = {"wcs": "res_wcs", "bcs": "res_bcs", None: "res_typ"}
CAP_SECTION = {"wcs": "cap_wcs", "bcs": "cap_bcs", None: "cap_typ"}


def load_corners(path=LIMITS):
    """Corners of the locked limits, by name."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for corner in limits["corner"]:
        corners[corner["name"]] = {
            "name": corner["name"], "process": corner["process"],
            "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
            "res": corner.get("res"), "cap": corner.get("cap"),
        }
    return corners


CORNERS = load_corners()


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def spiceinit():
    """ngspice start-up lines: the kit's compiled models, one thread."""
    osdi = kit_folder() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def model_lines(corner):
    """The kit's model sections for one corner, as ngspice .lib lines."""
    models = kit_folder() / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} {RES_SECTION[corner['res']]}",
        f".lib {models / 'cornerCAP.lib'} {CAP_SECTION[corner['cap']]}",
    ]
