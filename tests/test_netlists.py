import ast
import os
import subprocess
import sys

import pytest

from conftest import ROOT, edited
from ciel_bridge.benches import netlists
from ciel_bridge.benches.netlists import BenchError, Device, Instance

TWO_DEVICES = """* two devices of a made-up cell
.subckt pair A B VDD VSS params: unused=1
XN1 A B MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ input device
XP1 MID B VDD
+ VDD sg13_lv_pmos w=2u
+ l=0.13u ng=2
C1 MID VSS 1f
.ends pair
"""


# SUBCIRCUITS

def test_devices_carry_hierarchical_nodes_and_continuation_lines():
    subckts = netlists.read_subckts(TWO_DEVICES, "pair")
    devices = netlists.top_devices(subckts, [Instance("xa", "pair", {"A": "out", "B": "in", "VDD": "vdd", "VSS": "0"})])
    assert devices == [Device("xa.xn1", netlists.NMOS, "out", "in", "xa.mid", "0"),
                       Device("xa.xp1", netlists.PMOS, "xa.mid", "in", "vdd", "vdd")]


def test_nested_subcircuits_are_flattened():
    text = TWO_DEVICES + ".subckt outer P Q VDD VSS\nXI1 P INNER VDD VSS pair\nXI2 INNER Q VDD VSS pair\n.ends outer\n"
    devices = netlists.top_devices(netlists.read_subckts(text, "outer"),
                                   [Instance("xo", "outer", {"P": "p", "Q": "q", "VDD": "vdd", "VSS": "vss"})])
    assert [(item.name, item.drain, item.gate) for item in devices] == [
        ("xo.xi1.xn1", "p", "xo.inner"), ("xo.xi1.xp1", "xo.xi1.mid", "xo.inner"),
        ("xo.xi2.xn1", "xo.inner", "q"), ("xo.xi2.xp1", "xo.xi2.mid", "q")]


def test_an_instance_is_wired_by_port_name():
    subckts = netlists.read_subckts(TWO_DEVICES, "pair")
    line = Instance("xa", "pair", {"VSS": "0", "B": "in", "A": "out", "VDD": "vdd"}).line(subckts)
    assert line == "xa out in vdd 0 pair"
    with pytest.raises(BenchError, match="has the ports"):
        Instance("xa", "pair", {"A": "out", "B": "in", "VDD": "vdd"}).line(subckts)


@pytest.mark.parametrize("old, new, message", [
    ("XN1 A B MID VSS sg13_lv_nmos", "XN1 A B MID sg13_lv_nmos", "3 terminals where a MOS has 4"),
    ("XN1 A B MID VSS sg13_lv_nmos", "XN1 A B MID VSS VSS sg13_lv_nmos", "5 terminals"),
    ("XN1 A B MID VSS sg13_lv_nmos", "XN1 A B MID VSS sg13_lv_nmos extra", "out of place"),
    ("XN1 A B MID VSS sg13_lv_nmos w=1u", "XN1 A B MID VSS sg13_lv_nmos w=", "no readable w and l"),
    ("+ l=0.13u ng=2", "+ ng=2", "no readable w and l"),
    ("XN1 A B MID VSS sg13_lv_nmos", "MN1 A B MID VSS sg13_lv_nmos", "no subcircuit call"),
    (".ends pair\n", "", "has no .ends"),
])
def test_a_garbled_device_line_fails(old, new, message):
    text = edited(TWO_DEVICES, old, new)
    with pytest.raises(BenchError, match=message):
        netlists.top_devices(netlists.read_subckts(text, "pair"),
                             [Instance("xa", "pair", {"A": "a", "B": "b", "VDD": "vdd", "VSS": "0"})])


def test_a_missing_netlist_fails(tmp_path):
    (tmp_path / "pair.spice").write_text(TWO_DEVICES)
    with pytest.raises(BenchError, match="drivers.spice does not exist"):
        netlists.read_netlists([tmp_path / "pair.spice", tmp_path / "drivers.spice"])


def test_a_cell_named_twice_fails(tmp_path):
    for name in ("one", "two"):
        (tmp_path / f"{name}.spice").write_text(TWO_DEVICES)
    with pytest.raises(BenchError, match="is in both"):
        netlists.read_netlists([tmp_path / "one.spice", tmp_path / "two.spice"])


# FINGERS

FINGERS = """* fingers of a made-up cell
.subckt pair A B OUT VSS
X1 OUT A MID VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 MID A OUT VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 OUT A MID VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X4 MID A OUT VSS sg13_lv_nmos ad=0.19p pd=1.38u
+ as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X5 MID B VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 MID B VSS VSS sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X7 MID B VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.14u pre_layout=0
X8 VSS B MID VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=2
C1 OUT VSS 1.5f
.ends pair
"""


def mos_lines(text):
    return [line for line in text.splitlines() if "sg13_lv" in line]


def test_fingers_on_the_same_nets_either_way_round_are_joined():
    joined = netlists.join_fingers(FINGERS, "pair")
    assert mos_lines(joined) == [
        # X2 is X1 turned round, with ad/as and pd/ps following drain and source
        "X1 MID A OUT VSS sg13_lv_nmos as=0.19p ps=1.38u ad=0.34p pd=2.68u w=1u l=0.13u pre_layout=0 m=2",
        "X3 MID A OUT VSS sg13_lv_nmos as=0.19p ps=1.38u ad=0.19p pd=1.38u w=1u l=0.13u pre_layout=0 m=2",
        # X5 and X8 share nets and parameters, and X8 already counts twice
        "X5 MID B VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=3",
        "X6 MID B VSS VSS sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=1",
        "X7 MID B VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.14u pre_layout=0 m=1",
    ]
    assert "C1 OUT VSS 1.5f" in joined.splitlines()
    assert netlists.count_devices(FINGERS, "pair") == 8 and netlists.count_devices(joined, "pair") == 5


def test_fingers_join_whatever_their_order():
    lines = FINGERS.replace("\n+ ", " ").splitlines()
    body = [line for line in lines if line.startswith("X")]
    reordered = "\n".join(lines[:2] + body[::-1] + lines[-2:]) + "\n"
    joined = mos_lines(netlists.join_fingers(reordered, "pair"))
    assert [line.split()[0] for line in joined] == ["X8", "X7", "X6", "X4", "X2"]
    assert [line.rsplit("m=", 1)[1] for line in joined] == ["3", "1", "1", "2", "2"]
    assert joined[0].split()[1:5] == ["MID", "B", "VSS", "VSS"]


@pytest.mark.parametrize("old, new, message", [
    ("X5 MID B VSS VSS sg13_lv_nmos", "X5 MID B VSS sg13_lv_nmos", "can't read"),
    ("X5 MID B VSS VSS sg13_lv_nmos", "M5 MID B VSS VSS sg13_lv_nmos", "can't read"),
    ("X5 MID B VSS VSS sg13_lv_nmos ad=0.19p", "X5 MID B VSS VSS sg13_lv_nmos ad=", "garbled parameters"),
    ("X5 MID B VSS VSS sg13_lv_nmos ad=0.19p", "X5 MID B VSS VSS sg13_lv_nmos ad=0.19p ad=0.2p", "garbled"),
    ("X5 MID B VSS VSS sg13_lv_nmos ad=0.19p", "X5 MID B w=1u VSS VSS sg13_lv_nmos ad=0.19p", "before the model"),
    ("pre_layout=0 m=2", "pre_layout=0 m=1.5", "whole count"),
    (".ends pair\n", "", "has no .ends"),
])
def test_a_garbled_finger_fails(old, new, message):
    with pytest.raises(BenchError, match=message):
        netlists.join_fingers(edited(FINGERS, old, new), "pair")


# IMPORTS

@pytest.mark.parametrize("first, second", [("frontend", "stress"), ("stress", "frontend")])
def test_the_benches_import_in_either_order(first, second):
    code = f"import ciel_bridge.benches.{first}\nimport ciel_bridge.benches.{second}\n"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr


def test_the_netlist_module_imports_no_bench():
    tree = ast.parse((ROOT / "src" / "ciel_bridge" / "benches" / "netlists.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            module = "." * node.level + (node.module or "")
            found.add(module)
            found.update(f"{module}.{alias.name}" for alias in node.names)
    assert found
    for name in found:
        assert not {"frontend", "stress"} & set(name.split(".")), name
