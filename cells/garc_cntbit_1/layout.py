# ============================================================================
# layout.py : garc_cntbit_1 counter bit slice, toggle flip-flop with clear
# ============================================================================
# The transistors stand in strips on a routing grid of 85 nm: every gate and
# every source or drain contact is centred on a grid line, so that the wiring
# of cells/garc_cntbit_1/wiring.toml (written by route.py from this
# placement) meets them.

import pathlib
import tomllib

from garc import pcells, tech
from garc.frame import PIN_WIDTH, LayoutError, Slice
from garc.tech import rule

SITES = 33
STEP  = 85                      # routing grid (nm)
HERE  = pathlib.Path(__file__).resolve().parent
WIRING = HERE / "wiring.toml"

# ----------------------------------------------------------------------------
# Rows (nm)
# ----------------------------------------------------------------------------
# Single contacts sit on grid line 11 in the NMOS and on line 34 in the PMOS,
# near the rails, which leaves Metal1 room over the inner parts of both rows,
# and room for one poly line under the NMOS and one over the PMOS that keeps
# clear of the rail ties of kit cells in the rows above and below.

N_Y, N_W = 785, 0.50            # NMOS Activ bottom and width, contacts low
P_Y, P_W = 2540, 0.50           # PMOS Activ bottom and width, contacts high
OUT_N_W  = 0.60                 # output inverter NMOS, grown upwards
OUT_P_Y, OUT_P_W = 2060, 1.10   # output inverter PMOS, grown both ways

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# Each strip: gate centres in grid steps, then for the NMOS and the PMOS the
# source and drain regions (net and c for contacted, u for not) and the gate
# nets. A region between two gates takes the whole gap; an end region takes
# its rule minimum.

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
    # output Q = !s
    ([180],             "VSS:c Q:c",                          "s",
                        "VDD:c Q:c",                          "s"),
]
OUTPUT_STRIP = len(STRIPS) - 1

# ----------------------------------------------------------------------------
# Pins: Metal2 track and Metal1 bar (nm)
# ----------------------------------------------------------------------------

PINS = {
    "CK":    (2, 1535, 1860),
    "T":     (29, 1535, 1860),
    "RST_N": (12, 1535, 1860),
    "Q":     (32, 1535, 1860),
}


def _regions(text):
    out = []
    for item in text.split():
        net, letter = item.split(":")
        out.append((net, letter))
    return out


def _um(nm):
    return f"{nm / 1000:.3f}"


class Placement:
    """Transistors, pins and the shapes that the wiring must meet, by net."""

    def __init__(self):
        self.slice = Slice("garc_cntbit_1", SITES)
        self.width = self.slice.width
        self.poly = []          # (net, x0, y0, x1, y1): gates
        self.m1 = []            # (net, x0, y0, x1, y1): contact columns, rails, pins
        self.activ = []         # (x0, y0, x1, y1)
        self.devices = []       # (kind, x, y, params)
        for index, strip in enumerate(STRIPS):
            self._strip(index, *strip)
        w = self.width
        self.m1.append(("VSS", 0, -tech.RAIL_W // 2, w, tech.RAIL_W // 2))
        self.m1.append(("VDD", 0, tech.HEIGHT - tech.RAIL_W // 2, w, tech.HEIGHT + tech.RAIL_W // 2))
        for name, (track, y0, y1) in PINS.items():
            x = tech.m2_track(track)
            self.m1.append((name, x - PIN_WIDTH // 2, y0, x + PIN_WIDTH // 2, y1))

    def _strip(self, index, gates, n_regions, n_gates, p_regions, p_gates):
        out = index == OUTPUT_STRIP
        rows = (
            ("sg13_lv_nmos", N_Y, OUT_N_W if out else N_W, "low", n_regions, n_gates),
            ("sg13_lv_pmos", OUT_P_Y if out else P_Y, OUT_P_W if out else P_W, "high", p_regions, p_gates),
        )
        for kind, y, w, anchor, regions, gate_nets in rows:
            regions, gate_nets = _regions(regions), gate_nets.split()
            if len(regions) != len(gates) + 1 or len(gate_nets) != len(gates):
                raise LayoutError(f"strip {index}: {len(gates)} gates need {len(gates) + 1} regions")
            centres = [g * STEP for g in gates]
            half = rule("Gat.a") // 2
            spans = []
            for i, (_, letter) in enumerate(regions):
                if i == 0 or i == len(gates):
                    spans.append(0)
                else:
                    spans.append(centres[i] - centres[i - 1] - 2 * half)
            end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f") if regions[0][1] == "c" else rule("Act.c")
            x = centres[0] - half - end
            sd = "".join(letter for _, letter in regions)
            params = dict(w=w, nf=len(gates), sd=sd, anchor=anchor, grow="none",
                          spans=",".join(_um(v) for v in spans))
            self.devices.append((kind, x, y, params))
            drawing = pcells.geometry.mos(kind[-4], **{k: v for k, v in params.items()})
            gates_x = [(a + x, b + x) for a, b in drawing.gates]
            for (g0, g1), c in zip(gates_x, centres):
                if (g0 + g1) // 2 != c:
                    raise LayoutError(f"strip {index}: gate at {(g0 + g1) // 2} nm, not on grid line {c}")
            for (g0, g1), net in zip(gates_x, gate_nets):
                self.poly.append((net, g0, y - rule("Gat.c"), g1, y + drawing.height + rule("Gat.c")))
            for column, (net, letter) in zip(drawing.columns, regions):
                if column is not None:
                    y0, y1 = column[2] + y, column[3] + y
                    if net == "VSS":
                        y0 = 0
                    elif net == "VDD":
                        y1 = tech.HEIGHT
                    self.m1.append((net, column[0] + x, y0, column[1] + x, y1))
            self.activ.append((x, y, x + drawing.width, y + drawing.height))

    def draw(self):
        for kind, x, y, params in self.devices:
            pcells.place(self.slice.cell, kind, x, y, **params)
        for net, x0, y0, x1, y1 in self.m1:
            if net in ("VSS", "VDD") and x1 - x0 < self.width:
                self.slice.m1(x0, y0, x1, y1)
        for name, (track, y0, y1) in PINS.items():
            self.slice.pin(name, track, y0, y1)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def read_wiring(path=WIRING):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"cannot read the wiring {path}: {error}") from error


def build(path):
    placement = Placement()
    placement.draw()
    s = placement.slice
    wiring = read_wiring()
    for net, shapes in wiring.get("net", {}).items():
        for x0, y0, x1, y1 in shapes.get("metal1", []):
            s.m1(x0, y0, x1, y1)
        for x0, y0, x1, y1 in shapes.get("poly", []):
            s.poly(x0, y0, x1, y1)
        for x, y, m1_w, m1_h in shapes.get("contact", []):
            pcells.place(s.cell, "poly_contact", x, y, m1_w=m1_w / 1000, m1_h=m1_h / 1000, wired=True)
    return s.write(path)
