import pytest

from ciel_bridge.sar_model import convert

LSB = 1.6 / 1024


def ideal_code(vdiff):
    return int((vdiff + 0.8) // LSB)


@pytest.mark.parametrize("vdiff", [0.4 + LSB / 2, -0.3 + LSB / 2, 0.0 + LSB / 2, 0.79, -0.79])
def test_output_code_is_not_d(vdiff):
    """VINP above VINN gives a code above midscale, read as NOT D."""
    d, code = convert(0.6 + vdiff / 2, 0.6 - vdiff / 2)
    assert code == ideal_code(vdiff)
    assert d == 1023 - code


def test_the_second_review_input():
    # VINP = 0.8 V, VINN = 0.4 V: 0.4 V is a quarter of the full scale above midscale
    d, code = convert(0.8 + LSB / 4, 0.4 - LSB / 4)
    assert (d, code) == (255, 768)


def test_keeping_bits_on_compp_high_runs_to_a_rail():
    """The other keep rule moves the top plates apart and ends at the end of the range."""
    d, _ = convert(0.8, 0.4, keep_when_high=True)
    assert d == 1023
    d, _ = convert(0.4, 0.8, keep_when_high=True)
    assert d == 0
