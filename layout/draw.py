import argparse
import importlib
import pathlib
import sys

import gdstk

CELLS = ["bw_amp1", "bw_detector", "bw_dac"]


def drawn_cells():
    """The cell modules present in this package, in CELLS order."""
    here = pathlib.Path(__file__).parent
    return [name for name in CELLS if (here / f"{name}.py").exists()]


def write(name, folder):
    module = importlib.import_module(f"layout.{name}")
    top = module.draw()
    if top.name != name:
        raise SystemExit(f"layout.{name}.draw() returned the cell {top.name}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.draw", description="write the GDS of every drawn cell")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/layout"))
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell module present)")
    args = parser.parse_args(argv)
    present = drawn_cells()
    chosen = args.cells or present
    missing = [name for name in chosen if name not in present]
    if missing:
        raise SystemExit(f"no layout module for {', '.join(missing)}")
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in chosen:
        try:
            print(write(name, args.out))
        except Exception as error:
            print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        raise SystemExit(f"not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    sys.exit(main())
