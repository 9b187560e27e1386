import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMITS = Path("signoff/pump.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)

    @property
    def vph(self):
        return self.params["vph"]

    @property
    def fclk(self):
        return self.params["fclk"]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} = {value!r} is not a finite number")
    return float(value)


def corners(path=LIMITS, need=("vph", "fclk")):
    """The specification's corners, in its order; a missing or garbled file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise SpecError(f"cannot read the specification {path}: {problem.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise SpecError(f"{path} is not valid TOML: {problem}") from None
    found = []
    for index, entry in enumerate(data.get("corner", [])):
        where = f"{path} corner {index + 1}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise SpecError(f"{where} has no name")
        where = f"{path} corner {entry['name']}"
        process = entry.get("process")
        if process not in PROCESSES:
            raise SpecError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res not in PASSIVES or cap not in PASSIVES:
            raise SpecError(f"{where}: res {res!r} or cap {cap!r} is not one of {', '.join(PASSIVES)}")
        params = {key: _number(value, f"{where} params.{key}") for key, value in entry.get("params", {}).items()}
        missing = [key for key in need if key not in params]
        if missing:
            raise SpecError(f"{where} does not set {', '.join(missing)}")
        found.append(Corner(entry["name"], process, _number(entry.get("vdd"), f"{where} vdd"),
                            _number(entry.get("temp"), f"{where} temp"), res, cap, params))
    if not found:
        raise SpecError(f"{path} has no [[corner]]")
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise SpecError(f"{path} names a corner twice")
    return found


def corner(name, path=LIMITS):
    for one in corners(path):
        if one.name == name:
            return one
    raise SpecError(f"corner {name!r} is not in {path}; it has {', '.join(c.name for c in corners(path))}")


def limit(name, bound, path=LIMITS):
    """One bound (min or max) of a [[spec]] row of the specification."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as problem:
        raise SpecError(f"cannot read the specification {path}: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise SpecError(f"{path} is not valid TOML: {problem}") from None
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise SpecError(f"{path} has {len(rows)} [[spec]] rows named {name}, not one")
    if bound not in rows[0]:
        raise SpecError(f"{path}: row {name} has no {bound}")
    return _number(rows[0][bound], f"{path} {name}.{bound}")
