"""Tests of cieda.runtables: a missing folder or a log that lacks a figure stops with an error."""

import pytest

from cieda import runtables


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        runtables.loop_table(tmp_path / "none")


def logs(folder, bench, text):
    """The same command.log for bench at every corner, under folder."""
    for corner in runtables.CORNERS:
        (folder / bench / corner).mkdir(parents=True)
        (folder / bench / corner / "command.log").write_text(text)
    return folder


def test_log_without_the_sizing_fails(tmp_path):
    with pytest.raises(ValueError, match="sizing"):
        runtables.loop_table(logs(tmp_path, "loop", "loop: nothing here\n"))


def test_model_log_without_a_case_fails(tmp_path):
    with pytest.raises(ValueError, match="do not hold the same cold starts"):
        runtables.model_table(logs(tmp_path, "model", "bw_ratio = 0.03\nmodel: the bench took 5 s\n"))


def test_model_log_without_a_case_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="lacks the figure"):
        runtables.model_table(logs(tmp_path, "model", "f0g6_d50_cycles = 300\nbw_ratio = 0.03\nmodel: the bench took 5 s\n"))


def test_model_cases_come_from_the_log_in_order():
    f = {c: {"f1g2_d40_cycles": "1", "f0g7_d50_cycles": "1", "f1_d50_cycles": "1", "f0g6_d60_cycles": "1"}
         for c in runtables.CORNERS}
    assert list(runtables.cases(f).items()) == [("f0g7_d50", "0.7 GHz"), ("f1_d50", "1 GHz"),
                                                ("f0g6_d60", "0.6 GHz, 60 %"), ("f1g2_d40", "1.2 GHz, 40 %")]


def test_figures_reads_name_value_lines():
    assert runtables.figures("a = 1\nloop: b = 2\nc = x3\n") == {"a": "1", "c": "x3"}


TWO_RUNS = """loop: band 1, pump code 2 (the table's; G by the fit 0.171): a single run would take 50 reference cycles, about 31 minutes
loop: transistor run of 14 reference cycles (the detector on from the first, vctl and the pump's gates clamped at their preset to 2.417 ns; the period +4 ps from the rise at 6.254 ns) took 304 s
loop: the bench took 512 s of wall time
locked = 1
djpp_ps = 1.71
duty_pct = 49.95
djpp_run_ps = 5.96
duty_run_pct = 49.85
lock_pairs = 4
start_err_ps = 0.21
start_err_signed_ps = -0.21
model_spe_ps = -0.62
spe_signed_ps = -1.57
loop_gain = 0.156
correction = 1
preset_ps = -1.37
cycles = 50
model_gain = 0.168
model_err_pct = 12.5
g_fit = 0.17056
band = 1
icp = 2
two_runs = 1
"""


def test_loop_table_reads_the_two_runs(tmp_path):
    table = runtables.loop_table(logs(tmp_path, "loop", TWO_RUNS))
    row = table.splitlines()[2]
    assert row.startswith("| tt | 1, 2 | 0.171 | two runs (a single run: 50 cycles, about 31 minutes) | 50, 0.168, -0.62 ps |")
    assert ("| 14, -1.37 ps (-0.21) | 4: 1.71 ps, 49.95 % (5.96 ps, 49.85 %) | -1.57 ps | 0.156 | right | 12.5 % | 304, 512 |"
            in row)


def test_loop600_table_without_the_agreement_figure(tmp_path):
    text = TWO_RUNS.replace("model_err_pct = 12.5\n", "")
    row = runtables.loop_table(logs(tmp_path, "loop600", text), "loop600").splitlines()[2]
    assert "| right | - |" in row
