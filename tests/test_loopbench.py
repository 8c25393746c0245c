"""cieda.loopbench's pure parts: the loop gain read from a decay, the cycle count, the table's pump code."""

import numpy as np
import pytest

from cieda import loopbench
from cieda.spice import SpiceError


def test_loop_gain_of_a_first_order_decay():
    # 25 ps decaying by G = 0.2 a cycle, to well under the 2 ps the fit stops at
    errors = 25e-12 * (1 - 0.2) ** np.arange(30)
    assert loopbench.loop_gain(errors) == pytest.approx(0.2, rel=1e-9)


def test_loop_gain_ignores_the_sign_and_the_settled_tail():
    errors = -30e-12 * (1 - 0.1) ** np.arange(40)
    errors[25:] = -0.5e-12  # settled: under 2 ps, left out of the fit
    assert loopbench.loop_gain(errors) == pytest.approx(0.1, rel=1e-9)


def test_loop_gain_needs_four_cycles_over_2_ps():
    with pytest.raises(SpiceError):
        loopbench.loop_gain(np.array([3e-12, 2.5e-12, 1e-12, 0.5e-12]))


def test_cycles_grow_as_the_gain_falls_and_stop_at_the_cap():
    gains = [0.26, 0.2, 0.15, 0.1, 0.03]
    cycles = [loopbench.cycles_for(g) for g in gains]
    assert cycles == sorted(cycles)
    assert cycles[-1] == loopbench.MAX_CYCLES
    assert min(cycles) >= loopbench.ARM_CYCLES + loopbench.LOCK_CYCLES + 4


def test_cycles_cover_settling_to_half_the_limit_at_mid_window():
    gain = 0.2
    cycles = loopbench.cycles_for(gain)
    mid_window = cycles - loopbench.WINDOW // 2 - loopbench.ARM_CYCLES  # cycles after arm
    assert loopbench.PRESET_ERROR * (1 - gain) ** mid_window <= loopbench.SETTLE_LIMIT / 2


def test_pump_code_is_the_tables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RES_SCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_CAP_SCALE", raising=False)
    monkeypatch.setattr(loopbench.ctrlbits, "icp_table", lambda: [3, 2, 1, 0, 0, 1, 2, 3])
    kline = -2e-9  # s/V
    for band, code in ((0, 3), (3, 0), (6, 2)):
        got, gain = loopbench.pump_code(band, kline)
        assert got == code
        assert gain == pytest.approx(loopbench.GAIN_PFD * (1 + code) * loopbench.IUNIT_PUMP * 2e-9 / loopbench.C_F)
