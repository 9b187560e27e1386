import os
import re
import shutil
import subprocess
from pathlib import Path

from .kit import kit_path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
MINUTES = 30

# lines of an ngspice log that void a run
ERRORS = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"could not find a valid modelname|unable to open|can't find model|unknown subckt|"
    r"too (few|many) parameters for subcircuit|undefined parameter|singular matrix|"
    r"is not a valid .* line|^\s*warning: can't find|doanalyses: ", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def version():
    """ngspice's own version line, such as 'ngspice-45'."""
    done = subprocess.run([ngspice(), "-v"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if done.returncode != 0 or not found:
        raise SimulationError(f"ngspice -v gave no version: {(done.stdout + done.stderr).strip()[:200]}")
    return f"ngspice-{found[1]}"


def library(kit="sky130A"):
    path = kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"the model library {path} is missing")
    return path


def _section(path, name, seen=()):
    """The cards of one .lib section with whole paths, called sections written out."""
    if (path, name) in seen:
        raise SimulationError(f"section {name} of {path} calls itself")
    try:
        text = path.read_text()
    except OSError as problem:
        raise SimulationError(f"cannot read the model file {path}: {problem.strerror}") from None
    found = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not found:
        raise SimulationError(f"{path} has no section {name}")
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words:
            continue
        card = words[0].lower()
        if card == ".lib":
            yield from _section(path.parent / words[1], words[2], seen + ((path, name),))
        elif card == ".include":
            yield f".include {path.parent / words[1]}"
        elif card.startswith("."):
            yield line.strip()


def model_lines(corner, kit="sky130A"):
    """The kit's section for the corner's transistors, with its passives swapped in where they are not typical."""
    lines = list(_section(library(kit), corner.process))
    if (corner.res, corner.cap) != ("typ", "typ"):
        names = {"typ": "nom", "low": "low", "high": "high"}
        swaps = {"parameters_res_nom": f"parameters_res_{names[corner.res]}",
                 "parameters_cap_nom": f"parameters_cap_{names[corner.cap]}",
                 "res_typical__cap_typical": f"res_{corner.res}__cap_{corner.cap}".replace("typ", "typical")}
        text = "\n".join(lines)
        for old, new in swaps.items():
            if old not in text:
                raise SimulationError(f"section {corner.process} of the models names no {old} to swap")
            text = text.replace(old, new)
        lines = text.split("\n")
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise SimulationError(f"the model file {line.split(None, 1)[1]} is missing")
    return lines


def header(corner, kit="sky130A"):
    """The models and temperature of a corner, as a deck's header."""
    return "\n".join(model_lines(corner, kit)) + f"\n.temp {corner.temp:g}\n"


def run(folder, title, corner, body, kit="sky130A", minutes=MINUTES):
    """One ngspice run of body at corner, alone in folder; returns the log. Any error raises."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = f"* {title}\n" + header(corner, kit) + f"{body.rstrip()}\n.end\n"
    return batch(folder, deck, minutes, _environment(folder))


def batch(folder, deck, minutes=MINUTES, environment=None, log_name="run.log"):
    """ngspice -b on deck, written to deck.sp in folder; returns the log. Any error raises."""
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes in {folder}") from None
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    found = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if found or done.returncode != 0:
        why = "; ".join(found[:2]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {why}")
    return log


def _environment(folder):
    """HOME is the run folder, so no .spiceinit but the run's own is read."""
    return dict(os.environ, HOME=str(folder))


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def measures(log, names):
    """Values of 'name = number' lines that meas writes; a missing, failed or doubled one raises."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if len(hits) != 1:
            raise SimulationError(f"measure {name} appears {len(hits)} times in the log, not once")
        if not re.fullmatch(NUMBER, hits[0]):
            raise SimulationError(f"measure {name} is not a number: {hits[0]!r}")
        found[name] = float(hits[0])
    return found


def table(path, columns, rows=None):
    """A wrdata file with its header: {column: [values]}. A garbled, short or missing file raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise SimulationError(f"ngspice wrote no {path}") from None
    if not lines or [word.lower() for word in lines[0].split()] != [name.lower() for name in columns]:
        raise SimulationError(f"{path} does not start with the columns {' '.join(columns)}")
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SimulationError(f"{path} line {number} is garbled: {line.strip()[:80]!r}")
        for name, word in zip(columns, words):
            data[name].append(float(word))
    if rows is not None and len(lines) - 1 != rows:
        raise SimulationError(f"{path} holds {len(lines) - 1} rows where {rows} were written")
    return data


def net_of(node):
    """The net that a node belongs to: an rc extraction by Magic names the pieces of net N as N__*."""
    return node.split("__", 1)[0].lower()


def capacitors(text, where="the netlist"):
    """(node, node, farads) of every capacitor line of a netlist; an unreadable value raises."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            try:
                yield words[1], words[2], float(words[3])
            except ValueError:
                raise SimulationError(f"{where}: unreadable capacitor {line.strip()[:80]}") from None
