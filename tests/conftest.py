# ============================================================================
# conftest.py : shared setup of the PCell and LEF tests
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The cell generators import garc as a top-level package, so the project
# root goes on the path whatever directory pytest is started from.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def endtap(tmp_path):
    """GDS path and Verilog path of a fresh garc_endtap_1 build."""
    from garc import build

    gds = tmp_path / "garc_endtap_1.gds"
    build.generator("garc_endtap_1").build(gds)
    return gds, ROOT / "cells" / "garc_endtap_1" / "garc_endtap_1.v"
