# Composite-cascode candidates

import itertools

from . import miller
from .steps import WELLS

NAME = "composite"
TITLE = "composite-cascode op-amp"

# upper device of each composite unit: fingers per finger of the lower device, and its length in um
MIRROR_UPPERS = [(32, 2.0), (64, 2.0), (64, 4.0)]

# composite bias unit, which the tail and the load repeat: lower fingers, upper fingers and the upper length in um
BIAS_UNITS = [(1, 32, 0.5), (1, 64, 0.5), (1, 64, 1.0)]

# the pair's upper device: fingers per finger of the lower one, at the pair's length
PAIR_UPPERS = [4]


def _upper(size, factor, length):
    fingers = size["nf"] * factor
    return {"w": fingers * size["w"] / size["nf"], "l": length, "nf": fingers}


def candidates(kit_module):
    """Every composite-cascode sizing of the search.

    The mirror's composite unit is repeated in M6 and the bias unit in the tail and the load, in the
    ratio of their currents, so the second stage stays balanced against the mirror.
    """
    finger = kit_module.FINGER_WIDTH
    search = miller.space(kit_module)
    search.update(getattr(kit_module, "COMPOSITE_SEARCH", {}))
    for sizes in miller.candidates(kit_module, search):
        for mirror_upper, bias_unit, pair_upper, pair_well in itertools.product(
                [None, *search.get("mirror_uppers", MIRROR_UPPERS)], [None, *search.get("bias_units", BIAS_UNITS)],
                [None, *search.get("pair_uppers", PAIR_UPPERS)], search.get("pair_wells", WELLS)):
            if mirror_upper is None and bias_unit is None and pair_upper is None:
                continue
            found = {role: dict(size) for role, size in sizes.items()}
            found["pair"]["well"] = pair_well
            if pair_upper is not None:
                found["pair_upper"] = _upper(found["pair"], pair_upper, found["pair"]["l"])
            if mirror_upper is not None:
                found["mirror_upper"] = _upper(found["mirror"], *mirror_upper)
                found["second_upper"] = _upper(found["second"], *mirror_upper)
            if bias_unit is not None:
                lower_fingers, upper_fingers, upper_length = bias_unit
                tail, load = (found[role]["nf"] // miller.BIAS_FINGERS for role in ("tail", "load"))
                for role, count in (("bias", 1), ("tail", tail), ("load", load)):
                    fingers, uppers = count * lower_fingers, count * upper_fingers
                    found[role] = {"w": fingers * finger, "l": miller.BIAS_LENGTH, "nf": fingers}
                    found[f"{role}_upper"] = {"w": uppers * finger, "l": upper_length, "nf": uppers}
            yield found
