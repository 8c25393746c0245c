"""Tests of benches/outpath_edges.py, the outpath deck's post: the window lines it reads and its
refusals (no run.log, a missing run, a missing wave)."""

import importlib.util

import pytest

from conftest import ROOT


def load():
    spec = importlib.util.spec_from_file_location("outpath_edges", ROOT / "benches" / "outpath_edges.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the deck's echo lines as ngspice prints them
LOG = ("some ngspice chatter\n"
       "outpath_window comb fref 1.2E+09 tstart 1E-10 n0 3 cycles 16 vdd 0.7\n"
       "outpath_window tap8 fref 1.2E+09 tstart 1E-10 n0 1 cycles 2 vdd 0.7\n")


def test_window_lines():
    found = {name: words for name, *words in load().WINDOW.findall(LOG)}
    assert found == {"comb": ["1.2E+09", "1E-10", "3", "16", "0.7"], "tap8": ["1.2E+09", "1E-10", "1", "2", "0.7"]}


@pytest.mark.parametrize("log, said", [
    (None, "no run.log"),
    (LOG.split("outpath_window tap8")[0], "window lines of runs"),
    (LOG, "comb.txt was not written"),
])
def test_refusals(tmp_path, monkeypatch, capsys, log, said):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    module = load()
    with pytest.raises(SystemExit) as stop:
        try:
            module.main()
        except module.spice.SpiceError as error:
            module.fail(str(error))
    assert stop.value.code == 1
    assert said in capsys.readouterr().err
