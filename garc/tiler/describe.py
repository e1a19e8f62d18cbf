# ============================================================================
# describe.py : slice order and row nets of a carry-select counter
# ============================================================================

import itertools
import math
import pathlib
import tomllib

from garc import tech
from garc.tiler.views import TilerError

TRACK_FILE = pathlib.Path(__file__).with_name("tracks.toml")

BIT, PROP, MUX, TAP, LATCH = "garc_cntbit_1", "garc_csprop_1", "garc_csmux_1", "garc_endtap_1", "garc_hitlatch_1"

# The propagate slice has SO left of SI. Mirrored, its SI faces the bit
# before it and its SO the bit after, so that S keeps one Metal3 track.
MIRRORED = {PROP}


# ----------------------------------------------------------------------------
# Track table
# ----------------------------------------------------------------------------

def read_table(path=TRACK_FILE):
    """The track table, with its keys and values checked."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TilerError(f"cannot read the track table {path}: {error}") from None
    for key, kind in (("tie_distance_um", (int, float)), ("block_bits", int), ("latch_sites", int),
                      ("tracks", dict), ("counters", dict)):
        if not isinstance(table.get(key), kind) or isinstance(table.get(key), bool):
            raise TilerError(f"{path}: {key} is missing or not a {kind}")
    for name, k in table["tracks"].items():
        if not isinstance(k, int) or isinstance(k, bool) or not 1 <= k <= 8:
            raise TilerError(f"{path}: track {name} = {k!r} is not a Metal3 track 1 to 8")
    for name, counter in table["counters"].items():
        bits = counter.get("bits") if isinstance(counter, dict) else None
        if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1 or bits % table["block_bits"]:
            raise TilerError(f"{path}: counter {name} needs bits, a positive multiple of {table['block_bits']}")
    return table


# ----------------------------------------------------------------------------
# Tie distance
# ----------------------------------------------------------------------------

def placed(box, site, flip, width):
    """A slice's box (nm) moved to its site, mirrored about the slice's middle when flipped."""
    x0, y0, x1, y1 = box[:4]
    if flip:
        x0, x1 = width - x1, width - x0
    origin = site * tech.SITE_W
    return (x0 + origin, y0, x1 + origin, y1, *box[4:])


def _gap(low, high, value):
    return max(low - value, 0, value - high)


def tie_distances(instances, views):
    """[(distance in nm, instance name, device box)] of every device to the nearest tie of its well."""
    ties = {"nwell": [], "substrate": []}
    for entry in instances:
        view = views[entry["cell"]]
        for box in view.ties:
            ties[box[4]].append(placed(box, entry["site"], entry["flip"], view.width))
    found = []
    for entry in instances:
        view = views[entry["cell"]]
        for box in view.devices:
            x0, y0, x1, y1, well = placed(box, entry["site"], entry["flip"], view.width)
            near = ties[well]
            if not near:
                found.append((math.inf, entry["name"], (x0, y0, x1, y1)))
                continue
            # The distance to the nearest tie peaks at the ends of the device
            # or half way between the facing edges of two ties.
            edges = sorted({edge for tie in near for edge in (tie[0], tie[2])})
            xs = {x0, x1} | {(a + b) / 2 for a, b in zip(edges, edges[1:]) if x0 < (a + b) / 2 < x1}
            worst = max(min(math.hypot(_gap(t[0], t[2], x), _gap(t[1], t[3], y)) for t in near)
                        for x in xs for y in (y0, y1))
            found.append((worst, entry["name"], (x0, y0, x1, y1)))
    return found


def worst_tie_distance(instances, views):
    found = tie_distances(instances, views)
    if not found:
        raise TilerError("the row holds no device")
    return max(found, key=lambda item: (item[0], item[1], item[2]))


# ----------------------------------------------------------------------------
# Row of one counter
# ----------------------------------------------------------------------------

def row(name, bits, block, gaps, latch, views):
    """(instances, nets, ports) of a carry-select counter, taps after the pairs that gaps marks."""
    blocks = bits // block
    instances, nets, site = [], {}, 0

    def place(cell, label):
        nonlocal site
        instances.append({"name": label, "cell": cell, "site": site, "flip": cell in MIRRORED})
        site += views[cell].sites
        return label

    def connect(net, track, *pins, port=False):
        entry = nets.setdefault(net, {"name": net, "track": track, "pins": [], "port": port})
        entry["pins"] += list(pins)

    taps = itertools.count()
    first = place(TAP, f"xtap{next(taps)}")
    connect("C0", "C", f"{first}.H")
    if latch:
        place(LATCH, "xlatch")
        connect("HIT", "HIT", "xlatch.HIT", port=True)
        connect("SHUT", "SHUT", "xlatch.SHUT", port=True)
        connect("CK", "CK", "xlatch.CK")
    for j in range(blocks):
        start = place(TAP, f"xtap{next(taps)}")
        connect(f"S{block * j}", "S", f"{start}.H")
        for s in range(block):
            i = block * j + s
            if s and gaps[s - 1]:
                place(TAP, f"xtap{next(taps)}")
            bit, prop = place(BIT, f"xbit{i}"), place(PROP, f"xprop{i}")
            connect("CK", "CK", f"{bit}.CK", port=not latch)
            connect("RST_N", "RST_N", f"{bit}.RST_N", port=True)
            connect(f"T{i}", "T", f"{prop}.T", f"{bit}.T")
            connect(f"Q[{i}]", "Q", f"{bit}.Q", f"{prop}.Q", port=True)
            connect(f"C{j}", "C", f"{prop}.C")
            connect(f"S{i}", "S", f"{prop}.SI")
            if s < block - 1:
                connect(f"S{i + 1}", "S", f"{prop}.SO")
            elif j < blocks - 1:
                connect(f"P{j}", "S", f"{prop}.SO")
        # C(N) drives nothing in a counter that wraps, so the last block has no mux.
        if j < blocks - 1:
            mux = place(MUX, f"xmux{j}")
            connect(f"C{j}", "C", f"{mux}.CI")
            connect(f"P{j}", "S", f"{mux}.P")
            connect(f"L{j}", "L", f"{start}.L", f"{mux}.G")
            connect(f"C{j + 1}", "C", f"{mux}.CO")
    place(TAP, f"xtap{next(taps)}")
    inputs = ["HIT", "SHUT"] if latch else ["CK"]
    ports = inputs + ["RST_N"] + [f"Q[{i}]" for i in range(bits)] + ["VDD", "VSS"]
    return instances, list(nets.values()), ports


def patterns(block):
    """Every choice of taps between the pairs of a block, as tuples of 0 and 1."""
    return list(itertools.product((0, 1), repeat=block - 1))


def choose(candidates, bits, block, latch, views, limit_nm):
    """The pattern with the fewest taps whose row keeps every device within the limit.

    Among equals the one with the least worst distance is taken, then the
    least tuple, so that the order of the candidates does not matter."""
    scored = []
    for gaps in candidates:
        instances, _, _ = row("probe", bits, block, gaps, latch, views)
        worst = worst_tie_distance(instances, views)
        if worst[0] <= limit_nm:
            scored.append((sum(gaps), worst[0], tuple(gaps)))
    if not scored:
        raise TilerError(f"no tap pattern keeps every device within {limit_nm / 1000:g} um of a tie")
    return min(scored)[2]


def describe(name, table, views, latch):
    """The description of one counter of the track table, as a dict."""
    if name not in table["counters"]:
        raise TilerError(f"the track table lists no counter {name}")
    bits, block = table["counters"][name]["bits"], table["block_bits"]
    limit = tech.nm(table["tie_distance_um"])
    gaps = choose(patterns(block), bits, block, latch, views, limit)
    instances, nets, ports = row(name, bits, block, gaps, latch, views)
    return {"name": name, "bits": bits, "ports": ports, "instance": instances, "net": nets}


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return str(value)


def text(description, command):
    """TOML text of a description."""
    lines = [
        "# " + "=" * 76,
        f"# {description['name']}.toml : tiler description of {description['name']}",
        "# " + "=" * 76,
        f"# Generated from the track table and the drawn slices by: {command}",
        "",
        f"name  = {_value(description['name'])}",
        f"bits  = {description['bits']}",
        f"ports = {_value(description['ports'])}",
        "",
        "# " + "-" * 76,
        "# Slices from left to right, at their site",
        "# " + "-" * 76,
    ]
    for entry in description["instance"]:
        lines += ["", "[[instance]]"]
        lines += [f"{key:<5} = {_value(entry[key])}" for key in ("name", "cell", "site", "flip")]
    lines += ["", "# " + "-" * 76, "# Row nets, each on the Metal3 track of its class", "# " + "-" * 76]
    for entry in description["net"]:
        lines += ["", "[[net]]"]
        lines += [f"{key:<5} = {_value(entry[key])}" for key in ("name", "track", "pins", "port")]
    return "\n".join(lines) + "\n"
