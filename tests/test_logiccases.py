"""The logic bench's checks (cieda.logiccases) on VCD snippets written here from formulas, its line
edits, and the model deck's reference hand-over (cieda.modeldeck.switch_timing)."""

import numpy as np
import pytest

from cieda import logiccases as lc
from cieda import modeldeck as md
from cieda import modelparams as mp
from cieda import vcd

LOCK_END = 31.4698e-9     # the lock snippet: locked rises at 1 ns; the watch ends here


def clock(name, first, period, t_end, high=0.5):
    """A Trace of a clock: rises at first + k period, high for high x period, up to t_end."""
    times, values = [0.0], ["0"]
    t = first
    while t < t_end:
        times += [t, t + high * period]
        values += ["1", "0"]
        t += period
    return vcd.Trace(name, times, values)


def level(name, value, rise=None):
    """A Trace that holds value, or is 0 until rise and 1 after it."""
    if rise is None:
        return vcd.Trace(name, [0.0], [value])
    return vcd.Trace(name, [0.0, rise], ["0", "1"])


def snippet(path, clk4x_per_clk_l, locked, lol, vih, t_end, comment):
    """A VCD of the logic bench's watched nodes, written by cieda.vcd.write from the formulas here
    (a reference of 1.05 GHz: clk_l at fref / 4, clk4x at clk4x_per_clk_l rises a clk_l period)."""
    period = 4 / 1.05e9
    traces = {"clk_l": clock("clk_l", 0.5e-9, period, t_end),
              "clk4x": clock("clk4x", 0.1e-9, period / clk4x_per_clk_l, t_end),
              "locked": level("locked", "0", 1e-9) if locked else level("locked", "0"),
              "arm": level("arm", "1"), "cal_fail": level("cal_fail", "0"), "lol": level("lol", lol),
              "vhi": level("vhi", "0"), "vlo": level("vlo", "0"), "vih": level("vih", vih), "vil": level("vil", "0")}
    vcd.write(path, traces, 0.0, t_end, comment=comment)
    return path


@pytest.fixture
def lock_vcd(tmp_path):
    return snippet(tmp_path / "lock.vcd", 16, True, "0", "0", LOCK_END, "a lock: clk4x at 4 x fref, locked from 1 ns")


def test_lock_held_passes_on_a_lock(lock_vcd):
    d = vcd.read(lock_vcd)
    assert lc.lock_held(d, 1e-9, LOCK_END, lol=False) == []
    assert lc.clk4x_counts(d, 1e-9, LOCK_END) == [16] * 7


def test_lock_held_fails_on_a_half_rate_restart(tmp_path):
    # as before the design review R17's fix: FINE again in hold mode, clk4x at 2 x fref, no lock
    d = vcd.read(snippet(tmp_path / "restart.vcd", 8, False, "1", "1", 40e-9, "a half-rate restart, not locked"))
    problems = lc.lock_held(d, 0.0, 40e-9, lol=True)
    assert any(p.startswith("locked is not 1") for p in problems)
    assert any("clk4x makes 8.00 rises a clk_l period" in p for p in problems)
    assert any("outside the accept window" in p for p in problems)


def test_a_garbled_snippet_raises(lock_vcd, tmp_path):
    garbled = tmp_path / "garbled.vcd"
    lines = lock_vcd.read_text().splitlines()
    lines.insert(lines.index("$end") + 2, "1? a change of a node never declared")
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(vcd.VcdError):
        vcd.read(garbled)
    d = vcd.read(lock_vcd)
    del d["clk4x"]
    with pytest.raises(lc.CaseError):
        lc.lock_held(d, 1e-9, LOCK_END, lol=False)
    with pytest.raises(lc.CaseError):
        lc.values(vcd.read(lock_vcd), "locked", 2e-9, 1e-9)


def _line():
    v = np.linspace(0.2, 0.6, 6)
    return mp.Line({b: (v, 1.2 ** b * 100e-12 * np.exp(-0.8 * np.tanh((v - 0.38) / 0.12))) for b in range(mp.BANDS)},
                   50e-12)


def test_line_edits_put_lock_points_where_asked():
    line, T = _line(), 1 / 1.2e9
    scaled = lc.scaled_line(line, {b: 2.0 for b in range(mp.BANDS)})
    assert scaled.d(5, 0.3) == pytest.approx(2 * line.d(5, 0.3))
    placed, scale, tilt = lc.placed_band(line, 3, 0.546, T, 3.0)        # flat there: steepened
    assert tilt > 0 and lc.slope(placed, 3, 0.546) == pytest.approx(3.0, rel=1e-3)
    assert lc.lock_vctl(placed, 3, T, 0.2, 0.6) == pytest.approx(0.546, abs=1e-4)
    assert placed.d(2, 0.4) == pytest.approx(line.d(2, 0.4))             # the other bands unchanged
    placed, scale, tilt = lc.placed_band(line, 3, 0.38, T, 1.0)          # steep enough: scaled only
    assert tilt == 0 and placed.d(3, 0.5) == pytest.approx(scale * line.d(3, 0.5))


def test_switch_lands_where_both_references_are_low():
    tc, offset = md.switch_timing((0.6e9, 0.5), (1.2e9, 0.5))
    assert tc == pytest.approx(1 / 0.6e9)
    for fref in (0.6e9, 1.2e9):   # low from a period's start (plus the edge) to its middle
        phase = offset % (1 / fref)
        assert md.TEDGE + md.SYNC_MARGIN <= phase <= 0.5 / fref - md.SYNC_MARGIN
    with pytest.raises(ValueError):
        md.switch_timing(None, None)
