"""Design points of the sampling cells, read from designs/NAME.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, tomlfile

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


def _section(data, group, key):
    """data[group][key], or None where either is missing or group is not a table."""
    table = data.get(group)
    return table.get(key) if isinstance(table, dict) else None


def _transistor(data, group, polarity, where):
    section = _section(data, group, polarity)
    place = f"{where} [{group}.{polarity}]"
    if not isinstance(section, dict):
        raise DesignError(f"{where}: missing key '{group}.{polarity}'")
    kind = _TRANSISTORS[(group, polarity)]
    w, l, nf = _device(section, kind, place)
    return Transistor(f"{group}_{polarity}", kind, w, l, nf)


def _read(path):
    return str(path), tomlfile.read(path, DesignError)


def _header(where, data, keys, cell):
    for key in keys:
        if key not in data:
            raise DesignError(f"{where}: missing key '{key}'")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise DesignError(f"{where}: key 'kit': {error}") from None
    if data["cell"] != cell:
        raise DesignError(f"{where}: key 'cell' is '{data['cell']}', expected '{cell}'")


def load(path):
    path = Path(path)
    where, data = _read(path)

    _header(where, data, ("kit", "cell"), "sample_hold")

    hold = _hold(data, where)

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


# bootstrapped variant

# role: (kind, drain, gate, source, bulk) of each device that switches the boost capacitor. In
# hold the capacitor sits between top and vss and charges to vdd; in track it sits between in and
# the switch gate.
BOOTSTRAP = {
    "bottom_reset": ("nfet_01v8_lvt", "bottom", "clkb", "vss", "vss"),
    "bottom_pass": ("nfet_01v8_lvt", "bottom", "gate", "in", "vss"),
    "top_charge": ("pfet_01v8_lvt", "top", "gate", "vdd", "top"),
    "gate_pass": ("pfet_01v8_lvt", "gate", "control", "top", "top"),
    "control_up": ("pfet_01v8_lvt", "control", "clk", "vdd", "vdd"),
    "control_down": ("nfet_01v8_lvt", "control", "gate", "bottom", "vss"),
    "control_start": ("nfet_01v8_lvt", "control", "clk", "bottom", "vss"),
    "gate_cascode": ("nfet_01v8_lvt", "gate", "vdd", "middle", "vss"),
    "gate_reset": ("nfet_01v8_lvt", "middle", "clkb", "vss", "vss"),
}

# The release: bottom_reset on clkb in series with bottom_release, whose gate (release) rises only
# once the switch gate has fallen. The native gate_copy passes the gate's level up to about vdd
# onto copy, so release_down's thin oxide never sees the boost. release_up on clk lifts release in
# hold, and release_down, the stronger, holds it low while copy is high. bottom_reset then cannot
# pull on the bottom plate while bottom_pass still joins it to in, and clkb still ends the reset
# at the track edge. A bootstrap that has the release puts bottom_reset's drain on reset_mid.
RELEASE = {
    "bottom_release": ("nfet_01v8_lvt", "bottom", "release", "reset_mid", "vss"),
    "gate_copy": ("nfet_03v3_nvt", "gate", "vdd", "copy", "vss"),
    "release_up": ("pfet_01v8_lvt", "release", "clk", "vdd", "vdd"),
    "release_down": ("nfet_01v8_lvt", "release", "copy", "vss", "vss"),
}


def bootstrap_terminals(devices):
    """(kind, drain, gate, source, bulk) of each role among devices, BOOTSTRAP's and RELEASE's,
    with bottom_reset's drain on reset_mid where the release is there."""
    found = {role: BOOTSTRAP[role] for role in BOOTSTRAP if role in devices}
    if "bottom_release" in devices:
        kind, _, gate, source, bulk = BOOTSTRAP["bottom_reset"]
        found["bottom_reset"] = (kind, "reset_mid", gate, source, bulk)
        found.update(RELEASE)
    return found

DUMMY_DRIVES = ("clkb", "bootstrap")


@dataclass(frozen=True)
class Bootstrap:
    devices: dict
    boost: HoldCap


@dataclass(frozen=True)
class BootSampleHold:
    name: str
    kit: str
    switch: Transistor
    dummy: Transistor
    dummy_drive: str
    bootstrap: Bootstrap
    dummy_bootstrap: Bootstrap | None
    boost_ratio: float
    hold: HoldCap
    source: Path
    # pfet_01v8_lvt on clkb with source and drain on out and its well on vdd, or None
    upper_dummy: Transistor | None = None

    def transistors(self):
        found = [self.switch, self.dummy]
        if self.upper_dummy:
            found.append(self.upper_dummy)
        found += list(self.bootstrap.devices.values())
        if self.dummy_bootstrap:
            found += list(self.dummy_bootstrap.devices.values())
        return found


def _device(section, kind, place):
    if not isinstance(section, dict):
        raise DesignError(f"missing key '{place}'")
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
        raise DesignError(f"{place}: key 'l' is {l} um, outside the kit's {device.l_min} to {device.l_max} um")
    return float(w), float(l), nf


def _capacitor(section, place):
    if not isinstance(section, dict):
        raise DesignError(f"missing key '{place}'")
    capacitor = HoldCap(float(_number(section, "w", place)), float(_number(section, "l", place)))
    for side in ("w", "l"):
        value = getattr(capacitor, side)
        if not kit.MIM_SIDE_MIN <= value <= kit.MIM_SIDE_MAX:
            raise DesignError(f"{place}: key '{side}' is {value} um, outside {kit.MIM_SIDE_MIN} to {kit.MIM_SIDE_MAX} um")
    return capacitor


def _hold(data, where):
    """The hold capacitor, within the kit's sides and at least 200 fF at the low-capacitance corner."""
    try:
        hold = _capacitor(data.get("hold"), "hold")
    except DesignError as error:
        raise _fix_place(error, where) from None
    _low_corner(hold, HOLD_MIN_F, f"{where} [hold]", "keys 'w' and 'l'")
    return hold


def _low_corner(capacitor, least, place, keys):
    """Refuse a capacitor under least farads at the low-capacitance corner."""
    try:
        low = capacitor.capacitance("low")
    except kit.KitError as error:
        raise DesignError(f"{place}: {error}") from None
    if low < least:
        raise DesignError(
            f"{place}: {keys} give {low * 1e15:.1f} fF at the low-capacitance corner, under {least * 1e15:.0f} fF"
        )


def _fix_place(error, where):
    # "[switch.nmos]: ..." and "missing key ..." read the same as the transmission gate's messages
    text = str(error)
    return DesignError(f"{where}: {text}" if text.startswith("missing key") else f"{where} [{text.replace(':', ']:', 1)}")


def load_boot(path):
    """The bootstrapped variant's design point, checked against the kit.

    The boost ratio is read but not checked here; bootstrap.check_ratio holds a point to it.
    """
    path = Path(path)
    where, data = _read(path)

    _header(where, data, ("kit", "cell", "variant"), "sample_hold_boot")
    if data["variant"] != "bootstrap":
        raise DesignError(f"{where}: key 'variant' is '{data['variant']}', expected 'bootstrap'")

    def fet(group, kind):
        section = _section(data, group, "nmos")
        try:
            w, l, nf = _device(section, kind, f"{group}.nmos")
        except DesignError as error:
            raise _fix_place(error, where) from None
        return Transistor(f"{group}_nmos", kind, w, l, nf)

    switch = fet("switch", "nfet_01v8_lvt")
    dummy = fet("dummy", "nfet_01v8_lvt")
    drive = data["dummy"]["nmos"].get("drive", "clkb")
    if drive not in DUMMY_DRIVES:
        raise DesignError(f"{where} [dummy.nmos]: key 'drive' is {drive!r}, not one of {', '.join(DUMMY_DRIVES)}")
    upper_dummy = _upper_dummy(data["dummy"].get("pmos"), where)

    hold = _hold(data, where)
    try:
        bootstrap = _bootstrap(data, "bootstrap")
        dummy_bootstrap = _bootstrap(data, "dummy_bootstrap") if drive == "bootstrap" else None
    except DesignError as error:
        raise _fix_place(error, where) from None

    ratio = _number(data.get("bootstrap", {}), "ratio", f"{where} [bootstrap]")
    if ratio <= 0:
        raise DesignError(f"{where} [bootstrap]: key 'ratio' must be positive, not {ratio}")
    return BootSampleHold(data["cell"], data["kit"], switch, dummy, drive, bootstrap, dummy_bootstrap,
                          float(ratio), hold, path, upper_dummy)


def _upper_dummy(section, where):
    """The optional [dummy.pmos]: a pfet on clkb with source and drain on out, whose holes reach out
    at the hold edge only at the upper inputs, where the NMOS dummy on clkb has turned off."""
    if section is None:
        return None
    try:
        w, l, nf = _device(section, "pfet_01v8_lvt", "dummy.pmos")
    except DesignError as error:
        raise _fix_place(error, where) from None
    drive = section.get("drive", "clkb")
    if drive != "clkb":
        raise DesignError(f"{where} [dummy.pmos]: key 'drive' is {drive!r}; the PMOS dummy has its gate on clkb only")
    return Transistor("dummy_pmos", "pfet_01v8_lvt", w, l, nf)


def _bootstrap(data, group):
    section = data.get(group)
    if not isinstance(section, dict):
        raise DesignError(f"missing key '{group}'")
    devices = {}
    roles = dict(BOOTSTRAP)
    given = [role for role in RELEASE if role in section]
    if given:
        missing = [role for role in RELEASE if role not in section]
        if missing:
            raise DesignError(f"missing key '{group}.{missing[0]}': the release needs {', '.join(RELEASE)} together")
        roles.update(RELEASE)
    for role, (kind, *_) in roles.items():
        w, l, nf = _device(section.get(role), kind, f"{group}.{role}")
        devices[role] = Transistor(role, kind, w, l, nf)
    return Bootstrap(devices, _capacitor(section.get("boost"), f"{group}.boost"))


def load_any(path):
    """A design point of either sampler, told apart by its 'variant' key, or of the front end."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError):
        return load(path)
    if data.get("cell") == "cap_frontend":
        return load_frontend(path)
    if data.get("variant", "transmission_gate") == "transmission_gate":
        return load(path)
    return load_boot(path)


# capacitive half-bridge front end

ARM_MIN_F = 400e-15
# role: kind; the follower is native, its sink is mirrored from a diode that ibias feeds, and the
# reset switch ties sense to vbias
FRONTEND_DEVICES = {
    "follower": "nfet_03v3_nvt",
    "sink": "nfet_01v8_lvt",
    "mirror": "nfet_01v8_lvt",
    "reset": "nfet_01v8_lvt",
}
SAMPLERS = ("sample_hold_boot",)


@dataclass(frozen=True)
class Arm:
    """One arm of the bridge: count units of cap_mim_m3_1, w by l um each, in parallel."""
    unit: HoldCap
    count: int

    def capacitance(self, setting="nom"):
        return self.count * self.unit.capacitance(setting)


@dataclass(frozen=True)
class FrontEnd:
    name: str
    kit: str
    sampler: str
    follower: Transistor
    sink: Transistor
    mirror: Transistor
    reset: Transistor
    sensor: Arm
    reference: Arm
    vbias: float
    ibias: float
    source: Path

    def transistors(self):
        return [self.follower, self.sink, self.mirror, self.reset]

    @property
    def mirror_ratio(self):
        """Sink current over ibias: the sink's width over the mirror's, at equal lengths."""
        return self.sink.w / self.mirror.w


def _arm(data, key, unit, where):
    count = _number(data.get("bridge", {}), key, f"{where} [bridge]", integer=True)
    if count < 1:
        raise DesignError(f"{where} [bridge]: key '{key}' must be at least 1 unit, not {count}")
    arm = Arm(unit, count)
    _low_corner(arm, ARM_MIN_F, f"{where} [bridge]", f"key '{key}' and the unit")
    return arm


def load_frontend(path):
    """The front end's design point, checked against the kit and the plan's bridge size."""
    path = Path(path)
    where, data = _read(path)
    _header(where, data, ("kit", "cell", "sampler"), "cap_frontend")
    if data["sampler"] not in SAMPLERS:
        raise DesignError(f"{where}: key 'sampler' is {data['sampler']!r}, not one of {', '.join(SAMPLERS)}")

    devices = {}
    for role, kind in FRONTEND_DEVICES.items():
        section = _section(data, role, "nmos")
        try:
            w, l, nf = _device(section, kind, f"{role}.nmos")
        except DesignError as error:
            raise _fix_place(error, where) from None
        devices[role] = Transistor(role, kind, w, l, nf)
    if abs(devices["sink"].l - devices["mirror"].l) > 1e-9:
        raise DesignError(
            f"{where} [sink.nmos]: key 'l' is {devices['sink'].l} um and the mirror's is {devices['mirror'].l} um; "
            "a mirror needs equal lengths"
        )

    bridge = data.get("bridge")
    if not isinstance(bridge, dict):
        raise DesignError(f"{where}: missing key 'bridge'")
    try:
        unit = _capacitor(bridge.get("unit"), "bridge.unit")
    except DesignError as error:
        raise _fix_place(error, where) from None
    sensor = _arm(data, "sensor", unit, where)
    reference = _arm(data, "reference", unit, where)

    bias = data.get("bias")
    if not isinstance(bias, dict):
        raise DesignError(f"{where}: missing key 'bias'")
    vbias = float(_number(bias, "vbias", f"{where} [bias]"))
    ibias = float(_number(bias, "ibias", f"{where} [bias]"))
    if not 0 < vbias < 1.2:
        raise DesignError(f"{where} [bias]: key 'vbias' is {vbias} V, outside 0 V to vdd")
    if not 0 < ibias <= 1e-3:
        raise DesignError(f"{where} [bias]: key 'ibias' is {ibias} A, not between 0 and 1 mA")
    return FrontEnd(data["cell"], data["kit"], data["sampler"], devices["follower"], devices["sink"],
                    devices["mirror"], devices["reset"], sensor, reference, vbias, ibias, path)
