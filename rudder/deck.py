from pathlib import Path

from .spice import SimulationError

TRAN = Path(__file__).resolve().parents[1] / "benches" / "tran.sp"


def tran_lines():
    """The tran deck's lines, without its title, comments and .end."""
    try:
        text = TRAN.read_text()
    except OSError as problem:
        raise SimulationError(f"cannot read the tran bench {TRAN}: {problem.strerror}") from None
    return [line for line in text.splitlines()[1:]
            if line.strip() and not line.startswith("*") and line.strip().lower() != ".end"]


def standalone(netlist_path, corner):
    """The lines that stand for signoff's header when a study runs the tran deck on a netlist by itself."""
    return [f".param vdd = {corner.vdd:g} vph = {corner.vph:g} fclk = {corner.fclk:g}", ".options klu",
            f".include {Path(netlist_path).resolve()}"]


def tran(netlist_path, corner, extra=()):
    """The tran bench as signoff runs it, at the corner's bias, on the given netlist, with extra lines after it."""
    return "\n".join([*standalone(netlist_path, corner), *tran_lines(), *extra]) + "\n"


# each lifted gate's high level in the last period, a fifth to three tenths of a period into the phase that lifts
# it, where the characterised branches take theirs: g6 in phase B, the first half, g2 in phase A
GATE_WINDOWS = {"g2": (0.7, 0.8), "g6": (0.2, 0.3)}


def gate_measures():
    """Each lifted gate's high level, and its peak over the last period."""
    lines = []
    for gate, (start, stop) in GATE_WINDOWS.items():
        lines += [f".meas tran {gate}_high_v avg v(xpump.{gate}) from={{tstart + {start:g}/fclk}} to={{tstart + {stop:g}/fclk}}",
                  f".meas tran {gate}_peak_v max v(xpump.{gate}) from={{tstart}} to={{tstop}}"]
    return lines
