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
    with pytest.raises(ValueError, match="lacks the figure"):
        runtables.model_table(logs(tmp_path, "model", "bw_ratio = 0.03\nmodel: the bench took 5 s\n"))


def test_figures_reads_name_value_lines():
    assert runtables.figures("a = 1\nloop: b = 2\nc = x3\n") == {"a": "1", "c": "x3"}
