"""cieda.datasheet: the committed datasheet and README results are what `make datasheet` writes,
and the generator's parts on cases written here."""

import pytest

from cieda import datasheet


def test_committed_datasheet_is_what_make_datasheet_writes():
    assert datasheet.main(["--check"]) == 0


def test_margin_is_distance_inside_the_limit():
    assert datasheet.margin({"max": 6}, 1.5) == pytest.approx(4.5)
    assert datasheet.margin({"min": 20}, 25.4) == pytest.approx(5.4)
    assert datasheet.margin({"min": 45, "max": 55}, 50.5) == pytest.approx(4.5)
    assert datasheet.margin({"max": 6}, 26.25) < 0


def test_demoted_drops_title_and_named_sections():
    text = "# Title\n\nintro\n\n## Keep\n\na\n\n## Runs\n\nb\n\n## Also\n\nc\n"
    out = datasheet.demoted(text, drop=("Runs",))
    assert out.startswith("intro")
    assert "### Keep" in out and "### Also" in out
    assert "Runs" not in out and "\nb\n" not in out


def test_record_of_a_folder_without_values_stops_and_changes_nothing(tmp_path):
    out = tmp_path / "record"
    out.mkdir()
    (out / "run.md").write_text("# kept\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.record(tmp_path / "nowhere", "a run", "R", out=out)
    assert (out / "run.md").read_text() == "# kept\n"


def test_record_copies_values_and_logs(tmp_path):
    spec = tmp_path / "spec"
    (spec / "line" / "tt").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nrange_low,tt,1.15,GHz,schematic\n")
    (spec / "line" / "tt" / "command.log").write_text("fout_low_ghz = 1.15\n")
    out = tmp_path / "record"
    datasheet.record(spec, "a run of the test", "T1", out=out)
    assert (out / "spec" / "line" / "tt" / "command.log").read_text() == "fout_low_ghz = 1.15\n"
    assert datasheet.run_name(out) == ("a run of the test", "T1")
    assert datasheet.values(out) == {("range_low", "tt"): 1.15}


def test_block_figures_read_measures_and_printed_figures(tmp_path):
    run = tmp_path / "spec" / "vwin" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("accept_margin_lo_mv =  6.57630e+01\naccept_margin_hi_mv=2.5402e+01\n"
                                 "Stack = 0 bytes.\nNo. of Data Rows : 4003\n")
    (run / "post.log").write_text("hyst_mv = 30.256\n")
    found = datasheet.block_figures(tmp_path, "vwin", "tt")
    assert found == {"accept_margin_lo_mv": "6.57630e+01", "accept_margin_hi_mv": "2.5402e+01", "hyst_mv": "30.256"}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.block_figures(tmp_path, "vwin", "ss")


def test_record_out_must_lie_under_runs(tmp_path, capsys):
    assert datasheet.main(["record", str(tmp_path), "--run", "r", "--label", "l", "--out", str(tmp_path / "x")]) == 1
    assert "not a folder under runs/" in capsys.readouterr().err


def test_fom_of_jitter_and_power():
    assert datasheet.fom_db(1.0, 1.0) == pytest.approx(-240.0)
    assert datasheet.fom_db(0.786, 0.213) == pytest.approx(-248.8, abs=0.05)


def test_worst_corner_is_the_figure_nearest_the_limit():
    found = {("x", "tt"): 1.0, ("x", "ss"): 3.0, ("x", "ff"): 2.0, ("y", "tt"): 9.0}
    assert datasheet.worst({"name": "x", "max": 6}, found)[:2] == ("ss", 3.0)
    assert datasheet.worst({"name": "x", "min": 0}, found)[:2] == ("tt", 1.0)
    two_sided = {("d", "tt"): 49.9, ("d", "ss"): 54.0, ("d", "ff"): 47.0}
    assert datasheet.worst({"name": "d", "min": 45, "max": 55}, two_sided) == ("ss", 54.0, pytest.approx(1.0))
    assert datasheet.worst({"name": "x", "max": 6}, {}) is None


def test_first_page_lists_each_key_row_and_the_fom():
    page = datasheet.first_page(datasheet.values(), "R")
    for _, name in datasheet.KEY_ROWS:
        assert f"| {name} |" in page
    assert "| FoM |" in page and " dB |" in page
    assert "(missed)" in page  # the mismatch rows are missed in the recorded run and shown so
    text = datasheet.datasheet()
    assert text.index("## Key figures") < text.index("## Rows of the specification")


def test_key_figure_missing_from_the_record_says_so():
    found = {k: v for k, v in datasheet.values().items() if k[0] != "power"}
    table = datasheet.key_table(found, "R")
    power = [line for line in table.splitlines() if line.startswith("| power |")]
    assert len(power) == 1 and datasheet.MISSING in power[0]
    assert f"| FoM | no limit | {datasheet.MISSING} (power) |" in table


def test_loop_band_note_names_the_corners_where_the_search_differs(tmp_path):
    bands = {"tt": (1, 1), "ss": (0, 0), "ff": (3, 2), "ff_cold": (3, 2)}
    for corner, (loop, search) in bands.items():
        for bench, text in (("loop", f"loop: band {loop}, pump code 1 (the table's; G by the fit 0.1): ...\n"),
                            ("model", f"f1g2_d50_band = {search}\n")):
            (tmp_path / "spec" / bench / corner).mkdir(parents=True)
            (tmp_path / "spec" / bench / corner / "command.log").write_text(text)
    note = datasheet.loop_band_note("CI x", tmp_path)
    assert "band 2 at ff (the loop: band 3); band 2 at ff_cold (the loop: band 3); in the loop's own band at tt and ss." in note


def test_loop_band_note_without_a_band_fails(tmp_path):
    for corner in ("tt", "ss", "ff", "ff_cold"):
        for bench in ("loop", "model"):
            (tmp_path / "spec" / bench / corner).mkdir(parents=True)
            (tmp_path / "spec" / bench / corner / "command.log").write_text("f1g2_d50_band = 1\n")
    with pytest.raises(datasheet.DatasheetError, match="names no band"):
        datasheet.loop_band_note("CI x", tmp_path)
