# ============================================================================
# layout.py : garc_cntbit_1 counter bit slice, toggle flip-flop with clear
# ============================================================================

import pathlib

from garc import strips

SITES  = 33
WIRING = pathlib.Path(__file__).resolve().parent / "wiring.toml"

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Gate centres in grid steps, then for the NMOS and the PMOS the source and
# drain regions and the gate nets; see garc.strips.

STRIPS = [
    # clock inverters: ckb = !CK, cki = !ckb
    ([6, 12],           "ckb:c VSS:c cki:c",                  "CK ckb",
                        "ckb:c VDD:c cki:c",                  "CK ckb"),
    # master: input gate, feedback and clear, mb = !(m . RST_N)
    ([28, 38, 44, 52, 60],
                        "d:c m:c n9:u VSS:c n7:u mb:c",       "ckb cki mb m RST_N",
                        "d:c m:c p9:u VDD:c mb:c VDD:c",      "cki ckb mb m RST_N"),
    # slave: input gate, feedback with clear, s = !(x . RST_N)
    ([78, 88, 96, 104],
                        "mb:c s:c n13:u n14:u VSS:c",         "cki ckb RST_N x",
                        "mb:c s:c p13:c VDD:c p13:c",         "ckb cki RST_N x"),
    # x = !s
    ([124],             "x:c VSS:c",                          "s",
                        "x:c VDD:c",                          "s"),
    # toggle select: d = T ? s : x
    ([144, 150],        "s:c d:c x:c",                        "T tb",
                        "x:c d:c s:c",                        "T tb"),
    # T inverter: tb = !T
    ([164],             "tb:c VSS:c",                         "T",
                        "tb:c VDD:c",                         "T"),
    # output Q = !s, NMOS grown upwards and PMOS both ways
    ([180],             "VSS:c Q:c",                          "s",
                        "VDD:c Q:c",                          "s",
                        {"n_w": 0.60, "p_y": 2060, "p_w": 1.10}),
]

# ----------------------------------------------------------------------------
# Pins: Metal2 track and Metal1 bar (nm)
# ----------------------------------------------------------------------------

PINS = {
    "CK":    (2, 1535, 1860),
    "T":     (29, 1535, 1860),
    "RST_N": (12, 1535, 1860),
    "Q":     (32, 1535, 1860),
}

# ----------------------------------------------------------------------------
# Routed nets, in the order of the router
# ----------------------------------------------------------------------------

NETS = ["ckb", "s", "cki", "x", "mb", "RST_N", "m", "T", "tb", "d", "CK", "Q", "p13"]


def placement():
    return strips.Placement("garc_cntbit_1", SITES, STRIPS, PINS)


def build(path):
    return strips.build(placement(), WIRING, path)
