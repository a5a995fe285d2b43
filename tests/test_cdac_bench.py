import pytest

from conftest import run_bench
from ciel_bridge.bridge import ideal_alpha
from ciel_bridge.netlist import cdac_netlist


def test_alpha_equals_the_hand_figure_on_the_schematic(tmp_path, design):
    # the transient leaves a few parts in 10^6 on alpha, and ngspice prints seven digits
    printed = run_bench(cdac_netlist(design), tmp_path)
    c = design.unit.capacitance_ff()
    for side in ("p", "n"):
        expected = ideal_alpha(c, design.ca[side].capacitance_ff(), 0.0)
        assert printed[f"alpha_{side}"][0] == pytest.approx(expected, abs=5e-6)
    assert printed["alpha_error"] == pytest.approx([abs(1 - printed["alpha_p"][0]), abs(1 - printed["alpha_n"][0])],
                                                  abs=1e-7)
    # one weight against the hand figure: bit 9 of the P side, C_msb16 / C_total of node A
    total_a = 31 * c + design.ca["p"].capacitance_ff() * (32 * c) / (32 * c + design.ca["p"].capacitance_ff())
    assert printed["weight_p9"][0] == pytest.approx(16 * c / total_a, rel=1e-5)


def test_small_ca_gives_wide_codes(tmp_path, design):
    """Ca 5 % small raises alpha by about 4.8 %, the sense of the MCOP paper's equation 4."""
    netlist = cdac_netlist(design)
    small = {}
    for side in ("P", "N"):
        ca = design.ca[side.lower()]
        old = f"XCA{side} BR{side} TOP{side} cap_cmim w={ca.w_um:g}u l={ca.l_um:g}u m=1"
        assert old in netlist
        length = round(ca.l_um * 0.95, 3)
        netlist = netlist.replace(old, old.replace(f"l={ca.l_um:g}u", f"l={length:g}u"))
        small[side.lower()] = 1.5 * ca.w_um * length + 0.08 * (ca.w_um + length)
    printed = run_bench(netlist, tmp_path)
    c = design.unit.capacitance_ff()
    for side in ("p", "n"):
        expected = ideal_alpha(c, small[side], 0.0)
        assert expected > 1.04
        assert printed[f"alpha_{side}"][0] == pytest.approx(expected, abs=5e-6)


def test_cap_corner_leaves_alpha_of_an_ideal_bridge_nearly_alone(tmp_path, design):
    """At cap wcs the area term grows by 10 % and the perimeter term does not."""
    printed = run_bench(cdac_netlist(design), tmp_path, "cap_wcs")
    ca = design.ca["p"]
    unit = design.unit
    c = 1.1 * 1.5 * unit.w_um * unit.l_um + 0.08 * (unit.w_um + unit.l_um)
    ca_ff = 1.1 * 1.5 * ca.w_um * ca.l_um + 0.08 * (ca.w_um + ca.l_um)
    assert printed["alpha_p"][0] == pytest.approx(ideal_alpha(c, ca_ff, 0.0), abs=5e-6)


def test_garbled_netlist_fails(tmp_path, design):
    garbled = cdac_netlist(design).replace("XCP9 TOPP DP9 cap_cmim", "XCP9 TOPP DP9 cap_cmim_garbled")
    with pytest.raises(RuntimeError, match="did not print alpha"):
        run_bench(garbled, tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="did not print alpha"):
        run_bench("* no cdac here", tmp_path)
