"""The logic bench's checks (cieda.logiccases) on recorded VCD snippets of the model deck, its line
edits, and the model deck's reference hand-over (cieda.modeldeck.switch_timing)."""

import numpy as np
import pytest

from cieda import logiccases as lc
from cieda import modeldeck as md
from cieda import modelparams as mp
from cieda import vcd

LOCK_END = 31.4698e-9     # logic_lock.vcd: locked rises at 1 ns; the watch ends here (its comment)


def test_lock_held_passes_on_a_recorded_lock(case_dir):
    d = vcd.read(case_dir / "logic_lock.vcd")
    assert lc.lock_held(d, 1e-9, LOCK_END, lol=False) == []
    assert lc.clk4x_counts(d, 1e-9, LOCK_END) == [16] * 7


def test_lock_held_fails_on_a_half_rate_restart(case_dir):
    # before the design review R17's fix: FINE again in hold mode, clk4x at 2 x fref, no lock
    d = vcd.read(case_dir / "logic_hold_restart.vcd")
    problems = lc.lock_held(d, 0.0, 40e-9, lol=True)
    assert any(p.startswith("locked is not 1") for p in problems)
    assert any("clk4x makes 8.00 rises a clk_l period" in p for p in problems)
    assert any("outside the accept window" in p for p in problems)


def test_a_garbled_snippet_raises(case_dir):
    with pytest.raises(vcd.VcdError):
        vcd.read(case_dir / "logic_garbled.vcd")
    d = vcd.read(case_dir / "logic_lock.vcd")
    del d["clk4x"]
    with pytest.raises(lc.CaseError):
        lc.lock_held(d, 1e-9, LOCK_END, lol=False)
    with pytest.raises(lc.CaseError):
        lc.values(vcd.read(case_dir / "logic_lock.vcd"), "locked", 2e-9, 1e-9)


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
