# ============================================================================
# test_lef.py : LEF abstracts of good and faulty slice layouts
# ============================================================================

import pathlib

import klayout.db as db
import pytest

from garc import lef, tech
from garc.frame import Slice
from garc.lef import LefError

CASES   = pathlib.Path(__file__).resolve().parent / "cases"
SAMPLE  = "garc_sample_2"
VERILOG = CASES / f"{SAMPLE}.v"
SITES   = 3


def miss(reason):
    return pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")


def sample(pins=("A", "Y")):
    """A bare three-site frame with signal pins on Metal2 tracks 0 and 2."""
    s = Slice(SAMPLE, SITES)
    for track, name in zip((0, 2), pins):
        s.pin(name, track, 840, 2520)
    return s


def pin_bar(track):
    x = tech.m2_track(track)
    return x - 130, 840, x + 130, 2520


def parse(text):
    """Size line and pins of a LEF macro, with PORT rectangles in nm."""
    size, pins, name = None, {}, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (tech.nm(float(words[1])), tech.nm(float(words[3])))
        elif words[0] == "PIN":
            name = words[1]
            pins[name] = {"rects": []}
        elif name and words == ["END", name]:
            name = None
        elif name and words[0] in ("USE", "DIRECTION"):
            pins[name][words[0]] = words[1]
        elif name and words[0] == "RECT":
            pins[name]["rects"].append(tuple(tech.nm(float(v)) for v in words[1:5]))
    return size, pins


# ----------------------------------------------------------------------------
# Good builds
# ----------------------------------------------------------------------------

def test_endtap_macro_header(endtap):
    gds, verilog = endtap
    text = lef.write_lef(gds, "garc_endtap_1", verilog, "test")
    layout = db.Layout()
    layout.read(str(gds))
    boundary = db.Region(layout.cell("garc_endtap_1").begin_shapes_rec(
        layout.find_layer(*tech.LAYERS["prBoundary"]))).bbox()

    size, _ = parse(text)
    assert size == (boundary.width(), boundary.height())
    assert size[0] % tech.SITE_W == 0 and size[1] == tech.HEIGHT
    lines = {line.strip() for line in text.splitlines()}
    for line in ("MACRO garc_endtap_1", "CLASS CORE ;", "SITE CoreSite ;", "END garc_endtap_1"):
        assert line in lines, line


def test_endtap_ports_are_its_pin_shapes(endtap):
    gds, verilog = endtap
    _, pins = parse(lef.write_lef(gds, "garc_endtap_1", verilog, "test"))
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("garc_endtap_1")
    shapes = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["Metal1_pin"]))).merged()
    labels = cell.shapes(layout.find_layer(*tech.LAYERS["Metal1_lbl"]))

    assert set(pins) == {"H", "L", "VDD", "VSS"}
    for text in labels.each():
        name, point = text.text_string, db.Point(text.text_trans.disp)
        bar, = [shape.bbox() for shape in shapes.each() if shape.bbox().contains(point)]
        assert pins[name]["rects"] == [(bar.left, bar.bottom, bar.right, bar.top)], name
    assert pins["H"]["DIRECTION"] == pins["L"]["DIRECTION"] == "OUTPUT"
    assert pins["VDD"]["USE"] == "POWER" and pins["VSS"]["USE"] == "GROUND"


def test_sample_ports_equal_pin_bars(tmp_path):
    s = sample()
    gds = s.write(tmp_path / f"{SAMPLE}.gds")
    size, pins = parse(lef.write_lef(gds, SAMPLE, VERILOG, "test"))

    assert size == (SITES * tech.SITE_W, tech.HEIGHT)
    assert pins["A"]["rects"] == [pin_bar(0)] and pins["A"]["DIRECTION"] == "INPUT"
    assert pins["Y"]["rects"] == [pin_bar(2)] and pins["Y"]["DIRECTION"] == "OUTPUT"
    for name in ("A", "Y", "VDD", "VSS"):
        assert pins[name]["rects"] == [s.pins[name]], name
    assert pins["A"]["USE"] == pins["Y"]["USE"] == "SIGNAL"
    assert pins["VDD"]["USE"] == "POWER" and pins["VSS"]["USE"] == "GROUND"


def test_main_writes_the_lef(endtap, tmp_path, capsys):
    gds, verilog = endtap
    out = tmp_path / "lef" / "garc_endtap_1.lef"
    status = lef.main(["garc_endtap_1", "--gds", str(gds), "--verilog", str(verilog), "--out", str(out)])
    assert status == 0 and capsys.readouterr().err == ""
    assert "MACRO garc_endtap_1" in out.read_text()


# ----------------------------------------------------------------------------
# Faulty inputs
# ----------------------------------------------------------------------------

def refused(gds, verilog=VERILOG, cell=SAMPLE):
    with pytest.raises(LefError) as error:
        lef.write_lef(gds, cell, verilog, "test")
    return str(error.value)


def test_missing_gds(tmp_path):
    assert "cannot read GDS" in refused(tmp_path / "absent.gds")


def test_text_file_named_gds(tmp_path):
    gds = tmp_path / f"{SAMPLE}.gds"
    gds.write_text("this is not a stream file\n")
    assert "cannot read GDS" in refused(gds)


def test_unknown_cell(tmp_path):
    gds = sample().write(tmp_path / f"{SAMPLE}.gds")
    assert "has no cell garc_nothing_1" in refused(gds, cell="garc_nothing_1")


def test_missing_pin_label(tmp_path):
    gds = sample(pins=("A",)).write(tmp_path / f"{SAMPLE}.gds")
    assert "no pin label for Y" in refused(gds)


def test_label_off_every_pin_shape(tmp_path):
    s = sample(pins=("A",))
    s.box("Metal1", *pin_bar(2))
    s.box("Metal1_pin", *pin_bar(2))
    s.label("Y", tech.m2_track(1), 1680)
    gds = s.write(tmp_path / f"{SAMPLE}.gds")
    assert "label Y at 720,1680 lies on no Metal1 pin shape" in refused(gds)


def test_label_of_no_port(tmp_path):
    s = sample()
    s.label("Z", tech.m2_track(0), 1000)
    gds = s.write(tmp_path / f"{SAMPLE}.gds")
    assert "labels Z are not ports" in refused(gds)


def test_pin_shape_off_metal1(tmp_path):
    s = sample(pins=("A",))
    s.box("Metal1_pin", *pin_bar(2))
    s.label("Y", tech.m2_track(2), 1680)
    gds = s.write(tmp_path / f"{SAMPLE}.gds")
    assert "pin Y has pin shapes outside drawn Metal1" in refused(gds)


@pytest.mark.parametrize("box, message", [
    ((0, 0, 1000, tech.HEIGHT),              "not whole CoreSites"),
    ((0, 0, SITES * tech.SITE_W, 3800),      "not whole CoreSites"),
    ((10, 0, SITES * tech.SITE_W + 10, tech.HEIGHT), "origin"),
], ids=["width", "height", "origin"])
def test_boundary_off_the_site_grid(tmp_path, box, message):
    s = sample()
    s.cell.shapes(tech.layer(s.layout, "prBoundary")).clear()
    s.box("prBoundary", *box)
    gds = s.write(tmp_path / f"{SAMPLE}.gds")
    assert message in refused(gds)


def test_foreign_database_unit(tmp_path):
    s = sample()
    s.layout.dbu = 0.0005
    gds = s.write(tmp_path / f"{SAMPLE}.gds")
    assert "database unit" in refused(gds)


@pytest.mark.parametrize("verilog, message", [
    pytest.param(CASES / "absent.v",        "cannot read Verilog",          id="missing"),
    pytest.param(CASES / "garbled.v",       "has no module garc_sample_2",  id="garbled"),
    pytest.param(CASES / "other_module.v",  "has no module garc_sample_2",  id="other-module"),
    pytest.param(CASES / "no_direction.v",  "ports without a direction: Y", id="no-direction"),
])
def test_faulty_verilog(tmp_path, verilog, message):
    gds = sample().write(tmp_path / f"{SAMPLE}.gds")
    assert message in refused(gds, verilog=verilog)


def test_binary_verilog(tmp_path):
    gds = sample().write(tmp_path / f"{SAMPLE}.gds")
    verilog = tmp_path / f"{SAMPLE}.v"
    verilog.write_bytes(b"\xff\xfe\x00\x9cmodule\x00\x81")
    assert "Verilog" in refused(gds, verilog=verilog)


# ----------------------------------------------------------------------------
# Command line errors
# ----------------------------------------------------------------------------

def run(tmp_path, capsys, gds, verilog, cell=SAMPLE):
    out = tmp_path / "out" / f"{cell}.lef"
    status = lef.main([cell, "--gds", str(gds), "--verilog", str(verilog), "--out", str(out)])
    return status, capsys.readouterr().err, out.exists()


def test_main_missing_gds(tmp_path, capsys):
    status, err, written = run(tmp_path, capsys, tmp_path / "absent.gds", VERILOG)
    assert (status, written) == (1, False)
    assert err.startswith("lef: error: cannot read GDS")


def test_main_unknown_cell(tmp_path, capsys):
    gds = sample().write(tmp_path / f"{SAMPLE}.gds")
    status, err, written = run(tmp_path, capsys, gds, VERILOG, cell="garc_nothing_1")
    assert (status, written) == (1, False)
    assert err.startswith("lef: error:") and "has no cell garc_nothing_1" in err


def test_main_missing_label(tmp_path, capsys):
    gds = sample(pins=("A",)).write(tmp_path / f"{SAMPLE}.gds")
    status, err, written = run(tmp_path, capsys, gds, VERILOG)
    assert (status, written) == (1, False)
    assert err.startswith("lef: error:") and "no pin label for Y" in err


def test_main_binary_verilog(tmp_path, capsys):
    gds = sample().write(tmp_path / f"{SAMPLE}.gds")
    verilog = tmp_path / f"{SAMPLE}.v"
    verilog.write_bytes(b"\xff\xfe\x00\x9cmodule\x00\x81")
    status, err, written = run(tmp_path, capsys, gds, verilog)
    assert (status, written) == (1, False)
    assert err.startswith("lef: error:")


def test_ansi_header(tmp_path):
    verilog = tmp_path / f"{SAMPLE}.v"
    verilog.write_text(f"module {SAMPLE} (input A, output Y);\n  assign Y = A;\nendmodule\n")
    assert lef.read_directions(verilog, SAMPLE) == {"A": "INPUT", "Y": "OUTPUT"}


def test_ansi_header_without_direction(tmp_path):
    verilog = tmp_path / f"{SAMPLE}.v"
    verilog.write_text(f"module {SAMPLE} (A, output Y);\nendmodule\n")
    with pytest.raises(lef.LefError, match="no direction"):
        lef.read_directions(verilog, SAMPLE)
