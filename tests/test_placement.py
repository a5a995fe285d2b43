import pytest

from ciel_bridge.layout.cdac import ArrayLayout
from ciel_bridge.placement import place, units_per_bit


@pytest.fixture(scope="module")
def layout(design):
    return ArrayLayout(design)


def centre_of(layout, cells):
    xs, ys = [], []
    for row, column in cells:
        x0, y0, x1, y1 = layout.mim(row, column)
        xs.append((x0 + x1) / 2)
        ys.append((y0 + y1) / 2)
    return sum(xs) / len(xs), sum(ys) / len(ys)


def test_unit_counts_per_bit():
    counts = units_per_bit(place())
    for side in ("p", "n"):
        for bit in range(10):
            assert counts[(side, bit)] == 2 ** (bit % 5), (side, bit)
    sites = place()
    for side in ("p", "n"):
        assert sum(1 for s in sites.values() if s.kind == "ca" and s.side == side) == 1
        assert sum(1 for s in sites.values() if s.kind == "term" and s.side == side) == 1


def test_every_bit_is_centred_on_the_array(layout, design):
    """Each bit's P and N units together have their centroid at the array centre."""
    pitch = design.unit.l_um + 1.8
    cx, cy = layout.centre()
    for bit in range(10):
        cells = [cell for cell, s in layout.sites.items() if s.kind == "unit" and s.bit == bit]
        x, y = centre_of(layout, cells)
        assert abs(x - cx) < pitch and abs(y - cy) < pitch, bit
        # the N side is the P side turned by 180 degrees, so the match is exact
        assert x == pytest.approx(cx, abs=1e-6) and y == pytest.approx(cy, abs=1e-6), bit


def test_each_bit_is_centred_in_its_quadrant(layout, design):
    """Within a side, a bit's units pair about the centre of its quadrant: exact on the grid, within a pitch in um."""
    pitch = design.unit.l_um + 1.8
    half_rows, half_columns = layout.rows // 2, layout.columns // 2
    for side in ("p", "n"):
        for bit in range(10):
            if bit in (0, 5):
                continue
            cells = [c for c, s in layout.sites.items() if s.kind == "unit" and s.side == side and s.bit == bit]
            rows = {r for r, _ in cells}
            columns = {c for _, c in cells}
            first_row = half_rows if min(rows) >= half_rows else 0
            first_column = half_columns if min(columns) >= half_columns else 0
            grid_centre = (first_row + (half_rows - 1) / 2, first_column + (half_columns - 1) / 2)
            mean = (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))
            assert mean == pytest.approx(grid_centre, abs=1e-9), (side, bit)
            corners = [(first_row, first_column), (first_row + half_rows - 1, first_column + half_columns - 1)]
            x, y = centre_of(layout, cells)
            qx, qy = centre_of(layout, corners)
            assert abs(x - qx) < pitch and abs(y - qy) < pitch, (side, bit)


def test_dummy_ring_is_complete():
    sites = place()
    rows, columns = 8, 16
    ring = [(r, c) for r in range(-1, rows + 1) for c in range(-1, columns + 1)
            if r in (-1, rows) or c in (-1, columns)]
    assert len(ring) == 52
    assert all(sites[cell].kind == "dummy" for cell in ring)
    assert sum(1 for s in sites.values() if s.kind == "dummy") == 52
    assert all(s.kind != "dummy" for (r, c), s in sites.items() if 0 <= r < rows and 0 <= c < columns)


def test_ca_has_no_switching_lsb_neighbour():
    """Ca's edge neighbours are dummies, MSB units, or the termination, whose plate sits at VCM."""
    sites = place()
    for (row, column), site in sites.items():
        if site.kind != "ca":
            continue
        for other in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
            neighbour = sites[other]
            assert neighbour.kind in ("dummy", "term") or (neighbour.kind == "unit" and neighbour.bit >= 5), other
            if neighbour.kind == "term":
                assert neighbour.side == site.side


def test_no_node_a_pad_beside_an_lsb_site_without_a_shield(layout):
    """Sites of node A and of any LSB plate meet only across a shield gap or at Ca's termination."""
    half_rows, half_columns = layout.rows // 2, layout.columns // 2
    for (row, column), site in layout.sites.items():
        if not site.top_net.startswith("A_"):
            continue
        for other in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
            neighbour = layout.sites[other]
            if neighbour.kind == "unit" and neighbour.bit < 5:
                across_row_gap = {row, other[0]} == {half_rows - 1, half_rows}
                across_column_gap = {column, other[1]} == {half_columns - 1, half_columns}
                assert across_row_gap or across_column_gap, ((row, column), other)
