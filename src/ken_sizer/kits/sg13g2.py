# SG13G2 kit facts

import os

NAME = "sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"

# models of each device kind
MODELS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "mim": "cap_cmim",
}

# xschem symbols of the kit, by device kind
SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "mim": "sg13g2_pr/cap_cmim.sym",
}

# smallest drawn sizes, um
MIN_L = 0.13
MIN_W = {"nmos": 0.15, "pmos": 0.15}

# width of one finger inside the models' range, um; sg13_lv_pmos leaves it above 10 um
MODEL_FINGER_RANGE = (0.15, 10.0)


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def _ngspice():
    return os.path.join(pdk_root(), "ihp-sg13g2", "libs.tech", "ngspice")


def model_library():
    return os.path.join(_ngspice(), "models", "cornerMOSlv.lib")


def xschemrc():
    return os.path.join(pdk_root(), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")


def spiceinit():
    # the kit's MOS models are PSP 103 compiled to OSDI; ngspice loads them before the deck
    osdi = os.path.join(_ngspice(), "osdi")
    return ["set ng_nomodcheck", "set num_threads=1",
            f"osdi '{os.path.join(osdi, 'psp103.osdi')}'", f"osdi '{os.path.join(osdi, 'psp103_nqs.osdi')}'"]


def corner_lib(process):
    # the kit names its mismatch sections mos_tt_mismatch and so on
    if process.endswith("_mm"):
        process = process[:-3] + "_mismatch"
    return f".lib {model_library()} mos_{process}"


def mismatch_lib():
    return corner_lib("tt_mm")


def model_files():
    folder = os.path.join(_ngspice(), "models")
    return [model_library()] + [os.path.join(folder, name) for name in
                                ("sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "sg13g2_moslv_mismatch.lib",
                                 "sg13g2_moslv_mod_mismatch.lib")] + [os.path.join(_ngspice(), "osdi", "psp103.osdi")]


def instance(name, drain, gate, source, bulk, model, w, l, nf=1):
    """One device line; sizes in um. The kit's w is the total width over ng fingers."""
    return f"x{name} {drain} {gate} {source} {bulk} {model} w={w:g}u l={l:g}u ng={nf}"


# operating-point names of the PSP device inside each kit subcircuit
OP_NAMES = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgg": "cgg", "cgd": "cgd", "cgs": "cgs", "cdg": "cdg",
            "vth": "vth", "vdsat": "vdss"}


def op_vector(name, model, quantity):
    return f"@n.x{name}.n{model}[{OP_NAMES[quantity]}]"


# device tables: lengths in um, body biases in V
TABLE_LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
# The pair's well at vdd leaves it up to 0.4 V of VSB, and the upper device of a composite pair takes the
# node under it on top, so the body bias reaches 0.6 V.
TABLE_VSB = [0.0, 0.2, 0.4, 0.6]
# The M6 stack's upper device reaches about 25 mV of VDS with the output near 0.1 V, so VDS takes 5 mV steps up to 50 mV.
TABLE_VDS_STEPS = ((0.005, 0.05), (0.025, 0.4))
FINGER_WIDTH = 2.0
MAX_L = 8.0


# Miller capacitor pieces, um, and the kit's cap_cmim: area capacitance per setting (cornerCAP.lib)
MILLER_SIDE = 30.0
MIM_SETTINGS = {"low": 0.9 * 1.5e-15, "nominal": 1.5e-15, "high": 1.1 * 1.5e-15, "bcs": 0.9 * 1.5e-15,
                "wcs": 1.1 * 1.5e-15}


def mim_capacitance(w, l, setting="nominal"):
    return MIM_SETTINGS[setting] * w * l


# switches: one length, and the widths that the switch tables hold and the sizer picks from, um
SWITCH_LENGTH = 0.13
SWITCH_WIDTHS = [0.15, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]

# devices the sizer does not size from the tables, um
NULLING_LENGTH = 2.0
FIXED_SIZES = {
    "inverter_n": {"w": 0.3, "l": 0.13, "nf": 1}, "inverter_p": {"w": 0.6, "l": 0.13, "nf": 1},
}

# the sizer's search where it differs from the common one: a smaller capacitor per piece and 1.08 V
SEARCH = {"pair_lengths": [0.5, 1.0, 2.0, 4.0], "pair_fingers": [16, 32, 64, 128], "miller_pieces": [3, 5, 8],
          "load_ratios": [6, 8, 12]}

# The composite-cascode search where it differs from the Miller one. It holds the unit-built region that met
# every row in ngspice: a pair near 30 fingers at 1 um, mirror units of 3 fingers at 4 um under 5 upper fingers
# each at 1 um, bias units of 2 fingers at 2 um under 5 at 0.5 um, a load of 9 units and up to 8 capacitor pieces.
COMPOSITE_SEARCH = {"pair_lengths": [1.0, 2.0], "pair_fingers": [30, 64], "miller_pieces": [4, 5, 6, 8],
                    "mirror_lengths": [4.0], "mirror_fingers": [2, 3], "load_ratios": [6, 9, 12],
                    "mirror_uppers": [(5, 1.0), (16, 4.0)],
                    "bias_units": [(2, 5, 0.5), (1, 32, 0.5)]}

# The output switches pass VGS3, where the PMOS has little drive at 1.08 V, so it may take twice the NMOS's width.
OUTPUT_P_RATIOS = (1, 2)

# noise tables: the pair runs near gm/ID 34 S/A at the cold corners, so the bias points reach further
NOISE_GM_ID_HIGH = 40.0

# The upper device of a composite pair sits in deep weak inversion, where the gm/ID peak is at VGS = 0 at
# the hot corners, so the first bias point is taken at the peak itself, one VGS step up at least.
NOISE_PEAK_POINT = True
NOISE_BIAS_POINTS = 10


# xschem attributes of one device on the kit's symbols; w is the total width over ng fingers
def schematic_attributes(device):
    if device.kind == "mim":
        return f"name={device.name} model={device.model} w={device.w:g}u l={device.l:g}u m={device.mult} spiceprefix=X"
    return (f"name={device.name} l={device.l:g}u w={device.w:g}u ng={device.nf} m={device.mult} model={device.model} "
            "spiceprefix=X")


# resistor and capacitor settings of the limits file, as cornerRES.lib and cornerCAP.lib name their sections
CAP_SETTINGS = ("typ", "bcs", "wcs")


def corner_lines(corner, root, mismatch=False):
    """Model lines of a limits-file corner, with the PDK root written as root; the PSP models are loaded first."""
    process = corner.get("process")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"corner {corner.get('name')!r}: no process section {process!r} on {NAME}")
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    for key, setting in (("res", res), ("cap", cap)):
        if setting not in CAP_SETTINGS:
            raise ValueError(f"corner {corner.get('name')!r}: {key} must be one of {', '.join(CAP_SETTINGS)}, "
                             f"not {setting!r}")
    if mismatch and (process != "tt" or res != "typ" or cap != "typ"):
        raise ValueError(f"corner {corner.get('name')!r}: mismatch sections are drawn at tt only")
    ngspice = f"{root}/ihp-sg13g2/libs.tech/ngspice"
    suffix = "_mismatch" if mismatch else ""
    return [".control", f"pre_osdi {ngspice}/osdi/psp103.osdi", f"pre_osdi {ngspice}/osdi/psp103_nqs.osdi", ".endc",
            f".lib {ngspice}/models/cornerMOSlv.lib mos_{process}{suffix}",
            f".lib {ngspice}/models/cornerCAP.lib cap_{cap}{suffix}", f".lib {ngspice}/models/cornerRES.lib res_{res}{suffix}"]
