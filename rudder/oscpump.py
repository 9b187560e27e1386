import hashlib
import re
import time
from dataclasses import replace
from pathlib import Path

from . import deck, osc, oscbench, oscstudy, spice

PERIODS = 8
# the window's I_out may move at most this much (%) from the block of periods before it
BOUND = 0.1
RUN_MINUTES = 60
COLUMNS = ["time", "v(clk)", "i(vo)", "i(vph)", "i(vdrv)", "i(vosc)", "i(vphosc)"]
SIGNED = ("iout_ua", "pin_uw", "pdrv_uw", "eff_pct")
IDEAL = SIGNED + ("iout_prev_ua",)


class OscPumpError(ValueError):
    pass


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
    except OSError as problem:
        raise OscPumpError(f"cannot read {path}: {problem.strerror}") from None


# windowing

def rising_edges(times, clk, level):
    rises, _ = oscstudy.crossings(times, clk, level)
    return rises


def window(rises, start, count=PERIODS):
    """The edges of the last count whole periods, the first of them at start or later."""
    if count < 1:
        raise OscPumpError(f"a window of {count} periods holds nothing")
    if len(rises) < count + 1:
        raise OscPumpError(f"the clock rose {len(rises)} times, too few for {count} whole periods")
    edges = rises[-count - 1:]
    if edges[0] < start:
        raise OscPumpError(f"the last {count} whole periods start at {edges[0] * 1e6:.3f} us, before "
                           f"{start * 1e6:.3f} us; the run is too short")
    return edges


def mean(times, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule over the simulator's own points, with the
    ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise OscPumpError(f"{start:g} to {stop:g} s does not lie in the waveform")

    def at(moment):
        for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
            if t0 <= moment <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
        raise OscPumpError(f"{moment:g} s lies outside the waveform")

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < stop] + [(stop, at(stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def duty(rises, falls):
    """Fraction of the window between its first and last rise that the clock spends high."""
    high = 0.0
    for first, last in zip(rises, rises[1:]):
        inside = [fall for fall in falls if first < fall < last]
        if len(inside) != 1:
            raise OscPumpError(f"the clock falls {len(inside)} times in the period from {first * 1e6:.4f} us")
        high += inside[0] - first
    return high / (rises[-1] - rises[0])


# efficiencies

def efficiency(iout, pin, pdrv, vdd):
    """tran.sp's figure in %: (P_out − P_drv) / P_in, the drivers' power from V_o counted as a loss."""
    if pin <= 0:
        raise OscPumpError(f"the input power {pin:g} W is not positive")
    return 100 * (iout * vdd - pdrv) / pin


def system_efficiency(iout, pin, pdrv, posc, posc_ph, vdd):
    """The pump's efficiency with the oscillator counted: its power from V_o is a loss like the drivers', and its
    current from V_ph is input."""
    return efficiency(iout, pin + posc_ph, pdrv + posc, vdd)


def figures(table, vdd, vph, start, count=PERIODS):
    """The window's figures from the system run's waveform, and the same over the count periods before it."""
    times = table["time"]
    rises, falls = oscstudy.crossings(times, table["v(clk)"], vdd / 2)
    edges = window(rises, start, count)
    if len(rises) < 2 * count + 1:
        raise OscPumpError(f"the clock rose {len(rises)} times, too few to judge {count} periods by the ones before")
    before = rises[-2 * count - 1:-count]

    def averages(first, last):
        return {name: mean(times, table[name], first, last) for name in COLUMNS[2:]}

    now, then = averages(edges[0], edges[-1]), averages(before[0], before[-1])
    if now["i(vo)"] <= 0:
        raise OscPumpError(f"the pump delivers {now['i(vo)']:g} A into V_o")
    found = {"iout_a": now["i(vo)"], "pin_w": -vph * now["i(vph)"], "pdrv_w": -vdd * now["i(vdrv)"],
             "posc_w": -vdd * now["i(vosc)"], "posc_ph_w": -vph * now["i(vphosc)"],
             "fclk_hz": count / (edges[-1] - edges[0]), "duty_pct": 100 * duty(edges, falls),
             "start_s": edges[0], "stop_s": edges[-1]}
    found["eff_pct"] = efficiency(found["iout_a"], found["pin_w"], found["pdrv_w"], vdd)
    found["system_pct"] = system_efficiency(found["iout_a"], found["pin_w"], found["pdrv_w"], found["posc_w"],
                                            found["posc_ph_w"], vdd)
    found["settle_pct"] = 100 * (now["i(vo)"] - then["i(vo)"]) / now["i(vo)"]
    found["settle_eff_pts"] = found["eff_pct"] - efficiency(then["i(vo)"], -vph * then["i(vph)"],
                                                            -vdd * then["i(vdrv)"], vdd)
    return found


def settled(found, bound=BOUND):
    if abs(found["settle_pct"]) > bound:
        raise OscPumpError(f"I_out moved {found['settle_pct']:+.3f}% from the {PERIODS} periods before the window, "
                           f"more than {bound:g}%; the pump has not settled")
    return found


# signed figures

def signed(folder):
    """The 5 MHz figures of signoff's tran run at one corner: {name: value} and the run's F_clk."""
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text()
        bench = (folder / "run.sp").read_text()
    except OSError as problem:
        raise OscPumpError(f"cannot read signoff's tran run in {folder}: {problem.strerror}") from None
    try:
        found = spice.measures(log, SIGNED)
    except spice.SimulationError as problem:
        raise OscPumpError(f"{folder / 'run.log'}: {problem}") from None
    rates = set(re.findall(rf"(?im)^\.param\s+fclk\s*=\s*({spice.NUMBER})\s*$", bench))
    if len(rates) != 1:
        raise OscPumpError(f"{folder / 'run.sp'} sets fclk {len(rates)} ways, not one")
    found["fclk_hz"] = float(rates.pop())
    return found


# runs

def trim(record, corner, osc_text, folder, kit="sky130A"):
    """The code that osc_tran holds: the one nearest 5 MHz at 27 C on the corner's models, with the bodies of 27 C."""
    predicted = osc.prediction(record, corner.name)["search_fclk_hz"]
    found = oscbench.search(folder, spice.header(corner, kit), osc_text, corner.res, corner.vdd, corner.vph,
                            record["clk_load_f"] * 1e15, predicted, kit)
    code, nearest = osc.nearest_code(found)
    low, high = osc.window()
    if not osc.inside(nearest, low, high):
        raise OscPumpError(f"no code gives {low / 1e6:g} to {high / 1e6:g} MHz at 27 C at {corner.name}; "
                           f"the nearest is code {code} at {nearest / 1e6:.4f} MHz")
    return code, nearest


def system_deck(pump_path, osc_path, code, vdd, vph, stop):
    """The extracted pump clocked by the oscillator. The pump's rails stand at their levels from the start, so it
    starts from its operating point with the clock low; the oscillator's rise from 0 in 1 us on their own sources,
    as its benches start it, so its power and its V_ph current are measured apart."""
    return "\n".join([
        ".options klu",
        f".include {Path(pump_path).resolve()}",
        f".include {Path(osc_path).resolve()}",
        "Xpump vph vo vdrv clk 0 tree_pump",
        "Xosc vphosc vosc 0 t0 t1 t2 clk relax_osc",
        f"Vo vo 0 {vdd:g}",
        f"Vph vph 0 {vph:g}",
        f"Vdrv vdrv 0 {vdd:g}",
        f"Vosc vosc 0 {oscbench.rising(vdd)}",
        f"Vphosc vphosc 0 {oscbench.rising(vph)}",
        *[f"Vt{bit} t{bit} 0 {level:g}" for bit, level in enumerate(oscbench.code_levels(code, vdd))],
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 200p {stop:.6e}",
        "wrdata system.txt " + " ".join(COLUMNS[1:]),
        ".endc"])


def stop_time(fclk, count=PERIODS):
    """The system run's length (s): the oscillator's settling time, then count periods and one more with a quarter
    to spare for a clock slower when held than at 27 C."""
    return oscbench.SETTLED_US * 1e-6 + 1.25 * (count + 1) / fclk


def run_system(pump_path, osc_path, corner, code, fclk, folder, kit="sky130A"):
    stop = stop_time(fclk)
    log = spice.run(folder, f"tree_pump clocked by relax_osc at code {code}, {corner.name}", corner,
                    system_deck(pump_path, osc_path, code, corner.vdd, corner.vph, stop), kit, RUN_MINUTES)
    table = spice.table(Path(folder) / "system.txt", COLUMNS)
    return settled(figures(table, corner.vdd, corner.vph, oscbench.SETTLED_US * 1e-6)), log


def long_tran(pump_path, corner, count=PERIODS):
    """tran.sp run for three blocks of count periods, its figures over the last and I_out over the one before.
    The bench's own window is one period near 1.6 us, which under 5 MHz is the seventh and not yet within 0.1%
    of the steady state, so the ideal clock beside the oscillator is averaged as the system run is."""
    lines, found = [], {"periods": 0, "tstart": 0}
    for line in deck.tran_lines():
        name = re.match(r"(?i)^\.param\s+(periods|tstart)\b", line)
        if name:
            found[name[1].lower()] += 1
            line = f".param periods = {3 * count}" if name[1].lower() == "periods" else \
                f".param tstart = {{(periods - {count})/fclk}}"
        lines.append(line)
    if found != {"periods": 1, "tstart": 1}:
        raise OscPumpError(f"the tran bench sets periods and tstart {found['periods']} and {found['tstart']} times, "
                           "not once each")
    extra = [f".meas tran iout_prev_ua avg par('1e6*i(vo)') from={{tstart - {count}/fclk}} to={{tstart}}"]
    return "\n".join([*deck.standalone(pump_path, corner), *lines, *extra]) + "\n"


def run_ideal(pump_path, corner, fclk, folder, kit="sky130A", bench=False):
    """The pump on an ideal clock at fclk: tran.sp itself with I_out over the period before its window, or with
    bench false averaged over whole periods as the system run is."""
    at = replace(corner, params={**corner.params, "fclk": fclk})
    if bench:
        text = deck.tran(pump_path, at, [".meas tran iout_prev_ua avg par('1e6*i(vo)') from={tstart - 1/fclk} to={tstart}"])
    else:
        text = long_tran(pump_path, at)
    log = spice.run(folder, f"tree_pump on an ideal clock at {fclk / 1e6:.5g} MHz, {corner.name}", corner, text, kit,
                    RUN_MINUTES)
    found = spice.measures(log, IDEAL)
    found["fclk_hz"] = fclk
    found["settle_pct"] = 100 * (found["iout_ua"] - found["iout_prev_ua"]) / found["iout_ua"]
    return found, log


def analysis_seconds(log):
    found = re.findall(rf"Total analysis time \(seconds\) = ({spice.NUMBER})", log)
    return float(found[-1]) if found else None


def study(record, corner, pump_path, osc_text, folder, signed_folder, code=None, kit="sky130A"):
    """One corner: the trim code, the system run, the ideal clock at the measured F_clk over whole periods as the
    system run, tran.sp itself at 5 MHz, and the signed figures. Every run's wall time and ngspice's analysis time are kept."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = {"corner": corner.name, "signed": signed(Path(signed_folder) / corner.name), "times": {}}
    started = time.monotonic()
    if code is None:
        code, search_hz = trim(record, corner, osc_text, folder / "search", kit)
        found["search_hz"] = search_hz
        found["times"]["search"] = (time.monotonic() - started, None)
    found["code"] = code
    held = folder / "relax_osc.held.spice"
    held.write_text(oscbench.held_netlist(osc_text, corner.res, corner.temp, kit))
    estimate = found.get("search_hz") or osc.prediction(record, corner.name)["fclk_hz"]

    started = time.monotonic()
    found["system"], log = run_system(pump_path, held, corner, code, estimate, folder / "system", kit)
    found["times"]["system"] = (time.monotonic() - started, analysis_seconds(log))
    for name, fclk, bench in (("ideal", found["system"]["fclk_hz"], False),
                              ("ideal_5mhz", found["signed"]["fclk_hz"], True)):
        started = time.monotonic()
        found[name], log = run_ideal(pump_path, corner, fclk, folder / name, kit, bench)
        found["times"][name] = (time.monotonic() - started, analysis_seconds(log))
    return found


def table(results, vdd):
    """The study's rows: each corner on the oscillator, on an ideal clock at its frequency, on the ideal 5 MHz
    clock in this run and in signoff's."""
    lines = [f"{'corner':<9}{'clock':<22}{'F_clk (MHz)':>12}{'duty (%)':>9}{'I_out (uA)':>11}{'P_in (uW)':>10}"
             f"{'P_drv (uW)':>11}{'eff (%)':>9}{'P_osc (uW)':>11}{'P_osc,ph (uW)':>14}{'system (%)':>11}"
             f"{'settle (%)':>11}"]
    for found in results:
        name = found["corner"]
        own = found["system"]
        lines.append(f"{name:<9}{'relax_osc, code ' + str(found['code']):<22}{own['fclk_hz'] / 1e6:12.4f}"
                     f"{own['duty_pct']:9.2f}{own['iout_a'] * 1e6:11.4f}{own['pin_w'] * 1e6:10.4f}"
                     f"{own['pdrv_w'] * 1e6:11.4f}{own['eff_pct']:9.3f}{own['posc_w'] * 1e6:11.4f}"
                     f"{own['posc_ph_w'] * 1e6:14.4f}{own['system_pct']:11.3f}{own['settle_pct']:+11.4f}")
        for label, key in (("ideal, same F_clk", "ideal"), ("ideal, 5 MHz", "ideal_5mhz"),
                           ("ideal, 5 MHz, signed", "signed")):
            row = found[key]
            settle = f"{row['settle_pct']:+11.4f}" if "settle_pct" in row else f"{'':11}"
            lines.append(f"{'':<9}{label:<22}{row['fclk_hz'] / 1e6:12.4f}{50:9.2f}{row['iout_ua']:11.4f}"
                         f"{row['pin_uw']:10.4f}{row['pdrv_uw']:11.4f}{row['eff_pct']:9.3f}{'':11}{'':14}{'':11}"
                         f"{settle}")
        ideal = found["ideal"]
        lines.append(f"{'':<9}oscillator against the ideal clock at its F_clk: I_out "
                     f"{100 * (own['iout_a'] * 1e6 / ideal['iout_ua'] - 1):+.3f}%, eff "
                     f"{own['eff_pct'] - ideal['eff_pct']:+.3f} pts, system against ideal "
                     f"{own['system_pct'] - ideal['eff_pct']:+.3f} pts; window {own['start_s'] * 1e6:.3f} to "
                     f"{own['stop_s'] * 1e6:.3f} us, eff moved {own['settle_eff_pts']:+.4f} pts from the block before")
    return lines
