from dataclasses import dataclass


@dataclass(frozen=True)
class Site:
    kind: str          # unit, term, ca or dummy
    side: str = ""     # p or n
    bit: int = -1      # DAC bit of a unit

    @property
    def top_net(self):
        if self.kind == "dummy":
            return "VSS"
        segment = "A" if self.kind == "unit" and self.bit >= 5 else "B"
        return f"{segment}_{self.side.upper()}"

    @property
    def bottom_net(self):
        if self.kind == "dummy":
            return "VSS"
        if self.kind == "ca":
            return f"A_{self.side.upper()}"
        if self.kind == "term":
            return f"TERM{self.side.upper()}"
        return f"D{self.side.upper()}{self.bit}"


def rotate(row, column, rows, columns):
    return rows - 1 - row, columns - 1 - column


def _fill_quadrant(sites, first_row, first_column, rows, columns, fixed, singleton_bit, bits):
    """Fill one quadrant in pairs that are point-symmetric about its centre.

    The fixed site (Ca or the termination) pairs with the lone unit of the
    quadrant's smallest bit, and the other bits take pairs from the centre out.
    """
    centre = (first_row + (rows - 1) / 2, first_column + (columns - 1) / 2)
    cells = [(first_row + r, first_column + c) for r in range(rows) for c in range(columns)]
    partner = {cell: (round(2 * centre[0] - cell[0]), round(2 * centre[1] - cell[1])) for cell in cells}

    fixed_cell, fixed_site = fixed
    sites[fixed_cell] = fixed_site
    sites[partner[fixed_cell]] = Site("unit", fixed_site.side, singleton_bit)

    pairs = []
    for cell in cells:
        if cell in sites or partner[cell] in sites or cell > partner[cell]:
            continue
        distance = (cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2
        pairs.append((distance, cell))
    pairs.sort()

    queue = [bit for bit in bits for _ in range(2 ** (bit - singleton_bit) // 2)]
    if len(queue) != len(pairs):
        raise ValueError("quadrant size does not match the bits placed in it")
    for (_, cell), bit in zip(pairs, queue):
        sites[cell] = Site("unit", fixed_site.side, bit)
        sites[partner[cell]] = Site("unit", fixed_site.side, bit)


def place(rows=8, columns=16):
    """Map (row, column) to Site for the active sites and the dummy ring.

    Rows count upward from 0 and columns to the right from 0; the dummy ring
    takes row -1, row `rows`, column -1 and column `columns`.

    Each top-plate net of each side takes one quadrant, so that the four nets
    can be joined on TopMetal1 with only two grounded shield lines, in the
    middle row gap and the middle column gap. The N side is the P side turned
    by 180 degrees, which puts the P and N units of every bit about the array
    centre and cancels linear gradients in the differential weight.
    """
    half_rows, half_columns = rows // 2, columns // 2
    if half_rows * half_columns != 32:
        raise ValueError("each quadrant must hold 32 sites for a 5+5 bridge")

    p_sites = {}
    # node A quadrant: upper left, Ca in its lower left corner
    _fill_quadrant(p_sites, half_rows, 0, half_rows, half_columns,
                   ((half_rows, 0), Site("ca", "p")), 5, [6, 7, 8, 9])
    # node B quadrant: lower left, the termination right under Ca
    _fill_quadrant(p_sites, 0, 0, half_rows, half_columns,
                   ((half_rows - 1, 0), Site("term", "p")), 0, [1, 2, 3, 4])

    sites = dict(p_sites)
    for (row, column), site in p_sites.items():
        sites[rotate(row, column, rows, columns)] = Site(site.kind, "n", site.bit)

    for column in range(-1, columns + 1):
        sites[(-1, column)] = Site("dummy")
        sites[(rows, column)] = Site("dummy")
    for row in range(rows):
        sites[(row, -1)] = Site("dummy")
        sites[(row, columns)] = Site("dummy")
    return sites


def units_per_bit(sites):
    counts = {}
    for site in sites.values():
        if site.kind == "unit":
            counts[(site.side, site.bit)] = counts.get((site.side, site.bit), 0) + 1
    return counts
