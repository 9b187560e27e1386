import math
import re
import shutil
import subprocess
from pathlib import Path

from . import spice
from .deck import tran_lines
from .loss import STAGES, Corner, evaluate
from .record import design_of

SOURCE = Path(__file__).resolve().parents[1] / "va" / "tree_pump.va"
MODULE = "tree_pump"
NAMES = ("stages", "c", "rfsl", "vph0", "vdrv0", "gph", "gdrv", "cph", "co", "ileak", "cdrv")

# the loss model is read this far either side of a corner's bias for the slopes
STEP_VPH, STEP_VDRV = 0.05, 0.1

# the check's points (name, V_ph, V_o, F_clk), VDRV at V_o as the tran bench has it; the first is nominal and
# the last, where the pump runs backwards, is judged by its sign alone
POINTS = (("nominal", 0.40, 1.2, 5e6), ("vph_0p35", 0.35, 1.2, 5e6), ("vph_0p45", 0.45, 1.2, 5e6),
          ("vo_1p1", 0.40, 1.1, 5e6), ("vo_1p3", 0.40, 1.3, 5e6), ("f_2p5m", 0.40, 1.2, 2.5e6),
          ("f_10m", 0.40, 1.2, 10e6), ("vph_0p25", 0.25, 1.2, 5e6))
FIGURES = ("iout_ua", "pin_uw", "pdrv_uw")


class ModelError(ValueError):
    pass


def _moved(corner, vph, vdd):
    """The corner with its fits at another bias; a new object, so no term kept for the old bias is read."""
    moved = Corner(corner.fit, corner.energy)
    moved.vph, moved.vdd = vph, vdd
    return moved


def parameters(sizing, corner):
    """The model card of one corner, from the loss model of the sizing record at the corner's bias and beside it."""
    predictions = sizing.get("predictions", {})
    if corner.name not in predictions:
        raise ModelError(f"the sizing record holds no prediction at {corner.name}")
    design = design_of(sizing)
    terms = sizing.get("wiring", {}).get("terms")
    p, o, f = corner.vph, corner.vdd, corner.fclk
    nominal = evaluate(design, corner, terms)
    if not math.isclose(nominal["iout_ua"], predictions[corner.name]["iout_ua"], rel_tol=1e-9):
        raise ModelError(f"at {corner.name} the fits give {nominal['iout_ua']:.6g} uA where the record holds "
                         f"{predictions[corner.name]['iout_ua']:.6g} uA; size again with these fits")

    def at(vph, vdd):
        return evaluate(design, _moved(corner, vph, vdd), terms)

    def slope(low, high, step):
        return (1 / high["r_fsl_kohm"] - 1 / low["r_fsl_kohm"]) / (2 * step) * nominal["r_fsl_kohm"]

    def charge(result, vph):
        return result["pplate_uw"] * 1e-6 / (vph * f)

    # the flying-node charge a cycle is linear in V_ph and V_o, so two points give it and a third must agree
    raised_p, raised_o = at(p + STEP_VPH, o), at(p, o + STEP_VDRV)
    cph = (charge(raised_p, p + STEP_VPH) - charge(nominal, p)) / STEP_VPH
    co = (charge(nominal, p) - cph * p) / o
    third = charge(raised_o, p)
    if not math.isclose(cph * p + co * (o + STEP_VDRV), third, rel_tol=1e-6, abs_tol=1e-21):
        raise ModelError(f"at {corner.name} the flying-node charge is not linear in V_ph and V_o")
    return {"stages": STAGES, "c": nominal["c_fly_pf"] * 1e-12, "rfsl": nominal["r_fsl_kohm"] * 1e3, "vph0": p, "vdrv0": o,
            "gph": slope(at(p - STEP_VPH, o), raised_p, STEP_VPH), "gdrv": slope(at(p, o - STEP_VDRV), raised_o, STEP_VDRV),
            "cph": cph, "co": co, "ileak": nominal["pleak_uw"] * 1e-6 / p, "cdrv": nominal["pdrv_uw"] * 1e-6 / (f * o * o)}


def card(values):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"the card lacks {', '.join(missing)}")
    numbers = " ".join(f"{name}={int(values[name]):d}" if name == "stages" else f"{name}={values[name]:.6g}" for name in NAMES)
    return f".model {MODULE} {MODULE} {numbers}"


def library(cards, record_path, fits):
    """The cards as a SPICE library with a section for each corner."""
    lines = [f"* model cards of va/tree_pump.va by corner, written by rudder va from {record_path} and {fits}",
             "* regenerate with make views; an instance: N1 VPH VO VDRV VSS tree_pump fclk=5e6"]
    for name, values in cards.items():
        lines += ["", f".lib {name}", card(values), f".endl {name}"]
    return "\n".join(lines) + "\n"


def read_card(text, corner):
    """{name: value} of the card in one section of a library; a missing section or a garbled card raises."""
    found = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\b", text, re.M | re.S)
    if not found:
        raise ModelError(f"the library has no section {corner}")
    cards = [line for line in found[1].splitlines() if line.lower().startswith(".model")]
    if len(cards) != 1:
        raise ModelError(f"section {corner} holds {len(cards)} model cards, not one")
    words = cards[0].split()
    if words[1:3] != [MODULE, MODULE]:
        raise ModelError(f"section {corner} does not define {MODULE}")
    values = {}
    for word in words[3:]:
        name, _, number = word.partition("=")
        if name not in NAMES or not re.fullmatch(spice.NUMBER, number) or name in values:
            raise ModelError(f"section {corner}: {word!r} is not a parameter of {MODULE}")
        values[name] = float(number)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"section {corner} does not set {', '.join(missing)}")
    return values


def compile_model(source, out):
    """openvaf on the source into out; a missing compiler, an error or no output raises."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ModelError("openvaf is not on PATH")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    done = subprocess.run([openvaf, str(source), "-o", str(out)], capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not out.is_file():
        tail = (done.stdout + done.stderr).strip()[-600:]
        raise ModelError(f"openvaf could not compile {source}: {tail or f'exit code {done.returncode}'}")
    return out


def model_deck(osdi, library_path, corner, points):
    """One operating point of the model at each point, each on its own rails."""
    osdi, library_path = Path(osdi), Path(library_path)
    if not osdi.is_file():
        raise ModelError(f"the compiled model {osdi} is missing; make views compiles it")
    if not library_path.is_file():
        raise ModelError(f"the model library {library_path} is missing; make views writes it")
    lines = [f"* tree_pump model at {corner}", f".lib {library_path.resolve()} {corner}"]
    shows = []
    for name, vph, vo, fclk in points:
        lines += [f"Vph_{name} ph_{name} 0 {vph:g}", f"Vo_{name} o_{name} 0 {vo:g}", f"Vdrv_{name} drv_{name} 0 {vo:g}",
                  f"N_{name} ph_{name} o_{name} drv_{name} 0 {MODULE} fclk={fclk:g}"]
        shows += [f"let {name}_iout_ua = 1e6*i(vo_{name})", f"let {name}_pin_uw = -1e6*{vph:g}*i(vph_{name})",
                  f"let {name}_pdrv_uw = -1e6*{vo:g}*i(vdrv_{name})",
                  f"print {name}_iout_ua {name}_pin_uw {name}_pdrv_uw"]
    lines += [".control", f"pre_osdi {osdi.resolve()}", "op", *shows, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(log, points):
    """{point: {figure: value}} of a model or transistor run; a missing, doubled or garbled figure raises."""
    names = [f"{name}_{figure}" for name, *_bias in points for figure in FIGURES]
    try:
        values = spice.measures(log, names)
    except spice.SimulationError as problem:
        raise ModelError(str(problem)) from None
    return {name: {figure: values[f"{name}_{figure}"] for figure in FIGURES} for name, *_bias in points}


def run_model(osdi, library_path, corner, points, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = spice.batch(folder, model_deck(osdi, library_path, corner, points), minutes=5)
    except spice.SimulationError as problem:
        raise ModelError(str(problem)) from None
    return read_points(log, points)


def at_bias(header, vph, vdd, fclk):
    """signoff's header with the bias parameters of one point in place of the corner's."""
    text = header
    for name, value in (("vdd", vdd), ("vph", vph), ("fclk", fclk)):
        text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value:g}", text)
        if count != 1:
            raise ModelError(f"the header sets {name} {count} times, not once")
    return text


def transistor_deck(header_path, netlist_path, name):
    lines = [line.replace("iout_ua", f"{name}_iout_ua").replace("pin_uw", f"{name}_pin_uw").replace("pdrv_uw", f"{name}_pdrv_uw")
             for line in tran_lines()]
    return "\n".join([f"* tran of tree_pump at {name}", f".include {Path(header_path).resolve()}",
                      f".include {Path(netlist_path).resolve()}", *lines, ".end"]) + "\n"


def run_transistors(header, netlist_path, points, folder, minutes=60):
    """The tran bench on the netlist at each point, one run after the other, each in its own folder."""
    found = {}
    for name, vph, vo, fclk in points:
        run = Path(folder) / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "header.spice").write_text(at_bias(header, vph, vo, fclk))
        try:
            log = spice.batch(run, transistor_deck(run / "header.spice", netlist_path, name), minutes, log_name="bench.log")
        except spice.SimulationError as problem:
            raise ModelError(str(problem)) from None
        found.update(read_points(log, [(name, vph, vo, fclk)]))
    return found


def errors(model, transistors, points):
    """Absolute error of each figure in % of the transistor figure, at every point but the backward one."""
    found = {}
    for name, *_bias in points:
        if name == POINTS[-1][0]:
            continue
        found[name] = {}
        for figure in FIGURES:
            simulated = transistors[name][figure]
            if simulated == 0 or not math.isfinite(simulated) or not math.isfinite(model[name][figure]):
                raise ModelError(f"{figure} at {name} is {simulated:g} on the transistors, so the model has no error there")
            found[name][figure] = 100 * abs(model[name][figure] - simulated) / abs(simulated)
    return found


def worst(found):
    """{figure: (error, point)} of the greatest error of each figure."""
    if not found:
        raise ModelError("no point to judge")
    return {figure: max(((values[figure], name) for name, values in found.items()), key=lambda pair: pair[0])
            for figure in FIGURES}
