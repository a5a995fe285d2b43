import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from ciel_bridge import annotate, bridge  # noqa: E402
from ciel_bridge.characterise import load  # noqa: E402

FIGURE = re.compile(r"^(alpha_[pn]) = ([-+0-9.eE]+)\s*$", re.M)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    printed = dict(FIGURE.findall((folder / "run.log").read_text()))
    for name in ("alpha_p", "alpha_n"):
        if name not in printed:
            sys.exit(f"cdac_alpha post: the deck printed no {name}")

    circuit = annotate.read(folder / "cells.spice", "cdac")
    mim = load(ROOT / "build" / "kit").mim(corner)
    sides = bridge.cdac_sides()
    network = annotate.network(circuit, mim.capacitance_ff, sides)
    for side in sides:
        predicted = bridge.predicted_alpha(bridge.reduce_side(network, side))
        simulated = float(printed[f"alpha_{side.name}"])
        print(f"alpha_predicted_{side.name} = {predicted:.8f}")
        print(f"alpha_model_error = {abs(predicted - simulated):.3e}")


if __name__ == "__main__":
    main()
