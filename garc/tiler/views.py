# ============================================================================
# views.py : widths, pins and devices of the slices in a row
# ============================================================================

import dataclasses
import pathlib

import klayout.db as db

from garc import lef, tech
from garc.char import CharError
from garc.char import cell as schematics


class TilerError(Exception):
    pass


@dataclasses.dataclass
class SliceView:
    """What the tiler needs of one slice, in nm and unflipped."""

    name: str
    width: int
    ports: list
    directions: dict
    pins: dict
    devices: list = dataclasses.field(default_factory=list)
    ties: list = dataclasses.field(default_factory=list)

    @property
    def sites(self):
        return self.width // tech.SITE_W


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def _region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def _boxes(region):
    return [(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())]


def read(cell, gds, verilog, schematic):
    """The view of a slice from its built layout, its model and its schematic."""
    try:
        box, directions, pins, _ = lef.abstract(gds, cell, verilog)
    except lef.LefError as error:
        raise TilerError(str(error)) from None
    try:
        ports = schematics.subckt_ports(schematic, cell)
    except CharError as error:
        raise TilerError(str(error)) from None
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    activ, poly, well = (_region(layout, top, name) for name in ("Activ", "GatPoly", "NWell"))

    # A diffusion crossed by a gate holds devices; one with no gate is a tie.
    def split(region):
        inside = region.inside(well)
        return [(*shape, "nwell") for shape in _boxes(inside)] + \
               [(*shape, "substrate") for shape in _boxes(region - inside)]

    view = SliceView(
        name=cell,
        width=box.width(),
        ports=ports,
        directions={name: direction for name, direction in directions.items()},
        pins={name: _boxes(region) for name, region in pins.items() if name not in lef.SUPPLIES},
        devices=split(activ.interacting(poly)),
        ties=split(activ.not_interacting(poly)),
    )
    missing = [pin for pin in view.pins if pin not in view.ports]
    if missing:
        raise TilerError(f"{cell}: pins {', '.join(missing)} are not ports of its schematic")
    return view


def library(cells, gds_dir="build/gds", root=tech.ROOT):
    """Views of the named slices from the build and the cell sources."""
    views = {}
    for cell in cells:
        gds = pathlib.Path(gds_dir) / f"{cell}.gds"
        if not gds.is_file():
            raise TilerError(f"{cell} has no built layout {gds}; run make views first")
        folder = pathlib.Path(root) / "cells" / cell
        views[cell] = read(cell, gds, folder / f"{cell}.v", folder / f"{cell}.spice")
    return views
