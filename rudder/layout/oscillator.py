from pathlib import Path

CELLS = Path(__file__).resolve().parents[2] / "cells"

# each row is tapped to one net and holds devices of one polarity, left to right; a row's channel lies over it
PLANS = {
    "osc_toggle": {
        "name": "osc_toggle",
        "schematic": CELLS / "osc_toggle.spice",
        "rows": [
            {"tap": "VSS", "devices": ["xenn", "xi3n", "xm1n", "xmin", "xmfn", "xm2n", "xs1n", "xqna", "xqnb", "xsfn",
                                       "xs2n", "xb1n", "xb2n"]},
            {"tap": "VO", "devices": ["xenp", "xi3p", "xm1p", "xmip", "xmfp", "xm2p", "xs1p", "xqpa", "xqpb", "xsfp",
                                      "xs2p", "xb1p", "xb2p"]},
        ],
        "labels": [],
    },
}

# the two res_xhigh_po bodies and the MIM are to come from rudder.layout.resistor.xhigh_po and the mim template;
# until they do, the generator refuses the cell and names them
PLANS["osc_compare"] = {
    "name": "osc_compare",
    "schematic": CELLS / "osc_compare.spice",
    "rows": [
        {"tap": "VSS", "devices": ["xenn", "xclampd", "xclampo", "xloadd", "xloado", "xgain", "xsnap", "xfoot", "xi0n",
                                   "xi1n", "xi2n", "xd1n", "xd2n", "xd3n", "xd1sa", "xd1sb", "xd3sa", "xd3sb", "xdivn1",
                                   "xdivn2", "xdivn3"]},
        {"tap": "VO", "devices": ["xenp", "xdivsw", "xinr", "xinf", "xtail", "xloada", "xloadb", "xclear", "xhold", "xi0p",
                                  "xi1p", "xi2p", "xd1p", "xd2p", "xd2s", "xd3p"]},
    ],
    "passives": {"xdivh": "resistor.xhigh_po l=1500", "xdivl": "resistor.xhigh_po l=202", "xdivc": "mim 6 by 6 um"},
    "labels": ["ref"],
}
