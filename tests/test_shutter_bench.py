# ============================================================================
# test_shutter_bench.py : shutter, hit-width, low-time and power-up benches
# ============================================================================

import importlib.util
import math
import os
import pathlib

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "shutter"
VDD    = 1.2
KIT    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


shutter = load("shutter_bench", ROOT / "benches" / "shutter.py")


# ----------------------------------------------------------------------------
# Fit of tau and T0
# ----------------------------------------------------------------------------

TAU = 106e-12
T0  = 17.5e-12


def made_up(distances, tau=TAU, t0=T0):
    return [(distance, tau * math.log(t0 / distance)) for distance in distances]


def test_fit_gives_back_tau_and_t0():
    found = shutter.fit(made_up([1e-12 / 2 ** k for k in range(12)]))
    assert found.tau == pytest.approx(TAU, rel=1e-9)
    assert found.t0 == pytest.approx(T0, rel=1e-9)
    assert found.points == 12
    assert found.spread < 1e-18


def test_fit_of_a_steeper_latch():
    found = shutter.fit(made_up([3e-13, 1e-14, 2e-16], tau=20e-12, t0=4e-12))
    assert (found.tau, found.t0) == (pytest.approx(20e-12), pytest.approx(4e-12))


@pytest.mark.parametrize("points, message", [
    (made_up([1e-13, 1e-14]),                 "2 points enter the fit"),
    ([],                                      "0 points enter the fit"),
    ([(1e-13, 0.1e-9), (1e-14, 0.05e-9), (1e-15, 0.0)], "does not grow"),
    ([(1e-13, 0.1e-9), (1e-13, 0.2e-9), (1e-13, 0.3e-9)], "share one distance"),
])
def test_fit_refuses(points, message):
    with pytest.raises(shutter.BenchError, match=message):
        shutter.fit(points)


def count(delay, resolved=True, hit_rise=1e-9, hit_fall=3e-9):
    high = hit_rise + delay + 0.1e-9 if resolved else hit_fall + 1e-12
    return shutter.Pulse("count", hit_rise, hit_fall, rise=hit_rise + delay, fall=hit_fall + 0.3e-9, top=VDD,
                         high=high, slew=0.05e-9)


BALANCE = 90e-12
WIDTH   = 1e-18
NOMINAL = 0.38e-9


def test_fit_points_limits():
    far = shutter.FIT_FROM
    near = shutter.GUARD * WIDTH
    trials = [
        (BALANCE + far * 0.999,         count(0.6e-9)),          # just inside the far limit: in
        (BALANCE + far * 1.001,         count(0.59e-9)),         # just past it: out
        (BALANCE + near * 1.001,        count(1.5e-9)),          # just outside the guard: in
        (BALANCE + near * 0.999,        count(1.51e-9)),         # just inside it: out
        (BALANCE + 1e-15,               count(1.4e-9, resolved=False)),   # resolves after HIT falls: out
        (BALANCE + 2e-15,               count(1.3e-9)),          # resolves before HIT falls: in
        (BALANCE - 3e-13,               shutter.Pulse("miss", 1e-9, 3e-9, top=0.0)),
        (BALANCE + 4e-13,               shutter.Pulse("partial", 1e-9, 3e-9, top=0.5)),
    ]
    points = shutter.fit_points(trials, BALANCE, WIDTH, NOMINAL)
    assert [pytest.approx(distance, rel=1e-6) for distance, _ in points] == [far * 0.999, near * 1.001, 2e-15]
    assert [extra for _, extra in points] == [pytest.approx(0.6e-9 - NOMINAL), pytest.approx(1.5e-9 - NOMINAL),
                                              pytest.approx(1.3e-9 - NOMINAL)]


def test_resolved_means_ninety_percent_before_hit_falls():
    assert count(1e-9).resolved
    assert not count(1e-9, resolved=False).resolved
    edge = shutter.Pulse("count", 1e-9, 3e-9, rise=2.9e-9, fall=3.2e-9, top=VDD, high=3e-9)
    assert not edge.resolved


# ----------------------------------------------------------------------------
# Window, minimum width and matrix against worked figures
# ----------------------------------------------------------------------------

def test_resolving_time_and_least_width():
    # 1.6 ns - (380 ps - 316 ps) - 407 ps = 1129 ps
    assert shutter.resolving(1.6e-9, 0.38e-9, 0.316e-9, 0.407e-9) == pytest.approx(1.129e-9)
    # 10 x 100 ps + 64 ps + 407 ps = 1471 ps
    least = shutter.least_width(100e-12, 0.38e-9, 0.316e-9, 0.407e-9)
    assert least == pytest.approx(1.471e-9)
    assert shutter.resolving(least, 0.38e-9, 0.316e-9, 0.407e-9) == pytest.approx(1e-9)


def test_window_and_matrix_by_hand():
    # T0 alone at t_r = 0: 18 ps gives 65536 x 1e6 x 1e3 x 18e-12 = 1179.6 per second, 0.848 ms apart
    assert shutter.window(18e-12, TAU, 0) == 18e-12
    assert shutter.between(18e-12) == pytest.approx(8.4776e-4, rel=1e-4)
    # t_r = 10 tau: 17.5 ps x exp(-10) = 0.79453 fs, 19.20 s apart
    window = shutter.window(17.5e-12, TAU, 10 * TAU)
    assert window == pytest.approx(7.9453e-16, rel=1e-4)
    assert shutter.between(window) == pytest.approx(19.205, rel=1e-3)


class Chain:
    """Stand-in of an edge with its own fit and delays."""

    def __init__(self, name, tau, t0, rise=0.38e-9, fall=0.316e-9):
        self.name, self.fit, self.span = name, shutter.Fit(tau, t0, 0, 5), 0.0
        self.nominal = shutter.Pulse("count", 0, 1e-9, rise=rise, fall=1e-9 + fall)

    least_width = shutter.Edge.least_width
    window = shutter.Edge.window


@pytest.mark.parametrize("order", [0, 1])
def test_greatest_least_width_and_window_in_both_orders(order):
    slow, fast = Chain("rise", 110e-12, 10e-12), Chain("fall", 90e-12, 30e-12)
    edges = [slow, fast] if order == 0 else [fast, slow]
    assert shutter.greatest(edges, lambda edge: edge.least_width(0.4e-9)) is slow
    least = slow.least_width(0.4e-9)
    # at the slow edge's minimum width the fast edge's window is the wider: 30 ps exp(-1100/90) against 10 ps exp(-10)
    assert shutter.greatest(edges, lambda edge: edge.window(least, 0.4e-9)) is slow
    assert fast.window(least, 0.4e-9) < slow.window(least, 0.4e-9)
    wide = Chain("fall", 100e-12, 80e-12)
    pair = [slow, wide] if order == 0 else [wide, slow]
    assert shutter.greatest(pair, lambda edge: edge.window(least, 0.4e-9)) is wide


@pytest.mark.parametrize("items, found", [
    ([("held", 0.30e-9), ("rise", 0.45e-9), ("fall", 0.20e-9)], "rise"),
    ([("fall", 0.20e-9), ("rise", 0.45e-9), ("held", 0.30e-9)], "rise"),
    ([("held", 0.30e-9), ("fall", 0.30e-9)],                    "held"),
    ([("fall", 0.30e-9), ("held", 0.30e-9)],                    "fall"),
])
def test_greatest_low_time_in_both_orders(items, found):
    assert shutter.greatest(items, lambda item: item[1])[0] == found


def test_greatest_of_nothing_fails():
    with pytest.raises(shutter.BenchError):
        shutter.greatest([], lambda item: item)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def test_bisect_closes_on_the_crossing_from_both_sides():
    for passes_high in (True, False):
        def trial(value):
            return (value > 0.3e-12) == passes_high, value
        low, high, trials = shutter.bisect(-0.5e-9, 0.5e-9, 30, trial, passes_high)
        assert low < 0.3e-12 <= high
        assert high - low == pytest.approx(1e-9 / 2 ** 30)
        assert [value for value, _ in trials[:2]] == [0.5e-9, -0.5e-9]
        assert len(trials) == 32


@pytest.mark.parametrize("crossing, message", [(0.6e-9, "high end"), (-0.6e-9, "low end")])
def test_bisect_without_a_crossing_fails(crossing, message):
    with pytest.raises(shutter.BenchError, match=message):
        shutter.bisect(-0.5e-9, 0.5e-9, 4, lambda value: (value > crossing, value), True)


def test_narrow_halves_towards_the_edge():
    assert shutter.narrow(0.0, 1.0, 10, lambda value: value >= 0.3) == pytest.approx(0.3, abs=1e-3)
    assert shutter.narrow(0.0, 1.0, 1, lambda value: value >= 0.3) == 0.25


def test_runt_is_a_ck_over_ten_percent_without_a_full_pulse():
    least = 0.44e-9
    full = shutter.Pulse("partial", 1e-9, 3e-9, rise=1.4e-9, fall=1.84e-9, top=VDD, high=1.5e-9)
    short = shutter.Pulse("partial", 1e-9, 3e-9, rise=1.4e-9, fall=1.8399e-9, top=VDD, high=1.5e-9)
    low = shutter.Pulse("partial", 1e-9, 3e-9, rise=1.4e-9, fall=1.6e-9, top=0.7)
    miss = shutter.Pulse("miss", 1e-9, 3e-9, top=0.05)
    assert [shutter.runt(found, VDD, least) for found in (full, short, low, miss)] == [False, True, True, False]


class Stub:
    """Bench whose CK outcome follows the SHUT lead: runts between two leads on the miss side of SHUT falling."""

    def __init__(self, inner, outer):
        self.vdd, self.inner, self.outer, self.leads = VDD, inner, outer, []
        self.runs = self

    def note(self, *items):
        pass

    def shut(self, rising, lead):
        return lead

    def single(self, kind, name, sources, loads, width, tran):
        lead = sources["shut"]
        self.leads.append(lead)
        return outcome(lead, self.inner, self.outer)


def outcome(lead, inner, outer):
    if lead < inner:
        return shutter.Pulse("count", 1e-9, 3e-9, rise=1.4e-9, fall=3.3e-9, top=VDD, high=1.5e-9)
    if lead < outer:
        return shutter.Pulse("partial", 1e-9, 3e-9, rise=1.4e-9, fall=1.6e-9, top=VDD, high=1.5e-9)
    return shutter.Pulse("miss", 1e-9, 3e-9, top=0.0)


def edge_with(trials, name="fall", balance=40e-12):
    found = shutter.Edge.__new__(shutter.Edge)
    found.name, found.balance, found.trials = name, balance, trials
    return found


def test_runt_span_of_a_cut_pulse():
    inner, outer = 40.3e-12, 50.2e-12
    leads = [40e-12 + 1e-15, 40.5e-12, 45e-12, 60e-12, 20e-12]
    trials = [(lead, outcome(lead, inner, outer)) for lead in leads]
    stub = Stub(inner, outer)
    span = shutter.runt_span(stub, edge_with(trials), ["cload"], 0.44e-9)
    # each end halved 8 times: (60 - 45) ps / 256 and (40.5 - 40.001) ps / 256
    assert span == pytest.approx(outer - inner, abs=15e-12 / 256 + 0.5e-12 / 256)
    assert len(stub.leads) == 2 * shutter.RUNT
    assert all(lead > 40e-12 for lead in stub.leads)


def test_runt_span_without_runts_is_zero_and_runs_nothing():
    trials = [(lead, outcome(lead, 0, 41e-12)) for lead in (45e-12, 42e-12, 30e-12)]
    stub = Stub(0, 41e-12)
    assert shutter.runt_span(stub, edge_with(trials), [], 0.44e-9) == 0.0
    assert stub.leads == []


def test_runt_span_without_a_clean_miss_beyond_fails():
    trials = [(lead, outcome(lead, 40.3e-12, 1.0)) for lead in (40.5e-12, 45e-12)]
    with pytest.raises(shutter.BenchError, match="no clean miss beyond the runts"):
        shutter.runt_span(Stub(40.3e-12, 1.0), edge_with(trials), [], 0.44e-9)


def test_runt_span_looks_below_the_balance_for_shut_rising():
    trials = [(lead, outcome(-lead, -39.7e-12, -30e-12)) for lead in (30e-12, 39e-12, 41e-12)]
    stub = Stub(-39.7e-12, -30e-12)
    stub.single = lambda kind, name, sources, loads, width, tran: outcome(-sources["shut"], -39.7e-12, -30e-12)
    span = shutter.runt_span(stub, edge_with(trials, "rise"), [], 0.44e-9)
    assert span == pytest.approx(9.7e-12, abs=0.1e-12)


def test_late_window_leaves_the_runt_span_out():
    slow, fast = Chain("rise", 110e-12, 10e-12), Chain("fall", 90e-12, 30e-12)
    fast.span = 5e-12
    least = slow.least_width(0.4e-9)
    assert shutter.late_window([slow, fast], least, 0.4e-9) == pytest.approx(slow.window(least, 0.4e-9))
    assert shutter.late_window([fast, slow], least, 0.4e-9) == pytest.approx(slow.window(least, 0.4e-9))
    assert fast.window(least, 0.4e-9) > 5e-12


def test_hits_cut_a_short_low_time_to_a_dip():
    train = shutter.hits(VDD, [1e-9, 1e-9], [0.05e-9])
    times = [at for at, _ in train]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert min(volts for at, volts in train if 1.5e-9 < at < 2e-9) == pytest.approx(VDD / 2)
    wide = shutter.hits(VDD, [1e-9, 1e-9], [0.3e-9])
    assert [round(at * 1e12, 6) for at, _ in wide] == [0, 650, 750, 1650, 1750, 1950, 2050, 2950, 3050]


# ----------------------------------------------------------------------------
# Waveforms and pulses
# ----------------------------------------------------------------------------

def wave_text(columns):
    names = list(columns)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


def ramp_points(times, level_of):
    return [level_of(at) for at in times]


def trapezoid(at, rise, fall, ramp=0.1e-9, top=VDD):
    if at <= rise - ramp / 2 or at >= fall + ramp / 2:
        return 0.0
    if at < rise + ramp / 2:
        return top * (at - rise + ramp / 2) / ramp
    if at <= fall - ramp / 2:
        return top
    return top * (fall + ramp / 2 - at) / ramp


TIMES = [k * 5e-12 for k in range(801)]


def wave(ck_rise=None, ck_fall=None, top=VDD, hit=(0.7e-9, 2.7e-9)):
    ck = [0.0] * len(TIMES) if ck_rise is None else [trapezoid(at, ck_rise, ck_fall, top=top) for at in TIMES]
    return shutter.Wave(TIMES, {"v(hit)": [trapezoid(at, *hit) for at in TIMES], "v(ck)": ck})


def test_pulse_of_a_count():
    found = shutter.pulse(wave(1.1e-9, 3.0e-9), VDD, 0, TIMES[-1])
    assert found.outcome == "count"
    assert found.delay == pytest.approx(0.4e-9)
    assert found.release == pytest.approx(0.3e-9)
    assert found.width == pytest.approx(1.9e-9)
    assert found.slew == pytest.approx(0.06e-9)
    assert found.resolved


@pytest.mark.parametrize("rise, fall, top, outcome", [
    (None,   None,   VDD,       "miss"),
    (1.1e-9, 3.0e-9, 0.1201,    "partial"),   # just over 10 %
    (1.1e-9, 3.0e-9, 0.1199,    "miss"),
    (1.1e-9, 3.0e-9, 1.079,     "partial"),   # just under 90 %
    (1.1e-9, 3.0e-9, 1.081,     "count"),
    (1.1e-9, 2.6e-9, VDD,       "partial"),   # falls before HIT does
])
def test_pulse_outcomes(rise, fall, top, outcome):
    assert shutter.pulse(wave(rise, fall, top), VDD, 0, TIMES[-1]).outcome == outcome


def test_pulse_with_ck_high_at_the_start_is_partial():
    found = shutter.pulse(wave(0.0, 3.0e-9), VDD, 0.2e-9, TIMES[-1])
    assert found.outcome == "partial"


def test_pulse_without_a_hit_fails():
    with pytest.raises(shutter.BenchError, match="HIT does not rise"):
        shutter.pulse(wave(1.1e-9, 3.0e-9), VDD, 1.0e-9, TIMES[-1])
    with pytest.raises(shutter.BenchError, match="HIT does not fall"):
        shutter.pulse(wave(1.1e-9, 3.0e-9), VDD, 0, 2.0e-9)


@pytest.mark.parametrize("values, found", [
    ([1.2, 1.2, 0.6, 0.0],               (1, 0)),
    ([1.2, 0.6, 1.2, 0.0, 1.2],          (2, 1)),
    ([0.0, 0.6, 0.0],                    (0, 0)),     # a runt is no swing
    ([1.2, 0.2, 1.2],                    (0, 1)),     # nor a dip that stays over 10 %
    ([0.0, 1.08, 0.12],                  (2, 0)),     # 90 % and 10 % of 1.2 V are the band edges
    ([0.0, 1.079, 0.0],                  (0, 0)),
    ([1.2, 0.0, 0.6],                    (1, None)),
])
def test_swings(values, found):
    assert shutter.swings(values, VDD) == found


def test_expected_swings_of_a_wrap_and_of_two_counts():
    assert shutter.expected_swings([0xF, 0x0], 4) == [(1, 0)] * 4
    assert shutter.expected_swings([0, 1, 2], 4) == [(2, 0), (1, 1), (0, 0), (0, 0)]
    assert shutter.expected_swings([0, 0, 1], 4) == [(1, 1), (0, 0), (0, 0), (0, 0)]


def test_charge_of_a_ramp():
    times = [0, 1e-9, 2e-9, 3e-9]
    ramp = shutter.Wave(times, {"i(vck)": [0, -1e-3, -1e-3, 0], "v(ck)": [0, 0, 0, 0]})
    assert shutter.charge(ramp, 0, 3e-9) == pytest.approx(2e-12)
    assert shutter.charge(ramp, 0.5e-9, 1.5e-9) == pytest.approx(0.875e-12)


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

NAMES = ["v(hit)", "v(ck)"]
GOOD  = "time v(hit) v(ck)\n0 0 0\n1e-9 1.2 0\n2e-9 1.2 1.2\n"


def test_read_wave():
    found = shutter.read_wave(write(GOOD), NAMES)
    assert found.time == [0, 1e-9, 2e-9]
    assert found["v(ck)"] == [0, 0, 1.2]


_folder = None


def write(text):
    path = _folder / "wave.txt"
    path.write_text(text)
    return path


@pytest.fixture(autouse=True)
def folder(tmp_path):
    global _folder
    _folder = tmp_path


@pytest.mark.parametrize("text, message", [
    ("",                                               "columns none"),
    ("time v(hit)\n0 0\n1e-9 1\n",                     "the bench needs"),
    ("time v(ck) v(hit)\n0 0 0\n1e-9 1 1\n",           "the bench needs"),
    (GOOD.replace("1e-9 1.2 0", "1e-9 1.2"),           "line 3 is not 3 numbers"),
    (GOOD.replace("1e-9 1.2 0", "1e-9 1.2 zero"),      "line 3 is not 3 numbers"),
    (GOOD.replace("1e-9 1.2 0", "1e-9 1.2 nan"),       "line 3 is not 3 numbers"),
    (GOOD.replace("1e-9 1.2 0", "1e-9 1.2 0 0"),       "line 3 is not 3 numbers"),
    (GOOD.replace("2e-9", "0.5e-9"),                   "time runs back at line 4"),
    ("time v(hit) v(ck)\n0 0 0\n",                     "1 time points"),
])
def test_read_wave_refuses_garbled_output(text, message):
    with pytest.raises(shutter.BenchError, match=message.replace("(", r"\(").replace(")", r"\)")):
        shutter.read_wave(write(text), NAMES)


def test_read_wave_without_a_file_fails(tmp_path):
    with pytest.raises(shutter.BenchError, match="cannot read the waveform"):
        shutter.read_wave(tmp_path / "absent.txt", NAMES)


# ----------------------------------------------------------------------------
# Liberty of the bit slice
# ----------------------------------------------------------------------------

def test_least_pulses_interpolate_at_the_slew():
    high, low = shutter.least_pulses(CASES / "bit.lib", 0.16e-9)
    assert high == pytest.approx(0.435e-9)
    assert low == pytest.approx(0.375e-9)
    assert shutter.least_pulses(CASES / "bit.lib", 0.02e-9) == (pytest.approx(0.4e-9), pytest.approx(0.34e-9))


@pytest.mark.parametrize("slew", [0.0199e-9, 2.5001e-9])
def test_least_pulses_refuse_a_slew_outside_the_table(slew):
    with pytest.raises(shutter.BenchError, match="outside the table"):
        shutter.least_pulses(CASES / "bit.lib", slew)


@pytest.mark.parametrize("change, message", [
    (("garc_cntbit_1", "garc_other_1"),        "no cell garc_cntbit_1"),
    (("pin (CK)", "pin (CLK)"),                "no pin CK"),
    (("min_pulse_width", "setup_rising"),      "no min_pulse_width"),
    (("fall_constraint", "fall_power"),        "no fall_constraint"),
    (('"0.4, 0.47, 2.4"', '"0.4, 0.47"'),      "cannot be read|has 1 rows"),
])
def test_least_pulses_of_a_wrong_liberty_fail(tmp_path, change, message):
    path = tmp_path / "bit.lib"
    path.write_text((CASES / "bit.lib").read_text().replace(*change))
    with pytest.raises(shutter.BenchError, match=message):
        shutter.least_pulses(path, 0.1e-9)


def test_least_pulses_without_a_liberty_fail(tmp_path):
    with pytest.raises(shutter.BenchError, match="cannot read Liberty"):
        shutter.least_pulses(tmp_path / "absent.lib", 0.1e-9)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def parts():
    return shutter.subcircuits([CASES / "gates.spice", CASES / "row.spice"])


def test_parts_are_wired_by_pin_name():
    found = parts()
    gate = shutter.Part("nokit_gate", {"clock": "CLK", "enable": "EN", "out": "OUT"}, found)
    assert gate.instance("xgate", {"clock": "hit", "enable": "shut", "out": "gclk"}) == \
        "xgate gclk shut hit vdd vss nokit_gate"
    latch = shutter.Part("NOKIT_LATCH", {"clock": "hit", "enable": "shut", "out": "ck"}, found)
    assert latch.instance("xgate", {"clock": "hit", "enable": "shut", "out": "ck"}) == \
        "xgate hit shut ck vdd vss NOKIT_LATCH"


@pytest.mark.parametrize("cell, pins, message", [
    ("nokit_absent", {"clock": "HIT", "enable": "SHUT", "out": "CK"}, "holds .subckt nokit_absent"),
    ("nokit_latch",  {"clock": "HIT", "enable": "GATE", "out": "CK"}, "without GATE for enable"),
    ("nokit_spare",  {"clock": "HIT", "enable": "SHUT", "out": "CK"}, "port TE, which the bench does not drive"),
])
def test_parts_that_do_not_fit_fail(cell, pins, message):
    with pytest.raises(shutter.BenchError, match=message):
        shutter.Part(cell, pins, parts())


def test_row_is_checked_and_preset():
    row = shutter.Row("nokit_row4", 4, parts())
    assert row.instance() == "xrow ck rst_n q0 q1 q2 q3 vdd vss nokit_row4"
    assert row.preset(0b0101) == [".ic v(xrow.xbit0_s)=0 v(xrow.xbit0_x)={vdd}",
                                  ".ic v(xrow.xbit1_s)={vdd} v(xrow.xbit1_x)=0",
                                  ".ic v(xrow.xbit2_s)=0 v(xrow.xbit2_x)={vdd}",
                                  ".ic v(xrow.xbit3_s)={vdd} v(xrow.xbit3_x)=0"]


@pytest.mark.parametrize("change, bits, message", [
    (None,                              8, "the bench needs CK RST_N Q\\[0\\]"),
    (("C4 xbit3_s xbit3_x", "C4 a b"),  4, "no net xbit3_s, xbit3_x"),
    (("Q[0] Q[1]", "Q[1] Q[0]"),        4, "the bench needs"),
])
def test_row_that_does_not_fit_fails(tmp_path, change, bits, message):
    path = tmp_path / "row.spice"
    text = (CASES / "row.spice").read_text()
    path.write_text(text.replace(*change) if change else text)
    with pytest.raises(shutter.BenchError, match=message):
        shutter.Row("nokit_row4", bits, shutter.subcircuits([path]))


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(shutter.BenchError, match="cannot read the netlist"):
        shutter.subcircuits([tmp_path / "absent.spice"])


# ----------------------------------------------------------------------------
# Bench with a stand-in ngspice
# ----------------------------------------------------------------------------

ROW_NAMES = ["v(hit)", "v(ck)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"]


def power_wave(levels=(0, 0, 0, 0), ck=0.0):
    times = [0, 0.6e-9, 1.15e-9, 1.25e-9, 2.4e-9]
    columns = {"time": times, "v(hit)": [0, VDD, VDD, 0, 0], "v(ck)": [0, 0, 0, 0, ck]}
    for bit, level in enumerate(levels):
        columns[f"v(q{bit})"] = [0, 0, 0, 0, level]
    return wave_text(columns)


@pytest.fixture
def stand_in(tmp_path, kit, monkeypatch):
    """An ngspice on an otherwise empty PATH that prints a log and leaves a waveform file."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))

    def install(wave, log="ngspice-45 done\n", code=0):
        (folder / "ngspice.log").write_text(log)
        if wave is None:
            (folder / "wave.txt").unlink(missing_ok=True)
        else:
            (folder / "wave.txt").write_text(wave)
        script = folder / "ngspice"
        copy = 'while IFS= read -r line; do printf \'%s\\n\' "$line"; done'
        script.write_text('#!/bin/sh\necho "$OMP_NUM_THREADS" > threads.txt\nhere=${0%/*}\n'
                          f'if [ -f "$here/wave.txt" ]; then {copy} < "$here/wave.txt" > wave.txt; fi\n'
                          f'{copy} < "$here/ngspice.log"\nexit {code}\n')
        script.chmod(0o755)

    return install


def bench(tmp_path, *extra):
    return shutter.main(["nokit_latch", "--row", "nokit_row4", "--bits", "4",
                         "--netlist", str(CASES / "gates.spice"), "--netlist", str(CASES / "row.spice"),
                         "--out", str(tmp_path / "runs"), "--corner", "tt", "--process", "tt", "--vdd", str(VDD),
                         "--temp", "25", "--lib", str(CASES / "bit.lib"), *extra])


def test_power_up_with_every_q_low_passes(tmp_path, capsys, stand_in):
    stand_in(power_wave())
    assert bench(tmp_path, "--kinds", "powerup", "--least-width", "1.5") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "powerup_wrong = 0"
    assert out[1] == "ngspice_runs = 1"
    run = tmp_path / "runs" / "powerup" / "ramp"
    assert (run / "threads.txt").read_text() == "1\n"
    assert (run / ".spiceinit").read_text().startswith("set num_threads=1\n")
    deck = (run / "deck.sp").read_text()
    assert "xgate hit shut ck vdd vss nokit_latch" in deck
    assert "xrow ck rst_n q0 q1 q2 q3 vdd vss nokit_row4" in deck
    assert deck.count(f'.include "{CASES / "gates.spice"}"') == 1
    assert " uic" in deck


@pytest.mark.parametrize("levels, ck, wrong", [
    ((0, 0, VDD, 0), 0.0, 1),
    ((0, 0, 0.13, 0), 0.0, 1),       # just over 10 % of 1.2 V
    ((0, 0, 0.11, 0), 0.0, 0),
    ((0, 0, 0, 0), 0.6, 1),          # CK left high
])
def test_power_up_counts_each_q_off_zero(tmp_path, capsys, stand_in, levels, ck, wrong):
    stand_in(power_wave(levels, ck))
    assert bench(tmp_path, "--kinds", "powerup", "--least-width", "1.5") == 0
    assert f"powerup_wrong = {wrong}" in capsys.readouterr().out


@pytest.mark.parametrize("wave, log, code, message", [
    (None,                                    "done\n",                            0, "cannot read the waveform"),
    (power_wave().replace("v(q3)", "v(q9)"),  "done\n",                            0, "the bench needs"),
    (power_wave()[:-30] + "x\n",              "done\n",                            0, "is not 7 numbers"),
    (power_wave(),                            "Error: no such vector q3\n",        0, "ngspice: Error"),
    (power_wave(),                            "doAnalyses: TRAN:  Timestep too small\n", 0, "ngspice"),
    (power_wave(),                            "Warning: singular matrix\n",        0, "ngspice: Warning"),
    (power_wave(),                            "done\n",                            1, "ngspice exited with code 1"),
])
def test_failed_ngspice_run_fails_the_bench(tmp_path, capsys, stand_in, wave, log, code, message):
    stand_in(wave, log, code)
    assert bench(tmp_path, "--kinds", "powerup", "--least-width", "1.5") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_ngspice_fails(tmp_path, capsys, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert bench(tmp_path, "--kinds", "powerup", "--least-width", "1.5") == 1
    assert "cannot start ngspice" in capsys.readouterr().err


@pytest.mark.parametrize("extra, message", [
    (["--kinds", "powerup"],                                   "need the minimum hit width"),
    (["--kinds", "shutter"],                                   "choose from"),
    (["--edges", "both", "--kinds", "balance"],                "choose from"),
    (["--kinds", "balance", "--pins", "HIT,SHUT"],             "give 3 pins"),
    (["--kinds", "balance", "--buffer", "nokit_absent"],       "holds .subckt nokit_absent"),
    (["--kinds", "balance", "--steps", "0"],                   "at least one halving"),
    (["--kinds", "balance", "--width", "-1"],                  "width must be positive"),
    (["--kinds", "balance", "--vdd", "abc"],                   "not a number"),
    (["--kinds", "balance", "--jobs", "5"],                    "at most|1 to"),
    (["--kinds", "balance", "--jobs", "0"],                    "1 to"),
    (["--kinds", "balance", "--widths", "1,-1"],               "must be positive"),
    (["--kinds", "lowtime", "--least-width", "1", "--preset", "16"], "does not fit 4 bits"),
])
def test_refused_settings(tmp_path, capsys, stand_in, extra, message):
    stand_in(power_wave())
    assert bench(tmp_path, *extra) == 1
    err = capsys.readouterr().err
    assert any(part in err for part in message.split("|"))


def test_signoff_variables_stand_for_the_options(tmp_path, capsys, stand_in, monkeypatch):
    stand_in(power_wave())
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "gates.spice").read_text() + (CASES / "row.spice").read_text())
    for name, value in (("NETLIST", netlist), ("HEADER", header), ("DIR", tmp_path / "signoff"),
                        ("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.2"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert shutter.main(["nokit_latch", "--row", "nokit_row4", "--bits", "4", "--kinds", "powerup",
                         "--least-width", "1.5", "--lib", str(CASES / "bit.lib")]) == 0
    assert "powerup_wrong = 0" in capsys.readouterr().out
    deck = (tmp_path / "signoff" / "powerup" / "ramp" / "deck.sp").read_text()
    assert f'.include "{header}"' in deck
    assert f'.include "{netlist}"' in deck


def test_header_must_set_the_corner_vdd(tmp_path, capsys, stand_in):
    stand_in(power_wave())
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    assert bench(tmp_path, "--kinds", "powerup", "--least-width", "1.5", "--header", str(header)) == 1
    assert "the corner has 1.2 V" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# ngspice on the kit's clock gate
# ----------------------------------------------------------------------------
# Three short runs of the kit's sg13g2_lgcp_1 and sg13g2_buf_4 schematics on a
# lumped load at tt, about a second of CPU each.

@pytest.mark.ngspice
def test_kit_gate_counts_and_misses_on_the_lumped_load(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit's folder"
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT
    assert kit.exists(), f"the kit's netlist {kit} is missing"
    args = shutter.parser().parse_args([
        "sg13g2_lgcp_1", "--pins", "CLK,GATE,GCLK", "--buffer", "sg13g2_buf_4", "--row", "nokit_row4", "--bits", "4",
        "--netlist", str(kit), "--netlist", str(CASES / "row.spice"), "--out", str(tmp_path / "runs"),
        "--corner", "tt", "--process", "tt", "--vdd", "1.2", "--temp", "25", "--lib", str(CASES / "bit.lib"),
        "--kinds", "balance", "--load", "100"])
    bench = shutter.Bench(shutter.Setting(args))
    try:
        loads = bench.lumped(100e-15)
        nominal = bench.nominal(loads)
        assert 0.1e-9 < nominal.delay < 0.5e-9
        assert 0.1e-9 < nominal.release < 0.5e-9
        assert 0.02e-9 < nominal.slew < 0.3e-9
        for lead, outcome in ((0.3e-9, "count"), (-0.3e-9, "miss")):
            sources = {"hit": shutter.pwl(shutter.hits(1.2, [1e-9], [])), "shut": bench.shut(True, lead)}
            found = bench.single("balance", f"lead{lead:+.1e}", sources, loads, 1e-9, shutter.PLAIN)
            assert found.outcome == outcome
    finally:
        bench.pool.shutdown()
    assert bench.runs.count == {"balance": 3}
