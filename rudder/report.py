import re
import shutil
import subprocess

from .spice import NUMBER

FIGURES = ("iout_ua", "pin_uw", "pout_uw", "pdrv_uw", "eff_pct")


class ReportError(ValueError):
    pass


def simulated(text, corner):
    """The figures of the 'tran CORNER: name=value, ...' line that signoff sim prints."""
    lines = re.findall(rf"^tran {re.escape(corner)}: (.*)$", text, re.M)
    if len(lines) != 1:
        raise ReportError(f"signoff sim printed {len(lines)} result lines for tran at {corner}, not one")
    found = {}
    for part in lines[0].split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})", part.strip())
        if not match:
            raise ReportError(f"unreadable figure {part.strip()!r} in the tran line at {corner}")
        found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReportError(f"the tran line at {corner} lacks {', '.join(missing)}")
    return found


def run_tran(config, corner):
    """tran on the extracted layout at one corner, without mismatch samples."""
    if shutil.which("signoff") is None:
        raise ReportError("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", config, "tran", "--corner", corner, "--samples", "0"],
                          capture_output=True, text=True, timeout=3600)
    if done.returncode != 0:
        raise ReportError(f"signoff sim failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return simulated(done.stdout, corner)


def compare(predicted, measured):
    """Rows of (figure, predicted, simulated, signed error in % of the simulated figure)."""
    rows = []
    for name in FIGURES:
        if name not in predicted:
            raise ReportError(f"the prediction lacks {name}")
        if measured[name] == 0:
            raise ReportError(f"the simulated {name} is zero, so no relative error exists")
        rows.append((name, predicted[name], measured[name], 100 * (predicted[name] - measured[name]) / abs(measured[name])))
    return rows


def table(rows, corner):
    """The rows as text; the model rows of the specification are judged by signoff's model bench, not here."""
    lines = [f"tree_pump at {corner}: the second pass's prediction, with the wiring of the first layout's extraction, "
             "against tran on the extraction of the final layout",
             f"{'figure':<10}{'tool':>10}{'tran':>10}{'error (%)':>11}"]
    lines += [f"{name:<10}{tool:>10.3f}{tran:>10.3f}{error:>+11.1f}" for name, tool, tran, error in rows]
    return "\n".join(lines)
