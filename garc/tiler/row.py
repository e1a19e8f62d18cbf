# ============================================================================
# row.py : checked layout, LEF and schematic of a described row
# ============================================================================

import dataclasses
import pathlib
import tomllib

import klayout.db as db

from garc import lef, tech
from garc.tiler import describe
from garc.tiler.views import TilerError

SUPPLIES = ("VDD", "VSS")
VIA_PAD  = tech.rule("V2.a") // 2 + tech.rule("V2.c1")     # via centre to the metal end
STUB     = int(round(tech.RULES["M2.d"] / tech.RULES["M2.a"] * 1000))
SEGMENT  = int(round(tech.RULES["M3.d"] / tech.RULES["M3.a"] * 1000))


@dataclasses.dataclass(frozen=True)
class Stub:
    """A Metal2 stub from a pin's Via1 to its net's Via2, in nm."""

    net: str
    pin: str
    x: int
    access: int
    track: int
    y0: int
    y1: int


@dataclasses.dataclass(frozen=True)
class Segment:
    """A Metal3 line of one net on its track, in nm."""

    net: str
    k: int
    x0: int
    x1: int


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

def load(path):
    """A description from its TOML file, its keys and types checked."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TilerError(f"cannot read the description {path}: {error}") from None
    shapes = {"name": str, "bits": int, "ports": list, "instance": list, "net": list}
    for key, kind in shapes.items():
        if not isinstance(data.get(key), kind) or isinstance(data.get(key), bool):
            raise TilerError(f"{path}: {key} is missing or not a {kind.__name__}")
    unknown = set(data) - set(shapes)
    if unknown:
        raise TilerError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    entries = {"instance": {"name": str, "cell": str, "site": int, "flip": bool},
               "net": {"name": str, "track": str, "pins": list, "port": bool}}
    for table, fields in entries.items():
        for at, entry in enumerate(data[table]):
            if not isinstance(entry, dict) or set(entry) != set(fields):
                raise TilerError(f"{path}: {table} {at + 1} must have exactly {', '.join(fields)}")
            for key, kind in fields.items():
                if not isinstance(entry[key], kind) or (kind is int and isinstance(entry[key], bool)):
                    raise TilerError(f"{path}: {table} {at + 1} has {key} = {entry[key]!r}, not a {kind.__name__}")
    return data


def check(description, views, table):
    """Refuse a description that cannot be built as a clean row."""
    instances, nets = description["instance"], description["net"]
    names = [entry["name"] for entry in instances]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise TilerError(f"instances {', '.join(twice)} are named twice")
    unknown = sorted({entry["cell"] for entry in instances} - set(views))
    if unknown:
        raise TilerError(f"no view of {', '.join(unknown)}")

    # slices abut from the origin
    site = 0
    for entry in instances:
        if entry["site"] != site:
            raise TilerError(f"{entry['name']} sits at site {entry['site']}, where the row needs {site}")
        site += views[entry["cell"]].sites

    # every pin on one net, every net on a track
    cells = {entry["name"]: views[entry["cell"]] for entry in instances}
    seen = {}
    for net in nets:
        if net["track"] not in table["tracks"]:
            raise TilerError(f"net {net['name']} has no track: class {net['track']} is not in the track table")
        if len(net["pins"]) < 2 and not net["port"]:
            raise TilerError(f"net {net['name']} joins fewer than two pins and is no port")
        for pin in net["pins"]:
            instance, _, port = pin.partition(".")
            if instance not in cells or port not in cells[instance].pins:
                raise TilerError(f"net {net['name']} names {pin}, which is no signal pin of the row")
            if pin in seen:
                raise TilerError(f"pin {pin} is on nets {seen[pin]} and {net['name']}")
            seen[pin] = net["name"]
        drivers = [pin for pin in net["pins"] if _direction(cells, pin) == "OUTPUT"]
        if len(drivers) > 1:
            raise TilerError(f"net {net['name']} has {len(drivers)} drivers: {', '.join(drivers)}")
        if not drivers and not net["port"]:
            raise TilerError(f"net {net['name']} has no driver and is no port")
    for name, view in cells.items():
        for port, direction in view.directions.items():
            if direction == "INPUT" and f"{name}.{port}" not in seen:
                raise TilerError(f"input {name}.{port} is on no net")

    # ports of the counter
    port_nets = [net["name"] for net in nets if net["port"]]
    wanted = [port for port in description["ports"] if port not in SUPPLIES]
    if sorted(port_nets) != sorted(wanted) or [p for p in description["ports"] if p in SUPPLIES] != list(SUPPLIES):
        raise TilerError(f"ports {description['ports']} do not match the port nets {port_nets} and VDD, VSS")

    worst = describe.worst_tie_distance(instances, views)
    limit = tech.nm(table["tie_distance_um"])
    if worst[0] > limit:
        raise TilerError(f"a device of {worst[1]} lies {worst[0] / 1000:.3f} um from a tie of its well, "
                         f"over the limit of {limit / 1000:g} um")


def _direction(cells, pin):
    instance, _, port = pin.partition(".")
    return cells[instance].directions[port]


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def pin_boxes(entry, view, pin):
    return [describe.placed(box, entry["site"], entry["flip"], view.width) for box in view.pins[pin]]


def access_points(boxes):
    """(x, y) of each legal Via1 at a crossing of a Metal2 and a Metal1 track inside a pin."""
    half, side, end = tech.rule("V1.a") // 2, tech.rule("V1.c"), tech.rule("V1.c1")
    found = set()
    for x0, y0, x1, y1 in boxes:
        for k in tech.M1_TRACKS:
            y = tech.m1_track(k)
            if not (y0 <= y - half - end and y + half + end <= y1):
                continue
            first = (x0 + half + side - tech.M2_OFFSET + tech.M2_PITCH - 1) // tech.M2_PITCH
            for m in range(max(first, 0), (x1 - half - side - tech.M2_OFFSET) // tech.M2_PITCH + 1):
                found.add((tech.m2_track(m), y))
    return sorted(found)


def _padded(low, high, least):
    """A span grown evenly about its middle to a least length, on the grid."""
    grid = tech.nm(tech.GRID)
    if high - low >= least:
        return low, high
    grow = -(-(least - (high - low)) // (2 * grid)) * grid
    return low - grow, high + grow


def geometry(description, views, table):
    """(stubs, segments) of a checked description."""
    instances = {entry["name"]: entry for entry in description["instance"]}
    stubs, spans = [], {}
    for net in description["net"]:
        k = table["tracks"][net["track"]]
        track = tech.m1_track(k)
        for pin in net["pins"]:
            name, _, port = pin.partition(".")
            entry = instances[name]
            points = [point for point in access_points(pin_boxes(entry, views[entry["cell"]], port)) if point[1] != track]
            if not points:
                raise TilerError(f"pin {pin} has no access point off track {k} of net {net['name']}")
            x, y = min(points, key=lambda point: (abs(point[1] - track), point[1], point[0]))
            low, high = _padded(min(y, track) - VIA_PAD, max(y, track) + VIA_PAD, STUB)
            stubs.append(Stub(net["name"], pin, x, y, track, low, high))
            spans.setdefault(net["name"], [k, []])[1].append(x)
    segments = []
    for net, (k, xs) in spans.items():
        low, high = _padded(min(xs) - VIA_PAD, max(xs) + VIA_PAD, SEGMENT)
        segments.append(Segment(net, k, low, high))
    check_geometry(stubs, segments, description, views)
    return stubs, segments


def check_geometry(stubs, segments, description=None, views=None):
    """Refuse short or overlapping Metal2 stubs and Metal3 lines that touch on a track."""
    for stub in stubs:
        if stub.y1 - stub.y0 < STUB:
            raise TilerError(f"the Metal2 stub of {stub.pin} is {(stub.y1 - stub.y0) / 1000:.3f} um long, "
                             f"under {STUB / 1000:g} um (M2.d)")
    for one, two in _pairs(sorted(stubs, key=lambda stub: (stub.x, stub.y0))):
        if one.x == two.x and two.y0 < one.y1 + tech.rule("M2.b"):
            raise TilerError(f"the Metal2 stubs of {one.pin} and {two.pin} overlap on the track at x = {one.x / 1000:g} um")
    for segment in segments:
        if segment.x1 - segment.x0 < SEGMENT:
            raise TilerError(f"the Metal3 line of {segment.net} is under {SEGMENT / 1000:g} um (M3.d)")
    for one, two in _pairs(sorted(segments, key=lambda segment: (segment.k, segment.x0))):
        if one.k == two.k and two.x0 < one.x1 + tech.rule("M3.b"):
            raise TilerError(f"nets {one.net} and {two.net} come within {tech.RULES['M3.b']} um on Metal3 track {one.k}")
    if description is not None:
        width = sum(views[entry["cell"]].width for entry in description["instance"])
        for segment in segments:
            if segment.x0 < 0 or segment.x1 > width:
                raise TilerError(f"the Metal3 line of {segment.net} leaves the row")


def _pairs(items):
    return zip(items, items[1:])


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def write_gds(description, views, stubs, segments, gds_dir, path):
    """The row as a top cell over the slice cells, with its vias, stubs and Metal3 lines."""
    out = db.Layout()
    out.dbu = tech.DBU
    top = out.create_cell(description["name"])
    masters = {}
    for cell in sorted({entry["cell"] for entry in description["instance"]}):
        source = db.Layout()
        source.read(str(pathlib.Path(gds_dir) / f"{cell}.gds"))
        master = out.create_cell(cell)
        master.copy_tree(source.cell(cell))
        masters[cell] = master
    for entry in description["instance"]:
        x = entry["site"] * tech.SITE_W
        if entry["flip"]:
            trans = db.Trans(db.Trans.M90, db.Vector(x + views[entry["cell"]].width, 0))
        else:
            trans = db.Trans(db.Vector(x, 0))
        top.insert(db.CellInstArray(masters[entry["cell"]].cell_index(), trans))

    def box(layer, x0, y0, x1, y1):
        top.shapes(tech.layer(out, layer)).insert(db.Box(x0, y0, x1, y1))

    def label(layer, text, x, y):
        top.shapes(tech.layer(out, layer)).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    width = sum(views[entry["cell"]].width for entry in description["instance"])
    box("prBoundary", 0, 0, width, tech.HEIGHT)
    v1, v2, m2, m3 = tech.rule("V1.a") // 2, tech.rule("V2.a") // 2, tech.rule("M2.a") // 2, tech.rule("M3.a") // 2
    for stub in stubs:
        box("Via1", stub.x - v1, stub.access - v1, stub.x + v1, stub.access + v1)
        box("Via2", stub.x - v2, stub.track - v2, stub.x + v2, stub.track + v2)
        box("Metal2", stub.x - m2, stub.y0, stub.x + m2, stub.y1)
    ports = {net["name"] for net in description["net"] if net["port"]}
    for segment in segments:
        y = tech.m1_track(segment.k)
        box("Metal3", segment.x0, y - m3, segment.x1, y + m3)
        if segment.net in ports:
            box("Metal3_pin", segment.x0, y - m3, segment.x1, y + m3)
            label("Metal3_lbl", segment.net, (segment.x0 + segment.x1) // 2, y)
    half = tech.RAIL_W // 2
    for name, y in (("VSS", 0), ("VDD", tech.HEIGHT)):
        box("Metal1", 0, y - half, width, y + half)
        box("Metal1_pin", 0, y - half, width, y + half)
        label("Metal1_lbl", name, width // 2, y)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(path))
    return width


# ----------------------------------------------------------------------------
# LEF and schematic
# ----------------------------------------------------------------------------

def _rect(x0, y0, x1, y1, indent):
    return f"{indent}RECT {lef._um(x0)} {lef._um(y0)} {lef._um(x1)} {lef._um(y1)} ;"


def lef_text(description, views, stubs, segments, width, command):
    """CLASS BLOCK abstract: Metal3 signal pins, Metal1 rails, and the rest as obstruction."""
    cells = {entry["name"]: views[entry["cell"]] for entry in description["instance"]}
    driven = {net["name"] for net in description["net"] if any(_direction(cells, pin) == "OUTPUT" for pin in net["pins"])}
    lines = {segment.net: segment for segment in segments}
    name, m3, half = description["name"], tech.rule("M3.a") // 2, tech.RAIL_W // 2
    text = [
        f"# {name}.lef : LEF abstract of the tiled counter {name}",
        f"# Generated from its tiler description by: {command}",
        "",
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {lef._um(width)} BY {lef._um(tech.HEIGHT)} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in description["ports"]:
        text.append(f"  PIN {port}")
        if port in SUPPLIES:
            y = 0 if port == "VSS" else tech.HEIGHT
            text += ["    DIRECTION INOUT ;", f"    USE {lef.SUPPLIES[port]} ;", "    PORT", "      LAYER Metal1 ;",
                     _rect(0, y - half, width, y + half, "        ")]
        else:
            segment = lines[port]
            y = tech.m1_track(segment.k)
            text += [f"    DIRECTION {'OUTPUT' if port in driven else 'INPUT'} ;", "    USE SIGNAL ;", "    PORT",
                     "      LAYER Metal3 ;", _rect(segment.x0, y - m3, segment.x1, y + m3, "        ")]
        text += ["    END", f"  END {port}"]
    m2 = tech.rule("M2.a") // 2
    text += ["  OBS", "    LAYER Metal1 ;", _rect(0, half, width, tech.HEIGHT - half, "      "), "    LAYER Metal2 ;"]
    text += [_rect(stub.x - m2, stub.y0, stub.x + m2, stub.y1, "      ") for stub in sorted(stubs, key=lambda s: (s.x, s.y0))]
    text.append("    LAYER Metal3 ;")
    text += [_rect(s.x0, tech.m1_track(s.k) - m3, s.x1, tech.m1_track(s.k) + m3, "      ")
             for s in sorted(segments, key=lambda s: (s.k, s.x0)) if s.net not in description["ports"]]
    text += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(text)


def spice_text(description, views, command):
    """The schematic of slice instances, with each slice's own schematic included."""
    nets = {pin: net["name"] for net in description["net"] for pin in net["pins"]}
    name = description["name"]
    used = sorted({entry["cell"] for entry in description["instance"]})
    text = [
        f"* {name} : tiled counter, schematic of slice instances",
        "* " + "=" * 76,
        f"* {name}.spice : schematic of the tiled counter {name}",
        "* " + "=" * 76,
        f"* Generated from its tiler description by: {command}",
        "",
        *(f'.include "cells/{cell}/{cell}.spice"' for cell in used),
        "",
        f".subckt {name} {' '.join(description['ports'])}",
    ]
    for entry in description["instance"]:
        view = views[entry["cell"]]
        pins = [port if port in SUPPLIES else nets.get(f"{entry['name']}.{port}", f"{entry['name']}_{port}")
                for port in view.ports]
        text.append(f"{entry['name']} {' '.join(pins)} {entry['cell']}")
    text += [f".ends {name}", ""]
    return "\n".join(text)


def length_report(description, views, table):
    """Row length as built and with the hit latch's ceiling reserved, in sites and um."""
    sites = sum(views[entry["cell"]].sites for entry in description["instance"])
    latch = any(entry["cell"] == describe.LATCH for entry in description["instance"])
    reserved = sites if latch else sites + table["latch_sites"]
    bounding = 2 * tech.NWELL_SIDE
    return {"sites": sites, "length_um": sites * tech.SITE_W / 1000,
            "bounding_um": (sites * tech.SITE_W + bounding) / 1000,
            "reserved_sites": reserved, "reserved_um": reserved * tech.SITE_W / 1000,
            "reserved_bounding_um": (reserved * tech.SITE_W + bounding) / 1000,
            "endtaps": sum(entry["cell"] == describe.TAP for entry in description["instance"])}


def build(description, views, table, gds_dir, out, command):
    """Check a description and write its GDS, LEF and schematic into out."""
    check(description, views, table)
    stubs, segments = geometry(description, views, table)
    out = pathlib.Path(out)
    name = description["name"]
    width = write_gds(description, views, stubs, segments, gds_dir, out / f"{name}.gds")
    (out / f"{name}.lef").write_text(lef_text(description, views, stubs, segments, width, command))
    (out / f"{name}.spice").write_text(spice_text(description, views, command))
    return length_report(description, views, table)


def hitlatch_listed(config):
    from garc import library
    try:
        return describe.LATCH in library.cells(config)
    except library.ListError as error:
        raise TilerError(str(error)) from None
