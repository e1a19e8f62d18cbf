# ============================================================================
# test_bench3.py : measures and fit of the hit-latch bench
# ============================================================================

import importlib.util
import math
import pathlib
import shutil

import numpy
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
VDD  = 1.08


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("hitlatch_bench3", HERE / "bench3.py")


def edges(time, start, changes, length=20e-12):
    """A wave from a start level through (time of 50 %, level) changes, each a linear edge of the given length."""
    points, level = [(0.0, start)], start
    for at, new in changes:
        points += [(at - length / 2, level), (at + length / 2, new)]
        level = new
    points.append((time[-1] + 1, level))
    return VDD * numpy.interp(time, [t for t, _ in points], [v for _, v in points])


def waves(ck_changes, hit=(1e-9, 3e-9), end=4e-9):
    """HIT high from hit[0] to hit[1], and CK from (time, level) changes."""
    time = numpy.linspace(0, end, 40001)
    return {"time": time, "hit": edges(time, 0, [(hit[0], 1), (hit[1], 0)]), "ck": edges(time, 0, ck_changes)}


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_pwl_holds_each_level_until_the_next_edge():
    text = bench.pwl(0, [(1e-9, 1), (2e-9, 0)], 1.2)
    values = [float(word) for word in text[4:-1].split()]
    assert values[0:2] == [0.0, 0.0]
    assert values[2] == pytest.approx(1e-9 - bench.RAMP / 2)
    assert values[5] == 1.2
    assert values[-1] == 0.0


def test_pwl_refuses_edges_that_overlap():
    with pytest.raises(bench.BenchError, match="before the previous one ends"):
        bench.pwl(0, [(1e-9, 1), (1e-9 + bench.RAMP * 0.9, 0)], 1.2)


def test_case_refuses_an_unknown_gate_or_corner():
    with pytest.raises(bench.BenchError, match="gate"):
        bench.Case("x", "nokit_icg", "ss", [], 0, [], 1e-9)
    with pytest.raises(bench.BenchError, match="corner"):
        bench.Case("x", "proposal", "ff", [], 0, [], 1e-9)

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def write(tmp_path, lines):
    path = tmp_path / "out.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD_HEAD = " time v(hit) v(ck)"
GOOD_ROWS = [f" {i * 1e-11:.6e} 0.0 {0.01 * i:.4f}" for i in range(12)]


def test_good_wave(tmp_path):
    found = bench.read_wave(write(tmp_path, [GOOD_HEAD, *GOOD_ROWS]), ["hit", "ck"])
    assert found["ck"][11] == pytest.approx(0.11)
    assert len(found["time"]) == 12


@pytest.mark.parametrize("lines, message", [
    ([],                                               "empty"),
    ([" time v(hit) v(q0)", *GOOD_ROWS],               "holds columns"),
    ([GOOD_HEAD, *GOOD_ROWS[:9]],                      "9 time points"),
    ([GOOD_HEAD, *GOOD_ROWS, " 1.2e-10 0.0"],          "holds 2 values"),
    ([GOOD_HEAD, *GOOD_ROWS, " 1.2e-10 0.0 nan"],      "numbers"),
    ([GOOD_HEAD, *GOOD_ROWS, " 1.2e-10 0.0 x"],        "not numeric"),
    ([GOOD_HEAD, *GOOD_ROWS, " 1.0e-10 0.0 0.0"],      "time does not rise"),
])
def test_garbled_wave_fails(tmp_path, lines, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_wave(write(tmp_path, lines), ["hit", "ck"])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_wave(tmp_path / "out.txt", ["hit", "ck"])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.BenchError, match="PDK_ROOT"):
        bench.simulate(bench.delay_case("proposal", "ss"), tmp_path / "runs")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="cannot start ngspice"):
        bench.simulate(bench.delay_case("proposal", "ss"), tmp_path / "runs")


@pytest.mark.parametrize("output, code, message", [
    ("Error: unknown subckt: garc_hitlatch_1", 0, "unknown subckt"),
    ("doAnalyses: TRAN:  Timestep too small", 0, "Timestep too small"),
    ("", 1, "exited with code 1"),
    ("", 0, "cannot read"),
])
def test_failing_ngspice_fails(tmp_path, monkeypatch, output, code, message):
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\necho '{output}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:/usr/bin:/bin")
    with pytest.raises(bench.BenchError, match=message):
        bench.simulate(bench.delay_case("proposal", "ss"), tmp_path / "runs")


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def test_crossings_give_time_and_sense():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 1.0, 1.0, 0.0])
    assert bench.crossings(time, wave, 0.5) == [(0.5, 1), (2.5, -1)]


def test_delays_of_a_clean_pulse():
    found = bench.delays(waves([(1.25e-9, 1), (3.3e-9, 0)]), VDD)
    assert found["rise"] == pytest.approx(0.25e-9, abs=0.2e-12)
    assert found["fall"] == pytest.approx(0.3e-9, abs=0.2e-12)
    assert found["rise_slew"] == pytest.approx(12e-12, abs=0.2e-12)


def test_delays_fail_when_ck_never_rises():
    with pytest.raises(bench.BenchError, match="no rising crossing"):
        bench.delays(waves([]), VDD)


def test_late_rise_is_counted_and_clean():
    found = bench.outcome(waves([(1.9e-9, 1), (3.3e-9, 0)]), VDD)
    assert found["counted"] and bench.clean(found)
    assert found["settle"] == pytest.approx(0.9e-9, abs=0.2e-12)


def test_no_ck_is_a_clean_miss():
    found = bench.outcome(waves([]), VDD)
    assert not found["counted"] and found["settle"] is None and bench.clean(found)


def test_cut_pulse_is_not_clean():
    found = bench.outcome(waves([(1.25e-9, 1), (1.7e-9, 0)]), VDD)
    assert not found["counted"]
    assert found["settle"] == pytest.approx(0.7e-9, abs=0.2e-12)
    assert not bench.clean(found)


def test_runt_under_half_swing_is_not_clean():
    case = waves([(1.5e-9, 0.3), (1.6e-9, 0)])
    found = bench.outcome(case, VDD)
    assert not found["counted"] and found["touched"] and not bench.clean(found)


def test_outcome_needs_a_hit():
    case = waves([])
    case["hit"] = numpy.zeros_like(case["time"])
    with pytest.raises(bench.BenchError, match="no hit"):
        bench.outcome(case, VDD)

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

TAU, T0, NOMINAL, BALANCE = 80e-12, 60e-12, 220e-12, -120e-12


def point(distance, counted=True, late=None):
    late = TAU * math.log(T0 / distance) if late is None else late
    return {"offset": BALANCE - distance, "counted": counted, "settle": NOMINAL + late}


def test_fit_finds_tau_and_aperture():
    points = [point(10 ** -k * 1e-12) for k in range(0, 9)]
    found = bench.fit(points, BALANCE, NOMINAL, bench.WIDTH)
    assert found["tau"] == pytest.approx(TAU, rel=1e-6)
    assert found["T0"] == pytest.approx(T0, rel=1e-6)


def test_fit_takes_only_the_chosen_side():
    points = [point(10 ** -k * 1e-12) for k in range(0, 8)] + [point(1e-13, counted=False, late=500e-12)]
    assert bench.fit(points, BALANCE, NOMINAL, bench.WIDTH)["points"] == 8


def test_fit_of_the_other_side():
    points = [point(10 ** -k * 1e-12, counted=False) for k in range(0, 6)] + [point(1e-13)]
    assert bench.fit(points, BALANCE, NOMINAL, bench.WIDTH, counted=False)["points"] == 6


def test_point_just_short_of_the_regenerative_range_is_left_out():
    base = [point(10 ** -k * 1e-12) for k in range(3, 7)]
    under = point(1e-12, late=bench.LATE_LOW - 1e-15)
    over = point(1e-12, late=bench.LATE_LOW + 1e-15)
    assert bench.fit(base + [under], BALANCE, NOMINAL, bench.WIDTH)["points"] == 4
    assert bench.fit(base + [over], BALANCE, NOMINAL, bench.WIDTH)["points"] == 5


def test_point_settling_at_the_end_of_the_hit_is_left_out():
    base = [point(10 ** -k * 1e-12) for k in range(3, 7)]
    last = point(1e-20, late=bench.WIDTH - NOMINAL)
    just = point(1e-20, late=bench.WIDTH - NOMINAL - 1e-15)
    assert bench.fit(base + [last], BALANCE, NOMINAL, bench.WIDTH)["points"] == 4
    assert bench.fit(base + [just], BALANCE, NOMINAL, bench.WIDTH)["points"] == 5


@pytest.mark.parametrize("count, fails", [(2, True), (3, False)])
def test_fit_needs_three_points(count, fails):
    points = [point(10 ** -k * 1e-12) for k in range(3, 3 + count)]
    if fails:
        with pytest.raises(bench.BenchError, match="2 points"):
            bench.fit(points, BALANCE, NOMINAL, bench.WIDTH)
    else:
        assert bench.fit(points, BALANCE, NOMINAL, bench.WIDTH)["points"] == 3


def test_lateness_that_shrinks_towards_balance_fails():
    points = [point(10 ** -k * 1e-12, late=200e-12 - 10e-12 * k) for k in range(0, 6)]
    with pytest.raises(bench.BenchError, match="does not grow"):
        bench.fit(points, BALANCE, NOMINAL, bench.WIDTH)

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def test_minimum_width_gives_ten_time_constants():
    least = bench.minimum_width(60e-12, 220e-12, 310e-12, 430e-12)
    assert least == pytest.approx(600e-12 - 90e-12 + 430e-12)
    assert bench.resolving_time(least, 220e-12, 310e-12, 430e-12) == pytest.approx(600e-12)


def test_window_by_hand():
    assert bench.window(50e-12, 60e-12, 600e-12) == pytest.approx(50e-12 * 4.539993e-5, rel=1e-6)


@pytest.mark.parametrize("windows", [{"rise": 2e-15, "fall": 1e-15}, {"rise": 1e-15, "fall": 2e-15}])
def test_worst_window_in_both_orders(windows):
    edge, value = bench.worst(windows)
    assert value == 2e-15 and windows[edge] == 2e-15


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst({})


def test_matrix_figure_by_hand():
    # 65536 pixels, 1e6 hits/s, 1e3 shutter edges/s, window 1e-15 s: 6.5536e-2 partial counts per second
    assert bench.matrix_mtbf(1e-15) == pytest.approx(1 / 6.5536e-2)


def chain(gate, edge, tau, aperture):
    points = [{"offset": BALANCE - d, "counted": True, "settle": NOMINAL + tau * math.log(aperture / d)}
              for d in (10 ** -k * 1e-12 for k in range(0, 9))]
    return {"gate": gate, "edge": edge, "balance": BALANCE, "points": points}


@pytest.mark.parametrize("taus", [(70e-12, 80e-12), (80e-12, 70e-12)])
def test_judge_takes_the_greater_tau_in_both_orders(taus):
    delay = {"rise": NOMINAL, "fall": 300e-12, "pulse": 430e-12}
    found = bench.judge(delay, [chain("proposal", "rise", taus[0], T0), chain("proposal", "fall", taus[1], T0)])
    assert found["tau"] == pytest.approx(80e-12, rel=1e-6)
    assert found["least"] == pytest.approx(800e-12 + NOMINAL - 300e-12 + 430e-12, rel=1e-6)
    slow = "rise" if taus[0] > taus[1] else "fall"
    assert found["worst"][0] == slow
    assert found["windows"][slow] == pytest.approx(T0 * math.exp(-10), rel=1e-6)


@pytest.mark.parametrize("taus, code", [((80e-12, 90e-12), 0), ((90e-12, 80e-12), 1)])
def test_compare_meets_or_misses_the_window_row(tmp_path, capsys, taus, code):
    delay = tmp_path / "delay.json"
    chains = tmp_path / "chains.json"
    entry = {"rise": NOMINAL, "fall": 300e-12, "pulse": 430e-12}
    delay.write_text(bench.json.dumps({"proposal": entry, "reference": entry}))
    own, other = taus
    chains.write_text(bench.json.dumps([chain("proposal", "rise", own, T0), chain("proposal", "fall", own, T0),
                                        chain("reference", "rise", other, T0), chain("reference", "fall", other, T0)]))
    assert bench.main(["compare", "--delay", str(delay), "--chains", str(chains), "--out", str(tmp_path / "c.json")]) == code
    assert ("spec window: met" in capsys.readouterr().out) == (code == 0)


def test_compare_needs_both_edges_of_both_gates(tmp_path):
    delay = tmp_path / "delay.json"
    chains = tmp_path / "chains.json"
    entry = {"rise": NOMINAL, "fall": 300e-12, "pulse": 430e-12}
    delay.write_text(bench.json.dumps({"proposal": entry, "reference": entry}))
    chains.write_text(bench.json.dumps([chain("proposal", "rise", TAU, T0), chain("proposal", "fall", TAU, T0),
                                        chain("reference", "rise", TAU, T0)]))
    assert bench.main(["compare", "--delay", str(delay), "--chains", str(chains)]) == 1

# ----------------------------------------------------------------------------
# Bisections
# ----------------------------------------------------------------------------

def test_bisection_closes_on_the_balance(monkeypatch):
    def fake(gate, corner, edge, offset, root):
        return {"offset": offset, "counted": offset < -123.456e-12, "settle": None, "cpu": 0.0}
    monkeypatch.setattr(bench, "probe", fake)
    found = bench.bisect("proposal", "ss", "rise", -500e-12, 250e-12, 30, "runs")
    assert found["balance"] == pytest.approx(-123.456e-12, abs=1e-20)
    assert len(found["points"]) == 32


@pytest.mark.parametrize("steps", [0, -1])
def test_bisection_needs_a_step(monkeypatch, steps):
    with pytest.raises(bench.BenchError, match="at least one step"):
        bench.bisect("proposal", "ss", "rise", -500e-12, 250e-12, steps, "runs")


def test_bisection_with_equal_ends_fails(monkeypatch):
    monkeypatch.setattr(bench, "probe", lambda *args: {"offset": 0, "counted": True, "settle": None, "cpu": 0.0})
    with pytest.raises(bench.BenchError, match="both ends count"):
        bench.bisect("proposal", "ss", "rise", -500e-12, 250e-12, 10, "runs")


def test_least_gap_closes_on_the_limit():
    found = bench.least_gap(lambda low: (low >= 345e-12, 0.5), 100e-12, 1000e-12, 20)
    assert found["least"] == pytest.approx(345e-12, abs=1e-15)
    assert found["runs"] == 22 and found["cpu"] == pytest.approx(11.0)


@pytest.mark.parametrize("limit", [50e-12, 2000e-12])
def test_least_gap_needs_a_wrong_and_a_right_end(limit):
    with pytest.raises(bench.BenchError, match="shortest gap"):
        bench.least_gap(lambda low: (low >= limit, 0.0), 100e-12, 1000e-12, 5)

# ----------------------------------------------------------------------------
# Bit slice pulse width
# ----------------------------------------------------------------------------

LIBERTY = ROOT / "lib" / "garc_ss_1p08V_125C.lib"


def test_pulse_width_at_the_table_points():
    assert bench.minimum_pulse(LIBERTY, 0.0186e-9) == pytest.approx(0.406781e-9)
    assert bench.minimum_pulse(LIBERTY, 0.3294e-9) == pytest.approx(0.4595e-9)
    assert bench.minimum_pulse(LIBERTY, 0.174e-9) == pytest.approx((0.406781e-9 + 0.4595e-9) / 2)


@pytest.mark.parametrize("slew", [0.0185e-9, 2.5075e-9])
def test_pulse_width_past_the_table_fails(slew):
    with pytest.raises(bench.BenchError, match="outside the table"):
        bench.minimum_pulse(LIBERTY, slew)


TABLE = """  cell (garc_cntbit_1) {
    pin (CK) {
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \\
            "VALUES" \\
          );
        }
      }
    }
  }
"""


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("VALUES", "0.4, 0.5, 2.4"),               None),
    (TABLE.replace("VALUES", "0.4, x, 2.4"),                 "not numeric"),
    (TABLE.replace("VALUES", "0.4, 0.5"),                    "3 slews and 2 values"),
    (TABLE.replace("garc_cntbit_1", "nokit_bit"),            "no cell"),
    (TABLE.replace("pin (CK)", "pin (T)"),                   "no pin"),
    (TABLE.replace("min_pulse_width", "setup_rising"),       "no min_pulse_width"),
])
def test_made_up_liberty(tmp_path, text, message):
    path = tmp_path / "nokit.lib"
    path.write_text(text)
    if message is None:
        assert bench.minimum_pulse(path, 0.0186e-9) == pytest.approx(0.4e-9)
    else:
        with pytest.raises(bench.BenchError, match=message):
            bench.minimum_pulse(path, 0.0186e-9)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.minimum_pulse(tmp_path / "nokit.lib", 0.0186e-9)

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("argv, message", [
    (["delay", "--jobs", "5"],            "1 to 4"),
    (["delay", "--jobs", "0"],            "1 to 4"),
    (["delay", "--gates", "nokit_icg"],   "unknown gate"),
    (["bisect", "--edges", "up"],         "unknown gate or edge up"),
    (["row"],                             "needs --offset"),
    (["pair"],                            "needs --offset"),
    (["point"],                           "needs --offset"),
    (["compare"],                         "needs --delay"),
])
def test_command_line_refusals(tmp_path, capsys, argv, message):
    assert bench.main(argv + ["--runs", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_proposal_delay_at_tt(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    waves, cpu = bench.simulate(bench.delay_case("proposal", "tt"), tmp_path)
    found = bench.delays(waves, bench.CORNERS["tt"].vdd)
    assert 100e-12 < found["rise"] < 200e-12
    assert 150e-12 < found["fall"] < 250e-12
    assert cpu > 0
