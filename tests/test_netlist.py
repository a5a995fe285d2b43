import re

import pytest

from ciel_bridge import kit
from ciel_bridge.netlist import cdac_netlist

VALUE = re.compile(r"(\w+)=([0-9.eE+-]+)(u?)")


def capacitance_by_net(text):
    total = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        top, bottom, model = fields[1], fields[2], fields[3]
        assert model == "cap_cmim"
        params = {name: float(value) for name, value, _ in VALUE.findall(line)}
        c = params.get("m", 1) * kit.mim_capacitance_ff(params["w"], params["l"])
        total[(top, bottom)] = total.get((top, bottom), 0) + c
    return total


def test_capacitance_per_bit_matches_the_design(design):
    total = capacitance_by_net(cdac_netlist(design))
    unit = design.unit.capacitance_ff()
    for side in "PN":
        for bit in range(10):
            top = f"TOP{side}" if bit >= 5 else f"BR{side}"
            assert total[(top, f"D{side}{bit}")] == pytest.approx(2 ** (bit % 5) * unit, rel=1e-9)
        assert total[(f"BR{side}", f"TERM{side}")] == pytest.approx(unit)
        assert total[(f"BR{side}", f"TOP{side}")] == pytest.approx(design.ca[side.lower()].capacitance_ff())


def test_top_plate_comes_first(design):
    for line in cdac_netlist(design).splitlines():
        if line.startswith("XC") and not line.startswith("XCA"):
            assert line.split()[1] in ("TOPP", "TOPN", "BRP", "BRN")
