import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import spice
from .netlists import BITS, NMOS, PMOS, BenchError, instances, join_fingers, read_netlists, top_devices

# Gate-to-bulk counts only while both gate-to-end voltages stay under this, which stands in for the
# threshold of every device at every corner.
CHANNEL_V = 0.3
MIDSCALE = 512
LSB_BITS = 5
MOS_CELLS = ("bootstrap", "drivers")

# TIMING
TRACK = 25e-9
PRECHARGE = 8e-9             # SAMPLE rising to BOOST rising
HOLD = 22e-9                 # the bit cycles are left out, the code jumps straight to the code under test
RETURN_LEAD = 4.5e-9         # D[4:0] to midscale before SAMPLE rises
CODE_DELAY = 3e-9            # after SAMPLE falls
INPUT_DELAY = 10e-9          # after SAMPLE falls
START = 5e-9                 # hold before the first track phase
INPUT_SUM = 1.2              # VINP + VINN
TAIL = 10e-9
CONTROL_EDGE = 0.2e-9
INPUT_EDGE = 0.2e-9
TIME_STEP = 10e-12
RSHUNT = 1e12
CHAINS = 2                   # transients run side by side, one ngspice thread each
# The step is left to truncation error control with trtol at 0.3 in place of ngspice's 7, which keeps it at a few
# picoseconds on every edge and lets it grow to MAX_STEP where nothing moves. A uniform 20 ps step cost three
# times as much, and a 100 ps ceiling under the default trtol read the 0.15 ns junction peak of XB3 17 mV low.
TRTOL = 0.3
MAX_STEP = 1e-9

FATAL = re.compile(r"Timestep too small|simulation\(s\) aborted|no such vector|can't find|unknown subckt|"
                   r"Unknown model", re.I)


# CORNER

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vrefp: float
    vrefn: float
    vcm: float
    folder: Path
    header: Path
    netlist: Path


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
    return Corner(get("SIGNOFF_CORNER"), number("SIGNOFF_VDD"), number("SIGNOFF_VREFP"), number("SIGNOFF_VREFN"),
                  number("SIGNOFF_VCM"), Path(get("SIGNOFF_DIR")), header, netlist)


# SAVED NODES

def saved_nodes(devices):
    """Every MOS terminal's node, ground left out, in the order first met."""
    nodes = []
    for device in devices:
        for node in device.nodes:
            if node != "0" and node not in nodes:
                nodes.append(node)
    return nodes


def save_lines(nodes, raw="stress.raw"):
    """.control lines that keep the nodes and write them with the time points ngspice took."""
    vectors = [f"v({node})" for node in nodes]
    rows = [" ".join(vectors[index:index + 8]) for index in range(0, len(vectors), 8)]
    return ([f"save {row}" for row in rows], ["set filetype=binary", f"write {raw} {' '.join(vectors)}"])


# WAVEFORMS

def read_raw(path):
    """(time, {node: volts}) from an ngspice binary raw file of one real transient."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice did not write it")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields, variables, listing = {}, [], False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                variables.append(parts[1].lower())
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", "").lower():
        raise BenchError(f"{path}: complex data, not a transient")
    if len(variables) != count or not variables or variables[0] != "time":
        raise BenchError(f"{path}: the header lists {len(variables)} variables for {count}, time first")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BenchError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: no usable waveform")
    time = values[:, 0]
    waves = {}
    for index, name in enumerate(variables[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        waves[match[1] if match else name] = values[:, index]
    return time, waves


# FIGURES

@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    pair: str
    time: float

    def describe(self, what):
        return f"{what} {self.value:.4f} V, {self.pair} of {self.device} at {self.time * 1e9:.3f} ns"


def voltages(device, waves, length):
    out = []
    for node in device.nodes:
        if node == "0":
            out.append(np.zeros(length))
        elif node not in waves:
            raise BenchError(f"no waveform of {node}, a terminal of {device.name}")
        else:
            out.append(waves[node])
    return out


def pick(candidates, device, time):
    """The largest of the (pair, values) candidates as a Worst; the first wins a tie."""
    worst = None
    for pair, values in candidates:
        index = int(np.argmax(values))
        if math.isfinite(values[index]) and (worst is None or values[index] > worst.value):
            worst = Worst(float(values[index]), device.name, pair, float(time[index]))
    return worst


def largest(worsts):
    """The largest Worst, the first in netlist order on a tie."""
    found = [worst for worst in worsts if worst is not None]
    if not found:
        raise BenchError("no voltage to judge")
    best = found[0]
    for worst in found[1:]:
        if worst.value > best.value:
            best = worst
    return best


@dataclass(frozen=True)
class Stress:
    across: list    # each device's worst |Vgs|, |Vgd|, |Vds| or |Vgb| without channel, netlist order
    forward: list   # each device's worst junction forward bias
    terminals: list = None   # each device's worst |Vgs|, |Vgd| or |Vds|, the gate-to-bulk term left out

    @property
    def worst_across(self):
        return largest(self.across)

    @property
    def worst_forward(self):
        return largest(self.forward)

    @staticmethod
    def ranked(worsts, count):
        return sorted((worst for worst in worsts if worst is not None), key=lambda worst: -worst.value)[:count]


def stress(devices, time, waves, substrate="0"):
    """Each device's worst voltage across a terminal pair (|Vgs|, |Vgd|, |Vds|, and |Vgb| while no channel
    forms) and its worst junction forward bias (source and drain to bulk, and a PMOS n-well to the substrate)."""
    if not devices:
        raise BenchError("no MOS device to judge")
    time = np.asarray(time, dtype=float)
    length = time.size
    if substrate == "0":
        ground = np.zeros(length)
    elif substrate in waves:
        ground = waves[substrate]
    else:
        raise BenchError(f"no waveform of the substrate node {substrate}")
    across, forward, terminals = [], [], []
    for device in devices:
        drain, gate, source, bulk = voltages(device, waves, length)
        if device.model == NMOS:
            channel = (gate - source >= CHANNEL_V) | (gate - drain >= CHANNEL_V)
            junctions = [("Vbs", bulk - source), ("Vbd", bulk - drain)]
        else:
            channel = (source - gate >= CHANNEL_V) | (drain - gate >= CHANNEL_V)
            junctions = [("Vsb", source - bulk), ("Vdb", drain - bulk), ("n-well to substrate", ground - bulk)]
        gate_bulk = np.where(channel, -np.inf, np.abs(gate - bulk))
        pairs = [("|Vgs|", np.abs(gate - source)), ("|Vgd|", np.abs(gate - drain)), ("|Vds|", np.abs(drain - source))]
        across.append(pick(pairs + [("|Vgb| without channel", gate_bulk)], device, time))
        terminals.append(pick(pairs, device, time))
        forward.append(pick(junctions, device, time))
    return Stress(across, forward, terminals)


# STIMULUS

@dataclass(frozen=True)
class Period:
    vinp: float     # sampled in this period's track phase
    code: int       # D in the hold that follows, the code a conversion of vinp would end on
    edge: float     # D edges into and out of the code
    skew: float     # BOOST falling after SAMPLE falling


def schedule():
    """Conversion periods in one chain. Each input step is taken in the hold that precedes its track phase,
    and each code is the one its sampled input converts to, so node A ends near VCM as in a conversion."""
    full, beyond, inside = (0.2, 1.0), (0.16, 1.04), 0.6 - 31 * 0.8 / 1024
    return [
        Period(full[0], 1023, 0.2e-9, 0.2e-9),
        Period(full[1], 0, 0.2e-9, -0.2e-9),
        Period(full[0], 1023, 1e-9, 0.2e-9),
        Period(full[1], 0, 1e-9, -0.2e-9),
        Period(inside, MIDSCALE + 31, 0.2e-9, 0.2e-9),
        Period(beyond[0], 1023, 0.2e-9, -0.2e-9),
        Period(beyond[1], 0, 0.2e-9, 0.2e-9),
        Period(beyond[0], 1023, 1e-9, -0.2e-9),
        Period(beyond[1], 0, 1e-9, 0.2e-9),
        Period(inside, MIDSCALE + 31, 1e-9, -0.2e-9),
        Period(0.6, MIDSCALE, 1e-9, 0.2e-9),
    ]


class Wave:
    """A piecewise-linear source built from steps in time order."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def step(self, time, level, edge):
        if level == self.level:
            return
        if time <= self.points[-1][0]:
            raise BenchError(f"a step at {time * 1e9:.3f} ns comes before the last one")
        self.points += [(time, self.level), (time + edge, level)]

    def mirrored(self, total):
        """The wave that adds up with this one to `total` at every point."""
        other = Wave(0.0)
        other.points = [(time, round(total - level, 9)) for time, level in self.points]
        return other

    def pwl(self):
        return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in self.points) + ")"


def bit(code, index):
    return (code >> index) & 1


def stimulus(corner, periods, precharge=PRECHARGE):
    """{source node: Wave} for SAMPLE, BOOST, VINP, VINN and D9..D0, and the stop time."""
    period_length = TRACK + HOLD
    sample, boost = Wave(0.0), Wave(0.0)
    vinp = Wave(periods[0].vinp)
    bits = [Wave(corner.vdd * bit(MIDSCALE, index)) for index in range(BITS)]

    def set_bits(time, code, edge, indices):
        for index in indices:
            bits[index].step(time, corner.vdd * bit(code, index), edge)

    previous = None
    for number, period in enumerate(periods):
        rise = START + number * period_length
        if previous is not None:
            vinp.step(rise - HOLD + INPUT_DELAY, period.vinp, INPUT_EDGE)
            set_bits(rise - RETURN_LEAD, MIDSCALE, previous.edge, range(LSB_BITS))
        sample.step(rise, corner.vdd, CONTROL_EDGE)
        if previous is not None:
            set_bits(rise, MIDSCALE, previous.edge, range(LSB_BITS, BITS))
        boost.step(rise + precharge, corner.vdd, CONTROL_EDGE)
        fall = rise + TRACK
        sample.step(fall, 0.0, CONTROL_EDGE)
        boost.step(fall + period.skew, 0.0, CONTROL_EDGE)
        set_bits(fall + CODE_DELAY, period.code, period.edge, range(BITS))
        previous = period
    stop = START + len(periods) * period_length - RETURN_LEAD + TAIL
    set_bits(stop - TAIL, MIDSCALE, previous.edge, range(LSB_BITS))
    waves = {"sample": sample, "boost": boost, "vinp": vinp, "vinn": vinp.mirrored(INPUT_SUM)}
    waves.update({f"d{index}": bits[index] for index in range(BITS)})
    return waves, stop


def deck(corner, subckts, netlists, placed, nodes, periods, precharge=PRECHARGE):
    waves, stop = stimulus(corner, periods, precharge)
    saves, writes = save_lines(nodes)
    lines = [f"* front-end device stress at {corner.name}", f'.include "{corner.header}"',
             *(f'.include "{Path(path).resolve()}"' for path in netlists),
             # Node A and node B float in hold. Without a shunt the transient's operating point failed at
             # ff_cold on the extracted bootstrap (timestep too small at EN); 1 Tohm leaks 1.3 pA at most.
             f".option rshunt={RSHUNT:g} trtol={TRTOL:g}",
             f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", f"vrefp vrefp 0 {corner.vrefp:g}",
             f"vrefn vrefn 0 {corner.vrefn:g}", f"vcm vcm 0 {corner.vcm:g}"]
    lines += [f"v{node} {node} 0 {wave.pwl()}" for node, wave in waves.items()]
    lines += [instance.line(subckts) for instance in placed]
    # The operating point is taken in hold, so it charges the boost capacitors to VDD.
    lines += [".control", *saves, f"tran {TIME_STEP:g} {stop:.6e} 0 {MAX_STEP:g}", *writes, ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def simulate(text, folder):
    try:
        output = spice.run(text, folder)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    fatal = FATAL.search(output)
    if fatal:
        raise BenchError(f"ngspice in {folder}: {fatal[0]}\n{spice.tail(output)}")
    return output


@dataclass(frozen=True)
class Result:
    stress: Stress
    devices: int
    stop: float
    switch: Worst = None


def boosted_switches(devices):
    """Indices of the boosted switches: NMOS devices gated by a sampler's G between two nets of the top level.
    The extraction renames devices, so they are found by their nets; XB2 on G ends on the sampler's own CBN."""
    found = [index for index, device in enumerate(devices)
             if device.model == NMOS and device.gate.rsplit(".", 1)[-1] == "g"
             and "." not in device.drain and "." not in device.source]
    if not found:
        raise BenchError("no boosted switch: no NMOS gated by a sampler's G between two top-level nets")
    return found


def split(periods, count=CHAINS):
    """The periods as `count` chains run side by side; each chain starts with the last period of the one before,
    so that every code return and input step of the whole chain still happens once."""
    if count < 1 or len(periods) < count:
        raise BenchError(f"{len(periods)} periods can't make {count} chains")
    edges = [round(index * (len(periods) - 1) / count) for index in range(count + 1)]
    return [periods[edges[index]:edges[index + 1] + 1] for index in range(count)]


def merged(first, second):
    """Each device's larger Worst of two runs, the first on a tie."""
    return [a if b is None or (a is not None and a.value >= b.value) else b for a, b in zip(first, second)]


def run(corner, schematics, periods=None, precharge=PRECHARGE, count=CHAINS):
    """The stress transients of one corner: the bootstrap from the corner's netlist, the drivers and the
    array from their schematics, with the periods in `count` chains run at once."""
    # the extraction's parallel fingers are joined exactly (m), which halves the devices to simulate
    joined = Path(corner.folder) / "bootstrap.joined.spice"
    joined.parent.mkdir(parents=True, exist_ok=True)
    try:
        joined.write_text(join_fingers(Path(corner.netlist).read_text(), str(corner.netlist)))
    except OSError as error:
        raise BenchError(f"{corner.netlist}: {error.strerror}") from None
    netlists = [joined, *schematics]
    subckts = read_netlists(netlists)
    placed = instances()
    devices = top_devices(subckts, placed)
    for instance in placed:
        if instance.cell in MOS_CELLS and not any(device.name.startswith(instance.name + ".") for device in devices):
            raise BenchError(f".subckt {instance.cell} holds no {NMOS} or {PMOS}")
    nodes = saved_nodes(devices)
    jobs = []
    for index, chain in enumerate(split(schedule() if periods is None else periods, count)):
        text, stop = deck(corner, subckts, netlists, placed, nodes, chain, precharge)
        jobs.append((text, corner.folder / f"chain{index + 1}", stop))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        list(pool.map(lambda job: simulate(job[0], job[1]), jobs))

    judged, total = None, 0.0
    for index, (_, folder, stop) in enumerate(jobs):
        time, waves = read_raw(folder / "stress.raw")
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"chain {index + 1} stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
        found = stress(devices, time, waves)
        found = Stress(*([None if worst is None else replace(worst, device=f"{worst.device} (chain {index + 1})")
                          for worst in worsts] for worsts in (found.across, found.forward, found.terminals)))
        judged = found if judged is None else Stress(merged(judged.across, found.across),
                                                     merged(judged.forward, found.forward),
                                                     merged(judged.terminals, found.terminals))
        total += stop
    switch = largest([judged.terminals[index] for index in boosted_switches(devices)])
    return Result(judged, len(devices), total, switch)


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)
