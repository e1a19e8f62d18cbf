# ============================================================================
# test_counter_bench.py : carry and reset bench of the tiled counters
# ============================================================================

import importlib.util
import math
import os
import pathlib

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "counter_bench"
VDD     = 1.2
TINY    = "garc_cnt4_csel"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


counter = load("counter_bench", ROOT / "benches" / "counter.py")
fixture = load("counter_fixture", CASES / "fixture.py")


# ----------------------------------------------------------------------------
# Levels and counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("volts, found", [
    (0.1199,  0),
    (0.1201,  None),
    (-0.1199, 0),
    (-0.1201, None),
    (1.0801,  1),
    (1.0799,  None),
    (1.3199,  1),
    (1.3201,  None),
    (0.6,     None),
    (math.nan, None),
])
def test_level_within_a_tenth_of_a_rail(volts, found):
    assert counter.level(volts, VDD) == found


def test_count_reads_q0_as_the_lowest_bit():
    assert counter.count([VDD, 0, 0, 0], VDD) == 0x1
    assert counter.count([0, 0, 0, VDD], VDD) == 0x8


def test_count_with_a_level_between_rails_is_none():
    assert counter.count([VDD, 0.6, 0, 0], VDD) is None
    assert counter.shown(None, [VDD, 0.6, 0, 0], VDD, 4) == "b00X1"
    assert counter.shown(0x0F, [], VDD, 8) == "0x0F"
    assert counter.shown(None, [], VDD, 8) == "-"


@pytest.mark.parametrize("k, bits, preset, expected", [
    (0,  8,  0x00,   0x01),
    (4,  8,  0x0F,   0x10),
    (7,  8,  0x7F,   0x80),
    (8,  8,  0xFF,   0x00),
    (4,  16, 0x000F, 0x0010),
    (15, 16, 0x7FFF, 0x8000),
    (16, 16, 0xFFFF, 0x0000),
])
def test_carry_counts(k, bits, preset, expected):
    assert counter.carry_counts(k, bits) == (preset, expected)


@pytest.mark.parametrize("k", [-1, 9])
def test_carry_length_outside_the_counter_fails(k):
    with pytest.raises(counter.BenchError, match="outside"):
        counter.carry_counts(k, 8)


def test_reset_counts():
    assert counter.reset_counts(8) == (0xFF, 0)
    assert counter.reset_counts(16) == (0xFFFF, 0)


@pytest.mark.parametrize("text, found", [
    ("0-3",  [0, 1, 2, 3]),
    ("4, 7", [4, 7]),
    ("7,4-5,4", [7, 4, 5]),
    ("8",    [8]),
])
def test_lengths(text, found):
    assert counter.lengths(text, 8) == found


@pytest.mark.parametrize("text", ["9", "0-9", "5-4", "-1", "x", ""])
def test_lengths_refused(text):
    with pytest.raises(counter.BenchError):
        counter.lengths(text, 8)


def test_plan_runs_every_carry_length_and_the_reset():
    runs = counter.plan(8, ["carry", "reset"], range(8))
    assert [run.name for run in runs] == [f"carry_k{k:02d}" for k in range(8)] + ["reset"]
    assert (runs[4].preset, runs[4].expected) == (0x0F, 0x10)
    assert (runs[-1].preset, runs[-1].expected) == (0xFF, 0x00)


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

def marks(before, after):
    lines = []
    for key, values in (("BEFORE", before), ("AFTER", after)):
        lines.append(f"@@ {key} " + " ".join(f"q{bit}={value}" for bit, value in enumerate(values)))
    return "\n".join(lines) + "\n"


GOOD = marks([0, 0, 0, 0], [VDD, 0, 0, 0])


def test_read_gives_q_voltages_in_bit_order():
    before, after = counter.read("Circuit: counter\n" + marks([1, 2, 3, 4], [5, 6, 7, 8]), 4, "log")
    assert before == [1, 2, 3, 4]
    assert after == [5, 6, 7, 8]


@pytest.mark.parametrize("output, message", [
    ("",                                                       "no BEFORE line"),
    ("ngspice-45 done\n",                                      "no BEFORE line"),
    (GOOD.split("\n")[0] + "\n",                               "no AFTER line"),
    (GOOD.replace("q2=0 ", "q2=$&after2 ", 1),                 "not a number"),
    (GOOD.replace("q3=0\n", "q3=0.0.1\n", 1),                  "not a number"),
    (GOOD.replace(" q3=0\n", "\n", 1),                         "lacks q3"),
    (GOOD.replace("q1=0", "q1=0 q1=0", 1),                     "printed twice"),
    (GOOD + "@@ BEFORE q0=0 q1=0 q2=0 q3=0\n",                 "printed twice"),
    (GOOD + "@@ EXTRA q0=0 q1=0 q2=0 q3=0\n",                  "unexpected marker"),
    (GOOD.replace("q3=0\n", "q3=0 q4=0\n", 1),                 "not a Q"),
    (GOOD + "@@\n",                                            "without a key"),
    ("Error: no such vector q0\n" + GOOD,                      "ngspice: Error"),
    ("Warning : IC on non-existent node - xdut.xbit0_s\n" + GOOD, "ngspice: Warning"),
    (" meas tran before0 find v(q0) at=5n failed!\n" + GOOD,   "measure before0 failed"),
    ("doAnalyses: TRAN:  Timestep too small\n" + GOOD,         "ngspice"),
])
def test_read_refuses_garbled_or_missing_output(output, message):
    with pytest.raises(counter.BenchError, match=message):
        counter.read(output, 4, "log")


# ----------------------------------------------------------------------------
# Bench with a stand-in ngspice
# ----------------------------------------------------------------------------

def tiny_netlist(path, ports=None, drop=None, name=TINY, ends=True):
    """A 4-bit counter subcircuit with the nets the bench presets and nothing else."""
    ports = ports or counter.ports(4)
    lines = [f".subckt {name} {' '.join(ports[:5])}", "+ " + " ".join(ports[5:])]
    for index, net in enumerate(net for net in counter.preset_nets(4) if net != drop):
        lines.append(f"C{index} {net} VSS 1f")
    if ends:
        lines.append(f".ends {name}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def stand_in(tmp_path, kit, monkeypatch):
    """A nokit folder, a 4-bit netlist and an ngspice on PATH that prints what each test gives."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    netlist = tiny_netlist(tmp_path / "counter.spice")

    def install(output, code=0):
        (folder / "ngspice.out").write_text(output)
        script = folder / "ngspice"
        script.write_text('#!/bin/sh\necho "$OMP_NUM_THREADS" > threads.txt\n'
                          'while IFS= read -r line; do printf \'%s\\n\' "$line"; done < "$0.out"\n'
                          f"exit {code}\n")
        script.chmod(0o755)

    return install, netlist


def bench(tmp_path, netlist, *extra):
    return counter.main([TINY, "4", "--netlist", str(netlist), "--out", str(tmp_path / "runs"),
                         "--corner", "tt", "--process", "tt", "--vdd", str(VDD), "--temp", "25", *extra])


def test_bench_prints_figures_and_table(tmp_path, capsys, stand_in):
    install, netlist = stand_in
    install(GOOD)
    assert bench(tmp_path, netlist, "--runs", "carry", "--k", "0") == 0
    out = capsys.readouterr().out
    assert out.splitlines() == ["carry_runs = 1", "carry_wrong = 0"]
    rows = (tmp_path / "runs" / counter.TABLE).read_text().splitlines()
    assert rows[1].startswith("carry_k00,0,0x0,0x0,0x1,0x1,right,")
    assert rows[1].endswith(",0.0000,0.0000,0.0000,0.0000,1.2000,0.0000,0.0000,0.0000")
    run = tmp_path / "runs" / "carry_k00"
    assert (run / ".spiceinit").read_text().startswith("set num_threads=1\n")
    assert (run / "threads.txt").read_text() == "1\n"


def test_wrong_count_is_counted_and_not_failed(tmp_path, capsys, stand_in):
    install, netlist = stand_in
    install(GOOD)
    assert bench(tmp_path, netlist, "--k", "0-1") == 0
    assert capsys.readouterr().out.splitlines() == ["carry_runs = 2", "carry_wrong = 1",
                                                    "reset_runs = 1", "reset_wrong = 1"]


def test_preset_that_did_not_hold_is_wrong(tmp_path, capsys, stand_in):
    install, netlist = stand_in
    install(marks([VDD, 0, 0, 0], [VDD, 0, 0, 0]))
    assert bench(tmp_path, netlist, "--runs", "carry", "--k", "1") == 0
    assert "carry_wrong = 1" in capsys.readouterr().out


@pytest.mark.parametrize("output, code, message", [
    ("",                                   0, "no BEFORE line"),
    (GOOD.replace("q2=0 ", "q2=zero ", 1), 0, "not a number"),
    (GOOD,                                 1, "ngspice exited with code 1"),
])
def test_failed_ngspice_run_fails_the_bench(tmp_path, capsys, stand_in, output, code, message):
    install, netlist = stand_in
    install(output, code)
    assert bench(tmp_path, netlist, "--k", "0") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    assert ",failed," in (tmp_path / "runs" / counter.TABLE).read_text()


def test_missing_ngspice_fails(tmp_path, capsys, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    netlist = tiny_netlist(tmp_path / "counter.spice")
    assert bench(tmp_path, netlist, "--k", "0") == 1
    assert "cannot start ngspice" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    ({"path": "absent"},                       "cannot read the netlist"),
    ({"drop": "xbit2_x"},                      "has no net xbit2_x"),
    ({"name": "garc_other"},                   f"no .subckt {TINY}"),
    ({"ends": False},                          "has no .ends"),
    ({"ports": ["CK", "RST_N", "Q[1]", "Q[0]", "Q[2]", "Q[3]", "VDD", "VSS"]}, "the bench needs"),
])
def test_netlist_without_the_counter_or_a_net_fails(tmp_path, capsys, stand_in, change, message):
    install, _ = stand_in
    install(GOOD)
    path = tmp_path / "wrong.spice"
    if change.get("path") != "absent":
        tiny_netlist(path, **change)
    assert bench(tmp_path, path, "--k", "0") == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "runs" / "carry_k00").exists()


@pytest.mark.parametrize("header, vdd, good", [
    (".param vdd=1.2\n",                   "1.20",  True),
    (".param vdd=1.2\n",                   "1.21",  False),
    (".param vdd=1.08\n",                  "1.2",   False),
    ("* nothing\n",                        "1.2",   False),
    (".param vdd=1.2\n.param vdd=1.2\n",   "1.2",   False),
    (".param vdd=high\n",                  "1.2",   False),
])
def test_header_must_set_the_corner_vdd(tmp_path, capsys, stand_in, header, vdd, good):
    install, netlist = stand_in
    install(GOOD)
    path = tmp_path / "header.spice"
    path.write_text(header)
    code = counter.main([TINY, "4", "--netlist", str(netlist), "--out", str(tmp_path / "runs"), "--corner", "tt",
                         "--vdd", vdd, "--header", str(path), "--runs", "carry", "--k", "0"])
    assert code == (0 if good else 1)
    if not good:
        assert "vdd" in capsys.readouterr().err


def test_signoff_variables_stand_for_the_options(tmp_path, capsys, stand_in, monkeypatch):
    install, netlist = stand_in
    install(GOOD)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    for name, value in (("NETLIST", netlist), ("HEADER", header), ("DIR", tmp_path / "signoff"),
                        ("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.2"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert counter.main([TINY, "4", "--runs", "carry", "--k", "0"]) == 0
    assert capsys.readouterr().out.splitlines() == ["carry_runs = 1", "carry_wrong = 0"]
    assert f'.include "{header}"' in (tmp_path / "signoff" / "carry_k00" / "deck.sp").read_text()


@pytest.mark.parametrize("extra, message", [
    (["--corner", ""],  "no corner"),
    (["--vdd", "abc"],  "not a number"),
    (["--vdd", "0"],    "must be positive"),
    (["--runs", "wrap"], "choose from"),
    (["--jobs", "0"],   "cores"),
    (["--jobs", str(len(os.sched_getaffinity(0)) + 1)], "cores"),
])
def test_refused_settings(tmp_path, capsys, stand_in, extra, message):
    install, netlist = stand_in
    install(GOOD)
    assert bench(tmp_path, netlist, *extra) == 1
    assert message in capsys.readouterr().err


def test_pool_as_large_as_the_cores_is_accepted(tmp_path, stand_in):
    install, netlist = stand_in
    install(GOOD)
    assert bench(tmp_path, netlist, "--runs", "carry", "--k", "0", "--jobs",
                 str(len(os.sched_getaffinity(0)))) == 0


def test_deck_presets_the_slave_latch_and_pulses_one_pin(tmp_path, stand_in):
    install, netlist = stand_in
    install(GOOD)
    assert bench(tmp_path, netlist, "--k", "2") == 0
    carry = (tmp_path / "runs" / "carry_k02" / "deck.sp").read_text()
    assert ".ic v(xdut.xbit1_s)=0 v(xdut.xbit1_x)={vdd}" in carry
    assert ".ic v(xdut.xbit2_s)={vdd} v(xdut.xbit2_x)=0" in carry
    assert "vck  ck    0 pwl(0 0 4n 0 4.1n 1.2 7.1n 1.2 7.2n 0)" in carry
    assert "vrst rst_n 0 {vdd}" in carry
    assert "tran 0.01n 9.3n 0 0.1n uic" in carry
    reset = (tmp_path / "runs" / "reset" / "deck.sp").read_text()
    assert ".ic v(xdut.xbit3_s)=0 v(xdut.xbit3_x)={vdd}" in reset
    assert "vck  ck    0 0" in reset
    assert "vrst rst_n 0 pwl(0 1.2 4n 1.2 4.1n 0 7.1n 0 7.2n 1.2)" in reset


# ----------------------------------------------------------------------------
# Fixture generator
# ----------------------------------------------------------------------------

def test_fixture_row_wiring():
    places = {instance: (cell, wiring) for instance, cell, wiring in fixture.row(8)}
    assert places["xprop5"][1] == {"SI": "s5", "Q": "Q[5]", "C": "c1", "SO": "s6", "T": "t5"}
    assert places["xprop3"][1]["SO"] == "p0"
    assert places["xprop4"][1]["SI"] == "s4"
    assert places["xtap5"][1] == {"H": "s4", "L": "g1"}
    assert places["xmux0"][1] == {"CI": "c0", "P": "p0", "G": "g0", "CO": "c1"}
    assert places["xbit5"][1] == {"CK": "CK", "T": "t5", "RST_N": "RST_N", "Q": "Q[5]"}
    assert places["xtap0"][1] == {"H": "c0"}
    assert "xmux1" not in places
    assert len([name for name in places if name.startswith("xmux")]) == 1


def test_fixture_faults_rewire_one_pin():
    places = {instance: wiring for instance, _, wiring in fixture.row(8, si_high=[5], rst_high=[7])}
    assert places["xprop5"]["SI"] == "s4"
    assert places["xprop4"]["SO"] == "s5"
    assert places["xbit7"]["RST_N"] == "s4"
    assert places["xbit6"]["RST_N"] == "RST_N"


@pytest.mark.parametrize("bits, faults", [(6, {}), (0, {}), (8, {"si_high": [8]}), (8, {"rst_high": [-1]})])
def test_fixture_refuses_bad_rows(bits, faults):
    with pytest.raises(fixture.FixtureError):
        fixture.row(bits, **faults)


def test_fixture_names_inner_nets_by_instance(tmp_path):
    slices = {
        "garc_cntbit_1": ".subckt garc_cntbit_1 CK T RST_N Q VDD VSS\nX0 Q s VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
                         "X1 VDD s x VDD sg13_lv_pmos\n+ w=0.5u l=0.13u\nCw0 s x 1e-17\n.ends garc_cntbit_1\n",
        "garc_csprop_1": ".subckt garc_csprop_1 SI Q C SO T VDD VSS\nX0 T t_b VSS VSS sg13_lv_nmos w=0.7u\n"
                         ".ends garc_csprop_1\n",
        "garc_csmux_1":  ".subckt garc_csmux_1 CI P G CO VDD VSS\nX0 CO x VSS VSS sg13_lv_nmos w=0.72u\n"
                         ".ends garc_csmux_1\n",
        "garc_endtap_1": "* tap\n.subckt garc_endtap_1 H L VDD VSS\nX0 L H VSS VSS sg13_lv_nmos w=0.5u\n"
                         ".ends garc_endtap_1\n",
    }
    for name, text in slices.items():
        (tmp_path / f"{name}.spice").write_text(text)
    text = fixture.write(tmp_path / "out.spice", 4, tmp_path).read_text()
    assert ".subckt garc_cnt4_csel CK RST_N Q[0] Q[1] Q[2] Q[3] VDD VSS" in text
    assert "VDD xbit3_s xbit3_x VDD sg13_lv_pmos w=0.5u l=0.13u" in text
    assert "Q[3] xbit3_s VSS VSS sg13_lv_nmos" in text
    assert "Cw3 xbit3_s xbit3_x 1e-17" in text
    assert "xtap1_H" not in text and "xtap5_H" in text
    counter.check_netlist(tmp_path / "out.spice", "garc_cnt4_csel", 4)


def test_fixture_without_slice_netlists_fails(tmp_path):
    with pytest.raises(fixture.FixtureError, match="make builds"):
        fixture.write(tmp_path / "out.spice", 8, tmp_path / "none")


# ----------------------------------------------------------------------------
# ngspice on the fixture
# ----------------------------------------------------------------------------
# These runs need the kit, ngspice and the extracted slice netlists that make
# writes; each takes a few seconds of CPU on one core per run.

def on_fixture(tmp_path, capsys, *arguments, **faults):
    netlist = fixture.write(tmp_path / "fixture.spice", 8, **faults)
    code = counter.main(["garc_cnt8_csel", "8", "--netlist", str(netlist), "--out", str(tmp_path / "runs"),
                         "--corner", "tt", "--process", "tt", "--vdd", "1.2", "--temp", "25", *arguments])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    rows = (tmp_path / "runs" / counter.TABLE).read_text().splitlines()[1:]
    return captured.out.splitlines(), {row.split(",")[0]: row.split(",") for row in rows}


@pytest.mark.ngspice
def test_fixture_counts_at_tt(tmp_path, capsys):
    out, rows = on_fixture(tmp_path, capsys, "--k", "3,4,7")
    assert out == ["carry_runs = 3", "carry_wrong = 0", "reset_runs = 1", "reset_wrong = 0"]
    assert rows["carry_k07"][2:7] == ["0x7F", "0x7F", "0x80", "0x80", "right"]
    assert rows["reset"][2:7] == ["0xFF", "0xFF", "0x00", "0x00", "right"]


@pytest.mark.ngspice
def test_fault_si_of_bit_5_high_is_caught(tmp_path, capsys):
    out, rows = on_fixture(tmp_path, capsys, "--runs", "carry", "--k", "3-5", si_high=[5])
    assert out == ["carry_runs = 3", "carry_wrong = 1"]
    assert rows["carry_k04"][2:7] == ["0x0F", "0x0F", "0x10", "0x30", "wrong"]


@pytest.mark.ngspice
def test_fault_rst_n_of_bit_7_high_is_caught(tmp_path, capsys):
    out, rows = on_fixture(tmp_path, capsys, "--runs", "reset", rst_high=[7])
    assert out == ["reset_runs = 1", "reset_wrong = 1"]
    assert rows["reset"][2:7] == ["0xFF", "0xFF", "0x00", "0x80", "wrong"]
