"""Tests of cieda.results: each row's source (schematic, model, logic, estimate), as the datasheet's rows table gives it."""

import pytest

from cieda import datasheet, results


@pytest.mark.parametrize("name, figure, answer", [
    ("range_low", "line.fout_low_ghz", "schematic (transistors)"),
    ("tap_spacing", "mismatch.tap_rms_ps", "schematic (transistors)"),
    ("static_phase_error", "loop.spe_ps", "schematic (transistors)"),
    ("static_phase_error_600", "loop600.spe_ps", "schematic (transistors)"),
    ("accept_margin_low", "vwin.accept_margin_lo_mv", "schematic (transistors)"),
    ("static_phase_error_mismatch", "spe_mismatch.spe_max_ps", "schematic (transistors)"),
    ("model_agreement", "loop.model_err_pct", "schematic and model"),
    ("loop_bandwidth", "model.bw_ratio", "model (fitted to the transistor blocks at the corner)"),
    ("logic_cases", "logic.cases", "model with the logic (RTL)"),
    ("sequence_cases", "seq.failures", "logic simulation (RTL)"),
    ("logic_reset", "reset.unknown_outputs", "logic simulation (RTL)"),
    ("flow_setup_slow", "flow.setup_slack_slow_ns", "routed logic"),
    ("random_jitter", "budget.rj_rms_ps", "estimate"),
])
def test_source_by_bench_and_row(name, figure, answer):
    assert results.source({"name": name, "figure": figure}) == answer


def test_every_configured_row_has_a_source():
    for row in results.rows():
        assert results.source(row)


def test_a_bench_not_in_the_mapping_fails():
    with pytest.raises(KeyError, match="no source"):
        results.source({"name": "made_up", "figure": "nobench.value"})


def test_rows_table_names_each_rows_source_and_margin():
    found = {("range_low", "tt"): 1.15167, ("range_low", "ss"): 0.69176, ("flow_period", "tt"): 3.333}
    lines = datasheet.rows_table(found, "a test run").split("\n")
    assert lines[0].startswith("| row | limit | tt | ss |")
    assert "| range_low | <= 2.4 GHz | 1.152 | 0.6918 |  |  | +1.25 GHz | line | schematic (transistors) | a test run |" in lines
    assert any(line.startswith("| flow_period | <= 3.334 ns | 3.333 |") and "routed logic" in line for line in lines)


def test_a_row_of_an_unknown_bench_stops_the_table(monkeypatch):
    monkeypatch.setattr(results, "rows", lambda: [{"name": "made_up", "figure": "nobench.value", "max": 2}])
    with pytest.raises(KeyError, match="no source"):
        datasheet.rows_table({("made_up", "tt"): 1.0}, "a test run")
