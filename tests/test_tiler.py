# ============================================================================
# test_tiler.py : tiler of the carry-select counters
# ============================================================================

import copy
import pathlib

import klayout.db as db
import pytest

from garc import build, tech
from garc.tiler import describe, row, views
from garc.tiler.__main__ import main
from garc.tiler.views import SliceView, TilerError

ROOT     = pathlib.Path(__file__).resolve().parent.parent
COUNTERS = ("garc_cnt8_csel", "garc_cnt16_csel")
SLICES   = (describe.TAP, describe.BIT, describe.PROP, describe.MUX)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Slice layouts built afresh, and their views."""
    folder = tmp_path_factory.mktemp("gds")
    for cell in SLICES:
        build.generator(cell).build(folder / f"{cell}.gds")
    return folder, views.library(SLICES, folder)


@pytest.fixture(scope="module")
def table():
    return describe.read_table()


def committed(name):
    return row.load(ROOT / "counters" / f"{name}.toml")


# ----------------------------------------------------------------------------
# Made-up slices
# ----------------------------------------------------------------------------
# A tap of 4 sites whose ties span its width, and a filler of 44 sites with
# one device whose right end lies reach nm from its left edge, at the height
# of the ties, so that its distance to the tap on its left is reach.

def made_up(reach):
    tap = SliceView("tap", 4 * tech.SITE_W, ["H", "VDD", "VSS"], {"H": "OUTPUT"}, {"H": [(1070, 1535, 1330, 2300)]},
                    ties=[(0, 0, 1920, 300, "substrate")])
    filler = SliceView("filler", 44 * tech.SITE_W, ["A", "VDD", "VSS"], {"A": "INPUT"}, {"A": [(1070, 1535, 1330, 2300)]},
                       devices=[(100, 0, reach, 300, "substrate")])
    return {"tap": tap, "filler": filler}


def made_up_row(reach):
    instances = [{"name": "xtap0", "cell": "tap", "site": 0, "flip": False},
                 {"name": "xfill", "cell": "filler", "site": 4, "flip": False}]
    nets = [{"name": "A", "track": "C", "pins": ["xtap0.H", "xfill.A"], "port": False}]
    return {"name": "made_up", "bits": 0, "ports": ["VDD", "VSS"], "instance": instances, "net": nets}, made_up(reach)


# ----------------------------------------------------------------------------
# Refusals, each just past its limit
# ----------------------------------------------------------------------------

def test_tie_distance_at_the_limit_passes(table):
    description, found = made_up_row(19000)
    row.check(description, found, table)


def test_tie_distance_just_past_the_limit_is_refused(table):
    description, found = made_up_row(19005)
    with pytest.raises(TilerError, match="19.005 um from a tie"):
        row.check(description, found, table)


def test_device_with_no_tie_of_its_well_is_refused(table):
    description, found = made_up_row(1000)
    found["filler"].devices = [(100, 0, 1000, 300, "nwell")]
    with pytest.raises(TilerError, match="inf um from a tie"):
        row.check(description, found, table)


def test_net_without_a_track_is_refused(table):
    description, found = made_up_row(1000)
    description["net"][0]["track"] = "X"
    with pytest.raises(TilerError, match="net A has no track"):
        row.check(description, found, table)


def test_pin_on_two_nets_is_refused(table):
    description, found = made_up_row(1000)
    description["net"].append({"name": "B", "track": "S", "pins": ["xfill.A"], "port": True})
    description["ports"] = ["B", "VDD", "VSS"]
    with pytest.raises(TilerError, match="pin xfill.A is on nets A and B"):
        row.check(description, found, table)


def test_input_on_no_net_is_refused(table):
    description, found = made_up_row(1000)
    description["net"] = []
    with pytest.raises(TilerError, match="input xfill.A is on no net"):
        row.check(description, found, table)


def test_slices_that_do_not_abut_are_refused(table):
    description, found = made_up_row(1000)
    description["instance"][1]["site"] = 5
    with pytest.raises(TilerError, match="where the row needs 4"):
        row.check(description, found, table)


def stub(pin, y0, y1, x=1200):
    return row.Stub("N", pin, x, y0, y1, y0, y1)


def test_stub_at_least_length_passes():
    row.check_geometry([stub("a.A", 1000, 1720)], [])


def test_stub_just_short_is_refused():
    with pytest.raises(TilerError, match="0.715 um long, under 0.72 um"):
        row.check_geometry([stub("a.A", 1000, 1715)], [])


def test_stubs_at_least_space_on_one_track_pass():
    row.check_geometry([stub("a.A", 0, 720), stub("b.B", 930, 1650)], [])


def test_stubs_just_too_close_on_one_track_are_refused():
    with pytest.raises(TilerError, match="stubs of a.A and b.B overlap"):
        row.check_geometry([stub("a.A", 0, 720), stub("b.B", 925, 1645)], [])


def test_stubs_in_either_order_are_refused_alike():
    with pytest.raises(TilerError, match="stubs of a.A and b.B overlap"):
        row.check_geometry([stub("b.B", 925, 1645), stub("a.A", 0, 720)], [])


def test_metal3_lines_just_too_close_are_refused():
    row.check_geometry([], [row.Segment("A", 3, 0, 1000), row.Segment("B", 3, 1210, 2000)])
    with pytest.raises(TilerError, match="nets A and B come within 0.21 um on Metal3 track 3"):
        row.check_geometry([], [row.Segment("B", 3, 1205, 2000), row.Segment("A", 3, 0, 1000)])


def test_short_metal3_line_is_refused():
    row.check_geometry([], [row.Segment("A", 3, 0, 720)])
    with pytest.raises(TilerError, match="Metal3 line of A"):
        row.check_geometry([], [row.Segment("A", 3, 0, 715)])


def test_every_short_stub_of_the_rows_is_padded(drawn, table):
    _, found = drawn
    for name in COUNTERS:
        stubs, segments = row.geometry(committed(name), found, table)
        assert min(s.y1 - s.y0 for s in stubs) == row.STUB
        assert min(s.x1 - s.x0 for s in segments) >= row.SEGMENT


# ----------------------------------------------------------------------------
# Missing and garbled descriptions
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "garc_test.toml"
    path.write_text(text)
    return path


def test_missing_description_fails(tmp_path):
    with pytest.raises(TilerError, match="cannot read the description"):
        row.load(tmp_path / "absent.toml")


def test_garbled_description_fails(tmp_path):
    with pytest.raises(TilerError, match="cannot read the description"):
        row.load(write(tmp_path, "name = \n[[instance\n"))


def test_description_missing_a_key_fails(tmp_path):
    text = (ROOT / "counters" / "garc_cnt8_csel.toml").read_text().replace("bits  = 8\n", "")
    with pytest.raises(TilerError, match="bits is missing"):
        row.load(write(tmp_path, text))


def test_instance_missing_a_field_fails(tmp_path):
    text = (ROOT / "counters" / "garc_cnt8_csel.toml").read_text().replace("flip  = true\n", "", 1)
    with pytest.raises(TilerError, match="instance 4 must have exactly name, cell, site, flip"):
        row.load(write(tmp_path, text))


def test_net_with_a_wrong_type_fails(tmp_path):
    text = (ROOT / "counters" / "garc_cnt8_csel.toml").read_text().replace('track = "C"', "track = 7", 1)
    with pytest.raises(TilerError, match="has track = 7, not a str"):
        row.load(write(tmp_path, text))


def test_garbled_track_table_fails(tmp_path):
    path = tmp_path / "tracks.toml"
    path.write_text((describe.TRACK_FILE).read_text().replace("S     = 8", "S     = 9"))
    with pytest.raises(TilerError, match="track S = 9 is not a Metal3 track 1 to 8"):
        describe.read_table(path)


def test_missing_slice_layout_fails(tmp_path, capsys):
    assert main(["build", "garc_cnt8_csel", "--gds", str(tmp_path)]) == 1
    assert "has no built layout" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Tap pattern
# ----------------------------------------------------------------------------

def test_drawn_slices_need_a_tap_after_every_pair(drawn, table):
    _, found = drawn
    limit = tech.nm(table["tie_distance_um"])
    candidates = describe.patterns(4)
    assert describe.choose(candidates, 8, 4, False, found, limit) == (1, 1, 1)
    assert describe.choose(list(reversed(candidates)), 8, 4, False, found, limit) == (1, 1, 1)
    instances, _, _ = describe.row("probe", 8, 4, (1, 0, 1), False, found)
    assert describe.worst_tie_distance(instances, found)[0] > limit


def test_fewest_taps_win_whatever_the_order(drawn, table):
    _, found = drawn
    # With a limit of 30 um one tap in the middle of a block suffices; it
    # beats the other patterns with one tap by its lesser worst distance.
    candidates = describe.patterns(4)
    picks = {describe.choose(order, 8, 4, False, found, 30000) for order in (candidates, candidates[::-1])}
    assert picks == {(0, 1, 0)}


def test_no_pattern_within_the_limit_is_refused(drawn):
    _, found = drawn
    with pytest.raises(TilerError, match="no tap pattern keeps every device within 5 um"):
        describe.choose(describe.patterns(4), 8, 4, False, found, 5000)


def test_bit_columns_repeat_with_the_block(drawn, table):
    _, found = drawn
    for name in COUNTERS:
        sites = {entry["name"]: entry["site"] for entry in committed(name)["instance"]}
        pitch = sites["xbit4"] - sites["xbit0"]
        bits = table["counters"][name]["bits"]
        for i in range(bits):
            assert sites[f"xbit{i}"] == sites[f"xbit{i % 4}"] + (i // 4) * pitch
            assert sites[f"xprop{i}"] == sites[f"xbit{i}"] + found[describe.BIT].sites


def test_committed_descriptions_are_current(drawn, table):
    _, found = drawn
    for name in COUNTERS:
        text = describe.text(describe.describe(name, table, found, False), f"python3 -m garc.tiler describe {name}")
        assert text == (ROOT / "counters" / f"{name}.toml").read_text()


def test_row_lengths_by_hand(drawn, table):
    _, found = drawn
    # endtap, then per block an endtap and four pairs of 33 + 8 sites with an
    # endtap between pairs, a mux in every block but the last, a final endtap
    for name, blocks in (("garc_cnt8_csel", 2), ("garc_cnt16_csel", 4)):
        sites = 4 + blocks * (4 + 4 * 41 + 3 * 4) + (blocks - 1) * 8 + 4
        length = row.length_report(committed(name), found, table)
        assert length["sites"] == sites
        assert length["bounding_um"] == pytest.approx(sites * 0.48 + 0.48)
        assert length["reserved_sites"] == sites + 20


# ----------------------------------------------------------------------------
# Hit latch
# ----------------------------------------------------------------------------

def test_hit_latch_goes_to_the_row_start_with_no_other_change(drawn, table):
    _, found = drawn
    found = dict(found)
    pins = {"HIT": [(1550, 1535, 1810, 1860)], "SHUT": [(3470, 1535, 3730, 1860)], "CK": [(8750, 1535, 9010, 1860)]}
    found[describe.LATCH] = SliceView(describe.LATCH, 20 * tech.SITE_W, ["HIT", "SHUT", "CK", "VDD", "VSS"],
                                      {"HIT": "INPUT", "SHUT": "INPUT", "CK": "OUTPUT"}, pins,
                                      devices=[(200, 500, 9400, 3200, "substrate")])
    plain = describe.describe("garc_cnt8_csel", table, found, False)
    gated = describe.describe("garc_cnt8_csel", table, found, True)
    assert [entry["cell"] for entry in gated["instance"][:3]] == [describe.TAP, describe.LATCH, describe.TAP]
    assert gated["ports"][:3] == ["HIT", "SHUT", "RST_N"] and "CK" not in gated["ports"]
    shifted = copy.deepcopy(plain["instance"])
    for entry in shifted[1:]:
        entry["site"] += 20
    assert [entry for entry in gated["instance"] if entry["cell"] != describe.LATCH] == shifted
    ck = next(net for net in gated["net"] if net["name"] == "CK")
    assert ck["pins"][0] == "xlatch.CK" and not ck["port"]
    others = [net for net in gated["net"] if net["name"] not in ("CK", "HIT", "SHUT")]
    assert others == [net for net in plain["net"] if net["name"] != "CK"]
    row.check(gated, found, table)


# ----------------------------------------------------------------------------
# Built layout
# ----------------------------------------------------------------------------

def test_chains_keep_one_metal3_track_over_the_row(drawn, table, tmp_path):
    folder, found = drawn
    name = "garc_cnt16_csel"
    description = committed(name)
    row.build(description, found, table, folder, tmp_path, "test")
    layout = db.Layout()
    layout.read(str(tmp_path / f"{name}.gds"))
    top = layout.cell(name)
    metal3 = db.Region(top.shapes(layout.find_layer(*tech.LAYERS["Metal3"]))).merged()
    via2 = db.Region(top.shapes(layout.find_layer(*tech.LAYERS["Via2"])))
    width = top.bbox().width()
    stubs = {stub.pin: stub.x for stub in row.geometry(description, found, table)[0]}
    for chain, nets in (("C", ("C",)), ("S", ("S", "P"))):
        y = tech.m1_track(table["tracks"][chain])
        line = metal3 & db.Region(db.Box(0, y - 1, width, y + 1))
        members = [net for net in description["net"] if net["name"].rstrip("0123456789") in nets]
        xs = []
        for net in members:
            for pin in net["pins"]:
                x = stubs[pin]
                assert not (via2 & db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty(), f"{pin} has no Via2 on track {chain}"
                xs.append(x)
        # the chain's pieces all lie on this one track and reach from its first pin to its last
        assert line.bbox().left < min(xs) and line.bbox().right > max(xs)
        for net in members:
            assert net["track"] == chain
