from pathlib import Path

from . import deck, spice
from .topology import FLYING

FIGURES = ("iout_ua", "pin_uw", "pdrv_uw", "eff_pct")


class FringeError(ValueError):
    pass


def strip(text, pairs=None):
    """The netlist without the capacitors between the plates of each pair, and the farads taken out of each."""
    pairs = pairs or list(FLYING.values())
    wanted = {frozenset(net.lower() for net in pair): pair for pair in pairs}
    removed = {pair: 0.0 for pair in pairs}
    kept = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            (a, b, value), = spice.capacitors(line)
            pair = wanted.get(frozenset((spice.net_of(a), spice.net_of(b))))
            if pair is not None:
                removed[pair] += value
                continue
        kept.append(line)
    empty = [f"{top}-{bottom}" for (top, bottom), value in removed.items() if value <= 0]
    if empty:
        raise FringeError(f"the netlist holds no capacitor between the plates of {', '.join(empty)}")
    return "\n".join(kept) + "\n", removed


def run(netlist_path, corner, folder):
    """The tran figures of the pump, as extracted and with the plate-to-plate capacitors out: {name: {figure: value}}."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as problem:
        raise FringeError(f"cannot read the extracted netlist {netlist_path}: {problem.strerror}") from None
    stripped, removed = strip(text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stripped.spice").write_text(stripped)
    found = {}
    for name, path in (("extracted", Path(netlist_path)), ("stand-in", folder / "stripped.spice")):
        log = spice.run(folder / name, f"tran of tree_pump at {corner.name}, {name}", corner, deck.tran(path, corner))
        found[name] = spice.measures(log, FIGURES)
    return found, removed
