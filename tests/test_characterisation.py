from pathlib import Path

import pytest

from rudder import circuits, energy, fit, spec, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pump.limits.toml"
FITS = ROOT / "build" / "fit"
CORNERS = [corner.name for corner in spec.corners(LIMITS)]
VDS = 0.035


def records(name):
    return fit.load(FITS / f"{name}.json"), energy_record(name)


def energy_record(name):
    import json
    path = FITS / f"{name}.energy.json"
    if not path.is_file():
        raise AssertionError(f"no {path}; run make fit")
    return json.loads(path.read_text())


def bias_points(corner):
    """Conducting switches: S1 (gate at V_o, source at V_ph), S3 (gate at V_o, source at ground) and S10
    (gate at ground, source and well at V_o): (device, V_gs, V_ds, V_sb) in the device's own polarity."""
    return {"S1": ("nfet_01v8_lvt", corner.vdd - corner.vph, VDS, corner.vph),
            "S3": ("nfet_01v8_lvt", corner.vdd, VDS, 0.0),
            "S10": ("pfet_01v8", corner.vdd, VDS, 0.0)}


@pytest.fixture(scope="module")
def second_runs(tmp_path_factory):
    """R_on of each switch at its bias point, from an operating point apart from the fit's sweeps."""
    found = {}
    for name in CORNERS:
        corner = spec.corner(name, LIMITS)
        lines, probes = [], {}
        for switch, (device, vgs, vds, vsb) in bias_points(corner).items():
            sign = fit.POLARITY[device]
            source = vsb if sign > 0 else corner.vdd
            body = "0" if sign > 0 else f"s{switch}"
            lines += circuits.mos(switch, f"d{switch}", f"g{switch}", f"s{switch}", body, device, fit.FINGER[device])
            lines += [f"VS{switch} s{switch} 0 {source:g}", f"VG{switch} g{switch} 0 {source + sign * vgs:g}",
                      f"VD{switch} d{switch} 0 {source + sign * vds:g}"]
            probes[switch] = f"{'-' if sign > 0 else ''}i(vd{switch.lower()})"
        lines += [".control", "op", *[f"print {probe}" for probe in probes.values()], ".endc"]
        log = spice.run(tmp_path_factory.mktemp(name), f"second run at {name}", corner, "\n".join(lines))
        values = spice.measures(log, list(probes.values()))
        found[name] = {switch: VDS / values[probe] for switch, probe in probes.items()}
    return found


def ron_cases():
    for name in CORNERS:
        for switch in ("S1", "S3", "S10"):
            yield pytest.param(name, switch, id=f"{name}-{switch}")


@pytest.mark.parametrize("name, switch", list(ron_cases()))
def test_ron_from_the_fit_against_a_second_run(name, switch, second_runs):
    record = fit.load(FITS / f"{name}.json")
    corner = spec.corner(name, LIMITS)
    device, vgs, vds, vsb = bias_points(corner)[switch]
    predicted = fit.r_on(record["devices"][device], fit.FINGER[device], vgs, vds, vsb)
    simulated = second_runs[name][switch]
    assert predicted / simulated - 1 == pytest.approx(0, abs=0.10), f"{predicted:.0f} against {simulated:.0f} ohm"


@pytest.fixture(scope="module")
def chain_runs(tmp_path_factory):
    """Energy a cycle of a minimum inverter, a 3x inverter and a 4 um nfet_01v8_lvt gate, on one supply."""
    found = {}
    for name in CORNERS:
        corner = spec.corner(name, LIMITS)
        period = 1 / corner.fclk
        lines = circuits.definitions("rp_inv_1", "rp_inv_3")
        lines += [f"VPRE vpre 0 {corner.vdd:g}", f"VCHAIN vchain 0 {corner.vdd:g}",
                  f"VCLK clk 0 pulse(0 {corner.vdd:g} 100p 100p 100p {period / 2 - 100e-12:g} {period:g})",
                  "XPRE clk c0 vpre 0 rp_inv_1", "X1 c0 c1 vchain 0 rp_inv_1", "X3 c1 c2 vchain 0 rp_inv_3"]
        lines += circuits.mos("SW", "0", "c2", "0", "0", "nfet_01v8_lvt", 1.0, nf=4)
        lines += [".control", f"tran 5p {4 * period:g} 0 20p",
                  f"meas tran qchain integ i(VCHAIN) from={2 * period:g} to={4 * period:g}", ".endc"]
        log = spice.run(tmp_path_factory.mktemp(name), f"one chain at {name}", corner, "\n".join(lines))
        found[name] = -spice.measures(log, ["qchain"])["qchain"] * corner.vdd / 2
    return found


@pytest.mark.parametrize("name", CORNERS)
def test_chain_energy_against_the_tools_sum(name, chain_runs):
    summed = energy.chain(energy_record(name), [1, 3], "n0", 4.0)
    assert summed / chain_runs[name] - 1 == pytest.approx(0, abs=0.10), f"{summed:.3g} against {chain_runs[name]:.3g} J"


@pytest.mark.parametrize("name", CORNERS)
def test_gate_step_against_the_drivers_gate_energy(name):
    # charging a gate from VDRV takes C_g·V_o² from the supply, so the two measurements must agree
    record, energies = records(name)
    vdd = energies["vdd"]
    step = record["devices"]["nfet_01v8_lvt"]["cg_width_ff_um"] * 1e-15 * vdd ** 2
    assert energies["gate_per_um"]["n0"] / step - 1 == pytest.approx(0, abs=0.10)


def test_bootstrap_branch_against_hand_calculation():
    # tt, C_bs 9 x 9 um, mid switch 8 um: the x3 driver charges C_bs in series with the gate, and the plate,
    # plus its own stage energy; the x1 refresh driver charges the 0.42 um S11 gate
    record, energies = records("tt")
    vdd = energies["vdd"]
    c_bs = 2e-15 * (9 + 0.15) ** 2
    c_gate = 8 * record["devices"]["nfet_01v8_lvt"]["cg_width_ff_um"] * 1e-15
    series = c_bs * c_gate / (c_bs + c_gate)
    plate = energies["plate_f_per_um2"] * 81
    hand = vdd ** 2 * (series + plate) + 3 * energies["self_per_unit"]["nph"]
    hand += energies["self_per_unit"]["n0"] + 0.42 * energies["gate_per_um"]["n0"]
    branch = next(b for b in energies["bootstrap"] if (b["side_um"], b["mid_um"]) == (9.0, 8.0))
    assert branch["energy"] / hand - 1 == pytest.approx(0, abs=0.15)
    assert branch["gate_high"] >= 1.4


def test_non_overlap_against_a_second_run(tmp_path):
    corner = spec.corner("tt", LIMITS)
    period = 1 / corner.fclk
    lines = circuits.definitions("rp_nol")
    lines += [f"VPRE vpre 0 {corner.vdd:g}", f"VNOL vnol 0 {corner.vdd:g}",
              f"VCLK clk 0 pulse(0 {corner.vdd:g} 100p 100p 100p {period / 2 - 100e-12:g} {period:g})",
              "XP clk c0 vpre 0 rp_inv_1", "XNOL c0 a b an bn vnol 0 rp_nol"]
    lines += [f"XL{k}{phase} {phase} l{k}{phase} vpre 0 rp_inv_1" for k in range(energy.NOL_FANOUT) for phase in "ab"]
    lines += [".control", f"tran 5p {4 * period:g} 0 20p",
              f"meas tran qnol integ i(VNOL) from={2 * period:g} to={4 * period:g}",
              f"meas tran afall when v(a)={corner.vdd / 2:g} fall=1 from={2 * period:g}",
              f"meas tran brise when v(b)={corner.vdd / 2:g} rise=1 from={2 * period:g}", ".endc"]
    log = spice.run(tmp_path / "nol", "non-overlap alone", corner, "\n".join(lines))
    values = spice.measures(log, ["qnol", "afall", "brise"])
    _record, energies = records("tt")
    assert energies["non_overlap"]["energy"] / (-values["qnol"] * corner.vdd / 2) - 1 == pytest.approx(0, abs=0.05)
    assert energies["non_overlap"]["dead_ab_s"] / (values["brise"] - values["afall"]) - 1 == pytest.approx(0, abs=0.05)


@pytest.fixture(scope="module")
def stopped_pump(tmp_path_factory):
    """The schematic of the current sizing at ff, 85 C with CLK held low and held high: nA from V_o and VDRV."""
    import json
    from rudder import netlist
    sizing = json.loads((ROOT / "build" / "size" / "tree_pump.json").read_text())
    corner = spec.corner("ff_hot", LIMITS)
    lines = [netlist.tree_pump(sizing), "Xpump vph vo vdrv clk 0 tree_pump", f"Vo vo 0 {corner.vdd:g}",
             f"Vdrv vdrv 0 {corner.vdd:g}", f"Vph vph 0 {corner.vph:g}", "Vclk clk 0 dc 0", ".control"]
    for clock, level in (("low", 0.0), ("high", corner.vdd)):
        lines += [f"alter vclk dc = {level:g}", "op", f"let {clock}_vo = -1e9*i(vo)", f"let {clock}_vdrv = -1e9*i(vdrv)",
                  f"print {clock}_vo {clock}_vdrv"]
    lines += [".endc"]
    log = spice.run(tmp_path_factory.mktemp("stopped"), "stopped clock at ff_hot", corner, "\n".join(lines))
    return sizing, spice.measures(log, [f"{clock}_{rail}" for clock in ("low", "high") for rail in ("vo", "vdrv")])


@pytest.fixture(scope="module")
def stopped_prediction(stopped_pump):
    from rudder import loss, record
    sizing, _simulated = stopped_pump
    corner, reference = record.load_corners(["ff_hot", sizing["reference_corner"]], FITS)
    design = record.design_of(sizing)
    return loss.stopped_loss(design, corner, record.chains(design, reference))


@pytest.mark.parametrize("clock", ["low", "high"])
def test_stopped_vdrv_against_a_second_run(clock, stopped_pump, stopped_prediction):
    _sizing, simulated = stopped_pump
    predicted = stopped_prediction["held"][clock]["vdrv_na"]
    assert predicted / simulated[f"{clock}_vdrv"] - 1 == pytest.approx(0, abs=0.15)


@pytest.mark.parametrize("clock", ["low", "high"])
def test_stopped_vo_bound_holds_the_simulated_current(clock, stopped_pump, stopped_prediction):
    _sizing, simulated = stopped_pump
    assert simulated[f"{clock}_vo"] <= stopped_prediction["held"][clock]["vo_na"]


@pytest.mark.parametrize("clock", ["low", "high"])
def test_stopped_vo_bound_under_a_quarter_of_vdrv(clock, stopped_prediction):
    # a bound, but not one that swamps the drivers
    state = stopped_prediction["held"][clock]
    assert state["vo_na"] < 0.25 * state["vdrv_na"]


def test_stopped_leak_against_a_second_run(stopped_pump, stopped_prediction):
    _sizing, simulated = stopped_pump
    worst = max(simulated["low_vo"] + simulated["low_vdrv"], simulated["high_vo"] + simulated["high_vdrv"])
    assert stopped_prediction["leak_na"] / worst - 1 == pytest.approx(0, abs=0.25)


@pytest.mark.parametrize("clock", ["low", "high"])
def test_held_chain_against_a_second_run(clock, tmp_path):
    # a 1-3 chain from B at ff, 85 C: held low, B is high, so the x1 stage's pfet and the x3 stage's nfet are off
    from rudder import loss
    corner = spec.corner("ff_hot", LIMITS)
    level = corner.vdd if clock == "low" else 0.0
    lines = circuits.definitions("rp_inv_1", "rp_inv_3")
    lines += [f"VB b 0 {level:g}", f"VCHAIN vchain 0 {corner.vdd:g}", "X1 b c1 vchain 0 rp_inv_1", "X3 c1 c2 vchain 0 rp_inv_3",
              ".control", "op", "let chain = -i(VCHAIN)", "print chain", ".endc"]
    log = spice.run(tmp_path / "chain", f"held chain at ff_hot, clock {clock}", corner, "\n".join(lines))
    held = energy_record("ff_hot")["held"]
    predicted = sum(scale * held["stage_high_a" if high else "stage_low_a"] for scale, high in loss.held_stages([1, 3], "B", clock))
    assert predicted / spice.measures(log, ["chain"])["chain"] - 1 == pytest.approx(0, abs=0.05)


def test_well_diode_against_a_second_run(tmp_path):
    # S10's well at 6 fingers of 1.905 um, both terms in one diode, at ff, 85 C where the well leaks most
    from rudder import kit
    corner = spec.corner("ff_hot", LIMITS)
    area, perimeter = kit.pfet_well({"device": "pfet_01v8", "w": 1.905, "nf": 6})
    lines = [f".options gmin={energy.WELL_GMIN:g}", f"VW w 0 {corner.vdd:g}",
             f"XW 0 w {energy.WELL_CARD} area={area:g} perim={perimeter:g}", ".control", "op", "let well = -i(VW)",
             "print well", ".endc"]
    log = spice.run(tmp_path / "well", "S10's well at ff_hot", corner, "\n".join(lines))
    well = energy_record("ff_hot")["well"]
    predicted = well["a_per_um2"] * area + well["a_per_um"] * perimeter
    assert predicted / spice.measures(log, ["well"])["well"] - 1 == pytest.approx(0, abs=0.02)
