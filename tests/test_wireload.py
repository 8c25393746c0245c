"""Tests of cieda.wireload: the rows and limits it reads, the margins, the table from two values.csv
texts, missing figures shown as missing, and bad input stopped before anything runs. No simulation:
signoff's runs are stood in for by the values.csv texts written here."""

import pytest

from cieda import wireload
from cieda.wireload import Row, WireloadError

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
params = {cwire = "0.15f"}
[[corner]]
name = "ss"
params = {cwire = "0.15f"}
[[spec]]
name = "range_high"
figure = "line.fout_high_ghz"
min = 4.8
unit = "GHz"
[[spec]]
name = "duty"
figure = "loop.duty_pct"
min = 45
max = 55
unit = "%"
[[spec]]
name = "power_stretch"
figure = "loop.power_mw"
max = 7
unit = "mW"
corners = ["tt"]
stretch = true
[[spec]]
name = "tap_spacing"
figure = "mismatch.tap_rms_ps"
max = 4
unit = "ps"
corners = ["tt"]
[[spec]]
name = "random_jitter"
figure = "budget.rj_rms_ps"
max = 5
corners = ["ss"]
[[spec]]
name = "line_only_here"
figure = "line.fout_low_ghz"
max = 2.4
unit = "GHz"
[[spec]]
name = "flow_period"
figure = "flow.period_ns"
max = 3.334
"""

CONFIG = """
include = ["lim.toml"]
[[bench]]
name = "line"
[[bench]]
name = "loop"
[[bench]]
name = "mismatch"
[[bench]]
name = "spe_mismatch"
[[bench]]
name = "loop600"
[[bench]]
name = "vwin"
[[spec]]
name = "accept_margin_low"
figure = "vwin.accept_margin_lo_mv"
min = 20
[[spec]]
name = "loop_settled"
figure = "loop.settled"
min = 1
[[spec]]
name = "spe_mismatch"
figure = "spe_mismatch.spe_max_ps"
max = 6
[[spec]]
name = "locked_600"
figure = "loop600.locked"
min = 1
"""


@pytest.fixture
def config(tmp_path):
    (tmp_path / "lim.toml").write_text(LIMITS)
    (tmp_path / "main.toml").write_text(CONFIG)
    return wireload.load_config("main.toml", tmp_path)


def values(*records):
    return "row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},GHz,schematic\n" for r, w, v in records)


# ---- rows and limits ----

def test_rows_come_from_both_files_with_their_limits(config):
    rows = {row.name: row for row in wireload.read_rows(config["spec"])}
    assert rows["loop_settled"] == Row("loop_settled", "loop", "settled", 1, None)
    assert rows["duty"].min == 45 and rows["duty"].max == 55 and rows["duty"].unit == "%"
    assert rows["power_stretch"].stretch and rows["power_stretch"].corners == ("tt",)
    assert rows["range_high"].corners == () and not rows["range_high"].stretch
    assert [c["name"] for c in config["corner"]] == ["tt", "ss"]


def test_the_projects_configuration_gives_the_transistor_rows():
    rows = {row.name: row for row in wireload.read_rows(wireload.load_config()["spec"])}
    assert rows["range_low"].bench == "line" and rows["range_low"].max == 2.4
    assert rows["tap_spacing"].corners == ("tt",)
    assert rows["random_jitter"].bench == "budget"
    assert {row.bench for row in rows.values()} >= set(wireload.BENCHES)


@pytest.mark.parametrize("row, value, margin", [
    (Row("a", "line", "x", min=4.8), 8.5787, 3.7787),
    (Row("a", "line", "x", min=4.8), 4.0, -0.8),
    (Row("a", "line", "x", max=2.4), 1.151, 1.249),
    (Row("a", "line", "x", max=0), 0, 0),
    (Row("a", "loop", "x", min=45, max=55), 52, 3),      # the nearer limit
    (Row("a", "loop", "x", min=45, max=55), 44, -1),
])
def test_margin_is_the_distance_to_the_nearer_limit_positive_inside(row, value, margin):
    assert row.margin(value) == pytest.approx(margin)


def test_limit_text():
    assert Row("a", "b", "c", min=4.8, unit="GHz").limit() == ">= 4.8 GHz"
    assert Row("a", "b", "c", max=0).limit() == "<= 0"
    assert Row("a", "b", "c", min=45, max=55, unit="%").limit() == "45 to 55 %"


# ---- what is run ----

def test_plan_runs_each_bench_where_its_rows_run(config):
    plan = wireload.make_plan(config)
    runs = {bench: corners for bench, corners, _ in plan.runs}
    assert runs == {"line": ["tt", "ss"], "vwin": ["tt", "ss"], "mismatch": ["tt"], "spe_mismatch": ["tt", "ss"],
                    "loop": ["tt", "ss"], "loop600": ["tt", "ss"]}
    assert [bench for bench, _ in plan.not_built] == ["budget"]
    plan = wireload.make_plan(config, corners=["ss"])
    assert "mismatch" not in {bench for bench, _, _ in plan.runs}
    assert [bench for bench, _ in plan.elsewhere] == ["mismatch"]     # said, not skipped silently


def test_only_and_corners_take_commas_or_spaces(config):
    plan = wireload.make_plan(config, only=["line,loop"], corners=["tt"])
    assert [(b, c) for b, c, _ in plan.runs] == [("line", ["tt"]), ("loop", ["tt"])] and plan.not_built == []


def test_commands_double_the_wire_load():
    assert wireload.command("line", ["tt", "ss"], "build/signoff/wireload/line", 1, True) == [
        "signoff", "sim", "signoff/cieda.toml", "line", "--corner", "tt,ss", "--at", "cwire=0.3f",
        "-j", "1", "--out", "build/signoff/wireload/line"]
    assert "--at" not in wireload.command("line", ["tt"], "x", 4, False)


# ---- bad input ----

@pytest.mark.parametrize("only, corners, words", [
    (["lines"], None, "unknown bench lines"),
    (["flow"], None, "unknown bench flow"),
    (None, ["tt", "hot"], "unknown corner hot; the corners are: tt, ss"),
    (["mismatch"], ["ss"], "run only at tt"),
    (["budget"], ["tt"], "run only at ss"),
])
def test_bad_input_stops(config, only, corners, words):
    with pytest.raises(WireloadError, match=words):
        wireload.make_plan(config, only, corners)


def test_a_corner_with_another_wire_load_stops(config):
    config["corner"][1]["params"]["cwire"] = "0.2f"
    with pytest.raises(WireloadError, match="corner ss has cwire = '0.2f'"):
        wireload.make_plan(config)


def test_a_missing_nominal_folder_or_values_stops(tmp_path):
    with pytest.raises(WireloadError, match="does not exist"):
        wireload.nominal_folder(tmp_path / "none")
    with pytest.raises(WireloadError, match="spec/values.csv does not exist"):
        wireload.nominal_folder(tmp_path)


def test_an_unreadable_values_csv_stops():
    with pytest.raises(WireloadError, match="not a number"):
        wireload.parse_values(values(("range_high", "tt", "nan?")))
    with pytest.raises(WireloadError, match="no header"):
        wireload.parse_values("range_high,tt,8\n")


def _guard(monkeypatch, tmp_path):
    """main with the record under tmp_path, and a signoff that must not be called."""
    monkeypatch.setattr(wireload, "ROOT", tmp_path)
    monkeypatch.setattr(wireload, "run_bench", lambda *a: pytest.fail("signoff was run"))


@pytest.mark.parametrize("argv, words", [
    (["--only", "nobench"], "unknown bench nobench"),
    (["--corners", "ff_hot"], "unknown corner ff_hot"),
    (["--nominal", "build/signoff/no_such_run"], "no_such_run does not exist"),
    (["--cores", "8"], "--cores takes 1 to 4"),
    (["--together", "5"], "--together takes 1 to 4"),
])
def test_main_stops_on_bad_input_before_running_or_writing(monkeypatch, tmp_path, capsys, argv, words):
    _guard(monkeypatch, tmp_path)
    assert wireload.main(argv) == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# ---- the table ----

NOMINAL = values(("range_high", "tt", 8.5787), ("range_high", "ss", 5.2416), ("line_only_here", "tt", 1.151),
                 ("line_only_here", "ss", 0.68))
DOUBLED = values(("range_high", "tt cwire=0.3f", 7.2512), ("range_high", "ss cwire=0.3f", 4.61),
                 ("line_only_here", "tt cwire=0.3f", 1.1366))


def test_values_are_read_by_corner_and_conditions():
    found = wireload.parse_values(DOUBLED)
    assert found[("range_high", "ss", "cwire=0.3f")] == [4.61]
    assert ("range_high", "ss", "") not in found


def test_table_from_two_values_files(config):
    plan = wireload.make_plan(config, only=["line"])
    lines = wireload.lines_of(plan, {"line": wireload.parse_values(NOMINAL)}, {"line": wireload.parse_values(DOUBLED)},
                              {}, {"line": "no value (signoff sim exit 1); see line.log"})
    table = {(line.row.name, line.corner): wireload.cells(line) for line in lines}
    assert table["range_high", "tt"] == ["range_high", "line", "tt", ">= 4.8 GHz", "8.5787", "7.2512",
                                         "+3.7787", "+2.4512", "-1.3275", "met"]
    assert table["range_high", "ss"][5:10] == ["4.61", "+0.4416", "-0.19", "-0.6316", "FAILS at 0.3 fF"]
    # ss's 0.3 fF figure is missing: printed as missing with the reason, never as a number or a pass
    assert table["line_only_here", "ss"][4:] == ["0.68", "missing", "+1.72", "missing", "missing",
                                                 "missing at 0.3 fF: no value (signoff sim exit 1); see line.log"]
    markdown = wireload.markdown(lines).splitlines()
    assert markdown[0].startswith("| row | bench | corner | limit | at 0.15 fF | at 0.3 fF |")
    assert "| range_high | line | ss | >= 4.8 GHz | 5.2416 | 4.61 | +0.4416 | -0.19 | -0.6316 | FAILS at 0.3 fF |" in markdown
    assert len(markdown) == 2 + 4


def test_the_worst_value_of_a_row_is_taken():
    row = Row("duty", "loop", "duty_pct", 45, 55)
    found = wireload.parse_values(values(("duty", "tt", 50), ("duty", "tt", 54.5), ("duty", "tt", 46)))
    assert wireload.figure(found, row, "tt", "") == 54.5


def test_rows_only_at_their_own_corners_and_stretch_marked(config):
    plan = wireload.make_plan(config, only=["loop"])
    nominal = values(("power_stretch", "tt", 6.5), ("power_stretch", "ss", 9), ("loop_settled", "tt", 1),
                     ("loop_settled", "ss", 1), ("duty", "tt", 50), ("duty", "ss", 50))
    doubled = values(("power_stretch", "tt cwire=0.3f", 7.5), ("power_stretch", "ss cwire=0.3f", 9),
                     ("loop_settled", "tt cwire=0.3f", 0), ("loop_settled", "ss cwire=0.3f", 1),
                     ("duty", "tt cwire=0.3f", 50), ("duty", "ss cwire=0.3f", 50))
    lines = wireload.lines_of(plan, {"loop": wireload.parse_values(nominal)}, {"loop": wireload.parse_values(doubled)}, {}, {})
    got = {(line.row.name, line.corner): line.note() for line in lines}
    assert got[("power_stretch", "tt")] == "FAILS at 0.3 fF (stretch)"
    assert ("power_stretch", "ss") not in got
    assert got[("loop_settled", "tt")] == "FAILS at 0.3 fF" and got[("loop_settled", "ss")] == "met"


def test_a_bench_not_built_is_listed_as_missing(config):
    plan = wireload.make_plan(config, only=["budget"])
    (line,) = wireload.lines_of(plan, {}, {}, {}, {})
    assert wireload.cells(line)[4:] == ["missing"] * 5 + ["missing: bench budget is not built yet"]


def test_main_writes_the_record_and_exits_by_missing_figures(monkeypatch, tmp_path, capsys):
    nominal = tmp_path / "nominal"
    (nominal / "spec").mkdir(parents=True)
    (nominal / "spec" / "values.csv").write_text(values(("range_low", "tt", 1.151), ("range_high", "tt", 8.5787),
                                                        ("band_overlap", "tt", 68.053)))
    calls = []

    def run(bench, corners, rows, out, cores, doubled, log, collect=False):
        calls.append((bench, corners, out, doubled))
        return wireload.parse_values(values(("range_low", "tt cwire=0.3f", 1.1366), ("range_high", "tt cwire=0.3f", 4.5),
                                            ("band_overlap", "tt cwire=0.3f", 75.44))), {}

    monkeypatch.setattr(wireload, "ROOT", tmp_path)
    monkeypatch.setattr(wireload, "run_bench", run)
    monkeypatch.setattr(wireload.shutil, "which", lambda name: "/bin/" + name)
    argv = ["--nominal", str(nominal), "--only", "line", "--corners", "tt"]
    assert wireload.main(argv) == 0          # a missed limit is recorded, not an error
    assert calls == [("line", ["tt"], "build/signoff/wireload/line", True)]
    record = (tmp_path / "runs" / "wireload.md").read_text()
    assert "python -m cieda.wireload --nominal" in record and "0.3 fF in build/signoff/wireload/line" in record
    assert "| range_high | line | tt | >= 4.8 GHz | 8.5787 | 4.5 | +3.7787 | -0.3 | -4.0787 | FAILS at 0.3 fF |" in record
    assert "1 fail at 0.3 fF (range_high at tt)" in capsys.readouterr().out

    monkeypatch.setattr(wireload, "run_bench", lambda *a: ({}, {"line": "signoff sim exited 2 with no spec/values.csv"}))
    assert wireload.main(argv) == 1          # a bench that gave nothing fails the command
    record = (tmp_path / "runs" / "wireload.md").read_text()
    assert "| range_low | line | tt | <= 2.4 GHz | 1.151 | missing | +1.249 | missing | missing |" in record
    assert "benches that could not run or gave no value: line" in capsys.readouterr().err


def test_log_values_take_each_corner_that_ran(tmp_path):
    rows = [wireload.Row("range_high", "line", "fout_high_ghz", min=4.8, unit="GHz")]
    for corner, text in (("tt", "fout_high_ghz = 7.25\n"), ("ss", "line: no band gives 8d = 833 ps inside the window\n")):
        folder = tmp_path / "spec" / "line" / f"{corner}_cwire_0.3f"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    found = wireload.log_values(tmp_path, "line", rows, ["tt", "ss"], "cwire=0.3f")
    assert found == {("range_high", "tt", "cwire=0.3f"): [7.25]}
    reasons = wireload.log_reasons(tmp_path, "line", ["tt", "ss"], "cwire=0.3f")
    assert reasons == {("line", "ss"): "line: no band gives 8d = 833 ps inside the window"}
    merged = wireload.with_logs({("range_high", "tt", "cwire=0.3f"): [7.0]}, tmp_path, "line", rows, ["tt"], "cwire=0.3f")
    assert merged[("range_high", "tt", "cwire=0.3f")] == [7.0]   # values.csv's figure stands


def test_collect_needs_the_nominal_folder(capsys):
    assert wireload.main(["--collect"]) == 2
    assert "--collect needs --nominal" in capsys.readouterr().err
