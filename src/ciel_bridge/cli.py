import argparse
import os
import sys
from pathlib import Path

from . import __version__, annotate, bridge, comparator, frontend, kit
from .bridge import NetworkError, array_area_um2
from .characterise import KitError
from .design import DesignError, load
from .layout import LayoutError, draw as draw_cell
from .layout.cdac import bus_centres, draw
from .netlist import cdac_netlist
from .size import dac
from .size.spec import SpecError

KIT_DIR = "build/kit"
LIMITS = "signoff/sar10.limits.toml"


def command_draw(args):
    design = load(args.design)
    layout, drawing = draw(design)
    netlist = cdac_netlist(design)

    out = Path(args.build)
    gds = out / "gds" / "cdac.gds"
    spice = out / "netlist" / "cdac.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(gds)
    spice.write_text(netlist)

    if design.comparator is None:
        raise DesignError(f"{args.design}: no [comparator] section; run ciel-bridge size")
    comparator_spice = out / "netlist" / "comparator.spice"
    comparator_spice.write_text(comparator.netlist(design.comparator))
    for cell, part, write in (("bootstrap", design.bootstrap, frontend.bootstrap_netlist),
                              ("drivers", design.drivers, frontend.drivers_netlist)):
        if part is None:
            raise DesignError(f"{args.design}: no [{cell}] section; run ciel-bridge size")
        (out / "netlist" / f"{cell}.spice").write_text(write(part))
    for cell in ("comparator", "bootstrap", "drivers"):
        extra = bus_centres(layout) if cell == "drivers" else None
        try:
            print(draw_cell(cell, args.design, out / "gds" / f"{cell}.gds", extra=extra))
        except LayoutError as problem:
            raise DesignError(f"{args.design}: {problem}") from problem

    left, bottom, right, top = layout.bbox()
    print(f"cdac: {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2 drawn, "
          f"{array_area_um2(design):.0f} um2 from the pitch")
    print(f"wrote {gds}, {spice} and {comparator_spice}")
    return 0


def command_characterise(args):
    from .characterise import characterise
    characterise(args.limits, args.kit)
    return 0


def _tables(path):
    from .characterise import load as load_tables
    return load_tables(path)


def command_size(args):
    from .size import size
    size(args.spec, _tables(args.kit), out=args.out)
    return 0


def command_study(args):
    from .study import write
    for path in write(_tables(args.kit), args.out):
        print(f"wrote {path}")
    return 0


def report(circuit, mim, sides, lsb_bits=5):
    """Lines of the annotate report, and the reduced network of each side."""
    network = annotate.network(circuit, mim.capacitance_ff, sides)
    lines = []
    reduced = {}
    for side in sides:
        side_network = bridge.reduce_side(network, side)
        reduced[side.name] = side_network
        alpha = bridge.predicted_alpha(side_network, lsb_bits=lsb_bits)
        target = bridge.next_ca_ff(side_network, lsb_bits) - side_network.ca_other_ff
        w_um, l_um = annotate.ca_geometry(circuit, side)
        largest = max(side_network.lsb_to_a, key=abs)
        lines += [
            f"side {side.name}: C {side_network.unit_ff:.3f} fF, 2^{lsb_bits} C {side_network.lsb_array_ff:.3f} fF, "
            f"CPB {side_network.cpb_ff:.3f} fF, CPA {side_network.cpa_ff:.3f} fF",
            f"  Ca {side_network.ca_ff:.3f} fF effective: MIM {side_network.ca_mim_ff:.3f} fF "
            f"({w_um:.3f} x {l_um:.3f} um) and {side_network.ca_other_ff:.3f} fF more between "
            f"{side.node_a} and {side.node_b}",
            f"  direct couplings: LSB plates into {side.node_a} {sum(side_network.lsb_to_a):.4f} fF "
            f"(largest {largest:.4f} fF), MSB plates into {side.node_b} {sum(side_network.msb_to_b):.4f} fF",
            f"  alpha {alpha:.6f}; next Ca MIM {target:.3f} fF, {w_um:.3f} x "
            f"{dac.ca_length_um(mim, w_um, target):.3f} um",
        ]
    total = [sum(pair) for pair in zip(*(bridge.weights(reduced[s.name], lsb_bits) for s in sides))]
    lines.append(f"differential alpha {bridge.alpha_from_weights(total[lsb_bits:], total[:lsb_bits]):.6f}")
    return lines, reduced


def command_annotate(args):
    circuit = annotate.read(args.netlist, args.cell)
    tables = _tables(args.kit)
    sides = bridge.cdac_sides()
    lines, _ = report(circuit, tables.mim(args.corner), sides)
    print(f"annotate: {args.netlist}, cell {circuit.name}, MIM fit of corner {args.corner}")
    print("\n".join(lines))
    if args.write:
        Path(args.write).write_text(annotate.summary_text(circuit, sides, args.netlist))
        print(f"wrote {args.write}")
    return 0


def command_fixed_point(args):
    """Steps between the committed Ca and the Ca that the extraction asks for, printed per side."""
    from .size.spec import read
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise annotate.ExtractionError("no extracted netlist: give one or set SIGNOFF_NETLIST")
    circuit = annotate.read(netlist, args.cell)
    spec = read(args.spec)
    design = load(args.design)
    mim = _tables(args.kit).mim(spec.sizing_corner)
    sides = bridge.cdac_sides(spec.resolution, spec.lsb_bits)
    network = annotate.network(circuit, mim.capacitance_ff, sides)
    for side in sides:
        reduced = bridge.reduce_side(network, side)
        target = bridge.next_ca_ff(reduced, spec.lsb_bits) - reduced.ca_other_ff
        drawn = design.ca[side.name]
        length = dac.exact_length_um(mim, drawn.w_um, target)
        steps = abs(length - drawn.l_um) / kit.GRID_UM
        print(f"side {side.name}: committed Ca l {drawn.l_um:.3f} um, extraction asks for {length:.4f} um")
        print(f"ca_steps = {steps:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ciel-bridge", description="Bridge-DAC SAR sizing and layout on IHP SG13G2")
    parser.add_argument("--version", action="version", version=f"ciel-bridge {__version__}")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("characterise", help="ngspice tables of the kit's MIM and MOS devices")
    sub.add_argument("--limits", default=LIMITS)
    sub.add_argument("--kit", default=KIT_DIR)
    sub.set_defaults(run=command_characterise)

    sub = commands.add_parser("size", help="size the DAC from a target and write the design file")
    sub.add_argument("spec")
    sub.add_argument("--kit", default=KIT_DIR)
    sub.add_argument("--out")
    sub.set_defaults(run=command_size)

    sub = commands.add_parser("draw", help="draw the array and write its schematic netlist")
    sub.add_argument("--design", default="design/sar10.toml")
    sub.add_argument("--build", default="build")
    sub.set_defaults(run=command_draw)

    sub = commands.add_parser("study", help="plot gm/ID and ft of the MOS tables as SVG")
    sub.add_argument("--kit", default=KIT_DIR)
    sub.add_argument("--out", default="doc/figures")
    sub.set_defaults(run=command_study)

    sub = commands.add_parser("annotate", help="reduce an extracted array to the bridge and predict alpha")
    sub.add_argument("netlist")
    sub.add_argument("--cell")
    sub.add_argument("--corner", default="tt")
    sub.add_argument("--kit", default=KIT_DIR)
    sub.add_argument("--write", help="write the summary that sizing reads")
    sub.set_defaults(run=command_annotate)

    sub = commands.add_parser("fixed-point", help="compare the committed Ca with the one an extraction asks for")
    sub.add_argument("netlist", nargs="?")
    sub.add_argument("--spec", default="specs/sar10.toml")
    sub.add_argument("--design", default="design/sar10.toml")
    sub.add_argument("--cell")
    sub.add_argument("--kit", default=KIT_DIR)
    sub.set_defaults(run=command_fixed_point)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (DesignError, SpecError, KitError, annotate.ExtractionError, NetworkError) as error:
        print(f"ciel-bridge: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
