"""Tests of cieda.loopdeck's deck text: the reference's duty and its checks. The decks are built
without the logic (its outputs as sources), from a netlist of empty blocks, and not run."""

import re

import numpy as np

import pytest

from cieda import loopdeck


@pytest.fixture()
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=0.7\n.param cwire=0.15f\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in loopdeck.BLOCKS))
    return header, netlist, tmp_path


def deck(files, **keywords):
    header, netlist, folder = files
    args = {"fref": 1.2e9, "cycles": 20, "band": 1, "icp": 2, "vctl0": 0.36, "logic": False, "enable_cycles": 17}
    args.update(keywords)
    return loopdeck.build(header, netlist, folder, **args)


def test_the_reference_is_high_for_duty_of_its_period(files):
    text = deck(files, duty=0.4)
    assert re.search(r"(?m)^\.param fref=1\.2e\+09 .*\bduty=0\.4\b", text)
    assert "PULSE(0 {vdd} {tref/2} {tedge} {tedge} {duty*tref-tedge} {tref})" in text


def test_the_duty_is_half_unless_given(files):
    assert re.search(r"(?m)^\.param .*\bduty=0\.5\b", deck(files))


@pytest.mark.parametrize("duty", [0, -0.5, 1, 1.5, "half", float("nan"), 0.02, 0.98])
def test_a_duty_that_is_no_clock_is_refused(files, duty):
    with pytest.raises(ValueError, match="duty"):
        deck(files, duty=duty)


def test_the_duty_limit_follows_the_reference(files):
    deck(files, fref=0.6e9, duty=0.03)          # 50 ps high: more than two 20 ps edges
    with pytest.raises(ValueError, match="duty"):
        deck(files, fref=1.2e9, duty=0.03)      # 25 ps high at 1.2 GHz


def test_a_frequency_step_lengthens_every_period_from_its_rise():
    rises, periods = loopdeck.reference_rises(1.2e9, 10, (4, 4e-12))
    T = 1 / 1.2e9
    assert rises[0] == pytest.approx(T / 2)
    assert list(np.diff(rises[:4])) == pytest.approx([T] * 3)
    assert list(np.diff(rises[3:])) == pytest.approx([T + 4e-12] * 6)
    same, _ = loopdeck.reference_rises(1.2e9, 10)
    assert list(same) == pytest.approx([T / 2 + k * T for k in range(10)])
    for bad in ((0, 4e-12), (10, 4e-12), (2.5, 4e-12), (4, T / 5)):
        with pytest.raises(ValueError):
            loopdeck.reference_rises(1.2e9, 10, bad)


def test_the_stepped_reference_is_a_pwl_of_the_same_shape(files):
    text = deck(files, duty=0.4, step=(5, -4e-12), cycles=20)
    source = re.search(r"(?m)^Vsrc refsrc 0 PWL\((.*)\)$", text)
    assert source and "PULSE" not in text.split("Vsrc", 1)[1].split("\n", 1)[0]
    values = source[1].split()
    times = [float(x) for x in values[0::2]]
    assert times == sorted(times)
    rises, periods = loopdeck.reference_rises(1.2e9, 20, (5, -4e-12))
    assert times[1] == pytest.approx(rises[0]) and times[3] == pytest.approx(rises[0] + 0.4 * periods[0], rel=1e-6)


def test_preset_clamps_hold_each_node_until_their_release(files):
    text = deck(files, clamp_until=2.4e-9, clamps={"xtop.iref": 0.405, "xtop.xcp.vgn": 0.276})
    assert re.search(r"(?m)^Vclamp_ctl clamp_ctl 0 PWL\(0 1 2\.38e-09 1 2\.4e-09 0\)$", text)
    for net, value, g in (("vctl", "0.36", "0\\.1"), ("xtop.iref", "0.405", "0\\.01"), ("xtop.xcp.vgn", "0.276", "0\\.01")):
        assert re.search(rf"(?m)^Bclamp\d {re.escape(net)} 0 I = {g}\*\(v\({re.escape(net)}\) - {value}\)\*v\(clamp_ctl\)$", text)
    with pytest.raises(ValueError, match="clamps need"):
        deck(files, clamps={"xtop.iref": 0.4})
    with pytest.raises(ValueError, match="net name"):
        deck(files, clamp_until=2.4e-9, clamps={"bad net": 0.4})
    with pytest.raises(ValueError, match="vctl0"):
        deck(files, clamp_until=2.4e-9, vctl0=None)
