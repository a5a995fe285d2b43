import importlib
import sys
from pathlib import Path

# KLayout runs this file as a script, so the package is put on the path by hand
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ciel_bridge.layout import KLAYOUT_CELLS, LayoutError  # noqa: E402

variables = {name: value for name, value in globals().items() if isinstance(value, str) and not name.startswith("_")}
cell = variables.pop("cell", None)
if cell not in KLAYOUT_CELLS:
    raise LayoutError(f"run with -rd cell=NAME, one of {', '.join(KLAYOUT_CELLS)}")
importlib.import_module(f"ciel_bridge.layout.{cell}").main(variables)
