# ============================================================================
# geometry.py : shapes of the library's PCells in nm
# ============================================================================

from dataclasses import dataclass, field

from garc import tech
from garc.tech import nm, rule


class PCellError(ValueError):
    pass


@dataclass
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Box(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass
class Drawing:
    boxes: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    width: int = 0
    height: int = 0

    def add(self, layer, x0, y0, x1, y1):
        self.boxes.append(Box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def _require(condition, message):
    if not condition:
        raise PCellError(message)


def _grid(name, value):
    _require(isinstance(value, (int, float)), f"{name} must be a number, got {value!r}")
    _require(tech.on_grid(value), f"{name} = {value} um is off the {tech.GRID} um grid")


def contacts_in(length, pitch=0):
    """Number of Cont that fit along a length of Activ (nm), at a pitch or densest."""
    pitch = pitch or rule("Cnt.a") + rule("Cnt.b")
    room = length - 2 * rule("Cnt.c") - rule("Cnt.a")
    return room // pitch + 1 if room >= 0 else 0


def contact_run(low, high, anchor="low", pitch=0):
    """Cont positions (lower edges) along [low, high] of Activ, from an anchor."""
    pitch = pitch or rule("Cnt.a") + rule("Cnt.b")
    count = contacts_in(high - low, pitch)
    if anchor == "low":
        start = low + rule("Cnt.c")
    elif anchor == "high":
        start = high - rule("Cnt.c") - rule("Cnt.a") - (count - 1) * pitch
    else:
        start = (low + high - (count - 1) * pitch - rule("Cnt.a")) // 2
        start -= start % nm(tech.GRID)
    return [start + i * pitch for i in range(count)]


def _centred(length):
    """Lower and upper edge of a length centred on 0, both on the grid."""
    step = nm(tech.GRID)
    low = -((length // 2) // step * step)
    return low, low + length


def _least_length(width):
    """Least Metal1 length (nm, in steps of 10 nm) of a given width for M1.d."""
    need = -(-int(round(tech.RULES["M1.d"] * 1e6)) // width)
    return -(-need // 10) * 10


# ----------------------------------------------------------------------------
# sg13_lv_nmos and sg13_lv_pmos
# ----------------------------------------------------------------------------

def _spans(spans, count):
    """Region lengths in nm from a comma-separated string of um; 0 keeps the minimum."""
    if spans in (None, ""):
        return [0] * count
    items = spans.split(",") if isinstance(spans, str) else list(spans)
    _require(len(items) == count, f"spans must have {count} lengths, got {spans!r}")
    lengths = []
    for item in items:
        try:
            value = float(item)
        except (TypeError, ValueError):
            raise PCellError(f"spans entry {item!r} is not a number") from None
        _grid("spans entry", value)
        lengths.append(nm(value))
    return lengths


def mos(kind, w, l=0.13, nf=1, sd=None, anchor="low", spans="", grow="center"):
    """A transistor with nf fingers in one Activ strip.

    sd holds one letter per source or drain region, left to right: c for a
    contacted region, u for an uncontacted one, and 1 for a region with one
    contact at the anchor, which frees Metal1 room at its other end. spans
    may lengthen regions past their rule minimum; a lengthened contacted
    region has its contacts centred. grow is the side (center, low or high)
    towards which a short contact column's Metal1 is lengthened to meet M1.d.
    """
    _require(kind in ("n", "p"), f"kind must be 'n' or 'p', got {kind!r}")
    _require(isinstance(nf, int) and nf >= 1, f"nf must be a whole number of fingers >= 1, got {nf!r}")
    _grid("w", w)
    _grid("l", l)
    _require(nm(w) >= rule("Act.a"), f"w = {w} um is under Act.a ({tech.RULES['Act.a']} um)")
    _require(nm(w) <= nm(tech.DEVICES["max_width"]), f"w = {w} um is over {tech.DEVICES['max_width']} um")
    _require(nm(l) >= rule("Gat.a"), f"l = {l} um is under Gat.a ({tech.RULES['Gat.a']} um)")
    _require(nm(l) == nm(tech.DEVICES["length"]),
             f"l = {l} um: sg13_lv devices of this library are drawn at {tech.DEVICES['length']} um")
    sd = sd if sd is not None else "c" * (nf + 1)
    _require(isinstance(sd, str) and len(sd) == nf + 1 and set(sd) <= {"c", "u", "1"},
             f"sd must have {nf + 1} letters of 'c', '1' or 'u', got {sd!r}")
    _require(anchor in ("low", "high", "center"), f"anchor must be low, high or center, got {anchor!r}")
    _require(grow in ("low", "high", "center", "none"), f"grow must be low, high, center or none, got {grow!r}")
    lengths = _spans(spans, nf + 1)
    if set(sd) - {"u"}:
        _require(contacts_in(nm(w)) >= 1,
                 f"w = {w} um is too narrow for a contact (Cnt.a + 2 Cnt.c = "
                 f"{tech.RULES['Cnt.a'] + 2 * tech.RULES['Cnt.c']:.2f} um)")
    d = Drawing()
    wn, ln = nm(w), nm(l)
    x = 0
    for index, letter in enumerate(sd):
        end = index in (0, nf)
        if letter in "c1":
            inner_left = rule("Cnt.c") if index == 0 else rule("Cnt.f")
            inner_right = rule("Cnt.c") if index == nf else rule("Cnt.f")
            span = inner_left + rule("Cnt.a") + inner_right
            cx = x + inner_left
            if lengths[index]:
                _require(lengths[index] >= span,
                         f"spans entry {index} = {lengths[index] / 1000} um is under the contacted "
                         f"minimum {span / 1000} um")
                cx = x + (lengths[index] - rule("Cnt.a")) // 2
                cx -= cx % nm(tech.GRID)
                span = lengths[index]
            ys = contact_run(0, wn, anchor)
            if letter == "1":
                ys = ys[-1:] if anchor == "high" else ys[:1]
            for y in ys:
                d.add("Cont", cx, y, cx + rule("Cnt.a"), y + rule("Cnt.a"))
            low = ys[0] - rule("M1.c1")
            high = ys[-1] + rule("Cnt.a") + rule("M1.c1")
            need = _least_length(rule("Cnt.a"))
            if high - low < need and grow != "none":
                extra = need - (high - low)
                if grow == "low":
                    low -= extra
                elif grow == "high":
                    high += extra
                else:
                    low -= extra // 2
                    high += extra - extra // 2
            d.add("Metal1", cx, low, cx + rule("Cnt.a"), high)
            d.columns.append((cx, cx + rule("Cnt.a"), low, high))
        else:
            span = rule("Act.c") if end else rule("Gat.b")
            if lengths[index]:
                _require(lengths[index] >= span,
                         f"spans entry {index} = {lengths[index] / 1000} um is under the uncontacted "
                         f"minimum {span / 1000} um")
                span = lengths[index]
            d.columns.append(None)
        x += span
        if index < nf:
            d.add("GatPoly", x, -rule("Gat.c"), x + ln, wn + rule("Gat.c"))
            d.gates.append((x, x + ln))
            x += ln
    area = wn * x * 1e-6
    _require(area >= tech.RULES["Act.d"], f"Activ area {area:.4f} um2 is under Act.d ({tech.RULES['Act.d']} um2)")
    d.add("Activ", 0, 0, x, wn)
    if kind == "p":
        d.add("pSD", -rule("pSD.c"), -rule("pSD.i"), x + rule("pSD.c"), wn + rule("pSD.i"))
    d.width, d.height = x, wn
    return d


# ----------------------------------------------------------------------------
# Contacts and Via1
# ----------------------------------------------------------------------------

def _metal_pad(m1_w, m1_h, inner, wired=False):
    _grid("m1_w", m1_w)
    _grid("m1_h", m1_h)
    w, h = nm(m1_w), nm(m1_h)
    side = min(w, h) - inner
    cap = max(w, h) - inner
    _require(side >= 2 * rule("M1.c") and cap >= 2 * rule("M1.c1"),
             f"Metal1 {m1_w} x {m1_h} um does not enclose the cut (M1.c, M1.c1)")
    _require(wired or w * h >= int(round(tech.RULES["M1.d"] * 1e6)),
             f"Metal1 {m1_w} x {m1_h} um is under M1.d")
    _require(min(w, h) >= rule("M1.a"), f"Metal1 {m1_w} x {m1_h} um is under M1.a")
    return w, h


def poly_contact(m1_w=0.26, m1_h=0.36, wired=False):
    """GatPoly to Metal1 contact, centred on the origin.

    With wired set, the pad joins Metal1 wiring that meets M1.d, and only the
    enclosure and width rules apply to the pad itself.
    """
    w, h = _metal_pad(m1_w, m1_h, rule("Cnt.a"), wired)
    d = Drawing()
    c, p = rule("Cnt.a") // 2, rule("Cnt.a") // 2 + rule("Cnt.d")
    d.add("Cont", -c, -c, c, c)
    d.add("GatPoly", -p, -p, p, p)
    (x0, x1), (y0, y1) = _centred(w), _centred(h)
    d.add("Metal1", x0, y0, x1, y1)
    d.width, d.height = w, h
    return d


def via1(m1_w=0.21, m1_h=0.43, m2_w=0.2, m2_h=0.72):
    """Via1 with its Metal1 and Metal2 landings, centred on the origin."""
    for name, value in (("m1_w", m1_w), ("m1_h", m1_h), ("m2_w", m2_w), ("m2_h", m2_h)):
        _grid(name, value)
    w, h, w2, h2 = nm(m1_w), nm(m1_h), nm(m2_w), nm(m2_h)
    v = rule("V1.a")
    sides = sorted([w - v, h - v])
    _require(sides[0] >= 2 * rule("V1.c") and sides[1] >= 2 * rule("V1.c1"),
             f"Metal1 {m1_w} x {m1_h} um does not enclose Via1 (V1.c, V1.c1)")
    _require(min(w, h) >= rule("M1.a"), f"Metal1 {m1_w} x {m1_h} um is under M1.a")
    _require(w * h >= int(round(tech.RULES["M1.d"] * 1e6)), f"Metal1 {m1_w} x {m1_h} um is under M1.d")
    _require(w2 >= rule("M2.a"), f"Metal2 width {m2_w} um is under M2.a")
    _require(w2 * h2 >= int(round(tech.RULES["M2.d"] * 1e6)), f"Metal2 {m2_w} x {m2_h} um is under M2.d")
    sides = sorted([w2 - v, h2 - v])
    _require(sides[0] >= 2 * rule("M2.c") and sides[1] >= 2 * rule("M2.c1"),
             f"Metal2 {m2_w} x {m2_h} um does not enclose Via1 (M2.c, M2.c1)")
    d = Drawing()
    for layer, (x0, x1), (y0, y1) in (("Via1", _centred(v), _centred(v)),
                                      ("Metal1", _centred(w), _centred(h)),
                                      ("Metal2", _centred(w2), _centred(h2))):
        d.add(layer, x0, y0, x1, y1)
    d.width, d.height = w, h
    return d


# ----------------------------------------------------------------------------
# NWell and substrate ties
# ----------------------------------------------------------------------------

def tie(kind, length, width=0.30, pitch=0.0):
    """A row of contacts in Activ: an NWell tie (n) or a substrate tie (p).

    The Activ is centred on the origin and runs along x. A pitch of 0 packs
    the contacts; a rail tie uses the site pitch so that the contacts of
    cells that share a rail coincide.
    """
    _require(kind in ("n", "p"), f"kind must be 'n' or 'p', got {kind!r}")
    _grid("length", length)
    _grid("width", width)
    ln, wn = nm(length), nm(width)
    _require(wn >= rule("Act.a") and ln >= rule("Act.a"), f"tie {length} x {width} um is under Act.a")
    _require(contacts_in(wn) >= 1 and contacts_in(ln) >= 1,
             f"tie {length} x {width} um is too small for a contact")
    _require(ln * wn >= int(tech.RULES["Act.d"] * 1e6), f"tie {length} x {width} um is under Act.d")
    _grid("pitch", pitch)
    _require(pitch == 0 or nm(pitch) >= rule("Cnt.a") + rule("Cnt.b"), f"pitch {pitch} um is under Cnt.a + Cnt.b")
    d = Drawing()
    x0, y0 = _centred(ln)[0], _centred(wn)[0]
    d.add("Activ", x0, y0, x0 + ln, y0 + wn)
    cy = -rule("Cnt.a") // 2
    xs = contact_run(x0, x0 + ln, "center", nm(pitch))
    for x in xs:
        d.add("Cont", x, cy, x + rule("Cnt.a"), cy + rule("Cnt.a"))
    mx0, mx1 = xs[0] - rule("M1.c1"), xs[-1] + rule("Cnt.a") + rule("M1.c1")
    grow = max(0, _least_length(mx1 - mx0) - rule("Cnt.a")) // 2
    d.add("Metal1", mx0, cy - grow, mx1, cy + rule("Cnt.a") + grow)
    if kind == "n":
        e = rule("NW.e")
        d.add("NWell", x0 - e, y0 - e, x0 + ln + e, y0 + wn + e)
    else:
        e = max(rule("pSD.c1"), rule("Cnt.g2") - rule("Cnt.c"))
        d.add("pSD", x0 - e, y0 - e, x0 + ln + e, y0 + wn + e)
    d.width, d.height = ln, wn
    return d
