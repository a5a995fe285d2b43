import re
from dataclasses import dataclass
from pathlib import Path

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GROUND = ("0", "gnd")
BITS = 10
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class BenchError(RuntimeError):
    """A bench run that could not give its figures."""


# SUBCIRCUITS

@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    lines: tuple
    where: str


@dataclass(frozen=True)
class Device:
    name: str       # hierarchical, as ngspice names it (xsp.xms)
    model: str
    drain: str      # hierarchical node names, "0" for ground
    gate: str
    source: str
    bulk: str

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.bulk)


def logical_lines(text, where):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = "" if raw.lstrip().startswith("*") else re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{where}: a continuation line opens the netlist: {raw[:80]!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text, where):
    """{name: Subckt} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text, where):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise BenchError(f"{where}: .subckt {words[1] if len(words) > 1 else ''} opens inside "
                                 f".subckt {current[0]}")
            if len(words) < 2:
                raise BenchError(f"{where}: a .subckt line without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise BenchError(f"{where}: .ends outside a .subckt")
            name, ports, body = current
            if name.lower() in found:
                raise BenchError(f"{where}: .subckt {name} is defined twice")
            found[name.lower()] = Subckt(name, tuple(ports), tuple(body), where)
            current = None
        elif current is not None:
            current[2].append(line)
        elif mentions_mos(words):
            raise BenchError(f"{where}: a MOS device outside any .subckt: {line[:80]!r}")
    if current is not None:
        raise BenchError(f"{where}: .subckt {current[0]} has no .ends")
    return found


def mentions_mos(words):
    return any(word.lower() in (NMOS, PMOS) for word in words)


def read_netlists(paths):
    """Every .subckt of the given netlist files, each of which must exist."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
        for name, subckt in read_subckts(path.read_text(), str(path)).items():
            if name in found:
                raise BenchError(f".subckt {subckt.name} is in both {found[name].where} and {path}")
            found[name] = subckt
    return found


def node_name(net, prefix, connections):
    net = net.lower()
    if net in GROUND:
        return "0"
    if net in connections:
        return connections[net]
    return f"{prefix}.{net}" if prefix else net


def flatten(subckts, cell, prefix, connections):
    """The MOS devices of `cell` placed as `prefix`, its ports on the given nodes, descending into every
    instance of a subcircuit that the netlists define."""
    subckt = subckts.get(cell.lower())
    if subckt is None:
        raise BenchError(f"no .subckt {cell} in the netlists")
    devices = []
    for line in subckt.lines:
        words = line.split()
        element = words[0]
        if element[0].lower() != "x":
            if mentions_mos(words):
                raise BenchError(f"{subckt.where}: {element} names a MOS model but is no subcircuit call: "
                                 f"{line[:80]!r}")
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        if not positional:
            raise BenchError(f"{subckt.where}: can't read the line {line[:80]!r}")
        model = positional[-1].lower()
        nets = positional[:-1]
        name = f"{prefix}.{element}".lower() if prefix else element.lower()
        if model in (NMOS, PMOS):
            if len(nets) != 4:
                raise BenchError(f"{subckt.where}: {element} has {len(nets)} terminals where a MOS has 4: "
                                 f"{line[:80]!r}")
            pairs = [word.split("=", 1) for word in parameters]
            keys = {key.lower() for key, _ in pairs}
            if not all(key and value for key, value in pairs) or not {"w", "l"} <= keys:
                raise BenchError(f"{subckt.where}: {element} has no readable w and l: {line[:80]!r}")
            drain, gate, source, bulk = (node_name(net, prefix, connections) for net in nets)
            devices.append(Device(name, model, drain, gate, source, bulk))
        elif mentions_mos(words):
            raise BenchError(f"{subckt.where}: {element} names a MOS model out of place: {line[:80]!r}")
        elif model in subckts:
            inner = subckts[model]
            if len(nets) != len(inner.ports):
                raise BenchError(f"{subckt.where}: {element} has {len(nets)} nets for the {len(inner.ports)} "
                                 f"ports of {inner.name}")
            wiring = {port.lower(): node_name(net, prefix, connections) for port, net in zip(inner.ports, nets)}
            devices += flatten(subckts, model, name, wiring)
    return devices


# TOP LEVEL

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict      # port name (any case) -> top-level net

    def line(self, subckts):
        subckt = subckts.get(self.cell.lower())
        if subckt is None:
            raise BenchError(f"no .subckt {self.cell} in the netlists")
        given = {port.lower(): net for port, net in self.nets.items()}
        ports = [port.lower() for port in subckt.ports]
        if sorted(ports) != sorted(given):
            raise BenchError(f".subckt {subckt.name} in {subckt.where} has the ports {' '.join(subckt.ports)}, "
                             f"not {' '.join(self.nets)}")
        return " ".join([self.name, *(given[port] for port in ports), subckt.name])


def top_devices(subckts, instances):
    """Every MOS device below the deck's instances."""
    devices = []
    for instance in instances:
        subckt = subckts.get(instance.cell.lower())
        if subckt is None:
            raise BenchError(f"no .subckt {instance.cell} in the netlists")
        wiring = {port.lower(): node_name(net, "", {}) for port, net in instance.nets.items()}
        devices += flatten(subckts, instance.cell, instance.name.lower(), wiring)
    return devices


def instances():
    bits = range(BITS - 1, -1, -1)
    sides = {"VDD": "vdd", "VSS": "vss", "SAMPLE": "sample", "BOOST": "boost"}
    drivers = {"VDD": "vdd", "VSS": "vss", "VREFP": "vrefp", "VREFN": "vrefn", "SAMPLE": "sample",
               "BRP": "brp", "BRN": "brn"}
    drivers.update({f"D{index}": f"d{index}" for index in bits})
    drivers.update({f"DP{index}": f"dp{index}" for index in bits})
    drivers.update({f"DN{index}": f"dn{index}" for index in bits})
    cdac = {"TOPP": "topp", "TOPN": "topn", "BRP": "brp", "BRN": "brn", "TERMP": "vcm", "TERMN": "vcm",
            "VSS": "vss"}
    cdac.update({f"DP{index}": f"dp{index}" for index in bits})
    cdac.update({f"DN{index}": f"dn{index}" for index in bits})
    return [Instance("xsp", "bootstrap", dict(sides, VIN="vinp", VA="topp")),
            Instance("xsn", "bootstrap", dict(sides, VIN="vinn", VA="topn")),
            Instance("xdrv", "drivers", drivers),
            Instance("xdac", "cdac", cdac)]


# FINGERS

@dataclass(frozen=True)
class Finger:
    name: str
    nets: tuple         # drain, gate, source, bulk as written
    model: str
    parameters: tuple   # (key, value) as written

    def normalised(self):
        """(drain, gate, source, bulk) and parameters with drain and source in name order; ad/as and pd/ps
        follow them."""
        drain, gate, source, bulk = self.nets
        if drain.lower() <= source.lower():
            return self.nets, self.parameters
        parameters = tuple((SWAPPED.get(key.lower(), key), value) for key, value in self.parameters)
        return (source, gate, drain, bulk), parameters

    def key(self):
        nets, parameters = self.normalised()
        found = {}
        for key, value in parameters:
            if key.lower() == "m":
                continue
            found[key.lower()] = value.lower()
        self.multiplier()
        return self.model.lower(), tuple(net.lower() for net in nets), tuple(sorted(found.items()))

    def multiplier(self):
        for key, value in self.parameters:
            if key.lower() == "m":
                try:
                    count = float(value)
                except ValueError:
                    raise BenchError(f"{self.name}: m={value} is not a number") from None
                if count < 1 or count != int(count):
                    raise BenchError(f"{self.name}: m={value} is not a whole count")
                return int(count)
        return 1


def read_finger(line, where):
    """A MOS line as a Finger, or None for any other line; a garbled MOS line fails."""
    words = line.split()
    if not mentions_mos(words):
        return None
    positional = [word for word in words if "=" not in word]
    pairs = [word.split("=", 1) for word in words if "=" in word]
    if words[0][0].lower() != "x" or len(positional) != 6 or positional[5].lower() not in (NMOS, PMOS):
        raise BenchError(f"{where}: can't read the MOS line {line[:100]!r}")
    if words[:6] != positional:
        raise BenchError(f"{where}: a parameter comes before the model in {line[:100]!r}")
    keys = [key.lower() for key, _ in pairs]
    if not all(key and value for key, value in pairs) or len(set(keys)) != len(keys):
        raise BenchError(f"{where}: garbled parameters in {line[:100]!r}")
    return Finger(positional[0], tuple(positional[1:5]), positional[5], tuple((key, value) for key, value in pairs))


def joined_line(fingers):
    first = fingers[0]
    nets, parameters = first.normalised()
    words = [first.name, *nets, first.model]
    words += [f"{key}={value}" for key, value in parameters if key.lower() != "m"]
    words.append(f"m={sum(finger.multiplier() for finger in fingers)}")
    return " ".join(words)


def join_fingers(text, where):
    """The netlist with parallel fingers joined: MOS devices of one model on the same four nets, drain and
    source either way round, with the same parameters, become one device with m = their count. Comments go."""
    out, groups, order = [], {}, []
    inside = False

    def flush():
        for key in order:
            fingers = groups[key]
            out[fingers[0][0]] = joined_line([finger for _, finger in fingers])
        groups.clear()
        order.clear()

    for line in logical_lines(text, where):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            flush()
            inside = False
        finger = read_finger(line, where) if inside and head not in (".subckt", ".ends") else None
        if finger is None:
            out.append(line)
            continue
        key = finger.key()
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(None)
            groups[key].append((len(out) - 1, finger))
        else:
            groups[key].append((None, finger))
    if inside:
        raise BenchError(f"{where}: a .subckt has no .ends")
    return "\n".join(line for line in out if line is not None) + "\n"


def count_devices(text, where):
    return sum(1 for line in logical_lines(text, where) if read_finger(line, where) is not None)
