from . import kit
from .cdac_layout import gaps, mim_space


def alpha_from_weights(msb_weights, lsb_weights):
    """alpha = (sum of MSB weights) / (2^m x sum of LSB weights), m LSB bits."""
    msb = list(msb_weights)
    lsb = list(lsb_weights)
    if not msb or not lsb or len(msb) != len(lsb):
        raise ValueError("alpha needs as many MSB as LSB weights, at least one of each")
    total = sum(lsb)
    if total == 0:
        raise ValueError("the LSB weights add up to zero")
    return sum(msb) / (2 ** len(lsb) * total)


def ideal_alpha(c_unit_ff, ca_ff, cpb_ff, lsb_bits=5):
    """alpha of an ideal bridge with top-plate parasitic CPB on node B."""
    return (2 ** lsb_bits * c_unit_ff + ca_ff + cpb_ff) / (2 ** lsb_bits * ca_ff)


def array_area_um2(design):
    """Area of the drawn array from its pitch, without drawing it."""
    unit = design.unit
    p = design.placement
    extra = gaps(design)
    space = mim_space()
    ca_long = max(design.ca["p"].l_um, design.ca["n"].l_um)
    enclosure = 2 * kit.MIM_M5_ENCLOSURE
    columns = p.columns + 2
    rows = p.rows + 2
    width = columns * unit.l_um + 2 * max(0.0, ca_long - unit.l_um) + (columns - 1) * space
    width += 2 * extra["landing"] + extra["shield"] + enclosure
    height = rows * unit.w_um + (rows - 1) * space + extra["shield"] + enclosure
    return width * height
