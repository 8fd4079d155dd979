# Case sizing of the unit-built SG13G2 composite-cascode amplifier

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ken_sizer import circuit, design, kits  # noqa: E402

GENERATOR = ("tests/cases/make_sg13g2_unit.py (the unit-built composite-cascode sizing of the plan, cut into the "
             "tables' 2 um fingers, with the Miller capacitor doubled)")
NAME = "sg13g2_unit_sizing.json"


def unit(lower, upper, count):
    """count repeats of a composite unit, each size given as (fingers, length in um) of 2 um fingers."""
    return ({"w": 2.0 * lower[0] * count, "l": lower[1], "nf": lower[0] * count},
            {"w": 2.0 * upper[0] * count, "l": upper[1], "nf": upper[0] * count})


def sizes():
    mirror, bias = ((3, 4.0), (15, 1.0)), ((2, 2.0), (5, 0.5))
    found = {"pair": {"w": 60.0, "l": 1.0, "nf": 30, "well": "vdd"},
             "miller": {"w": 30.0, "l": 30.0, "mult": 8},
             "nulling": {"w": 2.0, "l": 4.0, "nf": 1},
             "switch_in_n": {"w": 1.0, "l": 0.13, "nf": 1},
             "switch_out_n": {"w": 2.0, "l": 0.13, "nf": 1},
             "switch_out_p": {"w": 4.0, "l": 0.13, "nf": 1},
             **kits.load("sg13g2").FIXED_SIZES}

    # M6 repeats the mirror's unit, the tail and the load the bias unit, in the ratio of their currents
    for role, (lower, upper), count in (("mirror", mirror, 1), ("second", mirror, 6), ("bias", bias, 1),
                                        ("tail", bias, 3), ("load", bias, 9)):
        found[role], found[f"{role}_upper"] = unit(lower, upper, count)
    return found


def main():
    spec = design.load(ROOT / "designs" / "chopamp.toml", "sg13g2")
    models = {"nmos": spec["nmos"], "pmos": spec["pmos"], "pair": spec["pair"], "mim": spec["mim"]}
    module = kits.load("sg13g2")
    case = {"generator": GENERATOR, "cell": spec["cell"], "kit": "sg13g2", "signoff_kit": module.SIGNOFF_KIT,
            "ports": circuit.PORTS, "iref": spec["iref"], "application": spec["application"], "limits": spec["limits"],
            "circuit": "composite", "devices": [device.as_dict() for device in circuit.chopamp(sizes(), models)]}
    target = Path(__file__).with_name(NAME)
    target.write_text(json.dumps(case, indent=2) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
