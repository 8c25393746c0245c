"""cieda.loopsweep's pure parts: the points, the figures read from a bench's log, the table."""

import pytest

from cieda import loopsweep


def test_points_parse_and_stay_in_range():
    assert loopsweep.parse_points("0.9e9:0.5, 1.2e9:0.4") == [(0.9e9, 0.5), (1.2e9, 0.4)]
    for bad in ("1.4e9:0.5", "0.9e9:0.7", "0.9e9", ""):
        with pytest.raises(ValueError):
            loopsweep.parse_points(bad)


def test_figures_are_the_name_value_lines():
    text = "loop: band 1\nlocked = 1\nspe_signed_ps = -2.03\nloop: the bench took 9 s\n"
    assert loopsweep.figures(text) == {"locked": "1", "spe_signed_ps": "-2.03"}


def test_a_failed_point_shows_its_error_not_a_figure():
    text = loopsweep.table("tt", [(0.9e9, 0.5), (1.2e9, 0.4)], [{"error": "Timestep too small"}, {"locked": "1"}])
    lines = text.splitlines()
    assert "failed: Timestep too small" in lines[2]
    assert lines[3].startswith("| 1.2 GHz | 40 % | ") and "| 1 |" in lines[3]


def test_bad_input_stops_before_anything_runs(capsys):
    assert loopsweep.main(["--points", "2e9:0.5"]) == 2
    assert loopsweep.main(["--corner", "slowest"]) == 2
    assert "error:" in capsys.readouterr().err
