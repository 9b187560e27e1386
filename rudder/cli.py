import argparse
import os
import sys
from pathlib import Path

from .spice import SimulationError, version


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


def fit(args):
    from concurrent.futures import ThreadPoolExecutor
    from . import energy, spec
    from . import fit as fitting

    chosen = spec.corners(args.limits)
    if args.corner:
        known = {corner.name: corner for corner in chosen}
        unknown = [name for name in args.corner if name not in known]
        if unknown:
            raise spec.SpecError(f"corner {', '.join(unknown)} is not in {args.limits}; it has {', '.join(known)}")
        chosen = [known[name] for name in args.corner]
    out = Path(args.out)
    for corner in chosen:
        for stale in (out / f"{corner.name}.json", out / f"{corner.name}.energy.json"):
            stale.unlink(missing_ok=True)
    version()
    energy.plate_per_area(args.extracted)

    def one(corner):
        runs = out / "runs" / corner.name
        record = fitting.fit_record(corner, runs, args.kit)
        return corner, record, energy.characterise(corner, args.extracted, runs / "energy", args.kit)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, chosen))
    text = []
    for corner, record, energies in results:
        fitting.write_json(out / f"{corner.name}.json", record)
        fitting.write_json(out / f"{corner.name}.energy.json", energies)
        text.append(energy.table(record, energies))
    report = "\n\n".join(text) + "\n"
    (out / "table.txt").write_text(report)
    print(report, end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rudder", description="tree charge pump sizing and layout")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("layout", help="write leaf-cell layouts as GDS")
    one.add_argument("cells", nargs="*", help="leaf cells (default: all)")
    one.add_argument("--out", default="build/gds")
    one.add_argument("--kit", default="sky130A")
    one.set_defaults(run=layout)
    two = sub.add_parser("fit", help="fit the switch devices and characterise driver energy at every corner")
    two.add_argument("--corner", action="append", help="one corner of the specification (repeat; default: all)")
    two.add_argument("--limits", default="signoff/pump.limits.toml")
    two.add_argument("--extracted", default="build/extracted/rp_cfly_2x2.spice",
                     help="extracted flying-capacitor cell, for the MIM bottom-plate capacitance")
    two.add_argument("--out", default="build/fit")
    two.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    two.add_argument("--kit", default="sky130A")
    two.set_defaults(run=fit)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ValueError, OSError, SimulationError) as problem:
        print(f"rudder {args.command}: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
