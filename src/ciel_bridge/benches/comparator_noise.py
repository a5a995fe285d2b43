import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

from .. import spice
from ..design import load as load_design

ROOT = Path(__file__).resolve().parents[3]
DESIGN = ROOT / "design" / "sar10.toml"
BOLTZMANN = 1.380649e-23
CELL = "comparator"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CODES = 1024

# TESTBENCH
LOAD_F = 10e-15              # SAR logic on COMPP and COMPN
# The bias line's own capacitance. Without it the transition search at ff_cold stopped on a time step too
# small at IBIAS, because the ideal bias source leaves that node to the diode alone.
BIAS_LINE_F = 1e-12
FREQUENCIES = "dec 50 1k 100g"
PERIOD = 7.5e-9
RISE = 0.5e-9                # first CLKC edge; cycle 0 is a warm-up
EDGE = 20e-12
HIGH = 3.0e-9
DEADLINE = 2.0e-9
READ = 7.25e-9               # last print point of the cycle, the SR latch holding the decision
PRINT_STEP = 0.25e-9
# Trapezoidal steps ring in the capacitor that carries a noise charge, and at 0.1 ns steps that doubled
# the latch share at ff_hot. Gear's method damps the ringing.
METHOD = "gear"

# TIME STEP
MAX_STEP = 50e-12            # 0.1 ns let ngspice stall (time step too small) in a noisy regeneration at ff_hot
OUTER_STEP = 500e-12
# ngspice takes one maximum step per run, and a breakpoint cuts the following step tenfold, so dense
# breakpoints would cost more points than they save. Inside the paced intervals the step is held under
# MAX_STEP by the truncation error of dummy capacitors that carry a sine burst in three phases on a large
# offset, which keeps the error nearly even over the cycle, so that few steps are rejected. A long step
# can jump over the start of a burst, so each burst starts on a breakpoint, and PACE_SETTLE ahead of its
# interval, because the steps just after a breakpoint are not yet held. Every run checks the steps it took.
PACE_PERIOD = 200e-12        # steps of about 35 to 48 ps at the default reltol and trtol
PACE_OFFSET = 10.0
PACE_PHASES = 3
PACE_RAMP = 50e-12
PACE_SETTLE = 200e-12
PACE_PROBE = "v(pace0)"
STEP_GRACE = 0.1e-12         # a step that ends on an interval's first edge lies outside it

# NOISE SOURCES
LATCH_STEP = 10e-12
CHARGE_SCALE = 1e-15         # F, so the charge waveform is charge/CHARGE_SCALE volts

# TRANSITION SEARCH (LSB)
SEARCH_SPAN = 0.5            # every corner's transition on the drawn cell lies within 0.06 LSB of zero
SEARCH_POINTS = 16
SEARCH_PASSES = 2
# Near the transition the third decision of the drawn cell turns with the time steps of the run, and at
# ff_hot the turn left the bracket of the pass before. Each bracket is widened by one grid step on either
# side before the next pass.
SEARCH_MARGIN = 1
# The drawn cell's threshold moves by more than 0.1 LSB after the first decision from the operating point,
# so the search reads the last of three cycles, as the counted cycles follow a warm-up.
SEARCH_CYCLES = 3
WINDOW_OFFSET = 0.1

# DECISIONS
GRID = (0.01, 0.025, 0.05, 0.1)   # LSB either side of the noiseless transition
COPIES = 8                        # 1024 decisions for the whole comparator
LATCH_COPIES = 2                  # 256 decisions for the latch share
COUNTED_CYCLES = 16
MIN_DECISIONS = 1000
MIN_LATCH_DECISIONS = 256
MIN_MIXED_OFFSETS = 2
MAX_SIGMA_ERROR = 0.2             # standard error of the fitted sigma, relative

FATAL = re.compile(r"Timestep too small|simulation\(s\) aborted|not available or has zero length|"
                   r"no such vector|can't find|unknown subckt|Unknown model", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(RuntimeError):
    """A noise run that could not give its figure."""


class FitError(BenchError):
    """Decisions that don't pin down a transition."""


# CORNER

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    lsb_v: float
    seed: int
    folder: Path
    header: Path
    netlist: Path

    @property
    def kelvin(self):
        return self.temp + 273.15


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment

    def get(name):
        value = environment.get(name)
        if value is None or value == "":
            raise BenchError(f"{name} is not set; run the bench through signoff")
        return value

    def number(name):
        try:
            return float(get(name))
        except ValueError:
            raise BenchError(f"{name}={environment[name]!r} is not a number") from None

    header, netlist = Path(get("SIGNOFF_HEADER")).resolve(), Path(get("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    seed = environment.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED={seed!r} is not a whole number")
    return Corner(get("SIGNOFF_CORNER"), number("SIGNOFF_VDD"), number("SIGNOFF_TEMP"),
                  2 * (number("SIGNOFF_VREFP") - number("SIGNOFF_VREFN")) / CODES, int(seed),
                  Path(get("SIGNOFF_DIR")), header, netlist)


COMMON_MODE_GATES = ("IBIAS",)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def merge_fingers(text, gates=COMMON_MODE_GATES, cell=CELL):
    """The netlist with the parallel fingers of each MOS device on one of `gates` (every one for None) joined.

    An extraction lists every finger as a device of its own. Fingers on the same gate, bulk, length and
    pair of drain and source nets are joined: w, ad, as, pd and ps add up (drain and source terms swapped
    for a finger listed the other way round) and ng counts them. The bias diode and the tail carry the
    common mode alone, so joining them leaves the preamplifier as it was. PSP does not model a device of
    many fingers exactly as the same fingers apart: joining the signal devices too leaves the gain but
    moved the preamplifier's bandwidth by 17% on an extraction of the comparator.
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    groups, out, inside = {}, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if (inside and head.startswith("x") and any(word.lower() in (NMOS, PMOS) for word in words)
                and len(nodes) > 1 and (gates is None or nodes[1].lower() in {gate.lower() for gate in gates})):
            if len(nodes) != 5:
                raise BenchError(f"can't read the device line {line[:80]!r}")
            drain, gate, source, bulk, model = nodes
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            if "w" not in parameters or "l" not in parameters:
                raise BenchError(f"{words[0]} has no w or l: {line[:80]!r}")
            key = (model.lower(), gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())),
                   spice_number(parameters["l"]))
            if key not in groups:
                groups[key] = {"name": words[0], "nodes": (drain, gate, source, bulk, model), "sums": dict.fromkeys(
                    SUMMED, 0.0), "fingers": 0, "given": set(), "other": {k: v for k, v in parameters.items()
                                                                          if k not in SUMMED + ("ng", "m")}}
                out.append(key)
            group = groups[key]
            if parameters.get("m", "1") not in ("1", "1.0"):
                raise BenchError(f"{words[0]} has m={parameters['m']}, which the join does not handle")
            flipped = drain.lower() != group["nodes"][0].lower() and drain != source
            for name in SUMMED:
                if name in parameters:
                    target = SWAPPED.get(name, name) if flipped else name
                    group["sums"][target] += spice_number(parameters[name])
                    group["given"].add(target)
            group["fingers"] += int(spice_number(parameters.get("ng", "1")))
        else:
            out.append(line)
    text_lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            terms = [f"{name}={group['sums'][name]:.6g}" for name in SUMMED if name in group["given"]]
            terms += [f"ng={group['fingers']}"] + [f"{key}={value}" for key, value in group["other"].items()]
            text_lines.append(" ".join([group["name"], *group["nodes"], *terms]))
        else:
            text_lines.append(item)
    return "\n".join(text_lines) + "\n"


def with_merged_fingers(corner, gates=COMMON_MODE_GATES, name="merged.spice"):
    """The corner with its netlist replaced by one whose fingers on `gates` are joined, beside the run."""
    path = corner.folder / name
    corner.folder.mkdir(parents=True, exist_ok=True)
    path.write_text(merge_fingers(corner.netlist.read_text(), gates))
    return replace(corner, netlist=path)


def bias_current(design=DESIGN):
    comparator = load_design(design).comparator
    if comparator is None:
        raise BenchError(f"{design} has no [comparator] section")
    return comparator.ibias_ua * 1e-6


# NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    def probe(self, quantity, instance="xdut"):
        return f"@n.{instance}.{self.name.lower()}.n{self.model.lower()}[{quantity}]"


def subckt_devices(text, cell=CELL):
    """The subcircuit calls inside .subckt CELL, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line opens the netlist: {raw[:80]!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside, found, closed = False, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise BenchError(f".subckt {words[1] if len(words) > 1 else ''} opens inside .subckt {cell}")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head == ".ends" and inside:
            inside, closed = False, True
        elif inside and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BenchError(f"can't read the device line {line[:80]!r}")
            if nodes[-1].lower() in (NMOS, PMOS):
                if len(nodes) != 5:
                    raise BenchError(f"{words[0]}: {len(nodes) - 1} terminals where a MOS has 4: {line[:80]!r}")
                found.append(Device(words[0], *nodes[:4], nodes[4].lower()))
    if inside:
        raise BenchError(f".subckt {cell} has no .ends")
    if not closed:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    if not found:
        raise BenchError(f".subckt {cell} holds no {NMOS} or {PMOS}")
    return found


def oriented(device, source):
    """The device with `source` as its source; an extraction may name either end of a finger the drain."""
    if source is not None and device.drain.lower() == source.lower() and device.source.lower() != source.lower():
        return replace(device, drain=device.source, source=device.drain)
    return device


def find(devices, model, gate, drain=None, source=None, every=False):
    """Every device of the model on these nets (the fingers of one device in an extraction).

    With `every`, each device of the model on the gate must be on `source`, else the netlist is refused.
    """
    matches = [oriented(device, source) for device in devices
               if device.model == model and device.gate.lower() == gate.lower()]
    if source is not None and not every:
        matches = [device for device in matches if device.source.lower() == source.lower()]
    if drain is not None:
        matches = [device for device in matches if device.drain.lower() == drain.lower()]
    where = ", ".join(f"{role} {net}" for role, net in (("gate", gate), ("drain", drain), ("source", source)) if net)
    if not matches:
        raise BenchError(f"no {model} with {where} in .subckt {CELL}")
    if len({(device.drain.lower(), device.source.lower()) for device in matches}) > 1 or (
            source is not None and matches[0].source.lower() != source.lower()):
        raise BenchError(f"the {model} devices with {where} do not share drain and source: "
                         f"{', '.join(device.name for device in matches)}")
    return matches


@dataclass(frozen=True)
class Roles:
    input: list        # nmos, gate INP
    input_n: list      # nmos, gate INN
    loads: list        # pmos on the drain of the INP device, source VDD
    latch_a: list      # pmos, gate PP, source LTAIL
    latch_b: list      # pmos, gate PN, source LTAIL


def roles(netlist_text):
    devices = subckt_devices(netlist_text)
    first = find(devices, NMOS, "INP", source="TAIL", every=True)
    loads = [oriented(device, "VDD") for device in devices if device.model == PMOS
             and {device.drain.lower(), device.source.lower()} == {first[0].drain.lower(), "vdd"}]
    if not loads:
        raise BenchError(f"no {PMOS} load from VDD on {first[0].drain}, the drain of {first[0].name}")
    return Roles(first, find(devices, NMOS, "INN", source="TAIL", every=True), loads,
                 find(devices, PMOS, "PP", source="LTAIL"), find(devices, PMOS, "PN", source="LTAIL"))


# NGSPICE OUTPUT

def read_figures(text, names, where):
    """{name: value} of the 'name = number' lines that ngspice printed, each exactly once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        if name in found:
            raise BenchError(f"{where}: {name} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{where}: can't read {line.strip()[:120]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} is {match[2]}")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise BenchError(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


def read_columns(path, names):
    """wrdata columns (wr_singlescale, wr_vecnames) as {name: array}, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice did not write it")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    header = [name.lower() for name in lines[0].split()]
    if header[1:] != [name.lower() for name in names]:
        raise BenchError(f"{path}: the header names {header[1:6]}..., not the {len(names)} vectors asked for")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path}: ragged columns")
    try:
        values = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise BenchError(f"{path}: a line that is not numbers") from None
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(header)}


def simulate(deck, folder):
    try:
        output = spice.run(deck, folder)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    fatal = FATAL.search(output)
    if fatal:
        raise BenchError(f"ngspice in {folder}: {fatal[0]}\n{spice.tail(output)}")
    return output


def include_lines(corner):
    return [f'.include "{corner.header}"', f'.include "{corner.netlist}"']


def probe_sum(devices, quantity, instance="xdut"):
    return " + ".join(device.probe(quantity, instance) for device in devices)


# PREAMPLIFIER

@dataclass(frozen=True)
class Preamp:
    gain: float
    f3db: float
    output_v2: float         # integrated output noise, V^2
    input_gm: float
    input_sid: float
    load_sid: float
    drain_response: float    # integral of |Z|^2 over the sweep, Z from one input device's drain current to the output

    @property
    def input_v2(self):
        return self.output_v2 / self.gain ** 2

    @property
    def load_share(self):
        return self.load_sid / self.input_sid


def preamp_deck(corner, found, output, ibias):
    """.op, .ac and .noise with the latch in reset and a differential input of 1, then .ac from a unit
    current across the INP device's drain and source."""
    drain, source = found.input[0].drain.lower(), found.input[0].source.lower()
    return "\n".join([
        f"* comparator preamplifier noise at {corner.name}, latch in reset",
        *include_lines(corner),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vinp inp 0 dc {vcm} ac 0.5",
        "vinn inn 0 dc {vcm} ac 0.5 180",
        "vclkc clkc 0 0",
        f"ibias vdd ibias {ibias:.6g}",
        f"ccompp compp 0 {LOAD_F:g}",
        f"ccompn compn 0 {LOAD_F:g}",
        f"xdut vdd vss inp inn clkc ibias compp compn {CELL}",
        f"idrain xdut.{drain} xdut.{source} dc 0 ac 0",
        ".control",
        "op",
        f"let input_gm = {probe_sum(found.input, 'gm')}",
        f"let input_sid = {probe_sum(found.input, 'sid')}",
        f"let load_sid = {probe_sum(found.loads, 'sid')}",
        "print input_gm input_sid load_sid",
        f"ac {FREQUENCIES}",
        "let differential = v(xdut.pp) - v(xdut.pn)",
        "meas ac gain find vm(differential) at=1k",
        "let half_power = gain/sqrt(2)",
        "meas ac f3db when vm(differential)=half_power fall=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise {output} vinp {FREQUENCIES}",
        "setplot noise2",
        "print onoise_total",
        "alter vinp acmag=0",
        "alter vinn acmag=0",
        "alter idrain acmag=1",
        f"ac {FREQUENCIES}",
        "let transimpedance = v(xdut.pp) - v(xdut.pn)",
        "wrdata drain.txt vm(transimpedance)",
        ".endc",
        ".end",
    ]) + "\n"


def power_integral(frequency, magnitude):
    """Integral of |H|^2 over the sweep, trapezoids in log frequency."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the .ac sweep is not a rising list of frequencies")
    return float(np.trapezoid(magnitude ** 2 * frequency, np.log(frequency)))


def run_preamp(corner, found, output, ibias, folder):
    text = simulate(preamp_deck(corner, found, output, ibias), folder)
    values = read_figures(text, ("gain", "f3db", "onoise_total", "input_gm", "input_sid", "load_sid"),
                          f"{folder}/run.log")
    drain = read_columns(Path(folder) / "drain.txt", ["vm(transimpedance)"])
    if values["gain"] <= 1 or values["input_gm"] <= 0 or values["input_sid"] <= 0 or values["load_sid"] <= 0:
        raise BenchError(f"{folder}: gain {values['gain']:.3g}, gm {values['input_gm']:.3g} S, sid "
                         f"{values['input_sid']:.3g} and load sid {values['load_sid']:.3g} A2/Hz make no amplifier")
    return Preamp(values["gain"], values["f3db"], values["onoise_total"] ** 2, values["input_gm"],
                  values["input_sid"], values["load_sid"],
                  power_integral(drain["frequency"], drain["vm(transimpedance)"]))


def hand_mean_square(kelvin, gamma, load_share, gain, load_f):
    """2kT gamma (1 + L)/(A CL) at the input, L the loads' drain noise over the input device's.
    A diode load alone gives L = 1/A; the cross-coupled pair adds its own noise and brings L near 1."""
    return 2 * BOLTZMANN * kelvin * gamma * (1 + load_share) / (gain * load_f)


def hand_ratio(preamp, kelvin):
    gamma = preamp.input_sid / (4 * BOLTZMANN * kelvin * preamp.input_gm)
    load_f = preamp.input_gm / (2 * math.pi * preamp.gain * preamp.f3db)
    return preamp.input_v2 / hand_mean_square(kelvin, gamma, preamp.load_share, preamp.gain, load_f)


# NOISE WAVEFORMS

def charge_points(rng, density, windows, step):
    """(time, charge) corners of a white current of one-sided density `density` (A^2/Hz), a new Gaussian
    value every `step` inside each window and none outside; a value held for T has density 2 sigma^2 T."""
    if density < 0 or step <= 0:
        raise BenchError(f"a noise density of {density:g} A2/Hz with a step of {step:g} s")
    sigma = math.sqrt(density / (2 * step))
    times, charges, total, last = [0.0], [0.0], 0.0, 0.0
    for start, end in windows:
        if start <= last or end <= start:
            raise BenchError(f"noise window {start:g} to {end:g} s overlaps or runs backwards")
        count = max(1, round((end - start) / step))
        increments = np.cumsum(rng.standard_normal(count) * sigma * step)
        times += list(start + step * np.arange(count + 1))
        charges += [total, *(total + increments)]
        total += increments[-1]
        last = times[-1]

    # A B-source pwl goes on along its last segment, so a flat point ends the current after the last window.
    times.append(last + step)
    charges.append(total)
    return np.array(times), np.array(charges)


def noise_source(name, plus, minus, times, charges):
    """A current from plus to minus that delivers exactly the charge waveform: a capacitor driven by the
    waveform, its current copied by an F source. The charge reaches the nodes whatever the time steps."""
    pairs = [f"{time:.7e},{charge / CHARGE_SCALE:.6e}" for time, charge in zip(times, charges)]
    rows = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "\n".join([
        f"bq{name} q{name} 0 v=pwl(time,",
        *(f"+ {row}," if index < len(rows) - 1 else f"+ {row})" for index, row in enumerate(rows)),
        f"vq{name} q{name} r{name} 0",
        f"cq{name} r{name} 0 {CHARGE_SCALE:g}",
        f"fq{name} {plus} {minus} vq{name} 1",
    ])


# LATCH DECISIONS

@dataclass(frozen=True)
class Source:
    plus: str
    minus: str
    density: float
    step: float
    windows: tuple


def rise(cycle):
    return RISE + cycle * PERIOD


def paced_intervals(cycles, lead=0.0, span=DEADLINE):
    """From `lead` before every CLKC edge until `span` after it."""
    return tuple((max(0.0, rise(cycle) - lead), rise(cycle) + span) for cycle in range(cycles))


def pacer_lines(intervals, stop):
    """Dummy capacitors whose truncation error holds the step under MAX_STEP inside the intervals."""
    corners, marks = [], []
    for start, end in intervals:
        onset = start - PACE_SETTLE
        if end <= start or (corners and onset - PACE_RAMP <= corners[-1][0]):
            raise BenchError(f"paced interval {start:g} to {end:g} s overlaps or runs backwards")
        if corners or onset > PACE_RAMP:
            corners += [] if corners else [(0.0, 0.0)]
            corners += [(onset - PACE_RAMP, 0.0), (onset, 1.0)]
            marks.append(onset)
        else:
            corners.append((0.0, 1.0))
        corners += [(end, 1.0), (end + PACE_RAMP, 0.0)]
    corners.append((max(stop, corners[-1][0]) + PERIOD, 0.0))
    envelope = "pwl(time," + ",".join(f"{time:.7e},{level:g}" for time, level in corners) + ")"

    lines = [f"vpace pacemark 0 pwl(0 0 {' '.join(f'{time:.7e} 0' for time in marks)})"] if marks else []
    for phase in range(PACE_PHASES):
        angle = 2 * math.pi * phase / PACE_PHASES
        lines += [f"bpace{phase} pace{phase} 0 v={PACE_OFFSET:g}+{envelope}*sin({2 * math.pi / PACE_PERIOD:.7e}*time"
                  f"+{angle:.6f})", f"cpace{phase} pace{phase} 0 1p"]
    return lines


def check_steps(path, intervals):
    """Fails where a step that overlaps a paced interval is longer than MAX_STEP."""
    time = read_columns(path, [PACE_PROBE])["time"]
    steps = np.diff(time)
    if time.size < 2 or np.any(steps <= 0):
        raise BenchError(f"{path}: the time points do not rise")
    for start, end in intervals:
        if time[0] > start or time[-1] < end:
            raise BenchError(f"{path}: the time points from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns do not "
                             f"cover the interval from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
        overlapping = (time[1:] > start + STEP_GRACE) & (time[:-1] < end - STEP_GRACE)
        longest = steps[overlapping].max()
        if longest > MAX_STEP * (1 + 1e-9):
            raise BenchError(f"{path}: a step of {longest * 1e12:.1f} ps between {start * 1e9:.3f} and "
                             f"{end * 1e9:.3f} ns, more than {MAX_STEP * 1e12:.0f} ps")


def latch_deck(corner, offsets_lsb, cycles, ibias, sources=(), probes=(), paced=None):
    """One comparator per offset on a shared CLKC at the bit cycle; sources[k] lists instance k's noise.
    Node names in sources take {x} for the instance (x3.xa). Without paced intervals every step is at
    most MAX_STEP; with them only the steps inside them are, and the raw time points go to steps.txt."""
    lines = [
        f"* comparator decisions at {corner.name}",
        *include_lines(corner),
        f".option method={METHOD}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vcm cm 0 {vcm}",
        f"vclkc clkc 0 pulse(0 {{vdd}} {RISE:g} {EDGE:g} {EDGE:g} {HIGH - EDGE:g} {PERIOD:g})",
    ]
    for index, offset in enumerate(offsets_lsb):
        half = offset * corner.lsb_v / 2
        lines += [
            f"vinp{index} inp{index} cm dc {half:.6e}",
            f"vinn{index} inn{index} cm dc {-half:.6e}",
            f"ibias{index} vdd ibias{index} {ibias:.6g}",
            f"cbias{index} ibias{index} vss {BIAS_LINE_F:g}",
            f"ccompp{index} compp{index} 0 {LOAD_F:g}",
            f"ccompn{index} compn{index} 0 {LOAD_F:g}",
            f"x{index} vdd vss inp{index} inn{index} clkc ibias{index} compp{index} compn{index} {CELL}",
        ]
    for index, chosen in enumerate(sources):
        for number, (source, (times, charges)) in enumerate(chosen):
            lines.append(noise_source(f"{index}_{number}", source.plus.format(x=f"x{index}"),
                                      source.minus.format(x=f"x{index}"), times, charges))

    outputs = decision_vectors(len(offsets_lsb))
    stop = rise(cycles - 1) + READ + PRINT_STEP
    saved = outputs + list(probes)
    if paced:
        lines += pacer_lines(paced, stop)
        saved.append(PACE_PROBE)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}",
              f"tran {PRINT_STEP:g} {stop:.6g} 0 {OUTER_STEP if paced else MAX_STEP:g}"]
    if probes:
        lines.append(f"wrdata probes.txt {' '.join(probes)}")
    if paced:
        lines.append(f"wrdata steps.txt {PACE_PROBE}")
    lines += [f"linearize {' '.join(outputs)}", f"wrdata decisions.txt {' '.join(outputs)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_vectors(count):
    return [f"v({name}{index})" for index in range(count) for name in ("compp", "compn")]


def read_decisions(path, count, cycles, vdd, strict=True):
    """COMPP high (True) for each listed cycle and instance, read at the end of the cycle, and how many
    outputs had not yet settled to it at the deadline. Near the transition a decision can outlast the
    deadline, so the output is read where the SR latch holds it. A strict read fails on an output
    still unsettled there; otherwise its sign stands."""
    columns = read_columns(path, decision_vectors(count))
    time = columns["time"]

    def output(cycle, after):
        moment = rise(cycle) + after
        row = np.flatnonzero(np.abs(time - moment) < 1e-3 * PRINT_STEP)
        if row.size != 1:
            raise BenchError(f"{path}: no point at {moment * 1e9:.3f} ns")
        return np.array([columns[f"v(compp{index})"][row[0]] - columns[f"v(compn{index})"][row[0]]
                         for index in range(count)])

    decisions = np.zeros((len(cycles), count), dtype=bool)
    late = 0
    for row, cycle in enumerate(cycles):
        final = output(cycle, READ)
        if strict and np.any(np.abs(final) < vdd / 2):
            index = int(np.argmin(np.abs(final)))
            raise BenchError(f"{path}: COMPP{index} - COMPN{index} is {final[index]:.3f} V at the end of cycle "
                             f"{cycle}, not a decision")
        decisions[row] = final > 0
        early = output(cycle, DEADLINE)
        late += int(np.count_nonzero((np.abs(early) < vdd / 2) | ((early > 0) != decisions[row])))
    return decisions, late


def find_transition(corner, ibias, folder):
    """The input offset (LSB) where the noiseless comparator turns at the bit cycle, by nested grids, read
    in the last of SEARCH_CYCLES cycles. The previous decision moves the threshold a little, so the
    decisions may turn more than once near the transition; the next grid spans every turn."""
    low, high = -SEARCH_SPAN, SEARCH_SPAN
    paced = paced_intervals(SEARCH_CYCLES)
    for search in range(SEARCH_PASSES):
        offsets = np.linspace(low, high, SEARCH_POINTS)
        run = Path(folder) / f"search{search}"
        simulate(latch_deck(corner, offsets, SEARCH_CYCLES, ibias, paced=paced), run)
        check_steps(run / "steps.txt", paced)
        decisions = read_decisions(run / "decisions.txt", len(offsets), [SEARCH_CYCLES - 1], corner.vdd,
                                   strict=False)[0][0]
        low, high = bracket(offsets, decisions, SEARCH_MARGIN if search < SEARCH_PASSES - 1 else 0)
    return (low + high) / 2


def bracket(offsets, decisions, margin=0):
    """The offsets on either side of every turn of COMPP, from the last low one before the first high
    to the first high one after the last low, widened by `margin` grid steps within the grid."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions[0] or not decisions[-1]:
        pattern = "".join("1" if decision else "0" for decision in decisions)
        raise BenchError(f"COMPP does not go from low to high as the offset rises from {offsets[0]:.3f} to "
                         f"{offsets[-1]:.3f} LSB: {pattern}")
    first_high = int(np.argmax(decisions))
    last_low = len(decisions) - 1 - int(np.argmax(~decisions[::-1]))
    return offsets[max(0, first_high - 1 - margin)], offsets[min(len(offsets) - 1, last_low + 1 + margin)]


@dataclass(frozen=True)
class LatchPoint:
    window: float       # noise window after the CLKC edge, s
    sid_a: float        # device with gate PP, A^2/Hz
    sid_b: float        # device with gate PN
    gm_a: float
    gm_b: float


def latch_point(corner, found, ibias, centre, folder):
    """Noise window and the integration operating point of the StrongARM input pair.
    The window closes once a comparator WINDOW_OFFSET from the transition has swung its latch by VDD/2.
    The operating point is taken where each input device's current peaks after CLKC rises."""
    offsets = [centre - WINDOW_OFFSET, centre, centre + WINDOW_OFFSET]
    names = {side: devices for side, devices in (("a", found.latch_a), ("b", found.latch_b))}
    probes = [f"v(x{index}.{net})" for index in (0, 2) for net in ("qa", "qb")]
    probes += [device.probe(quantity, "x1") for devices in names.values() for device in devices
               for quantity in ("ids", "gm", "sid")]
    simulate(latch_deck(corner, offsets, 2, ibias, probes=probes), folder)
    columns = read_columns(Path(folder) / "probes.txt", probes)
    time = columns["time"]
    start = rise(1)

    window = 0.0
    for index in (0, 2):
        swing = np.abs(columns[f"v(x{index}.qa)"] - columns[f"v(x{index}.qb)"])
        after = np.flatnonzero((time >= start) & (swing >= corner.vdd / 2))
        if after.size == 0 or time[after[0]] - start > DEADLINE:
            raise BenchError(f"{folder}: the latch takes more than {DEADLINE * 1e9:.1f} ns at "
                             f"{WINDOW_OFFSET} LSB from the transition")
        window = max(window, time[after[0]] - start)

    inside = np.flatnonzero((time >= start) & (time <= start + window))
    point = {}
    for side, devices in names.items():
        def total(quantity):
            return sum(columns[device.probe(quantity, "x1").lower()] for device in devices)
        peak = inside[np.argmax(np.abs(total("ids")[inside]))]
        point[side] = (total("sid")[peak], total("gm")[peak])
        if not point[side][0] > 0 or not point[side][1] > 0:
            raise BenchError(f"{folder}: latch device {devices[0].name} has sid {point[side][0]:.3g} and gm "
                             f"{point[side][1]:.3g} at its peak current")
    return LatchPoint(window, point["a"][0], point["b"][0], point["a"][1], point["b"][1])


def latch_sources(found, point):
    """Drain-source noise of the StrongARM input pair in every cycle's window, the warm-up's too."""
    windows = tuple((rise(cycle), rise(cycle) + point.window) for cycle in range(COUNTED_CYCLES + 1))
    a, b = found.latch_a[0], found.latch_b[0]
    return [Source(f"{{x}}.{a.drain}".lower(), f"{{x}}.{a.source}".lower(), point.sid_a, LATCH_STEP, windows),
            Source(f"{{x}}.{b.drain}".lower(), f"{{x}}.{b.source}".lower(), point.sid_b, LATCH_STEP, windows)]


def decision_offsets(centre, copies=COPIES):
    grid = sorted([-step for step in GRID] + list(GRID))
    return [centre + step for step in grid for _ in range(copies)]


@dataclass(frozen=True)
class Decisions:
    offsets: np.ndarray
    high: np.ndarray
    previous: np.ndarray     # the same comparator's decision a cycle before
    late: int                # outputs not settled at the deadline, warm-up included


def noisy_decisions(corner, ibias, sources, centre, folder, copies=COPIES, lead=0.0, span=DEADLINE):
    """Every counted cycle's decisions with the given noise on every instance, the steps paced from `lead`
    before each CLKC edge until `span` after it."""
    offsets = decision_offsets(centre, copies)
    rng = np.random.default_rng(corner.seed)
    waveforms = [[(source, charge_points(rng, source.density, source.windows, source.step)) for source in sources]
                 for _ in offsets]
    cycles = COUNTED_CYCLES + 1
    paced = paced_intervals(cycles, lead, span)
    simulate(latch_deck(corner, offsets, cycles, ibias, waveforms, paced=paced), folder)
    check_steps(Path(folder) / "steps.txt", paced)
    decisions, late = read_decisions(Path(folder) / "decisions.txt", len(offsets), range(cycles), corner.vdd)
    return Decisions(np.tile(offsets, cycles - 1), decisions[1:].ravel(), decisions[:-1].ravel(), late)


# PROBIT FIT

@dataclass(frozen=True)
class Transition:
    offset: float
    sigma: float
    memory: float         # threshold shift toward the previous decision
    offset_error: float
    sigma_error: float
    decisions: int


def fit_transition(offsets, decisions, previous=None, minimum=MIN_DECISIONS):
    """Maximum-likelihood P(high) = Phi((x - offset - memory s)/sigma), s = +1 after a high decision and -1
    after a low one; without `previous` the memory term is left out."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if offsets.shape != decisions.shape or offsets.ndim != 1:
        raise FitError(f"{offsets.shape} offsets for {decisions.shape} decisions")
    signs = None if previous is None else np.where(np.asarray(previous, dtype=bool), 1.0, -1.0)
    if signs is not None and signs.shape != offsets.shape:
        raise FitError(f"{signs.shape} previous decisions for {offsets.shape} decisions")
    if offsets.size < minimum:
        raise FitError(f"{offsets.size} decisions, fewer than {minimum}")
    levels = np.unique(offsets)
    mixed = [level for level in levels if 0 < decisions[offsets == level].mean() < 1]
    if len(mixed) < MIN_MIXED_OFFSETS:
        raise FitError(f"only {len(mixed)} offsets gave both decisions, so sigma is not resolved; "
                       f"{MIN_MIXED_OFFSETS} are needed")

    def shifted(parameters):
        return offsets - parameters[0] - (0.0 if signs is None else parameters[2] * signs)

    def cost(parameters):
        z = shifted(parameters) / math.exp(parameters[1])
        return -(norm.logcdf(z[decisions]).sum() + norm.logcdf(-z[~decisions]).sum())

    start = [float(np.mean(mixed)), math.log((levels[-1] - levels[0]) / 4)] + ([0.0] if signs is not None else [])
    result = minimize(cost, start, method="Nelder-Mead",
                      options={"xatol": 1e-9, "fatol": 1e-10, "maxiter": 8000, "maxfev": 16000})
    if not result.success:
        raise FitError(f"the likelihood did not converge: {result.message}")
    offset, sigma = float(result.x[0]), math.exp(result.x[1])
    memory = float(result.x[2]) if signs is not None else 0.0
    if not levels[0] <= offset <= levels[-1]:
        raise FitError(f"the fitted transition {offset:.4f} lies outside the offsets {levels[0]:.4f} to "
                       f"{levels[-1]:.4f}")

    # expected information of (offset, sigma, memory)
    z = shifted(result.x) / sigma
    probability = np.clip(norm.cdf(z), 1e-300, 1 - 1e-16)
    weight = norm.pdf(z) ** 2 / (probability * (1 - probability)) / sigma ** 2
    slopes = np.stack([np.ones_like(z), z] + ([signs] if signs is not None else []))
    covariance = np.linalg.inv((slopes * weight) @ slopes.T)
    offset_error, sigma_error = math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])
    if sigma_error > MAX_SIGMA_ERROR * sigma:
        raise FitError(f"sigma {sigma:.4f} has a standard error of {sigma_error:.4f}, more than "
                       f"{MAX_SIGMA_ERROR:.0%} of it; the offsets miss the transition")
    return Transition(offset, sigma, memory, offset_error, sigma_error, int(offsets.size))


# FIGURES

def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)
