# ============================================================================
# test_pcells.py : rule limits and geometry of the garc PCells
# ============================================================================

import klayout.db as db
import pytest

from garc import pcells, tech
from garc.pcells import geometry
from garc.pcells.geometry import PCellError
from garc.tech import rule

M1_AREA = int(round(tech.RULES["M1.d"] * 1e6))
GRID    = tech.nm(tech.GRID)

mos          = geometry.mos
poly_contact = geometry.poly_contact
via1         = geometry.via1
tie          = geometry.tie


def boxes(drawing, layer):
    return [box for box in drawing.boxes if box.layer == layer]


def area(box):
    return (box.x1 - box.x0) * (box.y1 - box.y0)


def miss(reason):
    return pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")


# ----------------------------------------------------------------------------
# Rule limits
# ----------------------------------------------------------------------------

PAST_LIMIT = [
    # sg13_lv_nmos and sg13_lv_pmos
    pytest.param(mos, dict(kind="n", w=0.145, nf=2, sd="uuu"), r"Act\.a",           id="mos-w-Act.a"),
    pytest.param(mos, dict(kind="n", w=0.295),                 r"Cnt\.a \+ 2 Cnt\.c", id="mos-w-contact"),
    pytest.param(mos, dict(kind="p", w=0.295, sd="cu"),        r"Cnt\.a \+ 2 Cnt\.c", id="mos-w-one-contact"),
    pytest.param(mos, dict(kind="n", w=0.205, sd="uu"),        r"Act\.d",           id="mos-w-Act.d"),
    pytest.param(mos, dict(kind="n", w=10.005),                r"^w = 10\.005",     id="mos-w-max"),
    pytest.param(mos, dict(kind="n", w=0.5, l=0.125),          r"Gat\.a",           id="mos-l-Gat.a"),
    pytest.param(mos, dict(kind="n", w=0.5, l=0.135),          r"^l = 0\.135",      id="mos-l-drawn"),
    pytest.param(mos, dict(kind="n", w=0.5, nf=0),             r"^nf ",             id="mos-nf-zero"),
    pytest.param(mos, dict(kind="n", w=0.5, nf=2, sd="cc"),    r"^sd ",             id="mos-sd-short"),
    pytest.param(mos, dict(kind="n", w=0.5, nf=1, sd="ccc"),   r"^sd ",             id="mos-sd-long"),
    pytest.param(mos, dict(kind="n", w=0.5, nf=2, sd="cxc"),   r"^sd ",             id="mos-sd-letter"),
    pytest.param(mos, dict(kind="x", w=0.5),                   r"^kind ",           id="mos-kind"),
    pytest.param(mos, dict(kind="n", w=0.5, anchor="middle"),  r"^anchor ",         id="mos-anchor"),

    # poly_contact
    pytest.param(poly_contact, dict(m1_w=0.16, m1_h=0.56),   r"M1\.d",           id="poly-M1.d"),
    pytest.param(poly_contact, dict(m1_w=0.155, m1_h=0.6),   r"M1\.c",           id="poly-M1.c"),

    # via1
    pytest.param(via1, dict(m1_w=0.205, m1_h=0.44),          r"V1\.c",           id="via1-V1.c"),
    pytest.param(via1, dict(m1_w=0.21, m1_h=0.285),          r"V1\.c1",          id="via1-V1.c1"),
    pytest.param(via1, dict(m1_w=0.21, m1_h=0.425),          r"M1\.d",           id="via1-M1.d"),
    pytest.param(via1, dict(m2_w=0.195),                     r"M2\.a",           id="via1-M2.a"),
    pytest.param(via1, dict(m2_h=0.715),                     r"M2\.d",           id="via1-M2.d"),

    # ntap and ptap
    pytest.param(tie, dict(kind="p", length=0.5, width=0.295),  r"contact",      id="tie-width-contact"),
    pytest.param(tie, dict(kind="n", length=0.295, width=0.5),  r"contact",      id="tie-length-contact"),
    pytest.param(tie, dict(kind="p", length=0.5, width=0.145),  r"Act\.a",       id="tie-Act.a"),
    pytest.param(tie, dict(kind="p", length=0.405, width=0.3),  r"Act\.d",       id="tie-Act.d"),
    pytest.param(tie, dict(kind="p", length=1.0, pitch=0.335),  r"Cnt\.a \+ Cnt\.b", id="tie-pitch"),
    pytest.param(tie, dict(kind="x", length=0.5),               r"^kind ",       id="tie-kind"),
]

AT_LIMIT = [
    pytest.param(mos, dict(kind="n", w=0.15, nf=2, sd="uuu"), id="mos-w-Act.a"),
    pytest.param(mos, dict(kind="n", w=0.30),                 id="mos-w-contact"),
    pytest.param(mos, dict(kind="p", w=0.30, sd="cu"),        id="mos-w-one-contact"),
    pytest.param(mos, dict(kind="n", w=0.21, sd="uu"),        id="mos-w-Act.d"),
    pytest.param(mos, dict(kind="n", w=10.0),                 id="mos-w-max"),
    pytest.param(mos, dict(kind="p", w=0.5, l=0.13),          id="mos-l-Gat.a"),
    pytest.param(mos, dict(kind="n", w=0.5, nf=1),            id="mos-nf-one"),
    pytest.param(mos, dict(kind="n", w=0.5, nf=2, sd="ccc"),  id="mos-sd-length"),
    pytest.param(mos, dict(kind="n", w=0.5, nf=2, sd="cuc"),  id="mos-sd-letters"),
    pytest.param(poly_contact, dict(m1_w=0.16, m1_h=0.565),   id="poly-M1.d-M1.c"),
    pytest.param(via1, dict(m1_w=0.21, m1_h=0.43),            id="via1-V1.c-V1.c1-M1.d"),
    pytest.param(via1, dict(m2_w=0.2, m2_h=0.72),             id="via1-M2.a-M2.d"),
    pytest.param(tie, dict(kind="p", length=0.5, width=0.3),  id="tie-width-contact"),
    pytest.param(tie, dict(kind="n", length=0.41, width=0.3), id="tie-length-contact-Act.d"),
    pytest.param(tie, dict(kind="p", length=1.0, pitch=0.34), id="tie-pitch"),
]

OFF_GRID = [
    pytest.param(mos, dict(kind="n", w=0.1234),  "w",      id="mos-w"),
    pytest.param(mos, dict(kind="n", w=0.5001),  "w",      id="mos-w-fine"),
    pytest.param(mos, dict(kind="n", w=0.5, l=0.1234), "l", id="mos-l"),
    pytest.param(poly_contact, dict(m1_w=0.1234), "m1_w",   id="poly-m1_w"),
    pytest.param(poly_contact, dict(m1_h=0.1234), "m1_h",   id="poly-m1_h"),
    pytest.param(via1, dict(m1_w=0.1234),        "m1_w",   id="via1-m1_w"),
    pytest.param(via1, dict(m1_h=0.1234),        "m1_h",   id="via1-m1_h"),
    pytest.param(via1, dict(m2_w=0.2234),        "m2_w",   id="via1-m2_w"),
    pytest.param(via1, dict(m2_h=0.7234),        "m2_h",   id="via1-m2_h"),
    pytest.param(tie, dict(kind="p", length=0.1234), "length", id="tie-length"),
    pytest.param(tie, dict(kind="p", length=0.5, width=0.3234), "width", id="tie-width"),
    pytest.param(tie, dict(kind="p", length=1.0, pitch=0.4834), "pitch", id="tie-pitch"),
]


@pytest.mark.parametrize("function, params, message", PAST_LIMIT)
def test_past_limit_is_refused(function, params, message):
    with pytest.raises(PCellError, match=message):
        function(**params)


@pytest.mark.parametrize("function, params", AT_LIMIT)
def test_at_limit_is_accepted(function, params):
    drawing = function(**params)
    assert drawing.boxes


@pytest.mark.parametrize("function, params, name", OFF_GRID)
def test_off_grid_value_is_refused(function, params, name):
    with pytest.raises(PCellError, match=rf"^{name} = .* grid"):
        function(**params)


# ----------------------------------------------------------------------------
# Transistor geometry
# ----------------------------------------------------------------------------

def test_contacted_gate_pitch():
    gates = mos("n", 0.5, nf=2, sd="ccc").gates
    assert gates[1][0] - gates[0][0] == rule("Gat.a") + 2 * rule("Cnt.f") + rule("Cnt.a")


def test_uncontacted_gate_pitch():
    gates = mos("n", 0.5, nf=2, sd="cuc").gates
    assert gates[1][0] - gates[0][0] == rule("Gat.a") + rule("Gat.b")


@pytest.mark.parametrize("kind, w, nf, sd", [("n", 0.5, 1, "cc"), ("p", 0.8, 3, "cucu")])
def test_gate_poly_extends_past_activ(kind, w, nf, sd):
    drawing = mos(kind, w, nf=nf, sd=sd)
    activ, = boxes(drawing, "Activ")
    polys = boxes(drawing, "GatPoly")
    assert len(polys) == nf
    for poly in polys:
        assert poly.y0 == activ.y0 - rule("Gat.c")
        assert poly.y1 == activ.y1 + rule("Gat.c")


@pytest.mark.parametrize("kind, w, nf, sd, anchor", [
    ("n", 0.30, 1, "cc",   "low"),
    ("p", 0.30, 2, "ccc",  "high"),
    ("n", 0.66, 1, "cc",   "center"),
    ("p", 1.00, 3, "cucc", "low"),
    ("n", 2.00, 2, "cuc",  "center"),
])
def test_contact_columns_meet_metal1_area(kind, w, nf, sd, anchor):
    drawing = mos(kind, w, nf=nf, sd=sd, anchor=anchor)
    metal = boxes(drawing, "Metal1")
    assert len(metal) == sd.count("c")
    for box in metal:
        assert area(box) >= M1_AREA
        assert box.x1 - box.x0 >= rule("M1.a")


def test_contacts_keep_clear_of_gates():
    drawing = mos("n", 1.0, nf=2, sd="ccc")
    activ, = boxes(drawing, "Activ")
    for cut in boxes(drawing, "Cont"):
        assert cut.x0 - activ.x0 >= rule("Cnt.c") and activ.x1 - cut.x1 >= rule("Cnt.c")
        assert cut.y0 - activ.y0 >= rule("Cnt.c") and activ.y1 - cut.y1 >= rule("Cnt.c")
        for left, right in drawing.gates:
            assert cut.x1 + rule("Cnt.f") <= left or right + rule("Cnt.f") <= cut.x0


def test_pmos_has_psd_around_it():
    drawing = mos("p", 0.5, nf=2, sd="cuc")
    activ, = boxes(drawing, "Activ")
    psd, = boxes(drawing, "pSD")
    assert activ.x0 - psd.x0 >= rule("pSD.c") and psd.x1 - activ.x1 >= rule("pSD.c")
    for left, right in drawing.gates:
        assert left - psd.x0 >= rule("pSD.i") and psd.x1 - right >= rule("pSD.i")
        assert activ.y0 - psd.y0 >= rule("pSD.i") and psd.y1 - activ.y1 >= rule("pSD.i")


def test_nmos_has_no_psd():
    assert not boxes(mos("n", 0.5, nf=2, sd="cuc"), "pSD")


# ----------------------------------------------------------------------------
# Tie geometry
# ----------------------------------------------------------------------------

def test_ntap_sits_in_nwell():
    drawing = tie("n", 1.92, width=0.3, pitch=0.48)
    activ, = boxes(drawing, "Activ")
    nwell, = boxes(drawing, "NWell")
    assert activ.x0 - nwell.x0 >= rule("NW.e") and nwell.x1 - activ.x1 >= rule("NW.e")
    assert activ.y0 - nwell.y0 >= rule("NW.e") and nwell.y1 - activ.y1 >= rule("NW.e")
    assert not boxes(drawing, "pSD")


def test_tie_contacts_follow_pitch():
    drawing = tie("p", 1.92, width=0.3, pitch=0.48)
    lefts = sorted(cut.x0 for cut in boxes(drawing, "Cont"))
    assert len(lefts) == 4
    assert {b - a for a, b in zip(lefts, lefts[1:])} == {480}
    assert boxes(drawing, "pSD") and not boxes(drawing, "NWell")


# ----------------------------------------------------------------------------
# Drawn sizes and grid
# ----------------------------------------------------------------------------

GRID_CASES = [
    pytest.param(lambda: mos("n", 0.66, nf=2, sd="cuc", anchor="center"), id="mos"),
    pytest.param(lambda: poly_contact(0.265, 0.36), id="poly-contact-odd"),
    pytest.param(lambda: via1(0.265, 0.43), id="via1-odd"),
    pytest.param(lambda: tie("p", 0.505), id="tie-odd"),
]


@pytest.mark.parametrize("draw", GRID_CASES)
def test_accepted_drawing_is_on_grid(draw):
    for box in draw().boxes:
        assert all(value % GRID == 0 for value in (box.x0, box.y0, box.x1, box.y1)), box


@pytest.mark.parametrize("m1_w, m1_h, m2_w, m2_h", [
    (0.21, 0.43, 0.2, 0.72),
    (0.265, 0.43, 0.205, 0.72),
])
def test_via1_is_drawn_at_the_size_asked(m1_w, m1_h, m2_w, m2_h):
    drawing = via1(m1_w, m1_h, m2_w, m2_h)
    metal1, = boxes(drawing, "Metal1")
    metal2, = boxes(drawing, "Metal2")
    assert (metal1.x1 - metal1.x0, metal1.y1 - metal1.y0) == (tech.nm(m1_w), tech.nm(m1_h))
    assert (metal2.x1 - metal2.x0, metal2.y1 - metal2.y0) == (tech.nm(m2_w), tech.nm(m2_h))


def test_poly_contact_is_drawn_at_the_size_asked():
    metal, = boxes(poly_contact(0.26, 0.36), "Metal1")
    assert (metal.x1 - metal.x0, metal.y1 - metal.y0) == (260, 360)


# ----------------------------------------------------------------------------
# place()
# ----------------------------------------------------------------------------

@pytest.fixture
def top():
    layout = db.Layout()
    layout.dbu = tech.DBU
    yield layout.create_cell("TOP")


def untouched(cell):
    layout = cell.layout()
    drawn = sum(cell.shapes(index).size() for index in layout.layer_indexes())
    return layout.cells() == 1 and cell.child_instances() == 0 and drawn == 0


@pytest.mark.parametrize("name, params, message", [
    pytest.param("sg13_lv_xmos", dict(w=0.5),                r"unknown PCell",      id="unknown-name"),
    pytest.param("sg13_lv_nmos", dict(w=0.5, width=0.5),     r"unknown parameters", id="unknown-parameter"),
    pytest.param("sg13_lv_pmos", dict(w=0.145),              r"Act\.a",             id="mos-rule"),
    pytest.param("poly_contact", dict(m1_w=0.16, m1_h=0.56), r"M1\.d",              id="poly-rule"),
    pytest.param("via1",         dict(m1_w=0.205),           r"V1\.c",              id="via1-rule"),
    pytest.param("ntap",         dict(length=0.5, width=0.295), r"contact",         id="tie-rule"),
])
def test_place_refuses_before_drawing(top, name, params, message):
    with pytest.raises(PCellError, match=message):
        pcells.place(top, name, 0, 0, **params)
    assert untouched(top)


def test_place_refuses_kind_against_name(top):
    with pytest.raises(PCellError, match=r"kind"):
        pcells.place(top, "sg13_lv_nmos", 0, 0, w=0.5, kind="p")
    assert untouched(top)


@pytest.mark.parametrize("name, params", [
    ("sg13_lv_nmos", dict(w=0.5, nf=2)),
    ("sg13_lv_pmos", dict(w=0.6, nf=2, sd="cuc", anchor="high")),
    ("poly_contact", dict()),
    ("via1",         dict()),
    ("ptap",         dict(length=1.92, width=0.3, pitch=0.48)),
])
def test_place_draws_the_returned_shapes(top, name, params):
    drawing = pcells.place(top, name, 1000, 2000, **params)
    layout = top.layout()
    assert top.child_instances() == 1
    for layer in {box.layer for box in drawing.boxes}:
        placed = db.Region(top.begin_shapes_rec(tech.layer(layout, layer)))
        expected = db.Region()
        for box in boxes(drawing, layer):
            expected.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        assert (placed ^ expected).is_empty(), layer


def test_place_contacts_every_region_by_default(top):
    drawing = pcells.place(top, "sg13_lv_nmos", 0, 0, w=0.5, nf=3)
    assert len(drawing.columns) == 4 and None not in drawing.columns


# ----------------------------------------------------------------------------
# Region lengths, single contacts and Metal1 growth
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("params, message", [
    pytest.param(dict(nf=2, sd="ccc", spans="0,0.375,0"), "contacted minimum",   id="inner-contacted"),
    pytest.param(dict(nf=2, sd="ccc", spans="0.335,0,0"), "contacted minimum",   id="end-contacted"),
    pytest.param(dict(nf=2, sd="cuc", spans="0,0.175,0"), "uncontacted minimum", id="inner-uncontacted"),
    pytest.param(dict(nf=2, sd="ucc", spans="0.225,0,0"), "uncontacted minimum", id="end-uncontacted"),
    pytest.param(dict(nf=2, sd="ccc", spans="0,0.4"),     "3 lengths",           id="count"),
    pytest.param(dict(nf=2, sd="ccc", spans="0,x,0"),     "not a number",        id="garbled"),
    pytest.param(dict(nf=2, sd="ccc", spans="0,0.4001,0"), "grid",               id="off-grid"),
    pytest.param(dict(nf=1, sd="cc", grow="up"),          "grow must be",        id="grow"),
    pytest.param(dict(nf=1, sd="c2"),                     "letters",             id="sd-letter"),
])
def test_region_options_past_limit_are_refused(params, message):
    with pytest.raises(PCellError, match=message):
        mos("n", 0.7, **params)


@pytest.mark.parametrize("params", [
    pytest.param(dict(nf=2, sd="ccc", spans="0,0.38,0"),    id="inner-contacted"),
    pytest.param(dict(nf=2, sd="ccc", spans="0.34,0,0.34"), id="end-contacted"),
    pytest.param(dict(nf=2, sd="cuc", spans="0,0.18,0"),    id="inner-uncontacted"),
    pytest.param(dict(nf=2, sd="ucu", spans="0.23,0,0.23"), id="end-uncontacted"),
])
def test_region_options_at_limit_are_accepted(params):
    assert mos("n", 0.7, **params).width == mos("n", 0.7, nf=2, sd=params["sd"]).width


def test_lengthened_region_centres_its_contacts():
    drawing = mos("n", 0.7, nf=2, sd="ccc", spans="0,0.60,0")
    left, right = drawing.gates
    column = drawing.columns[1]
    assert right[0] - left[1] == 600
    assert column[0] - left[1] == right[0] - column[1]


@pytest.mark.parametrize("anchor, keep", [("low", 0), ("high", -1)])
def test_single_contact_sits_at_the_anchor(anchor, keep):
    full = [b for b in boxes(mos("n", 1.2, sd="cc", anchor=anchor), "Cont") if b.x0 < 300]
    one = [b for b in boxes(mos("n", 1.2, sd="1c", anchor=anchor), "Cont") if b.x0 < 300]
    assert len(full) > 1 and len(one) == 1
    assert one[0] == sorted(full, key=lambda b: b.y0)[keep]


@pytest.mark.parametrize("grow", ["low", "high", "center"])
def test_short_column_grows_towards_its_side(grow):
    drawing = mos("n", 0.4, sd="cc", grow=grow)
    contact = min(boxes(drawing, "Cont"), key=lambda b: b.x0)
    column = drawing.columns[0]
    below, above = contact.y0 - column[2], column[3] - contact.y1
    assert (column[3] - column[2]) * rule("Cnt.a") >= M1_AREA
    expected = {"low": below > above, "high": above > below, "center": abs(above - below) <= 5}
    assert expected[grow]


def test_wired_column_keeps_to_its_contact():
    drawing = mos("n", 0.4, sd="cc", grow="none")
    contact = min(boxes(drawing, "Cont"), key=lambda b: b.x0)
    column = drawing.columns[0]
    assert (column[2], column[3]) == (contact.y0 - rule("M1.c1"), contact.y1 + rule("M1.c1"))
