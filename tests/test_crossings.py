"""Tests of cieda.crossings: its parsing of a run (printed figures, values.csv, the job log, the loop's
phase error a cycle), the judging of rows and checks, the overshoot, the table, and bad input stopped
before anything runs. No simulation: each run is stood in for by texts written here."""

import math

import pytest

from cieda import crossings
from cieda.crossings import CrossingsError, Job, Point, Row, Run

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"
[[corner]]
name = "ff_cold"
[[spec]]
name = "range_high"
figure = "line.fout_high_ghz"
min = 4.8
unit = "GHz"
[[spec]]
name = "range_low"
figure = "line.fout_low_ghz"
max = 2.4
unit = "GHz"
[[spec]]
name = "power"
figure = "loop.power_mw"
max = 13
unit = "mW"
corners = ["tt"]
"""

CONFIG = """
include = ["lim.toml"]
[[bench]]
name = "line"
[[spec]]
name = "accept_margin_low"
figure = "pump.accept_margin_lo_mv"
min = 20
unit = "mV"
"""

X1 = Point("X1", "x1", "ss", (("temp", "-40"),))
X3 = Point("X3", "x3ff", "ff", (("res_scale", "1.2"), ("cap_scale", "1.2")))
X4 = Point("X4", "x4", "tt", (("temp", "-40"),))

COMMAND_LOG = """line: corner ss: pump window 0.20 .. 0.55 V
fout_low_ghz = 0.9
fout_high_ghz = 4.5
overlap_min_pct = none
"""

VALUES = """row,where,value,unit,netlist
range_low,ss temp=-40.0,0.9,GHz,schematic
range_high,ss temp=-40.0,4.5,GHz,schematic
"""

JOB_LOG = """$ signoff sim signoff/cieda.toml line --corner ss --at temp=-40 -j 1 --out build/signoff/xing_x1_line
row range_low, met on the schematic: 0.9 GHz (at most 2.4) at ss temp=-40.0
row power, not measured: the bench printed no power_mw
exit status 1
core 183 s
wall 190 s
"""

LOOP_LOG = """loop: transistor run of 14 reference cycles (in lock from cycle 3) took 300 s
loop: phase error a cycle from fine_en, ps: 5.10 4.20 3.30 2.60 2.10 1.80 1.60
loop: vctl's change over each pair, uV: 300.0 250.5 200.0 150.0 120.0 100.0
loop: zero net charge at +1.100 ps (fit rms 3.00 uV over 6 cycles, under 5 % of their span); correction right
loop: model from the preset (40 s): arm at cycle 16.6, locked at cycle 40.0; phase error a cycle after arm, ps: 24.00 18.00 9.00 2.00 -3.00 -1.00 0.50 1.00 1.00
loop_gain = 0.21
spe_signed_ps = 1.1
model_spe_ps = 1.0
two_runs = 1
"""


def write_config(tmp_path):
    (tmp_path / "lim.toml").write_text(LIMITS)
    (tmp_path / "cfg.toml").write_text(CONFIG)
    return crossings.load_config("cfg.toml", tmp_path)


def test_config_reads_the_included_rows(tmp_path):
    config = write_config(tmp_path)
    rows = crossings.read_rows(config["spec"])
    assert [row.name for row in rows] == ["accept_margin_low", "range_high", "range_low", "power"]
    assert rows[1] == Row("range_high", "line", "fout_high_ghz", 4.8, None, "GHz")
    assert rows[3].corners == ("tt",)
    assert rows[1].limit() == ">= 4.8 GHz" and rows[2].limit() == "<= 2.4 GHz"


def test_a_missing_include_stops(tmp_path):
    (tmp_path / "cfg.toml").write_text(CONFIG)
    with pytest.raises(CrossingsError, match="lim.toml does not exist"):
        crossings.load_config("cfg.toml", tmp_path)


def test_points_outside_the_ranges_or_corners_stop(tmp_path):
    config = write_config(tmp_path)
    crossings.check_points(config, [X1, X3])
    with pytest.raises(CrossingsError, match="outside the specification's -40 to 125"):
        crossings.check_points(config, [Point("X9", "x9", "ss", (("temp", "-55"),))])
    with pytest.raises(CrossingsError, match="outside the specification's 0.665 to 0.735"):
        crossings.check_points(config, [Point("X9", "x9", "ff", (("vdd", "0.63"),))])
    with pytest.raises(CrossingsError, match="corner sf"):
        crossings.check_points(config, [Point("X9", "x9", "sf", ())])
    with pytest.raises(CrossingsError, match="cwire"):
        crossings.check_points(config, [Point("X9", "x9", "ss", (("cwire", "0.3f"),))])


def test_the_project_crossings_lie_inside_the_ranges():
    corners = {"corner": [{"name": name} for name in ("tt", "ss", "ff", "ff_cold")]}
    crossings.check_points(corners)
    assert [p.where() for p in crossings.all_points()] == [
        "ss temp=-40", "ff vdd=0.665", "ss res_scale=0.8 cap_scale=0.8", "ff res_scale=1.2 cap_scale=1.2",
        "ff_cold res_scale=1.2 cap_scale=1.2", "tt temp=-40"]
    assert crossings.CROSSINGS["X4"] == ("typical and cold", [X4])


def test_jobs_and_their_commands():
    jobs = crossings.make_jobs()
    assert len(jobs) == 6 * 9 + 2 + 2
    assert [job.point.tag for job in jobs if job.bench == "loop"] == ["x1", "x4"]
    assert [job.point.tag for job in jobs if job.bench == "drift"] == ["x3ss", "x3ff"]
    assert jobs[0] == Job(X1, "loop")
    assert jobs[0].command() == ["signoff", "sim", "signoff/cieda.toml", "loop", "--corner", "ss", "--at", "temp=-40",
                                 "-j", "1", "--out", "build/signoff/xing_x1_loop"]
    assert Job(X3, "model").cores == 2 and Job(X3, "drift").cores == 2 and Job(X3, "line").cores == 1
    assert Job(X3, "line").command()[5:10] == ["ff", "--at", "res_scale=1.2", "--at", "cap_scale=1.2"]
    only = crossings.make_jobs(["X3", "line,pump"])
    assert {(job.point.tag, job.bench) for job in only} == {
        (tag, bench) for tag in ("x3ss", "x3ff", "x3ffcold") for bench in ("line", "pump")}
    assert [job.bench for job in crossings.make_jobs(["x1", "loop"])] == ["loop"]
    assert crossings.make_jobs(["X4", "loop"]) == [Job(X4, "loop")]
    assert Job(X4, "loop").command() == ["signoff", "sim", "signoff/cieda.toml", "loop", "--corner", "tt", "--at",
                                         "temp=-40", "-j", "1", "--out", "build/signoff/xing_x4_loop"]
    assert [job.bench for job in crossings.make_jobs(["X4"])] == ["loop", *crossings.BLOCK_BENCHES]
    assert [job.bench for job in crossings.make_jobs(["x3ss"])] == [*crossings.BLOCK_BENCHES, "drift"]
    with pytest.raises(CrossingsError, match="the drift bench at X3's ss and ff points only"):
        crossings.make_jobs(["X4", "drift"])


def test_bad_only_names_stop():
    with pytest.raises(CrossingsError, match="unknown name X7"):
        crossings.make_jobs(["X7"])
    with pytest.raises(CrossingsError, match="leaves nothing"):
        crossings.make_jobs(["X2", "loop"])
    with pytest.raises(CrossingsError, match="no \\[\\[bench\\]\\] cdet"):
        crossings.make_jobs(["X2", "cdet"], built=["line"])


def test_parse_figures_of_a_deck():
    """A deck bench's run.log: ngspice's measure lines, with their padding and window words."""
    log = ("Circuit: * vwin bench\nvhi_v               =  5.600131e-01\n"
           "vwin_power_uw       =  3.805e+01\noutpath_power_uw    =  5.78e+01 from=  1.0e-09 to=  2.0e-08\n"
           "c2i_first           =  1.985e-09\ncdet_win_ok_lock_600=  1.000000e+00\n"
           "Total analysis time (seconds) = 9.3\n")
    assert crossings.parse_figures(log) == {"vhi_v": 0.5600131, "vwin_power_uw": 38.05, "outpath_power_uw": 57.8,
                                            "c2i_first": 1.985e-09, "cdet_win_ok_lock_600": 1.0}


def test_parse_figures_and_values():
    figures = crossings.parse_figures(COMMAND_LOG)
    assert figures["fout_low_ghz"] == 0.9 and figures["fout_high_ghz"] == 4.5
    assert math.isnan(figures["overlap_min_pct"])
    assert "line: corner ss: pump window 0.20 .. 0.55 V" not in figures
    values = crossings.parse_values(VALUES)
    assert values["range_high"] == [(4.5, "ss temp=-40.0")]
    with pytest.raises(CrossingsError, match="no header"):
        crossings.parse_values("a,b\n1,2\n")
    with pytest.raises(CrossingsError, match="line 2"):
        crossings.parse_values("row,where,value\nx,ss,abc\n")


def test_parse_log():
    assert crossings.parse_log(JOB_LOG) == (1, 183.0, 190.0)
    assert crossings.parse_log("$ signoff sim ...\n") == (None, None, None)


def test_parse_the_loop_sequences():
    found = crossings.parse_sequences(LOOP_LOG)
    assert found["transistor_from_fine_en"] == [5.1, 4.2, 3.3, 2.6, 2.1, 1.8, 1.6]
    assert found["model_after_arm"][:3] == [24.0, 18.0, 9.0]
    assert "transistor_after_arm" not in found
    assert found["vctl_change_uv"][:2] == [300.0, 250.5]
    with pytest.raises(CrossingsError, match="unreadable"):
        crossings.parse_sequences("loop: phase error a cycle from fine_en, ps: 1.0 x\n")


def test_overshoot():
    assert crossings.overshoot([5.1, 4.2, 3.3, 2.0, 1.6], 1.1) == 0.0
    assert crossings.overshoot([24, 18, 9, 2, -3, -1, 1], 1.0) == pytest.approx(4.0)
    assert crossings.overshoot([-41.4, -20.0, -1.0, 2.5, 0.0], 0.0) == pytest.approx(2.5)
    assert crossings.overshoot([], 0.0) is None


def test_loop_summary():
    run = Run(Job(X1, "loop"), figures=crossings.parse_figures(LOOP_LOG), sequences=crossings.parse_sequences(LOOP_LOG))
    s = crossings.loop_summary(run)
    assert s["loop_gain"] == 0.21 and s["overshoot_transistor"] == 0.0
    assert s["overshoot_model"] == pytest.approx(4.0)
    assert crossings.overshoot_word(s["overshoot_model"]) == "OVERSHOOT"
    assert crossings.overshoot_word(0.3) == "free of overshoot"


def line_run():
    run = Run(Job(X1, "line"), status=1, core=183.0, wall=190.0, figures=crossings.parse_figures(COMMAND_LOG),
              values=crossings.parse_values(VALUES), reasons={"power": "the bench printed no power_mw"})
    return run


def test_judge_rows(tmp_path):
    rows = crossings.read_rows(write_config(tmp_path)["spec"])
    lines = crossings.judge_rows(line_run(), rows)
    assert [(l.name, l.status) for l in lines] == [("range_high", "MISSED"), ("range_low", "met")]
    assert lines[0].value == 4.5
    loop = Run(Job(X1, "loop"), status=1, reasons={"power": "the bench printed no power_mw"})
    (power,) = crossings.judge_rows(loop, rows)
    assert power.status == "not measured"
    assert power.note == "the bench printed no power_mw; stated at tt only"


def test_judge_checks():
    pfd = Run(Job(X1, "pfd"), status=0, figures={"pfd_first_pair_ok": 1.0, "pfd_sign_600_ok": math.nan})
    found = {l.name: l for l in crossings.judge_checks(pfd)}
    assert found["pfd_first_pair_ok"].status == "met"
    assert found["pfd_sign_600_ok"].status == "not measured" and "printed as none" in found["pfd_sign_600_ok"].note
    cdet = Run(Job(X1, "cdet"), status=0, figures={"cdet_early_12": 1.0})
    found = {l.name: l for l in crossings.judge_checks(cdet)}
    assert found["cdet_early_12"].status == "MISSED" and found["cdet_early_12"].limit == "= 0"
    assert found["cdet_dnc_blocked"].status == "not measured" and "not printed" in found["cdet_dnc_blocked"].note
    refdet = Run(Job(X1, "refdet"), status=0, figures={"refdet_fall_ns": 2.9})
    found = {l.name: l for l in crossings.judge_checks(refdet)}
    assert found["refdet_fall_ns"].status == "MISSED" and found["refdet_fall_ns"].limit == ">= 3.3"
    model = Run(Job(X1, "model"), figures={"g_max": 0.3})
    assert [l.status for l in crossings.judge_checks(model)] == ["MISSED"]


def test_read_run_from_folders(tmp_path):
    job = Job(X1, "line")
    assert crossings.read_run(job, tmp_path).problem.startswith("not run")
    point = tmp_path / job.folder / "spec" / "line" / "ss_temp_-40.0"
    point.mkdir(parents=True)
    (point / "command.log").write_text(COMMAND_LOG)
    (tmp_path / job.folder / "spec" / "values.csv").write_text(VALUES)
    (tmp_path / job.log).write_text(JOB_LOG)
    run = crossings.read_run(job, tmp_path)
    assert (run.status, run.core, run.problem) == (1, 183.0, "")
    assert run.finished[:2] == "20"
    assert run.figures["fout_high_ghz"] == 4.5 and run.values["range_low"] == [(0.9, "ss temp=-40.0")]
    assert run.reasons == {"power": "the bench printed no power_mw"}
    (tmp_path / job.log).write_text("$ signoff sim ...\n")
    assert "no exit status" in crossings.read_run(job, tmp_path).problem


def test_markdown(tmp_path):
    rows = crossings.read_rows(write_config(tmp_path)["spec"])
    model = Run(Job(X1, "model"), status=0, core=500.0, wall=300.0, figures={"g_max": 0.24, "lock_cycles": 700.0,
                                                                              "bw_ratio": 0.04})
    loop = Run(Job(X1, "loop"), status=0, core=1500.0, wall=1500.0, figures=crossings.parse_figures(LOOP_LOG),
               sequences=crossings.parse_sequences(LOOP_LOG), notes={"zero_charge": "zero net charge at +1.100 ps"})
    runs = {("x1", "line"): line_run(), ("x1", "model"): model, ("x1", "loop"): loop}
    text = crossings.markdown(runs, rows, ["--collect"], "abc123", True, "2026-12-21 14:00")
    assert text.startswith("# Crossings of the specification's ranges\n")
    assert "Commit abc123 with changes not committed in the working tree; made 2026-12-21 14:00 by " \
           "`python -m cieda.crossings --collect`." in text
    assert "| X1 | ss temp=-40 | 0.24 | 700 | 0.04 | 0.21 | G <= 0.26 |" in text
    assert "| ss temp=-40 | line | range_high | >= 4.8 GHz | 4.5 | MISSED |  |" in text
    assert "| ss temp=-40 | model | g_max | <= 0.26 | 0.24 | met | the design review R23: G <= 0.26 |" in text
    assert "| X1 | ss temp=-40 | line | build/signoff/xing_x1_line | 1 | 183 | 190 |  |  |" in text
    assert "transistors' phase error a cycle, ps: 5.10 4.20 3.30 2.60 2.10 1.80 1.60; settled at 1.1 ps; " \
           "overshoot past it 0 ps (free of overshoot)" in text
    assert "uV: 300.0 250.5 200.0 150.0 120.0 100.0; the bench: zero net charge at +1.100 ps" in text
    assert "- X1 `ss temp=-40` line range_high: MISSED (4.5 against >= 4.8 GHz)" in text
    assert "## X2" not in text
    assert "\n## The whole loop at X1 (ss temp=-40)\n" in text and "The whole loop at X4" not in text
    assert "- what the figures mean here: the design failure note loop-fine-en-kick-cold" in text


def test_markdown_of_the_loop_at_x4():
    loop = Run(Job(X4, "loop"), status=1, core=437.0, wall=440.0, figures=crossings.parse_figures(LOOP_LOG),
               sequences=crossings.parse_sequences(LOOP_LOG))
    text = crossings.markdown({("x4", "loop"): loop}, [], ["--only", "X4", "loop"], 'abc1234 "s"', False,
                              "2026-12-23 15:30", added=True)
    assert text.startswith("## A later record: X4; loop\n")
    assert "| X4 | tt temp=-40 |  |  |  | 0.21 | G <= 0.26 |" in text
    assert "| X4 | tt temp=-40 | loop | build/signoff/xing_x4_loop | 1 | 437 | 440 |" in text
    assert "\n### X4: typical and cold\n" in text
    assert "\n### The whole loop at X4 (tt temp=-40)\n" in text and "The whole loop at X1" not in text
    assert "- what the figures mean here: the design failure note pump-window-cold-stack" in text


def test_bad_input_stops_before_anything(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "run_jobs", lambda *a: pytest.fail("ran"))
    assert crossings.main(["--cores", "4"]) == 2
    assert "--cores takes 1 to 3" in capsys.readouterr().err
    assert crossings.main(["--collect"]) == 2
    assert "signoff/cieda.toml does not exist" in capsys.readouterr().err
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "cieda.toml").write_text('include = ["signoff/lim.toml"]\n[[bench]]\nname = "line"\n'
                                                     '[[bench]]\nname = "model"\n')
    (tmp_path / "signoff" / "lim.toml").write_text(LIMITS)
    assert crossings.main(["--only", "X9"]) == 2
    assert "unknown name X9" in capsys.readouterr().err
    assert crossings.main(["--only", "X1", "model", "--cores", "1"]) == 2
    assert "give --cores 2 or more" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# ---- vwin and refdet at X3 as the command benches of their decks ----

def test_stand_in_benches_where_a_point_scales_a_passive():
    assert Job(X3, "vwin").runs == "vwin_command" and Job(X3, "refdet").runs == "refdet_command"
    assert Job(X1, "vwin").runs == "vwin" and Job(X3, "cdet").runs == "cdet" and Job(X3, "line").runs == "line"
    assert Job(X3, "vwin").command() == ["signoff", "sim", "signoff/cieda.toml", "vwin_command", "--corner", "ff",
                                         "--at", "res_scale=1.2", "--at", "cap_scale=1.2", "-j", "1",
                                         "--out", "build/signoff/xing_x3ff_vwin"]
    with pytest.raises(CrossingsError, match="no \\[\\[bench\\]\\] vwin_command"):
        crossings.make_jobs(["x3ss", "vwin"], built=["vwin"])
    assert [job.runs for job in crossings.make_jobs(["x3ss", "vwin"], built=["vwin_command"])] == ["vwin_command"]


def test_the_project_has_the_stand_in_benches():
    config = crossings.load_config()
    benches = {entry["name"]: entry for entry in config["bench"]}
    for bench, stand_in in crossings.STAND_IN.items():
        assert benches[bench]["deck"] == f"benches/{bench}.sp"
        assert benches[stand_in]["command"].endswith(f"benches/deck_command.py benches/{bench}.sp")
        assert benches[stand_in]["cell"] == benches[bench]["cell"]


VWIN_ROWS = [Row("accept_margin_low", "vwin", "accept_margin_lo_mv", 20, None, "mV"),
             Row("accept_margin_high", "vwin", "accept_margin_hi_mv", 20, None, "mV")]


def test_judge_rows_of_a_stand_in_from_its_figures():
    run = Run(Job(X3, "vwin"), status=0, figures={"accept_margin_lo_mv": 63.9, "accept_margin_hi_mv": 19.5})
    low, high = crossings.judge_rows(run, VWIN_ROWS)
    assert (low.status, low.value, low.note) == ("met", 63.9, "accept_margin_lo_mv as vwin_command printed it")
    assert (high.status, high.value) == ("MISSED", 19.5)
    run = Run(Job(X3, "vwin"), status=1, figures={"accept_margin_lo_mv": math.nan})
    low, high = crossings.judge_rows(run, VWIN_ROWS)
    assert low.status == high.status == "not measured"
    assert low.note.startswith("vwin_command printed no number for accept_margin_lo_mv (bench exit 1)")
    # a deck bench's rows come from values.csv alone, as before
    deck = Run(Job(X1, "vwin"), status=0, figures={"accept_margin_lo_mv": 63.9})
    assert [l.status for l in crossings.judge_rows(deck, VWIN_ROWS)] == ["not measured"] * 2


def test_read_run_of_a_stand_in(tmp_path):
    job = Job(X3, "refdet")
    point = tmp_path / job.folder / "spec" / "refdet_command" / "ff_cap_scale_1.2_res_scale_1.2"
    point.mkdir(parents=True)
    (point / "command.log").write_text("refdet_ok_running = 1\nrefdet_fall_ns = 6.31\ncore_s = 3.7\n")
    (tmp_path / job.log).write_text("$ signoff sim ...\nexit status 0\ncore 5 s\nwall 5 s\n")
    run = crossings.read_run(job, tmp_path)
    assert (run.status, run.problem, run.figures["refdet_fall_ns"]) == (0, "", 6.31)
    assert [l.status for l in crossings.judge_checks(run)] == ["met", "met"]
    empty = crossings.read_run(Job(X3, "vwin"), tmp_path)
    assert empty.problem.startswith("not run")


def test_markdown_of_a_later_record():
    runs = {("x3ff", "vwin"): Run(Job(X3, "vwin"), status=0, core=8.0, wall=10.0,
                                  figures={"accept_margin_lo_mv": 63.9, "accept_margin_hi_mv": 24.2})}
    text = crossings.markdown(runs, VWIN_ROWS, ["--only", "X3", "vwin"], 'abc1234 "the subject"', False,
                              "2026-12-23 14:00", added=True)
    assert text.startswith("## A later record: X3; vwin\n\nCommit abc1234 \"the subject\" (tree clean); made "
                           "2026-12-23 14:00 by `python -m cieda.crossings --only X3 vwin`.\n")
    assert "vwin_command and refdet_command: the same decks, unchanged" in text
    assert "# Crossings" not in text and "Loop gain" not in text
    assert "\n### Runs\n" in text and "\n### X3: passives against transistors\n" in text
    assert "| X3 | ff res_scale=1.2 cap_scale=1.2 | vwin (as vwin_command) | build/signoff/xing_x3ff_vwin | 0 |" in text
    assert "| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_high | >= 20 mV | 24.2 | met |" in text
    assert text.endswith("### Missed or not measured\n\n- none\n")


def test_a_run_of_some_benches_adds_its_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "cieda.toml").write_text(
        'include = ["signoff/lim.toml"]\n[[bench]]\nname = "vwin_command"\n[[spec]]\nname = "accept_margin_low"\n'
        'figure = "vwin.accept_margin_lo_mv"\nmin = 20\nunit = "mV"\n')
    (tmp_path / "signoff" / "lim.toml").write_text(LIMITS)
    job = Job(X3, "vwin")
    point = tmp_path / job.folder / "spec" / "vwin_command" / "ff_cap_scale_1.2_res_scale_1.2"
    point.mkdir(parents=True)
    (point / "command.log").write_text("accept_margin_lo_mv = 63.9\n")
    (tmp_path / job.log).write_text("exit status 0\ncore 8 s\nwall 10 s\n")
    assert crossings.main(["--collect", "--only", "x3ff", "vwin"]) == 0
    whole = (tmp_path / "runs" / "crossings.md").read_text()
    assert whole.startswith("# Crossings of the specification's ranges\n")     # no record yet: a whole one
    (tmp_path / "runs" / "crossings.md").write_text("# Crossings of the specification's ranges\n\nthe first record\n")
    assert crossings.main(["--collect", "--only", "x3ff", "vwin"]) == 0
    text = (tmp_path / "runs" / "crossings.md").read_text()
    assert text.startswith("# Crossings of the specification's ranges\n\nthe first record\n\n## A later record: X3; vwin\n")
    assert "| ff res_scale=1.2 cap_scale=1.2 | vwin | accept_margin_low | >= 20 mV | 63.9 | met |" in text
    assert "0 rows or checks missed" in capsys.readouterr().out
