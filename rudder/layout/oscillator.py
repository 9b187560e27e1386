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

# the long starve and divider nfets take rows of their own, and the passives stand over the top channel,
# their segments sized so both resistors are one height
PLANS["osc_compare"] = {
    "name": "osc_compare",
    "schematic": CELLS / "osc_compare.spice",
    "rows": [
        {"tap": "VSS", "devices": ["xd1sa", "xd1sb", "xd3sa", "xd3sb"]},
        {"tap": "VSS", "devices": ["xdivn1", "xdivn2", "xdivn3"]},
        {"tap": "VSS", "devices": ["xenn", "xclampd", "xclampo", "xloadd", "xloado", "xgain", "xsnap", "xfoot", "xi0n",
                                   "xi1n", "xi2n", "xd1n", "xd2n", "xd3n"]},
        {"tap": "VO", "devices": ["xtail", "xinr", "xinf", "xloada", "xloadb"]},
        {"tap": "VO", "devices": ["xenp", "xdivsw", "xclear", "xhold", "xi0p", "xi1p", "xi2p", "xd1p", "xd2p", "xd2s",
                                  "xd3p"]},
    ],
    "passives": {"xdivh": {"kind": "xhigh_po", "span": 25.3}, "xdivl": {"kind": "xhigh_po", "span": 25.3},
                 "xdivc": {"kind": "mim"}},
    "labels": ["ref"],
}
