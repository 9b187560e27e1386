import re
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "lef" / "tree_pump.lef"
GDS = ROOT / "build" / "gds" / "tree_pump.gds"
NETLIST = ROOT / "build" / "netlist" / "tree_pump.spice"

PORTS = {
    "VPH": ("INOUT", "POWER"),
    "VO": ("OUTPUT", "POWER"),
    "VDRV": ("INOUT", "POWER"),
    "CLK": ("INPUT", "SIGNAL"),
    "VSS": ("INOUT", "GROUND"),
}

# one step of Magic's grid
TOLERANCE = 0.005


def read_lef(path):
    """The first macro of a LEF file: class, size, origin and each pin's direction and use."""
    words = re.sub(r"#.*", " ", Path(path).read_text()).replace(";", " ; ").split()
    if words[-2:] != ["END", "LIBRARY"] or "MACRO" not in words:
        raise ValueError(f"{path} is cut off or holds no macro")
    start = words.index("MACRO")
    name = words[start + 1]
    macro = {"name": name, "pins": {}}
    try:
        read_macro(words, start + 2, name, macro)
    except (IndexError, ValueError) as error:
        raise ValueError(f"{path}: MACRO {name} is garbled ({error})") from None
    if not {"class", "size", "origin"} <= macro.keys():
        raise ValueError(f"{path}: MACRO {name} lacks CLASS, SIZE or ORIGIN")
    return macro


def read_macro(words, at, name, macro):
    pin, block = None, None
    while words[at:at + 2] != ["END", name] or pin or block:
        word = words[at]
        if word == "PIN" and not pin and not block:
            pin = words[at + 1]
            macro["pins"][pin] = {}
            at += 2
        elif word in ("PORT", "OBS") and not block and bool(pin) == (word == "PORT"):
            block, at = word, at + 1
        elif word == "END" and block:
            block, at = None, at + 1
        elif word == "END" and pin and words[at + 1] == pin:
            pin, at = None, at + 2
        elif word in ("PIN", "PORT", "OBS", "END"):
            raise ValueError(f"{word} {words[at + 1]} out of place")
        else:
            end = words.index(";", at)
            values = words[at + 1:end]
            if pin and word in ("DIRECTION", "USE"):
                macro["pins"][pin][word.lower()] = values[0]
            elif not pin and word == "CLASS":
                macro["class"] = " ".join(values)
            elif not pin and word == "SIZE" and values[1] == "BY":
                macro["size"] = (float(values[0]), float(values[2]))
            elif not pin and word == "ORIGIN":
                macro["origin"] = (float(values[0]), float(values[1]))
            at = end + 1


def gds_box():
    layout = kdb.Layout()
    layout.read(str(GDS))
    return layout.top_cell().dbbox()


def check(macro, box):
    pins = {name: (pin.get("direction"), pin.get("use")) for name, pin in macro["pins"].items()}
    assert pins == PORTS
    assert macro["class"] == "BLOCK"
    assert macro["size"] == pytest.approx((box.width(), box.height()), abs=TOLERANCE)
    assert macro["origin"] == pytest.approx((-box.left, -box.bottom), abs=TOLERANCE)


def test_ports_are_the_netlist_ports():
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt tree_pump "))
    assert line.split()[2:] == list(PORTS)


def test_built_lef_is_true_of_the_gds():
    check(read_lef(LEF), gds_box())


def test_extra_pin_fails(tmp_path):
    extra = "  PIN c1b\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n  END c1b\n  OBS\n"
    (tmp_path / "extra.lef").write_text(LEF.read_text().replace("  OBS\n", extra, 1))
    with pytest.raises(AssertionError):
        check(read_lef(tmp_path / "extra.lef"), gds_box())


def test_size_off_fails(tmp_path):
    width, height = read_lef(LEF)["size"]
    text = re.sub(r"SIZE \S+ BY", f"SIZE {width + 0.05:.3f} BY", LEF.read_text())
    (tmp_path / "wide.lef").write_text(text)
    with pytest.raises(AssertionError):
        check(read_lef(tmp_path / "wide.lef"), gds_box())


@pytest.mark.parametrize("garble", [
    lambda text: None,
    lambda text: "",
    lambda text: text[:len(text) // 2],
    lambda text: re.sub(r"SIZE \S+", "SIZE x", text),
    lambda text: text.replace("SIZE", "SIZ"),
    lambda text: text.replace("END VPH", ""),
    lambda text: text.replace("END tree_pump", "END"),
], ids=["missing", "empty", "cut", "bad number", "no size", "no pin end", "no macro end"])
def test_garbled_lef_is_refused(tmp_path, garble):
    text = garble(LEF.read_text())
    if text is not None:
        (tmp_path / "tree_pump.lef").write_text(text)
    with pytest.raises((OSError, ValueError)):
        read_lef(tmp_path / "tree_pump.lef")
