# ============================================================================
# test_char_liberty.py : Liberty writer, reader and round trip
# ============================================================================

import pytest

from garc import tech
from garc.char import CharError, arcs, liberty, spice

TT   = spice.Corner("tt", "tt", 1.2, 25)
SIZE = (len(arcs.SLEWS), len(arcs.LOADS))


def grid(base):
    return [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(SIZE[1])] for i in range(SIZE[0])]


def arc(sense, when, base):
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    return {"related": "A", "sense": sense, "when": when,
            **{name: grid(base + 0.1 * k) for k, name in enumerate(names)}}


DATA = {
    "name":         "garc_x_1",
    "area":         7.2576,
    "cell_leakage": 240.5,
    "leakage":      [("!A&!B", 120.25), ("!A&B", 130.0), ("A&!B", 350.5), ("A&B", 360.25)],
    "outputs":      {"Y": {"function": "A ^ B", "max_capacitance": 0.254321,
                           "arcs": [arc("non_unate", None, 0.1), arc("positive_unate", "!B", 0.2)]}},
    "inputs":       {"A": {"capacitance": 0.00582734, "rise_capacitance": 0.00582574, "fall_capacitance": 0.00582734,
                           "rise_range": (0.00461567, 0.00582574), "fall_range": (0.0046857, 0.00582734)}},
}


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    return liberty.parse(liberty.write(TT, [DATA], "nokit"))


def test_library_header(library):
    assert (library["type"], library["name"]) == ("library", "garc_tt_1p20V_25C")
    assert library["attributes"]["nom_voltage"] == "1.2"
    assert library["attributes"]["default_max_transition"] == "2.5074"
    template = liberty.children(library, "lu_table_template", "delay_7x7")[0]
    assert [float(value) for value in template["complex"]["index_1"][0][0].split(",")] == list(arcs.SLEWS)
    assert [float(value) for value in template["complex"]["index_2"][0][0].split(",")] == list(arcs.LOADS)


def test_cell_and_leakage(library):
    [found] = liberty.children(library, "cell", "garc_x_1")
    assert float(found["attributes"]["area"]) == DATA["area"]
    assert float(found["attributes"]["cell_leakage_power"]) == DATA["cell_leakage"]
    assert [(group["attributes"]["when"], float(group["attributes"]["value"]))
            for group in liberty.children(found, "leakage_power")] == DATA["leakage"]


def test_timing_tables(library):
    [output] = liberty.children(liberty.children(library, "cell")[0], "pin", "Y")
    assert output["attributes"]["function"] == "A ^ B"
    assert float(output["attributes"]["max_capacitance"]) == 0.254321
    timings = liberty.children(output, "timing")
    assert [timing["attributes"]["timing_sense"] for timing in timings] == ["non_unate", "positive_unate"]
    assert "when" not in timings[0]["attributes"]
    assert timings[1]["attributes"]["when"] == "!B"
    assert timings[1]["attributes"]["sdf_cond"] == "B == 1'b0"
    for timing, written in zip(timings, DATA["outputs"]["Y"]["arcs"]):
        assert timing["attributes"]["related_pin"] == "A"
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = liberty.table(liberty.children(timing, name)[0])
            assert table == {"index_1": list(arcs.SLEWS), "index_2": list(arcs.LOADS), "values": written[name]}


def test_power_tables(library):
    [output] = liberty.children(liberty.children(library, "cell")[0], "pin", "Y")
    powers = liberty.children(output, "internal_power")
    assert [group["attributes"].get("when") for group in powers] == [None, "!B"]
    for group, written in zip(powers, DATA["outputs"]["Y"]["arcs"]):
        for name in ("rise_power", "fall_power"):
            assert liberty.table(liberty.children(group, name)[0])["values"] == written[name]


def test_input_pin(library):
    [pin] = liberty.children(liberty.children(library, "cell")[0], "pin", "A")
    written = DATA["inputs"]["A"]
    assert pin["attributes"]["direction"] == "input"
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert float(pin["attributes"][name]) == written[name]
    assert pin["complex"]["rise_capacitance_range"] == [["0.00461567", "0.00582574"]]
    assert pin["complex"]["fall_capacitance_range"] == [["0.0046857", "0.00582734"]]


def test_single_state_has_no_leakage_groups():
    alone = {**DATA, "leakage": [("", 42.0)], "cell_leakage": 42.0}
    found = liberty.parse(liberty.write(TT, [alone], "nokit"))
    assert liberty.children(liberty.children(found, "cell")[0], "leakage_power") == []


def test_sdf_condition():
    assert liberty._sdf_cond("P&!G") == "P == 1'b1 && G == 1'b0"


def test_committed_library_reads():
    found = liberty.read(tech.ROOT / "lib" / "garc_tt_1p20V_25C.lib")
    assert [group["name"] for group in liberty.children(found, "cell")] == \
        ["garc_cntbit_1", "garc_csprop_1", "garc_csmux_1", "garc_endtap_1"]


# ----------------------------------------------------------------------------
# Refused Liberty
# ----------------------------------------------------------------------------

GOOD = 'library (nokit) {\n  time_unit : "1ns";\n  cell (a) {\n    area : 1;\n  }\n}\n'

REFUSED = [
    pytest.param(None,                                         "cannot read Liberty",        id="missing"),
    pytest.param(b"\xff\xfe library",                          "cannot read Liberty",        id="not-text"),
    pytest.param("",                                           "expected a group name",      id="empty"),
    pytest.param(GOOD[:-3],                                    "is not closed",              id="unclosed"),
    pytest.param(GOOD + "}\n",                                 "text after the library",     id="extra-brace"),
    pytest.param(GOOD.replace('"1ns";', '"1ns'),               "cannot read near",           id="open-quote"),
    pytest.param(GOOD.replace('"1ns";', ";"),                  "time_unit has no value",     id="no-value"),
    pytest.param(GOOD.replace("area : 1;", "area : 1"),        "expected ';'",               id="no-semicolon"),
    pytest.param(GOOD.replace("area : 1;", "area 1;"),         "cannot read 'area'",         id="no-colon"),
    pytest.param(GOOD.replace("library (nokit)", "library nokit"), "expected '\\('",         id="no-arguments"),
]


@pytest.mark.parametrize("text, message", REFUSED)
def test_read_refused(tmp_path, text, message):
    path = tmp_path / "nokit.lib"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(CharError, match=message):
        liberty.read(path)


def test_good_text_reads(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text(GOOD)
    assert liberty.children(liberty.read(path), "cell")[0]["attributes"] == {"area": "1"}


TABLE = 'library (nokit) {{\n  cell_rise (t) {{\n    index_1 ("{first}");\n    index_2 ("1, 2");\n' \
        '    values ({rows});\n  }}\n}}\n'


@pytest.mark.parametrize("first, rows, message", [
    pytest.param("0.1, 0.2", '"1, 2"',              "has 1 rows for 2 by 2 indices", id="missing-row"),
    pytest.param("0.1",      '"1, 2, 3"',           "has 1 rows for 1 by 2 indices", id="long-row"),
    pytest.param("0.1",      '"1, x"',              "cannot be read",                id="not-a-number"),
    pytest.param("",         '"1, 2"',              "cannot be read",                id="empty-index"),
])
def test_table_refused(first, rows, message):
    group = liberty.parse(TABLE.format(first=first, rows=rows))["groups"][0]
    with pytest.raises(CharError, match=message):
        liberty.table(group)


# ----------------------------------------------------------------------------
# Flip-flop groups
# ----------------------------------------------------------------------------

CONSTRAINT = [[0.174, 0.074, 0.041], [0.259, 0.18, 0.0895], [0.57, 0.492, 0.366]]
HOLD       = [[-0.0996, -0.0494, 0.2035], [-0.1975, -0.1311, 0.1343], [-0.407, -0.3133, -0.0731]]
PULSE      = [[0.183, 0.329, 2.121]]
ENERGY     = [0.007, 0.0067, 0.0068, 0.007, 0.0076, 0.009, 0.0121]


def pin(name, clock=False, constraints=(), powers=()):
    return {"clock": clock, "capacitance": 0.0048, "rise_capacitance": 0.0047, "fall_capacitance": 0.0048,
            "rise_range": (0.0031, 0.0047), "fall_range": (0.0031, 0.0048),
            "constraints": list(constraints), "powers": list(powers)}


def timing(related, kind, sense, *edges):
    arc = {"related": related, "when": None, "type": kind, "sense": sense}
    for edge in edges:
        arc[f"cell_{edge}"] = grid(0.2)
        arc[f"{edge}_transition"] = grid(0.05)
    return arc


FLOP = {
    "name":         "garc_y_1",
    "area":         56.2464,
    "cell_leakage": 433.5,
    "leakage":      [("!CK&!T&!RST_N&!Q", 406.7), ("CK&T&RST_N&Q", 440.0)],
    "ff":           {"state": "IQ", "inverted": "IQN", "clocked_on": "CK", "next_state": "IQ ^ T", "clear": "!RST_N"},
    "outputs":      {"Q": {"function": "IQ", "max_capacitance": 0.3,
                           "arcs": [timing("CK", "rising_edge", "non_unate", "rise", "fall"),
                                    timing("RST_N", "clear", "positive_unate", "fall")],
                           "powers": [{"related": "CK", "when": None, "rise_power": grid(0.045), "fall_power": grid(0.04)},
                                      {"related": "RST_N", "when": None, "fall_power": grid(0.02)}]}},
    "inputs":       {
        "CK":    pin("CK", True, [{"type": "min_pulse_width", "related": "CK", "rise_constraint": PULSE,
                                   "fall_constraint": PULSE}],
                     [{"when": "!T&RST_N&!Q", "rise_power": ENERGY, "fall_power": ENERGY},
                      {"when": "T&RST_N&!Q", "fall_power": ENERGY}]),
        "T":     pin("T", False, [{"type": "setup_rising", "related": "CK", "rise_constraint": CONSTRAINT,
                                   "fall_constraint": CONSTRAINT},
                                  {"type": "hold_rising", "related": "CK", "rise_constraint": HOLD,
                                   "fall_constraint": HOLD}]),
        "RST_N": pin("RST_N", False, [{"type": "recovery_rising", "related": "CK", "rise_constraint": CONSTRAINT},
                                      {"type": "removal_rising", "related": "CK", "rise_constraint": HOLD},
                                      {"type": "min_pulse_width", "related": "RST_N", "fall_constraint": PULSE}]),
    },
}


@pytest.fixture(scope="module")
def flop_library():
    return liberty.parse(liberty.write(TT, [DATA, FLOP], "nokit"))


def flop_pin(library, name):
    return liberty.children(liberty.children(library, "cell", "garc_y_1")[0], "pin", name)[0]


def test_sequential_templates(flop_library):
    constraint = liberty.children(flop_library, "lu_table_template", "constraint_3x3")[0]
    assert constraint["attributes"] == {"variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition"}
    assert liberty.children(flop_library, "lu_table_template", "pulse_3")[0]["attributes"] == \
        {"variable_1": "constrained_pin_transition"}
    assert liberty.children(flop_library, "power_lut_template", "pin_energy_7")[0]["attributes"] == \
        {"variable_1": "input_transition_time"}


def test_combinational_library_has_no_sequential_template():
    text = liberty.write(TT, [DATA], "nokit")
    assert "constraint_3x3" not in text and "pulse_3" not in text and "pin_energy_7" not in text


def test_ff_group(flop_library):
    [ff] = liberty.children(liberty.children(flop_library, "cell", "garc_y_1")[0], "ff")
    assert ff["names"] == ["IQ", "IQN"]
    assert ff["attributes"] == {"clear": "!RST_N", "clocked_on": "CK", "next_state": "IQ ^ T"}


def test_clock_and_clear_arcs(flop_library):
    output = flop_pin(flop_library, "Q")
    clock, clear = liberty.children(output, "timing")
    assert (clock["attributes"]["timing_type"], clock["attributes"]["timing_sense"]) == ("rising_edge", "non_unate")
    assert [group["type"] for group in clock["groups"]] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert (clear["attributes"]["timing_type"], clear["attributes"]["timing_sense"]) == ("clear", "positive_unate")
    assert [group["type"] for group in clear["groups"]] == ["cell_fall", "fall_transition"]
    assert liberty.table(clear["groups"][0])["values"] == grid(0.2)
    powers = liberty.children(output, "internal_power")
    assert [[group["type"] for group in power["groups"]] for power in powers] == \
        [["rise_power", "fall_power"], ["fall_power"]]


def test_clock_pin(flop_library):
    clock = flop_pin(flop_library, "CK")
    assert clock["attributes"]["clock"] == "true"
    [width] = liberty.children(clock, "timing")
    assert width["attributes"] == {"related_pin": "CK", "timing_type": "min_pulse_width"}
    table = liberty.table(liberty.children(width, "fall_constraint")[0])
    assert table == {"index_1": [0.0186, 0.3294, 2.5074], "index_2": None, "values": PULSE}
    powers = liberty.children(clock, "internal_power")
    assert [power["attributes"]["when"] for power in powers] == ["!T&RST_N&!Q", "T&RST_N&!Q"]
    assert liberty.table(liberty.children(powers[0], "rise_power")[0])["values"] == [ENERGY]
    assert liberty.children(powers[1], "rise_power") == []


def test_setup_and_hold(flop_library):
    data = flop_pin(flop_library, "T")
    assert "clock" not in data["attributes"]
    setup, hold = liberty.children(data, "timing")
    assert (setup["attributes"]["timing_type"], hold["attributes"]["timing_type"]) == ("setup_rising", "hold_rising")
    for group, values in ((setup, CONSTRAINT), (hold, HOLD)):
        for edge in ("rise_constraint", "fall_constraint"):
            table = liberty.table(liberty.children(group, edge)[0])
            assert table == {"index_1": [0.0186, 0.3294, 2.5074], "index_2": [0.0186, 0.3294, 2.5074], "values": values}


def test_recovery_removal_and_clear_pulse(flop_library):
    clear = flop_pin(flop_library, "RST_N")
    kinds = [group["attributes"]["timing_type"] for group in liberty.children(clear, "timing")]
    assert kinds == ["recovery_rising", "removal_rising", "min_pulse_width"]
    recovery, removal, width = liberty.children(clear, "timing")
    assert [group["type"] for group in recovery["groups"]] == ["rise_constraint"]
    assert liberty.table(removal["groups"][0])["values"] == HOLD
    assert [group["type"] for group in width["groups"]] == ["fall_constraint"]


ROW_TABLE = 'library (nokit) {{\n  fall_constraint (t) {{\n    index_1 ("{first}");\n    values ({rows});\n  }}\n}}\n'


@pytest.mark.parametrize("first, rows, message", [
    pytest.param("0.1, 0.2, 0.3", '"1, 2"',           "has 1 rows for 3 entries of index_1", id="short-row"),
    pytest.param("0.1, 0.2",      '"1, 2", "3, 4"',   "has 2 rows for 2 entries of index_1", id="two-rows"),
])
def test_row_table_refused(first, rows, message):
    group = liberty.parse(ROW_TABLE.format(first=first, rows=rows))["groups"][0]
    with pytest.raises(CharError, match=message):
        liberty.table(group)
