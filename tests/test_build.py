# ============================================================================
# test_build.py : slice build driver
# ============================================================================

import pytest

from garc import build


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="unknown cell 'garc_nothing_1'"):
        build.main(["garc_nothing_1", "--out", str(tmp_path)])
    assert not (tmp_path / "gds").exists()


def test_known_cell_builds_gds_and_lef(tmp_path):
    assert build.main(["garc_endtap_1", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "garc_endtap_1.gds").stat().st_size > 0
    assert "MACRO garc_endtap_1" in (tmp_path / "lef" / "garc_endtap_1.lef").read_text()
    assert "SITE CoreSite" in (tmp_path / "lef" / "garc_site.lef").read_text()
