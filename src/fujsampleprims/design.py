"""Design points of the sampling cells, read from designs/NAME.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

HOLD_MIN_F = 200e-15


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    role: str
    kind: str
    w: float
    l: float
    nf: int

    @property
    def device(self):
        return kit.DEVICES[self.kind]

    @property
    def finger_w(self):
        return round(self.w / self.nf, 6)

    def fingers(self):
        """Junction geometry of each finger, strips numbered from one end.

        Finger k lies between strips k and k+1. An end strip belongs to one finger and an inner
        strip is shared by two, so each of those fingers takes half of it.
        """
        w = self.finger_w
        end, inner = self.device.sd_end, self.device.sd_inner
        strips = self.nf + 1
        result = []
        for k in range(self.nf):
            sides = []
            for strip in (k, k + 1):
                if strip in (0, strips - 1):
                    sides.append((w * end, 2 * (w + end)))
                else:
                    sides.append((w * inner / 2, w + inner))
            result.append(sides)
        return result


@dataclass(frozen=True)
class HoldCap:
    w: float
    l: float

    def capacitance(self, setting="nom"):
        return kit.mim_capacitance(self.w, self.l, setting)


@dataclass(frozen=True)
class SampleHold:
    name: str
    kit: str
    switch_n: Transistor
    switch_p: Transistor
    dummy_n: Transistor
    dummy_p: Transistor
    hold: HoldCap
    source: Path

    def transistors(self):
        return [self.switch_n, self.switch_p, self.dummy_n, self.dummy_p]


_TRANSISTORS = {
    ("switch", "nmos"): "nfet_01v8_lvt",
    ("switch", "pmos"): "pfet_01v8_lvt",
    ("dummy", "nmos"): "nfet_01v8_lvt",
    ("dummy", "pmos"): "pfet_01v8_lvt",
}


def _number(table, key, where, integer=False):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: key '{key}' must be a number, not {value!r}")
    if integer and not isinstance(value, int):
        raise DesignError(f"{where}: key '{key}' must be a whole number, not {value!r}")
    return value


def _on_grid(value):
    steps = value / kit.GRID_UM
    return abs(steps - round(steps)) < 1e-6


def _transistor(data, group, polarity, where):
    section = data.get(group, {}).get(polarity)
    place = f"{where} [{group}.{polarity}]"
    if not isinstance(section, dict):
        raise DesignError(f"{where}: missing key '{group}.{polarity}'")
    kind = _TRANSISTORS[(group, polarity)]
    device = kit.DEVICES[kind]
    w = _number(section, "w", place)
    l = _number(section, "l", place)
    nf = _number(section, "nf", place, integer=True)
    if nf < 1:
        raise DesignError(f"{place}: key 'nf' must be at least 1, not {nf}")
    finger = w / nf
    if finger < device.w_min - 1e-9:
        raise DesignError(
            f"{place}: key 'w' gives {finger:g} um a finger, under the kit's minimum of {device.w_min} um"
        )
    if not _on_grid(finger):
        raise DesignError(f"{place}: key 'w' gives {finger:g} um a finger, off the {kit.GRID_UM} um grid")
    if not device.l_min - 1e-9 <= l <= device.l_max + 1e-9:
        raise DesignError(
            f"{place}: key 'l' is {l} um, outside the kit's {device.l_min} to {device.l_max} um"
        )
    return Transistor(f"{group}_{polarity}", kind, float(w), float(l), nf)


def load(path):
    path = Path(path)
    where = str(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{where}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{where}: not valid TOML ({error})") from None

    for key in ("kit", "cell"):
        if key not in data:
            raise DesignError(f"{where}: missing key '{key}'")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise DesignError(f"{where}: key 'kit': {error}") from None
    if data["cell"] != "sample_hold":
        raise DesignError(f"{where}: key 'cell' is '{data['cell']}', expected 'sample_hold'")

    hold_data = data.get("hold")
    if not isinstance(hold_data, dict):
        raise DesignError(f"{where}: missing key 'hold'")
    hold = HoldCap(float(_number(hold_data, "w", f"{where} [hold]")), float(_number(hold_data, "l", f"{where} [hold]")))
    for side in ("w", "l"):
        value = getattr(hold, side)
        if not kit.MIM_SIDE_MIN <= value <= kit.MIM_SIDE_MAX:
            raise DesignError(
                f"{where} [hold]: key '{side}' is {value} um, outside {kit.MIM_SIDE_MIN} to {kit.MIM_SIDE_MAX} um"
            )
    try:
        low = hold.capacitance("low")
    except kit.KitError as error:
        raise DesignError(f"{where} [hold]: {error}") from None
    if low < HOLD_MIN_F:
        raise DesignError(
            f"{where} [hold]: keys 'w' and 'l' give {low * 1e15:.1f} fF at the low-capacitance corner, under 200 fF"
        )

    return SampleHold(
        name=data["cell"],
        kit=data["kit"],
        switch_n=_transistor(data, "switch", "nmos", where),
        switch_p=_transistor(data, "switch", "pmos", where),
        dummy_n=_transistor(data, "dummy", "nmos", where),
        dummy_p=_transistor(data, "dummy", "pmos", where),
        hold=hold,
        source=path,
    )
