# SKY130 kit facts

import os
from pathlib import Path

NAME = "sky130"
SIGNOFF_KIT = "sky130"

# models of each device kind
MODELS = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# xschem symbols of the kit, by device kind
SYMBOLS = {
    "nmos": "sky130_fd_pr/nfet_01v8.sym",
    "pmos": "sky130_fd_pr/pfet_01v8.sym",
    "mim": "sky130_fd_pr/cap_mim_m3_1.sym",
}

# smallest drawn sizes, um
MIN_L = 0.15
MIN_W = {"nmos": 0.42, "pmos": 0.42}

# width of one finger inside the models' range, um
MODEL_FINGER_RANGE = (0.42, 100.0)


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def model_library():
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def xschemrc():
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "xschem", "xschemrc")


def spiceinit():
    return ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


def corner_lib(process):
    return f".lib {model_library()} {process}"


def mismatch_lib():
    return corner_lib("tt_mm")


def model_files():
    combined = os.path.join(pdk_root(), "sky130A", "libs.tech", "combined")
    continuous = os.path.join(combined, "continuous")
    return [model_library()] + sorted(os.path.join(continuous, name) for name in os.listdir(continuous)
                                      if name.startswith(("models_fet", "models_global", "parameters_fet")))


def instance(name, drain, gate, source, bulk, model, w, l, nf=1):
    """One device line; sizes in um, as the combined library scales them."""
    return f"x{name} {drain} {gate} {source} {bulk} {model} w={w:g} l={l:g} nf={nf}"


# operating-point names of the BSIM4 device inside each kit subcircuit
OP_NAMES = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cgd": "cgd", "cgs": "cgs", "cdg": "cdg",
            "vth": "vth", "vdsat": "vdsat"}


def op_vector(name, model, quantity):
    return f"@m.x{name}.m{model}[{OP_NAMES[quantity]}]"


# device tables: lengths in um, body biases in V
TABLE_LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
TABLE_VSB = [0.0, 0.25, 0.5]
FINGER_WIDTH = 5.0
MAX_L = 8.0


# Miller capacitor pieces, um, and the kit's cap_mim_m3_1: area capacitance and edge growth per setting
MILLER_SIDE = 38.0
MIM_SETTINGS = {"low": (1.78e-15, 0.055), "nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}


def mim_capacitance(w, l, setting="nominal"):
    area, grow = MIM_SETTINGS[setting]
    return area * (w + grow) * (l + grow)


# switches: one length, and the widths that the switch tables hold and the sizer picks from, um
SWITCH_LENGTH = 0.15
SWITCH_WIDTHS = [0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]

# devices the sizer does not size from the tables, um
NULLING_LENGTH = 2.0
FIXED_SIZES = {
    "inverter_n": {"w": 0.42, "l": 0.15, "nf": 1}, "inverter_p": {"w": 1.0, "l": 0.15, "nf": 1},
}


# xschem attributes of one device on the kit's symbols
def schematic_attributes(device):
    model = device.model.split("__", 1)[-1]
    if device.kind == "mim":
        return f"name={device.name} model={model} W={device.w:g} L={device.l:g} MF={device.mult} spiceprefix=X"
    return (f"name={device.name} L={device.l:g} W={device.w:g} nf={device.nf} mult={device.mult} model={model} "
            "spiceprefix=X")


# resistor and capacitor settings of the limits file, as the combined library names their files
RC_SETTINGS = ("high", "low")


def corner_lines(corner, root, mismatch=False):
    """Model lines of a limits-file corner, with the PDK root written as root.

    The combined library has one section per process with nominal resistors and capacitors,
    so a corner with res and cap set takes the lines of its process section with their files.
    """
    process = corner.get("process")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"corner {corner.get('name')!r}: no process section {process!r} on {NAME}")
    res, cap = corner.get("res"), corner.get("cap")

    # take typ written out for both as the nominal corner
    if (res, cap) == ("typ", "typ"):
        res, cap = None, None
    combined = f"{root}/sky130A/libs.tech/combined"
    if mismatch:
        if process != "tt" or res or cap:
            raise ValueError(f"corner {corner.get('name')!r}: mismatch sections are drawn at tt only")
        return [f".lib {combined}/sky130.lib.spice tt_mm"]
    if res is None and cap is None:
        return [f".lib {combined}/sky130.lib.spice {process}"]
    if res not in RC_SETTINGS or cap not in RC_SETTINGS:
        raise ValueError(f"corner {corner.get('name')!r}: res and cap must both be one of {', '.join(RC_SETTINGS)}, "
                         f"not {res!r} and {cap!r}")

    # copy the process section, with the corner's resistor and capacitor files
    text = Path(model_library()).read_text()
    start = text.index(f"\n.lib {process}\n") + len(f"\n.lib {process}\n")
    section = text[start:text.index(f"\n.endl {process}", start)]
    lines = []
    for line in section.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = (line.replace("parameters_res_nom", f"parameters_res_{res}")
                .replace("parameters_cap_nom", f"parameters_cap_{cap}")
                .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}"))
        if line.startswith(".include "):
            path = line.split(None, 1)[1]
            if not os.path.isfile(os.path.join(os.path.dirname(model_library()), path)):
                raise ValueError(f"corner {corner.get('name')!r}: the kit has no {path}")
            line = f".include {combined}/{path}"
        lines.append(line)
    return lines
