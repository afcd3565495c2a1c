"""Sizing of the bootstrapped switch with a PMOS dummy on clkb beside its NMOS dummy.

The circuit change of doc/bootstrap.rst ("Second sizing study"): a pfet_01v8_lvt on clkb with
source and drain on out releases holes at the hold edge only at the upper inputs, where the NMOS
dummy on clkb has turned off. It is too strong for the first point's hold capacitor, so the hold
capacitor, the switch and both dummies are sized with it. The study, its rows, the estimated
couplings and the area estimate are those of boot.py.
"""

from ..runs import ROOT
from .boot import GRIDS, variant
from .study import Grid

# the architecture's hand-picked point of this circuit (switch 2.2 um, dummy 1.1 um, hold 15 um,
# PMOS 0.42 um by 0.35 um), enqueued as trial 0
DESIGN = ROOT / "designs" / "studies" / "sample_hold_boot_upper_start.toml"

# The switch and the NMOS dummy may grow with the hold capacitor; the PMOS dummy runs from the
# kit's least width, which the review found already strong for 231 fF, to 1.5 um. Its length stays
# at the kit's 0.35 um. The other grids are boot.py's.
UPPER_GRIDS = (
    Grid("switch", 1.0, 4.0, 0.05),
    Grid("dummy", 0.42, 2.0, 0.01),
    *(grid for grid in GRIDS if grid.role not in ("switch", "dummy")),
    Grid("upper", 0.42, 1.5, 0.01),
)


VARIANT = variant("boot_upper", DESIGN, "build/size_boot_upper", UPPER_GRIDS)
