import re
from pathlib import Path

from . import circuits, osc, passives

CELLS = ("osc_compare", "osc_toggle", "light_lockout")
CELL_PORTS = {"osc_compare": "RAMP VO VSS EN RST", "osc_toggle": "RST VO VSS EN CLK", "light_lockout": "VPH VO VSS EN"}
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
SWITCH_L = 0.15


def cell_text(name, folder="cells"):
    """One hand-drawn cell of the oscillator, checked for its ports."""
    path = Path(folder) / f"{name}.spice"
    try:
        text = path.read_text()
    except OSError as problem:
        raise osc.OscError(f"cannot read the cell {path}: {problem.strerror}") from None
    found = re.findall(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if len(found) != 1 or found[0].split() != CELL_PORTS[name].split():
        raise osc.OscError(f"{path} does not define {name} with the ports {CELL_PORTS[name]}")
    return text.strip() + "\n"


def timing_lines(timing):
    """The ramp node's capacitors, trim switches and reset switch, from the record."""
    unit = timing["unit_um"]
    step = timing["step_um"]
    lines = ["* timing capacitor"]
    lines += [f"xcb{index} ramp VSS {circuits.MIM} w={unit:g} l={unit:g}" for index in range(timing["base_units"])]
    for bit, weight in enumerate(osc.BITS):
        lines.append(f"* trim bit {bit}")
        lines += [f"xct{bit}_{index} ramp bot{bit} {circuits.MIM} w={step:g} l={step:g}" for index in range(weight)]
        lines.append(f"xst{bit} bot{bit} T{bit} VSS VSS sky130_fd_pr__nfet_01v8 w={timing['switch_um'][bit]:g} l={SWITCH_L:g}")
    lines += ["* reset", f"xreset ramp rst VSS VSS sky130_fd_pr__nfet_01v8 w={timing['reset_um']:g} l={SWITCH_L:g}"]
    return lines


def write(record, folder="cells"):
    """The oscillator's netlist: the hand-drawn cells and the top level that the record sizes."""
    resistor, timing = record["resistor"], record["timing"]
    top = [".subckt relax_osc VPH VO VSS T0 T1 T2 CLK",
           "xlock VPH VO VSS en light_lockout",
           "xcmp ramp VO VSS en rst osc_compare",
           "xtog rst VO VSS en CLK osc_toggle",
           "* timing resistor",
           f"xrt VPH ramp VSS {RESISTOR_MODEL} w={resistor['w_um']:g} l={resistor['l_um']:g}",
           *timing_lines(timing),
           ".ends relax_osc"]
    cells = [cell_text(name, folder) for name in CELLS]
    return (f"* relax_osc, written by rudder osc from its sizing record; do not edit\n\n" + "\n".join(cells) + "\n"
            + "\n".join(top) + "\n")


def mim_total(timing, code, cap, kit="sky130A"):
    """MIM capacitance on the ramp node at a code (F), from the kit's card."""
    if code not in osc.CODES:
        raise osc.OscError(f"code {code!r} is not one of 0 to 7")
    base = timing["base_units"] * passives.mim(timing["unit_um"], timing["unit_um"], cap, kit)
    step = passives.mim(timing["step_um"], timing["step_um"], cap, kit)
    return base + sum(weight * step for bit, weight in enumerate(osc.BITS) if code >> bit & 1)
