import argparse
import sys
from pathlib import Path


def layout(args):
    from .layout import cells, export
    names = args.cells or list(cells.LEAF_CELLS)
    for name in names:
        design = cells.build(name, kit=args.kit)
        path = Path(args.out) / f"{name}.gds"
        export.write_gds(design, path, top=name)
        info = export.summary(design)
        (x0, y0), (x1, y1) = info["bbox"]
        print(f"{name}: {(x1 - x0) / 1000:.3f} x {(y1 - y0) / 1000:.3f} um, {sum(info['shapes'].values())} shapes -> {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rudder", description="tree charge pump sizing and layout")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("layout", help="write leaf-cell layouts as GDS")
    one.add_argument("cells", nargs="*", help="leaf cells (default: all)")
    one.add_argument("--out", default="build/gds")
    one.add_argument("--kit", default="sky130A")
    one.set_defaults(run=layout)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ValueError, OSError) as problem:
        print(f"rudder {args.command}: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
