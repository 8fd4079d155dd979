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


# composite pairs: the role's upper device, its name and the node between the two
UPPERS = {"pair": "pair_upper", "mirror": "mirror_upper", "bias": "bias_upper", "tail": "tail_upper",
          "load": "load_upper", "second": "second_upper"}


def _stack(name, role, kind, model, d, g, s, b, sizes, group="", upper_body=None):
    """One device, or the lower and upper device of a composite pair where sizes holds the role's upper size."""
    upper = UPPERS.get(role)
    if upper not in sizes:
        return [_mos(name, role, kind, model, d, g, s, b, sizes[role], group)]
    node = f"x{name[1:].lower()}"
    return [_mos(name, role, kind, model, node, g, s, b, sizes[role], group),
            _mos(f"{name}U", upper, kind, model, d, g, node, upper_body or b, sizes[upper], group)]


def chopamp(sizes, models):
    """Devices of the chopped amplifier from the sizes of each role.

    sizes maps a role to {"w", "l", "nf"} in um, with the upper device of a composite pair under
    the role's name with _upper; the pair's well is at its sources unless sizes["pair"]["well"]
    is "vdd". models maps nmos, pmos and mim to the kit's device names.
    """
    nmos, pmos = models["nmos"], models["pmos"]
    pair = models.get("pair", pmos)
    well = "vdd" if sizes["pair"].get("well", "source") == "vdd" else "tail"
    devices = [
        # input pair, bodies at the tail or at vdd
        *_stack("M1", "pair", "pmos", pair, "da", "g1", "tail", well, sizes, "pair"),
        *_stack("M2", "pair", "pmos", pair, "db", "g2", "tail", well, sizes, "pair"),

        # first-stage mirror, chopped by the output chopper
        *_stack("M3", "mirror", "nmos", nmos, "da", "gm", "vss", "vss", sizes, "mirror"),
        *_stack("M4", "mirror", "nmos", nmos, "db", "gm", "vss", "vss", sizes, "mirror"),

        # bias diode, tail and second-stage load
        *_stack("M8", "bias", "pmos", pmos, "ibias", "ibias", "vdd", "vdd", sizes),
        *_stack("M5", "tail", "pmos", pmos, "tail", "ibias", "vdd", "vdd", sizes),
        *_stack("M7", "load", "pmos", pmos, "out", "ibias", "vdd", "vdd", sizes),

        # second stage, nulling resistor on the output side of the Miller capacitor
        *_stack("M6", "second", "nmos", nmos, "out", "o1", "vss", "vss", sizes),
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
        if role + "_p" in sizes:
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
