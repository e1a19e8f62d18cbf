# ============================================================================
# frame.py : row frame, pins and GDS output of a slice
# ============================================================================

import pathlib

import klayout.db as db

from garc import tech
from garc.tech import nm, rule

PIN_WIDTH = 260
VSS_PSD   = 180             # half height of the pSD band on the VSS edge (nm)


class LayoutError(Exception):
    pass


class Slice:
    """A row cell under construction: boundary, rails, wells and pins."""

    def __init__(self, name, sites, psd_band=(1760, 3600)):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.width = sites * tech.SITE_W
        self.pins = {}
        w, h, r = self.width, tech.HEIGHT, tech.RAIL_W // 2
        self.box("prBoundary", 0, 0, w, h)
        self.box("NWell", -tech.NWELL_SIDE, tech.NWELL_BOTTOM, w + tech.NWELL_SIDE, tech.NWELL_TOP)
        if psd_band:
            self.box("pSD", -70, psd_band[0], w + 70, psd_band[1])
        # pSD along the VSS edge, as the kit's cells carry it: the substrate
        # tie of a kit fill cell beside a slice holds only 0.22 um2 of pSD of
        # its own, under the 0.25 um2 of pSD.k, and meets this band
        self.box("pSD", -70, -VSS_PSD, w + 70, VSS_PSD)
        self.rail("VSS", -r, r)
        self.rail("VDD", h - r, h + r)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(tech.layer(self.layout, layer)).insert(shape)
        return shape

    def m1(self, x0, y0, x1, y1):
        return self.box("Metal1", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        return self.box("GatPoly", x0, y0, x1, y1)

    def rail(self, name, y0, y1):
        self.box("Metal1", 0, y0, self.width, y1)
        self.box("Metal1_pin", 0, y0, self.width, y1)
        self.label(name, self.width // 2, (y0 + y1) // 2)
        self.pins[name] = (0, y0, self.width, y1)

    def label(self, name, x, y):
        text = db.Text(name, db.Trans(db.Vector(x, y)))
        self.cell.shapes(tech.layer(self.layout, "Metal1_lbl")).insert(text)

    def pin(self, name, track, y0, y1):
        """A signal pin: a Metal1 bar of PIN_WIDTH centred on a Metal2 track."""
        x = tech.m2_track(track)
        if not 0 < x < self.width:
            raise LayoutError(f"{self.name}: pin {name} track {track} lies outside the slice")
        x0, x1 = x - PIN_WIDTH // 2, x + PIN_WIDTH // 2
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1_pin", x0, y0, x1, y1)
        self.label(name, x, (y0 + y1) // 2)
        self.pins[name] = (x0, y0, x1, y1)
        return x

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def write(self, path):
        self.cell.flatten(True)
        for index in [c.cell_index() for c in self.layout.each_cell() if c.cell_index() != self.cell.cell_index()]:
            self.layout.delete_cell(index)
        for name in ("Metal1", "GatPoly", "Activ", "Cont", "pSD", "NWell"):
            shapes = self.cell.shapes(tech.layer(self.layout, name))
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
