# ============================================================================
# r3_test.py : tests of the review scripts
# ============================================================================

import numpy
import pytest

import r3_hang
import r3_runt


# crossings
def test_crossing_finds_both_senses():
    x = numpy.linspace(0, 1, 11)
    assert r3_hang.crossing(x, numpy.array([1, 1, 1, -1, -1, -1, 1, 1, 1, 1, 1.0])) == pytest.approx([0.25, 0.55])


def test_crossing_none_when_flat():
    assert r3_hang.crossing(numpy.linspace(0, 1, 5), numpy.ones(5)) == []


# runt boundary
def fake_probe(values):
    def probe(gate, corner, edge, offset, root):
        return {"touched": offset > values, "full": offset > values + 1e-12}
    return probe


def test_boundary_converges(monkeypatch):
    monkeypatch.setattr(r3_runt.bench3, "probe", fake_probe(-58e-12))
    found = r3_runt.boundary("reference", "ss", "fall", "touched", -60e-12, -57e-12, 20, "runs")
    assert found["at"] == pytest.approx(-58e-12, abs=1e-17)


def test_boundary_rejects_ends_on_one_side(monkeypatch):
    monkeypatch.setattr(r3_runt.bench3, "probe", fake_probe(-70e-12))
    with pytest.raises(SystemExit):
        r3_runt.boundary("reference", "ss", "fall", "touched", -60e-12, -57e-12, 4, "runs")


def test_boundary_rejects_unknown_test():
    with pytest.raises(KeyError):
        r3_runt.boundary("reference", "ss", "fall", "garbled", -60e-12, -57e-12, 4, "runs")
