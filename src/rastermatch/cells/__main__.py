import argparse
import sys
import time
from pathlib import Path

from . import CELLS, build
from ..layout.bins import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rastermatch.cells", description="Write the GDS of each cell.")
    parser.add_argument("cells", nargs="*", default=CELLS, help=f"cells to build (default: {' '.join(CELLS)})")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.perf_counter()
    for name in args.cells:
        try:
            layout = build(name)
        except (LayoutError, ModuleNotFoundError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        layout.write(str(out / f"{name}.gds"))
    print(f"built {len(args.cells)} layouts in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
