import json
import math
import re
from pathlib import Path

from . import passives, spec

LIMITS = Path("signoff/osc.limits.toml")
TARGET = 5e6
CODES = tuple(range(8))
BITS = (1, 2, 4)
STAGES = 3


class OscError(ValueError):
    pass


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OscError(f"{name} = {value!r} is not a finite number")
    return float(value)


def window(path=LIMITS):
    """(low, high) of the frequency row in Hz."""
    return spec.limit("freq", "min", path) * 1e6, spec.limit("freq", "max", path) * 1e6


def delay(slope, law):
    """Comparator delay from the crossing to the reset (s) at a ramp slope (V/s): t_0 + V_x/s, where V_x is the
    overdrive that the comparator needs, or less than zero where it trips early."""
    slope = _finite(slope, "slope")
    if slope <= 0:
        raise OscError(f"the ramp slope {slope:g} V/s does not rise")
    return _finite(law["t0_s"], "delay t_0") + _finite(law["vx_v"], "delay V_x") / slope


def fit_delay(points):
    """The law t_0 + V_x/s through (slope, delay) points, by least squares in 1/s."""
    if len(points) < 2:
        raise OscError(f"a delay law needs two slopes at least, got {len(points)}")
    xs, ys = [], []
    for slope, value in points:
        if _finite(slope, "slope") <= 0:
            raise OscError(f"the slope {slope:g} V/s is not positive")
        xs.append(1 / slope)
        ys.append(_finite(value, "delay"))
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise OscError("the delay points share one slope")
    vx = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    law = {"t0_s": mean_y - vx * mean_x, "vx_v": vx}
    law["max_error_s"] = max(abs(delay(slope, law) - value) for slope, value in points)
    return law


def ramp_period(r, c_t, k, vph, vo, law, pulse):
    """One ramp period (s): the RC charge from 0 to k·V_o, the comparator's delay and the reset pulse."""
    r, c_t, k = _finite(r, "R"), _finite(c_t, "C_t"), _finite(k, "k")
    vph, vo, pulse = _finite(vph, "V_ph"), _finite(vo, "V_o"), _finite(pulse, "t_p")
    if r <= 0 or c_t <= 0 or not 0 < k < 1:
        raise OscError(f"R {r:g}, C_t {c_t:g} and k {k:g} must be positive, k under 1")
    threshold = k * vo
    if vph <= threshold:
        raise OscError(f"V_ph {vph:g} V never reaches the threshold {threshold:.4g} V")
    tau = r * c_t
    slope = (vph - threshold) / tau
    return tau * math.log(vph / (vph - threshold)) + delay(slope, law) + pulse


def frequency(r, c_t, k, vph, vo, law, pulse):
    """F_clk (Hz): the toggle halves the ramp frequency."""
    return 1.0 / (2.0 * ramp_period(r, c_t, k, vph, vo, law, pulse))


def supply_power(vo, quiescent, energy, fclk):
    """Power from V_o (W): the static current and the energy of each reset, two resets a clock period."""
    return _finite(vo, "V_o") * _finite(quiescent, "I_q") + _finite(energy, "E_reset") * 2.0 * _finite(fclk, "F_clk")


def vph_current(r, c_t, k, vph, vo, law, pulse):
    """Mean current from V_ph (A): the charge on C_t at the reset, and R's current during the pulse."""
    period = ramp_period(r, c_t, k, vph, vo, law, pulse)
    tau = r * c_t
    threshold = k * vo
    peak = vph - (vph - threshold) * math.exp(-delay((vph - threshold) / tau, law) / tau)
    return (c_t * peak + vph / r * pulse) / period


def nearest_code(found, target=TARGET):
    """(code, frequency) nearest the target among {code: Hz}; a tie goes to the lower code."""
    if not found:
        raise OscError("no code was simulated")
    for code, value in found.items():
        if code not in CODES:
            raise OscError(f"code {code!r} is not one of 0 to 7")
        _finite(value, f"F_clk at code {code}")
    code = min(sorted(found), key=lambda one: abs(found[one] - target))
    return code, found[code]


def inside(value, low, high):
    return low <= _finite(value, "F_clk") <= high


# light lockout

def trip_required(vo, q_drv, q_osc, c_low, sigma, stages=STAGES, factor=4.0):
    """Least lower trip of V_ph (V): (N+1)·V_ph ≥ V_o + N·(Q_drv + Q_osc)/C, plus four offsets."""
    vo, q_drv, q_osc = _finite(vo, "V_o"), _finite(q_drv, "Q_drv"), _finite(q_osc, "Q_osc")
    c_low, sigma = _finite(c_low, "C"), _finite(sigma, "sigma")
    if c_low <= 0 or q_drv < 0 or q_osc < 0 or sigma < 0:
        raise OscError("C must be positive and the charges and sigma not negative")
    return (vo + stages * (q_drv + q_osc) / c_low) / (stages + 1) + factor * sigma


def trip_designed(vo, lower):
    """The lower trip that a string of equal elements gives: the tap over the count, times V_o."""
    tap, count = lower
    if not (isinstance(tap, int) and isinstance(count, int) and 0 < tap < count):
        raise OscError(f"a string tapped at {tap!r} of {count!r} elements is not a divider")
    return _finite(vo, "V_o") * tap / count


# body law of the timing resistors

def body_factor(res, temp, kit="sky130A"):
    """R_body(T)/R_body(tnom) from the card's tc1 and tc2, which ngspice drops."""
    tc1, tc2, tnom = passives.body_law(res, kit)
    delta = _finite(temp, "temperature") - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


RESISTOR_LINE = re.compile(r"(?im)^(x\S*\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po\w*\s.*?\bl\s*=\s*)(\S+)")


def scale_bodies(text, factor, offset):
    """The netlist with every res_xhigh_po's l stretched so its body carries the factor: l' = off + f·(l − off)."""
    factor = _finite(factor, "body factor")
    count = 0

    def stretch(match):
        nonlocal count
        count += 1
        try:
            length = float(match[2])
        except ValueError:
            raise OscError(f"the resistor length {match[2]!r} is not a number in um") from None
        return f"{match[1]}{offset + factor * (length - offset):.6f}"

    scaled = RESISTOR_LINE.sub(stretch, text)
    if count == 0:
        raise OscError("the netlist holds no res_xhigh_po to scale")
    return scaled


# sizing record

def load(path):
    """The oscillator's sizing record; a missing or garbled one raises."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as problem:
        raise OscError(f"cannot read the oscillator record {path}: {problem.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise OscError(f"the oscillator record {path} is not valid JSON: {problem}") from None
    if not isinstance(record, dict) or record.get("tool") != "rudder osc":
        raise OscError(f"{path} is not a record of rudder osc")
    for key in ("resistor", "timing", "predictions", "lockout"):
        if not isinstance(record.get(key), dict):
            raise OscError(f"the oscillator record {path} has no {key}")
    return record


def prediction(record, corner_name):
    try:
        found = record["predictions"][corner_name]
    except KeyError:
        raise OscError(f"the oscillator record predicts nothing at {corner_name}") from None
    for key in ("fclk_hz", "power_w", "code"):
        _finite(found.get(key), f"{corner_name} {key}")
    return found
