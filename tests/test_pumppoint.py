"""cieda.pumppoint's reading of the zero-charge error, on charges known by construction."""

import numpy as np
import pytest

from cieda import pumppoint
from cieda.spice import SpiceError


def test_the_crossing_of_a_line_is_its_zero():
    e = np.array([3e-12, -3e-12, 0.0])
    assert pumppoint.crossing(e, 2e-17 * (e / 1e-12 - 0.4)) == pytest.approx(0.4e-12)


def test_the_crossing_follows_a_bent_charge_where_the_line_would_not():
    """0.0153 fC a ps late, 0.0112 a ps early, -0.0096 fC at zero: it crosses at +0.63 ps."""
    e = np.array([3e-12, -3e-12, 0.0])
    q = np.array([0.0362, -0.0432, -0.0096]) * 1e-15
    assert pumppoint.crossing(e, q) == pytest.approx(3e-12 * 0.0096 / (0.0362 + 0.0096))
    slope, offset = np.polyfit(e, q, 1)
    assert abs(-offset / slope - pumppoint.crossing(e, q)) > 0.1e-12


def test_the_crossing_past_the_pairs_takes_the_end_segment():
    e = np.array([-3e-12, 0.0, 3e-12])
    q = np.array([1.0, 2.0, 3.0]) * 1e-17
    assert pumppoint.crossing(e, q) == pytest.approx(-6e-12)


def test_a_charge_that_does_not_rise_is_refused():
    with pytest.raises(SpiceError, match="does not rise"):
        pumppoint.crossing(np.array([-3e-12, 0.0, 3e-12]), np.array([1.0, 0.5, 2.0]) * 1e-17)
