import argparse
import sys
from pathlib import Path

from . import CELLS, CircuitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rastermatch.circuits",
                                     description="Write the schematic netlist of each cell from design/sizes.toml.")
    parser.add_argument("cells", nargs="*", default=CELLS, help=f"cells to write (default: {' '.join(CELLS)})")
    parser.add_argument("--out", default="build/spice", help="folder for CELL.spice")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"no schematic for {', '.join(unknown)}; the cells are {' '.join(CELLS)}")

    try:
        from .modules import netlist
    except ModuleNotFoundError as error:
        print(f"{error}: run this with the Hdl21 venv's python (.venv-hdl21/bin/python)", file=sys.stderr)
        return 1
    from ..design import load_sizes

    # every netlist is made before any is written, so a failure leaves no mix of old and new
    sizes = load_sizes()
    texts = {}
    for name in args.cells:
        try:
            texts[name] = netlist(name, sizes)
        except CircuitError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        with open(out / f"{name}.spice", "w", encoding="ascii", newline="\n") as handle:
            handle.write(text)
    print(f"wrote {len(texts)} netlists to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
