"""Tests of cieda.spe: per-instance draws and the offset of zero net charge, on answers known by construction."""

import numpy as np
import pytest

from cieda import spe

NETLIST = """* a small tree: top holds two leaf instances and a device; leaf holds two devices
.subckt leaf a y vdd vss
NP1 y a vdd vdd pmos_lvt l=20n nfin=2 ; comment dropped
NN1 y a vss vss nmos_lvt l=20n
+ nfin=2
C1 y vss {cwire}
.ends
.subckt top in out vdd vss
x1 in m vdd vss leaf
x2 m out vdd vss leaf
Nd out out vss vss nmos_lvt l=60n nfin=1
xo out vdd vss other
.ends top
"""


def library():
    return spe.subcircuits(NETLIST)


def test_subcircuits_joins_continuations_and_drops_comments():
    lib = library()
    assert set(lib) == {"leaf", "top"}
    assert lib["leaf"][2] == "NN1 y a vss vss nmos_lvt l=20n nfin=2"
    assert all(";" not in line for line in lib["leaf"])


def test_subcircuits_rejects_a_second_different_definition():
    with pytest.raises(spe.SpeError):
        spe.subcircuits(NETLIST + ".subckt leaf a y vdd vss\nNX y a vss vss nmos_lvt\n.ends\n")
    assert set(spe.subcircuits(NETLIST + NETLIST)) == {"leaf", "top"}


def test_subcircuits_rejects_nesting_and_a_missing_ends():
    with pytest.raises(spe.SpeError):
        spe.subcircuits(".subckt a x\n.subckt b y\n.ends\n.ends\n")
    with pytest.raises(spe.SpeError):
        spe.subcircuits(".subckt a x\nN1 x x 0 0 nmos_lvt\n")


def test_draw_gives_every_instance_its_own_copy_and_draw():
    d = spe.draw(library(), "top", 3, 0.015)
    assert d.top == "top_s3"
    assert d.devices == 5  # two leaves of two devices, and Nd
    assert ".subckt leaf_s3_x1 " in d.text and ".subckt leaf_s3_x2 " in d.text
    assert "x1 in m vdd vss leaf_s3_x1" in d.text
    assert "xo out vdd vss other" in d.text  # not in the library: left as it is, no copy
    values = [float(v) for v in __import__("re").findall(r"delvtrand=(\S+)", d.text)]
    assert len(values) == 5 and len(set(values)) == 5
    assert d.text.rstrip().endswith(".ends top_s3")  # the top last, after its children


def test_draw_is_fixed_by_its_seed_and_scaled_by_sigma():
    a, b = spe.draw(library(), "top", 7, 0.015), spe.draw(library(), "top", 7, 0.015)
    assert a.offsets == b.offsets
    c = spe.draw(library(), "top", 7, 0.030)
    assert np.allclose(c.offsets, 2 * np.array(a.offsets))
    assert spe.draw(library(), "top", 8, 0.015).offsets != a.offsets
    expected = np.random.Generator(np.random.PCG64(7)).normal(0.0, 0.015, 5)
    assert np.allclose(a.offsets, expected)


def test_draw_without_a_seed_is_nominal():
    d = spe.draw(library(), "top", None, 0.015)
    assert d.top == "top_nom" and all(v == 0.0 for v in d.offsets)


def test_draw_rejects_bad_input():
    with pytest.raises(spe.SpeError):
        spe.draw(library(), "absent", 1, 0.015)
    with pytest.raises(spe.SpeError):
        spe.draw(library(), "top", -1, 0.015)
    with pytest.raises(spe.SpeError):
        spe.draw(library(), "top", 1, -0.015)
    lib = spe.subcircuits(".subckt t a\nN1 a a 0 0 nmos_lvt delvtrand=0.01\n.ends\n")
    with pytest.raises(spe.SpeError):
        spe.draw(lib, "t", 1, 0.015)


def test_zero_offset_on_a_line():
    slope, offset = 4.1e-5, -1.25e-12  # C/s and s
    errors = np.array([-4e-12, 0.0, 4e-12]) + offset
    charges = slope * (errors - offset)
    found, s, nonlinearity = spe.zero_offset(errors, charges)
    assert found == pytest.approx(offset, abs=1e-18)
    assert s == pytest.approx(slope)
    assert nonlinearity < 1e-9
    two, _, _ = spe.zero_offset(errors[[0, 2]], charges[[0, 2]])
    assert two == pytest.approx(offset, abs=1e-18)


def test_zero_offset_rejects_sign_shape_and_curvature():
    with pytest.raises(spe.SpeError):
        spe.zero_offset([-1e-12, 1e-12], [1e-16, -1e-16])  # falls with a later tap 8
    with pytest.raises(spe.SpeError):
        spe.zero_offset([1e-12], [1e-16])
    with pytest.raises(spe.SpeError):
        spe.zero_offset([1e-12, 1e-12], [1e-16, 2e-16])
    with pytest.raises(spe.SpeError):
        spe.zero_offset([-1e-12, 1e-12], [np.nan, 1e-16])
    with pytest.raises(spe.SpeError):
        spe.zero_offset([-4e-12, 0.0, 4e-12], [-1e-16, 0.6e-16, 1e-16])  # bent by over 10 %


def test_rise_time_of_a_ramp():
    t = np.linspace(0, 200e-12, 2001)
    v = np.clip((t - 50e-12) / 100e-12, 0, 1) * 0.7  # 0 to 100 % in 100 ps
    assert spe.rise_time(t, v, 0.7) == pytest.approx(60e-12, rel=1e-6)
    falling = 0.7 - v
    with pytest.raises(spe.SpeError):
        spe.rise_time(t, falling, 0.7)
    with pytest.raises(spe.SpeError):
        spe.rise_time(t[::-1], v, 0.7)


def test_parallel_expands_m_into_its_devices():
    assert spe.parallel("NP1 y a vdd vdd pmos_lvt l=20n nfin=1 m=3") == [
        "NP1_1 y a vdd vdd pmos_lvt l=20n nfin=1",
        "NP1_2 y a vdd vdd pmos_lvt l=20n nfin=1",
        "NP1_3 y a vdd vdd pmos_lvt l=20n nfin=1"]
    assert spe.parallel("NN1 y a vss vss nmos_lvt l=20n nfin=2 m=1") == ["NN1 y a vss vss nmos_lvt l=20n nfin=2"]
    assert spe.parallel("NN1 y a vss vss nmos_lvt nfin=2") == ["NN1 y a vss vss nmos_lvt nfin=2"]
    for bad in ("NX y a 0 0 nmos_lvt m=2.5", "NX y a 0 0 nmos_lvt m=0", "NX y a 0 0 nmos_lvt m=two",
                "NX y a 0 0 nmos_lvt m=2 m=3"):
        with pytest.raises(spe.SpeError):
            spe.parallel(bad)


def test_draw_of_m_equals_the_draw_of_separate_instances():
    """A device written with m = N draws as N separate devices in its place: the same offsets, in
    the same netlist order, as the netlist with N instance lines."""
    separate = ".subckt c a y vdd vss\nNPa y a vdd vdd pmos_lvt nfin=1\nNPb y a vdd vdd pmos_lvt nfin=1\n" \
               "NPc y a vdd vdd pmos_lvt nfin=1\nNN y a vss vss nmos_lvt nfin=2\n.ends\n"
    merged = ".subckt c a y vdd vss\nNP y a vdd vdd pmos_lvt nfin=1 m=3\nNN y a vss vss nmos_lvt nfin=2\n.ends\n"
    a = spe.draw(spe.subcircuits(separate), "c", 7, 0.015)
    b = spe.draw(spe.subcircuits(merged), "c", 7, 0.015)
    assert a.devices == b.devices == 4
    assert a.offsets == b.offsets
    assert b.text.count("pmos_lvt") == 3 and " m=" not in b.text


def test_draw_only_copies_the_named_subcircuits():
    d = spe.draw(library(), "top", 3, 0.015, only=("top",))
    assert "x1 in m vdd vss leaf" in d.text and ".subckt leaf_" not in d.text
    assert d.devices == 1  # Nd alone


def test_draw_unsplit_gives_one_draw_of_sigma_over_root_n():
    """split=False keeps an m = N line as one instance with one draw of sigma / sqrt(N): over many
    seeds the draws' spread is sigma / sqrt(N), and the line keeps its m."""
    merged = ".subckt c a y vdd vss\nNP y a vdd vdd pmos_lvt nfin=1 m=16\nNN y a vss vss nmos_lvt nfin=2\n.ends\n"
    lib = spe.subcircuits(merged)
    d = spe.draw(lib, "c", 7, 0.015, split=False)
    assert d.devices == 17 and d.instances == 2
    assert "m=16 delvtrand=" in d.text and d.text.count("pmos_lvt") == 1
    p = np.array([spe.draw(lib, "c", s, 0.015, split=False).offsets[0] for s in range(1, 2001)])
    n = np.array([spe.draw(lib, "c", s, 0.015, split=False).offsets[-1] for s in range(1, 2001)])
    assert abs(np.std(p) / (0.015 / 4) - 1) < 0.06
    assert abs(np.std(n) / 0.015 - 1) < 0.06


def test_multiplicity_reads_m():
    assert spe.multiplicity("NP y a vdd vdd pmos_lvt nfin=1 m=12") == 12
    assert spe.multiplicity("NP y a vdd vdd pmos_lvt nfin=1") == 1
    with pytest.raises(spe.SpeError):
        spe.multiplicity("NP y a vdd vdd pmos_lvt m=1.5")
