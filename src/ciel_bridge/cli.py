import argparse
import sys
from pathlib import Path

from . import __version__
from .bridge import array_area_um2
from .cdac_layout import draw
from .design import DesignError, load
from .netlist import cdac_netlist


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

    left, bottom, right, top = layout.bbox()
    print(f"cdac: {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2 drawn, "
          f"{array_area_um2(design):.0f} um2 from the pitch")
    print(f"wrote {gds} and {spice}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ciel-bridge", description="Bridge-DAC SAR sizing and layout on IHP SG13G2")
    parser.add_argument("--version", action="version", version=f"ciel-bridge {__version__}")
    commands = parser.add_subparsers(dest="command", required=True)

    draw_parser = commands.add_parser("draw", help="draw the array and write its schematic netlist")
    draw_parser.add_argument("--design", default="design/sar10.toml")
    draw_parser.add_argument("--build", default="build")
    draw_parser.set_defaults(run=command_draw)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except DesignError as error:
        print(f"ciel-bridge: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
