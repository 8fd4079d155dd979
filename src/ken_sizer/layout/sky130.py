# SKY130 layers and layout rules

NAME = "sky130"

# drawing layers, (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# port text and pin shapes on metal
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Every rule below is in um; the periphery rule names follow the kit's rule manual.
GRID = 0.005

# diffusion and taps
DIFF_SPACE = 0.27             # difftap.3
MIN_FINGER_WIDTH = 0.42       # difftap.2
TAP_WIDTH = 0.29              # a licon with 0.06 on both sides
IMPLANT_ENCLOSURE = 0.125     # nsd.5a, psd.5a
IMPLANT_SPACE = 0.38          # nsd.1, psd.1
NWELL_SPACE = 1.27            # nwell.2a
NWELL_ENCLOSURE = 0.18        # difftap.8, difftap.10
PTAP_NWELL_SPACE = 0.13       # difftap.11
# Longer fingers are split, so the middle of every finger stays within the 15 um of LU.2 and
# LU.3 from the ring.
MAX_FINGER_WIDTH = 20.0

# poly
GATE_EXTENSION = 0.13         # poly.8

# local interconnect contacts
LICON = 0.17                  # licon.1
LICON_SPACE = 0.17            # licon.2
LICON_DIFF_ENCLOSURE = 0.04   # licon.5a
LICON_DIFF_END = 0.06         # licon.5c
LICON_GATE_SPACE = 0.055      # licon.11
LICON_POLY_ENCLOSURE = 0.05   # licon.8
LICON_POLY_END = 0.08         # licon.8a
POLY_LICON_DIFF_SPACE = 0.235  # licon.9 with psdm.5a, above licon.14
NPC_ENCLOSURE = 0.1           # licon.15

# local interconnect
LI_WIDTH = 0.17               # li.1
LI_SPACE = 0.17               # li.3
LI_END = 0.08                 # li.5
LI_LENGTH = 0.4               # keeps li.6 (0.0561 um2) on a 0.17 um strip

# metal 1 and its contacts
MCON = 0.17                   # ct.1
MCON_SPACE = 0.19             # ct.2
MET1_MCON_END = 0.06          # m1.5
MET1_SPACE = 0.14             # m1.2
MET1_AREA = 0.083             # m1.6

# via 1 and metal 2
VIA1 = 0.15                   # via.1a
VIA1_ENCLOSURE = 0.055        # via.4a, m2.4
VIA1_END = 0.085              # via.5a, m2.5
MET2_SPACE = 0.14             # m2.2

# via 2 and metal 3
VIA2 = 0.2                    # via2.1a
VIA2_ENCLOSURE = 0.04         # via2.4
VIA2_END = 0.085              # via2.5
MET3_VIA2_ENCLOSURE = 0.065   # m3.4
MET3_SPACE = 0.3              # m3.2
MET3_WIDE_SPACE = 0.4         # m3.3c, m3.3d, beside metal 3 over 3 um wide
MET3_AREA = 0.24              # m3.6

# via 3 and metal 4
VIA3 = 0.2                    # via3.1
VIA3_SPACE = 0.2              # via3.2
MET3_VIA3_END = 0.09          # via3.5
MET4_VIA3_ENCLOSURE = 0.065   # m4.3
MET4_SPACE = 0.3              # m4.2

# MIM capacitor, sky130_fd_pr__cap_mim_m3_1
CAPM_WIDTH = 1.0              # capm.1
CAPM_SPACE = 1.2              # capm.2a is 0.84; 1.2 also keeps separate bottom plates legal (capm.2b)
CAPM_MET3_ENCLOSURE = 0.14    # capm.3
CAPM_VIA3_ENCLOSURE = 0.14    # capm.4
CAPM_PLATE_SPACE = 1.2        # capm.2b, bottom plate to other met3
CAPM_MET3_SPACE = 1.34        # Magic's capm.11, capm to unrelated met3
# The rule manual leaves capm.12 (largest area) open, and neither deck checks it. The kit's
# Magic device generator stops at 30 um a side, so no piece is drawn larger.
CAPM_MAX_SIDE = 30.0
