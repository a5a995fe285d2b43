from .corners import Corner, KitError, read_corners
from .mim import MimFit, MimMismatch
from .mos import DEVICES, QUANTITIES, MosTable
from .sweeps import characterise
from .tables import KitTables, load

__all__ = [
    "Corner", "DEVICES", "KitError", "KitTables", "MimFit", "MimMismatch", "MosTable", "QUANTITIES",
    "characterise", "load", "read_corners",
]
