# ============================================================================
# conftest.py : shared setup of the unit tests
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The cell generators import garc as a top-level package, so the project
# root goes on the path whatever directory pytest is started from.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from garc.char import spice  # noqa: E402


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the kit's models (select with -m ngspice)")


@pytest.fixture
def endtap(tmp_path):
    """GDS path and Verilog path of a fresh garc_endtap_1 build."""
    from garc import build

    gds = tmp_path / "garc_endtap_1.gds"
    build.generator("garc_endtap_1").build(gds)
    return gds, ROOT / "cells" / "garc_endtap_1" / "garc_endtap_1.v"


# ----------------------------------------------------------------------------
# Made-up kit and ngspice of the characteriser tests
# ----------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A made-up kit folder that holds just the files the decks name."""
    root = tmp_path / "nokit"
    models = root / spice.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* nokit\n")
    (root / spice.OSDI).mkdir(parents=True)
    (root / spice.OSDI / "nokit.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    """An ngspice on an otherwise empty PATH that prints output and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice.out").write_text(output.rstrip("\n") + "\n")
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\nwhile IFS= read -r line; do printf \'%s\\n\' "$line"; done < "$0.out"\n'
                      f"exit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
