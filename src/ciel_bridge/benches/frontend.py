import math
import re
from pathlib import Path

from .. import spice
from ..runlog import NUMBER
from .netlists import BenchError, count_devices, instances, join_fingers, read_netlists
from .stress import FATAL

CELLS = ("bootstrap", "drivers", "cdac")
SCHEMATIC = "build/netlist/{cell}.spice"
WORKERS = 2
# The largest transient step. 100 ps moved a driver-settling figure of 3 LSB by 0.02 LSB against 20 ps, at a
# fifth of the time.
MAX_STEP = "100p"
# The hold drift is a few tens of microvolts, so the leakage run leaves the step to truncation error control with
# trtol at 0.1 in place of ngspice's 7, up to 1 ns in hold. Under the default trtol a 100 ps ceiling read 0.03 LSB
# of drift where 20 ps read 0.007 LSB.
TOLERANCE = ".option trtol=0.1"
LEAKAGE_STEP = "1n"


# NETLISTS

def netlists(corner, cell, folder, root=Path(".")):
    """The cell's own netlist with its fingers joined, written into the run folder, and the other cells'
    schematics; (paths, subckts, devices before, devices after)."""
    own = corner.netlist
    text = own.read_text()
    joined = join_fingers(text, str(own))
    path = Path(folder) / f"{cell}.joined.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(joined)
    paths = [path] + [Path(root) / SCHEMATIC.format(cell=other) for other in CELLS if other != cell]
    subckts = read_netlists(paths)
    if cell not in subckts or cell not in read_netlists([path]):
        raise BenchError(f"{own} holds no .subckt {cell}")
    for other in CELLS:
        if other not in subckts:
            raise BenchError(f"no .subckt {other} in {', '.join(str(item) for item in paths)}")
    return paths, subckts, count_devices(text, str(own)), count_devices(joined, str(path))


def top_lines(subckts):
    return [instance.line(subckts) for instance in instances()]


# RUNS

NODES = {"vinp": "vinp", "vinn": "vinn", "vboost": "boost", **{f"vd{bit}": f"d{bit}" for bit in range(10)}}


def pwl(points):
    return " ".join(f"{value:.9g}" for point in points for value in point)


def source_lines(sources):
    return [f"{source} {NODES[source]} 0 PWL({pwl(points)})" for source, points in sources.items()]


def alter_lines(sources):
    """Lines that set each source's waveform in place. A case set this way runs as in a deck of its own, without
    the reset after alterparam, which parses the deck and the kit's model files again."""
    return [f"alter @{source}[pwl] = [ {pwl(points)} ]" for source, points in sources.items()]


def split(cases, parts=WORKERS):
    """The cases dealt out in turn, so the parts differ by one case at most."""
    return [cases[index::parts] for index in range(parts) if cases[index::parts]]


def run_decks(decks, folder):
    """Run the decks at once in their own folders; their logs in order."""
    jobs = [(text, Path(folder) / f"part{index}") for index, text in enumerate(decks)]
    try:
        outputs = spice.run_all(jobs, WORKERS)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    for (_, part), output in zip(jobs, outputs):
        fatal = FATAL.search(output)
        if fatal:
            raise BenchError(f"ngspice in {part}: {fatal[0]}\n{spice.tail(output)}")
    return outputs


def value(text, what, case):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise BenchError(f"{what} {text} of the case {case} is not a number")
    return float(text)


def read_cases(texts, pattern, expected, describe):
    """{case: figures} from the case lines of the logs; every expected case must be printed once."""
    found = {}
    for text in texts:
        for line in text.splitlines():
            if not line.startswith("case "):
                continue
            match = pattern.fullmatch(line.strip())
            if not match:
                raise BenchError(f"garbled case line: {line.strip()}")
            case, numbers = match.group("case"), match.groupdict()
            key = expected.get(case)
            if key is None:
                raise BenchError(f"unknown case {case}")
            if key in found:
                raise BenchError(f"the case {describe(key)} is printed twice")
            found[key] = {name: value(text_value, name, describe(key))
                          for name, text_value in numbers.items() if name != "case"}
    missing = [key for key in expected.values() if key not in found]
    if missing:
        raise BenchError(f"{len(missing)} of {len(expected)} cases are missing, the first {describe(missing[0])}")
    return found


def worst(found, name):
    """The case of the largest figure, the first in case order on a tie."""
    if not found:
        raise BenchError("no case to judge")
    best = None
    for case, figures in found.items():
        if best is None or figures[name] > found[best][name]:
            best = case
    return best


# TRACKING

OLD = ("0.18", "1.02")
FINAL = ("0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0")
SKEW = ("-0.2n", "0.2n")
ALL_TRACKING = [(old, final, skew) for old in OLD for final in FINAL for skew in SKEW]
# the largest errors at ss_cold in the sizing's ordering
LARGEST = [("0.18", "0.6"), ("0.18", "0.7"), ("0.18", "0.8"), ("1.02", "0.4")]
FEW_TRACKING = [(old, final, skew) for old, final in LARGEST for skew in SKEW]
SLOWEST = "ss_cold"
TRACKING_STOP = "34n"
HELD_DELAY = "1n"
EDGE = 0.1e-9
SAMPLE_RISE = 7e-9
BOOST_RISE = SAMPLE_RISE + 8e-9
SAMPLE_FALL = SAMPLE_RISE + 25e-9

TRACKING_STIMULUS = """.param tcode = 1n
.param treturn = {tsample - 4.5n}
* an old sample below VCM ends its conversion at D = 1023, one above it at D = 0
.param dold = {vold < vcm ? vdd : 0}

* SUPPLIES AND REFERENCES
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VREFP VREFP 0 {vrefp}
VREFN VREFN 0 {vrefn}
VCM VCM 0 {vcm}

* CONTROL
VSAMPLE SAMPLE 0 PWL(0 0 {tsample} 0 {tsample + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0)

* CODE
* Midscale at the start, the old sample's code from tcode, then the return in two steps.
VD9 D9 0 PWL(0 {vdd} {tcode} {vdd} {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} {vdd})
VD8 D8 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} 0)
VD7 D7 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} 0)
VD6 D6 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} 0)
VD5 D5 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} 0)
VD4 D4 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)
VD3 D3 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)
VD2 D2 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)
VD1 D1 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)
VD0 D0 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)

* HOLD AT THE START
* The run starts in hold with the old sample on node A at midscale, because the transmission gate's latch
* has two stable states with SAMPLE high and the operating point would pick one.
.ic v(TOPP)={vold} v(TOPN)={2*vcm - vold} v(BRP)={vrefn} v(BRN)={vrefp}
"""

TRACKING_CASE = re.compile(r"case (?P<case>from \S+ to \S+ skew \S+): error (?P<error>\S+) LSB, "
                           r"held (?P<held>\S+) LSB, reset (?P<reset>\S+) mV")


def tracking_cases(corner_name):
    return list(ALL_TRACKING) if corner_name == SLOWEST else list(FEW_TRACKING)


def tracking_label(case):
    old, final, skew = case
    return f"from {old} to {final} skew {skew}"


def describe_tracking(case):
    old, final, skew = case
    side = "before" if skew.startswith("-") else "after"
    return f"from {old} V to {final} V, BOOST falling {skew.lstrip('-+').rstrip('n')} ns {side} SAMPLE"


def list_tracking(cases):
    """The cases on one line, steps first and their skews after."""
    steps = []
    for old, final, _ in cases:
        if (old, final) not in steps:
            steps.append((old, final))
    skews = sorted({skew for *_, skew in cases}, key=lambda skew: skew.startswith("-"), reverse=True)
    words = ", ".join(f"{old} to {final} V" for old, final in steps)
    edges = " and ".join(f"{skew.lstrip('-+').rstrip('n')} ns {'before' if skew.startswith('-') else 'after'}"
                         for skew in skews)
    return f"{len(cases)} cases: {words}; BOOST falling {edges} SAMPLE"


def seconds(text):
    return float(text.rstrip("n")) * 1e-9


def tracking_sources(corner, case):
    """{source: points} of the sources that change from case to case. The input moves from the old sample to
    its final value as SAMPLE rises."""
    old, final, skew = float(case[0]), float(case[1]), seconds(case[2])
    vinp = [(0, old), (SAMPLE_RISE, old), (SAMPLE_RISE + EDGE, final)]
    boost_fall = SAMPLE_FALL + skew
    return {"vinp": vinp,
            "vinn": [(time, 2 * corner.vcm - level) for time, level in vinp],
            "vboost": [(0, 0), (BOOST_RISE, 0), (BOOST_RISE + EDGE, corner.vdd), (boost_fall, corner.vdd),
                       (boost_fall + EDGE, 0)]}


def tracking_control(corner, cases, extra=(), saves=()):
    lines = [".control", "save v(topp) v(topn) v(vinp) v(vinn) v(brp) v(brn) v(boost) v(sample) v(vdd) v(vrefp) "
             "v(vrefn)" + "".join(f" {save}" for save in saves)]
    for case in cases:
        lines += alter_lines(tracking_sources(corner, case))
        lines += [
            # the end covers SAMPLE falling at 32 ns, 0.2 ns of skew, and the held instant 1 ns later
            f"tran 20p {TRACKING_STOP} 0 {MAX_STEP}",
            "let vhalf = v(vdd)[0] / 2",
            "let refp = v(vrefp)[0]",
            "let refn = v(vrefn)[0]",
            "let lsb = 2 * (refp - refn) / 1024",
            "let top = v(topp) - v(topn)",
            "let in = v(vinp) - v(vinn)",
            "meas tran instant when v(boost)=$&vhalf fall=1",
            "meas tran opened when v(sample)=$&vhalf fall=1",
            "meas tran held find top at=$&instant",
            "meas tran input find in at=$&instant",
            "meas tran node_p find v(brp) at=$&instant",
            "meas tran node_n find v(brn) at=$&instant",
            "let later = instant",
            "if opened > instant",
            "  let later = opened",
            "end",
            f"let later = later + {HELD_DELAY}",
            "meas tran held_late find top at=$&later",
            "meas tran input_late find in at=$&later",
            "let error_lsb = abs(held - input) / lsb",
            "let held_lsb = (held_late - input_late) / lsb",
            "let reset_mv = abs(node_p - refn) * 1000",
            "if abs(node_n - refp) * 1000 > reset_mv",
            "  let reset_mv = abs(node_n - refp) * 1000",
            "end",
            *extra,
            f'echo "case {tracking_label(case)}: error $&error_lsb LSB, held $&held_lsb LSB, reset $&reset_mv mV"',
            "destroy all",
        ]
    return lines + [".endc"]


def tracking_deck(corner, paths, subckts, cases, extra=(), saves=()):
    """The cases of one old sample, which the initial condition sets; they differ in the input and BOOST only."""
    olds = {old for old, _, _ in cases}
    if len(olds) != 1:
        raise BenchError(f"a tracking deck holds the cases of one old sample, not {len(olds)}")
    lines = [f"* sampler tracking, node-B reset and held error at {corner.name}", f'.include "{corner.header}"',
             *(f'.include "{Path(path).resolve()}"' for path in paths), *top_lines(subckts),
             f".param vold = {cases[0][0]}", f".param tedge = {EDGE:g}", f".param tsample = {SAMPLE_RISE:g}",
             f".param tfall = {SAMPLE_FALL:g}", TRACKING_STIMULUS, "* INPUTS AND BOOST",
             *source_lines(tracking_sources(corner, cases[0])),
             *tracking_control(corner, cases, extra, saves), ".end"]
    return "\n".join(lines) + "\n"


def by_old_sample(cases):
    """The cases in decks of one old sample each, which the deck's initial condition holds, and as many cases a
    deck as the smallest old sample has, so that the processes get even shares."""
    groups = {}
    for case in cases:
        groups.setdefault(case[0], []).append(case)
    size = min(len(group) for group in groups.values())
    return [group[index:index + size] for group in groups.values() for index in range(0, len(group), size)]


def read_tracking(texts, cases):
    """Each case's (error, held sample, reset); the held sample's error keeps its sign."""
    expected = {tracking_label(case): case for case in cases}
    found = read_cases(texts, TRACKING_CASE, expected, describe_tracking)
    return {case: (figures["error"], figures["held"], figures["reset"]) for case, figures in found.items()}


def skew_errors(found):
    """|held sample with BOOST falling first - held sample with SAMPLE falling first| of each input step, in LSB.
    A transmission gate that conducts again for the skew moves the first one only."""
    steps = {}
    for (old, final, skew), (_, held, _) in found.items():
        steps.setdefault((old, final), {})[skew.startswith("-")] = held
    return {(old, final): abs(pair[True] - pair[False]) for (old, final), pair in steps.items() if len(pair) == 2}


def tracking_figures(found):
    """(figure name, value, worst case line) of error_lsb, held_lsb, skew_lsb and reset_mv."""
    figures = {case: {"error": error, "held": abs(held), "reset": reset} for case, (error, held, reset) in found.items()}
    out = []
    for name, key, what in (("error_lsb", "error", "worst tracking error"), ("held_lsb", "held", "worst held error"),
                            ("reset_mv", "reset", "worst reset error")):
        case = worst(figures, key)
        out.append((name, figures[case][key], f"{what} {describe_tracking(case)}"))
    skews = skew_errors(found)
    if not skews:
        raise BenchError("no input step ran with both skews")
    step = max(skews, key=skews.get)
    out.append(("skew_lsb", skews[step], f"largest change of the held sample between the skews, from {step[0]} V "
                                         f"to {step[1]} V"))
    return out


def tracking(corner, root=Path(".")):
    folder = Path(corner.folder)
    paths, subckts, before, after = netlists(corner, "bootstrap", folder, root)
    cases = tracking_cases(corner.name)
    decks = [tracking_deck(corner, paths, subckts, part) for part in by_old_sample(cases)]
    found = read_tracking(run_decks(decks, folder), cases)
    return cases, found, before, after


# DRIVER SETTLING

PATHS = (1022, 0, 682, 340)
BITS = tuple(range(8, -1, -1))
FIRST_EDGE_NS = 1
CYCLE_NS = 8
SETTLED_NS = 7.5             # after the D edge, the reference the error is taken against

SETTLING_STIMULUS = """* SUPPLIES AND REFERENCES
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VREFP VREFP 0 {vrefp}
VREFN VREFN 0 {vrefn}
VCM VCM 0 {vcm}
VTSETTLE TSETTLE 0 {tsettle}

* HOLD
* A zero input was sampled, and the samplers stay open for the whole conversion.
VINP VINP VCM 0
VINN VINN VCM 0
VSAMPLE SAMPLE 0 0
VBOOST BOOST 0 0
.ic v(TOPP)={vcm} v(TOPN)={vcm} v(BRP)={vrefn} v(BRN)={vrefp}
"""


def edge_ns(bit):
    """The start of the D edge at which `bit` is tried."""
    return FIRST_EDGE_NS + (8 - bit) * CYCLE_NS


def settling_sources(corner, path):
    """{source: points} of D9 to D0 on a conversion path. Bit j is set at its edge and keeps its value or clears
    at the next one, as bit j of the path says."""
    high = corner.vdd
    sources = {}
    for bit in range(9, -1, -1):
        points = [(0, high if bit == 9 else 0)]
        if bit < 9:
            start = edge_ns(bit) * 1e-9
            points += [(start, 0), (start + EDGE, high)]
        if bit > 0:
            start = edge_ns(bit - 1) * 1e-9
            points += [(start, high), (start + EDGE, high * ((path >> bit) & 1))]
        sources[f"vd{bit}"] = points
    return sources


SETTLING_CASE = re.compile(r"case (?P<case>path \d+ bit \d+): error (?P<error>\S+) LSB")


def settling_control(corner, paths):
    lines = [".control", "save v(topp) v(topn) v(vrefp) v(vrefn) v(tsettle)"]
    for path in paths:
        lines += alter_lines(settling_sources(corner, path))
        lines += [
            f"tran 20p {settling_stop():g}n 0 {MAX_STEP}",
            "let lsb = 2 * (v(vrefp)[0] - v(vrefn)[0]) / 1024",
            "let tsettle = v(tsettle)[0]",
            "let top = v(topp) - v(topn)",
        ]
        for bit in BITS:
            lines += [
                # the middle of the D edge
                f"let edge = {edge_ns(bit) + EDGE * 0.5e9:g}n",
                "let early = edge + tsettle",
                f"let late = edge + {SETTLED_NS}n",
                "meas tran at_tsettle find top at=$&early",
                "meas tran settled find top at=$&late",
                "let error_lsb = abs(at_tsettle - settled) / lsb",
                f'echo "case path {path} bit {bit}: error $&error_lsb LSB"',
                # a measure that fails keeps its last value, so clear them for the next bit
                "unlet at_tsettle settled error_lsb",
            ]
        lines.append("destroy all")
    return lines + [".endc"]


def settling_stop():
    """The end of the transient in ns, 0.5 ns after the last bit's settled reference."""
    return edge_ns(0) + SETTLED_NS + 0.5


def settling_deck(corner, paths, subckts, conversion_paths):
    lines = [f"* bit driver settling at tsettle at {corner.name}", f'.include "{corner.header}"',
             *(f'.include "{Path(path).resolve()}"' for path in paths), *top_lines(subckts), SETTLING_STIMULUS,
             "* CODE", *source_lines(settling_sources(corner, conversion_paths[0])),
             *settling_control(corner, conversion_paths), ".end"]
    return "\n".join(lines) + "\n"


def codes(path, bit):
    """The code before and after the edge at which `bit` is tried on `path`."""
    decided = sum(path & (1 << j) for j in range(bit + 2, 10))
    before = decided | 1 << (bit + 1)
    after = decided | (path & 1 << (bit + 1)) | 1 << bit
    return before, after


def describe_settling(case):
    path, bit = case
    before, after = codes(path, bit)
    verdict = "kept" if path & 1 << (bit + 1) else "rejected"
    return f"bit {bit} set with bit {bit + 1} {verdict}, code {before} to {after}"


def read_settling(texts, paths=PATHS):
    expected = {f"path {path} bit {bit}": (path, bit) for path in paths for bit in BITS}
    found = read_cases(texts, SETTLING_CASE, expected, describe_settling)
    return {case: figures["error"] for case, figures in found.items()}


def settling_figure(found):
    case = worst({key: {"error": error} for key, error in found.items()}, "error")
    return found[case], f"worst settling {describe_settling(case)}"


def settling(corner, root=Path(".")):
    folder = Path(corner.folder)
    paths, subckts, before, after = netlists(corner, "drivers", folder, root)
    decks = [settling_deck(corner, paths, subckts, part) for part in split(list(PATHS))]
    return read_settling(run_decks(decks, folder)), before, after


# HOLD LEAKAGE

LEAKAGE_FINAL = ("1.0", "0.2")
LEAKAGE_STOP = "103n"

LEAKAGE_STIMULUS = """.param tedge = 0.1n
.param tsample = 1n
.param tboost = {tsample + 8n}
.param tfall = {tsample + 25n}
* The inputs move within the first nanosecond of hold, so that their step through the open switches'
* capacitance is over before the drift window starts.
.param tmove = {tfall + 0.4n}

* SUPPLIES AND REFERENCES
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VREFP VREFP 0 {vrefp}
VREFN VREFN 0 {vrefn}
VCM VCM 0 {vcm}

* INPUTS
VINP VINP 0 PWL(0 {vcm} {tmove} {vcm} {tmove + tedge} {vfinal})
VINN VINN 0 PWL(0 {vcm} {tmove} {vcm} {tmove + tedge} {2*vcm - vfinal})

* CONTROL
VSAMPLE SAMPLE 0 PWL(0 0 {tsample} 0 {tsample + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0)
VBOOST BOOST 0 PWL(0 0 {tboost} 0 {tboost + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0)

* CODE
* Midscale throughout.
VD9 D9 0 {vdd}
VD8 D8 0 0
VD7 D7 0 0
VD6 D6 0 0
VD5 D5 0 0
VD4 D4 0 0
VD3 D3 0 0
VD2 D2 0 0
VD1 D1 0 0
VD0 D0 0 0

* HOLD AT THE START
.ic v(TOPP)={vcm} v(TOPN)={vcm} v(BRP)={vrefn} v(BRN)={vrefp}
"""

LEAKAGE_CASE = re.compile(r"case (?P<case>input \S+): drift (?P<drift>\S+) LSB, input step (?P<step>\S+) LSB")


def leakage_control(final):
    return [
        ".control",
        "save v(topp) v(topn) v(boost) v(vdd) v(vrefp) v(vrefn)",
        f"tran 20p {LEAKAGE_STOP} 0 {LEAKAGE_STEP}",
        "let lsb = 2 * (v(vrefp)[0] - v(vrefn)[0]) / 1024",
        "let vhalf = v(vdd)[0] / 2",
        "let top = v(topp) - v(topn)",
        "meas tran instant when v(boost)=$&vhalf fall=1",
        "let before = instant + 0.3n",
        "let start = instant + 1n",
        "let stop = start + 75n",
        "meas tran top_before find top at=$&before",
        "meas tran top_start find top at=$&start",
        "meas tran top_high max top from=$&start to=$&stop",
        "meas tran top_low min top from=$&start to=$&stop",
        "let drift_lsb = max(abs(top_high - top_start), abs(top_low - top_start)) / lsb",
        "let step_lsb = (top_start - top_before) / lsb",
        f'echo "case input {final}: drift $&drift_lsb LSB, input step $&step_lsb LSB"',
        ".endc",
    ]


def leakage_deck(corner, paths, subckts, final):
    lines = [f"* hold drift of the sampled top plates at {corner.name}", f'.include "{corner.header}"',
             *(f'.include "{Path(path).resolve()}"' for path in paths), *top_lines(subckts),
             TOLERANCE, f".param vfinal = {final}", LEAKAGE_STIMULUS, *leakage_control(final), ".end"]
    return "\n".join(lines) + "\n"


def describe_leakage(final):
    return f"with VINP at {final} V"


def read_leakage(texts, finals=LEAKAGE_FINAL):
    """(drift, input step) in LSB of each full-scale input; the step keeps its sign."""
    expected = {f"input {final}": final for final in finals}
    found = read_cases(texts, LEAKAGE_CASE, expected, describe_leakage)
    return {final: (figures["drift"], figures["step"]) for final, figures in found.items()}


def leakage_figures(found):
    """The largest drift and the lines naming its case and the largest input step."""
    drift = worst({final: {"drift": drift} for final, (drift, _) in found.items()}, "drift")
    step = worst({final: {"step": abs(step)} for final, (_, step) in found.items()}, "step")
    return found[drift][0], [f"worst drift {describe_leakage(drift)}",
                             f"largest input step through the open switches {abs(found[step][1]):.3g} LSB, "
                             f"VINP at {step} V"]


def leakage(corner, root=Path(".")):
    folder = Path(corner.folder)
    paths, subckts, before, after = netlists(corner, "bootstrap", folder, root)
    decks = [leakage_deck(corner, paths, subckts, final) for final in LEAKAGE_FINAL]
    return read_leakage(run_decks(decks, folder)), before, after
