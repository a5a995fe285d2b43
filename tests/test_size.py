import dataclasses
import re

import pytest

from conftest import ROOT, edited
from ciel_bridge import cli, kit
from ciel_bridge.size import dac, design_text, size_dac
from ciel_bridge.size.spec import SpecError, read

SPEC = ROOT / "specs" / "sar10.toml"
DENSITY = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


@dataclasses.dataclass(frozen=True)
class CardMim:
    """The model card's MIM, standing in for a fitted table."""

    scale: float

    @property
    def area_ff_per_um2(self):
        return kit.MIM_AREA_FF_PER_UM2 * self.scale

    @property
    def perimeter_ff_per_um(self):
        return kit.MIM_PERIMETER_FF_PER_UM

    def capacitance_ff(self, w_um, l_um):
        return kit.mim_capacitance_ff(w_um, l_um, self.scale)


def card_mims(spec):
    return {corner.name: CardMim(DENSITY[corner.cap]) for corner in spec.corners}


@pytest.fixture(scope="module")
def spec(tmp_path_factory):
    # an extraction file that does not exist, so that Ca comes from the estimate
    found = read(SPEC, ROOT)
    return dataclasses.replace(found, extraction=tmp_path_factory.mktemp("none") / "absent.toml")


def spec_text():
    return SPEC.read_text()


BAD_SPECS = [
    ("missing field", lambda t: edited(t, "rate_hz = 10e6\n", ""), "missing key 'rate_hz'"),
    ("not a number", lambda t: edited(t, "vrefp = 1.0", 'vrefp = "high"'), "'high' is not a number"),
    ("wrong kit", lambda t: edited(t, 'kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit 'nokit' is not supported"),
    ("unknown corner", lambda t: edited(t, '"ff_cold"]', '"ff_cold", "nocorner"]'), "corner 'nocorner' is not in"),
    ("sizing corner", lambda t: edited(t, 'sizing_corner = "tt"', 'sizing_corner = "sf"'), "sizing_corner 'sf'"),
    ("bit split", lambda t: edited(t, "resolution = 10", "resolution = 12"), "5 + 5 bits do not make 12"),
    ("negative estimate", lambda t: edited(t, "cpb_estimate_ff = 30.0", "cpb_estimate_ff = -3.0"), "is negative"),
    ("references", lambda t: edited(t, "vrefn = 0.2", "vrefn = 1.1"), "is not above vrefn"),
    ("limits file", lambda t: edited(t, 'limits = "signoff/sar10.limits.toml"', 'limits = "absent.toml"'),
     "absent.toml"),
    ("garbled", lambda t: edited(t, "[converter]", "[converter"), "sar10.toml"),
]


@pytest.mark.parametrize("name,change,message", BAD_SPECS, ids=[case[0] for case in BAD_SPECS])
def test_bad_spec_is_refused(tmp_path, capsys, name, change, message):
    path = tmp_path / "sar10.toml"
    path.write_text(change(spec_text()))
    out = tmp_path / "design.toml"
    if name != "limits file":
        # keep the relative limits path working from the copy
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "sar10.limits.toml").write_text((ROOT / "signoff" / "sar10.limits.toml").read_text())
    with pytest.raises(SpecError, match=re.escape(message)):
        read(path, tmp_path)
    assert cli.main(["size", str(path), "--out", str(out), "--kit", str(tmp_path / "nokit")]) == 2
    assert not out.exists()
    assert capsys.readouterr().err.startswith("ciel-bridge: error:")


def test_limits_with_a_garbled_corner_are_refused(tmp_path):
    limits = (ROOT / "signoff" / "sar10.limits.toml").read_text()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sar10.limits.toml").write_text(edited(limits, "vdd = 1.08", 'vdd = "low"'))
    with pytest.raises(SpecError, match="'low' is not a number"):
        read(SPEC, tmp_path)


def test_rows_come_from_the_limits_file(spec):
    assert spec.dnl_lsb == 0.5 and spec.dnl_samples == 40
    assert spec.alpha_error == 1 / 64
    assert spec.lsb_v == pytest.approx(1.5625e-3)
    assert spec.unit_sides_um[0] == 7.0 and spec.unit_sides_um[-1] == 12.0 and len(spec.unit_sides_um) == 21


# CHOICE

def _candidate(side, area, failures=()):
    return dac.Candidate(side, 0, {}, "estimate", {}, None, 0, {}, area, tuple(failures))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["small first", "small last"])
def test_least_area_wins_in_either_order(order):
    pair = [_candidate(9.0, 21000.0), _candidate(9.5, 23000.0)]
    assert dac.choose([pair[order[0]], pair[order[1]]]).side_um == 9.0


def test_a_failing_candidate_is_passed_over():
    assert dac.choose([_candidate(9.0, 21000.0, ["dnl"]), _candidate(9.5, 23000.0)]).side_um == 9.5


def test_no_passing_candidate_is_an_error():
    with pytest.raises(SpecError, match="no unit candidate"):
        dac.choose([_candidate(9.0, 21000.0, ["dnl"])])


def test_ca_length_gives_the_target():
    mim = CardMim(1.0)
    length = dac.ca_length_um(mim, 10.0, 157.458)
    assert length == 10.39
    assert abs(mim.capacitance_ff(10.0, length) - 157.458) < mim.capacitance_ff(10.0, kit.GRID_UM) / 2


# ROWS JUST PAST THEIR LIMITS

def test_dnl_yield_decides_between_neighbouring_units(spec):
    mims = card_mims(spec)
    below = dac.evaluate(spec, 9.0, mims, 1.0)
    above = dac.evaluate(spec, 9.25, mims, 1.0)
    assert below.failures == ("dnl in 1 of 40 sets",)
    assert above.passes
    assert 0.49 < above.dnl.worst_lsb.max() <= 0.5


def test_dnl_limit_just_below_the_worst_sample_fails(spec):
    mims = card_mims(spec)
    worst = dac.evaluate(spec, 9.25, mims, 1.0).dnl.worst_lsb.max()
    tighter = dataclasses.replace(spec, dnl_lsb=worst - 1e-4)
    assert "dnl in 1 of 40 sets" in dac.evaluate(tighter, 9.25, mims, 1.0).failures


def test_ktc_just_past_its_target_fails(spec):
    mims = card_mims(spec)
    found = dac.evaluate(spec, 9.25, mims, 1.0)
    # 4.3 pF of node A at 125 C: sqrt(2 kT/C) = 49 uV, 0.031 LSB
    assert found.ktc_lsb == pytest.approx(0.031, abs=0.002)
    tighter = dataclasses.replace(spec, ktc_lsb=found.ktc_lsb * 0.999)
    assert any(failure.startswith("kT/C") for failure in dac.evaluate(tighter, 9.25, mims, 1.0).failures)


def test_alpha_just_past_its_limit_fails(spec):
    mims = card_mims(spec)
    found = dac.evaluate(spec, 9.25, mims, 1.0)
    worst = max(abs(1 - value) for pair in found.alpha.values() for value in pair)
    tighter = dataclasses.replace(spec, alpha_error=worst * 0.999)
    assert any(failure.startswith("alpha at") for failure in dac.evaluate(tighter, 9.25, mims, 1.0).failures)


def test_estimated_ca_follows_the_gain_relation(spec):
    found = dac.evaluate(spec, 10.0, card_mims(spec), 1.0)
    target = (32 * 151.6 + spec.cpb_estimate_ff) / 31
    step = CardMim(1.0).capacitance_ff(10.0, kit.GRID_UM) - CardMim(1.0).capacitance_ff(10.0, 0)
    assert abs(CardMim(1.0).capacitance_ff(10.0, found.ca["p"].l_um) - target) <= step / 2
    assert found.ca_source == "estimate"


def test_design_text_reads_back_and_repeats(spec):
    narrow = dataclasses.replace(spec, unit_sides_um=(9.0, 9.25, 9.5))
    mims = card_mims(narrow)
    texts = []
    for _ in range(2):
        candidates, chosen = size_dac(narrow, mims, 1.0, progress=lambda line: None)
        texts.append(design_text(narrow, chosen, candidates, mims, 1.0))
    assert texts[0] == texts[1]
    assert "w_um = 9.250" in texts[0]
    assert 'unit_reason = "9.25 um is the candidate of least area' in texts[0]
    assert "9.00 um misses dnl in 1 of 40 sets" in texts[0]


# The whole sizing takes about 4 minutes. make test leaves this test out, because make has just sized the design
# and .ci/run compares that file with the committed one.
@pytest.mark.sizing
def test_committed_design_is_what_size_writes(tmp_path):
    from ciel_bridge.characterise import load
    from ciel_bridge.size import size
    out = tmp_path / "sar10.toml"
    size(SPEC, load(ROOT / "build" / "kit"), out=out, root=ROOT, progress=lambda line: None,
         runs=tmp_path / "frontend")
    assert out.read_text() == (ROOT / "design" / "sar10.toml").read_text()


def test_a_comparator_that_cant_be_sized_stops_sizing(tmp_path, monkeypatch):
    """The comparator search runs beside the front end, so its error must still reach the caller."""
    import ciel_bridge.size as package
    from ciel_bridge.characterise import load
    whole_dac = package.size_dac
    designs = []

    def one_unit(spec, *args):
        return whole_dac(dataclasses.replace(spec, unit_sides_um=(9.25,)), *args)

    def no_preamplifier(*args):
        raise SpecError("comparator: no preamplifier in the search meets gain, noise and headroom at every corner")

    def front_end(tables, spec, target, design, folder, progress):
        designs.append(design)
        return None, None, {}

    monkeypatch.setattr(package, "size_dac", one_unit)
    monkeypatch.setattr(package.comparator, "size_preamp", no_preamplifier)
    monkeypatch.setattr(package.frontend, "size_frontend", front_end)
    out = tmp_path / "sar10.toml"
    with pytest.raises(SpecError, match="no preamplifier"):
        package.size(SPEC, load(ROOT / "build" / "kit"), out=out, root=ROOT, progress=lambda line: None,
                     runs=tmp_path / "frontend")
    assert [design.comparator for design in designs] == [None]
    assert designs[0].unit.w_um == 9.25
    assert not out.exists()
