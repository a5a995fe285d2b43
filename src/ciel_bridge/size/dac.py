import math
from dataclasses import dataclass

from .. import annotate, bridge, dnl, kit
from ..design import Capacitor, Design, Placement
from .spec import SpecError

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Candidate:
    side_um: float
    unit_ff: float
    ca: dict                 # side -> Capacitor
    ca_source: str
    cpb_ff: dict
    dnl: dnl.Yield
    ktc_lsb: float
    alpha: dict              # corner -> (alpha p, alpha n)
    area_um2: float
    failures: tuple          # rows the candidate misses, in words

    @property
    def passes(self):
        return not self.failures


def exact_length_um(mim, w_um, target_ff):
    """Length of a w-wide MIM that gives target_ff, off the grid."""
    return (target_ff - 2 * mim.perimeter_ff_per_um * w_um) / (mim.area_ff_per_um2 * w_um + 2 * mim.perimeter_ff_per_um)


def ca_length_um(mim, w_um, target_ff):
    """Length of a w-wide MIM that gives target_ff, on the drawing grid."""
    return kit.snap(exact_length_um(mim, w_um, target_ff))


def drawn_unit(circuit, sides):
    first = sides[0]
    for plus, minus, w, l, count in circuit.mims:
        if {plus, minus} == {first.node_b, first.own[0]}:
            return w, l
    raise annotate.ExtractionError(f"the extraction has no MIM between {first.node_b} and {first.own[0]}")


def reduced_sides(circuit, sides, mim, ca=None):
    """Each side reduced at one corner's MIM fit, with Ca redrawn where given."""
    result = {}
    for side in sides:
        source = circuit if ca is None else annotate.with_ca(circuit, side, ca[side.name].w_um, ca[side.name].l_um)
        network = annotate.network(source, mim.capacitance_ff, sides)
        result[side.name] = bridge.reduce_side(network, side)
    return result


def placement_of(spec):
    table = spec.placement
    return Placement(**{key: table[key] for key in Placement.__dataclass_fields__})


def candidate_design(spec, side_um, ca):
    return Design(
        name=spec.name,
        kit=kit.KIT,
        msb_bits=spec.msb_bits,
        lsb_bits=spec.lsb_bits,
        unit=Capacitor(side_um, side_um),
        cpb_ff={"p": 0.0, "n": 0.0},
        ca=ca,
        placement=placement_of(spec),
    )


def evaluate(spec, side_um, mims, pelgrom_percent_um, extraction=None):
    """Size Ca for one unit side and check it against every row that the DAC alone decides.

    mims maps each corner name to its MIM fit. extraction is the summary circuit of the last
    extraction; it sets Ca only when it was drawn with this unit.
    """
    sides = bridge.cdac_sides(spec.resolution, spec.lsb_bits)
    typical = mims[spec.sizing_corner]
    unit_ff = typical.capacitance_ff(side_um, side_um)
    units = 2 ** spec.lsb_bits

    # CA FROM THE EXTRACTION OR THE ESTIMATE
    ca, cpb, cpa = {}, {}, {}
    drawn = drawn_unit(extraction, sides) if extraction is not None else None
    if drawn is not None and all(abs(length - side_um) < 1e-6 for length in drawn):
        source = "extraction"
        reduced = reduced_sides(extraction, sides, typical)
        for side in sides:
            network = reduced[side.name]
            target = bridge.next_ca_ff(network, spec.lsb_bits) - network.ca_other_ff
            ca[side.name] = Capacitor(side_um, ca_length_um(typical, side_um, target))
            cpb[side.name] = network.cpb_ff
            cpa[side.name] = network.cpa_ff
    else:
        source = "estimate"
        target = (units * unit_ff + spec.cpb_estimate_ff) / (units - 1)
        for side in sides:
            ca[side.name] = Capacitor(side_um, ca_length_um(typical, side_um, target))
            cpb[side.name] = spec.cpb_estimate_ff
            cpa[side.name] = spec.cpa_estimate_ff
    failures = []

    # ALPHA AT EVERY CORNER
    alpha = {}
    for corner in spec.corners:
        mim = mims[corner.name]
        if source == "extraction":
            reduced = reduced_sides(extraction, sides, mim, ca)
            values = tuple(bridge.predicted_alpha(reduced[side.name], lsb_bits=spec.lsb_bits) for side in sides)
        else:
            c = mim.capacitance_ff(side_um, side_um)
            values = tuple(bridge.ideal_alpha(c, mim.capacitance_ff(ca[s.name].w_um, ca[s.name].l_um), cpb[s.name],
                                              spec.lsb_bits) for s in sides)
        alpha[corner.name] = values
        worst = max(abs(1 - value) for value in values)
        if worst > spec.alpha_error:
            failures.append(f"alpha at {corner.name} ({worst:.4f} from 1)")

    # DNL YIELD
    # The nominal bridge is the reduced network where one exists, so that the Monte Carlo
    # starts from the alpha that the extraction predicts and not from the ideal one.
    halves = []
    nominal = reduced_sides(extraction, sides, typical, ca) if source == "extraction" else None
    for side in sides:
        area = (side_um * side_um, ca[side.name].w_um * ca[side.name].l_um)
        if source == "extraction":
            network = nominal[side.name]
            units_lsb = 2 ** spec.lsb_bits - 1
            halves.append(dnl.Bridge(
                unit_ff=sum(network.lsb_to_b) / units_lsb, unit_area_um2=area[0],
                ca_ff=network.ca_ff, ca_area_um2=area[1], cpb_ff=network.cpb_ff, cpa_ff=network.cpa_ff,
                msb_unit_ff=sum(network.msb_to_a) / (2 ** spec.msb_bits - 1),
                msb_bits=spec.msb_bits, lsb_bits=spec.lsb_bits))
        else:
            halves.append(dnl.Bridge(
                unit_ff=unit_ff, unit_area_um2=area[0],
                ca_ff=typical.capacitance_ff(ca[side.name].w_um, ca[side.name].l_um), ca_area_um2=area[1],
                cpb_ff=cpb[side.name], cpa_ff=cpa[side.name], msb_bits=spec.msb_bits, lsb_bits=spec.lsb_bits))
    found = dnl.dnl_yield(halves, pelgrom_percent_um, spec.dnl_lsb, spec.dnl_samples, range(1, spec.seeds + 1))
    if found.passing_sets < found.sets:
        failures.append(f"dnl in {found.sets - found.passing_sets} of {found.sets} sets")

    # KT/C AT THE HOTTEST CORNER
    hottest = max(spec.corners, key=lambda corner: corner.temp)
    top_plate = []
    for half in halves:
        held = 2 ** spec.lsb_bits * unit_ff + half.cpb_ff
        top_plate.append((2 ** spec.msb_bits - 1) * unit_ff + half.cpa_ff + half.ca_ff * held / (half.ca_ff + held))
    kelvin = hottest.temp + 273.15
    noise_v = math.sqrt(sum(BOLTZMANN * kelvin / (value * 1e-15) for value in top_plate))
    ktc_lsb = noise_v / spec.lsb_v
    if ktc_lsb > spec.ktc_lsb:
        failures.append(f"kT/C ({ktc_lsb:.3f} LSB)")

    design = candidate_design(spec, side_um, ca)
    return Candidate(side_um, unit_ff, ca, source, cpb, found, ktc_lsb, alpha,
                     bridge.array_area_um2(design), tuple(failures))


def choose(candidates):
    """The candidate of least area among those that pass, the smaller unit on a tie."""
    passing = [candidate for candidate in candidates if candidate.passes]
    if not passing:
        raise SpecError("no unit candidate meets every row; widen the candidate range")
    return min(passing, key=lambda candidate: (round(candidate.area_um2, 6), candidate.side_um))
