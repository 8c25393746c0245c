"""cieda.ctrlbits agrees with the cosim wrapper, and its deck lines refuse bad input."""

import re

import pytest

from cieda import ctrlbits
from cieda.spice import ROOT

WRAPPER = ROOT / "rtl" / "cieda_ctrl_cosim.sv"


def wrapper_order(vector):
    """Signal names by bit of the wrapper's vector (ins or outs), read from its port connections."""
    text = WRAPPER.read_text()
    width = int(re.search(rf"logic \[0:(\d+)\] {vector}\b", text)[1]) + 1
    order = [None] * width
    for port, first, last in re.findall(rf"\.(\w+)\s*\(\s*{vector}\[(\d+)(?::(\d+))?\]\s*\)", text):
        first = int(first)
        if not last:
            order[first] = port
            continue
        last = int(last)
        for k in range(first, last + 1):          # ascending part-select: its first bit is the port's MSB
            order[k] = f"{port}[{last - k}]"
    return order


def test_inputs_match_the_wrapper():
    assert wrapper_order("ins") == ctrlbits.INPUTS


def test_outputs_match_the_wrapper():
    assert wrapper_order("outs") == ctrlbits.OUTPUTS


def test_header_table_matches():
    text = WRAPPER.read_text()
    blocks = {
        "ins": text.split("// Input vector ins")[1].split("// Output vector")[0],
        "outs": text.split("// Output vector outs")[1].split("//\n")[0],
    }
    for vector, names in (("ins", ctrlbits.INPUTS), ("outs", ctrlbits.OUTPUTS)):
        listed = dict((int(k), name) for k, name in re.findall(r"(\d+) (\S+)", blocks[vector].split("\n", 1)[1]))
        assert [listed[k] for k in range(len(names))] == names


@pytest.fixture
def vvp(tmp_path):
    path = tmp_path / "fake.vvp"
    path.write_text("")
    return path


def test_constants_and_nodes(vvp):
    lines = ctrlbits.cosim_lines("vdd", cfg={"cfg_mode": "hold", "cfg_band": 5, "cfg_lockcnt": 4}, vvp=vvp)
    cosim = next(line for line in lines if line.startswith("actl "))
    ins = cosim.split("[")[1].split("]")[0].split()
    assert len(ins) == len(ctrlbits.INPUTS)
    bits = dict(zip(ctrlbits.INPUTS, ins))
    assert [bits[f"cfg_mode[{k}]"] for k in (1, 0)] == ["ctl_one", "ctl_zero"]
    assert [bits[f"cfg_band[{k}]"] for k in (2, 1, 0)] == ["ctl_one", "ctl_zero", "ctl_one"]
    assert [bits[f"cfg_icp[{k}]"] for k in (1, 0)] == ["ctl_zero", "ctl_one"]  # reset value 1
    dac = next(line for line in lines if line.startswith("actl_dac "))
    assert dac.split("[")[2].split("]")[0].split()[4:9] == ["b2", "b1", "b0", "i1", "i0"]
    assert sum(line.startswith("Cctl_") for line in lines) == len(ctrlbits.OUTPUTS)


def test_config_from_nodes(vvp):
    nodes = {"cfg_mode[1]": "m1", "cfg_mode[0]": "m0"}
    lines = ctrlbits.cosim_lines(0.7, nodes=nodes, cfg={"cfg_mode": None}, vvp=vvp)
    adc = next(line for line in lines if line.startswith("actl_adc "))
    assert "m1 m0" in adc


@pytest.mark.parametrize("kwargs", [
    {"cfg": {"cfg_band": 8}},
    {"cfg": {"cfg_mode": "fast"}},
    {"cfg": {"cfg_lockcnt": -1}},
    {"cfg": {"cfg_gain": 1}},
    {"nodes": {"armed": "x"}},
    {"cfg": {"cfg_mode": None}},
    {"name": "a b"},
])
def test_bad_input_is_refused(vvp, kwargs):
    with pytest.raises(ValueError):
        ctrlbits.cosim_lines("vdd", vvp=vvp, **kwargs)


def test_missing_vvp(tmp_path):
    with pytest.raises(FileNotFoundError):
        ctrlbits.cosim_lines("vdd", vvp=tmp_path / "none.vvp")


def test_icp_table_reads_the_logic(tmp_path):
    table = ctrlbits.icp_table()
    assert len(table) == 8 and all(code in (0, 1, 2, 3) for code in table)
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("parameter logic [15:0] IcpByBand = {2'd3, 2'd2, 2'd1, 2'd0, 2'd0, 2'd1, 2'd2, 2'd3} // x\n")
    assert ctrlbits.icp_table(rtl) == [3, 2, 1, 0, 0, 1, 2, 3]
    rtl.write_text("parameter logic [15:0] IcpByBand = {2'd3, 2'd2}\n")
    with pytest.raises(ValueError):
        ctrlbits.icp_table(rtl)
    rtl.write_text("no table here\n")
    with pytest.raises(ValueError):
        ctrlbits.icp_table(rtl)


def test_search_band_reads_the_logic(tmp_path):
    assert 0 <= ctrlbits.search_band() <= 7
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("  parameter int unsigned SearchBand          = 2,    // first band\n")
    assert ctrlbits.search_band(rtl) == 2
    for text in ("  parameter int unsigned SearchBand = 9,\n", "no parameter here\n"):
        rtl.write_text(text)
        with pytest.raises(ValueError):
            ctrlbits.search_band(rtl)
