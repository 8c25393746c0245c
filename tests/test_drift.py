"""cieda.drift: the corner's temperature, the ends to move to, the held lock point's search and margin."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from cieda import drift, modelfit
from cieda.spice import SpiceError

HEADER = "* tt\n.include /models.pm\n.temp 25.0\n.param vdd=0.7\n"


def test_corner_temp_and_ends(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    assert drift.corner_temp(path) == 25.0
    assert drift.ends(25.0) == [-40.0, 125.0]
    assert drift.ends(125.0) == [-40.0]
    assert drift.ends(-40.0) == [125.0]
    assert [drift.tag(t) for t in (-40.0, 125.0)] == ["m40", "125"]


def test_header_at_sets_one_temperature(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    out = drift.header_at(path, -40.0, tmp_path)
    assert out.read_text() == HEADER.replace(".temp 25.0", ".temp -40")
    assert path.read_text() == HEADER


def test_a_header_without_temp_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(SpiceError, match="no .temp"):
        drift.corner_temp(path)
    with pytest.raises(SpiceError, match="0 .temp lines"):
        drift.header_at(path, 125.0, tmp_path)


def test_margin_is_the_nearer_edge():
    window = SimpleNamespace(lo=0.25, hi=0.55)
    assert drift.margin(0.30, window) == pytest.approx(0.05)
    assert drift.margin(0.60, window) == pytest.approx(-0.05)


def fake_chain(monkeypatch, d8_of_v):
    """modelfit.chain_point replaced by a stage delay d8_of_v(v) / 8; the calls are counted."""
    calls = []

    def chain_point(header, netlist, folder, band, vctl, d_guess, vdd, pbias, step, note):
        calls.append(vctl)
        return d8_of_v(vctl) / 8

    monkeypatch.setattr(modelfit, "chain_point", chain_point)
    return calls


def line_8d(v):
    """A line's 8d, falling with vctl and flattening at the top, as the transistor line's."""
    return 400e-12 + 2e-9 * math.exp(-(v - 0.2) / 0.08)


def run(monkeypatch, period, v0, k0=-3e-9):
    calls = fake_chain(monkeypatch, line_8d)
    found = drift.lock_at("h", "n", "f", 0.7, None, 1, period, v0, k0, None, None)
    return found, calls


def test_lock_at_finds_the_lock_point(monkeypatch):
    period = 1 / 1.2e9
    true = 0.2 - 0.08 * math.log((period - 400e-12) / 2e-9)
    (v, where), calls = run(monkeypatch, period, true + 0.08)
    assert where == "inside"
    assert v == pytest.approx(true, abs=1e-3)
    assert len(calls) <= drift.RUNS


def test_lock_at_past_vdd_is_above(monkeypatch):
    (v, where), _ = run(monkeypatch, 380e-12, 0.5)
    assert (v, where) == (0.7, "above")


def test_lock_at_under_the_floor_is_below(monkeypatch):
    (v, where), _ = run(monkeypatch, 20e-9, 0.3)
    assert (v, where) == (drift.FLOOR, "below")


def test_start_is_the_fitted_lock_point():
    v = np.linspace(0.2, 0.6, 9)
    line = SimpleNamespace(points={1: (v, None)}, d=lambda band, x: line_8d(np.clip(x, 0.2, 0.6)) / 8,
                           kline=lambda band, x: -1e-9)
    x, k = drift.start(line, 1, 1 / 1.2e9)
    assert line_8d(x) == pytest.approx(1 / 1.2e9, rel=1e-6)
    assert drift.start(line, 1, 1e-12)[0] == 0.6
    assert drift.start(line, 1, 1.0)[0] == 0.2
