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


def test_every_slice_carries_psd_along_its_vss_edge(tmp_path):
    import klayout.db as db
    from garc import tech
    from garc.frame import VSS_PSD
    assert build.main(["garc_csprop_1", "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "garc_csprop_1.gds"))
    cell = layout.top_cell()
    psd = db.Region(cell.begin_shapes_rec(tech.layer(layout, "pSD")))
    width = cell.bbox_per_layer(tech.layer(layout, "Metal1")).width()
    band = db.Region(db.Box(0, -VSS_PSD, width, VSS_PSD))
    assert (band - psd).is_empty()
