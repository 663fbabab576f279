import argparse
import re
import sys

from . import CheckError
from .centroid import worst_offset
from .netlist import match_netlist
from .rings import open_rings

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


def format_nm(value):
    text = f"{value:.1f}"
    return text[:-2] if text.endswith(".0") else text


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m rastermatch.checks",
        usage="%(prog)s [--cell CELL] [--netlist SPICE] [--centroid FIGURE GDS [GDS ...]] [--rings FIGURE GDS [GDS ...]]",
        description="Centroid and guard-ring rules of rastermatch layouts, printed as 'name = value' figures.",
    )
    parser.add_argument("--centroid", nargs="+", action="append", default=[], metavar=("FIGURE", "GDS"),
                        help="worst distance in nm between the device centroids of any group in the GDS files")
    parser.add_argument("--rings", nargs="+", action="append", default=[], metavar=("FIGURE", "GDS"),
                        help="number of groups in the GDS files without a closed, tied guard ring")
    parser.add_argument("--cell", help="cell to judge in every file (default: the single top cell)")
    parser.add_argument("--netlist", help="extracted netlist; every judged cell that it holds must have "
                                          "as many gates as it has transistors")
    arguments = parser.parse_args(argv)

    requests = [("centroid", *entry) for entry in arguments.centroid]
    requests += [("rings", *entry) for entry in arguments.rings]
    if not requests:
        parser.error("give at least one --centroid or --rings")
    seen = set()
    for kind, name, *paths in requests:
        if not FIGURE_NAME.fullmatch(name) or name.lower().endswith(".gds"):
            parser.error(f"--{kind}: {name!r} is not a figure name (the name comes before the GDS files)")
        if not paths:
            parser.error(f"--{kind} {name}: no GDS file given after the figure name")
        if name in seen:
            parser.error(f"figure {name} given twice")
        seen.add(name)
    return requests, arguments.cell, arguments.netlist


def main(argv=None):
    requests, cell_name, netlist = parse(argv)

    # every figure is worked out before any is printed, so a failure prints none
    try:
        if netlist is not None:
            match_netlist(sorted({path for _, _, *paths in requests for path in paths}), netlist, cell_name)
        figures = []
        for kind, name, *paths in requests:
            if kind == "centroid":
                figures.append((name, format_nm(worst_offset(paths, cell_name))))
            else:
                figures.append((name, str(open_rings(paths, cell_name))))
    except CheckError as error:
        print(f"rastermatch.checks: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
