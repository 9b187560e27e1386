import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import osc, oscbench, oscsize, spec, spice

CONFIG = Path("signoff/osc.toml")
# each deck's measures, under the names of the table
DECKS = {"start": ("benches/osc_start.sp", {"first_us": "start_us"}),
         "idle": ("benches/osc_idle.sp", {"idle_na": "idle_na", "clk_high_v": "clk_locked_v"})}
# name, the kit's process section, passive corner of res and cap together, temperature, V_o
CROSSINGS = (("ss_low", "ss", "low", 27.0, 1.2),
             ("ff_high", "ff", "high", 27.0, 1.2),
             ("ss_low_cold", "ss", "low", -20.0, 1.2),
             ("ff_high_hot", "ff", "high", 85.0, 1.14))
# figure of the table, the row that judges it and where that row stands
ROWS = (("fclk_mhz", "freq", "locked"), ("duty_pct", "duty", "project"), ("start_us", "start", "project"),
        ("idle_na", "idle", "project"))
PARTS = ("tran", "start", "idle")
# at 27 C the held code repeats a run of the search 10 us later, so the two agree unless the clock is not steady
STEADY_PCT = 1.0


class CrossingError(ValueError):
    pass


def crossings(limits=osc.LIMITS, kit="sky130A"):
    """The crossings as corners of the kit, at the specification's V_ph. A process or passive corner that the kit's
    library lacks fails here, before anything runs."""
    nominal = [one for one in spec.corners(limits, need=("vph",)) if one.process == "tt" and one.temp == 27]
    if not nominal:
        raise CrossingError(f"{limits} has no tt corner at 27 C to take V_ph from")
    found = []
    for name, process, passives, temp, vdd in CROSSINGS:
        corner = spec.Corner(name, process, vdd, temp, passives, passives, dict(nominal[0].params))
        spice.model_lines(corner, kit)
        found.append(corner)
    return found


def bounds(config=CONFIG, limits=osc.LIMITS):
    """{row: (where, least, greatest)} of the rows that the table judges; a bound the row lacks is None."""
    def bound(row, key, path):
        try:
            return spec.limit(row, key, path)
        except spec.SpecError as problem:
            if f"has no {key}" in str(problem):
                return None
            raise

    found = {}
    for _, row, where in ROWS:
        path = limits if where == "locked" else config
        least, greatest = bound(row, "min", path), bound(row, "max", path)
        if least is None and greatest is None:
            raise CrossingError(f"row {row} of {path} has no bound")
        found[row] = (where, least, greatest)
    return found


def misses(row, limits):
    """The rows that a crossing's figures miss, as 'row (where)'; a figure that was not made misses its row."""
    found = []
    for figure, name, _ in ROWS:
        where, least, greatest = limits[name]
        value = row.get(figure)
        if value is None:
            found.append(f"{name} (no figure)")
        elif (least is not None and value < least) or (greatest is not None and value > greatest):
            found.append(f"{name} ({where})")
    if row.get("search_inside") is False:
        found.append("trim (no code in the window at 27 C)")
    if row.get("temp") == 27 and row.get("fclk_mhz") is not None and row.get("search_mhz"):
        searched = row["search_mhz"][str(row["code"])]
        if abs(row["fclk_mhz"] / searched - 1) * 100 > STEADY_PCT:
            found.append(f"steady clock (held {row['fclk_mhz']:.3f} MHz against {searched:.3f} in the search)")
    return found


def log_figure(path, name):
    """One measure from a run's log; a missing log or a missing, doubled or garbled measure fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise CrossingError(f"no run log at {path}: {problem.strerror}") from None
    try:
        return spice.measures(text, [name])[name]
    except spice.SimulationError as problem:
        raise CrossingError(f"{path}: {problem}") from None


def characterised(record, limits=osc.LIMITS):
    """The corners that the record characterised: the specification's and those of the trim search at 27 C."""
    corners = spec.corners(limits, need=("vph",))
    found = {one.name: one for one in corners}
    found |= {searched.name: searched for searched in (oscsize.search_corner(one, corners) for one in corners)}
    return {name: one for name, one in found.items() if name in record.get("characterisation", {})}


def terms_for(record, corner, corners):
    """The characterisation of the same process and temperature, the one of the nearest passives and V_o first.
    It sets only the length of each run, since the cells' figures barely move with the passives."""
    same = [one for one in corners.values() if one.process == corner.process and one.temp == corner.temp]
    if not same:
        raise CrossingError(f"the record characterises no {corner.process} corner at {corner.temp:g} C")
    best = min(same, key=lambda one: ((one.res != corner.res) + (one.cap != corner.cap), abs(one.vdd - corner.vdd),
                                      one.name))
    return record["characterisation"][best.name]


def tran(record, corner, text, folder, corners, kit="sky130A"):
    """osc_tran at the corner: every code at 27 C for its process and passives, the nearest code to the target
    held at its temperature, and the nominal code beside it."""
    folder = Path(folder)
    load = record["clk_load_f"] * 1e15
    searched = oscsize.search_corner(corner)
    warm_terms, held_terms = terms_for(record, searched, corners), terms_for(record, corner, corners)
    predicted = {str(code): oscsize.predict(record, warm_terms, searched, code, kit=kit)["fclk_hz"] for code in osc.CODES}
    found = oscbench.search(folder / "search", spice.header(corner, kit), text, corner.res, corner.vdd, corner.vph, load,
                            predicted, kit)
    code, nearest = osc.nearest_code(found)
    nominal = record["nominal_code"]
    runs = [(one, oscbench.stop_us({one: oscsize.predict(record, held_terms, corner, one, kit=kit)["fclk_hz"]}))
            for one in dict.fromkeys((code, nominal))]
    held = oscbench.simulate(folder / "held", spice.header(corner, kit), oscbench.held_netlist(text, corner.res, corner.temp, kit),
                             runs, corner.vdd, corner.vph, load,
                             f"relax_osc at code {code} held at {corner.temp:g} C, and at the nominal code",
                             oscbench.SETTLED_US)
    low, high = osc.window()
    return {"search_mhz": {str(one): value / 1e6 for one, value in sorted(found.items())}, "code": code,
            "search_inside": osc.inside(nearest, low, high), "fclk_mhz": held[code]["fclk_hz"] / 1e6,
            "untrimmed_mhz": held[nominal]["fclk_hz"] / 1e6, "duty_pct": held[code]["duty_pct"],
            "power_uw": held[code]["power_w"] * 1e6}


def deck(name, corner, netlist_path, folder, kit="sky130A"):
    """One of the oscillator's deck benches at the corner, as signoff runs it: the netlist as it is, without the
    resistor body law that osc_tran adds."""
    path, figures = DECKS[name]
    body = oscbench.read(path, f"{name} bench")
    text = f".param vdd={corner.vdd:g}\n.param vph={corner.vph:g}\n.include {Path(netlist_path).resolve()}\n{body}"
    spice.run(folder, f"{name} bench of relax_osc at {corner.name}", corner, text, kit)
    return {key: log_figure(Path(folder) / "run.log", figure) for figure, key in figures.items()}


def study(record, corners, netlist_path, out, jobs=1, limits=osc.LIMITS, kit="sky130A"):
    """Every part at every corner, one ngspice run a folder: ({name: row}, {name: {part: error}})."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        text = oscbench.read(netlist_path, "netlist")
        oscbench.check_ports(text)
    except oscbench.BenchError as problem:
        raise CrossingError(str(problem)) from None
    copy = out / "relax_osc.spice"
    copy.write_text(text)
    known = characterised(record, limits)

    def part(corner, name):
        folder = out / corner.name / name
        if name == "tran":
            return tran(record, corner, text, folder, known, kit)
        return deck(name, corner, copy, folder, kit)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(corner.name, name): pool.submit(part, corner, name) for corner in corners for name in PARTS}
    rows = {corner.name: {"process": corner.process, "passives": corner.res, "temp": corner.temp, "vdd": corner.vdd}
            for corner in corners}
    failed = {}
    for (corner, name), future in futures.items():
        try:
            rows[corner].update(future.result())
        except (oscbench.BenchError, osc.OscError, spice.SimulationError, CrossingError, OSError) as problem:
            failed.setdefault(corner, {})[name] = str(problem)
    return rows, failed


def number(value, form):
    return "-" if value is None else format(value, form)


def table(rows, limits):
    lines = [f"{'crossing':<13}{'process':<8}{'passives':<9}{'T (C)':>6}{'V_o':>6}{'code':>5}{'F_clk':>8}{'untrim':>8}"
             f"{'duty':>7}{'start':>7}{'idle':>7}  misses",
             f"{'':<13}{'':<8}{'':<9}{'':>6}{'(V)':>6}{'':>5}{'(MHz)':>8}{'(MHz)':>8}{'(%)':>7}{'(us)':>7}{'(nA)':>7}"]
    for name, row in rows.items():
        lines.append(f"{name:<13}{row['process']:<8}{row['passives']:<9}{row['temp']:>6g}{row['vdd']:>6.2f}"
                     f"{number(row.get('code'), 'd'):>5}{number(row.get('fclk_mhz'), '.3f'):>8}"
                     f"{number(row.get('untrimmed_mhz'), '.3f'):>8}{number(row.get('duty_pct'), '.2f'):>7}"
                     f"{number(row.get('start_us'), '.3f'):>7}{number(row.get('idle_na'), '.1f'):>7}  "
                     f"{', '.join(misses(row, limits)) or 'none'}")
    return "\n".join(lines)


def arguments(parser):
    parser.add_argument("--netlist", default="build/netlist/relax_osc.spice", help="the schematic or extracted relax_osc")
    parser.add_argument("--record", default="build/osc/relax_osc.json")
    parser.add_argument("--limits", default=str(osc.LIMITS))
    parser.add_argument("--config", default=str(CONFIG), help="whose project rows judge duty, start and idle")
    parser.add_argument("--crossing", action="append", help="one crossing by name (repeat; default every one)")
    parser.add_argument("--corner", action="append", default=[],
                        help="a corner of the specification to run beside them, to hold against signoff (repeat)")
    parser.add_argument("--out", default="build/osc/crossings")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--kit", default="sky130A")


def run(args):
    every = crossings(args.limits, args.kit)
    names = args.crossing or [one.name for one in every]
    unknown = [name for name in names if name not in {one.name for one in every}]
    if unknown:
        raise CrossingError(f"no crossing {', '.join(unknown)}; the crossings are {', '.join(one.name for one in every)}")
    corners = [one for one in every if one.name in names]
    for name in args.corner:
        found = [one for one in spec.corners(args.limits, need=("vph",)) if one.name == name]
        if not found:
            raise CrossingError(f"{name} is not a corner of {args.limits}")
        corners += found
    limits = bounds(args.config, args.limits)
    record = osc.load(args.record)
    rows, failed = study(record, corners, args.netlist, args.out, args.jobs, args.limits, args.kit)
    report = (f"relax_osc at the crossings, {args.netlist}, {spice.version()}; trim searched at 27 C for each "
              f"crossing's process and passives, held at its temperature\n\n{table(rows, limits)}")
    for corner, parts in failed.items():
        report += "".join(f"\n{corner} {name}: {problem}" for name, problem in parts.items())
    print(report)
    out = Path(args.out)
    (out / "table.txt").write_text(report + "\n")
    (out / "crossings.json").write_text(json.dumps({"netlist": str(args.netlist), "rows": rows, "failed": failed},
                                                   indent=1) + "\n")
    return 1 if failed or any(misses(row, limits) for row in rows.values()) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rudder.osccross",
                                     description="the oscillator's benches at the crossings, outside CI")
    arguments(parser)
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (ValueError, OSError, spice.SimulationError) as problem:
        print(f"osccross: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
