# SKY130 kit facts

import os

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
