"""Single devices drawn by Magic's sky130 generators, one GDS file each."""

import shutil
import subprocess
from pathlib import Path

from .. import kit
from . import LayoutError

# The rings are drawn by the cell, so every generator runs without its own guard ring. The PMOS
# gates are contacted on top only, which leaves the lower edge free for the ring.
_OPTIONS = {
    "nfet_01v8_lvt": "guard 0",
    "pfet_01v8_lvt": "guard 0 botc 0",
    "nfet_03v3_nvt": "guard 0",
}

_DEVICE = """\
load {name}_parent -quiet
box 0 0 0 0
magic::gencell sky130::{model} {name}_gen {params}
select top cell
expand
flatten -nolabels {name}
load {name}
gds write {gds}
"""


def transistor_params(transistor):
    options = _OPTIONS[transistor.kind]
    # a single NMOS finger is contacted at the bottom only, which keeps its gate strap off the top
    if transistor.nf == 1 and transistor.kind.startswith("nfet"):
        options += " topc 0"
    return f"w {transistor.finger_w:g} l {transistor.l:g} nf {transistor.nf} {options}"


def mim_request(name, capacitor):
    """A request for a cap_mim_m3_1 of the capacitor's sides (design.HoldCap)."""
    return (name, kit.MIM_MODEL, f"w {capacitor.w:g} l {capacitor.l:g}")


def script(requests, folder):
    """Magic batch script that writes each requested device to folder/NAME.gds."""
    parts = []
    for name, model, params in requests:
        gds = Path(folder) / f"{name}.gds"
        parts.append(_DEVICE.format(name=name, model=model, params=params, gds=gds))
    parts.append("quit -noprompt\n")
    return "".join(parts)


def draw(requests, folder):
    """Run Magic on the requests (name, model, params) and return {name: gds path}."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name, _, _ in requests:
        (folder / f"{name}.gds").unlink(missing_ok=True)
    tcl = folder / "devices.tcl"
    tcl.write_text(script(requests, folder))
    log = folder / "magic.out"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(tcl)],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        raise LayoutError(f"magic exited with {result.returncode}, see {log}")
    paths = {}
    for name, _, _ in requests:
        path = folder / f"{name}.gds"
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"magic wrote no {path.name}, see {log}")
        paths[name] = path
    return paths
