from dataclasses import dataclass, replace
from itertools import product

import numpy as np

from ..characterise import KitError
from ..comparator import ROLES, Mos
from ..design import read_toml
from .spec import SpecError, _row

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LATCH_ROLES = ("clock_p", "clock_n", "latch_tail", "latch_input", "latch_p", "latch_n", "reset", "nor_p", "nor_n")
BISECTIONS = 40
CURRENT_TOLERANCE = 0.01     # of a solved branch current
ROUNDING_MARGIN = 0.02       # on each figure in the search, so that whole fingers still meet the target
TIME_SLACK = 0.10           # of the least time constant found, where the target's can't be met
TRIALS = 20                  # candidates tried with whole fingers before giving up


@dataclass(frozen=True)
class Target:
    ibias_a: float
    noise_lsb: float
    total_noise_lsb: float
    time_constant_s: float
    time_constant_corner: str
    gain: float
    tail_margin_v: float
    pair_margin_v: float
    cross_ratio_max: float
    wiring_f: float
    finger_um: float
    fingers_max: int
    side_currents_a: tuple
    input_lengths_um: tuple
    input_densities: tuple
    tail_lengths_um: tuple
    tail_densities: tuple
    load_lengths_um: tuple
    load_densities: tuple
    cross_ratios: tuple
    latch: dict
    lsb_v: float
    vcm: float


@dataclass(frozen=True)
class Preamp:
    """Fingers of the sized preamplifier devices; every finger is finger_um wide."""
    input_l_um: float
    input_fingers: float
    tail_l_um: float
    tail_fingers: float
    bias_fingers: float
    load_l_um: float
    load_fingers: float
    cross_fingers: float


@dataclass(frozen=True)
class Point:
    """The preamplifier at one corner, from the tables."""
    corner: str
    tail_a: float
    tail_v: float
    output_v: float
    tail_margin_v: float
    pair_margin_v: float
    gm_input_s: float
    gm_over_id_input: float
    gm_over_id_load: float
    gain: float
    conductance_s: float
    load_f: float
    time_constant_s: float
    noise_v: float
    noise_share: dict


def _list(table, key, where, count=None):
    if not isinstance(table, dict) or key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    values = table[key]
    if not isinstance(values, list) or not values or any(
            isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 for value in values):
        raise SpecError(f"{where}.{key}: '{values}' is not a list of positive numbers")
    if count is not None and len(values) != count:
        raise SpecError(f"{where}.{key}: needs {count} values, not {len(values)}")
    return tuple(float(value) for value in values)


def _positive(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SpecError(f"{where}.{key}: '{value}' is not a positive number")
    return float(value)


def _range(table, key, where):
    low, high, step = _list(table, key, where, 3)
    if high < low:
        raise SpecError(f"{where}.{key}: {high} is below {low}")
    count = int(round((high - low) / step)) + 1
    return tuple(round(low + index * step, 9) for index in range(count))


def _corner(table, key, where, spec):
    if not isinstance(table, dict) or key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    name = table[key]
    if name not in [corner.name for corner in spec.corners]:
        raise SpecError(f"{where}.{key}: '{name}' is not one of the corners")
    return name


def read_target(spec, data):
    """The comparator part of the target, with the noise budget from the limits' comparator_noise row."""
    where = "comparator"
    table = data.get("comparator")
    if not isinstance(table, dict):
        raise SpecError(f"{spec.path}: missing table [comparator]")
    limits = read_toml(spec.limits_path, SpecError)
    total = _positive(_row(limits, "comparator_noise", str(spec.limits_path)), "max", "limits: comparator_noise")
    noise = _positive(table, "preamp_noise_lsb", where)
    if noise >= total:
        raise SpecError(f"{where}.preamp_noise_lsb: {noise} LSB leaves nothing of the {total} LSB budget to the latch")
    ratio_max = _positive(table, "cross_ratio_max", where)
    if ratio_max >= 1:
        raise SpecError(f"{where}.cross_ratio_max: {ratio_max} would let the cross-coupled pair latch the preamplifier")

    latch_table = table.get("latch")
    if not isinstance(latch_table, dict):
        raise SpecError(f"{where}: missing table [comparator.latch]")
    latch = {}
    for role in LATCH_ROLES:
        w_um, l_um, fingers = _list(latch_table, role, f"{where}.latch", 3)
        if fingers != int(fingers):
            raise SpecError(f"{where}.latch.{role}: {fingers} fingers is not a whole number")
        latch[role] = Mos(w_um, l_um, int(fingers))
    unknown = sorted(set(latch_table) - set(LATCH_ROLES))
    if unknown:
        raise SpecError(f"{where}.latch: unknown role {', '.join(unknown)}")

    return Target(
        ibias_a=_positive(table, "ibias_ua", where) * 1e-6,
        noise_lsb=noise,
        total_noise_lsb=total,
        time_constant_s=_positive(table, "time_constant_ns", where) * 1e-9,
        time_constant_corner=_corner(table, "time_constant_corner", where, spec),
        gain=_positive(table, "gain_min", where),
        tail_margin_v=_positive(table, "tail_margin_v", where),
        pair_margin_v=_positive(table, "pair_margin_v", where),
        cross_ratio_max=ratio_max,
        wiring_f=_positive(table, "wiring_ff", where) * 1e-15,
        finger_um=_positive(table, "finger_um", where),
        fingers_max=int(_positive(table, "fingers_max", where)),
        side_currents_a=tuple(value * 1e-6 for value in _range(table, "side_current_ua", where)),
        input_lengths_um=_list(table, "input_l_um", where),
        input_densities=tuple(value * 1e-6 for value in _list(table, "input_ua_per_um", where)),
        tail_lengths_um=_list(table, "tail_l_um", where),
        tail_densities=tuple(value * 1e-6 for value in _list(table, "tail_ua_per_um", where)),
        load_lengths_um=_list(table, "load_l_um", where),
        load_densities=tuple(value * 1e-6 for value in _list(table, "load_ua_per_um", where)),
        cross_ratios=_range(table, "cross_ratio", where),
        latch=latch,
        lsb_v=spec.lsb_v,
        vcm=spec.vcm,
    )


# OPERATING POINT
def _bisect(function, low, high, shape):
    """Root of a function that falls as its argument rises, for every element at once."""
    low = np.full(shape, low, dtype=float)
    high = np.full(shape, high, dtype=float) if np.ndim(high) == 0 else np.array(high, dtype=float)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = function(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return (low + high) / 2


def _finger(table, quantity, vgs, vds, vsb, l_um, finger_um):
    """A table value for one finger of finger_um, from the 1 um table."""
    return np.asarray(table.value(quantity, vgs, vds, vsb, l_um)) * finger_um


def latch_input_f(pmos, source_gate_v, target):
    """Gate capacitance of one StrongARM input device, taken at the evaluation bias, which is its largest."""
    device = target.latch["latch_input"]
    return device.w_um * np.asarray(pmos.value("cgg", source_gate_v, source_gate_v, 0.0, device.l_um))


def operating_point(tables, corner, preamp, target, strict=True):
    """Bias voltages and per-finger small-signal values of every preamplifier in `preamp` (arrays) at one corner.

    Where the tables can't carry a branch's current the point raises, or with strict False is marked unsolved.
    """
    nmos, pmos = tables.mos("nmos", corner.name), tables.mos("pmos", corner.name)
    finger = target.finger_um
    vdd, vcm = corner.vdd, target.vcm
    shape = np.broadcast(*(np.asarray(value) for value in preamp.__dict__.values())).shape
    load_total = preamp.load_fingers + preamp.cross_fingers

    # bias diode, then the tail, load and pair around the tail voltage
    bias_v = _bisect(lambda v: target.ibias_a - preamp.bias_fingers * _finger(
        nmos, "ids", v, v, 0.0, preamp.tail_l_um, finger), 0.0, min(vdd, nmos.axes[0][-1]), shape)

    def tail_current(tail_v):
        return preamp.tail_fingers * _finger(nmos, "ids", bias_v, tail_v, 0.0, preamp.tail_l_um, finger)

    def output(side_a):
        return _bisect(lambda v: load_total * _finger(pmos, "ids", vdd - v, vdd - v, 0.0, preamp.load_l_um, finger)
                       - side_a, 0.0, vdd, shape)

    def pair_excess(tail_v):
        side = tail_current(tail_v) / 2
        out = output(side)
        pair = preamp.input_fingers * _finger(nmos, "ids", vcm - tail_v, np.maximum(out - tail_v, 0.0), tail_v,
                                              preamp.input_l_um, finger)
        return pair - side

    tail_v = _bisect(pair_excess, 0.0, min(vcm, nmos.axes[2][-1]), shape)
    tail_a = tail_current(tail_v)
    out_v = output(tail_a / 2)
    bias_a = preamp.bias_fingers * _finger(nmos, "ids", bias_v, bias_v, 0.0, preamp.tail_l_um, finger)
    solved = (_converged(corner.name, "the bias diode", bias_a, target.ibias_a, strict)
              & _converged(corner.name, "the input pair", pair_excess(tail_v) + tail_a / 2, tail_a / 2, strict))
    vgs_in, vds_in, source_drain = vcm - tail_v, out_v - tail_v, vdd - out_v

    point = {"corner": corner.name, "temp": corner.temp, "solved": solved, "bias_v": bias_v, "tail_v": tail_v, "output_v": out_v,
             "tail_a": tail_a}
    for quantity in ("ids", "gm", "gds", "sid", "cgdol", "cjd"):
        point[f"input_{quantity}"] = _finger(nmos, quantity, vgs_in, vds_in, tail_v, preamp.input_l_um, finger)
    for quantity in ("ids", "gm", "gds", "sid", "cgg", "cgdol", "cjd"):
        point[f"load_{quantity}"] = _finger(pmos, quantity, source_drain, source_drain, 0.0, preamp.load_l_um, finger)
    point["tail_margin_v"] = tail_v - np.asarray(nmos.value("vdss", bias_v, tail_v, 0.0, preamp.tail_l_um))
    point["pair_margin_v"] = vds_in - np.asarray(nmos.value("vdss", vgs_in, vds_in, tail_v, preamp.input_l_um))
    point["latch_f"] = latch_input_f(pmos, source_drain, target)
    for key, value in point.items():
        if strict and not isinstance(value, str) and not np.all(np.isfinite(value)):
            raise KitError(f"tables at {corner.name}: {key} of the preamplifier is not a number; the tables are damaged")
    return point


def _converged(corner, part, current, wanted, strict=True):
    """Whether the solved current is the wanted one; where strict, raise unless it is everywhere."""
    current, wanted = np.asarray(current), np.broadcast_to(wanted, np.shape(current))
    good = np.abs(current - wanted) <= CURRENT_TOLERANCE * np.abs(wanted)
    bad = ~good
    if strict and np.any(bad):
        index = np.argwhere(bad)[0] if np.ndim(bad) else ()
        raise KitError(f"tables at {corner}: {part} carries {float(current[tuple(index)]) * 1e6:.3g} uA, not "
                       f"{float(wanted[tuple(index)]) * 1e6:.3g} uA, anywhere on the grid")
    return good


def drain_scale(fingers):
    """Drain area of a device of `fingers` fingers over that of the same width as single fingers.

    The kit's model gives an unextracted sg13_lv device of ng fingers a drain of w/ng (z1 + (ng - 1)/2 z2) for odd
    ng and w z2/2 for even ng, with z1 = 0.34 um and z2 = 0.38 um. The tables hold single fingers, so their drain
    junction is scaled by this ratio, and the perimeter is taken to scale alike.
    """
    z1, z2 = 0.34, 0.38
    fingers = np.maximum(np.asarray(fingers, dtype=float), 1.0)
    odd = (z1 + (fingers - 1) / 2 * z2) / fingers
    even = np.full_like(fingers, z2 / 2)
    whole = np.round(fingers)
    per_width = np.where(np.isclose(whole % 2, 0.0) & np.isclose(fingers, whole), even, odd)
    return per_width / z1


def figures(point, preamp, target):
    """Gain, time constant and input-referred noise of the preamplifier, from its operating point."""
    gm1 = preamp.input_fingers * point["input_gm"]
    gds1 = preamp.input_fingers * point["input_gds"]
    sid1 = preamp.input_fingers * point["input_sid"]
    load_total = preamp.load_fingers + preamp.cross_fingers
    conductance = ((preamp.load_fingers - preamp.cross_fingers) * point["load_gm"] + gds1
                   + load_total * point["load_gds"])
    gain = gm1 / conductance

    # the cross pair's two gate-drain overlaps bridge PP and PN, which move in opposite senses
    cgg, cgd, cjd = point["load_cgg"], point["load_cgdol"], point["load_cjd"]
    load_f = (preamp.input_fingers * (point["input_cgdol"] + point["input_cjd"] * drain_scale(preamp.input_fingers))
              + preamp.load_fingers * (cgg - cgd + cjd * drain_scale(preamp.load_fingers))
              + preamp.cross_fingers * (cgg + 3 * cgd + cjd * drain_scale(preamp.cross_fingers))
              + point["latch_f"] + target.wiring_f)
    current_noise = sid1 + load_total * point["load_sid"]
    with np.errstate(invalid="ignore", divide="ignore"):
        noise_v = np.where(conductance > 0, np.sqrt(current_noise / (2 * conductance * load_f)) / gain, np.inf)
    return {
        "gain": np.where(conductance > 0, gain, 0.0),
        "time_constant_s": np.where(conductance > 0, load_f / conductance, np.inf),
        "noise_lsb": noise_v / target.lsb_v,
        "load_f": load_f,
        "gm_input_s": gm1,
        "gamma_input": point["input_sid"] / (4 * BOLTZMANN * (point["temp"] + KELVIN) * point["input_gm"]),
        "input_share": sid1 / current_noise,
        "gm_over_id_input": point["input_gm"] / point["input_ids"],
        "gm_over_id_load": point["load_gm"] / point["load_ids"],
    }


def worst(values, highest=True):
    """The corner of the highest (or lowest) figure, and the figure."""
    if not values:
        raise SpecError("no corner to take the worst of")
    pick = max if highest else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


@dataclass(frozen=True)
class Sized:
    preamp: Preamp
    side_current_a: float
    input_density: float
    tail_density: float
    load_density: float
    cross_ratio: float
    corners: dict            # corner name -> (point, figures) at the chosen fingers
    searched: int
    feasible: int
    fastest_s: float         # least time constant at the target's corner among those meeting everything else


def _fingers(side_a, input_l, input_j, tail_l, tail_j, load_l, load_j, ratio, target, whole_load=True):
    finger = target.finger_um
    load_total = side_a / (load_j * finger)
    cross = ratio * load_total / (1 + ratio)
    if whole_load:
        # the cross ratio is only as fine as the load's fingers, so they are whole in the search already
        load_total = np.maximum(np.round(load_total), 2.0)
        cross = np.clip(np.round(load_total * ratio / (1 + ratio)), 1.0, load_total - 1)
    return Preamp(
        input_l_um=input_l, input_fingers=side_a / (input_j * finger),
        tail_l_um=tail_l, tail_fingers=2 * side_a / (tail_j * finger),
        bias_fingers=target.ibias_a / (tail_j * finger) + 0 * side_a,
        load_l_um=load_l, load_fingers=load_total - cross, cross_fingers=cross,
    )


def _rounded(preamp):
    def whole(value):
        return max(1, int(round(float(value))))
    return replace(preamp, input_fingers=whole(preamp.input_fingers), tail_fingers=whole(preamp.tail_fingers),
                   bias_fingers=whole(preamp.bias_fingers), load_fingers=whole(preamp.load_fingers),
                   cross_fingers=whole(preamp.cross_fingers))


def passes(corner_figures, corner_points, target, margin=0.0, time_constant=None):
    """Whether a preamplifier meets the target at every corner, with `margin` as a fraction of each figure.

    The time constant is held to `time_constant` (the target's by default) at the target's corner.
    """
    limit = target.time_constant_s if time_constant is None else time_constant
    ok = True
    for name, result in corner_figures.items():
        point = corner_points[name]
        if name == target.time_constant_corner:
            ok = ok & (result["time_constant_s"] * (1 + margin) <= limit)
        ok = (ok & (result["gain"] >= target.gain * (1 + margin))
              & (result["noise_lsb"] * (1 + margin) <= target.noise_lsb)
              & point["solved"] & (point["tail_margin_v"] >= target.tail_margin_v)
              & (point["pair_margin_v"] >= target.pair_margin_v))
    return ok


def size_preamp(tables, corners, target, progress=print):
    """The preamplifier of least current, then least gate area, that meets the target at every corner."""
    combos = list(product(target.input_lengths_um, target.input_densities, target.tail_lengths_um,
                          target.tail_densities, target.load_lengths_um, target.load_densities))
    columns = [np.array(values, dtype=float) for values in zip(*combos)]
    input_l, input_j, tail_l, tail_j, load_l, load_j = (column[:, None, None] for column in columns)
    ratios = np.array([ratio for ratio in target.cross_ratios if ratio <= target.cross_ratio_max])[None, :, None]
    currents = np.array(target.side_currents_a)[None, None, :]
    if ratios.size == 0:
        raise SpecError(f"comparator: no cross ratio at or under cross_ratio_max {target.cross_ratio_max}")

    # the operating point does not depend on the scale or the cross ratio, only on current densities
    reference = _fingers(1e-6, input_l, input_j, tail_l, tail_j, load_l, load_j, 0.0, target, whole_load=False)
    grid = _fingers(currents, input_l, input_j, tail_l, tail_j, load_l, load_j, ratios, target)
    points, results = {}, {}
    for corner in corners:
        point = operating_point(tables, corner, reference, target, strict=False)
        points[corner.name] = point
        results[corner.name] = figures(point, grid, target)
    shape = np.broadcast(input_l, ratios, currents).shape
    settled = np.broadcast_to(results[target.time_constant_corner]["time_constant_s"], shape)
    ok = passes(results, points, target, ROUNDING_MARGIN, np.inf) & np.ones(shape, dtype=bool)
    ok &= grid.cross_fingers <= target.cross_ratio_max * grid.load_fingers
    for fingers in (grid.input_fingers, grid.tail_fingers, grid.bias_fingers):
        ok &= np.round(fingers) <= target.fingers_max
    progress(f"size: comparator, {ok.size} preamplifiers over {len(corners)} corners, {int(ok.sum())} meet gain, "
             "noise and headroom")
    if not ok.any():
        raise SpecError("comparator: no preamplifier in the search meets gain, noise and headroom at every corner")

    # the time constant is met if it can be; else the search keeps to within TIME_SLACK of the least it found
    fastest = float(settled[ok].min())
    limit = max(target.time_constant_s, fastest * (1 + TIME_SLACK))
    ok &= settled * (1 + ROUNDING_MARGIN) <= limit
    if not ok.any():
        ok = np.broadcast_to(settled, shape) == fastest
    area = (grid.input_fingers * 2 * input_l + grid.tail_fingers * tail_l
            + 2 * (grid.load_fingers + grid.cross_fingers) * load_l) * target.finger_um
    order = np.lexsort((np.broadcast_to(area, shape)[ok], np.broadcast_to(currents, shape)[ok]))
    indices = np.argwhere(ok)[order]
    for combo, ratio_index, current_index in indices[:TRIALS]:
        side_a = float(currents.flat[current_index])
        ratio = float(ratios.flat[ratio_index])
        chosen = _rounded(_fingers(side_a, *combos[combo], ratio, target))
        exact = {}
        for corner in corners:
            point = operating_point(tables, corner, chosen, target)
            exact[corner.name] = (point, figures(point, chosen, target))
        exact_figures = {name: value[1] for name, value in exact.items()}
        exact_points = {name: value[0] for name, value in exact.items()}
        if passes(exact_figures, exact_points, target, time_constant=limit * (1 + ROUNDING_MARGIN)):
            _, input_j, _, tail_j, _, load_j = combos[combo]
            return Sized(chosen, side_a, input_j, tail_j, load_j, ratio, exact, int(ok.size), int(ok.sum()), fastest)
    raise SpecError("comparator: every preamplifier that meets the target misses it once its fingers are whole")


def devices(sized, target):
    """Every role of the comparator as w_um, l_um and fingers."""
    preamp, finger = sized.preamp, target.finger_um
    chosen = {
        "bias": Mos(preamp.bias_fingers * finger, preamp.tail_l_um, preamp.bias_fingers),
        "tail": Mos(preamp.tail_fingers * finger, preamp.tail_l_um, preamp.tail_fingers),
        "input": Mos(preamp.input_fingers * finger, preamp.input_l_um, preamp.input_fingers),
        "load": Mos(preamp.load_fingers * finger, preamp.load_l_um, preamp.load_fingers),
        "cross": Mos(preamp.cross_fingers * finger, preamp.load_l_um, preamp.cross_fingers),
    }
    chosen.update(target.latch)
    return {role: chosen[role] for role in ROLES}


def section(sized, target):
    """The [comparator] part of the design file."""
    noise = {name: float(result["noise_lsb"]) for name, (_, result) in sized.corners.items()}
    noise_corner, noise_lsb = worst(noise)
    gain_corner, gain = worst({name: float(result["gain"]) for name, (_, result) in sized.corners.items()},
                              highest=False)
    settled = float(sized.corners[target.time_constant_corner][1]["time_constant_s"])
    latch_budget = float(np.sqrt(target.total_noise_lsb ** 2 - noise_lsb ** 2))
    if settled <= target.time_constant_s:
        time_reason = (f"{settled * 1e9:.3f} ns at {target.time_constant_corner} meets "
                       f"{target.time_constant_s * 1e9:.2f} ns")
    else:
        time_reason = (f"{settled * 1e9:.3f} ns at {target.time_constant_corner} misses "
                       f"{target.time_constant_s * 1e9:.2f} ns; the least any searched preamplifier with the gain, "
                       f"noise and headroom reaches is {sized.fastest_s * 1e9:.3f} ns, and this one is the least "
                       f"current within {TIME_SLACK:.0%} of it")
    lines = ["", "[comparator]", f"ibias_ua = {target.ibias_a * 1e6:.1f}"]
    for role, mos in devices(sized, target).items():
        lines += ["", f"[comparator.devices.{role}]", f"w_um = {mos.w_um:.3f}", f"l_um = {mos.l_um:.3f}",
                  f"fingers = {mos.fingers}"]
    lines += [
        "",
        "[comparator.sizing]",
        f"side_current_ua = {sized.side_current_a * 1e6:.1f}",
        f"input_ua_per_um = {sized.input_density * 1e6:.2f}",
        f"tail_ua_per_um = {sized.tail_density * 1e6:.2f}",
        f"load_ua_per_um = {sized.load_density * 1e6:.2f}",
        f"cross_ratio = {sized.preamp.cross_fingers / sized.preamp.load_fingers:.3f}",
        f'noise_reason = "{noise_lsb:.3f} LSB at {noise_corner}, the worst corner, against {target.noise_lsb} LSB; '
        f'{latch_budget:.3f} LSB is left to the latch within {target.total_noise_lsb} LSB"',
        f'gain_reason = "{gain:.2f} at {gain_corner}, the lowest corner, against {target.gain:g}"',
        f'time_constant_reason = "{time_reason}"',
        f"latch_budget_lsb = {latch_budget:.3f}",
        f"searched = {sized.searched}",
        f"meeting = {sized.feasible}",
    ]
    for name, (point, result) in sized.corners.items():
        lines += [
            "",
            f"[comparator.sizing.{name}]",
            f"tail_ua = {float(point['tail_a']) * 1e6:.1f}",
            f"gain = {float(result['gain']):.2f}",
            f"time_constant_ns = {float(result['time_constant_s']) * 1e9:.3f}",
            f"noise_lsb = {float(result['noise_lsb']):.4f}",
            f"input_noise_share = {float(result['input_share']):.3f}",
            f"gm_over_id_input = {float(result['gm_over_id_input']):.1f}",
            f"gm_over_id_load = {float(result['gm_over_id_load']):.1f}",
            f"gamma_input = {float(result['gamma_input']):.2f}",
            f"load_ff = {float(result['load_f']) * 1e15:.1f}",
            f"output_v = {float(point['output_v']):.3f}",
            f"tail_margin_v = {float(point['tail_margin_v']):.3f}",
            f"pair_margin_v = {float(point['pair_margin_v']):.3f}",
        ]
    return "\n".join(lines) + "\n"
