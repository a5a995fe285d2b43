GRID = 5                     # nm

# GDS LAYERS (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# KIT RULES
# SG13G2 Layout Rules by name, in nm (areas in nm2); tests hold each against the kit's DRC deck.
RULES = {
    "Cnt.a": 160,            # contact width
    "Cnt.b": 180,            # contact space
    "Cnt.c": 70,             # Activ enclosure of Cont
    "Cnt.d": 70,             # GatPoly enclosure of Cont
    "M1.a": 160,
    "M1.b": 180,
    "M1.d": 90000,           # least Metal1 area
    "M1.e": 220,             # space beside a line wider than M1.e_w
    "M1.e_w": 300,
    "Mn.a": 200,             # Metal2 to Metal5
    "Mn.b": 210,
    "Mn.d": 144000,
    "Mn.e": 240,
    "Mn.e_w": 390,
    "Mn.f": 600,             # space beside a plate wider than 10 um
    "V1.a": 190,
    "V1.b": 220,
    "V1.b1": 290,            # space within an array of more than 3 x 3 cuts
    "V1.c1": 50,             # Metal1 endcap over Via1
    "Vn.a": 190,
    "Vn.b": 220,
    "Vn.b1": 290,
    "Vn.c1": 50,
    "NW.b1": 1800,           # PWell between NWells of two nets
    "NW.c": 310,             # NWell enclosure of P+Activ
    "NW.d": 310,             # NWell space to N+Activ
    "NW.e": 240,             # NWell enclosure of an ntap
    "NW.f": 240,             # NWell space to a ptap
    "pSD.c": 180,            # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,            # pSD enclosure of P+Activ in PWell
    "TV1.a": 420,
    "TV1.b": 420,
    "TV1.c": 100,            # Metal5 enclosure of TopVia1
    "TV1.d": 420,            # TopMetal1 enclosure of TopVia1
    "TM1.a": 1640,
    "TM1.b": 1640,
    "TV2.a": 900,
    "TV2.b": 1060,
    "TV2.c": 500,            # TopMetal1 enclosure of TopVia2
    "TV2.d": 500,            # TopMetal2 enclosure of TopVia2
    "TM2.a": 2000,
    "TM2.b": 2000,
    "MIM.b": 600,            # MIM space
    "MIM.c": 600,            # Metal5 enclosure of MIM
    "MIM.d": 360,            # MIM enclosure of TopVia1
    "MIM.e": 600,            # MIM space to TopMetal1 of other nets
}

# NAMED FIGURES
CONT = RULES["Cnt.a"]
CONT_ENCLOSURE = RULES["Cnt.c"]
CONT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]
VIA = RULES["V1.a"]
VIA_SPACE = RULES["V1.b"]
ARRAY_VIA_SPACE = RULES["V1.b1"]
VIA_END = RULES["V1.c1"]
VIA_REACH = VIA // 2 + VIA_END        # via centre to the end of its wire
M1_AREA = RULES["M1.d"]
NWELL_PMOS = RULES["NW.c"]
NWELL_NMOS = RULES["NW.d"]
NWELL_NTAP = RULES["NW.e"]
NWELL_APART = RULES["NW.b1"]
PSD_TIE = RULES["pSD.c1"]
MIM_M5_ENCLOSURE = RULES["MIM.c"]
MIM_SPACE = RULES["MIM.b"]
M5_WIDE_SPACE = RULES["Mn.f"]
TM1_WIDTH = RULES["TM1.a"]
TM1_SPACE = RULES["TM1.b"]
TM1_MIM_SPACE = RULES["MIM.e"]
TV1_SIZE = RULES["TV1.a"]
TV1_SPACE = RULES["TV1.b"]
TV1_M5_ENCLOSURE = RULES["TV1.c"]
TV1_TM1_ENCLOSURE = RULES["TV1.d"]
MIM_TV1_ENCLOSURE = RULES["MIM.d"]

# metal space: (normal, beside a wide line, width above which a line is wide)
SPACE = {
    "Metal1": (RULES["M1.b"], RULES["M1.e"], RULES["M1.e_w"]),
    "Metal2": (RULES["Mn.b"], RULES["Mn.e"], RULES["Mn.e_w"]),
    "Metal3": (RULES["Mn.b"], RULES["Mn.e"], RULES["Mn.e_w"]),
    "Metal4": (RULES["Mn.b"], RULES["Mn.e"], RULES["Mn.e_w"]),
}

# CUTS DRAWN BY THE KIT'S CMIM PCELL
VMIM = 420
VMIM_PITCH = 1260


def um(value_nm):
    """A length of this table in um, for the gdstk generators."""
    return value_nm / 1000
