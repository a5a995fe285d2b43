import gdstk
import pytest

from ciel_bridge.bridge import array_area_um2
from ciel_bridge.layout.cdac import ArrayLayout, draw


def test_area_model_equals_the_drawn_bounding_box(tmp_path, design):
    gds = tmp_path / "cdac.gds"
    draw(design)[1].library.write_gds(gds)
    library = gdstk.read_gds(str(gds))
    (low_x, low_y), (high_x, high_y) = library.top_level()[0].bounding_box()
    drawn = (high_x - low_x) * (high_y - low_y)
    assert array_area_um2(design) == pytest.approx(drawn, abs=0.01)


def test_area_model_follows_a_larger_unit(tmp_path, design_text):
    import tomllib
    from ciel_bridge.design import parse
    text = design_text.replace("w_um = 10.0", "w_um = 12.0").replace("l_um = 10.0", "l_um = 12.0")
    text = text.replace("l_um = 10.39", "l_um = 12.39")
    bigger = parse(tomllib.loads(text))
    layout = ArrayLayout(bigger)
    layout.draw()
    left, bottom, right, top = layout.bbox()
    (low_x, low_y), (high_x, high_y) = layout.drawing.cell.bounding_box()
    assert (low_x, low_y, high_x, high_y) == pytest.approx((left, bottom, right, top), abs=1e-6)
    assert array_area_um2(bigger) == pytest.approx((right - left) * (top - bottom), abs=0.01)


def test_pitch_hand_figure(hand_design):
    # 18 x 10 sites at 11.8 um, plus the shield gap (1.52 um) both ways, two Ca landings
    # (1.56 um each) and Ca's extra 0.39 um at both ends of the row
    width = 18 * 10 + 17 * 1.8 + 1.2 + 1.52 + 2 * 1.56 + 2 * 0.39
    height = 10 * 10 + 9 * 1.8 + 1.2 + 1.52
    assert array_area_um2(hand_design) == pytest.approx(width * height, abs=0.01)


@pytest.mark.parametrize("lengths", [(10.39, 10.6), (10.6, 10.39)])
def test_unequal_ca_lengths_in_both_orders(design_text, lengths):
    """The Ca columns take the longer Ca of the two sides, whichever side it is on."""
    import tomllib
    from ciel_bridge.design import parse
    text = design_text.replace("[ca.p]\nw_um = 10.0\nl_um = 10.39", f"[ca.p]\nw_um = 10.0\nl_um = {lengths[0]}")
    text = text.replace("[ca.n]\nw_um = 10.0\nl_um = 10.39", f"[ca.n]\nw_um = 10.0\nl_um = {lengths[1]}")
    design = parse(tomllib.loads(text))
    layout = ArrayLayout(design)
    layout.draw()
    (low_x, low_y), (high_x, high_y) = layout.drawing.cell.bounding_box()
    assert array_area_um2(design) == pytest.approx((high_x - low_x) * (high_y - low_y), abs=0.01)
    for (row, column), site in layout.sites.items():
        if site.kind == "ca":
            x0, _, x1, _ = layout.mim(row, column)
            assert x1 - x0 == pytest.approx(design.ca[site.side].l_um)
            neighbour = layout.mim(row, column + 1 if site.side == "p" else column - 1)
            gap = neighbour[0] - x1 if site.side == "p" else x0 - neighbour[2]
            assert gap >= 1.8 - 1e-9
