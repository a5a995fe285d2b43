import math
import sys
from pathlib import Path

from ..runlog import RunLogError, number, parse
from .netlists import BenchError, count_devices, join_fingers, read_subckts
from .stress import simulate

BENCHES = Path(__file__).resolve().parents[3] / "benches"
CELL = "comparator"

# A wrong or late decision is printed as this time, far past any limit.
WRONG_NS = 1000.0

# case, output that must rise, the other output
DECISION_CASES = (("up", "compp", "compn"), ("down", "compn", "compp"))
PREAMP_CASES = ("down", "up")


# DECK

def joined_netlist(netlist, folder):
    """The extraction with its identical fingers joined, written into folder; (path, devices before, after)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} does not exist")
    text = netlist.read_text()
    joined = join_fingers(text, str(netlist))
    if CELL not in read_subckts(joined, str(netlist)):
        raise BenchError(f"{netlist} holds no .subckt {CELL}")
    path = Path(folder) / f"{CELL}.joined.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(joined)
    return path, count_devices(text, str(netlist)), count_devices(joined, str(path))


def bench_deck(source, header, netlist):
    """The bench deck with the corner's header and the cell's netlist included under its title line."""
    title, _, body = source.partition("\n")
    if not title.startswith("*") or ".control" not in body:
        raise BenchError("a bench deck opens with its title line and holds a .control block")
    return "\n".join([title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
                      body])


def run_bench(name, corner, source=None):
    """Run benches/comparator_NAME.sp on the joined extraction in its own folder under the corner's; what the
    run printed, and the device counts before and after the join."""
    source = BENCHES / f"comparator_{name}.sp" if source is None else Path(source)
    folder = Path(corner.folder) / name
    netlist, before, after = joined_netlist(corner.netlist, folder)
    if not Path(corner.header).is_file():
        raise BenchError(f"{corner.header} does not exist")
    output = simulate(bench_deck(source.read_text(), corner.header, netlist), folder)
    return parse(output), before, after


# DECISION

def decision_ns(printed, case, rising, other):
    vhalf = number(printed, "vhalf")
    clock = number(printed, "clock_edge")
    first_rising = number(printed, f"first_{rising}_{case}")
    first_other = number(printed, f"first_{other}_{case}")
    edge = number(printed, f"edge_{rising}_{case}")
    final_rising = number(printed, f"final_{rising}_{case}")
    final_other = number(printed, f"final_{other}_{case}")
    crossing = number(printed, f"rise_{case}", required=False)

    if not (first_rising < vhalf < first_other):
        print(f"decision: {case} decided the full-scale input wrongly", file=sys.stderr)
        return WRONG_NS
    if not (edge < vhalf and final_rising > vhalf > final_other):
        print(f"decision: {case} did not decide half an LSB in the evaluation phase", file=sys.stderr)
        return WRONG_NS
    if crossing is None:
        raise RunLogError(f"the levels of {case} show a decision but the run printed no rise_{case}")
    if crossing <= clock:
        raise RunLogError(f"rise_{case} = {crossing:g} s is not after the CLKC edge at {clock:g} s")
    return (crossing - clock) * 1e9


def decision_times(printed):
    """{case: CLKC edge to the rising output at VDD/2, ns}; a wrong decision reads WRONG_NS."""
    return {case: decision_ns(printed, case, rising, other) for case, rising, other in DECISION_CASES}


# PREAMPLIFIER

def error_lsb(printed, case, lsb):
    gain = number(printed, f"gain_{case}")
    if not (math.isfinite(gain) and gain > 0):
        raise RunLogError(f"gain_{case} = {gain:g} is no usable gain")
    edge = number(printed, f"edge_{case}")
    settled = number(printed, f"settled_{case}")
    return abs(edge - settled) / gain / lsb


def preamp_errors(printed):
    """{case: |reading at the CLKC edge - settled reading| over the gain, LSB}."""
    lsb = number(printed, "lsb")
    if not lsb > 0:
        raise RunLogError(f"lsb = {lsb:g} V is not positive")
    return {case: error_lsb(printed, case, lsb) for case in PREAMP_CASES}
