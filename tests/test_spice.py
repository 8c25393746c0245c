"""Tests of cieda.spice's parsers: SPICE numbers, the 'name = value' lines of a log, wrdata files; and
of the second solver run_dc tries where a DC point is not found."""

import numpy as np
import pytest

from cieda import spice
from cieda.spice import SpiceError, measures, number, other_solver, read_wrdata


@pytest.mark.parametrize("text, value", [
    ("0.15f", 0.15e-15),
    ("1.2", 1.2),
    ("3meg", 3e6),
    ("3MEG", 3e6),
    ("1mil", 25.4e-6),          # ngspice-45 reads 1mil as 2.54e-05
    ("10pF", 10e-12),
    ("2.5k", 2.5e3),
    ("-4n", -4e-9),
    ("+.5u", 0.5e-6),
    ("1e-12", 1e-12),
    ("1.5E+3", 1.5e3),
    ("7g", 7e9),
    ("2t", 2e12),
    ("5ms", 5e-3),
    ("2a", 2e-18),
    ("3F", 3e-15),              # SPICE is case-blind: F is femto, not farad
    (" 0.7 ", 0.7),
    (1e-15, 1e-15),
    (25, 25.0),
])
def test_number_reads_spice_numbers(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1..2", "nan", "inf", "1 2", "--1", "f1", None])
def test_number_rejects_what_is_not_a_number(text):
    with pytest.raises(SpiceError, match="not a SPICE number"):
        number(text)


def test_measures_reads_the_log_case(case_dir):
    found = measures((case_dir / "meas.log").read_text())
    assert found == {"tdel": pytest.approx(6.931510e-10), "vmax": pytest.approx(6.879213e-01),
                     "tneg": pytest.approx(-1.25e-11), "rr": pytest.approx(1e3)}
    # A failed measure is absent, never a stale or zero value.
    assert "tfail" not in found and "tfail2" not in found


def test_measures_keeps_the_last_of_a_repeated_name():
    assert measures("x = 1\n  X = 2.5e-3\n") == {"x": 2.5e-3}


def test_measures_ignores_lines_that_are_not_name_value():
    text = "v(out) = 0.5\nTotal analysis time (seconds) = 0.03\nref = failed\nnode = 1.0V\na = 1 b = 2\n"
    assert measures(text) == {"a": 1.0}


def test_read_wrdata_reads_pairs_of_columns(case_dir, cases):
    w = read_wrdata(case_dir / "taps.txt", ["tap0", "tap8"])
    assert list(w) == ["time", "tap0", "tap8"]
    assert w["time"].size == w["tap0"].size == w["tap8"].size > 100
    assert w["time"][0] == 0.0 and np.all(np.diff(w["time"]) > 0)
    assert w["tap0"].max() == pytest.approx(cases.VDD) and w["tap8"].min() == 0.0


def test_read_wrdata_reads_one_row(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 1.0e-9  0.5 \n")
    w = read_wrdata(path, ["v"])
    assert w["time"].tolist() == [1e-9] and w["v"].tolist() == [0.5]


@pytest.mark.parametrize("text, names, words", [
    (" 0 0 0 0 \n 1 1 1 1 \n", ["v"], "4 columns, not 2"),
    (" time v(in)\n 0 0\n 1 1\n", ["v"], "not a table of numbers"),
    (" 0 0 0 0 \n 1 1 2 1 \n", ["a", "b"], "one time axis"),
    (" 0 0 \n 1 nan \n", ["v"], "NaN"),
    ("", ["v"], "no data"),
    ("# only a comment\n", ["v"], "no data"),
])
def test_read_wrdata_rejects_bad_files(tmp_path, text, names, words):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=words):
        read_wrdata(path, names)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="was not written"):
        read_wrdata(tmp_path / "absent.txt", ["v"])


DECK = "* t\nR1 a 0 1\n.options method=trap\n.control\nop\n.endc\n.end\n"


def test_other_solver_toggles_klu():
    klu = other_solver(DECK)
    assert ".options klu\n.control" in klu
    assert other_solver(klu) == DECK
    assert other_solver(DECK.replace("method=trap", "method=trap klu")) == DECK
    assert ".options" not in other_solver("* t\n.options klu\n.end\n")
    with pytest.raises(SpiceError, match="no .control or .end"):
        other_solver("* t\nR1 a 0 1\n")


def test_run_dc_tries_the_other_solver_once(monkeypatch, tmp_path):
    calls = []

    def fake_run(deck, folder, name, minutes=60):
        calls.append((name, ".options klu" in deck))
        if len(calls) == 1:
            raise SpiceError("ngspice x.sp failed (exit 1): Error: The operating point could not be simulated successfully.")
        return "ok"

    monkeypatch.setattr(spice, "run", fake_run)
    notes = []
    assert spice.run_dc(DECK, tmp_path, "cap", note=notes.append) == "ok"
    assert calls == [("cap", False), ("cap_other", True)] and len(notes) == 1


def test_run_dc_passes_other_failures(monkeypatch, tmp_path):
    def fake_run(deck, folder, name, minutes=60):
        raise SpiceError("ngspice x.sp failed (exit 1): Error: unknown subckt")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(SpiceError, match="unknown subckt"):
        spice.run_dc(DECK, tmp_path, "cap")


def test_cosim_files_are_copied_into_the_run_folder(tmp_path):
    # ngspice lowercases the deck, quoted strings too: a path with capitals, absolute or climbing
    # through a folder such as mktemp's /tmp/tmp.AbC, names no file; the run folder's own copy does
    build = tmp_path / "tmp.AbC" / "cieda" / "build" / "rtl"
    build.mkdir(parents=True)
    (build / "x.vvp").write_text("compiled logic")
    run = tmp_path / "Runs" / "loop" / "tt"
    run.mkdir(parents=True)
    deck = f'.model c d_cosim simulation="ivlng" sim_args=["{build / "x.vvp"}"] delay=30p\n'
    out = spice.cosim_paths_relative(deck, run)
    assert 'sim_args=["x.vvp"]' in out
    assert (run / "x.vvp").read_text() == "compiled logic"
    assert spice.cosim_paths_relative('sim_args=["x.vvp"]', run) == 'sim_args=["x.vvp"]'
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.cosim_paths_relative(f'sim_args=["{build / "y.vvp"}"]', run)
    (build / "Y.vvp").write_text("")
    with pytest.raises(spice.SpiceError, match="capital"):
        spice.cosim_paths_relative(f'sim_args=["{build / "Y.vvp"}"]', run)

# ---------------------------------------------------------------- the ramped start

RAMPED = """* pump: a small deck
.include "header.spice"
.subckt leg in out vdd vss
Vx in mid 0
R1 mid out 1k
.ends leg
.param vlock=0.35
Vdd vdd 0 {vdd}
Vt0 t0 0 pwl(0.0000p 0 509.1667p 0 524.1667p {vdd} 925.8333p {vdd})
Vt8 t8 0 pwl(0.0000p {vdd} 509.1667p {vdd} 524.1667p 0)
Vp p 0 pulse(0.1 0.7 1n 10p 10p 1n 2n)
Vs s 0 sin(0.2 0.1 1g)
Vc vc 0 {vlock}
Iq q 0 dc 1u
x1 t0 vc vdd 0 leg
.ic v(vc)=0.3
.options method=trap klu
.control
tran 0.5p 3438.333p 0 {TMAX}
wrdata pump.txt i(Vc)
.endc
.end
"""


def test_ramp_deck_ramps_the_supply_and_holds_every_other_source():
    out = spice.ramp_deck(RAMPED, ramp=5e-9, points=5, settle=5e-6, window=40e-9, tmax=10e-9)
    lines = out.split("\n")
    # the supply on a PWL line from 0 to vdd, a breakpoint every ramp / points
    assert "Vdd vdd 0 pwl(0 0 1e-09 {vdd*0.2} 2e-09 {vdd*0.4} 3e-09 {vdd*0.6} 4e-09 {vdd*0.8} 5e-09 {vdd*1})" in lines
    # every other independent source at its t = 0 value
    for held in ("Vt0 t0 0 0", "Vt8 t8 0 {vdd}", "Vp p 0 0.1", "Vs s 0 0.2", "Vc vc 0 {vlock}", "Iq q 0 1u"):
        assert held in lines
    # a subcircuit's own source is left alone; the circuit, its includes and options stay
    assert "Vx in mid 0" in lines and "x1 t0 vc vdd 0 leg" in lines and ".options method=trap klu" in lines
    assert '.include "header.spice"' in lines
    # the deck's own analysis, start and output go; one transient under uic prints every vector at the end
    assert ".ic v(vc)=0.3" not in out and "wrdata" not in out and "{TMAX}" not in out
    assert out.count(".control") == 1 and out.count(".endc") == 1 and lines[-2] == ".end"
    assert "tran 1e-10 5.005e-06 4.965e-06 1e-08 uic" in lines and "print line all" in lines


def test_ramp_deck_refuses_what_it_cannot_hold():
    with pytest.raises(SpiceError, match="no supply source"):
        spice.ramp_deck(RAMPED.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 0.7"), ramp=5e-9, points=5, settle=5e-6,
                        window=40e-9, tmax=10e-9)
    with pytest.raises(SpiceError, match="Vn"):
        spice.ramp_deck(RAMPED.replace(".param", "Vn n 0 trnoise(1m 1p 0 0)\n.param"), ramp=5e-9, points=5,
                        settle=5e-6, window=40e-9, tmax=10e-9)
    with pytest.raises(SpiceError, match="continues a line"):
        spice.ramp_deck(RAMPED.replace(".param", "Vn n 0 pwl(0 0\n+ 1n 1)\n.param"), ramp=5e-9, points=5,
                        settle=5e-6, window=40e-9, tmax=10e-9)


RAMP_LOG = """No. of Data Rows : 3
t0 = (  0.0000000000e+00	0.0000000000e+00	0.0000000000e+00	)
time = (  4.9650000000e-06	4.9850000000e-06
	5.0050000000e-06	)
vc = (  3.5000000000e-01	3.5000000000e-01	3.5000000000e-01	)
vdd#branch = (  -1.0e-07	-1.0e-07	-1.0e-07	)
x1.mid = (  3.4000000000e-01	3.4010000000e-01
	3.4020000000e-01	)
n.x1.nm1#di = (  1.0e-01	1.0e-01	1.0e-01	)
xcp0.u0s = (  3.5050000000e-01	3.5050000000e-01	3.5051000000e-01	)
total = 3.5
"""


def test_ramp_state_reads_the_window_of_node_voltages():
    span, nodes = spice.ramp_state(RAMP_LOG, RAMPED)
    assert span == pytest.approx(40e-9)
    # subcircuit nodes in; branch currents, internal nodes and nodes a top-level source drives out
    assert nodes == {"x1.mid": (0.34, 0.3402), "xcp0.u0s": (0.3505, 0.35051)}
    with pytest.raises(SpiceError, match="no window"):
        spice.ramp_state("No. of Data Rows : 0\n", RAMPED)


def test_with_ic_starts_the_deck_from_the_values_through_its_operating_point():
    out = spice.with_ic(RAMPED, {"xcp0.u0s": 0.35051, "x1.mid": 0.3402})
    lines = out.split("\n")
    k = lines.index(".control")
    assert lines[k - 2:k] == [".ic v(x1.mid)=0.3402", ".ic v(xcp0.u0s)=0.35051"]
    assert "tran 0.5p 3438.333p 0 {TMAX}" in lines  # no uic: the .ic nodes are held through the operating point
    assert out.replace("\n".join(lines[k - 3:k]) + "\n", "") == RAMPED
    with pytest.raises(SpiceError, match="uic"):
        spice.with_ic(RAMPED.replace("{TMAX}", "{TMAX} uic"), {"a": 1.0})
    assert spice.tran_stop(RAMPED) == pytest.approx(3438.333e-12)
