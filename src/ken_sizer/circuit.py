# Chopped amplifier netlist

from dataclasses import dataclass, field, asdict

PORTS = ["inp", "inn", "out", "ibias", "ph1", "ph2", "vdd", "vss"]


@dataclass
class Device:
    name: str
    role: str
    kind: str            # nmos, pmos or mim
    model: str
    pins: dict           # d g s b for a MOS, top bottom for a MIM
    w: float             # um, total width of all fingers (MIM: width)
    l: float             # um (MIM: length)
    nf: int = 1
    mult: int = 1
    group: str = ""      # layout group: pair, mirror or none
    params: dict = field(default_factory=dict)

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        return cls(**data)


def _mos(name, role, kind, model, d, g, s, b, size, group=""):
    return Device(name, role, kind, model, {"d": d, "g": g, "s": s, "b": b},
                  float(size["w"]), float(size["l"]), int(size.get("nf", 1)), int(size.get("mult", 1)), group)


def chopamp(sizes, models):
    """Devices of the chopped Miller amplifier from the sizes of each role.

    sizes maps a role to {"w", "l", "nf"} in um; models maps nmos, pmos and mim
    to the kit's device names.
    """
    nmos, pmos = models["nmos"], models["pmos"]
    pair = models.get("pair", pmos)
    devices = [
        # input pair, bodies at the tail
        _mos("M1", "pair", "pmos", pair, "da", "g1", "tail", "tail", sizes["pair"], "pair"),
        _mos("M2", "pair", "pmos", pair, "db", "g2", "tail", "tail", sizes["pair"], "pair"),

        # first-stage mirror, chopped by the output chopper
        _mos("M3", "mirror", "nmos", nmos, "da", "gm", "vss", "vss", sizes["mirror"], "mirror"),
        _mos("M4", "mirror", "nmos", nmos, "db", "gm", "vss", "vss", sizes["mirror"], "mirror"),

        # bias diode, tail and second-stage load
        _mos("M8", "bias", "pmos", pmos, "ibias", "ibias", "vdd", "vdd", sizes["bias"]),
        _mos("M5", "tail", "pmos", pmos, "tail", "ibias", "vdd", "vdd", sizes["tail"]),
        _mos("M7", "load", "pmos", pmos, "out", "ibias", "vdd", "vdd", sizes["load"]),

        # second stage, nulling resistor on the output side of the Miller capacitor
        _mos("M6", "second", "nmos", nmos, "out", "o1", "vss", "vss", sizes["second"]),
        _mos("MR", "nulling", "nmos", nmos, "z", "vdd", "out", "vss", sizes["nulling"]),
    ]

    # The nulling device sits at the output's level, where its gate has about 0.5 V more drive than at o1.
    cap = sizes["miller"]
    devices.append(Device("C1", "miller", "mim", models["mim"], {"top": "o1", "bottom": "z"},
                          float(cap["w"]), float(cap["l"]), 1, int(cap.get("mult", 1))))

    # input chopper: straight in phase 1, crossed in phase 2
    # output chopper: M3 diode and M2 drain out in phase 1, M4 diode and M1 drain out in phase 2
    switches = [
        ("SI1", "inp", "g2", "ph1"), ("SI2", "inn", "g1", "ph1"),
        ("SI3", "inp", "g1", "ph2"), ("SI4", "inn", "g2", "ph2"),
        ("SO1", "da", "gm", "ph1"), ("SO2", "db", "o1", "ph1"),
        ("SO3", "db", "gm", "ph2"), ("SO4", "da", "o1", "ph2"),
    ]
    for name, a, b, phase in switches:
        role = "switch_in" if name.startswith("SI") else "switch_out"
        devices.append(_mos(f"M{name}N", role + "_n", "nmos", nmos, a, phase, b, "vss", sizes[role + "_n"]))
        devices.append(_mos(f"M{name}P", role + "_p", "pmos", pmos, a, phase + "b", b, "vdd", sizes[role + "_p"]))

    # complementary phases
    for phase in ("ph1", "ph2"):
        devices.append(_mos(f"MI{phase[-1]}N", "inverter_n", "nmos", nmos, phase + "b", phase, "vss", "vss", sizes["inverter_n"]))
        devices.append(_mos(f"MI{phase[-1]}P", "inverter_p", "pmos", pmos, phase + "b", phase, "vdd", "vdd", sizes["inverter_p"]))
    return devices


def nets(devices):
    found = []
    for device in devices:
        for net in device.pins.values():
            if net not in found:
                found.append(net)
    return found


def spice_line(device):
    """One device as the kit's xschem symbols netlist it, for comparing netlists."""
    if device.kind == "mim":
        return f"X{device.name} {device.pins['top']} {device.pins['bottom']} {device.model} W={device.w:g} L={device.l:g} MF={device.mult} m={device.mult}"
    pins = " ".join(device.pins[key] for key in "dgsb")
    return f"X{device.name} {pins} {device.model} L={device.l:g} W={device.w:g} nf={device.nf} m={device.mult}"


def spice_subckt(name, ports, devices):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [spice_line(device) for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
