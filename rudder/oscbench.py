import fcntl
import hashlib
import json
import os
import re
from pathlib import Path

from . import osc, passives, spice

PORTS = ["VPH", "VO", "VSS", "T0", "T1", "T2", "CLK"]
RUN_MINUTES = 20
RISE_US = 1.0
# the lockout's power-up kick draws about a microamp for its first 6 us or so
SETTLED_US = 10.0
# clock rises counted from the start: the lockout and the first ramps settle before the first
FIRST_RISE = 4
LAST_RISE = 12
# how far a counted period may lie from their mean
SPREAD = 0.25
FIGURES = ("t_first", "t_last", "t_fall", "q_vo", "q_vph")


class BenchError(RuntimeError):
    pass


def environment(need=("corner", "dir", "netlist", "header", "vdd", "vph", "temp")):
    """The corner that signoff gives a command bench, and the files it names."""
    try:
        told = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in need}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; signoff runs this bench") from None
    for key in ("vdd", "vph", "temp"):
        if key in told:
            try:
                told[key] = float(told[key])
            except ValueError:
                raise BenchError(f"SIGNOFF_{key.upper()} = {told[key]!r} is not a number") from None
    return told


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise BenchError(f"cannot read the {what} {path}: {problem.strerror}") from None


def check_ports(text, name="relax_osc"):
    found = re.findall(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if len(found) != 1:
        raise BenchError(f"the netlist holds {len(found)} definitions of {name}, not one")
    ports = [word.upper() for word in found[0].split() if "=" not in word]
    if ports != PORTS:
        raise BenchError(f"{name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")


def start(record_path, limits):
    """What signoff gives an oscillator bench: its environment, header, checked netlist, the record and the corner."""
    from . import spec

    told = environment()
    header = read(told["header"], "header")
    text = read(told["netlist"], "netlist")
    check_ports(text)
    record = osc.load(record_path)
    corner = next((one for one in spec.corners(limits, need=("vph",)) if one.name == told["corner"]), None)
    if corner is None:
        raise BenchError(f"{told['corner']} is not a corner of {limits}")
    return told, header, text, record, corner


def at_temperature(header, temp):
    """signoff's header with the temperature set to temp in place of the corner's."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)
    options = re.subn(r"(?im)^(\.options?\s.*\btemp\s*=\s*)\S+", rf"\g<1>{temp:g}", text)
    if count + options[1] != 1:
        raise BenchError(f"the header sets the temperature {count + options[1]} times, not once")
    return options[0]


def at_parameter(header, name, value):
    text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value:g}", header)
    if count != 1:
        raise BenchError(f"the header sets {name} {count} times, not once")
    return text


def held_netlist(text, res, temp, kit="sky130A"):
    """The netlist with the resistor bodies stretched by the card's law at temp, which ngspice leaves out."""
    return osc.scale_bodies(text, osc.body_factor(res, temp, kit), passives.length_offset(kit))


def code_levels(code, vdd):
    if code not in osc.CODES:
        raise BenchError(f"code {code!r} is not one of 0 to 7")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(3)]


def rising(level):
    """A source that rises from 0 with the rails."""
    return f"pwl(0 0 {RISE_US:g}u {level:g})"


def tran_deck(header_path, netlist_path, runs, vdd, vph, load_ff, title, settle_us=0.0):
    """The block from rest with its rails rising together, once for each (code, length in us) of runs, in one
    ngspice run; the clock's frequency, duty and charges over eight periods of each. An operating point is no
    start: the loop has none, and ngspice returns one with the divider's tap at kilovolts and the second stage
    stuck. The code pins are gates only, so they may stand at their levels before the rails rise."""
    lines = [f"* {title}",
             f".include {Path(header_path).resolve()}",
             f".include {Path(netlist_path).resolve()}",
             "Xosc vph vo 0 t0 t1 t2 clk relax_osc",
             f"Vo vo 0 {rising(vdd)}",
             f"Vph vph 0 {rising(vph)}",
             *[f"Vt{bit} t{bit} 0 0" for bit in range(3)],
             "* the pump's clock pin",
             f"Cload clk 0 {load_ff:g}f",
             ".control",
             "save v(clk) i(vo) i(vph)"]
    for code, stop in runs:
        lines += [f"alter vt{bit} dc={level:g}" for bit, level in enumerate(code_levels(code, vdd))]
        lines += [f"tran 0.5n {stop + RISE_US + settle_us:g}u uic",
                  f"meas tran t_first{code} when v(clk)={vdd / 2:g} rise={FIRST_RISE} td={settle_us:g}u",
                  f"meas tran t_last{code} when v(clk)={vdd / 2:g} rise={LAST_RISE} td={settle_us:g}u",
                  f"meas tran t_fall{code} when v(clk)={vdd / 2:g} fall=1 td=$&t_first{code}",
                  *[f"meas tran t_rise{code}_{rise} when v(clk)={vdd / 2:g} rise={rise} td={settle_us:g}u"
                    for rise in range(FIRST_RISE + 1, LAST_RISE)],
                  f"meas tran q_vo{code} integ i(vo) from=$&t_first{code} to=$&t_last{code}",
                  f"meas tran q_vph{code} integ i(vph) from=$&t_first{code} to=$&t_last{code}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def figures(log, vdd, vph, code="", steady=True):
    """F_clk, duty, power from V_o and current from V_ph over the counted periods of a tran log.

    steady: every counted period must lie within SPREAD of their mean; a search, which counts from the start,
    is not held to it."""
    try:
        found = spice.measures(log, [f"{name}{code}" for name in FIGURES])
    except spice.SimulationError as problem:
        raise BenchError(f"the clock did not run its periods: {problem}") from None
    values = {name: found[f"{name}{code}"] for name in FIGURES}
    span = values["t_last"] - values["t_first"]
    if span <= 0:
        raise BenchError(f"the counted clock rises are {span:g} s apart")
    periods = LAST_RISE - FIRST_RISE
    fclk = periods / span
    try:
        rises = [values["t_first"]] + list(spice.measures(log, [f"t_rise{code}_{rise}" for rise in
                                                                 range(FIRST_RISE + 1, LAST_RISE)]).values()) + [values["t_last"]]
    except spice.SimulationError as problem:
        raise BenchError(f"the clock did not run its periods: {problem}") from None
    # a reset that toggles CLK twice shifts its phase by half a period, so one period comes out short
    mean = span / periods
    for earlier, later in zip(rises, rises[1:]) if steady else ():
        if abs(later - earlier - mean) > SPREAD * mean:
            raise BenchError(f"a clock period of {(later - earlier) * 1e9:.3g} ns at {earlier * 1e6:.4g} us among periods "
                             f"of {mean * 1e9:.3g} ns on average is no steady clock")
    duty = (values["t_fall"] - values["t_first"]) * fclk
    if not 0 < duty < 1:
        raise BenchError(f"the duty cycle {duty:g} is not a fraction")
    return {"fclk_hz": fclk, "duty_pct": 100 * duty, "power_w": -vdd * values["q_vo"] / span,
            "ivph_a": -values["q_vph"] / span}


def simulate(folder, header, netlist_text, runs, vdd, vph, load_ff, title, settle_us=0.0):
    """The netlist at each (code, length in us) of runs, in one ngspice run alone in folder: {code: figures}.
    A code whose clock does not run its periods fails the whole. settle_us: time from the start before the
    counted periods, for figures that the lockout's power-up kick would spoil."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "header.spice").write_text(header)
    (folder / "relax_osc.spice").write_text(netlist_text)
    codes = [code for code, stop in runs]
    if len(set(codes)) != len(codes):
        raise BenchError("a run names a code twice")
    deck = tran_deck(folder / "header.spice", folder / "relax_osc.spice", runs, vdd, vph, load_ff, title, settle_us)
    log = spice.batch(folder, deck, RUN_MINUTES, dict(os.environ, HOME=str(folder)), log_name="bench.log")
    return {code: figures(log, vdd, vph, code, steady=settle_us > 0) for code in codes}


def search(folder, header, netlist_text, res, vdd, vph, load_ff, predicted, kit="sky130A", shared=None):
    """F_clk of every code at 27 C with the body law of 27 C: {code: Hz}. A code that does not run raises.

    predicted: {code: Hz} of the tool, which sets the length of each run. shared: a folder where a search of
    the same header, netlist and runs, which a corner at another temperature of the same process and passives
    makes, is run once and read by the others."""
    warm = at_temperature(header, 27)
    text = held_netlist(netlist_text, res, 27, kit)
    runs = [(code, stop_us({code: predicted[str(code)]})) for code in osc.CODES]
    if shared is None:
        return _search(folder, warm, text, runs, vdd, vph, load_ff)
    # the header's comments name the corner, so they stay out of the key
    cards = [line for line in warm.splitlines() if not line.lstrip().startswith("*")]
    key = hashlib.sha256(json.dumps([cards, text, runs, vdd, vph, load_ff]).encode()).hexdigest()[:16]
    shared = Path(shared)
    shared.mkdir(parents=True, exist_ok=True)
    with open(shared / f"{key}.lock", "w") as lock:
        # a second corner waits here while the first runs the search
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = shared / f"{key}.json"
        if done.exists():
            found = json.loads(done.read_text())
            return {int(code): value for code, value in found["fclk_hz"].items()}
        found = _search(folder, warm, text, runs, vdd, vph, load_ff)
        done.write_text(json.dumps({"folder": str(Path(folder).resolve()), "fclk_hz": found}))
        return found


def _search(folder, header, text, runs, vdd, vph, load_ff):
    found = simulate(folder, header, text, runs, vdd, vph, load_ff, "relax_osc at every code, 27 C")
    return {code: values["fclk_hz"] for code, values in found.items()}


def stop_us(predicted):
    """Length of a run (us) that holds the counted rises at the slowest predicted frequency, with half to spare."""
    values = [osc._finite(value, f"predicted F_clk of code {code}") for code, value in predicted.items()]
    if not values or min(values) <= 0:
        raise BenchError("no predicted frequency to size the run by")
    return round(1.5 * (LAST_RISE + 1) / min(values) * 1e6 + 0.5, 2)


def errors(predicted, simulated):
    """Absolute errors in % of the simulated frequency and power; a zero figure has none."""
    found = {}
    for name in ("fclk_hz", "power_w"):
        if simulated[name] == 0:
            raise BenchError(f"the simulated {name} is zero, so no relative error exists")
        found[name] = 100 * abs(predicted[name] - simulated[name]) / abs(simulated[name])
    return found
