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


def tran(netlist_path, corner):
    """The tran bench as signoff runs it, at the corner's bias, on the given netlist."""
    return "\n".join([*standalone(netlist_path, corner), *tran_lines()]) + "\n"
