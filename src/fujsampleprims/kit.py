"""Facts about the sky130 process kit that the design points and templates rely on."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130",)

# grid of Magic's sky130 device generators
GRID_UM = 0.005


@dataclass(frozen=True)
class Device:
    model: str
    w_min: float
    l_min: float
    l_max: float
    # source/drain strip length as Magic's generator draws it, end strips and shared inner strips
    sd_end: float
    sd_inner: float


DEVICES = {
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, 20.0, 0.31, 0.33),
    "pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35, 20.0, 0.29, 0.29),
    # the kit's models cover L from 0.5 um to 0.908 um only
    "nfet_03v3_nvt": Device("sky130_fd_pr__nfet_03v3_nvt", 0.42, 0.5, 0.908, 0.29, 0.29),
}

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIDE_MIN = 2.0
MIM_SIDE_MAX = 30.0


class KitError(Exception):
    pass


def check_kit(name):
    if name not in KITS:
        raise KitError(f"kit '{name}' is not supported (known: {', '.join(KITS)})")


def pdk_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"no sky130A under PDK_ROOT ({root})")
    return path


def model_lib():
    return pdk_path() / "libs.tech" / "combined" / "sky130.lib.spice"


def magicrc():
    return pdk_path() / "libs.tech" / "magic" / "sky130A.magicrc"


_MIM_PARAM = re.compile(
    r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}"
)


def mim_parameters(setting, path=None):
    """Area capacitance (F/um^2) and width bias (um) of cap_mim_m3_1 at a cap setting (low, nom, high)."""
    if path is None:
        path = pdk_path() / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{setting}.spice"
    path = Path(path)
    if not path.is_file():
        raise KitError(f"MIM parameters missing: {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = _MIM_PARAM.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2)) + float(match.group(3))
    missing = {"sw_cap_mim_ca", "sw_cap_mim_dw"} - found.keys()
    if missing:
        raise KitError(f"{path}: no {', '.join(sorted(missing))} in the expected form")
    # the model gives ca in F per um^2 of drawn size plus bias, and dw in metres
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(w, l, setting="nom", path=None):
    area_cap, bias = mim_parameters(setting, path)
    return area_cap * (w + bias) * (l + bias)
