import math

from .rules import CONT, CONT_ENCLOSURE, CONT_PITCH, GRID, VIA, VIA_END, VIA_SPACE


def snap(value):
    """Down to the grid (nm)."""
    return int(math.floor(value / GRID + 1e-9)) * GRID


def split(total, parts):
    return [total // parts + (1 if index < total % parts else 0) for index in range(parts)]


def widened(low, high, least):
    """A span grown about its middle to at least least, its low end on the grid."""
    if high - low >= least:
        return low, high
    low -= snap((least - (high - low)) / 2)
    return low, max(high, low + least)


def centred(low, high, least):
    """As widened, but centred on the span's middle rounded down, which can put it 5 nm lower."""
    if high - low >= least:
        return low, high
    start = snap((low + high) // 2 - least / 2)
    return start, start + least


def gap(a, b):
    """Distance between two boxes, negative where they overlap."""
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def clamp(value, low, high):
    return min(max(value, low), high)


# CUTS

def via_box(x, y, size=VIA):
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def offsets(count):
    """Centres of a row of count cuts about their middle."""
    return [snap((index - (count - 1) / 2) * (VIA + VIA_SPACE)) for index in range(count)]


def reach(count=1):
    """Centre of a row of cuts to the end of the metal over it."""
    return offsets(count)[-1] + VIA // 2 + VIA_END


def contacts(low, high):
    """Centres of a row of contacts centred within low..high, each enclosed by CONT_ENCLOSURE."""
    count = (high - low - 2 * CONT_ENCLOSURE - CONT) // CONT_PITCH + 1
    if count < 1:
        return []
    start = snap((low + high - (count - 1) * CONT_PITCH) / 2)
    return [start + index * CONT_PITCH for index in range(count)]


def pitch_contacts(low, high):
    """Centres of the contacts within low..high that sit on the global contact pitch."""
    first = math.ceil((low + CONT // 2 + CONT_ENCLOSURE) / CONT_PITCH)
    last = math.floor((high - CONT // 2 - CONT_ENCLOSURE) / CONT_PITCH)
    return [index * CONT_PITCH for index in range(first, last + 1)]


def outward(preferred, step, count, sign=1):
    """preferred, then steps on either side of it in turn, the side of sign first."""
    for index in range(count):
        yield preferred + (index + 1) // 2 * step * (1 if index % 2 else -1) * sign
