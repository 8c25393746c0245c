"""Tests of cieda.codetable on small fits whose loop gains are known by construction
(tests/cases/codetable/CORNER/model_fit.json, written by case() below).

The cases: every band's stage delay is d = D_MID exp(-k (vctl - V_MID)), so ln d is straight in
vctl (the line's fit follows it exactly) and K_line = 8 dd/dvctl = -k 8d; the pump's shapes are
flat, so G = q(code) k 8d / C_F. At the lock points of in-range references 8d = T runs from
1/1.2 GHz to 1/0.6 GHz, all inside the outer window, so a band's G runs from q k T_min / C_F to
q k T_max / C_F, a span of 2. Corner tt has q(code) = Q (1 + code); ff has 1.5 Q; ff_cold is tt with
band 5 six times as steep, so band 5's span over tt and ff_cold is 12, past the 8.7 that
[0.03, 0.26] allows: no code fits it.
"""

import json
import math

import numpy as np
import pytest

from cieda import codetable, loopgain
from cieda.modelparams import BANDS, CODES

T_MIN, T_MAX = 1 / 1.2e9, 1 / 0.6e9
V_MID = 0.4
D_MID = math.sqrt(T_MIN * T_MAX) / 8          # the stage delay at V_MID: 8d at the span's log middle
Q = 10e-6                                     # A, code 0's charge per second of error at tt
C_F = 1e-12
# k of each band (/V): tt alone takes code 3, 3, 2, 2, 1, 1, 0, 0 ((1 + code) k = 7.494 /V puts G's
# log middle at the range's; bands 2 and 3 sit 8 % over it); ff's 1.5 Q moves bands 0 to 3 a code
# down, not 4 to 7, whose next code down leaves G under 0.03 at tt
K_BAND = [1.8735, 1.8735, 2.7, 2.7, 3.747, 3.747, 7.494, 7.494]
EXPECTED = {("tt",): [3, 3, 2, 2, 1, 1, 0, 0], ("tt", "ff"): [2, 2, 1, 1, 1, 1, 0, 0]}
V_BAND0 = [0.1, 0.25, 0.4, 0.55, 0.7]         # band 0: the most points, the shape every band shares
V_OTHER = [0.1, 0.4, 0.7]
DELAYS = {"pf_tcq": 20e-12, "pf_trst": 30e-12, "cd_tcq": 30e-12, "cd_tg": 24e-12, "ec_tp": 31e-12,
          "ec_tcq": 27e-12, "xo_td": 10e-12, "ob_td": 15e-12, "dv_tcq": 30e-12, "rd_tfall": 6.7e-9,
          "rd_trise": 270e-12}


def case(corner, q_scale=1.0, steep=None):
    """The model_fit.json record of a case corner: steep = {band: factor on its k}."""
    steep = steep or {}
    points = {}
    for band in range(BANDS):
        v = np.array(V_BAND0 if band == 0 else V_OTHER)
        k = K_BAND[band] * steep.get(band, 1.0)
        points[str(band)] = {"vctl": v.tolist(), "d": (D_MID * np.exp(-k * (v - V_MID))).tolist()}
    return {
        "corner": corner,
        "line": {"dl_fix": 100e-12, "points": points},
        "pump": {"q": [q_scale * Q * (1 + c) for c in range(CODES)], "qc": 2 * Q, "v_lock": V_MID,
                 "shape_v": [0.0, 0.7], "shape_up": [1.0, 1.0], "shape_dn": [1.0, 1.0],
                 "zero": [(c - 1.5) * 1e-12 for c in range(CODES)]},
        "window": {"hi": 0.7, "ih": 0.675, "il": 0.16, "lo": 0.1, "h": 0.0},
        "filter": {"c": C_F, "gleak": 0.0, "gpre": 1e-3},
        "delays": DELAYS,
        "lock": {},
        "notes": ["a test case of tests/test_codetable.py"],
    }


CASES = {"tt": case("tt"), "ff": case("ff", q_scale=1.5), "ff_cold": case("ff_cold", steep={5: 6.0})}


def expected_range(corners, band, code):
    """The G span of a band and code over the case corners, by construction (ff_cold is left out:
    its steep band's lock points are too few for the 3 % below)."""
    lo = min(CASES[c]["pump"]["q"][code] * K_BAND[band] * T_MIN / C_F for c in corners)
    hi = max(CASES[c]["pump"]["q"][code] * K_BAND[band] * T_MAX / C_F for c in corners)
    return lo, hi


@pytest.fixture(scope="module")
def fits(case_dir):
    return {c: codetable.load(codetable.find_fit(case_dir / "codetable" / c)) for c in CASES}


def test_cases_are_current(case_dir):
    """The committed cases are exactly what case() writes."""
    for corner, record in CASES.items():
        path = case_dir / "codetable" / corner / "model_fit.json"
        assert json.loads(path.read_text()) == json.loads(json.dumps(record)), f"{path} differs from case(): rewrite it"


def test_lock_points_are_the_model_benchs(fits):
    """codetable's lock points and G are the model and gain benches' (cieda.loopgain.gains)."""
    table = [0, 1, 2, 3, 0, 1, 2, 3]
    for params in fits.values():
        theirs = sorted(loopgain.gains(params, table))
        ours = sorted((float(params.gain(b, v, table[b])), b, float(v))
                      for b, vs in codetable.lock_points(params).items() for v in vs)
        assert len(ours) == len(theirs)
        assert np.allclose(np.array(ours), np.array(theirs), rtol=1e-12)


@pytest.mark.parametrize("corners", list(EXPECTED))
def test_ranges_and_table_known(fits, corners):
    rng = codetable.ranges([fits[c] for c in corners])
    for band in range(BANDS):
        for code in range(CODES):
            lo, hi = expected_range(corners, band, code)
            got = rng[band][code]
            # the lock points are a 200-point sweep: its ends fall within a step of the span's
            assert got["lo"] == pytest.approx(lo, rel=0.03) and got["lo"] >= lo * (1 - 1e-9)
            assert got["hi"] == pytest.approx(hi, rel=0.03) and got["hi"] <= hi * (1 + 1e-9)
            assert sorted(got["corners"]) == sorted(corners)
    assert codetable.choose(rng) == EXPECTED[corners]


def test_infeasible_band_fails(fits):
    rng = codetable.ranges([fits["tt"], fits["ff_cold"]])
    with pytest.raises(codetable.TableError, match=r"band 5: no code keeps G") as error:
        codetable.choose(rng)
    assert "band 4" not in str(error.value) and "band 6" not in str(error.value)


def test_band_without_lock_points_fails(tmp_path):
    """A band whose every point lies outside the reference's range has no G to set its code by."""
    record = case("tt")
    record["line"]["points"]["7"]["d"] = [100 * x for x in record["line"]["points"]["7"]["d"]]
    (tmp_path / "model_fit.json").write_text(json.dumps(record))
    params = codetable.load(codetable.find_fit(tmp_path))
    rng = codetable.ranges([params])
    with pytest.raises(codetable.TableError, match="band 7 holds no lock point"):
        codetable.choose(rng)
    assert "band 7: no lock point" in codetable.report([params], rng)


def test_record_round_trip(fits):
    """ModelParams.from_record gives back what record() writes, the pump's shapes included."""
    for corner, params in fits.items():
        again = json.loads(json.dumps(params.record()))
        for part in ("line", "pump", "window", "filter", "delays"):
            assert again[part] == json.loads(json.dumps(CASES[corner][part])), f"{corner}: {part}"


def test_parameter_text():
    assert codetable.parameter([3, 3, 2, 2, 1, 1, 0, 0]) == "{2'd0, 2'd0, 2'd1, 2'd1, 2'd2, 2'd2, 2'd3, 2'd3}"
    with pytest.raises(codetable.TableError):
        codetable.parameter([3, 3, 2])
    with pytest.raises(codetable.TableError):
        codetable.parameter([4, 3, 2, 2, 1, 1, 0, 0])


def test_margin():
    assert codetable.margin(0.06, 0.13) == pytest.approx(math.log(2))
    assert codetable.margin(0.02, 0.1) < 0 and codetable.margin(0.05, 0.3) < 0


def test_main_prints_the_table(case_dir, capsys):
    runs = [str(case_dir / "codetable" / c) for c in ("tt", "ff")]
    assert codetable.main(runs + ["--corners", "tt,ff"]) == 0
    out = capsys.readouterr().out
    assert "IcpByBand = {2'd0, 2'd0, 2'd1, 2'd1, 2'd1, 2'd1, 2'd2, 2'd2}" in out
    assert "band 7:" in out and "<- chosen" in out


def test_main_fails_clearly(case_dir, tmp_path, capsys):
    folder = case_dir / "codetable"
    assert codetable.main([str(folder / "tt"), str(folder / "ff_cold"), "--corners", "tt,ff_cold"]) == 1
    assert "band 5: no code keeps G" in capsys.readouterr().err
    # a corner of the specification without a fit
    assert codetable.main([str(folder / "tt")]) == 1
    assert "no fit at ss" in capsys.readouterr().err
    # two fits at one corner, a folder with no fit, a record without the pump's shapes
    assert codetable.main([str(folder / "tt"), str(folder / "tt"), "--corners", "tt"]) == 1
    assert "share a corner" in capsys.readouterr().err
    assert codetable.main([str(tmp_path), "--corners", "tt"]) == 1
    assert "0 model_fit.json" in capsys.readouterr().err
    old = json.loads((folder / "tt" / "model_fit.json").read_text())
    for name in ("shape_v", "shape_up", "shape_dn"):
        del old["pump"][name]
    (tmp_path / "model_fit.json").write_text(json.dumps(old))
    assert codetable.main([str(tmp_path), "--corners", "tt"]) == 1
    assert "no pump shapes" in capsys.readouterr().err
