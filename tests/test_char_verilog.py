# ============================================================================
# test_char_verilog.py : grid point and specify delays of the models
# ============================================================================

import re

import pytest

from garc import tech
from garc.char import CharError, arcs, function, liberty, verilog
from tests.test_char_liberty import CONSTRAINT, FLOP, HOLD, PULSE, TT

TYPICAL = tech.ROOT / "lib" / "garc_tt_1p20V_25C.lib"
MODELS  = sorted((tech.ROOT / "verilog").glob("*.v"))
SIZE    = (len(arcs.SLEWS), len(arcs.LOADS))
ARC     = ("A", "Y")

MUX = """`timescale 1ns / 1ps

module garc_x_1 (CI, P, G, CO);
  input  CI;
  input  P;
  input  G;
  output CO;

  assign CO = CI ? P : G;
endmodule
"""


def table(rows):
    return {"index_1": list(arcs.SLEWS[:len(rows)]), "index_2": list(arcs.LOADS[:len(rows[0])]), "values": rows}


def diagonal():
    """Typical delays of i + j at grid point (i, j)."""
    return table([[float(i + j) for j in range(SIZE[1])] for i in range(SIZE[0])])


def spread(first, second):
    """A corner table of two entries."""
    return table([[first, second]])


def arc_tables(rise, fall=None):
    return {"cell_rise": rise, "cell_fall": fall or rise}


# ----------------------------------------------------------------------------
# Grid point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, point", [
    pytest.param(0.0, 100.0, (1, 1), id="first"),
    pytest.param(100.0, 0.0, (1, 1), id="high-entry-first"),
    pytest.param(3.0, 3.0,   (2, 1), id="before-its-mirror"),
    pytest.param(5.0, 6.0,   (3, 3), id="third"),
])
def test_first_preferred_point_that_fits(first, second, point):
    typical = {"garc_x_1": {ARC: arc_tables(diagonal())}}
    assert verilog.grid_point(typical, [{"garc_x_1": {ARC: arc_tables(spread(first, second))}}]) == point


WIDE   = arc_tables(spread(0.0, 100.0))
NARROW = arc_tables(spread(3.0, 100.0))     # holds 4 at (2, 2), not 2 at (1, 1)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")], ids=["misfit-second", "misfit-first"])
def test_misfit_arc_in_either_order(order):
    corner = {"garc_x_1": {("A", "Y"): WIDE, ("B", "Y"): NARROW}}
    typical = {"garc_x_1": {(pin, "Y"): arc_tables(diagonal()) for pin in order}}
    assert verilog.grid_point(typical, [corner]) == (2, 2)


@pytest.mark.parametrize("order", [(WIDE, NARROW), (NARROW, WIDE)], ids=["misfit-second", "misfit-first"])
def test_misfit_corner_in_either_order(order):
    typical = {"garc_x_1": {ARC: arc_tables(diagonal())}}
    corners = [{"garc_x_1": {ARC: tables}} for tables in order]
    assert verilog.grid_point(typical, corners) == (2, 2)


def test_misfit_fall_only():
    typical = {"garc_x_1": {ARC: arc_tables(diagonal())}}
    corner = {"garc_x_1": {ARC: {"cell_rise": WIDE["cell_rise"], "cell_fall": NARROW["cell_fall"]}}}
    assert verilog.grid_point(typical, [corner]) == (2, 2)


def test_table_smaller_than_preferred_point():
    small = table([[0.5], [0.6]])
    with pytest.raises(CharError, match="grid point \\(1, 1\\) lies outside the table of garc_x_1 A to Y"):
        verilog.grid_point({"garc_x_1": {ARC: arc_tables(small)}}, [{"garc_x_1": {ARC: WIDE}}])


def test_no_preferred_point_fits():
    typical = {"garc_x_1": {ARC: arc_tables(diagonal())}}
    corner = {"garc_x_1": {ARC: arc_tables(spread(20.0, 30.0))}}
    with pytest.raises(CharError, match="no preferred grid point"):
        verilog.grid_point(typical, [corner])


def test_arc_missing_at_another_corner():
    typical = {"garc_x_1": {ARC: arc_tables(diagonal())}}
    with pytest.raises(CharError, match="arc A to Y is missing at another corner"):
        verilog.grid_point(typical, [{"garc_x_1": {("B", "Y"): WIDE}}])


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def write_model(tmp_path, arcs_of_cell, source=MUX):
    path = tmp_path / "garc_x_1.v"
    path.write_text(source)
    return verilog.model("garc_x_1", path, arcs_of_cell, (1, 1), "nokit", arcs.SLEWS, arcs.LOADS)


def test_rise_and_fall_in_order(tmp_path):
    rise = [[0.1 * (i + j) for j in range(SIZE[1])] for i in range(SIZE[0])]
    fall = [[0.1 * (i + j) + 0.004 for j in range(SIZE[1])] for i in range(SIZE[0])]
    rise[1][1], fall[1][1] = 0.203, 0.207
    text = write_model(tmp_path, {("P", "CO"): arc_tables(table(fall)), ("CI", "CO"): arc_tables(table(rise), table(fall))})
    assert "    (CI => CO) = (0.203, 0.207);\n    (P => CO) = (0.207, 0.207);\n  endspecify\nendmodule\n" in text
    assert "// Delays at input slew 0.0966 ns and load 0.0234 pF." in text
    assert "`timescale 1ns / 1ps" in text and "assign CO = CI ? P : G;" in text


def test_model_without_arcs(tmp_path):
    text = write_model(tmp_path, {})
    assert "// The cell has no timing arc." in text
    assert "specify" not in text


@pytest.mark.parametrize("source, message", [
    pytest.param(None,                                                   "cannot read Verilog",              id="missing"),
    pytest.param(MUX.replace("garc_x_1", "garc_y_1"),                    "has no module garc_x_1",           id="other-module"),
    pytest.param(MUX.replace("endmodule", "  specify\n  endspecify\nendmodule"), "already has a specify block", id="specify"),
])
def test_behaviour_refused(tmp_path, source, message):
    path = tmp_path / "garc_x_1.v"
    if source is not None:
        path.write_text(source)
    with pytest.raises(CharError, match=message):
        verilog.behaviour(path, "garc_x_1")


# ----------------------------------------------------------------------------
# Liberty arcs
# ----------------------------------------------------------------------------

def test_delay_arcs_skip_conditional_timing():
    found = verilog.delay_arcs(liberty.read(TYPICAL))
    assert sorted(found["garc_csmux_1"]) == [("CI", "CO"), ("G", "CO"), ("P", "CO")]
    assert found["garc_endtap_1"] == {}


TIMING  = 'library (nokit) {{\n  cell (garc_x_1) {{\n    pin (Y) {{\n      timing () {{\n{body}      }}\n    }}\n  }}\n}}\n'
RELATED = '        related_pin : "A";\n'
RISE    = '        cell_rise (t) {\n          index_1 ("1");\n          index_2 ("1");\n          values ("1");\n        }\n'
FALL    = RISE.replace("cell_rise", "cell_fall")
NEXT    = "      }\n      timing () {\n"


@pytest.mark.parametrize("body, message", [
    pytest.param(RISE + FALL,                                          "has no related_pin",             id="no-related-pin"),
    pytest.param(RELATED + RISE,                                       "has 0 cell_fall tables",         id="no-fall"),
    pytest.param(RELATED + RISE * 2 + FALL,                            "has 2 cell_rise tables",         id="two-rise"),
    pytest.param(RELATED + RISE + FALL + NEXT + RELATED + RISE + FALL, "two timing groups without when", id="two-timings"),
])
def test_delay_arcs_refused(body, message):
    with pytest.raises(CharError, match=message):
        verilog.delay_arcs(liberty.parse(TIMING.format(body=body)))


# ----------------------------------------------------------------------------
# Committed models
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical():
    return verilog.delay_arcs(liberty.read(TYPICAL))


@pytest.mark.parametrize("path", MODELS, ids=[path.stem for path in MODELS])
def test_committed_delays_are_library_entries(path, typical):
    text = path.read_text()
    cell = path.stem
    header = re.search(r"^// Delays at input slew (\S+) ns and load (\S+) pF\.$", text, re.M)
    specified = {(related, output): (rise, fall) for related, output, rise, fall
                 in re.findall(r"^\s+\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);$", text, re.M)}
    # flip-flop arcs: a clock edge with both delays, a clear with its fall only
    specified.update({(related, output): (rise, fall) for related, output, rise, fall in re.findall(
        r"^\s+\((?:posedge|negedge) (\w+) => \((\w+) \+: [^)]*\)\) = \(([-\d.]+), ([-\d.]+)\);$", text, re.M)})
    specified.update({(related, output): (None, fall) for related, output, fall in re.findall(
        r"^\s+\((?:posedge|negedge) (\w+) => \((\w+) \+: [^)]*\)\) = ([-\d.]+);$", text, re.M)})
    if not typical[cell]:
        assert header is None and not specified and "// The cell has no timing arc." in text
        return

    slew, load = float(header.group(1)), float(header.group(2))
    assert set(specified) == set(typical[cell])
    for arc, (rise, fall) in specified.items():
        tables = typical[cell][arc]
        first = tables.get("cell_rise", tables["cell_fall"])
        i, j = first["index_1"].index(slew), first["index_2"].index(load)
        if rise is None:
            assert "cell_rise" not in tables
        else:
            assert rise == f"{tables['cell_rise']['values'][i][j]:.3f}"
        assert fall == f"{tables['cell_fall']['values'][i][j]:.3f}"



# ----------------------------------------------------------------------------
# Flip-flop models
# ----------------------------------------------------------------------------


TOGGLE = """`timescale 1ns / 1ps

module garc_y_1 (CK, T, RST_N, Q);
  input  CK;
  input  T;
  input  RST_N;
  output Q;
  reg    Q;

  always @(posedge CK or negedge RST_N)
    if (!RST_N)
      Q <= 1'b0;
    else
      Q <= Q ^ T;
endmodule
"""


def flop_library(scale=1.0):
    data = {**FLOP, "inputs": {name: {**entry, "constraints": [
        {key: ([[value * scale for value in row] for row in table] if key.endswith("constraint") else table)
         for key, table in group.items()} for group in entry["constraints"]]} for name, entry in FLOP["inputs"].items()}}
    return liberty.parse(liberty.write(TT, [data], "nokit"))


def test_delay_arcs_of_a_flip_flop():
    kinds = {}
    found = verilog.delay_arcs(flop_library(), kinds)["garc_y_1"]
    assert sorted(found) == [("CK", "Q"), ("RST_N", "Q")]
    assert sorted(found[("RST_N", "Q")]) == ["cell_fall"]
    assert kinds["garc_y_1"] == {("CK", "Q"): "rising_edge", ("RST_N", "Q"): "clear"}


def test_check_arcs_and_ff():
    library = flop_library()
    checks = verilog.check_arcs(library)["garc_y_1"]
    assert sorted(checks) == [("hold_rising", "T", "CK"), ("min_pulse_width", "CK", "CK"),
                              ("min_pulse_width", "RST_N", "RST_N"), ("recovery_rising", "RST_N", "CK"),
                              ("removal_rising", "RST_N", "CK"), ("setup_rising", "T", "CK")]
    assert sorted(checks[("min_pulse_width", "RST_N", "RST_N")]) == ["fall_constraint"]
    assert verilog.flops(library)["garc_y_1"]["names"] == ["IQ", "IQN"]


def test_unknown_delay_type():
    body = RELATED + '        timing_type : three_state_enable;\n' + RISE + FALL
    with pytest.raises(CharError, match="timing_type three_state_enable has no model"):
        verilog.delay_arcs(liberty.parse(TIMING.format(body=body)))


def test_check_without_table():
    body = RELATED + '        timing_type : setup_rising;\n'
    with pytest.raises(CharError, match="setup_rising against A has no table"):
        verilog.check_arcs(liberty.parse(TIMING.format(body=body)))


@pytest.mark.parametrize("scale, point", [
    pytest.param(1.0, (0, 0), id="same-tables"),
    pytest.param(1.5, (1, 1), id="slower-corner"),
])
def test_check_point_inside_every_corner(scale, point):
    typical = {"garc_y_1": verilog.check_arcs(flop_library())["garc_y_1"]}
    corner = verilog.check_arcs(flop_library(scale))
    assert verilog.grid_point(typical, [corner], verilog.CHECK_PREFERENCE) == point


@pytest.mark.parametrize("order", [(1.0, 1.5), (1.5, 1.0)], ids=["misfit-second", "misfit-first"])
def test_check_point_with_a_misfit_corner_in_either_order(order):
    typical = {"garc_y_1": verilog.check_arcs(flop_library())["garc_y_1"]}
    corners = [verilog.check_arcs(flop_library(scale)) for scale in order]
    assert verilog.grid_point(typical, corners, verilog.CHECK_PREFERENCE) == (1, 1)


@pytest.mark.parametrize("text, spelt", [
    pytest.param("IQ ^ T",           "Q ^ T",             id="toggle"),
    pytest.param("!(IQ & T) | D",    "~(Q & T) | D",      id="nand-or"),
    pytest.param("IQ' 1",            "~Q & 1'b1",         id="postfix-and-constant"),
])
def test_data_source_expression(text, spelt):
    found = verilog.expression(function.parse(text), {"IQ": "Q", "T": "T", "D": "D"})
    assert (found[1:-1] if found.startswith("(") else found) == spelt


@pytest.mark.parametrize("ff, functions, message", [
    pytest.param({"names": ["IQ"], "next_state": "IQ", "clear": "!R"}, {"Q": "IQ"}, "must name the state",
                 id="one-name"),
    pytest.param({"names": ["IQ", "IQN"], "next_state": "IQ", "clear": "!R"}, {"Q": "IQN"}, "no output shows",
                 id="no-output"),
    pytest.param({"names": ["IQ", "IQN"], "clear": "!R"}, {"Q": "IQ"}, "lacks next_state",
                 id="no-next-state"),
    pytest.param({"names": ["IQ", "IQN"], "next_state": "IQ", "clear": "!R & !S"}, {"Q": "IQ"}, "has no edge",
                 id="two-pin-clear"),
])
def test_flop_terms_refused(ff, functions, message):
    with pytest.raises(CharError, match=message):
        verilog.flop_terms("garc_y_1", ff, functions)


def test_flop_terms_of_a_high_clear():
    assert verilog.flop_terms("garc_y_1", {"names": ["IQ", "IQN"], "next_state": "IQ ^ T", "clear": "R"},
                              {"Q": "IQ"}) == ("Q ^ T", "posedge R")


def test_flip_flop_model(tmp_path):
    typical, corner = tmp_path / "typical.lib", tmp_path / "corner.lib"
    typical.write_text(liberty.write(TT, [FLOP], "nokit"))
    corner.write_text(liberty.write(TT, [FLOP], "nokit"))
    (tmp_path / "cells" / "garc_y_1").mkdir(parents=True)
    (tmp_path / "cells" / "garc_y_1" / "garc_y_1.v").write_text(TOGGLE)
    [path], point = verilog.write(["garc_y_1"], typical, [corner], tmp_path / "out", root=tmp_path)
    text = path.read_text()
    delay = 0.2 + 0.01 * point[0] + 0.001 * point[1]
    assert "// Timing checks at constrained slew 0.0186 ns and related slew 0.0186 ns." in text
    assert "\n".join([
        "  specify",
        f"    (posedge CK => (Q +: Q ^ T)) = ({delay:.3f}, {delay:.3f});",
        f"    (negedge RST_N => (Q +: 1'b0)) = {delay:.3f};",
        f"    $setuphold(posedge CK, posedge T, {CONSTRAINT[0][0]:.3f}, {HOLD[0][0]:.3f});",
        f"    $setuphold(posedge CK, negedge T, {CONSTRAINT[0][0]:.3f}, {HOLD[0][0]:.3f});",
        f"    $recrem(posedge RST_N, posedge CK, {CONSTRAINT[0][0]:.3f}, {HOLD[0][0]:.3f});",
        f"    $width(posedge CK, {PULSE[0][0]:.3f});",
        f"    $width(negedge CK, {PULSE[0][0]:.3f});",
        f"    $width(negedge RST_N, {PULSE[0][0]:.3f});",
        "  endspecify",
        "endmodule",
    ]) in text
