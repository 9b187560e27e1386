from dataclasses import dataclass

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8"

PORTS = ["VPH", "VO", "VDRV", "CLK", "VSS"]
PHASES = ("A", "B")
# outputs of the non-overlap generator: each phase and its complement
PHASE_NETS = ("A", "B", "AN", "BN")


@dataclass(frozen=True)
class Switch:
    """One switch of the pump. load is the gate kind that its driver chain ends on, None where a C_bs lifts the gate."""

    name: str
    device: str
    phase: str
    drain: str
    source: str
    group: str | None
    load: str | None
    gate: str
    body: str
    plate: str | None = None

    @property
    def nodes(self):
        return self.drain, self.source


def _table(*switches):
    return {switch.name: switch for switch in switches}


# transfer switches, front doublers then the back end
# name, device, conducting phase, drain, source, width group, driver load, gate net, body, C_bs plate
SWITCHES = _table(
    Switch("S1", NFET, "B", "c1t", "VPH", "front_top", "nph", "gS1", "VSS"),
    Switch("S3", NFET, "B", "c1b", "VSS", "rail", "n0", "gS3", "VSS"),
    Switch("S4", NFET, "A", "c1b", "VPH", "front_bottom", "nph", "gS4", "VSS"),
    Switch("S2", NFET, "A", "c1t", "c3t", "mid", None, "g2", "VSS", "bs2"),
    Switch("S5", NFET, "A", "c2t", "VPH", "front_top", "nph", "gS5", "VSS"),
    Switch("S7", NFET, "A", "c2b", "VSS", "rail", "n0", "gS7", "VSS"),
    Switch("S8", NFET, "B", "c2b", "VPH", "front_bottom", "nph", "gS8", "VSS"),
    Switch("S6", NFET, "B", "c2t", "c3b", "mid", None, "g6", "VSS", "bs6"),
    Switch("S9", NFET, "A", "c3b", "VSS", "back_rail", "n0", "gS9", "VSS"),
    Switch("S10", PFET, "B", "c3t", "VO", "back_out", "p", "gS10", "VO"),
)
# refresh switches of the bootstrapped gates, at the least width, so in no width group
REFRESH = _table(
    Switch("S11", NFET, "B", "g2", "VPH", None, "nph", "gS11", "VSS"),
    Switch("S12", NFET, "A", "g6", "VPH", None, "nph", "gS12", "VSS"),
)
EVERY = SWITCHES | REFRESH
BOOTSTRAPPED = {name: switch for name, switch in SWITCHES.items() if switch.load is None}
BACK_END = ("S6", "S9", "S10")
# width groups in the order of their first switch, each with its device
GROUPS = {switch.group: switch.device for switch in SWITCHES.values()}

FLYING = {"C1": ("c1t", "c1b"), "C2": ("c2t", "c2b"), "C3": ("c3t", "c3b")}
PLATES = tuple(net for pair in FLYING.values() for net in pair)

# derived nets
LIFTED = tuple(switch.gate for switch in BOOTSTRAPPED.values())
CHANNEL = {"VPH", "VO", "VSS", *PLATES, *LIFTED}
NETS = {*PORTS, *PHASE_NETS, *CHANNEL, *(switch.plate for switch in BOOTSTRAPPED.values())}
# nets that the benches start from a state of their own
BENCH_NETS = (*PLATES, *LIFTED)
