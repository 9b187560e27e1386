import statistics
from pathlib import Path

from . import osc, oscnet, spice

# the ramp node is charged by a stepped current in place of the resistor, so the cells run as a current-fed
# oscillator with a straight ramp; each step runs a slope and a code long enough that its fourth tooth is settled
# the delay runs take the middle code, so their currents are those that the resistor gives
SLOPES = (1.0e6, 1.7e6, 2.8e6)
MIDDLE = 3
RUNS = tuple((MIDDLE, slope) for slope in SLOPES) + ((0, SLOPES[1]), (7, SLOPES[1]))
TEETH = 5
MEASURED = 4
# part of the rise, as fractions, over which the static current is taken
QUIET = (0.3, 0.7)
NAMES = ("tstart", "tr", "te", "tn", "v0", "v1", "vx", "iquiet", "qcycle")


def steps(record, cap, kit="sky130A"):
    """(start, current, code, slope) of each step, the currents set for the slopes on the kit's MIM alone."""
    found, time = [], 0.0
    for code, slope in RUNS:
        current = oscnet.mim_total(record["timing"], code, cap, kit) * slope
        found.append((time, current, code, slope))
        time += TEETH * (0.5 / slope + 60e-9)
    return found, time


def deck(record, cap, vdd, load_ff, kit="sky130A"):
    found, stop = steps(record, cap, kit)
    # each step holds its level to the next, since a pwl source ramps between its points
    ends = [start for start, amps, code, slope in found[1:]] + [stop]
    current, pins = ["0 0"], {bit: ["0 0"] for bit in range(3)}
    for (start, amps, code, slope), end in zip(found, ends):
        current += [f"{start + 1e-9:.6e} {amps:.6e}", f"{end:.6e} {amps:.6e}"]
        for bit in range(3):
            level = vdd if code >> bit & 1 else 0
            pins[bit] += [f"{start + 1e-9:.6e} {level:g}", f"{end:.6e} {level:g}"]
    lines = ["Xcmp ramp vo 0 vo rst osc_compare",
             "Xtog rst vo 0 vo clk osc_toggle",
             "Xtim ramp rst 0 t0 t1 t2 osc_timing",
             ".subckt osc_timing ramp rst VSS T0 T1 T2", *oscnet.timing_lines(record["timing"]), ".ends osc_timing",
             f"Cload clk 0 {load_ff:g}f",
             f"Vo vo 0 {vdd:g}",
             *[f"Vt{bit} t{bit} 0 pwl({' '.join(pins[bit])})" for bit in range(3)],
             f"Iramp 0 ramp pwl({' '.join(current)})",
             ".control",
             f"tran 0.5n {stop:.6e}"]
    half = vdd / 2
    for index, (start, amps, code, slope) in enumerate(found):
        lines += [f"meas tran tstart{index} when v(rst)={half:g} fall={MEASURED - 1} td={start:.6e}",
                  f"meas tran tr{index} when v(rst)={half:g} rise=1 td=$&tstart{index}",
                  f"meas tran te{index} when v(rst)={half:g} fall=1 td=$&tr{index}",
                  f"meas tran tn{index} when v(rst)={half:g} rise=1 td=$&te{index}",
                  f"meas tran v0{index} find v(ramp) at=$&tstart{index}",
                  f"meas tran v1{index} max v(ramp) from=$&tstart{index} to=$&te{index}",
                  f"meas tran vx{index} avg v(xcmp.ref) from=$&tstart{index} to=$&tr{index}",
                  f"let qa{index} = tstart{index} + {QUIET[0]:g}*(tr{index} - tstart{index})",
                  f"let qb{index} = tstart{index} + {QUIET[1]:g}*(tr{index} - tstart{index})",
                  f"meas tran iquiet{index} avg i(vo) from=$&qa{index} to=$&qb{index}",
                  f"meas tran qcycle{index} integ i(vo) from=$&tr{index} to=$&tn{index}"]
    lines += [".endc"]
    return "\n".join(lines), found


def reduce(values, amps, vdd):
    """C_t, delay, pulse, period, static current and the energy of the reset of one measured tooth.

    C_t is the charge over the swing from the end of one reset to the start of the next, so it holds whatever the
    comparator couples into the ramp as its nodes recover, as the period sees it; the crossing follows from it."""
    rise = values["tr"] - values["tstart"]
    swing = values["v1"] - values["v0"]
    if not rise > 0 or not swing > 0:
        raise osc.OscError(f"the tooth rises {swing:g} V in {rise:g} s")
    c_t = amps * rise / swing
    slope = amps / c_t
    crossing = values["tstart"] + (values["vx"] - values["v0"]) / slope
    found = {"slope": slope, "c_t": c_t, "k": values["vx"] / vdd, "delay_s": values["tr"] - crossing,
             "pulse_s": values["te"] - values["tr"], "period_s": values["tn"] - values["tr"],
             "iq_a": -values["iquiet"]}
    found["e_reset_j"] = -vdd * values["qcycle"] - vdd * found["iq_a"] * found["period_s"]
    for key in ("pulse_s", "period_s", "iq_a"):
        if not found[key] > 0:
            raise osc.OscError(f"the characterisation read {key} = {found[key]:g}, which is not positive")
    if not 0 < found["k"] < 1:
        raise osc.OscError(f"the threshold reads {values['vx']:g} V, which is no fraction of V_o")
    return found


def characterise(record, corner, cells_path, folder, load_ff, kit="sky130A"):
    """The comparator's delay law, the reset pulse, the threshold, C_t and the supply terms at one corner, from
    the cells fed by a stepped current, and the lockout's current at V_ph."""
    text, found = deck(record, corner.cap, corner.vdd, load_ff, kit)
    text = f".include {Path(cells_path).resolve()}\n" + text
    log = spice.run(Path(folder) / "timing", f"relax_osc characterisation at {corner.name}", corner, text, kit, minutes=10)
    values = spice.measures(log, [f"{name}{index}" for index in range(len(RUNS)) for name in NAMES])
    runs = []
    for index, (start, amps, code, slope) in enumerate(found):
        own = {name: values[f"{name}{index}"] for name in NAMES}
        runs.append((code, slope, reduce(own, amps, corner.vdd)))
    lockout = spice.run(Path(folder) / "lockout", f"light lockout at {corner.name}", corner, "\n".join([
        f".include {Path(cells_path).resolve()}", "Xlock vph vo 0 en light_lockout", f"Vo vo 0 {corner.vdd:g}",
        f"Vph vph 0 {corner.vph:g}", ".tran 10n 2u", ".meas tran ilock avg i(vo) from=1u to=2u",
        ".meas tran en min v(en) from=1u to=2u"]), kit, minutes=10)
    held = spice.measures(lockout, ["ilock", "en"])
    if held["en"] < corner.vdd / 2:
        raise osc.OscError(f"the lockout holds EN at {held['en']:.3g} V with V_ph {corner.vph:g} V at {corner.name}")
    law = osc.fit_delay([(found["slope"], found["delay_s"]) for code, slope, found in runs if code == MIDDLE])
    nominal = runs[1][2]
    switched = statistics.median(found["e_reset_j"] for code, slope, found in runs)
    if switched <= 0:
        raise osc.OscError(f"the energy a reset reads {switched:g} J at {corner.name}, which is not positive")
    parasitic = {code: found["c_t"] - oscnet.mim_total(record["timing"], code, corner.cap, kit)
                 for code, slope, found in runs if slope == SLOPES[1]}
    return {"k": nominal["k"], "law": law, "pulse_s": nominal["pulse_s"], "iq_a": nominal["iq_a"],
            "e_reset_j": switched, "ilock_a": -held["ilock"],
            "c_par0_f": parasitic[0], "c_par7_f": parasitic[7],
            "runs": [{"code": code, "slope_set": slope, **found} for code, slope, found in runs]}


# the offset: V_ph starts over the upper trip, so the latch starts enabled, and falls past the lower tap at
# 0.1 mV/us, slow enough that the comparator's lag stays near 1 mV
OFFSET_RAMP = (0.40, 0.32, 800e-6)
START = 20e-6


def offset_deck(cells_path, vdd):
    high, low, span = OFFSET_RAMP
    return "\n".join([f".include {Path(cells_path).resolve()}", "Xlock vph vo 0 en light_lockout", f"Vo vo 0 {vdd:g}",
                      f"Vph vph 0 pwl(0 {high:g} {START:.6e} {high:g} {START + span:.6e} {low:g})",
                      f".tran 0.1u {START + span:.6e} 0 0.5u",
                      f".meas tran tfall when v(en)={vdd / 2:g} fall=1"])


def offset_trip(cells_path, corner, folder, seed, kit="sky130A"):
    """The lower trip of one mismatch sample (V), seeded by its number."""
    from dataclasses import replace
    sampled = replace(corner, process=f"{corner.process}_mm")
    text = offset_deck(cells_path, corner.vdd).replace("\n.tran", f"\n.options seed={seed}\n.tran", 1)
    log = spice.run(Path(folder) / f"seed{seed}", f"light lockout offset, seed {seed}", sampled, text, kit, minutes=10)
    fall = spice.measures(log, ["tfall"])["tfall"]
    high, low, span = OFFSET_RAMP
    if not START < fall < START + span:
        raise osc.OscError(f"EN fell at {fall:g} s, outside the ramp of seed {seed}")
    return high - (fall - START) * (high - low) / span


def offset_statistics(trips):
    """Mean, sigma and range of the lower trip over {seed: V}."""
    if len(trips) < 2:
        raise osc.OscError(f"a sigma needs two samples at least, not {len(trips)}")
    values = [osc._finite(trips[seed], f"trip of seed {seed}") for seed in sorted(trips)]
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    return {"samples": len(values), "seeds": [min(trips), max(trips)], "mean_v": mean, "sigma_v": sigma,
            "least_v": min(values), "greatest_v": max(values), "trips_v": values}
