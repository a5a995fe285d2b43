from dataclasses import dataclass, field

from . import kit
from .layout.rules import (M5_WIDE_SPACE, MIM_M5_ENCLOSURE, TM1_MIM_SPACE, TM1_SPACE, TM1_WIDTH, TV1_M5_ENCLOSURE,
                           TV1_TM1_ENCLOSURE, um)


def alpha_from_weights(msb_weights, lsb_weights):
    """alpha = (sum of MSB weights) / (2^m x sum of LSB weights), m LSB bits."""
    msb = list(msb_weights)
    lsb = list(lsb_weights)
    if not msb or not lsb or len(msb) != len(lsb):
        raise ValueError("alpha needs as many MSB as LSB weights, at least one of each")
    total = sum(lsb)
    if total == 0:
        raise ValueError("the LSB weights add up to zero")
    return sum(msb) / (2 ** len(lsb) * total)


def ideal_alpha(c_unit_ff, ca_ff, cpb_ff, lsb_bits=5):
    """alpha of an ideal bridge with top-plate parasitic CPB on node B."""
    return (2 ** lsb_bits * c_unit_ff + ca_ff + cpb_ff) / (2 ** lsb_bits * ca_ff)


# CAPACITANCE NETWORK

class NetworkError(ValueError):
    """A capacitance network that can't be reduced to a bridge."""


@dataclass
class Network:
    """Lumped capacitances between nets in fF, each pair once."""

    caps: dict = field(default_factory=dict)
    mim: dict = field(default_factory=dict)   # the MIM share of each pair

    def add(self, first, second, value_ff, mim=False):
        if first == second:
            return
        pair = tuple(sorted((first, second)))
        self.caps[pair] = self.caps.get(pair, 0.0) + value_ff
        if mim:
            self.mim[pair] = self.mim.get(pair, 0.0) + value_ff

    def between(self, first, second):
        return self.caps.get(tuple(sorted((first, second))), 0.0)

    def mim_between(self, first, second):
        return self.mim.get(tuple(sorted((first, second))), 0.0)

    def total(self, net):
        return sum(value for pair, value in self.caps.items() if net in pair)

    def nets(self):
        return {net for pair in self.caps for net in pair}


@dataclass(frozen=True)
class Side:
    """Net names of one side of the differential bridge.

    A bit step moves the side's own bottom plate up and the other side's down,
    as the weight bench does, so couplings from the other side count negative.
    """

    name: str
    node_a: str
    node_b: str
    own: tuple        # bottom-plate net of each bit, bit 0 first
    other: tuple
    termination: str
    lsb_bits: int = 5


def cdac_sides(bits=10, lsb_bits=5):
    plates = {side: tuple(f"D{side}{bit}" for bit in range(bits)) for side in "PN"}
    return (
        Side("p", "TOPP", "BRP", plates["P"], plates["N"], "TERMP", lsb_bits),
        Side("n", "TOPN", "BRN", plates["N"], plates["P"], "TERMN", lsb_bits),
    )


@dataclass(frozen=True)
class Reduced:
    """One side's network seen from nodes A and B, every other net held (fF)."""

    side: str
    unit_ff: float           # mean LSB-array unit seen from node B
    lsb_array_ff: float      # 2^i C, LSB units and termination on node B
    ca_ff: float             # every capacitance from A to B
    ca_mim_ff: float         # the MIM share of it
    cpb_ff: float            # the rest of node B
    cpa_ff: float            # node A besides the MSB array and Ca
    msb_to_a: tuple          # per MSB bit, bit 5 first
    msb_to_b: tuple
    lsb_to_a: tuple          # per LSB bit, bit 0 first
    lsb_to_b: tuple

    @property
    def ca_other_ff(self):
        return self.ca_ff - self.ca_mim_ff


def reduce_side(network, side):
    a, b = side.node_a, side.node_b
    for node in (a, b):
        if node not in network.nets():
            raise NetworkError(f"side {side.name}: net {node} is not in the network")

    def coupling(node, bit):
        return network.between(node, side.own[bit]) - network.between(node, side.other[bit])

    lsb = range(side.lsb_bits)
    msb = range(side.lsb_bits, len(side.own))
    lsb_to_b = tuple(coupling(b, bit) for bit in lsb)
    lsb_array = sum(network.between(b, side.own[bit]) for bit in lsb) + network.between(b, side.termination)
    if lsb_array <= 0:
        raise NetworkError(f"side {side.name}: no LSB-array capacitance on {b}")
    ca = network.between(a, b)
    if ca <= 0:
        raise NetworkError(f"side {side.name}: no capacitance between {a} and {b}")
    msb_to_a = tuple(coupling(a, bit) for bit in msb)
    return Reduced(
        side=side.name,
        unit_ff=sum(network.between(b, side.own[bit]) for bit in lsb) / (2 ** side.lsb_bits - 1),
        lsb_array_ff=lsb_array,
        ca_ff=ca,
        ca_mim_ff=network.mim_between(a, b),
        cpb_ff=network.total(b) - ca - lsb_array,
        cpa_ff=network.total(a) - ca - sum(network.between(a, side.own[bit]) for bit in msb),
        msb_to_a=msb_to_a,
        msb_to_b=tuple(coupling(b, bit) for bit in msb),
        lsb_to_a=tuple(coupling(a, bit) for bit in lsb),
        lsb_to_b=lsb_to_b,
    )


# GAIN RELATION

def gain_relation(lsb_array_ff, ca_ff, cpb_ff, lsb_bits=5):
    """(2^i C + Ca + CPB) / (2^i Ca), equations 3 and 4 of the MCOP paper with the ideal Ca."""
    return (lsb_array_ff + ca_ff + cpb_ff) / (2 ** lsb_bits * ca_ff)


def predicted_alpha(reduced, ca_ff=None, lsb_bits=5):
    """alpha of one side from its reduced network.

    The gain relation is scaled by the ratio of the MSB to the LSB array, and the direct
    couplings enter as corrections: an LSB plate into node A skips the attenuation of the
    bridge, so it counts 2^i times, and an MSB plate into node B counts through Ca.
    """
    ca = reduced.ca_ff if ca_ff is None else ca_ff
    node_b = reduced.lsb_array_ff + reduced.cpb_ff + ca
    msb_a, msb_b = sum(reduced.msb_to_a), sum(reduced.msb_to_b)
    lsb_a, lsb_b = sum(reduced.lsb_to_a), sum(reduced.lsb_to_b)
    gain = gain_relation(reduced.lsb_array_ff, ca, reduced.cpb_ff, lsb_bits)
    arrays = msb_a / lsb_b
    msb_correction = 1 + ca * msb_b / (node_b * msb_a)
    lsb_correction = 1 + node_b * lsb_a / (ca * lsb_b)
    return gain * arrays * msb_correction / lsb_correction


def weights(reduced, lsb_bits=5):
    """Top-plate step of each bit per volt of bottom-plate step, bit 0 first."""
    ca = reduced.ca_ff
    node_b = reduced.lsb_array_ff + reduced.cpb_ff + ca
    node_a = sum(reduced.msb_to_a) + ca + reduced.cpa_ff
    determinant = node_a * node_b - ca * ca
    lsb = [(node_b * to_a + ca * to_b) / determinant for to_a, to_b in zip(reduced.lsb_to_a, reduced.lsb_to_b)]
    msb = [(node_b * to_a + ca * to_b) / determinant for to_a, to_b in zip(reduced.msb_to_a, reduced.msb_to_b)]
    return lsb + msb


def next_ca_ff(reduced, lsb_bits=5):
    """The total A-to-B capacitance that makes the predicted alpha exactly 1."""
    held = reduced.lsb_array_ff + reduced.cpb_ff
    msb_a, msb_b = sum(reduced.msb_to_a), sum(reduced.msb_to_b)
    lsb_a, lsb_b = sum(reduced.lsb_to_a), sum(reduced.lsb_to_b)
    units = 2 ** lsb_bits
    return held * (msb_a - units * lsb_a) / (units * (lsb_b + lsb_a) - msb_a - msb_b)


# AREA

def mim_space():
    """MIM to MIM in the array (um): each plate's Metal5 enclosure and the wide Metal5 space between."""
    return 2 * um(MIM_M5_ENCLOSURE) + um(M5_WIDE_SPACE)


def gaps(design):
    """Extra space, beyond the MIM spacing, of the array's gaps that need it (um)."""
    inset = design.placement.pad_inset_um
    space = mim_space()

    # TopMetal1 shield line between two pads, each pad `inset` inside its MIM
    shield = max(2 * um(TM1_MIM_SPACE) + um(TM1_WIDTH), 3 * um(TM1_SPACE) - 2 * inset)

    # Ca's node-A strip between the dummy column and Ca, over TopVia1 on Ca's Metal5 extension
    pad_clearance = max(um(TM1_MIM_SPACE), um(TM1_SPACE) - inset)
    plate_clearance = um(MIM_M5_ENCLOSURE) + um(M5_WIDE_SPACE) - um(TV1_TM1_ENCLOSURE) + um(TV1_M5_ENCLOSURE)
    offset = max(pad_clearance, plate_clearance)
    landing = offset + um(TM1_WIDTH) + pad_clearance
    return {"shield": kit.snap(shield - space), "landing": kit.snap(landing - space), "landing_offset": kit.snap(offset)}


def array_area_um2(design):
    """Area of the drawn array from its pitch, without drawing it."""
    unit = design.unit
    p = design.placement
    extra = gaps(design)
    space = mim_space()
    ca_long = max(design.ca["p"].l_um, design.ca["n"].l_um)
    enclosure = 2 * um(MIM_M5_ENCLOSURE)
    columns = p.columns + 2
    rows = p.rows + 2
    width = columns * unit.l_um + 2 * max(0.0, ca_long - unit.l_um) + (columns - 1) * space
    width += 2 * extra["landing"] + extra["shield"] + enclosure
    height = rows * unit.w_um + (rows - 1) * space + extra["shield"] + enclosure
    return width * height
