# ============================================================================
# strips.py : transistor strips on the routing grid of a slice
# ============================================================================
# A grid-routed slice places its transistors in strips whose gates and
# source or drain contacts are centred on lines of an 85 nm grid, so that the
# wiring written by garc.route meets them. Single contacts sit near the rails
# (low in the NMOS, high in the PMOS), which leaves Metal1 room over the
# inner parts of both rows, and room for one poly line under the NMOS and
# one over the PMOS clear of the rail ties of kit cells in the next rows.

import tomllib

from garc import pcells, tech
from garc.frame import PIN_WIDTH, LayoutError, Slice
from garc.tech import rule

STEP = 85                       # routing grid (nm)

# ----------------------------------------------------------------------------
# Rows (nm)
# ----------------------------------------------------------------------------

ROWS = {
    "n_y": 785,  "n_w": 0.50,   # NMOS Activ bottom and width, contacts low
    "p_y": 2540, "p_w": 0.50,   # PMOS Activ bottom and width, contacts high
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
    """Transistors, pins and the shapes that the wiring must meet, by net.

    strips: (gate centres in grid steps, NMOS regions, NMOS gate nets, PMOS
    regions, PMOS gate nets[, row overrides]). A region is NET:c (contacted)
    or NET:u; one between two gates takes the whole gap, an end one its rule
    minimum. pins: {name: (Metal2 track, y0, y1)}.
    """

    def __init__(self, name, sites, strips, pins):
        self.slice = Slice(name, sites)
        self.width = self.slice.width
        self.pins = pins
        self.poly = []          # (net, x0, y0, x1, y1): gates
        self.m1 = []            # (net, x0, y0, x1, y1): contact columns, supply straps, rails, pins
        self.activ = []         # (x0, y0, x1, y1)
        self.devices = []       # (kind, x, y, params)
        for index, strip in enumerate(strips):
            self._strip(index, *strip)
        w = self.width
        self.m1.append(("VSS", 0, -tech.RAIL_W // 2, w, tech.RAIL_W // 2))
        self.m1.append(("VDD", 0, tech.HEIGHT - tech.RAIL_W // 2, w, tech.HEIGHT + tech.RAIL_W // 2))
        for pin, (track, y0, y1) in pins.items():
            x = tech.m2_track(track)
            self.m1.append((pin, x - PIN_WIDTH // 2, y0, x + PIN_WIDTH // 2, y1))

    def _strip(self, index, gates, n_regions, n_gates, p_regions, p_gates, overrides=None):
        rows = dict(ROWS, **(overrides or {}))
        for kind, y, w, anchor, regions, gate_nets in (
                ("sg13_lv_nmos", rows["n_y"], rows["n_w"], "low", n_regions, n_gates),
                ("sg13_lv_pmos", rows["p_y"], rows["p_w"], "high", p_regions, p_gates)):
            regions, gate_nets = _regions(regions), gate_nets.split()
            if len(regions) != len(gates) + 1 or len(gate_nets) != len(gates):
                raise LayoutError(f"strip {index}: {len(gates)} gates need {len(gates) + 1} regions")
            centres = [g * STEP for g in gates]
            half = rule("Gat.a") // 2
            spans = [0 if i in (0, len(gates)) else centres[i] - centres[i - 1] - 2 * half
                     for i in range(len(regions))]
            end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f") if regions[0][1] == "c" else rule("Act.c")
            x = centres[0] - half - end
            sd = "".join(letter for _, letter in regions)
            params = dict(w=w, nf=len(gates), sd=sd, anchor=anchor, grow="none",
                          spans=",".join(_um(v) for v in spans))
            self.devices.append((kind, x, y, params))
            drawing = pcells.geometry.mos(kind[-4], **params)
            gates_x = [(a + x, b + x) for a, b in drawing.gates]
            for (g0, g1), centre in zip(gates_x, centres):
                if (g0 + g1) // 2 != centre:
                    raise LayoutError(f"strip {index}: gate at {(g0 + g1) // 2} nm, not on grid line {centre}")
            for (g0, g1), net in zip(gates_x, gate_nets):
                self.poly.append((net, g0, y - rule("Gat.c"), g1, y + drawing.height + rule("Gat.c")))
            for column, (net, _) in zip(drawing.columns, regions):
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
        for pin, (track, y0, y1) in self.pins.items():
            self.slice.pin(pin, track, y0, y1)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def read_wiring(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"cannot read the wiring {path}: {error}") from error


def build(placement, wiring_path, path):
    """Draw the placement and its wiring, and write the GDS."""
    placement.draw()
    s = placement.slice
    wiring = read_wiring(wiring_path)
    for net, shapes in wiring.get("net", {}).items():
        for x0, y0, x1, y1 in shapes.get("metal1", []):
            s.m1(x0, y0, x1, y1)
        for x0, y0, x1, y1 in shapes.get("poly", []):
            s.poly(x0, y0, x1, y1)
        for x, y, m1_w, m1_h in shapes.get("contact", []):
            pcells.place(s.cell, "poly_contact", x, y, m1_w=m1_w / 1000, m1_h=m1_h / 1000, wired=True)
    return s.write(path)
