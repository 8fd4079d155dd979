# Design description

import tomllib
from pathlib import Path

from . import kits

# Testbench facts that the offset prediction shares with the benches
GAIN_RESISTOR = 9.5e3      # ohm, from the bridge to inn in the closed-loop benches
CLOCK_EDGE = 5e-9          # s, rise and fall time of the phases

ROLES = ["pair", "mirror", "bias", "tail", "load", "second", "nulling", "miller",
         "switch_in_n", "switch_in_p", "switch_out_n", "switch_out_p", "inverter_n", "inverter_p"]

# An input chopper of single NMOS gates, for a common mode that leaves the PMOS no drive, has no switch_in_p.
OPTIONAL_ROLES = ("switch_in_p",)


# circuits that the sizer sizes
CIRCUITS = ("miller", "composite")


class DesignError(ValueError):
    pass


def load(path, kit):
    path = Path(path)
    kits.load(kit)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design description") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable design description: {error}") from None
    if kit not in data:
        raise DesignError(f"{path}: no section [{kit}] for the kit {kit}")
    section = data[kit]
    for key in ("limits", "iref", "pair", "nmos", "pmos", "mim"):
        if key not in section:
            raise DesignError(f"{path}: [{kit}] has no {key}")
    iref = section["iref"]
    if not isinstance(iref, (int, float)) or not 0 < iref < 1e-3:
        raise DesignError(f"{path}: [{kit}] iref must be a current in A between 0 and 1 mA, not {iref!r}")
    if section.get("circuit") not in CIRCUITS:
        raise DesignError(f"{path}: [{kit}] circuit must name the circuit placed between the choppers, one of "
                          f"{', '.join(CIRCUITS)}, not {section.get('circuit')!r}")
    if "first_cut" in section or "sizes" in section:
        raise DesignError(f"{path}: [{kit}] holds device sizes; the sizer chooses them from the tables")
    slew_rate = data.get("slew_rate")
    if not isinstance(slew_rate, (int, float)) or slew_rate <= 0:
        raise DesignError(f"{path}: slew_rate must be a positive rate in V/s, not {slew_rate!r}")
    application = data.get("application")
    if not isinstance(application, dict):
        raise DesignError(f"{path}: no [application] section")
    for key in ("closed_loop_gain", "clock_gap", "phase_asymmetry"):
        if not isinstance(application.get(key), (int, float)) or application[key] <= 0:
            raise DesignError(f"{path}: [application] {key} must be a positive number")
    span = application.get("clock_gap_range")
    if not (isinstance(span, list) and len(span) == 2 and all(isinstance(end, (int, float)) for end in span)):
        raise DesignError(f"{path}: [application] clock_gap_range must be [least, greatest] in s, not {span!r}")
    if not 0 < span[0] <= application["clock_gap"] <= span[1]:
        raise DesignError(f"{path}: [application] clock_gap must lie inside clock_gap_range")
    clock = application.get("bench_clock")
    if not (isinstance(clock, dict) and all(isinstance(clock.get(key), (int, float)) for key in ("gap", "asymmetry"))):
        raise DesignError(f"{path}: [application] bench_clock must hold a gap in s and an asymmetry, not {clock!r}")
    if not span[0] <= clock["gap"] <= span[1]:
        raise DesignError(f"{path}: [application] the bench clock's gap must lie inside clock_gap_range")
    if abs(clock["asymmetry"]) > application["phase_asymmetry"]:
        raise DesignError(f"{path}: [application] the bench clock's asymmetry must not exceed phase_asymmetry")
    return {"cell": data.get("cell", "chopamp"), "kit": kit, "slew_rate": slew_rate, "application": application,
            "crossings": data.get("crossings", []), **section}


def check_size(role, size, where):
    """Refuse a size without a positive width and length in um and a whole finger count (the Miller capacitor: pieces)."""
    if not isinstance(size, dict):
        raise DesignError(f"{where}: {role} has no size")
    for key in ("w", "l"):
        value = size.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise DesignError(f"{where}: {role} has {key} = {value!r}, not a positive size in um")
    count = "mult" if role == "miller" else "nf"
    value = size.get(count, 1)
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise DesignError(f"{where}: {role} has {count} = {value!r}, not a whole number of at least 1")


def check_sizes(sizes, where):
    """Refuse a sizing without a positive width and length and a whole finger count for every role."""
    for role in ROLES:
        if role in OPTIONAL_ROLES and role not in sizes:
            continue
        check_size(role, sizes.get(role), where)