# ============================================================================
# lef.py : LEF abstract of a slice from its built layout
# ============================================================================

import argparse
import pathlib
import re
import sys

import klayout.db as db

from garc import tech

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_directions(verilog_path, cell):
    """Port directions of a cell from its behavioural Verilog module."""
    try:
        text = pathlib.Path(verilog_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read Verilog {verilog_path}: {error}") from error
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    module = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        raise LefError(f"{verilog_path} has no module {cell}")
    header, body = module.group(1), module.group(2)
    declaration = r"\b(input|output|inout)\b(?:\s+(?:wire|reg|logic))?\s+"

    # ANSI header: directions in the port list
    if re.search(declaration, header):
        ports, directions, kind = [], {}, None
        for item in header.split(","):
            match = re.match(rf"\s*(?:{declaration})?(\w+)\s*$", item)
            if not match:
                raise LefError(f"{verilog_path}: cannot read port {item.strip()!r}")
            kind = match.group(1).upper() if match.group(1) else kind
            if kind is None:
                raise LefError(f"{verilog_path}: port {match.group(2)} has no direction")
            ports.append(match.group(2))
            directions[match.group(2)] = kind
        return directions

    ports = [p.strip() for p in header.split(",") if p.strip()]
    directions = {}
    for kind, names in re.findall(declaration + r"([^;]+);", body):
        for name in names.split(","):
            directions[name.strip()] = kind.upper()
    missing = [p for p in ports if p not in directions]
    if missing:
        raise LefError(f"{verilog_path}: ports without a direction: {', '.join(missing)}")
    return {p: directions[p] for p in ports}


def read_layout(gds_path, cell):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {gds_path}: {error}") from error
    if not layout.has_cell(cell):
        names = ", ".join(c.name for c in layout.top_cells())
        raise LefError(f"{gds_path} has no cell {cell} (top cells: {names})")
    return layout, layout.cell(cell)


def _region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    region = db.Region()
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index))
    return region.merged()


# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------

def abstract(gds_path, cell, verilog_path):
    """Boundary, pin ports and Metal1 obstructions of one slice, in nm."""
    layout, top = read_layout(gds_path, cell)
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise LefError(f"{gds_path}: database unit {layout.dbu} um, expected {tech.DBU} um")
    directions = read_directions(verilog_path, cell)

    boundary = _region(layout, top, "prBoundary")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{cell}: expected one prBoundary rectangle, found {boundary.count()} shapes")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell}: prBoundary must start at the origin, found {box}")
    if box.height() != tech.HEIGHT or box.width() % tech.SITE_W:
        raise LefError(f"{cell}: size {box.width()} x {box.height()} nm is not whole CoreSites")

    pin_shapes = _region(layout, top, "Metal1_pin")
    metal = _region(layout, top, "Metal1")
    number, datatype = tech.LAYERS["Metal1_lbl"]
    labels = {}
    index = layout.find_layer(number, datatype)
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append(shape.text_trans.disp)

    expected = list(directions) + list(SUPPLIES)
    missing = [name for name in expected if name not in labels]
    if missing:
        raise LefError(f"{cell}: no pin label for {', '.join(missing)}")
    extra = [name for name in labels if name not in expected]
    if extra:
        raise LefError(f"{cell}: labels {', '.join(extra)} are not ports of the Verilog model")

    pins = {}
    for name in expected:
        port = db.Region()
        for point in labels[name]:
            touched = [p for p in pin_shapes.each() if p.inside(db.Point(point))]
            if not touched:
                raise LefError(f"{cell}: label {name} at {point} lies on no Metal1 pin shape")
            port.insert(touched)
        if not (port - metal).is_empty():
            raise LefError(f"{cell}: pin {name} has pin shapes outside drawn Metal1")
        pins[name] = port.merged()

    covered = db.Region()
    for port in pins.values():
        covered += port
    obstruction = metal - covered
    return box, directions, pins, obstruction


def _rects(region):
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    rects = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"obstruction piece {polygon} is not a rectangle")
        rects.append(polygon.bbox())
    return sorted(rects, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _um(value):
    text = f"{value * tech.DBU:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def _rect_line(box, indent):
    return f"{indent}RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def write_lef(gds_path, cell, verilog_path, command):
    box, directions, pins, obstruction = abstract(gds_path, cell, verilog_path)
    lines = [
        f"# {cell}.lef : LEF abstract of {cell}",
        f"# Generated from the built layout by: {command}",
        "",
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for name in list(directions) + list(SUPPLIES):
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[name]} ;", "    USE SIGNAL ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [_rect_line(r, "        ") for r in _rects(pins[name])]
        lines += ["    END", f"  END {name}"]
    lines += ["  OBS", "    LAYER Metal1 ;"]
    lines += [_rect_line(r, "      ") for r in _rects(obstruction)]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_site(command):
    """The kit's CoreSite, for tools that read the slices without the kit's cell LEF."""
    return "\n".join([
        "# garc_site.lef : CoreSite of the slice rows",
        f"# Generated from the row frame of the technology file by: {command}",
        "",
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        "SITE CoreSite",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_um(tech.SITE_W)} BY {_um(tech.HEIGHT)} ;",
        "END CoreSite",
        "",
        "END LIBRARY",
        "",
    ])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garc.lef", description="Write the LEF abstract of a slice.")
    parser.add_argument("cell", help="a slice, or 'site' for the CoreSite LEF")
    parser.add_argument("--gds")
    parser.add_argument("--verilog")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.cell != "site" and not (args.gds and args.verilog):
        parser.error("a slice needs --gds and --verilog")
    command = f"python3 -m garc.lef {args.cell}"
    if args.cell != "site":
        command += f" --gds {args.gds} --verilog {args.verilog}"
    try:
        text = write_site(command) if args.cell == "site" else write_lef(args.gds, args.cell, args.verilog, command)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
