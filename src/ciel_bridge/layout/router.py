from collections import defaultdict

from . import LayoutError
from .geometry import gap, offsets, outward, snap, via_box
from .rules import GRID


class CrowdedError(LayoutError):
    """No room for a wire; key names the wire, so that a retry can place it earlier."""

    def __init__(self, message, key=None):
        super().__init__(message)
        self.key = key


def retry_crowded(attempt, retries):
    """attempt(first) again while a wire finds no room, with the keys of those wires in first, in the order
    they failed; a wire that fails again, a wire without a key or the last of the retries raises its error."""
    first = []
    for _ in range(retries - 1):
        try:
            return attempt(first)
        except CrowdedError as error:
            if error.key is None or error.key in first:
                raise
            first.append(error.key)
    return attempt(first)


# SHAPES BY NET

class Index:
    """Boxes of one layer with their nets, so that a new box never lands too near another net."""
    BUCKET = 4000

    def __init__(self, normal, wide=None, above=None, merging=True):
        self.normal = normal
        self.wide = normal if wide is None else wide
        self.above = above
        self.merging = merging
        self.buckets = defaultdict(list)
        self.shapes = []

    def keys(self, box, margin=0):
        for i in range((box[0] - margin) // self.BUCKET, (box[2] + margin) // self.BUCKET + 1):
            for j in range((box[1] - margin) // self.BUCKET, (box[3] + margin) // self.BUCKET + 1):
                yield i, j

    def space(self, a, b):
        if self.above is None:
            return self.normal
        wide = min(a[2] - a[0], a[3] - a[1]) > self.above or min(b[2] - b[0], b[3] - b[1]) > self.above
        return self.wide if wide else self.normal

    def clash(self, box, net):
        """The first box of another net too near box, as (box, net), or None.

        Boxes of one net may touch or overlap; cuts (merging off) may only sit exactly on each other."""
        for key in self.keys(box, self.wide):
            for other, other_net in self.buckets.get(key, ()):
                apart = gap(box, other)
                if apart < self.space(box, other) and (other_net != net or apart > 0 or
                                                       not self.merging and box != other):
                    return other, other_net
        return None

    def add(self, box, net):
        for key in self.keys(box):
            self.buckets[key].append((box, net))
        self.shapes.append((box, net))

    def forbidden(self, parts_x, y0, y1, net):
        """x intervals of a centre where a part spanning dx0..dx1 and y0..y1 would come too near.

        net None marks a cut, which may sit exactly on another of its own size."""
        dx0, dx1 = parts_x
        space = self.normal
        found = []
        for (bx0, by0, bx1, by1), other_net in self.shapes:
            gy = max(by0 - y1, y0 - by1)
            if gy >= space:
                continue
            if net is None and (by0, by1) == (y0, y1) and bx1 - bx0 == dx1 - dx0:
                found.append((bx0 - dx1 - space + 1, bx0 - dx0 - 1))
                found.append((bx0 - dx0 + 1, bx1 - dx0 + space - 1))
            elif net is not None and other_net == net and gy <= 0:
                inner = 0 if gy == 0 else 1
                found.append((bx1 - dx0 + inner, bx1 - dx0 + space - 1))
                found.append((bx0 - dx1 - space + 1, bx0 - dx1 - inner))
            else:
                found.append((bx0 - dx1 - space + 1, bx1 - dx0 + space - 1))
        return found


# CANVAS

class Canvas:
    """The shapes of a cell as the router sees them: per-layer indexes and the searches for a free place.

    checked: a box too near another net ends the drawing; off, boxes are only recorded."""

    def __init__(self, spaces, checked=True):
        self.index = {name: Index(*space) for name, space in spaces.items()}
        self.checked = checked
        self.cuts = defaultdict(set)

    def insert(self, name, box):
        """Draws a box; the canvas alone draws nothing."""

    def box(self, name, box, net=None, check=True):
        x0, y0, x1, y1 = box
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if any(value % GRID for value in box):
            raise LayoutError(f"{name} box {box} is off the {GRID} nm grid")
        self.insert(name, box)
        if name in self.index and net is not None:
            if self.checked and check and (hit := self.index[name].clash(box, net)):
                raise LayoutError(f"{name} of {net} at {box} comes too near {hit[1]} at {hit[0]}")
            self.index[name].add(box, net)
        return box

    def via(self, name, x, y, net="via"):
        self.box(name, via_box(x, y), net)

    def note(self, name, box, net):
        """A shape that a PCell draws, known to the search only."""
        self.index[name].add(box, net)

    def cut(self, name, x, y):
        """A cut that a second call at the same place does not draw again."""
        if (x, y) in self.cuts[name]:
            return
        self.cuts[name].add((x, y))
        box = via_box(x, y)
        self.insert(name, box)
        self.index[name].add(box, None)

    def cuts_at(self, name, x, y, columns, rows):
        for dx in offsets(columns):
            for dy in offsets(rows):
                self.cut(name, x + dx, y + dy)

    def free(self, name, net, box, vias=()):
        if self.index[name].clash(box, net):
            return False
        return not any(self.index[via].clash(via_box(x, y), "via") for via, x, y in vias)

    def search(self, name, net, low, high, preferred, shape, vias=lambda x: (), fits=None):
        """First centre from preferred outwards, within low..high, where shape(x) and its vias fit.

        Steps of two grids, first towards the middle (x = 0)."""
        preferred = min(max(snap(preferred), low), high)
        sign = -1 if preferred > 0 else 1
        for x in outward(preferred, 2 * GRID, 2 * (high - low) // GRID + 2, sign):
            if low <= x <= high and (fits(x) if fits else self.free(name, net, shape(x), vias(x))):
                return x
        hit = self.index[name].clash(shape(preferred), net) or ("vias", "")
        raise CrowdedError(f"no room on {name} for {net} between {low} and {high} nm; {hit[1]} is at {hit[0]}")

    def nearest(self, parts, net, low, high, preferred):
        """Centre x nearest preferred, within low..high, where every part is clear.

        parts: (layer, dx0, y0, dx1, y1, net or None for a cut) relative to the centre."""
        intervals = []
        for layer, dx0, y0, dx1, y1, part_net in parts:
            intervals += self.index[layer].forbidden((dx0, dx1), y0, y1, part_net)
        intervals.sort()
        merged = []
        for a, b in intervals:
            if a > b:
                continue
            if merged and a <= merged[-1][1] + 1:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        best = None
        cursor = low
        for a, b in merged + [[high + GRID, high + GRID]]:
            if b < low:
                continue
            free_low, free_high = cursor, min(a - 1, high)
            if free_low <= free_high:
                first = -(-free_low // GRID) * GRID
                last = free_high // GRID * GRID
                if first <= last:
                    x = min(max(snap(preferred), first), last)
                    if best is None or abs(x - preferred) < abs(best - preferred):
                        best = x
            cursor = max(cursor, b + 1)
            if cursor > high:
                break
        if best is None:
            raise CrowdedError(f"no room for {net} between {low / 1000:.3f} and {high / 1000:.3f} um")
        return best


# TRACKS

class Tracks:
    """Tracks of a channel filled first-fit: a span joins the lowest track where it clears every other span."""

    def __init__(self, space):
        self.space = space
        self.taken = []

    def fits(self, index, span):
        return all(max(span[0] - other[1], other[0] - span[1]) >= self.space for other in self.taken[index])

    def place(self, spans):
        """The index of the first track that holds every span, which joins it."""
        index = 0
        while True:
            if index == len(self.taken):
                self.taken.append([])
            if all(self.fits(index, span) for span in spans):
                self.taken[index].extend(spans)
                return index
            index += 1

    def __len__(self):
        return len(self.taken)

