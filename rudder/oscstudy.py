from dataclasses import replace
from pathlib import Path

from . import osc, oscbench, oscsize, spice

SWEEP = tuple(round(0.30 + 0.025 * step, 3) for step in range(9))

# V_ph of the lockout ramp (s, V): up with the rails, a slow fall through the lower trip, dark, a slow rise
# through the upper trip, and light again
RAMP = ((0, 0), (1e-6, 0.40), (8e-6, 0.40), (12e-6, 0.365), (27e-6, 0.335), (30e-6, 0.20), (40e-6, 0.20),
        (45e-6, 0.36), (60e-6, 0.39), (70e-6, 0.39))
STOPPED = (32e-6, 40e-6)
RUNNING = (4e-6, 8e-6)


def sweep(record, corner, netlist_text, folder, kit="sky130A"):
    """F_clk at each V_ph of SWEEP at the corner's nominal code, simulated and predicted."""
    header = spice.header(corner, kit)
    text = oscbench.held_netlist(netlist_text, corner.res, corner.temp, kit)
    code = record["predictions"][corner.name]["code"]
    terms = record["characterisation"][corner.name]
    rows = []
    for vph in SWEEP:
        at = replace(corner, params={**corner.params, "vph": vph})
        predicted = oscsize.predict(record, terms, at, code, kit=kit)
        try:
            simulated = oscbench.simulate(Path(folder) / f"vph{vph:g}", header, text,
                                          [(code, oscbench.stop_us({code: predicted["fclk_hz"]}))], corner.vdd, vph,
                                          record["clk_load_f"] * 1e15, f"relax_osc at V_ph {vph:g} V, code {code}",
                                          oscbench.SETTLED_US)[code]
        except (oscbench.BenchError, spice.SimulationError) as problem:
            # from rest the lockout holds the clock under its upper trip; over it a stopped clock is a fault
            if vph >= osc.trip_designed(corner.vdd, tuple(record["lockout"]["upper"])) or "measure" not in str(problem):
                raise
            simulated = {"fclk_hz": None, "power_w": None}
        rows.append({"vph": vph, "code": code, "tool_hz": predicted["fclk_hz"], "sim_hz": simulated["fclk_hz"],
                     "tool_w": predicted["power_w"], "sim_w": simulated["power_w"]})
    return rows


def crossings(times, values, level):
    """Times at which values cross level, rising and falling, by linear interpolation."""
    rises, falls = [], []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level) != (v1 < level):
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            (rises if v1 >= level else falls).append(at)
    return rises, falls


def ramp_value(time):
    for (t0, v0), (t1, v1) in zip(RAMP, RAMP[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise osc.OscError(f"{time:g} s lies outside the V_ph ramp")


def mean(times, values, start, stop):
    pairs = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(pairs) < 2:
        raise osc.OscError(f"no samples from {start:g} to {stop:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))
    return area / (pairs[-1][0] - pairs[0][0])


def lockout_deck(pump_path, osc_path, code, vdd):
    """The schematic pump and the oscillator on one store: V_o and V_DRV from one source, V_ph ramped."""
    points = " ".join(f"{time:.6e} {value:g}" for time, value in RAMP)
    return "\n".join([
        f".include {Path(pump_path).resolve()}",
        f".include {Path(osc_path).resolve()}",
        "Xpump vph vo vo clk 0 tree_pump",
        "Xosc vph vo 0 t0 t1 t2 clk relax_osc",
        f"Vo vo 0 {oscbench.rising(vdd)}",
        f"Vph vph 0 pwl({points})",
        *[f"Vt{bit} t{bit} 0 {level:g}" for bit, level in enumerate(oscbench.code_levels(code, vdd))],
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 1n {RAMP[-1][0]:.6e} uic",
        "wrdata lockout.txt v(clk) v(xosc.en) i(vo)",
        ".endc"])


def lockout(record, corner, pump_path, osc_text, folder, kit="sky130A"):
    """Trip, release, edges while locked, store current while stopped and running, and the restart."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "relax_osc.spice").write_text(oscbench.held_netlist(osc_text, corner.res, corner.temp, kit))
    code = record["predictions"][corner.name]["code"]
    spice.run(folder / "run", f"light lockout ramp with the pump at {corner.name}", corner,
              lockout_deck(pump_path, folder / "relax_osc.spice", code, corner.vdd), kit, minutes=60)
    table = spice.table(folder / "run" / "lockout.txt", ["time", "v(clk)", "v(xosc.en)", "i(vo)"])
    times = table["time"]
    clk_rises, _ = crossings(times, table["v(clk)"], corner.vdd / 2)
    en_rises, en_falls = crossings(times, table["v(xosc.en)"], corner.vdd / 2)
    # EN may settle through a glitch while the rails rise, so the trips are the edges on the ramp itself
    falls = [t for t in en_falls if t > RAMP[2][0]]
    rises = [t for t in en_rises if t > STOPPED[1]]
    if not falls or not rises:
        raise osc.OscError(f"EN did not fall and rise again on the ramp at {corner.name}")
    trip, release = falls[0], rises[0]
    locked = [t for t in clk_rises if trip + 1e-6 < t < release]
    restart = [t for t in clk_rises if t > release]
    if not restart:
        raise osc.OscError(f"CLK did not restart after EN rose at {corner.name}")
    # i(vo) is positive when the store gains charge
    gain = table["i(vo)"]
    return {"trip_v": ramp_value(trip), "release_v": ramp_value(release), "edges_locked": len(locked),
            "enables": len(en_rises), "falls": len(en_falls), "loss_stopped_a": -mean(times, gain, *STOPPED),
            "gain_running_a": mean(times, gain, *RUNNING), "restart_s": restart[0] - release,
            "required_v": record["lockout"]["trips"][corner.name]["required_v"]}

