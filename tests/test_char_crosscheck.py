# ============================================================================
# test_char_crosscheck.py : ngspice cross-check of Verilog, limits and leakage
# ============================================================================

import pathlib
import re
import subprocess
import sys

import pytest

from garc.char import CharError, crosscheck, liberty, search, spice
from garc.char.arcs import ramp

ROOT      = pathlib.Path(__file__).resolve().parent.parent
NETLISTS  = ROOT / "build" / "extracted"
CELLS     = (crosscheck.CELL, crosscheck.TIE, crosscheck.BIT)
MEASURED  = (0.1625, 0.1344)        # ns, SI=>SO rise and fall at tt
TABLE     = (0.162603, 0.134435)    # ns, Liberty cell_rise and cell_fall there
LOG       = "ngspice.log"

SUBCKTS = {
    crosscheck.CELL: ".subckt garc_csprop_1 SI Q C SO T VDD VSS\n.ends garc_csprop_1\n",
    crosscheck.TIE:  ".subckt garc_endtap_1 H L VDD VSS\n.ends garc_endtap_1\n",
    crosscheck.BIT:  ".subckt garc_cntbit_1 CK T RST_N Q VDD VSS\n.ends garc_cntbit_1\n",
}

VERILOG = """\
// Delays at input slew 0.0966 ns and load 0.0234 pF.
module garc_csprop_1 (SI, Q, C, SO, T);
  specify
    (Q => SO) = (0.165, 0.139);
    (SI => SO) = (0.163, 0.134);
  endspecify
endmodule
"""

TABLE_LIBERTY = """\
library (sample) {
  cell (garc_csprop_1) {
    pin (SO) {
      timing () {
        related_pin : "SI";
        cell_rise (delay_2x2) {
          index_1 ("1, 2");
          index_2 ("10, 20");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


ALL_CELLS   = ROOT / "tests" / "cases" / "crosscheck" / "all_cells.toml"
WITHOUT_BIT = ROOT / "tests" / "cases" / "crosscheck" / "without_bit.toml"


def run(argv, capsys, config=ALL_CELLS):
    """Exit code and printed text of the command, with the committed files found from any folder."""
    committed = ["--lib", str(ROOT / "lib"), "--verilog", str(ROOT / "verilog"),
                 "--benches", str(ROOT / "benches" / "crosscheck"), "--config", str(config)]
    code = crosscheck.main(committed + argv)
    return code, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_measure_and_print_lines_are_read():
    text = ("delay_rise          =  1.625470e-10 targ=  4.430470e-10 trig=  2.805000e-10\n"
            "leak_current = -1.90507e-11\n"
            "level_h = 1.200000e+00\n")
    found = crosscheck.figures(text, ("delay_rise", "leak_current", "level_h"), LOG)
    assert found == {"delay_rise": 1.62547e-10, "leak_current": -1.90507e-11, "level_h": 1.2}


def test_missing_figure_fails():
    with pytest.raises(CharError, match="delay_fall not printed"):
        crosscheck.figures("delay_rise = 1e-10\n", ("delay_rise", "delay_fall"), LOG)


def test_figure_printed_twice_fails():
    with pytest.raises(CharError, match="printed twice"):
        crosscheck.figures("delay_rise = 1e-10\ndelay_rise = 2e-10\n", ("delay_rise",), LOG)


@pytest.mark.parametrize("raw", ["abc", "nan", "inf", "1.6e-10.2", "$&delay_rise"])
def test_garbled_figure_fails(raw):
    with pytest.raises(CharError, match="delay_rise is not"):
        crosscheck.figures(f"delay_rise = {raw}\n", ("delay_rise",), LOG)


def test_empty_output_fails():
    with pytest.raises(CharError, match="not printed"):
        crosscheck.figures("", crosscheck.EDGE_FIGURES, LOG)


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("written, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_five_percent_edge(written, passed):
    assert crosscheck.within("figure", written, 1.0, 0.05).passed is passed


@pytest.mark.parametrize("measured", [0.0, -1.0, float("nan")])
def test_measured_value_not_positive_fails(measured):
    assert not crosscheck.within("figure", 1.0, measured, 0.05).passed


@pytest.mark.parametrize("measured", [MEASURED, MEASURED[::-1]])
def test_specify_pair_in_order_passes_and_swapped_fails(measured):
    written = tuple(round(value, 3) for value in measured)
    rows = crosscheck.specify_rows("tt", written, measured, measured, "positive_unate", "positive_unate")
    assert all(row.passed for row in rows)

    rows = crosscheck.specify_rows("tt", written[::-1], measured, measured, "positive_unate", "positive_unate")
    assert [row.passed for row in rows] == [False, False, False, False, True]


def test_specify_from_cell_fall_fails_against_liberty():
    rows = crosscheck.specify_rows("tt", (0.163, 0.134), TABLE[::-1], MEASURED, "positive_unate", "positive_unate")
    assert [row.passed for row in rows[2:4]] == [False, False]


def test_specify_rounding_edge():
    assert crosscheck.rounded("figure", 0.163, 0.1625001).passed
    assert not crosscheck.rounded("figure", 0.163, 0.1624).passed


def test_swapped_sense_fails():
    rows = crosscheck.specify_rows("tt", (0.163, 0.134), TABLE, MEASURED, "negative_unate", "positive_unate")
    assert not rows[-1].passed


@pytest.mark.parametrize("measured", [(2.129, 1.589), (1.589, 2.129)])
def test_limit_slews_in_order_pass_and_swapped_fail(measured):
    rows = crosscheck.limit_rows("ss", 2.5074, 0.3, measured, measured)
    assert all(row.passed for row in rows)

    rows = crosscheck.limit_rows("ss", 2.5074, 0.3, measured[::-1], measured)
    assert [row.passed for row in rows] == [True, True, False, False]


def test_slew_over_default_max_transition_fails():
    rows = crosscheck.limit_rows("ss", 2.5074, 0.6, (4.2, 3.1), (4.2, 3.1))
    assert [row.passed for row in rows] == [False, False, True, True]


@pytest.mark.parametrize("written, passed", [(22.86, True), (24.9, True), (25.2, False), (45.72, False), (11.43, False)])
def test_leakage_within_ten_percent(written, passed):
    assert crosscheck.leakage_rows("tt", written, 22.86)[0].passed is passed


@pytest.mark.parametrize("after_rise, after_fall, sense", [(1.2, 0.0, "positive_unate"), (0.0, 1.2, "negative_unate")])
def test_sense_from_levels(after_rise, after_fall, sense):
    assert crosscheck.settled_sense(after_rise, after_fall, 1.2) == sense


def test_unsettled_output_fails():
    with pytest.raises(CharError, match="not settled"):
        crosscheck.settled_sense(1.0, 0.0, 1.2)


# ----------------------------------------------------------------------------
# Files and benches
# ----------------------------------------------------------------------------

def test_verilog_point_and_delays_are_read(tmp_path):
    path = tmp_path / "garc_csprop_1.v"
    path.write_text(VERILOG)
    assert crosscheck.specify(path, "SI", "SO") == (0.0966, 0.0234, 0.163, 0.134)


@pytest.mark.parametrize("old, new", [
    ("// Delays at input slew 0.0966 ns and load 0.0234 pF.", ""),
    ("(SI => SO) = (0.163, 0.134);", ""),
    ("(0.163, 0.134)", "(0.163, x)"),
    ("(0.163, 0.134)", "(0.1:0.163:0.2, 0.134)"),
    ("load 0.0234 pF", "load 0 pF"),
])
def test_garbled_verilog_fails(tmp_path, old, new):
    path = tmp_path / "garc_csprop_1.v"
    path.write_text(VERILOG.replace(old, new))
    with pytest.raises(CharError):
        crosscheck.specify(path, "SI", "SO")


def test_table_entry_on_and_between_grid_points():
    group = liberty.parse(TABLE_LIBERTY)
    _, arc = crosscheck.timing(group, "garc_csprop_1", "SO", "SI")
    assert crosscheck.entry(arc, "cell_rise", 1, 10) == 1
    assert crosscheck.entry(arc, "cell_rise", 2, 20) == 4
    assert crosscheck.entry(arc, "cell_rise", 1.5, 15) == pytest.approx(2.5)
    with pytest.raises(CharError, match="outside"):
        crosscheck.entry(arc, "cell_rise", 2.5, 20)


def test_fill_refuses_missing_and_unused_values():
    assert crosscheck.fill("vdd @VDD@ @VDD@", {"VDD": 1.2}, "bench") == "vdd 1.2 1.2"
    with pytest.raises(CharError, match="no value for VDD"):
        crosscheck.fill("vdd @VDD@", {}, "bench")
    with pytest.raises(CharError, match="no placeholder for TEMP"):
        crosscheck.fill("vdd @VDD@", {"VDD": 1.2, "TEMP": 25}, "bench")


def test_benches_hold_every_placeholder():
    benches = ROOT / "benches" / "crosscheck"
    edges = {"MODELS", "PROCESS", "TEMP", "VDD", "NETLIST", "SLEW", "LOAD"}
    assert set(crosscheck.PLACEHOLDER.findall((benches / crosscheck.EDGES).read_text())) == edges
    assert set(crosscheck.PLACEHOLDER.findall((benches / crosscheck.LEAKAGE).read_text())) == edges - {"SLEW", "LOAD"}


def test_netlist_with_other_port_order_fails(tmp_path):
    (tmp_path / "garc_endtap_1.spice").write_text(".subckt garc_endtap_1 L H VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="the benches expect H L VDD VSS"):
        crosscheck.netlist(tmp_path, "garc_endtap_1")


# ----------------------------------------------------------------------------
# Command with missing files or a stand-in ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing, reason", [
    ("--lib",      "cannot read Liberty"),
    ("--verilog",  "cannot read Verilog"),
    ("--netlists", "cannot read netlist"),
])
def test_missing_file_fails(tmp_path, capsys, missing, reason):
    empty = tmp_path / "empty"
    empty.mkdir()
    argv = ["--netlists", str(empty), "--runs", str(tmp_path / "runs"), missing, str(empty)]
    code, out = run(argv, capsys)
    assert code == 1
    assert reason in out
    assert "crosscheck: 8 comparisons, 8 fail" in out
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("pattern, new, reason", [
    (r"(pin \(SO\) \{[^}]*?)max_capacitance : [^;]+;", r"\1max_capacitance : 0;", "SO is not positive"),
    (r"default_max_transition : [^;]+;", "default_max_transition : x;", "default_max_transition is not a number"),
    (r"nom_temperature : [^;]+;",        "nom_temperature : 25;",       "nom_temperature is 25, not 125"),
])
def test_garbled_liberty_fails(tmp_path, capsys, pattern, new, reason):
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in spice.corners(ROOT / "signoff" / "slices.limits.toml").values():
        text = (ROOT / "lib" / f"{corner.library}.lib").read_text()
        if corner.name == "ss":
            text, count = re.subn(pattern, new, text, count=1)
            assert count == 1
        (folder / f"{corner.library}.lib").write_text(text)
    code, out = run(["--lib", str(folder), "--netlists", str(tmp_path), "--runs", str(tmp_path / "runs")], capsys)
    assert code == 1
    assert reason in out


@pytest.mark.parametrize("text, reason", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n', "has no corner ss"),
    ("[[corner]\n",                                                      "cannot read corners"),
    (None,                                                                "cannot read corners"),
])
def test_limits_without_both_corners_fail(tmp_path, capsys, text, reason):
    limits = tmp_path / "slices.limits.toml"
    if text is not None:
        limits.write_text(text)
    code = crosscheck.main(["--limits", str(limits), "--runs", str(tmp_path / "runs")])
    assert code == 1
    assert reason in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A kit and an ngspice on PATH that print what the test writes to its script."""
    kit = tmp_path / "pdk"
    (kit / spice.MODELS).parent.mkdir(parents=True)
    (kit / spice.MODELS).write_text("* models\n")
    (kit / spice.OSDI).mkdir(parents=True)
    (kit / spice.OSDI / "psp103.osdi").write_text("")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("PATH", str(bin_folder))

    def install(body):
        script = bin_folder / "ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)

    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell, text in SUBCKTS.items():
        (netlists / f"{cell}.spice").write_text(text)
    return install, netlists


@pytest.mark.parametrize("body, reason", [
    ("exit 0",                                                  "not printed"),
    ("echo 'delay_rise = garbage'; exit 0",                     "delay_rise is not a number"),
    ("echo 'Error: measure  delay_rise  :  failed!'; exit 0",   "ngspice: Error"),
    ("echo 'leak_current = -1e-11'; exit 1",                    "ngspice exited with code 1"),
])
def test_bad_ngspice_output_fails(tmp_path, capsys, fake_ngspice, body, reason):
    install, netlists = fake_ngspice
    install(body)
    code, out = run(["--netlists", str(netlists), "--runs", str(tmp_path / "runs")], capsys)
    assert code == 1
    assert out.count("cannot run") == 8
    assert reason in out
    assert "crosscheck: 8 comparisons, 8 fail" in out
    assert (tmp_path / "runs" / "csprop_delay_tt" / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_ngspice_not_found_fails(tmp_path, capsys, fake_ngspice):
    _, netlists = fake_ngspice
    code, out = run(["--netlists", str(netlists), "--runs", str(tmp_path / "runs")], capsys, WITHOUT_BIT)
    assert code == 1
    assert out.count("cannot start ngspice") == 4
    assert "crosscheck: 4 comparisons, 4 fail" in out


@pytest.mark.parametrize("text, reason", [
    ('[library]\ncells = ["garc_csmux_1", "garc_endtap_1"]\n', "does not list garc_csprop_1"),
    ("[library]\ncells = 3\n",                                  "has no [library] cells list"),
    ("[library\n",                                               "is not valid TOML"),
    (None,                                                       "cannot read the cell list"),
])
def test_cell_list_missing_or_garbled_fails(tmp_path, capsys, text, reason):
    config = tmp_path / "slices.toml"
    if text is not None:
        config.write_text(text)
    code = crosscheck.main(["--config", str(config), "--runs", str(tmp_path / "runs")])
    assert code == 1
    assert reason in capsys.readouterr().err


def test_bit_slice_checked_only_when_listed(tmp_path):
    args = type("Args", (), {"limits": ROOT / "signoff" / "slices.limits.toml"})()
    args.config = WITHOUT_BIT
    without = [title for title, _ in crosscheck.checks(args)]
    args.config = ALL_CELLS
    every = [title for title, _ in crosscheck.checks(args)]
    assert len(without) == 4 and len(every) == 8
    assert not [title for title in without if crosscheck.BIT in title]


# ----------------------------------------------------------------------------
# Command end to end
# ----------------------------------------------------------------------------

def test_command_passes_on_committed_files():
    cells = [cell for cell in CELLS if cell in crosscheck.listed(ROOT / "signoff" / "slices.toml")]
    missing = [cell for cell in cells if not (NETLISTS / f"{cell}.spice").is_file()]
    assert not missing, f"build/extracted lacks {', '.join(missing)}; run make first"

    done = subprocess.run([sys.executable, "-m", "garc.char.crosscheck"], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [text for text in done.stdout.splitlines() if text.startswith("  garc_")]
    count = 11 + 8 * (crosscheck.BIT in cells)
    assert len(rows) == count
    assert all(" pass " in text or text.endswith(" pass") for text in rows)
    assert f"crosscheck: {count} comparisons, 0 fail" in done.stdout


# ----------------------------------------------------------------------------
# T constraints of the bit slice
# ----------------------------------------------------------------------------

BIT_LIBERTY = """\
library (sample) {
  nom_voltage : NOM_VOLTAGE;
  nom_temperature : NOM_TEMPERATURE;
  cell (garc_cntbit_1) {
    pin (T) {
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ("SETUP_RISE, 0.1, 0.1", "0.2, 0.2, 0.2", "0.3, 0.3, 0.3");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ("SETUP_FALL, 0.1, 0.1", "0.2, 0.2, 0.2", "0.3, 0.3, 0.3");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ("-0.0996, 0.1, 0.1", "0.2, 0.2, 0.2", "0.3, 0.3, 0.3");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ("-0.0415, 0.1, 0.1", "0.2, 0.2, 0.2", "0.3, 0.3, HOLD_SLOWEST");
        }
      }
    }
  }
}
"""

def marks(short0, short1, long0, long1, vdd=1.2):
    """Marker values of the four judged copies from whether each switched."""
    def levels(qstart, switched):
        high, low = (0.95 * vdd, 0.05 * vdd)
        if qstart:
            return {"worst": low, "end": low} if switched else {"worst": high, "end": high}
        return {"worst": high, "end": high} if switched else {"worst": low, "end": low}

    return {"SHORT0": levels(0, short0), "SHORT1": levels(1, short1),
            "LONG0": levels(0, long0), "LONG1": levels(1, long1)}


@pytest.mark.parametrize("qstart, worst, end, switched", [
    (0, 0.61, 1.09, True),  (0, 0.59, 1.09, False), (0, 0.61, 1.07, False),
    (1, 0.59, 0.11, True),  (1, 0.61, 0.11, False), (1, 0.59, 0.13, False),
])
def test_switch_just_inside_and_past_each_level(qstart, worst, end, switched):
    assert crosscheck.switched(qstart, worst, end, 1.2) is switched


def test_constraint_that_holds_passes():
    rows = crosscheck.race_rows("tt", "setup", 0.174, marks(False, True, True, True), 1.2)
    assert [row.passed for row in rows] == [True, True]


def test_constraint_twice_too_long_fails_short_of_it():
    rows = crosscheck.race_rows("tt", "setup", 0.348, marks(True, True, True, True), 1.2)
    assert [row.passed for row in rows] == [True, False]


@pytest.mark.parametrize("long0, long1", [(False, True), (True, False)])
def test_constraint_of_the_other_edge_fails_past_it(long0, long1):
    rows = crosscheck.race_rows("tt", "setup", 0.083, marks(False, False, long0, long1), 1.2)
    assert [row.passed for row in rows] == [False, True]
    assert f"fails with Q = {0 if not long0 else 1}" in rows[0].note


def test_copies_sit_either_side_of_the_written_value():
    gaps = crosscheck.race_gaps(0.174)
    assert gaps["short"] == pytest.approx(0.174 - 0.012)
    assert gaps["long"] == pytest.approx(0.174 + 0.012)
    text = crosscheck.copies("hold", crosscheck.race_gaps(-0.0415))
    assert text.count("garc_cntbit_1") == 6
    assert "{t_ck + -0.0535e-9 - ramp / 2}" in text


def test_constraint_bench_holds_every_placeholder():
    bench = ROOT / "benches" / "crosscheck" / crosscheck.CONSTRAINT
    assert set(crosscheck.PLACEHOLDER.findall(bench.read_text())) == \
        {"MODELS", "PROCESS", "TEMP", "VDD", "NETLIST", "SLEW", "STORE_SLEW", "T_CK", "T_END", "T_STEP", "COPIES",
         "MEASURES"}


def bit_setup(tmp_path, rise="0.174", fall="0.083", corner="tt", hold="0.3"):
    """Liberty folder with one corner's library of a sample bit slice, and the arguments of a check."""
    corner = spice.corners(ROOT / "signoff" / "slices.limits.toml")[corner]
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    values = {"SETUP_RISE": rise, "SETUP_FALL": fall, "HOLD_SLOWEST": hold,
              "NOM_VOLTAGE": f"{corner.vdd:g}", "NOM_TEMPERATURE": f"{corner.temp:g}"}
    text = BIT_LIBERTY
    for name, value in values.items():
        text = text.replace(name, value)
    (folder / f"{corner.library}.lib").write_text(text)
    args = type("Args", (), {"lib": folder, "netlists": tmp_path / "netlists",
                             "benches": ROOT / "benches" / "crosscheck", "runs": tmp_path / "runs"})()
    return corner, args


@pytest.mark.parametrize("body, reason", [
    ("exit 0",                                                                  "not the far delays"),
    ("echo '@@ FAR0 delay=1e-10'; echo '@@ FAR1 delay=1e-10'; exit 0",         "not the far delays"),
    ("echo '@@ FAR0 delay=x'; exit 0",                                          "is not a number"),
])
def test_constraint_marker_lines_must_be_whole(tmp_path, fake_ngspice, body, reason):
    install, netlists = fake_ngspice
    install(body)
    corner, args = bit_setup(tmp_path)
    args.netlists = netlists
    with pytest.raises(CharError, match=reason):
        crosscheck.check_constraint(args, corner, "setup")


# ----------------------------------------------------------------------------
# Hold at the slowest slews
# ----------------------------------------------------------------------------

SLOWEST_HOLD = -0.292437    # ns, ss fall_constraint of T at 2.5074 ns on both pins


def resolution(slew):
    """Width of the characteriser's last bracket of a setup or hold with both slews at slew, in ns."""
    return 2 * (ramp(slew) + search.SPAN) / 2 ** search.STEPS


def test_short_copies_lie_past_the_resolution():
    assert resolution(crosscheck.LEAST.slew) == pytest.approx(0.00830, abs=1e-5)
    assert resolution(crosscheck.SLOWEST.slew) == pytest.approx(0.07311, abs=1e-5)
    for point in (crosscheck.LEAST, crosscheck.SLOWEST):
        assert point.short > resolution(point.slew)
    assert crosscheck.SLOWEST.short == pytest.approx(0.012 + resolution(crosscheck.SLOWEST.slew), abs=5e-4)
    assert crosscheck.SLOWEST.past == crosscheck.LEAST.past


def test_slowest_copies_and_window():
    point = crosscheck.SLOWEST
    gaps = crosscheck.race_gaps(SLOWEST_HOLD, point)
    assert gaps == pytest.approx({"far": 5.2, "short": SLOWEST_HOLD - 0.085, "long": SLOWEST_HOLD + 0.012})
    text = crosscheck.copies("hold", gaps, point)
    assert text.count("garc_cntbit_1") == 6
    assert text.count("{t_ck - 4e-9 - store / 2} 0 {t_ck - 4e-9 + store / 2} {vdd}") == 6
    assert "{t_ck + -0.3774e-9 - ramp / 2} {vdd} {t_ck + -0.3774e-9 + ramp / 2} 0" in text
    assert "{t_ck + -0.2804e-9 - ramp / 2} {vdd} {t_ck + -0.2804e-9 + ramp / 2} 0" in text

    # far copy and judged copies inside the transient
    half = ramp(point.slew) / 2
    assert point.t_ck * 1e9 - point.lead > 1.3 and point.t_ck * 1e9 - half > 1.3
    assert point.t_ck * 1e9 + gaps["long"] + half + 1.5 < point.t_end * 1e9
    assert point.t_ck * 1e9 + point.far - half > point.t_ck * 1e9 + half
    lines = crosscheck.measures(1.08, point=point)
    assert "let from1 = 6e-09 + 1.1 * far1" in lines
    assert "meas tran end_short0 find v(qshort0) at=1.119e-08" in lines


def test_slowest_hold_that_holds_passes():
    rows = crosscheck.race_rows("ss", "hold", SLOWEST_HOLD, marks(True, False, True, True, 1.08), 1.08,
                                crosscheck.SLOWEST)
    assert [row.passed for row in rows] == [True, True]
    assert "works 12 ps past" in rows[0].figure and "fails 85 ps short" in rows[1].figure
    assert "slews 2.5074 ns" in rows[0].figure
    assert rows[0].check == pytest.approx(SLOWEST_HOLD + 0.012)
    assert rows[1].check == pytest.approx(SLOWEST_HOLD - 0.085)


@pytest.mark.parametrize("long0, long1", [(False, True), (True, False)])
def test_slowest_hold_too_short_fails_past_it(long0, long1):
    rows = crosscheck.race_rows("ss", "hold", SLOWEST_HOLD, marks(False, False, long0, long1, 1.08), 1.08,
                                crosscheck.SLOWEST)
    assert [row.passed for row in rows] == [False, True]
    assert f"fails with Q = {0 if not long0 else 1}" in rows[0].note


@pytest.mark.parametrize("short0, short1", [(False, True), (True, False)])
def test_slowest_hold_passes_when_either_state_fails_short_of_it(short0, short1):
    rows = crosscheck.race_rows("ss", "hold", SLOWEST_HOLD, marks(short0, short1, True, True, 1.08), 1.08,
                                crosscheck.SLOWEST)
    assert [row.passed for row in rows] == [True, True]


def test_slowest_hold_too_long_fails_short_of_it():
    rows = crosscheck.race_rows("ss", "hold", SLOWEST_HOLD, marks(True, True, True, True, 1.08), 1.08,
                                crosscheck.SLOWEST)
    assert [row.passed for row in rows] == [True, False]
    assert rows[1].note == "both states still switch"


FAR    = "echo '@@ FAR0 delay=9e-10'; echo '@@ FAR1 delay=9.4e-10'"
COPIES = ("echo '@@ SHORT0 worst=1.078 end=1.08'; echo '@@ LONG0 worst=1.078 end=1.08'; "
          "echo '@@ SHORT1 worst=1.08 end=1.08'; echo '@@ LONG1 worst=0.004 end=0'")


def test_slowest_deck_output_read_whole(tmp_path, fake_ngspice):
    install, netlists = fake_ngspice
    install(f"{FAR}; {COPIES}; exit 0")
    corner, args = bit_setup(tmp_path, corner="ss", hold=str(SLOWEST_HOLD))
    args.netlists = netlists
    rows = crosscheck.check_constraint(args, corner, "hold", crosscheck.SLOWEST)
    assert [row.passed for row in rows] == [True, True]
    assert [row.written for row in rows] == [SLOWEST_HOLD, SLOWEST_HOLD]
    deck = (tmp_path / "runs" / "cntbit_hold_slowest_ss" / "deck.sp").read_text()
    assert ".param ramp   = {2.5074 / 0.6 * 1e-9}" in deck and ".param store  = {0.0186 / 0.6 * 1e-9}" in deck
    assert ".param t_step = 5e-12" in deck and ".tran {t_step} {t_end}" in deck


@pytest.mark.parametrize("body, reason", [
    ("exit 0",                                                          "not the far delays"),
    (f"{FAR}; exit 0",                                                  "not the far delays"),
    (f"{COPIES}; exit 0",                                               "not the far delays"),
    (f"{FAR}; {COPIES.replace('LONG1', 'LONG2')}; exit 0",              "not the far delays"),
    (f"{FAR}; {COPIES}; echo '@@ LONG1 worst=0 end=0'; exit 0",         "printed twice"),
    (f"{FAR}; {COPIES.replace('end=0', 'end=')}; exit 0",               "is not a number"),
    (f"{FAR}; {COPIES.replace('worst=0.004', 'worst=nan')}; exit 0",    "is not a number"),
    (f"{FAR}; {COPIES.replace(' end=0', '')}; exit 0",                  "not the far delays"),
    (f"{FAR}; {COPIES}; echo 'Error: measure  far1  trig(TARG) : out of interval'; exit 0", "ngspice: Error"),
    (f"{FAR}; echo ' meas tran worst_long1 max v(qlong1) failed!'; exit 0", "measure worst_long1 failed"),
    (f"{FAR}; {COPIES}; echo 'doAnalyses: TRAN:  Timestep too small'; exit 0", "Timestep too small"),
    (f"{FAR}; {COPIES}; exit 1",                                        "exited with code 1"),
])
def test_slowest_deck_output_missing_or_garbled_fails(tmp_path, fake_ngspice, body, reason):
    install, netlists = fake_ngspice
    install(body)
    corner, args = bit_setup(tmp_path, corner="ss", hold=str(SLOWEST_HOLD))
    args.netlists = netlists
    with pytest.raises(CharError, match=reason):
        crosscheck.check_constraint(args, corner, "hold", crosscheck.SLOWEST)


def test_slowest_hold_outside_the_table_fails(tmp_path, fake_ngspice):
    install, netlists = fake_ngspice
    install(f"{FAR}; {COPIES}; exit 0")
    corner, args = bit_setup(tmp_path, corner="ss", hold=str(SLOWEST_HOLD))
    args.netlists = netlists
    path = args.lib / f"{corner.library}.lib"
    path.write_text(path.read_text().replace('"0.0186, 0.3294, 2.5074"', '"0.0186, 0.3294, 1.263"'))
    with pytest.raises(CharError, match="outside"):
        crosscheck.check_constraint(args, corner, "hold", crosscheck.SLOWEST)


# ----------------------------------------------------------------------------
# T constraints against ngspice, on the schematic
# ----------------------------------------------------------------------------
# The schematic simulates faster than the extracted netlist and has the
# same ports, which is all these cases need.

@pytest.fixture
def schematic(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    source = ROOT / "cells" / "garc_cntbit_1" / "garc_cntbit_1.spice"
    (folder / "garc_cntbit_1.spice").write_text(source.read_text())
    return folder


@pytest.mark.parametrize("rise, fall, passed", [
    ("0.348", "0.083", [True, False]),     # setup twice too long
    ("0.083", "0.174", [False, True]),     # rise and fall swapped
])
def test_setup_twice_too_long_or_swapped_fails_in_ngspice(tmp_path, schematic, rise, fall, passed):
    corner, args = bit_setup(tmp_path, rise, fall)
    args.netlists = schematic
    rows = crosscheck.check_constraint(args, corner, "setup")
    assert [row.passed for row in rows] == passed


# Q = 1 is the later state at the slowest slews. On the schematic at ss its
# copy misses the edge at a gap of -0.2725 ns and switches in time at -0.2720
# ns; each value below puts one judged copy 2 ps to one side of that.
@pytest.mark.parametrize("hold, passed", [
    ("-0.2865", [False, True]),     # long copy 2 ps short of the crossing
    ("-0.2820", [True, True]),      # long copy 2 ps past it
    ("-0.1850", [True, False]),     # short copy 2 ps past it
    ("-0.1895", [True, True]),      # short copy 2 ps short of it
])
def test_slowest_hold_just_either_side_of_each_limit_in_ngspice(tmp_path, schematic, hold, passed):
    corner, args = bit_setup(tmp_path, corner="ss", hold=hold)
    args.netlists = schematic
    rows = crosscheck.check_constraint(args, corner, "hold", crosscheck.SLOWEST)
    assert [row.passed for row in rows] == passed
