"""cieda.citime on the hand-written run folder and configuration of tests/cases/citime, variants of
them made here, and the shares that signoff/cieda.toml states."""

import shutil

import pytest

from cieda import citime

CASE = citime.ROOT / "tests" / "cases" / "citime"
CONFIG = CASE / "signoff" / "cieda.toml"


@pytest.fixture
def copy(tmp_path):
    """A copy of the case (run folder and configuration) that a test may change."""
    target = tmp_path / "case"
    shutil.copytree(CASE, target)
    return target


def row(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_report_sums_each_bench_over_its_corners_and_the_faults():
    text = citime.report(CASE / "run", CONFIG)
    assert row(text, "line") == ["line", "2", "4.0", "5", ""]        # 90 + 150 s of core_s
    assert row(text, "vwin") == ["vwin", "1", "0.1", "0.5", ""]      # 6 s of ngspice's elapsed time
    assert row(text, "fault slip (vwin)") == ["fault slip (vwin)", "1", "0.2", "", ""]
    assert row(text, "the faults") == ["the faults", "1", "0.2", "1", ""]
    assert "pump" not in text                                       # no row, no share, not run
    assert "4.3 core-minutes measured against CI's 150" in text
    assert "the shares stated add up to 6.5." in text


def test_a_bench_over_its_share_is_marked_not_failed(copy):
    config = copy / "signoff" / "cieda.toml"
    config.write_text(config.read_text().replace("# CI share: 5 core-minutes", "# CI share: 3 core-minutes"))
    assert row(citime.report(copy / "run", config), "line")[4] == "over its share"
    assert citime.main([str(copy / "run"), "--config", str(config)]) == 0


def test_command_log_without_core_s_fails(copy, capsys):
    log = copy / "run" / "spec" / "line" / "ss" / "command.log"
    log.write_text(log.read_text().replace("core_s = 150.0\n", ""))
    assert citime.main([str(copy / "run"), "--config", str(copy / "signoff" / "cieda.toml")]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "has no 'core_s = N' line" in out.err and "line/ss" in out.err


def test_deck_log_without_elapsed_time_fails(copy):
    log = copy / "run" / "faults" / "slip" / "run" / "spec" / "vwin" / "tt" / "run.log"
    log.write_text("accept_margin_hi_mv = -1.3e+01\n")
    with pytest.raises(citime.CiTimeError, match="Total elapsed time"):
        citime.report(copy / "run", copy / "signoff" / "cieda.toml")


def test_a_corner_folder_with_no_log_fails(copy):
    (copy / "run" / "spec" / "line" / "ff").mkdir()
    with pytest.raises(citime.CiTimeError, match="neither a command.log nor a run.log"):
        citime.report(copy / "run", copy / "signoff" / "cieda.toml")


def test_a_bench_that_a_row_names_needs_a_share(copy):
    config = copy / "signoff" / "cieda.toml"
    config.write_text(config.read_text().replace("# CI share: 0.5 core-minutes\n", ""))
    with pytest.raises(citime.CiTimeError, match=r"no CI share is stated for vwin \(row accept_margin_high\)"):
        citime.report(copy / "run", config)


def test_a_bench_that_ran_needs_a_share(copy):
    (copy / "run" / "spec" / "pump" / "tt").mkdir(parents=True)
    (copy / "run" / "spec" / "pump" / "tt" / "command.log").write_text("core_s = 3.0\n")
    with pytest.raises(citime.CiTimeError, match="bench pump ran but no CI share"):
        citime.report(copy / "run", copy / "signoff" / "cieda.toml")


def test_the_faults_need_a_share(copy):
    config = copy / "signoff" / "cieda.toml"
    config.write_text(config.read_text().replace("# CI share of the faults: 1 core-minutes\n", ""))
    with pytest.raises(citime.CiTimeError, match="no CI share is stated for the faults"):
        citime.report(copy / "run", config)


@pytest.mark.parametrize("line", ["# CI share: ten core-minutes", "# CI share: 5 minutes", "# ci share 5"])
def test_a_share_line_that_cannot_be_parsed_fails(copy, line):
    config = copy / "signoff" / "cieda.toml"
    config.write_text(config.read_text().replace("# CI share: 5 core-minutes", line))
    with pytest.raises(citime.CiTimeError, match="mentions a CI share but is not"):
        citime.report(copy / "run", config)


def test_a_share_outside_a_bench_or_twice_fails():
    with pytest.raises(citime.CiTimeError, match="outside a"):
        citime.shares('[[spec]]\nname = "x"\n# CI share: 1 core-minutes\n')
    with pytest.raises(citime.CiTimeError, match="second CI share for bench b"):
        citime.shares('[[bench]]\nname = "b"\n# CI share: 1 core-minutes\n# CI share: 2 core-minutes\n')
    with pytest.raises(citime.CiTimeError, match="second CI share for the faults"):
        citime.shares("# CI share of the faults: 1 core-minutes\n# CI share of the faults: 1 core-minutes\n")


def test_a_folder_that_is_not_a_run_fails(tmp_path, capsys):
    assert citime.main([str(tmp_path), "--config", str(CONFIG)]) == 1
    assert "not a whole signoff run's folder" in capsys.readouterr().err


def test_the_committed_configuration_states_every_share_within_150():
    shares, faults, named, fault_names = citime.configuration(citime.CONFIG)
    assert set(named) <= set(shares), f"benches with rows but no share: {sorted(set(named) - set(shares))}"
    assert fault_names and faults is not None
    assert sum(shares.values()) + faults <= citime.LIMIT
    assert "tuning" not in named   # the tuning bench has no row: signoff run does not run it
