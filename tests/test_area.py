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
# Limits, missing and garbled inputs
# ----------------------------------------------------------------------------

def test_at_ceiling_passes(tmp_path):
    path = lef(tmp_path, "garc_x_1", 4.8, 3.78)
    assert area.judge("garc_x_1", path, limits(tmp_path, ROW))[0] == pytest.approx(18.144)


MACRO_TEXT = "MACRO garc_x_1\n  CLASS CORE ;\n  SIZE {size} ;\nEND garc_x_1\n"
NO_SIZE    = "MACRO garc_x_1\n  CLASS CORE ;\nEND garc_x_1\n"
NO_MAX     = '[[spec]]\nname = "x_area"\nfigure = "garc_x_1.area_um2"\nmin = 1.0\n'

REFUSED = [
    pytest.param("garc_x_1", MACRO_TEXT.format(size="5.28 BY 3.78"), ROW, "over the ceiling",  id="one-site-past"),
    pytest.param("garc_x_1", MACRO_TEXT.format(size="4.805 BY 3.78"), ROW, "over the ceiling", id="just-past"),
    pytest.param("garc_x_1", None, ROW, "cannot read LEF",                                      id="missing-lef"),
    pytest.param("garc_x_1", MACRO_TEXT.replace("garc_x_1", "garc_y_1").format(size="4.8 BY 3.78"), ROW,
                 "no MACRO garc_x_1",                                                           id="other-macro"),
    pytest.param("garc_x_1", MACRO_TEXT.format(size="4,8 BY 3.78"), ROW, "unreadable SIZE",    id="garbled-size"),
    pytest.param("garc_x_1", NO_SIZE, ROW, "one SIZE line",                                     id="missing-size"),
    pytest.param("garc_z_1", MACRO_TEXT.replace("garc_x_1", "garc_z_1").format(size="1.92 BY 3.78"), ROW,
                 "no area ceiling for garc_z_1",                                                id="no-ceiling"),
    pytest.param("garc_x_1", MACRO_TEXT.format(size="4.8 BY 3.78"), "[[spec]\nmax = ", "cannot read limits",
                 id="garbled-limits"),
    pytest.param("garc_x_1", MACRO_TEXT.format(size="4.8 BY 3.78"), NO_MAX, "has no max",     id="row-without-max"),
]


@pytest.mark.parametrize("cell, lef_text, limits_text, message", REFUSED)
def test_refused(tmp_path, cell, lef_text, limits_text, message):
    path = tmp_path / f"{cell}.lef"
    if lef_text is not None:
        path.write_text(lef_text)
    with pytest.raises(area.AreaError, match=message):
        area.judge(cell, path, limits(tmp_path, limits_text))
