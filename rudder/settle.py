import re
from dataclasses import replace
from pathlib import Path

from . import deck as tran_deck, spice

RAILS = {"iout": "i(vo)", "iph": "i(vph)", "idrv": "i(vdrv)"}
BOUND = 0.1  # % of the steady state that counts as settled
WINDOW = re.compile(r"(?i)^\.(param\s+(periods|tstart|tstop)\b|tran\s|meas\s)")
START = re.compile(r"(?i)^\.ic\s")


class SettleError(ValueError):
    pass


def deck(netlist, corner, periods, rest=False):
    """The tran bench's pump, sources and start state run for periods whole clock periods, each measured apart;
    rest drops the start state, so the pump starts from the operating point with the clock low and the flying
    capacitors empty."""
    periods = int(periods)
    if periods < 2:
        raise SettleError(f"{periods} periods leave nothing to settle against")
    bench = tran_deck.tran_lines()
    if not any(START.match(line) for line in bench):
        raise SettleError("the tran bench holds no start state" + (" to drop" if rest else ""))
    kept = [line for line in bench if not WINDOW.match(line) and not (rest and START.match(line))]
    lines = [*tran_deck.standalone(netlist, corner), *kept, f".tran 200p {{{periods}/fclk}}"]
    for k in range(periods):
        for name, current in RAILS.items():
            lines.append(f".meas tran {name}_{k} avg {current} from={{{k}/fclk}} to={{{k + 1}/fclk}}")
    return "\n".join(lines) + "\n"


def per_period(values, periods):
    """{rail: [average current of each period]} from the measures of one run; a missing one raises."""
    found = {}
    for name in RAILS:
        try:
            found[name] = [values[f"{name}_{k}"] for k in range(periods)]
        except KeyError as missing:
            raise SettleError(f"the run has no measure {missing.args[0]}") from None
    return found


def average(series, first, count):
    """The mean over periods first .. first + count - 1."""
    if first < 0 or count < 1 or first + count > len(series):
        raise SettleError(f"a window of {count} periods from period {first} does not lie in {len(series)} periods")
    return sum(series[first:first + count]) / count


def reference(series, last):
    """The mean of the last periods, which stands for the steady state; it must leave a period before it."""
    if not 1 <= last < len(series):
        raise SettleError(f"{len(series)} periods do not hold a reference of the last {last} and a period before it")
    found = average(series, len(series) - last, last)
    if found == 0:
        raise SettleError("the reference current is zero, so no relative departure exists")
    return found


def errors(series, last):
    """Each period's departure from the mean of the last periods, in % of that mean."""
    steady = reference(series, last)
    return [100 * (value - steady) / abs(steady) for value in series[:-last]]


def window_error(series, first, count, last):
    """Departure in % of the average over periods first .. first + count - 1 from the mean of the last periods."""
    if first + count > len(series) - last:
        raise SettleError(f"a window of {count} periods from period {first} does not end before the reference")
    steady = reference(series, last)
    return 100 * (average(series, first, count) - steady) / abs(steady)


def settled(departures, bound):
    """The first period from which every later departure stays within bound (in %); None if none does."""
    found = None
    for k in range(len(departures) - 1, -1, -1):
        if abs(departures[k]) > bound:
            break
        found = k
    return found


def run(netlist, corner, periods, folder, vph=None, fclk=None, rest=False):
    """One ngspice run of the study at corner, with vph or fclk set over the corner's, from the bench's start state
    or from rest; {rail: per-period list}."""
    params = dict(corner.params)
    if vph is not None:
        params["vph"] = vph
    if fclk is not None:
        params["fclk"] = fclk
    corner = replace(corner, params=params)
    if not Path(netlist).is_file():
        raise SettleError(f"no netlist {netlist}")
    log = spice.run(folder, f"settling of tree_pump at {corner.name}", corner, deck(netlist, corner, periods, rest))
    names = [f"{name}_{k}" for k in range(periods) for name in RAILS]
    return per_period(spice.measures(log, names), periods)
