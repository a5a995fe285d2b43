from .layout.rules import GRID, um

KIT = "ihp-sg13g2"
GRID_UM = um(GRID)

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
