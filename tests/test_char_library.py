# ============================================================================
# test_char_library.py : cells from one library netlist, LEF and Verilog
# ============================================================================

import pytest

from garc import tech
from garc.char import CharError, cell, spice, stimulus
from garc.char import __main__ as main
from conftest import ROOT

NOKIT   = ROOT / "tests" / "cases" / "nokit"
NAME    = "nokit_and2_1"
NETLIST = (NOKIT / "nokit.spice").read_text()
LEF     = (NOKIT / "nokit.lef").read_text()
VERILOG = (NOKIT / "nokit.v").read_text()
DIODE   = "XD1 VSS A dnokit l=780n w=780n m=1\n"


def library(tmp_path, netlist=NETLIST, lef=LEF, verilog=VERILOG):
    """Library files in tmp_path, the made-up cell's char.toml under NOKIT; None leaves a file out."""
    paths = {"netlist": tmp_path / "nokit.spice", "lef": tmp_path / "nokit.lef", "verilog": tmp_path / "nokit.v"}
    for key, text in (("netlist", netlist), ("lef", lef), ("verilog", verilog)):
        if text is not None:
            paths[key].write_text(text)
    return paths


def load(tmp_path, **changes):
    paths = library(tmp_path, **changes)
    return cell.load(NAME, paths["netlist"], paths["lef"], root=NOKIT, verilog=paths["verilog"])


# ----------------------------------------------------------------------------
# Library files
# ----------------------------------------------------------------------------

def test_cell_of_the_library():
    found = cell.load(NAME, NOKIT / "nokit.spice", NOKIT / "nokit.lef", root=NOKIT, verilog=NOKIT / "nokit.v")
    assert found.ports == ["X", "A", "B", "VDD", "VSS"]
    assert (found.inputs, found.outputs, found.functions) == (["A", "B"], ["X"], {"X": "A & B"})
    assert found.area == pytest.approx(2.40 * 3.78)
    assert found.netlist == NOKIT / "nokit.spice"


def test_verilog_defaults_to_the_cell_folder(tmp_path):
    with pytest.raises(CharError, match=f"cannot read Verilog {NOKIT / 'cells' / NAME / NAME}.v"):
        cell.load(NAME, NOKIT / "nokit.spice", NOKIT / "nokit.lef", root=NOKIT)


# Devices of another cell are not simulated, but those of the cell and those
# outside every .subckt are.
DEVICES = [
    pytest.param(NETLIST.replace(".ends\n\n* Cell name: nokit_and2_10", ".ends\n" + DIODE + "\n* Cell name: nokit_and2_10"),
                 "dnokit", id="after-another-cell"),
    pytest.param(NETLIST.replace("XP2 X net1 VDD VDD", DIODE + "XP2 X net1 VDD VDD"), "dnokit", id="in-the-cell"),
    pytest.param(NETLIST + DIODE, "dnokit", id="after-the-cell"),
    pytest.param(NETLIST.replace("XN0 X A VSS VSS sg13_lv_nmos", "XN0 X A VSS VSS sg13_hv_nmos"), None,
                 id="in-another-cell"),
    pytest.param(NETLIST.replace("XN2 X net1 VSS VSS", "XA0 X net1 nokit_and2_10\nXN2 X net1 VSS VSS"),
                 "nokit_and2_10", id="instance-of-another-cell"),
]


@pytest.mark.parametrize("netlist, refused", DEVICES)
def test_devices_searched(tmp_path, netlist, refused):
    if refused is None:
        assert load(tmp_path, netlist=netlist).ports == ["X", "A", "B", "VDD", "VSS"]
    else:
        with pytest.raises(CharError, match=f"other than low-voltage MOS: {refused}"):
            load(tmp_path, netlist=netlist)


REFUSED = [
    pytest.param({"verilog": None},                              "cannot read Verilog",        id="missing-verilog"),
    pytest.param({"verilog": VERILOG.replace("nokit_and2_1 (", "nokit_or2_1 (")},
                 f"has no module {NAME}", id="verilog-without-the-module"),
    pytest.param({"verilog": VERILOG.replace("input A, B;\n\n\tand (X, A, B)", "input A;\n\n\tand (X, A, B)")},
                 "ports without a direction: B", id="garbled-verilog"),
    pytest.param({"lef": None},                                  "cannot read LEF",            id="missing-lef"),
    pytest.param({"lef": LEF.replace("END nokit_and2_1\n", "")}, f"has no MACRO {NAME}",      id="unclosed-macro"),
    pytest.param({"lef": LEF.replace("SIZE 2.40 BY", "SIZE 2,40 BY")}, "unreadable SIZE",     id="garbled-size"),
    pytest.param({"netlist": None},                              "cannot read netlist",        id="missing-netlist"),
    pytest.param({"netlist": NETLIST.replace(".subckt nokit_and2_1 ", ".subckt nokit_and2_2 ")},
                 f"has no .subckt {NAME}", id="netlist-without-the-cell"),
]


@pytest.mark.parametrize("changes, message", REFUSED)
def test_refused(tmp_path, changes, message):
    with pytest.raises(CharError, match=message):
        load(tmp_path, **changes)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_source_is_a_file_or_a_folder(tmp_path):
    assert main.source(NOKIT / "nokit.spice", NAME, ".spice") == NOKIT / "nokit.spice"
    assert main.source(NOKIT, NAME, ".lef") == NOKIT / f"{NAME}.lef"
    assert main.source(tmp_path / "absent.spice", NAME, ".spice") == tmp_path / "absent.spice" / f"{NAME}.spice"


def test_command_line_names_the_library_files():
    assert main.command_line(["garc_x_1"], "build/extracted", "build/lef", "build/lib") == \
        "python3 -m garc.char --out build/lib --lef build/lef garc_x_1"
    assert main.command_line([NAME], "kit.spice", "kit.lef", "out", NOKIT, "kit.v") == \
        f"python3 -m garc.char --out out --netlists kit.spice --root {NOKIT} --verilog kit.v --lef kit.lef {NAME}"
    assert main.command_line([NAME], "kit.spice", "kit.lef", "out", tech.ROOT, "kit.v") == \
        f"python3 -m garc.char --out out --netlists kit.spice --root {tech.ROOT} --verilog kit.v --lef kit.lef {NAME}"
    assert main.command_line(["garc_x_1"], "build/extracted", "build/lef", "out", search_step=main.SEARCH_STEP / 2) == \
        f"python3 -m garc.char --out out --search-step {main.SEARCH_STEP / 2:g} --lef build/lef garc_x_1"


def arguments(tmp_path, paths):
    return ["--root", str(NOKIT), "--netlists", str(paths["netlist"]), "--lef", str(paths["lef"]),
            "--verilog", str(paths["verilog"]), "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"), NAME]


def test_main_takes_the_library_files_up_to_the_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main.main(arguments(tmp_path, library(tmp_path))) == 1
    assert "PDK_ROOT must hold" in capsys.readouterr().err


@pytest.mark.parametrize("step, accepted", [("0", False), ("-0.05", False), ("1e-6", True)],
                         ids=["zero", "negative", "just-positive"])
def test_main_search_step(tmp_path, monkeypatch, capsys, step, accepted):
    monkeypatch.setattr(stimulus, "SEARCH_STEP", stimulus.SEARCH_STEP)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main.main(arguments(tmp_path, library(tmp_path)) + ["--search-step", step]) == 1
    error = capsys.readouterr().err
    assert ("PDK_ROOT must hold" in error) == accepted
    assert ("the search step must be positive" in error) != accepted
    assert (stimulus.SEARCH_STEP == float(step)) == accepted


@pytest.mark.parametrize("key", ["netlist", "lef", "verilog"])
def test_main_with_a_missing_library_file(tmp_path, capsys, key):
    paths = library(tmp_path)
    paths[key] = tmp_path / "absent"
    assert main.main(arguments(tmp_path, paths)) == 1
    assert "cannot read" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

KIT_RUNS = {
    "sg13g2_lgcp_1":   ["leakage", "CLK-edges", "CLK-edge-CLK1GATE0IQ1", "CLK-pulses", "GATE-pulses", "setup-GATE-rise",
                        "setup-GATE-fall", "hold-GATE-rise", "hold-GATE-fall", "pulse-CLK-rise", "pulse-CLK-fall"],
    "sg13g2_dfrbpq_1": ["leakage", "CLK-edges", "RESET_B-clear-CLK0D0RESET_B1IQ1", "RESET_B-clear-CLK0D1RESET_B1IQ1",
                        "RESET_B-clear-CLK1D0RESET_B1IQ1", "RESET_B-clear-CLK1D1RESET_B1IQ1", "CLK-pulses", "D-pulses",
                        "RESET_B-pulses", "setup-D-rise", "setup-D-fall", "hold-D-rise", "hold-D-fall",
                        "recovery-RESET_B-rise", "removal-RESET_B-rise", "pulse-RESET_B-fall", "pulse-CLK-rise",
                        "pulse-CLK-fall"],
}
KIT_AREAS = {"sg13g2_lgcp_1": 7.2 * 3.78, "sg13g2_dfrbpq_1": 12.96 * 3.78}


@pytest.mark.parametrize("name", list(KIT_RUNS))
def test_kit_cell_from_the_library_files(name):
    library = spice.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    found = cell.load(name, library / "spice" / "sg13g2_stdcell.spice", library / "lef" / "sg13g2_stdcell.lef",
                      root=ROOT / "kitcells", verilog=library / "verilog" / "sg13g2_stdcell.v")
    assert found.area == pytest.approx(KIT_AREAS[name])
    assert [run.name for run in main.plan(found, spice.Corner("tt", "tt", 1.2, 25))] == KIT_RUNS[name]
