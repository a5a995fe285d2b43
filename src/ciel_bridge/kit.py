KIT = "ihp-sg13g2"
GRID_UM = 0.005

# GDS LAYERS (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# RULES (SG13G2 Layout Rules, um)
MIM_M5_ENCLOSURE = 0.60      # MIM.c
MIM_SPACE = 0.60             # MIM.b
M5_WIDE_SPACE = 0.60         # Mn.f, plates wider than 10 um
TM1_WIDTH = 1.64             # TM1.a
TM1_SPACE = 1.64             # TM1.b
TM1_MIM_SPACE = 0.60         # MIM.e
TV1_SIZE = 0.42              # TV1.a
TV1_SPACE = 0.42             # TV1.b
TV1_M5_ENCLOSURE = 0.10      # TV1.c
TV1_TM1_ENCLOSURE = 0.42     # TV1.d
MIM_TV1_ENCLOSURE = 0.36     # MIM.d, also held for Vmim
VIA_SIZE = 0.19              # V1.a, Vn.a
VIA_SPACE = 0.22             # Vn.b
METAL_ENDCAP = 0.05          # Mn.c1
CONT_SIZE = 0.16             # Cnt.a
ACTIV_CONT_ENCLOSURE = 0.07  # Cnt.c
PSD_ACTIV_ENCLOSURE = 0.03   # pSD.c1
VMIM_SIZE = 0.42
VMIM_PITCH = 1.26

# MIM MODEL CARD (typical corner, cap_cmim)
MIM_AREA_FF_PER_UM2 = 1.5
MIM_PERIMETER_FF_PER_UM = 0.04


def mim_capacitance_ff(w_um, l_um, density_scale=1.0):
    """Capacitance of one cap_cmim as the kit's model computes it."""
    return density_scale * MIM_AREA_FF_PER_UM2 * w_um * l_um + MIM_PERIMETER_FF_PER_UM * 2 * (w_um + l_um)


def require(name, where, error):
    if name != KIT:
        raise error(f"{where}: kit '{name}' is not supported; this tool works on {KIT}")


def on_grid(value_um):
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)
