import numpy as np
import pytest

from ciel_bridge import dnl

BINARY = np.array([2.0 ** bit for bit in range(10)])


def test_binary_weights_give_no_dnl():
    lower, upper = dnl.transfer(BINARY)
    assert lower[:3].tolist() == [0, 1, 2]
    assert upper[:3].tolist() == [1, 2, 3]
    assert np.isinf(upper[-1])
    assert np.abs(dnl.dnl(BINARY)).max() == pytest.approx(0, abs=1e-12)


def test_wide_msb_widens_the_code_below_midscale():
    # bit 9 0.6 LSB wide: code 511 runs from 511 to 512.6, and the end-point LSB grows by 0.6/1022
    weights = BINARY.copy()
    weights[9] += 0.6
    values = dnl.dnl(weights)
    lsb = (1022 + 0.6) / 1022
    assert values[510] == pytest.approx(1.6 / lsb - 1)
    assert values[511] == pytest.approx(1 / lsb - 1)


def test_narrow_msb_array_misses_codes_at_segment_edges():
    # alpha below 1: the last code of each 32-code segment narrows
    weights = BINARY.copy()
    weights[5:] *= 0.99
    values = dnl.dnl(weights)
    assert values.argmin() % 32 == 30
    assert values.min() < -0.25


def test_the_search_keeps_a_bit_at_its_trial_level():
    lower, upper = dnl.transfer(BINARY)
    # an input exactly at 512 keeps bit 9, so code 512 starts there and code 511 ends there
    assert lower[512] == 512 and upper[511] == 512


def _bridge(area_um2):
    side = np.sqrt(area_um2)
    unit = 1.5 * area_um2 + 0.16 * side
    return dnl.Bridge(unit, area_um2, (32 * unit + 30) / 31, area_um2 * 1.03, 30.0, 31.0)


def test_midscale_sigma_against_the_hand_figure():
    """sigma = 32 sqrt(31) sigma_u / sqrt(2) LSB, 0.14 LSB at 80 um2."""
    area = 80.0
    found = dnl.dnl_yield([_bridge(area), _bridge(area)], 1.0, 0.5)
    hand = 32 * np.sqrt(31) * 0.01 / np.sqrt(area) / np.sqrt(2)
    assert hand == pytest.approx(0.1408, abs=1e-4)
    # 1600 samples leave 2 % of statistical error; the LSB array and Ca add about 1 %
    assert found.midscale_lsb.std() == pytest.approx(hand, rel=0.08)


def test_sigma_follows_the_coefficient():
    base = dnl.dnl_yield([_bridge(80), _bridge(80)], 1.0, 0.5, seeds=range(1, 11))
    double = dnl.dnl_yield([_bridge(80), _bridge(80)], 2.0, 0.5, seeds=range(1, 11))
    assert double.midscale_lsb.std() / base.midscale_lsb.std() == pytest.approx(2, rel=0.02)


def test_fixed_seeds_repeat():
    first = dnl.sample_weights([_bridge(80), _bridge(80)], 1.0, 5, seed=7)
    second = dnl.sample_weights([_bridge(80), _bridge(80)], 1.0, 5, seed=7)
    other = dnl.sample_weights([_bridge(80), _bridge(80)], 1.0, 5, seed=8)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("worst,sets", [(0.5, 2), (0.5001, 1)], ids=["at the limit", "just past"])
def test_a_set_fails_on_one_sample_past_the_limit(worst, sets):
    found = dnl.Yield(np.array([[0.1, 0.2], [0.3, worst]]), np.zeros(4), 0.5)
    assert found.passing_sets == sets
    assert found.failing_samples == 2 - sets


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["bad set first", "bad set last"])
def test_the_failing_set_is_found_in_either_order(order):
    rows = [np.array([0.1, 0.7]), np.array([0.2, 0.3])]
    found = dnl.Yield(np.array([rows[order[0]], rows[order[1]]]), np.zeros(4), 0.5)
    assert found.passing_sets == 1
    assert found.worst_lsb.max() == 0.7


@pytest.mark.parametrize("field,value", [("unit_area_um2", 0.0), ("ca_area_um2", -1.0), ("unit_ff", float("nan"))])
def test_bad_bridge_is_refused(field, value):
    values = dict(unit_ff=150.0, unit_area_um2=100.0, ca_ff=155.0, ca_area_um2=103.0, cpb_ff=30.0, cpa_ff=31.0)
    values[field] = value
    with pytest.raises(ValueError, match=field):
        dnl.sample_weights([dnl.Bridge(**values)], 1.0, 2, seed=1)


def test_garbled_weights_are_refused():
    with pytest.raises(ValueError, match="weights"):
        dnl.dnl(np.array([1.0, 2.0, np.nan]))
    with pytest.raises(ValueError, match="weights"):
        dnl.dnl(np.array([1.0, -2.0, 4.0]))
