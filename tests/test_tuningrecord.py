"""cieda.tuningrecord: the committed records of make tuning, and records made here from the tuning
case of tests/cases (its table and a bench log, put together as a run folder in a temporary folder)."""

import shutil
from pathlib import Path

import pytest

from cieda import tuning, tuningrecord

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "make tuning: signoff sim signoff/cieda.toml tuning --corner tt -j 2"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_records_name_their_run_and_hold_every_band(corner):
    record = ROOT / "runs" / "tuning" / f"{corner}.csv"
    where, date, commit = tuningrecord.provenance(record)
    assert where == corner and len(date) == 10 and commit
    table = tuning.read_table(record)
    assert sorted(table) == list(range(8))
    assert f"# Its figures: points {sum(v.size for v, _ in table.values())}," in record.read_text()


@pytest.fixture
def run(tmp_path, case_dir):
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(case_dir / "tuning.csv", folder / "tuning.csv")
    points = sum(v.size for v, _ in tuning.read_table(folder / "tuning.csv").values())
    (folder / "command.log").write_text(f"tuning: the bench took 120 s of wall time\npoints = {points}\n"
                                        "fout_low_ghz = 1.8\nfout_high_ghz = 5.2\noverlap_min_pct = 33.3\n"
                                        "fit_residual_pct = 0.3\ncore_s = 119.3\n")
    return folder


def test_record_keeps_the_table_and_names_corner_command_and_commit(run, tmp_path):
    out = tmp_path / "out" / "tt.csv"
    assert tuningrecord.main([str(run), str(out), "--command", COMMAND, "--commit", "a5b0163"]) == 0
    assert tuningrecord.provenance(out)[0] == "tt" and tuningrecord.provenance(out)[2] == "a5b0163"
    assert COMMAND in out.read_text()
    ours, theirs = tuning.read_table(out), tuning.read_table(run / "tuning.csv")
    assert sorted(ours) == sorted(theirs)
    for band in ours:
        assert ours[band][0] == pytest.approx(theirs[band][0], rel=1e-5)
        assert ours[band][1] == pytest.approx(theirs[band][1], rel=1e-5)


def test_a_run_that_did_not_finish_stops_and_writes_nothing(run, tmp_path, capsys):
    log = run / "command.log"
    log.write_text(log.read_text().replace("overlap_min_pct = 33.3\n", ""))
    out = tmp_path / "tt.csv"
    assert tuningrecord.main([str(run), str(out), "--command", COMMAND, "--commit", "a5b0163"]) == 1
    assert "overlap_min_pct" in capsys.readouterr().err and not out.exists()


def test_a_commit_not_in_its_form_stops(run, tmp_path):
    out = tmp_path / "tt.csv"
    assert tuningrecord.main([str(run), str(out), "--command", COMMAND, "--commit", "HEAD"]) == 1
    assert not out.exists()


def test_provenance_of_a_file_without_a_generator_line_fails(case_dir):
    with pytest.raises(ValueError, match="Generator"):
        tuningrecord.provenance(case_dir / "tuning.csv")
