# Miller op-amp candidates

import itertools

NAME = "miller"
TITLE = "two-stage Miller op-amp"

# search space; widths are whole fingers of the kit's table finger
PAIR_LENGTHS = [0.5, 0.75, 1.0, 1.5]
PAIR_FINGERS = [16, 32, 48, 64]
MIRROR_LENGTHS = [4.0, 8.0]
MIRROR_FINGERS = [1, 2]
BIAS_FINGERS = 4
BIAS_LENGTH = 2.0
TAIL_RATIOS = [2, 3]
LOAD_RATIOS = [6, 8]
MILLER_PIECES = [2, 3, 4]


def space(kit_module):
    found = {"pair_lengths": PAIR_LENGTHS, "pair_fingers": PAIR_FINGERS, "mirror_lengths": MIRROR_LENGTHS,
             "mirror_fingers": MIRROR_FINGERS, "tail_ratios": TAIL_RATIOS, "load_ratios": LOAD_RATIOS,
             "miller_pieces": MILLER_PIECES}
    found.update(getattr(kit_module, "SEARCH", {}))
    return found


def candidates(kit_module, search=None):
    """Every Miller sizing of the search, its second stage balanced against the mirror."""
    finger = kit_module.FINGER_WIDTH
    search = search or space(kit_module)
    for pair_l, pair_nf, mirror_l, mirror_nf, tail, load, pieces in itertools.product(
            search["pair_lengths"], search["pair_fingers"], search["mirror_lengths"], search["mirror_fingers"],
            search["tail_ratios"], search["load_ratios"], search["miller_pieces"]):

        # balance: VGS6 = VGS3 when (W/L)6 / (W/L)3 = I7 / (I5 / 2) at equal lengths
        second = mirror_nf * 2 * load / tail
        if second != int(second):
            continue
        sizes = {
            "pair": {"w": pair_nf * finger, "l": pair_l, "nf": pair_nf},
            "mirror": {"w": mirror_nf * finger, "l": mirror_l, "nf": mirror_nf},
            "bias": {"w": BIAS_FINGERS * finger, "l": BIAS_LENGTH, "nf": BIAS_FINGERS},
            "tail": {"w": tail * BIAS_FINGERS * finger, "l": BIAS_LENGTH, "nf": tail * BIAS_FINGERS},
            "load": {"w": load * BIAS_FINGERS * finger, "l": BIAS_LENGTH, "nf": load * BIAS_FINGERS},
            "second": {"w": int(second) * finger, "l": mirror_l, "nf": int(second)},
            "miller": {"w": kit_module.MILLER_SIDE, "l": kit_module.MILLER_SIDE, "mult": pieces},
        }
        sizes.update(kit_module.FIXED_SIZES)
        yield sizes
