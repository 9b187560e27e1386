import os
import re
from pathlib import Path

from . import circuits, netlist, spec, spice
from . import wiring as wiring_nets
from .deck import tran_lines
from .loss import chain_scales, fingers
from .optimise import UNIFORM, best_gap
from .record import chain_input, load_corners
from .topology import SWITCHES

VARIANTS = ("sized",) + UNIFORM
BENCH_MINUTES = 60


class BenchError(RuntimeError):
    pass


def environment():
    """The corner that signoff gives a command bench, and the files it names."""
    try:
        told = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("corner", "dir", "netlist", "header", "vdd", "vph", "fclk")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; signoff runs this bench") from None
    for key in ("vdd", "vph", "fclk"):
        try:
            told[key] = float(told[key])
        except ValueError:
            raise BenchError(f"SIGNOFF_{key.upper()} = {told[key]!r} is not a number") from None
    return told


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise BenchError(f"cannot read the {what} {path}: {problem.strerror}") from None


def pump_subckt(text, name="tree_pump"):
    """(lines before, body, lines after) of a netlist around the subckt of the pump."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])]
    if not ends:
        raise BenchError(f"the definition of {name} has no .ends")
    header = lines[start].split()
    if [port.upper() for port in header[2:]] != netlist.PORTS:
        raise BenchError(f"{name} has ports {' '.join(header[2:])}, not {' '.join(netlist.PORTS)}")
    return lines[:start], lines[start + 1:ends[0]], lines[ends[0] + 1:]


DEVICES = wiring_nets.DRIVER_MODELS
RAILS = {"vdrv", "vss"}


def _transistor(words):
    """The nets of drain, gate and source of a transistor line, lower case, or None; an rc piece counts as its net."""
    models = [word.lower() for word in words if word.lower() in DEVICES]
    if not words or words[0][0].lower() not in "xm" or not models or len(words) < 6:
        return None
    return tuple(spice.net_of(word) for word in words[1:4])


def uniform(text, record, corner, width, name):
    """The pump of the netlist with S1 to S10 at one width and their chains tapered again by the tool.

    Switch fingers are found by their gate net and chain stages by the nets they drive, so a schematic and
    a flat extracted netlist with the schematic's net names both serve.
    """
    _before, body, _after = pump_subckt(text)
    gates = {record["switches"][switch]["gate"].lower(): switch for switch in SWITCHES}
    chained = {switch.name for switch in SWITCHES.values() if switch.load is not None}
    driven = {}
    for switch in chained:
        scales = record["switches"][switch]["chain"] or []
        for net in [f"{switch.lower()}_{k}" for k in range(1, len(scales))] + [record["switches"][switch]["gate"].lower()]:
            driven[net] = switch
    kept, found = [], {switch: 0 for switch in SWITCHES}
    for line in body:
        words = line.split()
        nodes = _transistor(words)
        if nodes:
            drain, gate, source = nodes
            if gate in gates:
                found[gates[gate]] += 1
                continue
            if {drain, source} & set(driven) and {drain, source} & RAILS:
                continue
        match = re.match(r"(?i)^X(S\d+)_\d+\s.*\brp_inv_\d+\s*$", line)
        if match and match[1].upper() in chained:
            continue
        kept.append(line)
    missing = [switch for switch, number in found.items() if number == 0]
    if missing:
        raise BenchError(f"the netlist has no fingers of {', '.join(missing)}")
    new, scales_used = [], set()
    for switch in SWITCHES.values():
        entry = record["switches"][switch.name]
        finger, number = fingers(width, switch.device)
        new += circuits.mos(f"M{switch.name}", switch.drain, entry["gate"], switch.source, entry["body"], switch.device,
                            finger, nf=number)
        if switch.load is not None:
            scales = chain_scales(corner, switch.load, finger * number)
            scales_used |= set(scales)
            new += netlist._driver(switch.name, scales, chain_input(switch.phase, scales, switch.device), entry["gate"])
    lines = [f".subckt {name} {' '.join(netlist.PORTS)}", *_connected(kept + new), ".ends"]
    return lines, scales_used


def _connected(lines):
    """The lines without the capacitors and wire resistors of a net that no device reaches any more.

    ngspice cannot solve such a net. The pieces of an rc extraction count as their net.
    """
    passive = ("c", "r")
    reached = {port.lower() for port in netlist.PORTS} | {"0"}
    for line in lines:
        words = line.split()
        if words and not words[0].lower().startswith(passive):
            reached |= {spice.net_of(word) for word in words[1:] if "=" not in word}
    kept = []
    for line in lines:
        words = line.split()
        if (words and words[0].lower().startswith(passive) and len(words) >= 3
                and not {spice.net_of(word) for word in words[1:3]} <= reached):
            continue
        kept.append(line)
    return kept


def defined(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def variants_text(text, record, corner):
    """The given netlist, then each uniform pump derived from it, with any inverter that they add."""
    extra, used = [], set()
    for width in UNIFORM:
        lines, scales = uniform(text, record, corner, width, variant_name(width))
        extra += lines
        used |= scales
    missing = [f"rp_inv_{scale}" for scale in sorted(used) if f"rp_inv_{scale}" not in defined(text)]
    return "\n".join([text.rstrip(), *(circuits.definitions(*missing) if missing else []), *extra]) + "\n"


def variant_name(width):
    return "tree_pump" if width == "sized" else f"tree_pump_u{str(width).replace('.', 'p')}"


def shared_lines():
    """The tran deck's clock, window and start-state parameters, once for every pump of a deck."""
    return [line for line in tran_lines() if re.match(r"(?i)^(Vclk |\.param |\.tran )", line)]


def pump_block(prefix, cell):
    """One pump on its own rails, started from the tran deck's state and measured as the tran deck measures."""
    start = [re.sub(r"(?i)v\(xpump\.", f"v(x{prefix}pump.", line) for line in tran_lines() if line.lower().startswith(".ic ")]
    window = "from={tstart} to={tstop}"
    return [f"V{prefix}o {prefix}vo 0 {{vdd}}", f"V{prefix}ph {prefix}vph 0 {{vph}}", f"V{prefix}drv {prefix}vdrv 0 {{vdd}}",
            f"X{prefix}pump {prefix}vph {prefix}vo {prefix}vdrv clk 0 {cell}", *start,
            f".meas tran {prefix}iout_ua avg par('1e6*i(v{prefix}o)') {window}",
            f".meas tran {prefix}pin_uw avg par('-1e6*v({prefix}vph)*i(v{prefix}ph)') {window}",
            f".meas tran {prefix}pdrv_uw avg par('-1e6*v({prefix}vdrv)*i(v{prefix}drv)') {window}"]


def efficiency(iout_ua, pin_uw, pdrv_uw, vdd):
    if not pin_uw > 0:
        raise BenchError(f"the input power {pin_uw:g} uW is not positive, so no efficiency exists")
    return 100 * (iout_ua * vdd - pdrv_uw) / pin_uw


def gap(results, floor):
    """The sweep gap of {"sized" or a width: (I_out in uA, efficiency in %)}."""
    return best_gap(results["sized"][1], [value for variant, value in results.items() if variant != "sized"], floor)


def wsweep(told, record, corners_folder, limits):
    """The sized pump and the uniform ones; returns {variant: (I_out, efficiency)} and the gap.

    Each pump runs alone in its own folder, because pumps that share a matrix step at each other's edges. The
    runs keep the spice init that signoff gives the bench.
    """
    text = read(told["netlist"], "netlist")
    read(told["header"], "header")
    reference = load_corners([record["reference_corner"]], corners_folder)[0]
    folder = Path(told["dir"])
    (folder / "variants.spice").write_text(variants_text(text, record, reference))
    results = {}
    for index, variant in enumerate(VARIANTS):
        prefix = f"w{index}"
        body = [f"* wsweep of tree_pump at {told['corner']}: {variant_name(variant)}", f".include {told['header']}",
                f".include {(folder / 'variants.spice').resolve()}", *shared_lines(),
                *pump_block(prefix, variant_name(variant)), ".end"]
        run = folder / variant_name(variant)
        run.mkdir(exist_ok=True)
        log = spice.batch(run, "\n".join(body) + "\n", BENCH_MINUTES, log_name="bench.log")
        values = spice.measures(log, [f"{prefix}{figure}" for figure in ("iout_ua", "pin_uw", "pdrv_uw")])
        iout = values[f"{prefix}iout_ua"]
        results[variant] = (iout, efficiency(iout, values[f"{prefix}pin_uw"], values[f"{prefix}pdrv_uw"], told["vdd"]))
    return results, gap(results, spec.limit("iout", "min", limits))


def errors(predicted, simulated):
    """Absolute errors in % of the simulated figure; a zero figure has none."""
    found = {}
    for name in ("iout", "psw", "pdrv"):
        if simulated[name] == 0:
            raise BenchError(f"the simulated {name} is zero, so no relative error exists")
        found[name] = 100 * abs(predicted[name] - simulated[name]) / abs(simulated[name])
    return found


def model(told, record, schematic):
    """The sizing's prediction at this corner against tran on the netlist under test.

    The record keeps the device terms apart from the wiring terms, which it read from an earlier extraction or
    took from the model's bottom plates. The bench puts the wiring of the netlist under test in their place:
    the capacitance of its driven nets in the driver power and that of its flying nodes in the switch loss.
    """
    text = read(told["netlist"], "netlist")
    read(told["header"], "header")
    if told["corner"] not in record.get("predictions", {}):
        raise BenchError(f"the sizing record holds no prediction at {told['corner']}")
    prediction = record["predictions"][told["corner"]]
    missing = [key for key in ("iout_ua", "psw_uw", "pplate_uw", "pleak_uw", "pdrv_device_uw", "pdrv_wiring_uw", "swing_v")
               if key not in prediction]
    if missing:
        raise BenchError(f"the prediction at {told['corner']} lacks {', '.join(missing)}")
    if "gate_high_v" not in prediction:
        raise BenchError(f"the prediction at {told['corner']} holds no gate_high_v")
    lifted = wiring_nets.lifted_gates(record, prediction["gate_high_v"], told["vph"])
    try:
        paid = wiring_nets.energy(text, read(schematic, "schematic"), told["vdd"], lifted, where=told["netlist"])
        pairs = wiring_nets.node_pairs(text, set(paid), told["netlist"])
    except wiring_nets.WiringError as problem:
        raise BenchError(str(problem)) from None
    wire = sum(paid.values()) * told["fclk"] * 1e6
    nodes = wiring_nets.node_power(pairs, told["vph"], told["vdd"], prediction["swing_v"], told["fclk"]) * 1e6
    deck = "\n".join([f"* model bench of tree_pump at {told['corner']}", f".include {told['header']}",
                      f".include {told['netlist']}", *tran_lines(), ".end"]) + "\n"
    log = spice.batch(told["dir"], deck, BENCH_MINUTES, log_name="bench.log")
    values = spice.measures(log, ["iout_ua", "pin_uw", "pout_uw", "pdrv_uw"])
    predicted = {"iout": prediction["iout_ua"],
                 "psw": prediction["psw_uw"] - prediction["pplate_uw"] + nodes + prediction["pleak_uw"],
                 "pdrv": prediction["pdrv_device_uw"] + wire}
    simulated = {"iout": values["iout_ua"], "psw": values["pin_uw"] - values["pout_uw"], "pdrv": values["pdrv_uw"]}
    replaced = {"wiring": wire, "nodes": nodes, "record_wiring": prediction["pdrv_wiring_uw"],
                "record_nodes": prediction["pplate_uw"]}
    return predicted, simulated, errors(predicted, simulated), replaced
