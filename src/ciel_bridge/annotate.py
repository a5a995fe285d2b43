import re
from dataclasses import dataclass, field
from pathlib import Path

from .bridge import Network, NetworkError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class ExtractionError(ValueError):
    """An extracted netlist that the reader can't use."""


def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"{where}: '{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


@dataclass
class Circuit:
    name: str
    ports: list
    mims: list = field(default_factory=list)      # (plus, minus, w_um, l_um, m)
    wires: list = field(default_factory=list)     # (first, second, farad)
    mos: list = field(default_factory=list)       # (name, model, drain, gate, source, bulk, params)


def _parameters(words, where):
    params = {}
    positional = []
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = spice_number(value, where)
        else:
            positional.append(word)
    return positional, params


def read(path, cell=None):
    """Read one subcircuit of an extracted or hand netlist: MIM devices, C elements and MOS devices."""
    from .design import read_text
    return parse(read_text(path, ExtractionError), str(path), cell)


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ExtractionError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def parse(text, source="netlist", cell=None):
    circuits = {}
    current = None
    for number, line in _logical_lines(text):
        where = f"{source}, line {number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ExtractionError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise ExtractionError(f"{where}: .subckt without a name")
            current = Circuit(words[1], [w for w in words[2:] if "=" not in w])
            continue
        if head == ".ends":
            if current is None:
                raise ExtractionError(f"{where}: .ends without .subckt")
            circuits[current.name] = current
            current = None
            continue
        if head in (".end", ".include", ".lib", ".param", ".option", ".options"):
            continue
        if current is None:
            raise ExtractionError(f"{where}: '{line}' lies outside every .subckt")
        if head.startswith("c"):
            if len(words) < 4:
                raise ExtractionError(f"{where}: capacitor '{line}' needs two nets and a value")
            value = words[3].split("=", 1)[-1]
            current.wires.append((words[1], words[2], spice_number(value, where)))
        elif head.startswith("x"):
            positional, params = _parameters(words[1:], where)
            if not positional:
                raise ExtractionError(f"{where}: instance '{line}' names no subcircuit")
            model = positional[-1].lower()
            nets = positional[:-1]
            if model == "cap_cmim":
                if len(nets) != 2 or "w" not in params or "l" not in params:
                    raise ExtractionError(f"{where}: cap_cmim needs two nets, w and l")
                current.mims.append((nets[0], nets[1], params["w"] * 1e6, params["l"] * 1e6,
                                     int(round(params.get("m", 1)))))
            elif model in MOS_MODELS:
                if len(nets) != 4:
                    raise ExtractionError(f"{where}: {model} needs four nets")
                current.mos.append((words[0], model, *nets, params))
            else:
                raise ExtractionError(f"{where}: the reader does not know subcircuit '{positional[-1]}'")
        else:
            raise ExtractionError(f"{where}: the reader can't use '{line}'")
    if current is not None:
        raise ExtractionError(f"{source}: .subckt {current.name} has no .ends")
    if not circuits:
        raise ExtractionError(f"{source}: no .subckt found")
    if cell is None:
        if len(circuits) > 1:
            raise ExtractionError(f"{source}: several subcircuits ({', '.join(circuits)}); name the cell")
        return next(iter(circuits.values()))
    if cell not in circuits:
        raise ExtractionError(f"{source}: no .subckt {cell}")
    return circuits[cell]


def network(circuit, mim_ff, sides=()):
    """Capacitance network of a circuit. mim_ff(w_um, l_um) gives one MIM at the wanted corner."""
    result = Network()
    for plus, minus, w_um, l_um, count in circuit.mims:
        result.add(plus, minus, count * mim_ff(w_um, l_um), mim=True)
    for first, second, farad in circuit.wires:
        result.add(first, second, farad * 1e15)
    nodes = {node for side in sides for node in (side.node_a, side.node_b)}
    for name, model, *nets, params in circuit.mos:
        touched = nodes.intersection(nets)
        if touched:
            raise NetworkError(
                f"{name} ({model}) touches {', '.join(sorted(touched))}; its junction term is not read yet")
    return result


# SUMMARY OF NODES A AND B

def touching(circuit, sides):
    """The part of a circuit that touches nodes A or B, as a summary for sizing.

    MIM devices keep their geometry, so that sizing can re-evaluate them at any corner
    and with another Ca. Wiring capacitances are summed per pair of nets.
    """
    nodes = {node for side in sides for node in (side.node_a, side.node_b)}
    mims = {}
    for plus, minus, w_um, l_um, count in circuit.mims:
        if plus in nodes or minus in nodes:
            key = (plus, minus, round(w_um, 6), round(l_um, 6))
            mims[key] = mims.get(key, 0) + count
    wires = {}
    for first, second, farad in circuit.wires:
        if (first in nodes or second in nodes) and first != second:
            pair = tuple(sorted((first, second)))
            wires[pair] = wires.get(pair, 0.0) + farad * 1e15
    return mims, wires


def summary_text(circuit, sides, source):
    mims, wires = touching(circuit, sides)
    lines = [
        f"# Generated by `ciel-bridge annotate {source} --write`, from the extraction of cell {circuit.name}.",
        "# Capacitances that touch nodes A and B: MIM devices by geometry, wiring in fF.",
        "",
        f'cell = "{circuit.name}"',
        "",
    ]
    for (plus, minus, w_um, l_um), count in sorted(mims.items()):
        lines += ["[[mim]]", f'plus = "{plus}"', f'minus = "{minus}"', f"w_um = {w_um:.3f}", f"l_um = {l_um:.3f}",
                  f"count = {count}", ""]
    for (first, second), value in sorted(wires.items()):
        lines += ["[[wire]]", f'first = "{first}"', f'second = "{second}"', f"ff = {value:.5f}", ""]
    return "\n".join(lines).rstrip() + "\n"


def read_summary(path):
    from .design import read_toml
    path = Path(path)
    data = read_toml(path, ExtractionError)
    circuit = Circuit(str(data.get("cell", path.stem)), [])
    try:
        for mim in data.get("mim", []):
            circuit.mims.append((mim["plus"], mim["minus"], float(mim["w_um"]), float(mim["l_um"]), int(mim["count"])))
        for wire in data.get("wire", []):
            circuit.wires.append((wire["first"], wire["second"], float(wire["ff"]) * 1e-15))
    except (KeyError, TypeError, ValueError) as error:
        raise ExtractionError(f"{path}: an entry lacks or garbles {error}") from error
    if not circuit.mims:
        raise ExtractionError(f"{path}: no MIM device touches nodes A and B")
    return circuit


def with_ca(circuit, side, w_um, l_um):
    """A copy of the circuit with the MIM between the side's nodes A and B redrawn as w x l."""
    copy = Circuit(circuit.name, list(circuit.ports), [], list(circuit.wires), list(circuit.mos))
    found = False
    for plus, minus, w, l, count in circuit.mims:
        if {plus, minus} == {side.node_a, side.node_b}:
            if found or count != 1:
                raise ExtractionError(f"side {side.name}: Ca is not one MIM device")
            copy.mims.append((plus, minus, w_um, l_um, 1))
            found = True
        else:
            copy.mims.append((plus, minus, w, l, count))
    if not found:
        raise ExtractionError(f"side {side.name}: no MIM device between {side.node_a} and {side.node_b}")
    return copy


def ca_geometry(circuit, side):
    """Width and length of Ca, the width being the side it shares with the LSB unit.

    The extraction may name the two sides of a MIM the other way round from the drawing.
    """
    unit = None
    for plus, minus, w, l, count in circuit.mims:
        if {plus, minus} == {side.node_b, side.own[0]}:
            unit = {w, l}
    for plus, minus, w, l, count in circuit.mims:
        if {plus, minus} == {side.node_a, side.node_b}:
            if unit is not None and l in unit and w not in unit:
                return l, w
            return w, l
    raise ExtractionError(f"side {side.name}: no MIM device between {side.node_a} and {side.node_b}")
