# ============================================================================
# test_area.py : placement area of each slice against its ceiling
# ============================================================================

import tomllib

import pytest

from garc import area, tech

LIMITS = tech.ROOT / "signoff" / "slices.limits.toml"
CELLS  = tomllib.loads((tech.ROOT / "signoff" / "slices.toml").read_text())["library"]["cells"]


def lef(tmp_path, cell, width, height):
    path = tmp_path / f"{cell}.lef"
    path.write_text(f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {cell}\n")
    return path


def limits(tmp_path, text):
    path = tmp_path / "cells.limits.toml"
    path.write_text(text)
    return path


ROW = '[[spec]]\nname = "x_area"\nfigure = "garc_x_1.area_um2"\nmax = 18.144\n'


# ----------------------------------------------------------------------------
# Library slices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_slice_is_under_its_ceiling(cell):
    measured, ceiling = area.judge(cell, tech.ROOT / "lef" / f"{cell}.lef", LIMITS)
    assert measured <= ceiling


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_at_ceiling_passes(tmp_path):
    path = lef(tmp_path, "garc_x_1", 4.8, 3.78)
    assert area.judge("garc_x_1", path, limits(tmp_path, ROW))[0] == pytest.approx(18.144)


def test_one_site_past_ceiling_fails(tmp_path):
    path = lef(tmp_path, "garc_x_1", 5.28, 3.78)
    with pytest.raises(area.AreaError, match="over the ceiling"):
        area.judge("garc_x_1", path, limits(tmp_path, ROW))


def test_just_past_ceiling_fails(tmp_path):
    path = lef(tmp_path, "garc_x_1", 4.805, 3.78)
    with pytest.raises(area.AreaError, match="over the ceiling"):
        area.judge("garc_x_1", path, limits(tmp_path, ROW))


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_lef_fails(tmp_path):
    with pytest.raises(area.AreaError, match="cannot read LEF"):
        area.judge("garc_x_1", tmp_path / "absent.lef", limits(tmp_path, ROW))


def test_lef_without_the_macro_fails(tmp_path):
    path = lef(tmp_path, "garc_y_1", 4.8, 3.78)
    with pytest.raises(area.AreaError, match="no MACRO garc_x_1"):
        area.judge("garc_x_1", path, limits(tmp_path, ROW))


def test_garbled_size_fails(tmp_path):
    path = lef(tmp_path, "garc_x_1", "4,8", 3.78)
    with pytest.raises(area.AreaError, match="unreadable SIZE"):
        area.judge("garc_x_1", path, limits(tmp_path, ROW))


def test_missing_size_fails(tmp_path):
    path = tmp_path / "garc_x_1.lef"
    path.write_text("MACRO garc_x_1\n  CLASS CORE ;\nEND garc_x_1\n")
    with pytest.raises(area.AreaError, match="one SIZE line"):
        area.judge("garc_x_1", path, limits(tmp_path, ROW))


def test_cell_without_ceiling_fails(tmp_path):
    path = lef(tmp_path, "garc_z_1", 1.92, 3.78)
    with pytest.raises(area.AreaError, match="no area ceiling for garc_z_1"):
        area.judge("garc_z_1", path, limits(tmp_path, ROW))


def test_garbled_limits_fail(tmp_path):
    path = lef(tmp_path, "garc_x_1", 4.8, 3.78)
    with pytest.raises(area.AreaError, match="cannot read limits"):
        area.judge("garc_x_1", path, limits(tmp_path, "[[spec]\nmax = "))


def test_ceiling_row_without_max_fails(tmp_path):
    path = lef(tmp_path, "garc_x_1", 4.8, 3.78)
    text = '[[spec]]\nname = "x_area"\nfigure = "garc_x_1.area_um2"\nmin = 1.0\n'
    with pytest.raises(area.AreaError, match="has no max"):
        area.judge("garc_x_1", path, limits(tmp_path, text))
