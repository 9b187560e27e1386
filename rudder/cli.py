import argparse
import os
import sys
from pathlib import Path

from .spice import SimulationError, version


def layout(args):
    from . import osc
    from .layout import analog, cells, export, lockout, oscillator, pump as pump_layout
    from .netlist import load
    names = args.cells or list(cells.LEAF_CELLS)
    for name in names:
        if name == "tree_pump":
            design = pump_layout.tree_pump(load(args.record), kit=args.kit)
        elif name == "relax_osc":
            design, _info = oscillator.relax_osc(osc.load(args.record), kit=args.kit)
        elif name in oscillator.PLANS:
            design = analog.build(name, kit=args.kit)
        elif name == "light_lockout":
            design = lockout.light_lockout(kit=args.kit)
        elif name in lockout.CELLS:
            design = lockout.build(name, kit=args.kit)
        else:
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

    chosen = list(chosen_corners(args.corner, args.limits).values()) if args.corner else spec.corners(args.limits)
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


def netlist(args):
    from . import circuits, netlist as writer
    text = writer.write(args.record, args.out)
    body = text.split(".subckt tree_pump", 1)[1].splitlines()
    fingers = sum(1 for line in body if line.startswith("XMS"))
    stages = sum(1 for line in body if " rp_inv_" in line)
    units = sum(1 for line in body if circuits.MIM in line)
    print(f"tree_pump: {fingers} switch fingers, {stages} driver stages, {units} MIM units -> {args.out}")
    return 0


MARGIN = 1.1
# the sizing's aim for the sweep gap, a design target well under the row; the tool's gap read within 0.15 points of
# the sweep bench's at ff, 85 C on the extraction (Sizing, Result), so it holds the gap 0.2 points under the aim
GAP_TARGET = 1.0
GAP_MARGIN = 0.2
GATE_FLOOR = 1.4
STOPPED = 50e-9
BUDGETS = (40000.0, 60000.0, 80000.0)


def size(args):
    from . import fit as fitting, optimise, record, spec, wiring
    from .netlist import load

    names = [corner.name for corner in spec.corners(args.limits)]
    floor = spec.limit("iout", "min", args.limits)
    row_gap = spec.limit("wsweep", "max", args.limits)
    gap_aim = min(row_gap, GAP_TARGET) - GAP_MARGIN if args.gap is None else args.gap
    if not 0 < gap_aim <= row_gap:
        raise ValueError(f"a gap aim of {gap_aim:g} points is not above 0 and within the row's {row_gap:g}")
    aims = {"target_ua": MARGIN * floor, "floor_ua": floor, "gap_pts": gap_aim,
            "gate_v": GATE_FLOOR, "stopped_a": STOPPED, "area_um2": args.budget}
    corners = record.load_corners(names, args.fits)
    read = None
    if args.extracted:
        read = wiring.read(args.extracted, args.schematic, load(args.first), corners[0])
    held = record.stopped(corners[0])
    design, terms, frontier, log = optimise.size(corners, aims, held, read, corners[0], BUDGETS)
    sizing = record.record(design, corners, names[0], args.limits, args.fits, log, aims, terms, read, frontier)
    fitting.write_json(Path(args.out), sizing)
    print(record.table(sizing))
    return 0


def check(args):
    from . import fit as fitting, record, spec
    from .netlist import load

    bias = chosen_corners([args.corner], args.limits)[args.corner]
    found = record.model_check(load(args.record), bias, args.extracted, Path(args.runs) / args.corner)
    fitting.write_json(Path(args.out), found)
    print(record.check_table(found, spec.limit("iout", "min", args.limits)))
    return 0


def gates(args):
    from concurrent.futures import ThreadPoolExecutor
    from . import record
    from .netlist import load

    sizing = load(args.record)
    known = chosen_corners(args.corner or [corner for corner in sizing["predictions"]], args.limits)
    for name in known:
        if name not in sizing["predictions"]:
            raise record.SizingError(f"{args.record} holds no prediction at {name}")
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        found = dict(zip(known, pool.map(lambda name: record.gate_check(sizing["predictions"][name], known[name], args.extracted,
                                                                       Path(args.runs) / name), known)))
    print(f"lifted gates' high levels: {args.record} against tran on {args.extracted}")
    print(record.gates_table(found))
    return 0


def report(args):
    from . import report as reporting
    from .netlist import load

    record = load(args.record)
    corner = record.get("reference_corner")
    predictions = record.get("predictions", {})
    if corner not in predictions:
        raise reporting.ReportError(f"{args.record} holds no prediction at its reference corner {corner!r}")
    rows = reporting.compare(predictions[corner], reporting.run_tran(args.config, corner))
    print(reporting.table(rows, corner))
    return 0


def va(args):
    from . import record, spec, vamodel
    from .netlist import load

    sizing = load(args.record)
    names = [corner.name for corner in spec.corners(args.limits)]
    corners = record.load_corners(names, args.fits)
    cards = {corner.name: vamodel.parameters(sizing, corner) for corner in corners}
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "tree_pump.spice").write_text(vamodel.library(cards, args.record, args.fits))
    vamodel.compile_model(args.source, out / "tree_pump.osdi")
    print(f"wrote {out / 'tree_pump.spice'} and {out / 'tree_pump.osdi'}")
    for name, values in cards.items():
        print(f"{name}: C {values['c'] * 1e12:.3f} pF, R_FSL {values['rfsl'] / 1e3:.3f} kohm, "
              f"gph {values['gph']:.3f}/V, gdrv {values['gdrv']:.3f}/V, C_drv {values['cdrv'] * 1e12:.3f} pF")
    return 0


def collect(args):
    from . import datasheet, fit as fitting

    commit = args.commit or datasheet.head_commit()
    data = datasheet.collect(args.signoff, args.record, args.cards, args.lef, args.limits, args.config, commit)
    data["oscillator"] = datasheet.collect_oscillator(args.osc_signoff, args.osc_record, args.osc_limits, args.osc_config)
    fitting.write_json(Path(args.out), data)
    print(f"wrote {args.out} from the run of {commit} in {args.signoff} ({data['verdict']})")
    return 0


def datasheet(args):
    from . import datasheet as sheet

    data = sheet.load(args.figures)
    out = Path(args.out)
    plots = Path(args.plots)
    sheet.plot(data, args.osdi, plots, args.runs)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sheet.render(data) + "\n")
    print(f"wrote {out} and its plots in {plots} from {args.figures}")
    return 0


def osc_passives(args):
    from . import passives, spec

    print(f"res_xhigh_po {args.w:g} by {args.l:g} um and cap_mim_m3_1 {args.side:g} by {args.side:g} um at the corners of {args.limits}")
    print("corner     res   cap   R as ngspice (kohm)  R with the body law (kohm)  C (fF)   RC against tt")
    reference = None
    for corner in spec.corners(args.limits, need=("vph",)):
        plain = passives.xhigh_po(args.l, args.w, corner.res, corner.process, corner.temp, body_law=False)["total"]
        held = passives.xhigh_po(args.l, args.w, corner.res, corner.process, corner.temp)["total"]
        capacitance = passives.mim(args.side, args.side, corner.cap)
        reference = reference or held * capacitance
        print(f"{corner.name:10s} {corner.res:5s} {corner.cap:5s} {plain / 1e3:19.1f}  {held / 1e3:26.1f}  {capacitance * 1e15:6.2f}   "
              f"{held * capacitance / reference:.3f}")
    return 0


def osc_design(args):
    from concurrent.futures import ThreadPoolExecutor
    from . import fit as fitting, osc, oscchar, oscnet, oscsize, spec
    from .netlist import load

    corners = spec.corners(args.limits, need=("vph",))
    pump_corners = {corner.name: corner for corner in spec.corners(args.pump_limits)}
    searched = {corner.name: oscsize.search_corner(corner, corners) for corner in corners}
    runs = {corner.name: corner for corner in corners} | {corner.name: corner for corner in searched.values()}
    slow = next(corner for corner in searched.values() if corner.process == "ss")
    fast = next(corner for corner in searched.values() if corner.process == "ff")
    gate_per_um = oscsize.gate_capacitance(Path(args.fits) / f"{args.reference}.energy.json")
    load_f = oscsize.clk_load(Path(args.pump_netlist).read_text(), gate_per_um)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cells_path = out / "cells.spice"
    # the cells are characterised as laid out when their extraction is given
    cells_path.write_text("\n".join(oscnet.cell_text(name, args.characterised_cells or args.cells) for name in oscnet.CELLS))
    record = {"tool": "rudder osc", "kit": args.kit, "limits": str(args.limits), "ngspice": version(),
              "resistor": dict(oscsize.RESISTOR), "timing": dict(oscsize.START), "clk_load_f": load_f,
              "lockout": {"lower": list(oscsize.LOWER), "upper": list(oscsize.UPPER)},
              "corners": {corner.name: {"vph": corner.vph, "vdd": corner.vdd} for corner in corners}}

    # the cells are characterised once, with the starting timing capacitor; what they give hardly moves with its
    # size, and the sized capacitor's MIM comes from the kit
    def one(corner):
        return corner.name, oscchar.characterise(record, corner, cells_path, out / "runs" / corner.name, load_f * 1e15,
                                                 args.kit)

    if bool(args.first) != bool(args.extracted):
        raise osc.OscError("the second pass takes both --first and --extracted")
    if args.first:
        # second pass: the first pass's cells and offset, with the wiring that its layout puts on the ramp node
        first = osc.load(args.first)
        terms, sigma = first["characterisation"], first["lockout"]["offset"]
        record["characterised_timing"] = first["characterised_timing"]
        record["timing"]["wiring_f"] = oscsize.ramp_wiring(Path(args.extracted).read_text())
        record["first"] = {"record": str(args.first), "extracted": str(args.extracted)}
    else:
        seeds = range(1, args.samples + 1)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            offsets = [pool.submit(oscchar.offset_trip, cells_path, runs[args.reference], out / "runs" / "offset", seed,
                                   args.kit) for seed in seeds]
            terms = dict(pool.map(one, runs.values()))
            sigma = oscchar.offset_statistics({seed: future.result() for seed, future in zip(seeds, offsets)})
        record["characterised_timing"] = dict(record["timing"])
    record["timing"], record["need_f"] = oscsize.size_timing(record, terms, slow, fast, args.kit)
    record["characterisation"] = terms
    record["predictions"], record["nominal_code"] = oscsize.predictions(record, terms, corners, args.kit)
    pump = load(args.pump_record)
    pump_fclk = pump_corners[args.reference].fclk
    record["lockout"]["offset"] = sigma
    record["lockout"]["trips"] = oscsize.trips(record, terms, corners, pump, pump_fclk, sigma["sigma_v"], args.kit)
    fitting.write_json(out / "relax_osc.json", record)
    netlist_path = Path(args.netlist)
    netlist_path.parent.mkdir(parents=True, exist_ok=True)
    netlist_path.write_text(oscnet.write(record, args.cells))
    report = oscsize.table(record)
    (out / "table.txt").write_text(report + "\n")
    print(report)
    print(f"wrote {out / 'relax_osc.json'} and {netlist_path}")
    return 0


def osc_sweep(args):
    from . import osc, oscstudy, spec

    record = osc.load(args.record)
    corner = next(one for one in spec.corners(args.limits, need=("vph",)) if one.name == args.corner)
    rows = oscstudy.sweep(record, corner, Path(args.netlist).read_text(), Path(args.out), args.kit)
    print(f"relax_osc at {corner.name}, code {rows[0]['code']}, {version()}: F_clk and power from V_o against V_ph")
    print("V_ph (V)  tool (MHz)  ngspice (MHz)  error (%)  tool (uW)  ngspice (uW)")
    for row in rows:
        if row["sim_hz"] is None:
            print(f"{row['vph']:8.3f}  {row['tool_hz'] / 1e6:10.3f}  {'locked':>13}  {'':9}  {row['tool_w'] * 1e6:9.3f}")
            continue
        print(f"{row['vph']:8.3f}  {row['tool_hz'] / 1e6:10.3f}  {row['sim_hz'] / 1e6:13.3f}  "
              f"{100 * (row['tool_hz'] / row['sim_hz'] - 1):9.2f}  {row['tool_w'] * 1e6:9.3f}  {row['sim_w'] * 1e6:12.3f}")
    return 0


def osc_crossings(args):
    from . import osccross

    return osccross.run(args)


def osc_lockout(args):
    from concurrent.futures import ThreadPoolExecutor
    from . import osc, oscstudy, spec

    record = osc.load(args.record)
    corners = [one for one in spec.corners(args.limits, need=("vph",)) if one.name in args.corner]
    text = Path(args.netlist).read_text()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        found = list(pool.map(lambda corner: oscstudy.lockout(record, corner, args.pump, text, Path(args.out) / corner.name,
                                                              args.kit), corners))
    print(f"light lockout on a V_ph ramp with the schematic pump, {version()}")
    print("corner    trip (mV)  need (mV)  release (mV)  edges locked  store loss, stopped (nA)  store gain, running (uA)  restart (us)")
    for corner, row in zip(corners, found):
        print(f"{corner.name:<9}{row['trip_v'] * 1e3:10.1f}{row['required_v'] * 1e3:11.1f}{row['release_v'] * 1e3:14.1f}"
              f"{row['edges_locked']:14d}{row['loss_stopped_a'] * 1e9:26.2f}{row['gain_running_a'] * 1e6:26.3f}"
              f"{row['restart_s'] * 1e6:14.2f}")
    return 0


def layout_report(args):
    from .layout import report as layout_report_module
    split = layout_report_module.area_split(args.gds)
    print(f"bounding box {split['bbox_um'][0]:.3f} x {split['bbox_um'][1]:.3f} um = {split['bbox_um2']:.0f} um2")
    print(f"capm of {split['capm_units']} capacitor units: {split['capm_um2']:.0f} um2")
    print(f"transistors within {split['devices_um'][0]:.3f} x {split['devices_um'][1]:.3f} um = {split['devices_um2']:.0f} um2")
    nets = layout_report_module.wiring(args.extracted)
    print("wiring capacitance per net (fF):")
    for net, value in list(nets.items())[:args.nets]:
        print(f"  {net:<12}{value * 1e15:9.1f}")
    driven, total = layout_report_module.driven(args.extracted, args.schematic)
    print(f"driven nets of {args.schematic} (fF):")
    for net, value in driven.items():
        print(f"  {net:<14}{value * 1e15:7.2f}")
    print(f"  {'sum':<14}{total * 1e15:7.2f}  (a capacitor between two driven nets once)")
    return 0


def resistance(args):
    from . import resistance as solver
    from .netlist import load

    record = load(args.record)
    gates = {name: entry["gate"] for name, entry in record["switches"].items()}
    table = solver.switch_table(args.extracted, gates)
    print("resistance from each net's label to a switch's drain or source, in ohm")
    print(f"  {'switch':<8}{'net':<8}{'one finger':>12}{'all fingers':>13}")
    for switch, row in table.items():
        for (role, net), (largest, together) in sorted(row.items()):
            if role == "ds":
                print(f"  {switch:<8}{net:<8}{largest:12.1f}{together:13.1f}")
    print("resistance from each net's label to all of its capacitor plates at once, in ohm")
    for net, value in solver.plate_table(args.extracted).items():
        print(f"  {net:<8}{value:8.1f}")
    return 0


def chosen_corners(names, limits):
    """{name: corner} of the named corners of the specification; an unknown name is refused."""
    from . import spec

    known = {corner.name: corner for corner in spec.corners(limits)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise spec.SpecError(f"corner {', '.join(unknown)} is not in {limits}; it has {', '.join(known)}")
    return {name: known[name] for name in names}


def settle(args):
    from concurrent.futures import ThreadPoolExecutor
    from . import settle as study

    known = chosen_corners(args.corner, args.limits)
    out = Path(args.out)

    def one(name):
        return study.run(args.netlist, known[name], args.periods, out / name, vph=args.vph, fclk=args.fclk, rest=args.rest)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(zip(args.corner, pool.map(one, args.corner)))
    windows = [tuple(window) for window in args.window]
    bias = ", ".join(f"{name} = {value:g}" for name, value in (("vph", args.vph), ("fclk", args.fclk)) if value is not None)
    start = "rest" if args.rest else "the tran bench's start state"
    print(f"settling from {start}, {args.periods} periods, reference the last {args.last}"
          + (f", {bias}" if bias else ""))
    for name, series in results.items():
        print(f"{name}: departure of each period's average from the reference, in %")
        print(f"  {'period':<8}" + "".join(f"{rail:>9}" for rail in study.RAILS))
        departures = {rail: study.errors(values, args.last) for rail, values in series.items()}
        for k in range(args.periods - args.last):
            print(f"  {k:<8}" + "".join(f"{departures[rail][k]:9.3f}" for rail in study.RAILS))
        print(f"  within {study.BOUND}% from period " + ", ".join(
            f"{rail} {study.settled(departures[rail], study.BOUND)}" for rail in study.RAILS))
        print("  reference: " + ", ".join(
            f"{rail} {1e6 * study.reference(series[rail], args.last):.4f} uA" for rail in study.RAILS))
        for first, count in windows:
            print(f"  window of periods {first} to {first + count - 1}: " + ", ".join(
                f"{rail} {1e6 * study.average(series[rail], first, count):.4f} uA "
                f"({study.window_error(series[rail], first, count, args.last):+.3f}%)" for rail in study.RAILS))
    return 0


def osc_pump(args):
    from concurrent.futures import ThreadPoolExecutor
    from . import osc, oscbench, oscpump

    known = chosen_corners(args.corner, args.limits)
    record = osc.load(args.record)
    text = oscbench.read(args.osc, "oscillator netlist")
    oscbench.check_ports(text)
    if not Path(args.pump).is_file():
        raise oscpump.OscPumpError(f"no pump netlist {args.pump}")
    out = Path(args.out)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda name: oscpump.study(record, known[name], args.pump, text, out / name,
                                                           args.signed, args.code, args.kit), args.corner))
    first = known[args.corner[0]]
    print(f"tree_pump clocked by relax_osc, V_ph {first.vph:g} V, V_o held at {first.vdd:g} V, {version()}")
    print(f"pump {args.pump} ({oscpump.digest(args.pump)}), oscillator {args.osc} ({oscpump.digest(args.osc)})")
    print(f"window: the last {oscpump.PERIODS} whole periods from {oscbench.SETTLED_US:g} us on; settle: I_out "
          f"against the {oscpump.PERIODS} periods before, at most {oscpump.BOUND:g}%")
    for line in oscpump.table(results, first.vdd):
        print(line)
    for found in results:
        print(f"{found['corner']}: " + ", ".join(
            f"{name} {wall:.0f} s" + (f" (ngspice {ngspice:.0f} s)" if ngspice is not None else "")
            for name, (wall, ngspice) in found["times"].items()))
    return 0


def fringe(args):
    from concurrent.futures import ThreadPoolExecutor
    from . import fringe as study

    known = chosen_corners(args.corner, args.limits)
    out = Path(args.out)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(zip(args.corner, pool.map(lambda name: study.run(args.netlist, known[name], out / name),
                                                 args.corner)))
    print(f"tran bench on {args.netlist}, as extracted and without the capacitors between the flying capacitors' plates")
    print(f"  {'corner':<9}{'netlist':<11}{'removed (fF)':>24}{'I_out (uA)':>12}{'P_in (uW)':>11}{'P_drv (uW)':>12}{'eff (%)':>9}")
    for name, (figures, removed) in results.items():
        taken = " ".join(f"{value * 1e15:.1f}" for value in removed.values())
        for kind, values in figures.items():
            print(f"  {name:<9}{kind:<11}{taken if kind == 'stand-in' else '':>24}{values['iout_ua']:12.4f}"
                  f"{values['pin_uw']:11.4f}{values['pdrv_uw']:12.4f}{values['eff_pct']:9.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rudder", description="tree charge pump sizing and layout")
    sub = parser.add_subparsers(dest="command", required=True)
    command = sub.add_parser("layout", help="write leaf-cell layouts as GDS")
    command.add_argument("cells", nargs="*", help="leaf cells, tree_pump or relax_osc from its sizing record, the oscillator's cells, the light lockout and its structure cells (default: every leaf cell)")
    command.add_argument("--record", default="build/size/tree_pump.json",
                         help="the sizing record of tree_pump, or of relax_osc (build/osc/relax_osc.json)")
    command.add_argument("--out", default="build/gds")
    command.add_argument("--kit", default="sky130A")
    command.set_defaults(run=layout)

    command = sub.add_parser("fit", help="fit the switch devices and characterise driver energy at every corner")
    command.add_argument("--corner", action="append", help="one corner of the specification (repeat; default: all)")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--extracted", default="build/extracted/rp_cfly_2x2.spice",
                         help="extracted flying-capacitor cell, for the MIM bottom-plate capacitance")
    command.add_argument("--out", default="build/fit")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--kit", default="sky130A")
    command.set_defaults(run=fit)

    command = sub.add_parser("size", help="size the pump from the fits and write its sizing record")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--fits", default="build/fit")
    command.add_argument("--budget", type=float, default=60000.0, help="area budget of the bounding box in um2")
    command.add_argument("--gap", type=float, help="aim of the predicted sweep gap in points (default: the design target of 1.0 less 0.2)")
    command.add_argument("--extracted", help="extraction of the first pass's layout, for the second pass")
    command.add_argument("--first", default="build/size/first.json", help="the sizing record that the extraction was drawn from")
    command.add_argument("--schematic", default="build/size/first.spice", help="the netlist that the extraction was matched against")
    command.add_argument("--out", default="build/size/tree_pump.json")
    command.set_defaults(run=size)

    command = sub.add_parser("check", help="the record's current against tran on its extracted layout, with the tenth cuts")
    command.add_argument("--corner", default="ss_cold")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--record", default="build/size/tree_pump.json")
    command.add_argument("--extracted", default="build/extracted/tree_pump.spice")
    command.add_argument("--runs", default="build/size/check")
    command.add_argument("--out", default="build/size/check.json")
    command.set_defaults(run=check)

    command = sub.add_parser("gates", help="the record's lifted-gate high levels against tran on its extracted layout, at every corner")
    command.add_argument("--corner", action="append", help="a corner of the specification (repeat; default: every corner of the record)")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--record", default="build/size/tree_pump.json")
    command.add_argument("--extracted", default="build/extracted/tree_pump.spice")
    command.add_argument("--runs", default="build/gates")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.set_defaults(run=gates)

    command = sub.add_parser("netlist", help="write the pump netlist from a sizing record")
    command.add_argument("--record", default="build/size/tree_pump.json")
    command.add_argument("--out", default="build/netlist/tree_pump.spice")
    command.set_defaults(run=netlist)

    command = sub.add_parser("va", help="write the Verilog-A model's cards from the sizing record and compile the model")
    command.add_argument("--record", default="build/size/tree_pump.json")
    command.add_argument("--fits", default="build/fit")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--source", default="va/tree_pump.va")
    command.add_argument("--out", default="build/va")
    command.set_defaults(run=va)

    command = sub.add_parser("collect", help="take the datasheet's figures from signoff runs of the pump and the oscillator")
    command.add_argument("--signoff", default="build/signoff/pump", help="the run's folder")
    command.add_argument("--record", default="build/size/tree_pump.json")
    command.add_argument("--cards", default="build/va/tree_pump.spice")
    command.add_argument("--lef", default="build/lef/tree_pump.lef")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--config", default="signoff/pump.toml")
    command.add_argument("--osc-signoff", default="build/signoff/osc", help="the oscillator's run folder")
    command.add_argument("--osc-record", default="build/osc/relax_osc.json")
    command.add_argument("--osc-limits", default="signoff/osc.limits.toml")
    command.add_argument("--osc-config", default="signoff/osc.toml")
    command.add_argument("--commit", help="the commit that the run built (default: git's HEAD)")
    command.add_argument("--out", default="build/datasheet/run.json")
    command.set_defaults(run=collect)

    command = sub.add_parser("datasheet", help="write the datasheet and its plots from the figures that collect took")
    command.add_argument("--figures", default="doc/datasheet/run.json")
    command.add_argument("--osdi", default="build/va/tree_pump.osdi")
    command.add_argument("--out", default="build/datasheet/datasheet.rst")
    command.add_argument("--plots", default="build/datasheet", help="where the plots go; the datasheet names them in doc/datasheet/")
    command.add_argument("--runs", default="build/datasheet/runs")
    command.set_defaults(run=datasheet)

    command = sub.add_parser("osc-passives", help="the oscillator's timing resistor and MIM unit at every corner, from the kit's cards")
    command.add_argument("--limits", default="signoff/osc.limits.toml")
    command.add_argument("--l", type=float, default=100.0, help="resistor length in um")
    command.add_argument("--w", type=float, default=0.35, help="resistor width in um")
    command.add_argument("--side", type=float, default=10.0, help="MIM side in um")
    command.set_defaults(run=osc_passives)

    command = sub.add_parser("osc", help="size the oscillator from its equations and characterised cells, and write its record and netlist")
    command.add_argument("--limits", default="signoff/osc.limits.toml")
    command.add_argument("--pump-limits", default="signoff/pump.limits.toml")
    command.add_argument("--pump-record", default="build/size/tree_pump.json", help="whose driver energy and flying capacitor set the trip")
    command.add_argument("--pump-netlist", default="build/netlist/tree_pump.spice", help="whose clock pin loads CLK")
    command.add_argument("--fits", default="build/fit")
    command.add_argument("--reference", default="tt")
    command.add_argument("--cells", default="cells")
    command.add_argument("--characterised-cells", help="a folder of the cells' extractions, which the characterisation takes "
                                                       "in place of their schematics")
    command.add_argument("--samples", type=int, default=40, help="mismatch samples of the lockout's offset, seeds 1 to N")
    command.add_argument("--out", default="build/osc")
    command.add_argument("--netlist", default="build/netlist/relax_osc.spice")
    command.add_argument("--first", help="the first pass's record, whose characterisation and offset the second pass takes")
    command.add_argument("--extracted", help="the first pass's layout extracted, whose ramp wiring the second pass sizes for")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--kit", default="sky130A")
    command.set_defaults(run=osc_design)

    command = sub.add_parser("osc-sweep", help="the oscillator's F_clk against V_ph, tool and ngspice, outside CI")
    command.add_argument("--record", default="build/osc/relax_osc.json")
    command.add_argument("--netlist", default="build/netlist/relax_osc.spice")
    command.add_argument("--limits", default="signoff/osc.limits.toml")
    command.add_argument("--corner", default="tt")
    command.add_argument("--out", default="build/osc/sweep")
    command.add_argument("--kit", default="sky130A")
    command.set_defaults(run=osc_sweep)

    command = sub.add_parser("osc-lockout", help="the light lockout on a V_ph ramp with the schematic pump, outside CI")
    command.add_argument("--corner", action="append", required=True, help="a corner of the specification (repeat)")
    command.add_argument("--record", default="build/osc/relax_osc.json")
    command.add_argument("--netlist", default="build/netlist/relax_osc.spice")
    command.add_argument("--pump", default="build/netlist/tree_pump.spice")
    command.add_argument("--limits", default="signoff/osc.limits.toml")
    command.add_argument("--out", default="build/osc/lockout")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--kit", default="sky130A")
    command.set_defaults(run=osc_lockout)

    from . import osccross

    command = sub.add_parser("osc-crossings", help="the oscillator's benches at the crossings of process, passives, "
                                                   "temperature and V_o, outside CI")
    osccross.arguments(command)
    command.set_defaults(run=osc_crossings)

    command = sub.add_parser("layout-report", help="area split of the pump's layout and the wiring of its nets")
    command.add_argument("--gds", default="build/gds/tree_pump.gds")
    command.add_argument("--extracted", default="build/extracted/tree_pump.spice")
    command.add_argument("--nets", type=int, default=40)
    command.add_argument("--schematic", default="build/netlist/tree_pump.spice", help="whose drivers name the driven nets")
    command.set_defaults(run=layout_report)

    command = sub.add_parser("resistance", help="resistance from each net's label to the switches' terminals, from an rc extraction")
    command.add_argument("--record", default="build/size/tree_pump.json")
    command.add_argument("--extracted", default="build/extracted/tree_pump.spice")
    command.set_defaults(run=resistance)

    command = sub.add_parser("settle", help="each rail's current per clock period from the tran bench's start state, on the extracted pump")
    command.add_argument("--corner", action="append", required=True, help="a corner of the specification (repeat)")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--netlist", default="build/extracted/tree_pump.spice")
    command.add_argument("--periods", type=int, default=20)
    command.add_argument("--last", type=int, default=5, help="periods whose mean is the reference")
    command.add_argument("--window", nargs=2, type=int, action="append", default=[], metavar=("FIRST", "COUNT"),
                         help="a bench window to judge, in periods from the start (repeat)")
    command.add_argument("--vph", type=float)
    command.add_argument("--fclk", type=float)
    command.add_argument("--rest", action="store_true", help="start from rest, without the bench's start state")
    command.add_argument("--out", default="build/settle")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.set_defaults(run=settle)

    command = sub.add_parser("fringe", help="tran on the extracted pump without the plate-to-plate capacitors of the flying capacitors")
    command.add_argument("--corner", action="append", required=True, help="a corner of the specification (repeat)")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--netlist", default="build/extracted/tree_pump.spice")
    command.add_argument("--out", default="build/fringe")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.set_defaults(run=fringe)

    command = sub.add_parser("report", help="the sizing's predictions beside tran on the extracted layout at the reference corner")
    command.add_argument("--record", default="build/size/tree_pump.json")
    command.add_argument("--config", default="signoff/pump.toml")
    command.set_defaults(run=report)

    command = sub.add_parser("osc-pump", help="the extracted pump clocked by the oscillator, beside an ideal clock, outside CI")
    command.add_argument("--corner", action="append", required=True, help="a corner of the pump's specification (repeat)")
    command.add_argument("--limits", default="signoff/pump.limits.toml")
    command.add_argument("--pump", default="build/extracted/tree_pump.spice")
    command.add_argument("--osc", default="build/netlist/relax_osc.spice", help="the schematic, or an extraction with its ports")
    command.add_argument("--record", default="build/osc/relax_osc.json")
    command.add_argument("--signed", default="build/signoff/pump/spec/tran", help="signoff's tran runs, one folder a corner")
    command.add_argument("--code", type=int, help="hold this code instead of the trim search's")
    command.add_argument("--out", default="build/oscpump")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--kit", default="sky130A")
    command.set_defaults(run=osc_pump)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ValueError, OSError, SimulationError) as problem:
        print(f"rudder {args.command}: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
