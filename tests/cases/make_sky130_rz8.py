# Case sizings with the nulling zero below the crossover

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ken_sizer import circuit, design, sizing  # noqa: E402

GENERATOR = "tests/cases/make_sky130_rz8.py (the SKY130 sizing view with a stronger second stage and a longer nulling device)"

# Both cases take the nulling device at the longest table length and grow the second stage with its
# load to keep VGS6 = VGS3, so Rz comes to about 8/gm6 at tt. The first takes three times the tail
# current and doubles the mirror, which keeps its gm/ID inside the noise table, so the zero lies near
# 0.6 GB. The second takes 1.5 times the tail current, so its loop gain flattens just below one
# above the zero, at about 1.1 GB.
CASES = {
    "sky130_rz8_sizing.json": {
        "mirror": {"w": 10.0, "l": 8.0, "nf": 2},
        "tail": {"w": 120.0, "l": 2.0, "nf": 24},
        "load": {"w": 540.0, "l": 2.0, "nf": 108},
        "second": {"w": 90.0, "l": 8.0, "nf": 18},
        "nulling": {"w": 5.0, "l": 8.0, "nf": 1},
    },
    "sky130_rz8_flat_sizing.json": {
        "tail": {"w": 60.0, "l": 2.0, "nf": 12},
        "load": {"w": 480.0, "l": 2.0, "nf": 96},
        "second": {"w": 80.0, "l": 8.0, "nf": 16},
        "nulling": {"w": 5.0, "l": 8.0, "nf": 1},
    },
}


def main():
    base = json.loads((ROOT / "designs" / "sky130" / "sizing.json").read_text())
    spec = design.load(ROOT / "designs" / "chopamp.toml", "sky130")
    models = {"nmos": spec["nmos"], "pmos": spec["pmos"], "pair": spec["pair"], "mim": spec["mim"]}
    for name, changes in CASES.items():
        sizes = dict(sizing.role_sizes(base["devices"]), **changes)
        case = dict(base, generator=GENERATOR, devices=[device.as_dict() for device in circuit.chopamp(sizes, models)])
        target = Path(__file__).with_name(name)
        target.write_text(json.dumps(case, indent=2) + "\n")
        print(f"wrote {target}")


if __name__ == "__main__":
    main()
