"""Tests of benches/deck_command.py: a deck bench's deck run unchanged as a command bench."""

import importlib.util

import pytest

from conftest import ROOT


def load():
    spec = importlib.util.spec_from_file_location("deck_command", ROOT / "benches" / "deck_command.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# a bench's deck as it stands in benches/: a title, a relative .include beside it, a cell that signoff's
# netlist supplies, measures; the header gives vdd and the passives' scale
DECK = """* divider bench: a cell's output on a ramp
.include part.sp
Vdd vdd 0 {vdd}
xd vdd out div
Cl out 0 {cwire}
.tran 1n 10n
.meas tran vout find v(out) at=5n
.meas tran vout_mv param='1e3*vout*gain'
.end
"""
PART = ".param gain=1\n"
HEADER = "* tt\n.param vdd=0.7\n.param res_scale=0.8\n.param cap_scale=0.8\n.param cwire=0.15f\n"
NETLIST = """* the cells of bench divider
.subckt div top out
Rt top out {1k*res_scale}
Rb out 0 {3k}
Cd out 0 {10f*cap_scale}
.ends div
"""


def test_measure_names():
    assert load().measure_names(DECK) == ["vout", "vout_mv"]
    assert load().measure_names("* t\n.MEASURE TRAN Up_Ns when v(a)=0.3\n* .meas tran not_this\n") == ["up_ns"]


def test_run_deck_includes_the_deck_by_its_path(tmp_path):
    module = load()
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK)
    text = module.run_deck(deck, "/h/header.spice", "/h/cells.spice")
    assert text == ("* divider bench: a cell's output on a ramp (as a command bench)\n.include \"/h/header.spice\"\n"
                    f".include \"/h/cells.spice\"\n.include \"{deck.resolve()}\"\n.end\n")
    deck.write_text("Vdd vdd 0 {vdd}\n" + DECK)
    with pytest.raises(module.DeckError, match="not a title comment"):
        module.run_deck(deck, "/h/header.spice", "/h/cells.spice")


def test_figures_name_what_is_missing():
    module = load()
    log = "vout                =  5.250000e-01\nvout_mv             =  5.250000e+02\n"
    assert module.figures(log, ["vout", "vout_mv"]) == {"vout": 0.525, "vout_mv": 525.0}
    with pytest.raises(module.DeckError, match="no value printed for vout_mv"):
        module.figures("vout = 0.5\nvout_mv = failed\n", ["vout", "vout_mv"])


def test_bad_input_stops(tmp_path, capsys, monkeypatch):
    module = load()
    assert module.main([]) == 2
    assert module.main([str(tmp_path / "none.sp")]) == 2
    assert "is not a file" in capsys.readouterr().err
    (tmp_path / "quiet.sp").write_text("* no measure\nV1 a 0 1\n.end\n")
    assert module.main([str(tmp_path / "quiet.sp")]) == 2
    assert "has no .meas line" in capsys.readouterr().err
    (tmp_path / "bench.sp").write_text(DECK)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert module.main([str(tmp_path / "bench.sp")]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def signoff_files(tmp_path, monkeypatch, deck=DECK):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "bench.sp").write_text(deck)
    (bench / "part.sp").write_text(PART)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(HEADER)
    (run / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    return bench / "bench.sp", run


def test_runs_the_deck_with_the_header_passives(tmp_path, monkeypatch, capsys):
    deck, run = signoff_files(tmp_path, monkeypatch)
    assert load().main([str(deck)]) == 0
    out = capsys.readouterr().out
    # 0.7 V x 3k / (3k + 0.8 x 1k): the header's res_scale reaches the cell, part.sp's gain the deck
    assert f"vout_mv = {1e3 * 0.7 * 3 / 3.8:.6g}" in out.split("\n")
    assert (run / "bench.sp").is_file() and (run / "bench.log").is_file()


def test_a_measure_that_fails_exits_1(tmp_path, monkeypatch, capsys):
    deck, _ = signoff_files(tmp_path, monkeypatch, DECK.replace(".end", ".meas tran up when v(out)=0.9 rise=1\n.end"))
    assert load().main([str(deck)]) == 1
    assert "Error: measure  up  when(WHEN) : out of interval" in capsys.readouterr().err
