"""SKY130 layers and the design rules that the generators draw to, in um."""

DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}

# poly and diffusion
GATE_MIN_L = 0.15
GATE_MIN_W = 0.42
POLY_WIDTH = 0.15
POLY_SPACE = 0.21
POLY_ENDCAP = 0.13
POLY_TO_DIFF = 0.075
DIFF_SPACE = 0.27

# contacts from diffusion and poly to li
LICON = 0.17
LICON_SPACE = 0.17
LICON_TO_GATE = 0.055
LICON_DIFF_ENCLOSURE = 0.06
LICON_POLY_ENCLOSURE = 0.08
LICON_POLY_TO_DIFF = 0.19
LICON_TAP_ENCLOSURE = 0.12
NPC_ENCLOSURE = 0.1
NPC_MIN = 0.27

# li, mcon, met1, via, met2
LI_WIDTH = 0.17
LI_SPACE = 0.17
LI_LICON_END = 0.08
MCON = 0.17
MCON_SPACE = 0.19
MET1_MCON_ENCLOSURE = 0.03
MET1_MCON_END = 0.06
MET1_WIDTH = 0.14
MET1_SPACE = 0.14
VIA = 0.15
VIA_SPACE = 0.17
VIA_ENCLOSURE = 0.055
VIA_END = 0.085
MET2_WIDTH = 0.14
MET2_SPACE = 0.14
VIA2 = 0.2
VIA2_MET2_ENCLOSURE = 0.04
VIA2_MET2_END = 0.085
VIA2_MET3_ENCLOSURE = 0.065
MET3_WIDTH = 0.3

# implants and wells
IMPLANT_ENCLOSURE = 0.125
IMPLANT_MIN = 0.38
NWELL_ENCLOSURE = 0.18
NWELL_TO_NDIFF = 0.34
NWELL_MIN = 0.84
