from .kit import DEVICES, ParameterError, diffusion

MODEL = "sky130_fd_pr__{}"
MIM = MODEL.format("cap_mim_m3_1")
UNIT_N = 0.42
UNIT_P = 0.84
LENGTH_N = 0.15
# pfet_01v8 at 0.15 um leaks about twelve times as much with its gate off as at 0.18 um
LENGTH_P = 0.18
DELAY_L = 0.75


def mos(name, drain, gate, source, body, device, w, l=0.15, nf=1):
    """One line per finger, each with the diffusion that the layout draws; no m=."""
    if device not in DEVICES:
        raise ParameterError(f"device {device!r} has no model here; known: {', '.join(DEVICES)}")
    lines = []
    for k, area in enumerate(diffusion({"device": device, "w": w, "l": l, "nf": nf})):
        d, s = (drain, source) if k % 2 == 0 else (source, drain)
        lines.append(f"X{name}_{k} {d} {gate} {s} {body} {MODEL.format(device)} w={w:g} l={l:g} "
                     f"ad={area['ad']:.6g} as={area['as']:.6g} pd={area['pd']:.6g} ps={area['ps']:.6g}")
    return lines


def inverter(scale, l=None, name=None):
    """A taper stage of scale fingers: nfet_01v8_lvt 0.42 by 0.15 um and pfet_01v8 0.84 by 0.18 um each.
    A length l sets both devices, as in the delay stages."""
    name = name or f"rp_inv_{scale}"
    lines = [f".subckt {name} IN OUT VDRV VSS"]
    lines += mos("N", "OUT", "IN", "VSS", "VSS", "nfet_01v8_lvt", UNIT_N, l or LENGTH_N, scale)
    lines += mos("P", "OUT", "IN", "VDRV", "VDRV", "pfet_01v8", UNIT_P, l or LENGTH_P, scale)
    return lines + [".ends"]


def nor2(name="rp_nor2"):
    lines = [f".subckt {name} A B Y VDRV VSS"]
    lines += mos("NA", "Y", "A", "VSS", "VSS", "nfet_01v8_lvt", UNIT_N)
    lines += mos("NB", "Y", "B", "VSS", "VSS", "nfet_01v8_lvt", UNIT_N)
    lines += mos("PA", "M", "A", "VDRV", "VDRV", "pfet_01v8", UNIT_P, LENGTH_P)
    lines += mos("PB", "Y", "B", "M", "VDRV", "pfet_01v8", UNIT_P, LENGTH_P)
    return lines + [".ends"]


def non_overlap(name="rp_nol"):
    """Two-phase non-overlap generator: A high while CLK is high, B while it is low, about 2 ns apart at tt.
    AN and BN are their complements, one inverter earlier, for chains of odd length.

    Each NOR waits for the other phase to fall through two long-channel inverters, which set the dead time.
    Needs rp_inv_1, rp_inv_3, rp_inv_delay and rp_nor2.
    """
    return [f".subckt {name} CLK A B AN BN VDRV VSS",
            "XCLKB CLK CLKB VDRV VSS rp_inv_1",
            "XNORA CLKB BD A0 VDRV VSS rp_nor2",
            "XNORB CLK AD B0 VDRV VSS rp_nor2",
            "XDA1 A0 A1 VDRV VSS rp_inv_delay",
            "XDA2 A1 AD VDRV VSS rp_inv_delay",
            "XDB1 B0 B1 VDRV VSS rp_inv_delay",
            "XDB2 B1 BD VDRV VSS rp_inv_delay",
            "XBA1 A0 AN VDRV VSS rp_inv_1",
            "XBA2 AN A VDRV VSS rp_inv_3",
            "XBB1 B0 BN VDRV VSS rp_inv_1",
            "XBB2 BN B VDRV VSS rp_inv_3",
            ".ends"]


def definitions(*names):
    """Subcircuit cards for rp_inv_N, rp_inv_delay, rp_nor2 and rp_nol, each once, what they use first."""
    wanted = []
    for name in names:
        if name == "rp_nol":
            wanted += ["rp_inv_1", "rp_inv_3", "rp_inv_delay", "rp_nor2"]
        wanted.append(name)
    lines = []
    for name in dict.fromkeys(wanted):
        if name == "rp_nol":
            lines += non_overlap()
        elif name == "rp_nor2":
            lines += nor2()
        elif name == "rp_inv_delay":
            lines += inverter(1, l=DELAY_L, name=name)
        elif name.startswith("rp_inv_") and name[7:].isdigit() and int(name[7:]) > 0:
            lines += inverter(int(name[7:]))
        else:
            raise ParameterError(f"no subcircuit {name!r}")
    return lines
