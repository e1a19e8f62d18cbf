# ============================================================================
# __init__.py : the library's PCells on klayout.db
# ============================================================================

import klayout.db as db

from garc import tech
from garc.pcells import geometry
from garc.pcells.geometry import PCellError

LIBRARY = "garc"


def insert(cell, drawing, dx=0, dy=0):
    """Insert a drawing's boxes into a cell, moved by (dx, dy) nm."""
    layout = cell.layout()
    for box in drawing.boxes:
        cell.shapes(tech.layer(layout, box.layer)).insert(
            db.Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy))


class _Declaration(db.PCellDeclarationHelper):
    """A PCell whose shapes come from a function of garc.pcells.geometry."""

    function = None
    parameters = ()

    def __init__(self):
        super().__init__()
        for name, kind, default in self.parameters:
            self.param(name, kind, name, default=default)

    def values(self):
        return {name: getattr(self, name) for name, _, _ in self.parameters}

    def display_text_impl(self):
        return f"{type(self).__name__}({self.values()})"

    def produce_impl(self):
        insert(self.cell, type(self).function(**self.values()))


class Mos(_Declaration):
    function = staticmethod(geometry.mos)
    parameters = (
        ("kind",   db.PCellDeclarationHelper.TypeString, "n"),
        ("w",      db.PCellDeclarationHelper.TypeDouble, 0.5),
        ("l",      db.PCellDeclarationHelper.TypeDouble, 0.13),
        ("nf",     db.PCellDeclarationHelper.TypeInt,    1),
        ("sd",     db.PCellDeclarationHelper.TypeString, "cc"),
        ("anchor", db.PCellDeclarationHelper.TypeString, "low"),
        ("spans",  db.PCellDeclarationHelper.TypeString, ""),
        ("grow",   db.PCellDeclarationHelper.TypeString, "center"),
    )


class PolyContact(_Declaration):
    function = staticmethod(geometry.poly_contact)
    parameters = (
        ("m1_w", db.PCellDeclarationHelper.TypeDouble, 0.26),
        ("m1_h", db.PCellDeclarationHelper.TypeDouble, 0.36),
        ("wired", db.PCellDeclarationHelper.TypeBoolean, False),
    )


class Via1(_Declaration):
    function = staticmethod(geometry.via1)
    parameters = (
        ("m1_w", db.PCellDeclarationHelper.TypeDouble, 0.21),
        ("m1_h", db.PCellDeclarationHelper.TypeDouble, 0.43),
        ("m2_w", db.PCellDeclarationHelper.TypeDouble, 0.20),
        ("m2_h", db.PCellDeclarationHelper.TypeDouble, 0.72),
    )


class Tie(_Declaration):
    function = staticmethod(geometry.tie)
    parameters = (
        ("kind",   db.PCellDeclarationHelper.TypeString, "p"),
        ("length", db.PCellDeclarationHelper.TypeDouble, 0.5),
        ("width",  db.PCellDeclarationHelper.TypeDouble, 0.30),
        ("pitch",  db.PCellDeclarationHelper.TypeDouble, 0.0),
    )


PCELLS = {
    "sg13_lv_nmos": (Mos, {"kind": "n"}),
    "sg13_lv_pmos": (Mos, {"kind": "p"}),
    "poly_contact": (PolyContact, {}),
    "via1":         (Via1, {}),
    "ntap":         (Tie, {"kind": "n"}),
    "ptap":         (Tie, {"kind": "p"}),
}

_registered = None


def register():
    """Register the garc PCell library once, for KLayout and for place()."""
    global _registered
    if _registered is None:
        library = db.Library()
        library.description = "garc slice library PCells for IHP SG13G2"
        for name, (declaration, _) in PCELLS.items():
            library.layout().register_pcell(name, declaration())
        library.register(LIBRARY)
        _registered = library
    return _registered


def place(cell, name, x=0, y=0, **params):
    """Check the parameters, place a PCell variant at (x, y) nm, return its drawing.

    A parameter outside the kit's rules raises PCellError before anything is
    drawn; KLayout would otherwise draw an empty error cell.
    """
    if name not in PCELLS:
        raise PCellError(f"unknown PCell {name!r}; known: {', '.join(PCELLS)}")
    declaration, fixed = PCELLS[name]
    values = {key: default for key, _, default in declaration.parameters}
    unknown = set(params) - set(values)
    if unknown:
        raise PCellError(f"{name}: unknown parameters {sorted(unknown)}")
    clash = {key: params[key] for key in fixed if key in params and params[key] != fixed[key]}
    if clash:
        raise PCellError(f"{name}: {clash} contradicts the PCell name ({fixed})")
    values.update(params)
    values.update(fixed)
    if name.startswith("sg13_lv_") and "sd" not in params:
        values["sd"] = "c" * (values["nf"] + 1)
    drawing = declaration.function(**values)
    register()
    layout = cell.layout()
    variant = layout.create_cell(name, LIBRARY, values)
    if variant is None or variant.name.startswith("ERROR"):
        raise PCellError(f"{name}: KLayout could not produce {values}")
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(db.Vector(x, y))))
    moved = geometry.Drawing(width=drawing.width, height=drawing.height)
    moved.boxes = [box.moved(x, y) for box in drawing.boxes]
    moved.gates = [(a + x, b + x) for a, b in drawing.gates]
    moved.columns = [None if c is None else (c[0] + x, c[1] + x, c[2] + y, c[3] + y)
                     for c in drawing.columns]
    return moved
