"""Tests of cieda.loopdeck's deck text: the reference's duty and its checks. The decks are built
without the logic (its outputs as sources), from a netlist of empty blocks, and not run."""

import re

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
