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
    assert "crosscheck: 11 comparisons, 11 fail" in out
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
    assert out.count("cannot run") == 11
    assert reason in out
    assert "crosscheck: 11 comparisons, 11 fail" in out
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
    assert len(without) == 4 and len(every) == 11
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
    count = 11 + 14 * (crosscheck.BIT in cells)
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


def sample_setup(tmp_path, corner, text, values):
    """Liberty folder with one corner's library from a sample text whose names take values, and the arguments
    of a check."""
    corner = spice.corners(ROOT / "signoff" / "slices.limits.toml")[corner]
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    values = {**values, "NOM_VOLTAGE": f"{corner.vdd:g}", "NOM_TEMPERATURE": f"{corner.temp:g}"}
    for name, value in values.items():
        text = text.replace(name, value)
    (folder / f"{corner.library}.lib").write_text(text)
    args = type("Args", (), {"lib": folder, "netlists": tmp_path / "netlists",
                             "benches": ROOT / "benches" / "crosscheck", "runs": tmp_path / "runs"})()
    return corner, args


def bit_setup(tmp_path, rise="0.174", fall="0.083", corner="tt", hold="0.3"):
    """Sample bit slice with the given setup and slowest hold, and the arguments of a check."""
    return sample_setup(tmp_path, corner, BIT_LIBERTY, {"SETUP_RISE": rise, "SETUP_FALL": fall, "HOLD_SLOWEST": hold})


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


# ----------------------------------------------------------------------------
# Clock low width and recovery of the bit slice
# ----------------------------------------------------------------------------

LOW_WIDTH  = 0.340531      # ns, ss fall_constraint of CK's min_pulse_width at 0.0186 ns
RECOVERY   = -0.0655625    # ns, ss recovery_rising of RST_N at 0.3294 ns on both pins

WALK_LIBERTY = """\
library (sample) {
  nom_voltage : NOM_VOLTAGE;
  nom_temperature : NOM_TEMPERATURE;
  cell (garc_cntbit_1) {
    pin (CK) {
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.406781, 0.4595, 2.44964");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("LOW_WIDTH, 0.434937, 2.23036");
        }
      }
    }
    pin (RST_N) {
      timing () {
        related_pin : "CK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ("-0.0248906, -0.185156, -0.569844", "0.0864063, RECOVERY, -0.4475", "1.18039, 1.11875, 0.511766");
        }
      }
    }
  }
}
"""


def walk_setup(tmp_path, corner="ss", old="", new=""):
    """Sample bit slice with its low width and recovery, old replaced by new in it, and the arguments of a
    check."""
    assert old in WALK_LIBERTY
    text = WALK_LIBERTY.replace(old, new) if old else WALK_LIBERTY
    return sample_setup(tmp_path, corner, text, {"LOW_WIDTH": str(LOW_WIDTH), "RECOVERY": str(RECOVERY)})


def walk_levels(walked, switches, vdd=1.08, delays=None, **changes):
    """Marker values of every copy from whether each judged copy switched, the far copies switching."""
    marks = {}
    for start in walked.starts:
        q = crosscheck.walk_state(start)[1]
        for role in ("far", "short", "long"):
            done = role == "far" or switches[(role, start.name)]
            level = (1 - q if done else q) * vdd
            marks[f"{start.name}_{role}".upper()] = {"start": q * vdd, "due": level, "worst": level, "end": level}
        marks[f"{start.name}_far".upper()]["delay"] = (delays or {}).get(start.name, 0.4e-9)
    for key, values in changes.items():
        marks[key.upper()].update(values)
    return marks


def judged(walked, written=LOW_WIDTH, marks=None, vdd=1.08):
    gaps = crosscheck.walk_gaps(written, walked)
    t_end = crosscheck.walk_end(walked, gaps)
    return crosscheck.walk_marks(marks, walked, gaps, t_end, vdd, LOG)


def every(walked, value=True):
    return {(role, start.name): value for start in walked.starts for role in ("short", "long")}


@pytest.mark.parametrize("written, past", [
    (0.0401,  0.002005), (0.0399,  0.002), (-0.0401, 0.002005), (-0.0399, 0.002),
    (0.3405,  0.017025), (0.0,     0.002),
])
def test_allowance_is_five_percent_or_two_ps(written, past):
    assert crosscheck.allowance(written) == pytest.approx(past, abs=1e-9)
    gaps = crosscheck.walk_gaps(written, crosscheck.RECOVERY)
    assert gaps["long"] == pytest.approx(written + past, abs=1e-9)
    assert gaps["short"] == pytest.approx(written - 0.02839, abs=1e-9)


def test_short_copies_lie_a_resolution_and_12_ps_short():
    pulse = ramp(crosscheck.LOW_WIDTH.slew)
    assert crosscheck.LOW_WIDTH.far == pytest.approx(pulse + 2 * search.SPAN)
    assert crosscheck.LOW_WIDTH.short == pytest.approx((pulse + search.SPAN - search.PULSE_LEAST) / 2 ** search.STEPS
                                                      + 0.012, abs=1e-5)
    assert crosscheck.RECOVERY.far == pytest.approx(ramp(crosscheck.RECOVERY.slew) + 2 * search.SPAN)
    assert crosscheck.RECOVERY.short == pytest.approx(resolution(crosscheck.RECOVERY.slew) + 0.012, abs=1e-5)


@pytest.mark.parametrize("start, vector, q", [
    (crosscheck.COUNT0,  (1, 1, 1), 0),
    (crosscheck.CLEAR0,  (1, 1, 1), 0),
    (crosscheck.COUNT1,  (1, 1, 1), 1),
    (crosscheck.HELD,    (0, 1, 0), 0),
    (crosscheck.CLEARED, (0, 1, 0), 0),
])
def test_walks_reach_their_start_states(start, vector, q):
    assert crosscheck.walk_state(start) == (vector, q)


def test_counting_walks_toggle_on_the_way():
    counted = crosscheck.COUNT0._replace(moves=crosscheck.COUNT0.moves[:-1])
    assert crosscheck.walk_state(counted)[1] == 1
    counted = crosscheck.CLEARED._replace(moves=crosscheck.CLEARED.moves[:-1])
    assert crosscheck.walk_state(counted) == ((0, 1, 1), 1)


def test_walk_from_a_released_clear_fails():
    with pytest.raises(CharError, match="powers up with RST_N high"):
        crosscheck.walk_state(crosscheck.Start("odd", "odd", (0, 1, 1), ("CK",)))


def test_low_width_copies_walk_then_pulse():
    walked = crosscheck.LOW_WIDTH
    gaps = crosscheck.walk_gaps(LOW_WIDTH, walked)
    text = crosscheck.walk_copies(walked, gaps)
    assert text.count("garc_cntbit_1") == 9
    assert ("vck_count0_far ck_count0_far 0 pwl(0.000000e-9 0 1.984500e-9 0 2.015500e-9 {vdd} 2.984500e-9 {vdd} "
            "3.015500e-9 0 3.984500e-9 0 4.015500e-9 {vdd} 4.984500e-9 {vdd} 5.015500e-9 0 6.015500e-9 0 "
            "6.046500e-9 {vdd})") in text
    assert "vrst_n_count0_long rst_n_count0_long 0 pwl(0.000000e-9 0 0.984500e-9 0 1.015500e-9 {vdd})" in text
    assert "vck_clear0_short ck_clear0_short 0 pwl(0.000000e-9 {vdd} 4.984500e-9 {vdd} 5.015500e-9 0" in text
    assert "vrst_n_clear0_short rst_n_clear0_short 0 pwl(0.000000e-9 0 3.984500e-9 0 4.015500e-9 {vdd})" in text
    assert "vt_count1_long t_count1_long 0 pwl(0.000000e-9 {vdd})" in text
    assert crosscheck.walk_end(walked, gaps) == pytest.approx(7.6)


def test_recovery_copies_hold_the_clear_then_race():
    walked = crosscheck.RECOVERY
    text = crosscheck.walk_copies(walked, crosscheck.walk_gaps(RECOVERY, walked))
    assert text.count("garc_cntbit_1") == 6
    assert "vrst_n_held_far rst_n_held_far 0 pwl(0.000000e-9 0 5.176500e-9 0 5.725500e-9 {vdd})" in text
    assert ("vrst_n_cleared_short rst_n_cleared_short 0 pwl(0.000000e-9 0 0.984500e-9 0 1.015500e-9 {vdd} "
            "3.984500e-9 {vdd} 4.015500e-9 0 6.819453e-9 0 7.368453e-9 {vdd})") in text
    assert text.count("0 6.725500e-9 0 7.274500e-9 {vdd})") == 6


@pytest.mark.parametrize("walked, gap, reason", [
    (crosscheck.LOW_WIDTH, 0.02,  "the CK edge at 5.0200 ns starts before"),
    (crosscheck.RECOVERY,  3.2,   "the RST_N edge at 3.8000 ns starts before"),
])
def test_overlapping_edges_fail(walked, gap, reason):
    with pytest.raises(CharError, match=reason):
        crosscheck.walk_copies(walked, {"far": walked.far, "short": gap})


def test_measures_time_each_copy_from_its_own_start():
    walked = crosscheck.LOW_WIDTH
    gaps = crosscheck.walk_gaps(LOW_WIDTH, walked)
    lines = crosscheck.walk_measures(walked, gaps, 1.08, 7.6).splitlines()
    assert "meas tran far_count0 trig at=6.031000e-9 targ v(q_count0_far) val=0.54 td=6.031000e-9 rise=1" in lines
    assert "meas tran far_count1 trig at=6.031000e-9 targ v(q_count1_far) val=0.54 td=6.031000e-9 fall=1" in lines
    assert "let from_count1_short = 5.324391e-9 + 1.1 * far_count1" in lines
    assert "meas tran worst_count0_long min v(q_count0_long) from=$&from_count0_long to=7.6e-9" in lines
    assert "meas tran worst_count1_long max v(q_count1_long) from=$&from_count1_long to=7.6e-9" in lines
    assert "meas tran due_clear0_short find v(q_clear0_short) at=$&from_clear0_short" in lines
    assert "meas tran start_clear0_short find v(q_clear0_short) at=4.984500e-9" in lines
    lines = crosscheck.walk_measures(crosscheck.RECOVERY, crosscheck.walk_gaps(RECOVERY, crosscheck.RECOVERY),
                                     1.08, 8.9).splitlines()
    assert "let from_held_short = 7.000000e-9 + 1.1 * far_held" in lines
    assert "meas tran start_held_far find v(q_held_far) at=5.176500e-9" in lines


def test_constraint_that_holds_from_every_start_passes():
    walked = crosscheck.LOW_WIDTH
    switches = {**every(walked), ("short", "count0"): False}
    rows = crosscheck.walk_rows("ss", walked, LOW_WIDTH, judged(walked, marks=walk_levels(walked, switches)))
    assert [row.passed for row in rows] == [True, True]
    assert rows[0].note == "every start switches" and rows[1].note == "fails from Q low by counting"
    assert rows[0].check == pytest.approx(LOW_WIDTH + 0.05 * LOW_WIDTH)
    assert rows[1].check == pytest.approx(LOW_WIDTH - 0.01614)
    assert "CK low width fall_constraint, ss, slew 0.0186 ns, works at the Liberty value plus 5 % or 2 ps" \
        in rows[0].figure
    assert "fails 16.14 ps short of the Liberty value" in rows[1].figure


@pytest.mark.parametrize("start", ["count0", "clear0", "count1"])
def test_constraint_too_short_from_one_start_fails_past_it(start):
    walked = crosscheck.LOW_WIDTH
    switches = {**every(walked, False), ("long", "count0"): True, ("long", "clear0"): True,
                ("long", "count1"): True, ("long", start): False}
    rows = crosscheck.walk_rows("ss", walked, LOW_WIDTH, judged(walked, marks=walk_levels(walked, switches)))
    label = {"count0": "Q low by counting", "clear0": "Q low from the clear", "count1": "Q high by counting"}[start]
    assert [row.passed for row in rows] == [False, True]
    assert rows[0].note == f"fails from {label}"


def test_constraint_too_long_fails_short_of_it():
    walked = crosscheck.RECOVERY
    rows = crosscheck.walk_rows("ss", walked, RECOVERY,
                                judged(walked, RECOVERY, walk_levels(walked, every(walked))))
    assert [row.passed for row in rows] == [True, False]
    assert rows[1].note == "every start still switches"
    assert "RST_N recovery rise_constraint, ss, slews 0.3294 ns" in rows[0].figure
    assert rows[0].check == pytest.approx(RECOVERY + 0.05 * abs(RECOVERY))


# Q rises from the Q low starts and falls from Q high. At 1.2 V the pass rule
# sits at 0.6 V from the deadline and at 1.08 V or 0.12 V at the end.
@pytest.mark.parametrize("start, values, switched", [
    ("count0", {"due": 0.61, "worst": 0.70, "end": 1.09}, True),
    ("count0", {"due": 0.59, "worst": 0.70, "end": 1.09}, False),
    ("count0", {"due": 0.70, "worst": 0.59, "end": 1.09}, False),
    ("count0", {"due": 0.70, "worst": 0.61, "end": 1.07}, False),
    ("count1", {"due": 0.59, "worst": 0.50, "end": 0.11}, True),
    ("count1", {"due": 0.61, "worst": 0.50, "end": 0.11}, False),
    ("count1", {"due": 0.50, "worst": 0.61, "end": 0.11}, False),
    ("count1", {"due": 0.50, "worst": 0.59, "end": 0.13}, False),
])
def test_pass_rule_just_either_side_of_each_level(start, values, switched):
    walked = crosscheck.LOW_WIDTH
    marks = walk_levels(walked, every(walked), 1.2, **{f"{start}_long": values})
    found = judged(walked, marks=marks, vdd=1.2)
    assert found[("long", start)] is switched
    assert all(passed for key, passed in found.items() if key != ("long", start))


@pytest.mark.parametrize("key, level, reason", [
    ("count0_short", 0.119, None),
    ("count0_short", 0.121, "count0_short has Q at 0.121 V ahead of the race"),
    ("count1_far",   1.081, None),
    ("count1_far",   1.079, "count1_far has Q at 1.079 V ahead of the race"),
])
def test_copy_out_of_its_start_state_fails(key, level, reason):
    walked = crosscheck.LOW_WIDTH
    marks = walk_levels(walked, every(walked), 1.2, **{key: {"start": level}})
    if reason is None:
        assert all(judged(walked, marks=marks, vdd=1.2).values())
        return
    with pytest.raises(CharError, match=reason):
        judged(walked, marks=marks, vdd=1.2)


# Q of the long copy from Q low crosses 0.54 V 0.45 ns after its CK rise,
# rising 10 V per ns. It is in time against a far delay of 0.41 ns, whose
# deadline falls 0.451 ns after the rise, and late against 0.40 ns.
@pytest.mark.parametrize("delays, switched", [
    ({"count0": 0.41e-9, "count1": 0.40e-9}, True),
    ({"count0": 0.40e-9, "count1": 0.41e-9}, False),
])
def test_each_start_takes_its_own_far_delay(delays, switched):
    walked = crosscheck.LOW_WIDTH
    rise = crosscheck.race_edges(walked, crosscheck.walk_gaps(LOW_WIDTH, walked)["long"])[1]
    marks = walk_levels(walked, every(walked), delays=delays)
    deadline = rise + 1.1 * delays["count0"] * 1e9
    marks["COUNT0_LONG"].update(due=0.54 + (deadline - rise - 0.45) * 10, worst=1.0)
    assert judged(walked, marks=marks)[("long", "count0")] is switched


@pytest.mark.parametrize("changes, reason", [
    ({"count0_far": {"delay": 0.0}},                        "far delay from Q low by counting is 0 ns"),
    ({"count1_far": {"delay": -1e-10}},                      "far delay from Q high by counting is -0.1 ns"),
    ({"clear0_far": {"due": 0.0, "worst": 0.0, "end": 0.0}}, "far copy from Q low from the clear does not switch"),
    ({"count0_far": {"delay": 1.25e-9}},                     "count0_far answers too late"),
])
def test_far_copy_that_cannot_serve_fails(changes, reason):
    walked = crosscheck.LOW_WIDTH
    with pytest.raises(CharError, match=reason):
        judged(walked, marks=walk_levels(walked, every(walked), **changes))


def test_deadline_just_inside_the_window_passes():
    # CK rises at 6.031 ns in the far copy, and the window of 7.6 ns keeps 0.2 ns after the deadline
    walked = crosscheck.LOW_WIDTH
    assert all(judged(walked, marks=walk_levels(walked, every(walked), count0_far={"delay": 1.24e-9})).values())


@pytest.mark.parametrize("change", [
    lambda found: found.pop("COUNT1_LONG"),
    lambda found: found["CLEAR0_SHORT"].pop("due"),
    lambda found: found["COUNT0_FAR"].pop("delay"),
    lambda found: found["COUNT0_SHORT"].update(delay=1e-10),
    lambda found: found.update(COUNT2_LONG={"start": 0, "due": 1, "worst": 1, "end": 1}),
])
def test_walk_marker_lines_must_be_whole(change):
    walked = crosscheck.LOW_WIDTH
    marks = walk_levels(walked, every(walked))
    change(marks)
    with pytest.raises(CharError, match="not one line per copy"):
        judged(walked, marks=marks)


def test_pulse_table_entry_on_and_between_grid_points(tmp_path):
    corner, args = walk_setup(tmp_path)
    arc = crosscheck.bit_arc(crosscheck.library(args.lib, corner), "CK", "min_pulse_width")
    assert crosscheck.pulse_entry(arc, "fall_constraint", 0.0186) == LOW_WIDTH
    assert crosscheck.pulse_entry(arc, "rise_constraint", 0.174) == pytest.approx((0.406781 + 0.4595) / 2)
    with pytest.raises(CharError, match="outside"):
        crosscheck.pulse_entry(arc, "fall_constraint", 0.01)


def echoes(marks):
    """Shell lines that print the marker lines of a run."""
    return "; ".join(f"echo '@@ {key} " + " ".join(f"{name}={value:g}" for name, value in values.items()) + "'"
                     for key, values in marks.items())


@pytest.mark.parametrize("walked, corner", [(crosscheck.LOW_WIDTH, "ss"), (crosscheck.LOW_WIDTH, "tt"),
                                            (crosscheck.RECOVERY, "ss")])
def test_walk_deck_output_read_whole(tmp_path, fake_ngspice, walked, corner):
    install, netlists = fake_ngspice
    corner, args = walk_setup(tmp_path, corner)
    args.netlists = netlists
    switches = {**every(walked), ("short", walked.starts[-1].name): False}
    install(f"{echoes(walk_levels(walked, switches, corner.vdd))}; exit 0")
    rows = crosscheck.check_walked(args, corner, walked)
    written = LOW_WIDTH if walked is crosscheck.LOW_WIDTH else RECOVERY
    assert [row.passed for row in rows] == [True, True]
    assert [row.written for row in rows] == pytest.approx([written, written], abs=1e-12)
    deck = (tmp_path / "runs" / f"cntbit_{walked.name}_{corner.name}" / "deck.sp").read_text()
    assert ".param t_step = 5e-12" in deck and f".param vdd    = {corner.vdd:g}" in deck
    assert f".param t_end  = {crosscheck.walk_end(walked, crosscheck.walk_gaps(written, walked)):g}e-9" in deck
    assert "@" not in deck.replace("$&", "").replace("@@", "")


@pytest.mark.parametrize("body, reason", [
    ("exit 0",                                             "not one line per copy"),
    ("echo '@@ COUNT0_FAR delay=x'; exit 0",               "is not a number"),
    ("echo '@@ COUNT0_FAR delay=1e-10 delay=2e-10'; exit 0", "printed twice"),
    ("echo ' meas tran worst_count0_long min v(q_count0_long) failed!'; exit 0", "measure worst_count0_long failed"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'; exit 0", "Timestep too small"),
    ("exit 1",                                             "exited with code 1"),
])
def test_walk_deck_output_missing_or_garbled_fails(tmp_path, fake_ngspice, body, reason):
    install, netlists = fake_ngspice
    install(body)
    corner, args = walk_setup(tmp_path)
    args.netlists = netlists
    with pytest.raises(CharError, match=reason):
        crosscheck.check_walked(args, corner, crosscheck.LOW_WIDTH)


@pytest.mark.parametrize("walked, old, new, reason", [
    (crosscheck.LOW_WIDTH, 'values ("LOW_WIDTH, 0.434937, 2.23036")', 'values ("LOW_WIDTH, 0.434937")',
     "rows for 3 entries"),
    (crosscheck.LOW_WIDTH, 'values ("LOW_WIDTH, 0.434937, 2.23036")', 'values ("x, 0.434937, 2.23036")',
     "cannot be read"),
    (crosscheck.LOW_WIDTH, 'values ("LOW_WIDTH, 0.434937, 2.23036")', 'values ("0, 0.434937, 2.23036")',
     "is not positive"),
    (crosscheck.LOW_WIDTH, 'values ("LOW_WIDTH, 0.434937, 2.23036")', 'values ("nan, 0.434937, 2.23036")',
     "is not finite"),
    (crosscheck.LOW_WIDTH, 'values ("LOW_WIDTH, 0.434937, 2.23036")',
     'index_2 ("1, 2, 3");\n          values ("LOW_WIDTH, 0.4, 2.2", "0.4, 0.4, 0.4", "2.2, 2.2, 2.2")',
     "has an index_2"),
    (crosscheck.LOW_WIDTH, "timing_type : min_pulse_width;", "timing_type : minimum_period;",
     "0 min_pulse_width groups"),
    (crosscheck.LOW_WIDTH, "fall_constraint (pulse_3)", "fall_transition (pulse_3)", "0 fall_constraint tables"),
    (crosscheck.LOW_WIDTH, '"0.0186, 0.3294, 2.5074");\n          values ("LOW',
     '"0.0966, 0.3294, 2.5074");\n          values ("LOW', "outside"),
    (crosscheck.RECOVERY,  "timing_type : recovery_rising;", "timing_type : removal_rising;",
     "0 recovery_rising groups"),
    (crosscheck.RECOVERY,  "RECOVERY, -0.4475", "inf, -0.4475", "is not finite"),
    (crosscheck.RECOVERY,  "pin (RST_N)", "pin (RST)", "0 pin RST_N of garc_cntbit_1"),
])
def test_garbled_liberty_of_a_walked_check_fails(tmp_path, fake_ngspice, walked, old, new, reason):
    install, netlists = fake_ngspice
    install(f"{echoes(walk_levels(walked, every(walked)))}; exit 0")
    corner, args = walk_setup(tmp_path, old=old, new=new)
    args.netlists = netlists
    with pytest.raises(CharError, match=reason):
        crosscheck.check_walked(args, corner, walked)
    assert not (tmp_path / "runs").exists()


def test_walk_bench_holds_every_placeholder():
    bench = ROOT / "benches" / "crosscheck" / crosscheck.WALKS
    assert set(crosscheck.PLACEHOLDER.findall(bench.read_text())) == \
        {"MODELS", "PROCESS", "TEMP", "VDD", "NETLIST", "T_END", "T_STEP", "COPIES", "MEASURES"}
