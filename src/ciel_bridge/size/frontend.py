import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from .. import devices as mos_devices
from .. import kit, spice
from ..devices import Mos
from ..frontend import BITS, Bootstrap, Drivers, bootstrap_netlist, drivers_netlist
from ..netlist import cdac_netlist
from .comparator import _corner, _list, _positive
from .spec import SpecError

LENGTH_UM = 0.13
EDGE_S = 0.1e-9
SETTLED_S = 13e-9            # after a driver step, taken as its final value
# trials of bits 8 to 3, each earlier trial rejected at the same edge; a kept trial is the same step on the
# other side's drivers
DRIVER_STEPS = ((512, 256), (256, 128), (128, 64), (64, 32), (32, 16), (16, 8))
RESET_FINGERS_MAX = 64
PRE_FINGERS_MIN = 2          # the pre-inverters also drive the gate wiring of their driver
PROBES = 4                   # cases of largest pre-charge gap that steer the switch search
CB_START_UM = 10.0           # first Cb of a 6 um switch, scaled with the square root of the switch width
CB_START_SWITCH_UM = 6.0
NODE_A_LOAD_F = 4.5e-12      # node A of one side while the gate drive is fitted
RESULT = re.compile(r"^case\s+(.*)$", re.MULTILINE)

# FIXED SIZES (w_um, l_um, fingers)
# The charge, hold and discharge devices come from the stress bench: XB3 strong and XB1 weak, so that XB3
# holds the top plate at VDD while the bottom plate lets go; XB5 and XB8 lift Q at BOOST falling; XD1 wide
# beside a weak XD2, with XD3 holding P at VDD in the boosted phase, so that the gate follows P down.
LOGIC = {"logic_p": (1.0, 0.13, 1), "logic_n": (0.5, 0.13, 1), "tg_driver_p": (4.0, 0.13, 4),
         "tg_driver_n": (2.0, 0.13, 2), "charge": (4.0, 0.13, 4), "hold_q": (1.0, 0.13, 1),
         "q_guard": (4.0, 0.13, 4), "q_pull": (4.0, 0.13, 4), "q_release": (2.0, 0.13, 2),
         "bottom": (0.3, 0.5, 1), "gate_guard": (4.0, 0.13, 4), "gate_pull": (1.0, 0.13, 1),
         "gate_keeper": (1.0, 0.13, 1)}
SAMPLE_INVERTER = {"inverter_up": (2.0, 0.13, 2), "inverter_down": (1.0, 0.13, 1)}
# switch-side devices in fingers per switch finger, at least one finger each
SWITCH_SHARES = {"bottom_input": 0.5, "connect": 0.5}


@dataclass(frozen=True)
class Target:
    driver_corners: tuple
    driver_error_lsb: float
    driver_per_unit_um: tuple
    driver_up_ratio: float
    driver_gate_wiring_f: float
    pre_ratio: float
    reset_error_v: float
    reset_start_v: float
    reset_fingers_min: int
    track_corner: str
    precharge_s: float
    precharge_v: float
    tg_fingers: tuple
    final_inputs_v: tuple
    start_inputs_v: tuple
    boost_corner: str
    boost_ratio_max: float
    boost_ratio: float
    boost_input_v: float
    boost_wiring_f: float
    track_error_lsb: float
    switch_fingers: tuple
    ttrack_s: float
    tsettle_s: float


def _ascending(values, where):
    if list(values) != sorted(set(values)):
        raise SpecError(f"{where}: candidates must rise without repeats")
    return tuple(values)


def _whole_list(table, key, where):
    values = _list(table, key, where)
    if any(value != int(value) for value in values):
        raise SpecError(f"{where}.{key}: finger counts must be whole numbers")
    return _ascending([int(value) for value in values], f"{where}.{key}")


def read_target(spec, data, limits):
    where = "frontend"
    table = data.get("frontend")
    if not isinstance(table, dict):
        raise SpecError(f"{spec.path}: missing table [frontend]")
    corners = table.get("driver_corners")
    if not isinstance(corners, list) or not corners:
        raise SpecError(f"{where}.driver_corners: not a list of corner names")
    for name in corners:
        _corner({"corner": name}, "corner", f"{where}.driver_corners", spec)
    params = {}
    for corner in limits.get("corner", []):
        if corner.get("name") == spec.sizing_corner:
            params = corner.get("params", {})
    for key in ("ttrack", "tsettle"):
        if not isinstance(params.get(key), (int, float)):
            raise SpecError(f"{spec.limits_path}: corner {spec.sizing_corner} has no parameter {key}")
    ratio = _positive(table, "boost_ratio_max", where)
    if ratio >= 1:
        raise SpecError(f"{where}.boost_ratio_max: {ratio} of VDD is no limit")
    design_ratio = _positive(table, "boost_ratio", where)
    if design_ratio > ratio:
        raise SpecError(f"{where}.boost_ratio: {design_ratio} is above boost_ratio_max {ratio}")
    return Target(
        driver_corners=tuple(corners),
        driver_error_lsb=_positive(table, "driver_error_lsb", where),
        driver_per_unit_um=_ascending(_list(table, "driver_down_um_per_unit", where), f"{where}.driver_down_um_per_unit"),
        driver_up_ratio=_positive(table, "driver_up_ratio", where),
        driver_gate_wiring_f=_positive(table, "driver_gate_wiring_ff", where) * 1e-15,
        pre_ratio=_positive(table, "pre_ratio", where),
        reset_error_v=_positive(table, "reset_error_mv", where) * 1e-3,
        reset_start_v=_positive(table, "reset_start_mv", where) * 1e-3,
        reset_fingers_min=int(_positive(table, "reset_fingers_min", where)),
        track_corner=_corner(table, "track_corner", where, spec),
        precharge_s=_positive(table, "precharge_ns", where) * 1e-9,
        precharge_v=_positive(table, "precharge_v", where),
        tg_fingers=_whole_list(table, "tg_fingers", where),
        final_inputs_v=_ascending(_list(table, "final_inputs_v", where), f"{where}.final_inputs_v"),
        start_inputs_v=_ascending(_list(table, "start_inputs_v", where), f"{where}.start_inputs_v"),
        boost_corner=_corner(table, "boost_corner", where, spec),
        boost_ratio_max=ratio,
        boost_ratio=design_ratio,
        boost_input_v=_positive(table, "boost_input_v", where),
        boost_wiring_f=_positive(table, "boost_wiring_ff", where) * 1e-15,
        track_error_lsb=_positive(table, "track_error_lsb", where),
        switch_fingers=_whole_list(table, "switch_fingers", where),
        ttrack_s=float(params["ttrack"]),
        tsettle_s=float(params["tsettle"]),
    )


def _mos(fingers, l_um=LENGTH_UM):
    fingers = max(1, int(fingers))
    return Mos(float(fingers), l_um, fingers)


def header(corner, spec, title):
    return [
        f"* {title} at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vrefp={spec.vrefp:g} vrefn={spec.vrefn:g} vcm={spec.vcm:g}",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VRP VREFP 0 {vrefp}", "VRN VREFN 0 {vrefn}", "VCM VCM 0 {vcm}",
    ]


def _cases(output, fields):
    """The `case` lines of a run as dicts; a run that printed none, or a garbled one, is an error."""
    cases = []
    for line in RESULT.findall(output):
        values = line.split()
        if len(values) != len(fields):
            raise spice.SpiceError(f"garbled case line: {line}")
        try:
            cases.append(dict(zip(fields, (float(value) for value in values))))
        except ValueError:
            raise spice.SpiceError(f"garbled case line: {line}") from None
    if not cases:
        raise spice.SpiceError("the run printed no case")
    return cases


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.4g} {value}" for time, value in points) + ")"


def _code_level(code, bit, high="{vdd}"):
    return high if code >> bit & 1 else "0"


def least(candidates, evaluate):
    """The first candidate that passes, by bisection over a list in which passing never stops once it starts.

    evaluate(candidate) returns (passes, result); every result found is returned by candidate. The last
    candidate is run only when the search ends there.
    """
    results = {}
    verdicts = {}
    low, high = 0, len(candidates) - 1
    while low < high:
        middle = (low + high) // 2
        verdicts[middle], results[candidates[middle]] = evaluate(candidates[middle])
        if verdicts[middle]:
            high = middle
        else:
            low = middle + 1
    if high not in verdicts:
        verdicts[high], results[candidates[high]] = evaluate(candidates[high])
    return (candidates[high] if verdicts[high] else None), results


# DRIVERS

def driver_set(per_unit_um, target, reset_fingers=(2, 2)):
    devices = {role: Mos(*size) for role, size in SAMPLE_INVERTER.items()}
    devices["reset_p"] = _mos(reset_fingers[0])
    devices["reset_n"] = _mos(reset_fingers[1])
    for bit in BITS:
        units = 2 ** (bit % 5)
        down = max(1, round(units * per_unit_um))
        up = max(1, round(down * target.driver_up_ratio))
        devices.update({f"down{bit}": _mos(down), f"up{bit}": _mos(up),
                        f"pre_down{bit}": _mos(max(PRE_FINGERS_MIN, math.ceil(down * target.pre_ratio))),
                        f"pre_up{bit}": _mos(max(PRE_FINGERS_MIN, math.ceil(up * target.pre_ratio)))})
    return Drivers(devices)


def driver_deck(drivers, cdac_text, corner, spec, target):
    """The trial steps of the drivers on the schematic array, top plates floating from VCM."""
    period = 14e-9
    chained = all(before == DRIVER_STEPS[index - 1][1] for index, (before, _) in enumerate(DRIVER_STEPS) if index)
    if not chained:
        raise SpecError("driver steps must follow on from each other")
    lines = header(corner, spec, "bit-driver sizing") + ["VS SAMPLE 0 0"]
    for bit in BITS:
        points = [(0, _code_level(DRIVER_STEPS[0][0], bit))]
        for index, (before, after) in enumerate(DRIVER_STEPS):
            start = 1e-9 + index * period
            points += [(start, _code_level(before, bit)), (start + EDGE_S, _code_level(after, bit))]
        lines.append(f"VD{bit} D{bit} 0 {_pwl(points)}")
    d_ports = " ".join(f"D{bit}" for bit in BITS)
    dp = " ".join(f"DP{bit}" for bit in BITS)
    dn = " ".join(f"DN{bit}" for bit in BITS)
    lines += [
        with_wiring(drivers_netlist(drivers), "drivers",
                    [(f"DB{bit}", target.driver_gate_wiring_f) for bit in BITS]
                    + [(f"DD{bit}", target.driver_gate_wiring_f) for bit in BITS]),
        cdac_text,
        f"XDRV VDD VSS VREFP VREFN SAMPLE {d_ports} {dp} {dn} BRP BRN drivers",
        f"XDAC TOPP TOPN BRP BRN {dp} {dn} VCM VCM VSS cdac",
        f".ic v(TOPP)={spec.vcm:g} v(TOPN)={spec.vcm:g} v(BRP)={spec.vrefn:g} v(BRN)={spec.vrefp:g}",
        ".control",
        f"tran 10p {1e-9 + len(DRIVER_STEPS) * period:.4g}",
        "let vd = v(TOPP) - v(TOPN)",
    ]
    for index in range(len(DRIVER_STEPS)):
        start = 1e-9 + index * period
        lines += [f"meas tran early find vd at={start + target.tsettle_s:.4g}",
                  f"meas tran late find vd at={start + SETTLED_S:.4g}",
                  f'echo "case {index} $&early $&late"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def with_wiring(netlist, cell, nets):
    """A cell's netlist with a wiring estimate from each of `nets` to VSS, for the sizing runs only."""
    end = f".ends {cell}"
    if netlist.count(end) != 1:
        raise SpecError(f"the {cell} netlist has no single {end}")
    lines = [f"CW{net} {net} VSS {farads:.4g}" for net, farads in nets]
    return netlist.replace(end, "\n".join(lines) + "\n" + end)


def driver_error(output, spec):
    """Worst differential top-plate error at tsettle of a driver run (LSB)."""
    cases = _cases(output, ("step", "early", "late"))
    if len(cases) != len(DRIVER_STEPS):
        raise spice.SpiceError(f"{len(cases)} of {len(DRIVER_STEPS)} driver steps ran")
    return max(abs(case["early"] - case["late"]) for case in cases) / spec.lsb_v


def driver_error_lsb(drivers, cdac_text, corner, spec, target, folder):
    return driver_error(spice.run(driver_deck(drivers, cdac_text, corner, spec, target), folder), spec)


def size_drivers(spec, target, cdac_text, folder, progress=print):
    corners = [corner for corner in spec.corners if corner.name in target.driver_corners]

    def evaluate(per_unit):
        drivers = driver_set(per_unit, target)
        jobs = [(driver_deck(drivers, cdac_text, corner, spec, target), Path(folder) / f"drivers_{per_unit:g}_{corner.name}")
                for corner in corners]
        errors = {corner.name: driver_error(output, spec) for corner, output in zip(corners, spice.run_all(jobs))}
        worst = max(errors, key=errors.get)
        progress(f"size: drivers at {per_unit:g} um a unit, worst trial step leaves {errors[worst]:.3f} LSB at {worst}")
        return errors[worst] <= target.driver_error_lsb, errors

    chosen, tried = least(target.driver_per_unit_um, evaluate)
    if chosen is None:
        raise SpecError(f"frontend: no driver of up to {target.driver_per_unit_um[-1]:g} um a unit settles the "
                        f"trial steps to {target.driver_error_lsb} LSB")
    return chosen, tried


# NODE-B RESETS

def node_b_farads(design, mim):
    """Node B of one side: the LSB array, the termination, Ca and CPB, at a corner's MIM fit."""
    unit = mim.capacitance_ff(design.unit.w_um, design.unit.l_um)
    ca = mim.capacitance_ff(design.ca["p"].w_um, design.ca["p"].l_um)
    return (2 ** design.lsb_bits * unit + ca + max(design.cpb_ff.values())) * 1e-15


def size_resets(tables, spec, target, design):
    """Fewest fingers of each reset that take node B from reset_start to reset_error within the boosted phase."""
    corner = next(corner for corner in spec.corners if corner.name == target.track_corner)
    capacitance = node_b_farads(design, tables.mim(corner.name))
    window = target.ttrack_s - target.precharge_s
    time_constant = window / math.log(target.reset_start_v / target.reset_error_v)
    found = {}
    for role, device, vgs, vsb in (("reset_p", "nmos", corner.vdd - spec.vrefn, spec.vrefn),
                                   ("reset_n", "pmos", spec.vrefp, corner.vdd - spec.vrefp)):
        table = tables.mos(device, corner.name)
        fingers = target.reset_fingers_min
        while table.on_resistance_ohm(vgs, vsb, LENGTH_UM, fingers) * capacitance > time_constant:
            fingers += 1
            if fingers > RESET_FINGERS_MAX:
                raise SpecError(f"frontend: no {device} reset of up to {RESET_FINGERS_MAX} fingers takes node B "
                                f"to {target.reset_error_v * 1e3:g} mV in {window * 1e9:g} ns")
        resistance = float(table.on_resistance_ohm(vgs, vsb, LENGTH_UM, fingers))
        found[role] = (fingers, resistance)
    return found, capacitance, time_constant


# SAMPLER

def bootstrap_set(tg_fingers, switch_fingers, cb_side_um):
    devices = {role: Mos(*size) for role, size in LOGIC.items()}
    devices["tg_n"] = _mos(tg_fingers)
    devices["tg_p"] = _mos(tg_fingers)
    devices["switch"] = _mos(switch_fingers)
    for role, share in SWITCH_SHARES.items():
        devices[role] = _mos(math.ceil(switch_fingers * share))
    return Bootstrap(cb_side_um, cb_side_um, devices)


def gate_deck(bootstrap, corner, spec, target, vin):
    """One sampler boosted at a DC input: Vgs of the switch at the end of the track phase and its peak."""
    start = 1e-9
    boost_at = start + target.precharge_s
    end = start + target.ttrack_s
    lines = header(corner, spec, f"gate drive at {vin:g} V")
    lines += [
        f"VIN VIN 0 {vin:g}",
        f"VS SAMPLE 0 {_pwl([(0, 0), (start, 0), (start + EDGE_S, '{vdd}')])}",
        f"VB BOOST 0 {_pwl([(0, 0), (boost_at, 0), (boost_at + EDGE_S, '{vdd}')])}",
        bootstrap_netlist(bootstrap),
        f"CA VA 0 {NODE_A_LOAD_F:g}",
        "XS VDD VSS VIN VA SAMPLE BOOST bootstrap",
        f".ic v(VA)={vin:g}",
        ".control",
        f"tran 10p {end:.4g}",
        "let vgs = v(XS.G) - v(VIN)",
        f"meas tran settled find vgs at={end:.4g}",
        f"meas tran peak max vgs from={boost_at:.4g} to={end:.4g}",
        f'echo "case {vin:g} $&settled $&peak"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_gate_node(bootstrap, corner, spec, target, cb_f, folder):
    """Grounded and whole capacitance of the boosted node, fitted to Vgs = (Cb VDD - Cgnd VIN)/(Cb + Cg).

    Two transients of the sampler at the lowest input and at the highest final input give the two unknowns.
    Returns (Cgnd, Cg, peak Vgs at the lowest input) in F and V.
    """
    inputs = (target.boost_input_v, target.final_inputs_v[-1])
    jobs = [(gate_deck(bootstrap, corner, spec, target, vin), Path(folder) / f"gate_{vin:g}") for vin in inputs]
    runs = [_cases(output, ("vin", "settled", "peak"))[0] for output in spice.run_all(jobs)]
    (low, vgs_low), (high, vgs_high) = ((run["vin"], run["settled"]) for run in runs)
    vdd = corner.vdd
    to_ground = (vgs_low - vgs_high) * cb_f * vdd / (vgs_low * (high - low) + (vgs_low - vgs_high) * low)
    whole = (cb_f * vdd - to_ground * low) / vgs_low - cb_f
    if to_ground <= 0 or whole <= to_ground:
        raise spice.SpiceError(f"{folder}: the gate drive does not fall with the input ({vgs_low:.4f} V at {low:g} V, "
                               f"{vgs_high:.4f} V at {high:g} V)")
    return to_ground, whole, runs[0]["peak"]


def boost_ratio(cb_f, to_ground_f, to_input_f, vdd, vin):
    """Vgs/VDD of the switch: (Cb VDD - Cgnd VIN)/(Cb + Cg), Cg the whole boosted node."""
    return (cb_f * vdd - to_ground_f * vin) / (cb_f + to_ground_f + to_input_f) / vdd


def largest_cb(mim, to_ground, to_input, vdd, vin, ratio):
    """The largest square Cb on the grid that meets the ratio; returns its side (um) and capacitance (F)."""
    limit_f = (ratio * vdd * (to_ground + to_input) + to_ground * vin) / ((1 - ratio) * vdd)
    side = kit.snap(math.sqrt(limit_f * 1e15 / mim.area_ff_per_um2))
    while mim.capacitance_ff(side, side) * 1e-15 > limit_f:
        side = round(side - kit.GRID_UM, 6)
    return side, mim.capacitance_ff(side, side) * 1e-15


def size_cb(tables, spec, target, bootstrap, folder):
    """Cb from the charge balance at the boost corner's lowest input, with the estimated wiring added.

    The boosted node is fitted once with a first Cb and once more with the Cb that fit gives.
    Returns the side, the ratio, Cgnd, Cg - Cgnd (both with the wiring) and the simulated peak without wiring.
    """
    corner = next(corner for corner in spec.corners if corner.name == target.boost_corner)
    mim = tables.mim(corner.name)
    side = kit.snap(CB_START_UM * math.sqrt(bootstrap.devices["switch"].w_um / CB_START_SWITCH_UM))
    for attempt in range(2):
        trial = replace(bootstrap, cb_w_um=side, cb_l_um=side)
        cb = mim.capacitance_ff(side, side) * 1e-15
        to_ground, whole, peak = fit_gate_node(trial, corner, spec, target, cb, Path(folder) / f"cb{attempt}")
        to_ground += target.boost_wiring_f
        whole += target.boost_wiring_f
        side, cb = largest_cb(mim, to_ground, whole - to_ground, corner.vdd, target.boost_input_v,
                              target.boost_ratio)
    ratio = boost_ratio(cb, to_ground, whole - to_ground, corner.vdd, target.boost_input_v)
    return side, ratio, to_ground, whole - to_ground, peak


def sampler_deck(bootstrap, cdac_text, corner, spec, target, boosted, cases):
    """Both samplers on the schematic array at midscale; the cases run from a .control loop.

    Node A starts at the old input, as after a sample at midscale. Without the boost only the transmission gate
    closes, and the pre-charge error is read at the end of its phase; with it the sample is read at BOOST falling.
    """
    start = 1e-9
    boost_at = start + target.precharge_s
    end = start + target.ttrack_s
    lines = header(corner, spec, "sampler sizing")
    lines += [
        ".param vold=0.18 vnew=0.3",
        "VINP VINP 0 PWL(0 {vold} 0.5n {vold} 0.6n {vnew})",
        "VINN VINN 0 PWL(0 {1.2-vold} 0.5n {1.2-vold} 0.6n {1.2-vnew})",
        f"VS SAMPLE 0 {_pwl([(0, 0), (start, 0), (start + EDGE_S, '{vdd}'), (end, '{vdd}'), (end + EDGE_S, 0)])}",
    ]
    if boosted:
        lines.append(f"VB BOOST 0 {_pwl([(0, 0), (boost_at, 0), (boost_at + EDGE_S, '{vdd}'), (end, '{vdd}'), (end + EDGE_S, 0)])}")
    else:
        lines.append("VB BOOST 0 0")
    for side, top in (("P", "VREFP"), ("N", "VREFN")):
        other = "VREFN" if top == "VREFP" else "VREFP"
        for bit in BITS:
            lines.append(f"V{side}{bit} D{side}{bit} 0 {{{top.lower() if bit == 9 else other.lower()}}}")
    dp = " ".join(f"DP{bit}" for bit in BITS)
    dn = " ".join(f"DN{bit}" for bit in BITS)
    lines += [
        with_wiring(bootstrap_netlist(bootstrap), "bootstrap", [("G", target.boost_wiring_f)]), cdac_text,
        "XSP VDD VSS VINP TOPP SAMPLE BOOST bootstrap",
        "XSN VDD VSS VINN TOPN SAMPLE BOOST bootstrap",
        f"XDAC TOPP TOPN BRP BRN {dp} {dn} VCM VCM VSS cdac",
        ".ic v(TOPP)={vold} v(TOPN)={1.2-vold} v(BRP)={vrefn} v(BRN)={vrefp}",
        ".control",
    ]
    read_at = f"{boost_at:.4g}" if not boosted else None
    for old, new in cases:
        lines += [f"alterparam vold={old:g}", f"alterparam vnew={new:g}", "reset",
                  f"tran 20p {(end + 1e-9) if boosted else (boost_at + 0.1e-9):.4g}"]
        if boosted:
            lines += [f"meas tran at when v(BOOST)={corner.vdd / 2:g} fall=1",
                      "meas tran ap find v(TOPP) at=at", "meas tran an find v(TOPN) at=at",
                      "meas tran gp max v(XSP.G)", "meas tran ip find v(VINP) at=at"]
        else:
            lines += [f"meas tran ap find v(TOPP) at={read_at}", f"meas tran an find v(TOPN) at={read_at}",
                      "meas tran gp find v(VINP) at=1n"]
        lines.append(f'echo "case {old:g} {new:g} $&ap $&an $&gp"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sampler_cases(bootstrap, cdac_text, corner, spec, target, boosted, folder, cases=None):
    """The sampler runs of the given (old, new) inputs, every pair of the target by default, in two decks at once."""
    if cases is None:
        cases = [(old, new) for old in target.start_inputs_v for new in target.final_inputs_v]
    halves = [cases[0::2], cases[1::2]]
    jobs = [(sampler_deck(bootstrap, cdac_text, corner, spec, target, boosted, half), Path(folder) / f"part{index}")
            for index, half in enumerate(halves) if half]
    found = []
    for output in spice.run_all(jobs):
        found += _cases(output, ("old", "new", "top_p", "top_n", "extra"))
    if len(found) != len(cases):
        raise spice.SpiceError(f"{folder}: {len(found)} of {len(cases)} sampler cases ran")
    return found


def precharge_gap(case):
    """Worse side's distance from its input at the end of the pre-charge (V)."""
    return max(abs(case["top_p"] - case["new"]), abs(case["top_n"] - (1.2 - case["new"])))


def track_error_lsb(case, lsb_v):
    """Differential error at the sampling instant (LSB)."""
    return abs((case["top_p"] - case["top_n"]) - (2 * case["new"] - 1.2)) / lsb_v


def size_tg(spec, target, cdac_text, folder, progress=print):
    """Fewest transmission-gate fingers that pre-charge node A; also the cases ordered by the gap they leave."""
    corner = next(corner for corner in spec.corners if corner.name == target.track_corner)

    def evaluate(fingers):
        bootstrap = bootstrap_set(fingers, target.switch_fingers[0], 8.0)
        cases = sampler_cases(bootstrap, cdac_text, corner, spec, target, False, Path(folder) / f"tg_{fingers}")
        worst = max(cases, key=precharge_gap)
        progress(f"size: transmission gate of {fingers} fingers leaves {precharge_gap(worst):.3f} V at "
                 f"{worst['new']:g} V from {worst['old']:g} V")
        return precharge_gap(worst) <= target.precharge_v, cases

    chosen, tried = least(target.tg_fingers, evaluate)
    if chosen is None:
        raise SpecError(f"frontend: no transmission gate of up to {target.tg_fingers[-1]} fingers pre-charges node A "
                        f"to {target.precharge_v} V in {target.precharge_s * 1e9:g} ns")
    return chosen, sorted(tried[chosen], key=precharge_gap, reverse=True)


def size_switch(tables, spec, target, cdac_text, tg_fingers, probes, folder, progress=print):
    """Fewest switch fingers, each with its largest Cb, that track to the target at the track corner.

    The search runs the given probe cases; the chosen switch is then run on every case and moved up the list
    until every case meets the target.
    """
    corner = next(corner for corner in spec.corners if corner.name == target.track_corner)
    samplers = {}

    # Cb is fitted once for each switch, because the chosen one is run again on every case
    def sampler(fingers):
        if fingers not in samplers:
            trial = bootstrap_set(tg_fingers, fingers, 8.0)
            side, ratio, to_ground, to_input, peak = size_cb(tables, spec, target, trial,
                                                             Path(folder) / f"cb_{fingers}")
            samplers[fingers] = replace(trial, cb_w_um=side, cb_l_um=side), ratio, to_ground, to_input, peak
        return samplers[fingers]

    def evaluate(fingers, cases=probes, label="probe"):
        bootstrap, ratio, to_ground, to_input, peak = sampler(fingers)
        found = sampler_cases(bootstrap, cdac_text, corner, spec, target, True,
                              Path(folder) / f"switch_{fingers}_{label}", cases)
        worst = max(found, key=lambda case: track_error_lsb(case, spec.lsb_v))
        error = track_error_lsb(worst, spec.lsb_v)
        progress(f"size: switch of {fingers} fingers with Cb {bootstrap.cb_w_um:.3f} um square (ratio {ratio:.3f} "
                 f"at {target.boost_corner}) leaves {error:.3f} LSB at {worst['new']:g} V from {worst['old']:g} V "
                 f"({len(found)} cases)")
        return error <= target.track_error_lsb, (bootstrap, ratio, to_ground, to_input, peak, worst, error)

    chosen, _ = least(target.switch_fingers, evaluate)
    while chosen is not None:
        passes, result = evaluate(chosen, cases=None, label="all")
        if passes:
            return chosen, result
        later = [fingers for fingers in target.switch_fingers if fingers > chosen]
        chosen = later[0] if later else None
    raise SpecError(f"frontend: no switch of up to {target.switch_fingers[-1]} fingers tracks to "
                    f"{target.track_error_lsb} LSB at {target.track_corner}")


def size_frontend(tables, spec, target, design, folder, progress=print):
    """Bootstrap and drivers of the design, with the figures behind each value."""
    cdac_text = cdac_netlist(design)
    resets, node_b_f, reset_tau_s = size_resets(tables, spec, target, design)
    per_unit, driver_errors = size_drivers(spec, target, cdac_text, folder, progress)
    drivers = driver_set(per_unit, target, (resets["reset_p"][0], resets["reset_n"][0]))

    tg_fingers, by_gap = size_tg(spec, target, cdac_text, folder, progress)
    probes = [(case["old"], case["new"]) for case in by_gap[:PROBES]]
    highest = (target.start_inputs_v[0], target.final_inputs_v[-1])
    if highest not in probes:
        probes.append(highest)
    switch_fingers, (bootstrap, ratio, to_ground, to_input, peak, worst, error) = size_switch(
        tables, spec, target, cdac_text, tg_fingers, probes, folder, progress)
    gap = by_gap[0]
    boost_vdd = next(corner.vdd for corner in spec.corners if corner.name == target.boost_corner)

    chosen_errors = driver_errors[per_unit]
    driver_corner = max(chosen_errors, key=chosen_errors.get)
    reasons = {
        "drivers": {
            "down_um_per_unit": per_unit,
            **{f"error_lsb_{name}": round(lsb, 4) for name, lsb in chosen_errors.items()},
            "driver_reason": (f"{chosen_errors[driver_corner]:.3f} LSB at tsettle after the worst trial step of "
                              f"bits 8 to 3 at {driver_corner} against {target.driver_error_lsb} LSB, on the "
                              f"schematic array with {target.driver_gate_wiring_f * 1e15:g} fF on each driver's gate"),
            "tried": "; ".join(f"{value:g} um: " + ", ".join(f"{name} {lsb:.3f} LSB" for name, lsb in errors.items())
                               for value, errors in sorted(driver_errors.items())),
            "reset_reason": (f"node B of {node_b_f * 1e12:.3f} pF at {target.track_corner} within "
                             f"{target.reset_error_v * 1e3:g} mV of {target.reset_start_v * 1e3:g} mV in the "
                             f"{(target.ttrack_s - target.precharge_s) * 1e9:g} ns of boost needs a time constant "
                             f"of {reset_tau_s * 1e9:.2f} ns; P side {resets['reset_p'][1]:.0f} ohm, N side "
                             f"{resets['reset_n'][1]:.0f} ohm from the tables"),
        },
        "bootstrap": {
            "tg_reason": (f"{precharge_gap(gap):.3f} V left at {gap['new']:g} V from {gap['old']:g} V after "
                          f"{target.precharge_s * 1e9:g} ns at {target.track_corner}, against {target.precharge_v} V"),
            "cb_reason": (f"(Cb VDD - Cgnd VIN)/(Cb + Cg) = {ratio:.3f} VDD at {target.boost_corner} with "
                          f"{target.boost_input_v} V in, the design's {target.boost_ratio} under the limit of "
                          f"{target.boost_ratio_max}; Cgnd {to_ground * 1e15:.2f} fF "
                          f"and Cg {(to_ground + to_input) * 1e15:.2f} fF fitted to two transients of the sampler "
                          f"and {target.boost_wiring_f * 1e15:g} fF of wiring added to both; the transient's peak "
                          f"without wiring is {peak / boost_vdd:.3f} VDD"),
            "switch_reason": (f"{error:.3f} LSB at {worst['new']:g} V from {worst['old']:g} V at the sampling instant "
                              f"at {target.track_corner}, against {target.track_error_lsb} LSB, from a transient of "
                              f"both samplers on the schematic array"),
            "boost_ratio": round(ratio, 4),
            "boost_ratio_max": target.boost_ratio_max,
            "boost_vdd": boost_vdd,
            "boost_input_v": target.boost_input_v,
            "cb_density_scale": round(tables.mim(target.boost_corner).area_ff_per_um2 / kit.MIM_AREA_FF_PER_UM2, 5),
            "gate_ground_ff": round(to_ground * 1e15, 3),
            "gate_input_ff": round(to_input * 1e15, 3),
        },
    }
    return bootstrap, drivers, reasons


# DESIGN FILE

def section(bootstrap, drivers, reasons=None):
    """The [bootstrap] and [drivers] parts of the design file."""
    lines = ["", "[bootstrap.cb]", f"w_um = {bootstrap.cb_w_um:.3f}", f"l_um = {bootstrap.cb_l_um:.3f}"]
    lines += mos_devices.section("bootstrap.devices", bootstrap.devices)
    lines += mos_devices.section("drivers.devices", drivers.devices)
    for part, table in (reasons or {}).items():
        lines += ["", f"[{part}.sizing]"] + [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                                              for key, value in table.items()]
    return "\n".join(lines) + "\n"
