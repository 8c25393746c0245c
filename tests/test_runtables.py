"""Tests of cieda.runtables: a missing folder or a log that lacks a figure stops with an error."""

import pytest

from cieda import runtables


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        runtables.loop_table(tmp_path / "none")


def test_log_without_the_sizing_fails(tmp_path):
    for corner in runtables.CORNERS:
        (tmp_path / "loop" / corner).mkdir(parents=True)
        (tmp_path / "loop" / corner / "command.log").write_text("loop: nothing here\n")
    with pytest.raises(ValueError, match="sizing"):
        runtables.loop_table(tmp_path)


def test_model_log_without_a_case_fails(tmp_path):
    for corner in runtables.CORNERS:
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "command.log").write_text("bw_ratio = 0.03\nmodel: the bench took 5 s\n")
    with pytest.raises(ValueError, match="lacks the figure"):
        runtables.model_table(tmp_path)


def test_figures_reads_name_value_lines():
    assert runtables.figures("a = 1\nloop: b = 2\nc = x3\n") == {"a": "1", "c": "x3"}
