"""The model's parameters at one corner, and the parameter file that the model's blocks read.

The model bench (and the loop and logic benches, which run the model too) fit these from the
transistor blocks at the corner in their own run (cieda.modelfit); this module holds them, derives
the loop gain from them, and writes the .param and .func lines that model/*.sp name:

    dl_d(x), dl_fix                        model/dline_model.sp
    cp_q(c), cp_z(c), cp_qc, cp_up(v), cp_dn(v)     model/cpump_model.sp
    vw_hi, vw_ih, vw_il, vw_lo, vw_h       model/vwin_model.sp
    lf_c, lf_gleak, lf_gpre                model/lpf_model.va (through model/cieda_model.sp)
    pf_tcq, pf_trst, cd_tcq, cd_tg, ec_tp, ec_tcq, xo_td, ob_td, dv_tcq, rd_tfall, rd_trise
                                           the digital blocks' delays

Units are SI (s, A, F, V, S), but dl_d, which the line reads in ps.

The line: the bands share the shape of d(vctl) (the banks scale a stage's load, hardly its
dependence on vctl), which bends sharply where the starve devices leave the fixed leg's floor and
which no low polynomial follows across the window (the design failure note model-line-fit). So
the band with the most measured points gives the shape S(vctl): ln d
through its points by a monotone piecewise cubic (Fritsch and Carlson's, so S never turns). Every
band's ln d is S plus a polynomial correction in vctl fitted to its own points by least squares,
of degree FIT_DEGREE at most (points - 1); the shape band's correction is zero. The model's table
samples that fit at TABLE_POINTS points across each band's measured span, held flat beyond it.
Loop gain a reference cycle:

    G = cp_q(code) s(vctl) |K_line| / lf_c,   K_line = d(8d)/dvctl = 8 dd/dvctl

with s the mean of cp_up and cp_dn (1 at the lock vctl where cp_q was fitted)

(the pump's fitted charge already holds the transistor pfd's gain, the design review R13), and
the closed loop's bandwidth over the reference is -ln(1 - G) / 2 pi (R9).
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BANDS = 8
CODES = 4
TABLE_POINTS = 12   # points of each band's table across its measured span
FLAT = (-0.5, 1.0)  # vctl at which each band's table is held flat, below and above its span (V)
FIT_DEGREE = 2      # degree of a band's correction to the shape, at most (points - 1)

DELAYS = ("pf_tcq", "pf_trst", "cd_tcq", "cd_tg", "ec_tp", "ec_tcq", "xo_td", "ob_td", "dv_tcq", "rd_tfall", "rd_trise")


class ParamError(ValueError):
    """A parameter set that the model cannot use (missing, non-finite or out of order)."""


def _finite(name, value, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParamError(f"{name} = {value!r} is not a number") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise ParamError(f"{name} = {value!r} must be a {'positive ' if positive else ''}finite number")
    return value


@dataclass
class Line:
    """Every band's measured stage delays and the fixed delay ahead of tap 0."""
    points: dict          # band -> (vctl array, stage delay d array in s), vctl increasing
    dl_fix: float         # reference to buffered tap 0 (s)
    coef: dict = field(default_factory=dict, repr=False)   # band -> its correction's coefficients
    shape_band: int = field(default=None, init=False, repr=False)  # the band whose points give the shape

    def __post_init__(self):
        if sorted(self.points) != list(range(BANDS)):
            raise ParamError(f"the line needs bands 0..{BANDS - 1}, not {sorted(self.points)}")
        _finite("dl_fix", self.dl_fix)
        for band, (v, d) in self.points.items():
            v, d = np.asarray(v, float), np.asarray(d, float)
            if v.ndim != 1 or v.shape != d.shape or v.size < 2:
                raise ParamError(f"band {band}: vctl and d must be equal 1-D arrays of two points or more")
            if not (np.all(np.isfinite(v)) and np.all(np.isfinite(d)) and np.all(d > 0)):
                raise ParamError(f"band {band}: non-finite or non-positive points")
            if np.any(np.diff(v) <= 0):
                raise ParamError(f"band {band}: vctl must increase")
            self.points[band] = (v, d)
        self.shape_band = max(range(BANDS), key=lambda b: (self.points[b][0].size, -b))
        v, d = self.points[self.shape_band]
        if np.any(np.diff(d) >= 0):
            raise ParamError(f"band {self.shape_band}, the shape's: d must fall as vctl rises")
        self._shape = (v, np.log(d), _pchip_slopes(v, np.log(d)))
        for band, (vb, db) in self.points.items():
            if vb[0] < v[0] - 1e-9 or vb[-1] > v[-1] + 1e-9:
                raise ParamError(f"band {band}: its points span {vb[0]:.4g}..{vb[-1]:.4g} V, outside the shape's "
                                 f"{v[0]:.4g}..{v[-1]:.4g} V")
            if band == self.shape_band:
                self.coef[band] = np.zeros(1)
            else:
                for degree in range(min(FIT_DEGREE, vb.size - 1), 0, -1):
                    self.coef[band] = np.polyfit(vb, np.log(db) - self._s(vb), degree)
                    # a correction that bends the band's 8d upward anywhere in its span is taken one
                    # degree lower: at ff_cold the second cut's band 0 is flat at the window's foot
                    # where the banked bands are steep, and the quadratic overshot there (failure
                    # note line-n6-bank-unit)
                    if not self.rises(band):
                        break

    def _s(self, x, derivative=False):
        return _pchip(*self._shape, x, derivative)

    def d(self, band, vctl):
        """Stage delay (s) by the band's fit; vctl clipped to its measured span."""
        v = self.points[band][0]
        x = np.clip(vctl, v[0], v[-1])
        return np.exp(self._s(x) + np.polyval(self.coef[band], x))

    def kline(self, band, vctl):
        """K_line = d(8d)/dvctl (s/V, negative) by the band's fit, inside its measured span."""
        v = self.points[band][0]
        x = np.clip(vctl, v[0], v[-1])
        return 8 * self.d(band, x) * (self._s(x, True) + np.polyval(np.polyder(self.coef[band]), x))

    def rises(self, band):
        """True where the band's fitted 8d rises with vctl anywhere in its measured span."""
        v = self.points[band][0]
        return bool(np.any(self.kline(band, np.linspace(v[0], v[-1], 101)) > 0))

    def residual(self):
        """Largest |fit / measured - 1| over every measured point."""
        return max(float(np.max(np.abs(self.d(b, v) / d - 1))) for b, (v, d) in self.points.items())

    def table(self):
        """The model's table dl_d(x), x = vctl + 2 band: (x, d in ps) pairs, x increasing."""
        rows = []
        for band in range(BANDS):
            v = self.points[band][0]
            grid = np.linspace(v[0], v[-1], TABLE_POINTS)
            d = self.d(band, grid) * 1e12
            rows += [(2 * band + FLAT[0], d[0])] + list(zip(2 * band + grid, d)) + [(2 * band + FLAT[1], d[-1])]
        return rows


def _pchip_slopes(x, y):
    """Slopes at the knots of the monotone piecewise cubic through (x, y) (Fritsch and Carlson's,
    with the three-point ends that keep it monotone)."""
    h, delta = np.diff(x), np.diff(y) / np.diff(x)
    m = np.zeros_like(y)
    if x.size == 2:
        return np.full_like(y, delta[0])
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    for end, (h0, h1, d0, d1) in ((0, (h[0], h[1], delta[0], delta[1])), (-1, (h[-1], h[-2], delta[-1], delta[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(slope) != np.sign(d0):
            slope = 0.0
        elif np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
            slope = 3 * d0
        m[end] = slope
    return m


def _pchip(x, y, m, xi, derivative=False):
    """The piecewise cubic through (x, y) with knot slopes m at xi (clipped to x's span), or its
    derivative."""
    xi = np.clip(np.asarray(xi, float), x[0], x[-1])
    k = np.clip(np.searchsorted(x, xi) - 1, 0, x.size - 2)
    h = x[k + 1] - x[k]
    t = (xi - x[k]) / h
    if derivative:
        return ((6 * t ** 2 - 6 * t) / h * (y[k] - y[k + 1]) + (3 * t ** 2 - 4 * t + 1) * m[k]
                + (3 * t ** 2 - 2 * t) * m[k + 1])
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h * m[k]
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h * m[k + 1])


@dataclass
class Pump:
    """The pump at the corner: fitted charge a second of phase error by code, coarse leg, shapes."""
    q: tuple              # A, code 0..3: net charge per second of error, pfd gain included
    qc: float             # A, coarse DN leg at v_lock
    v_lock: float         # V, where q and qc were measured
    shape_v: np.ndarray   # V, increasing
    shape_up: np.ndarray  # UP current over its value at v_lock
    shape_dn: np.ndarray  # DN current over its value at v_lock
    zero: tuple = (0.0,) * CODES  # s, code 0..3: the error of zero net charge at v_lock (the static offset)

    def __post_init__(self):
        if len(self.q) != CODES:
            raise ParamError(f"the pump needs {CODES} codes' charge, not {len(self.q)}")
        if len(self.zero) != CODES:
            raise ParamError(f"the pump needs {CODES} codes' zero-charge errors, not {len(self.zero)}")
        self.q = tuple(_finite(f"cp_q{k}", x) for k, x in enumerate(self.q))
        self.zero = tuple(_finite(f"cp_z{k}", x, positive=False) for k, x in enumerate(self.zero))
        self.qc = _finite("cp_qc", self.qc)
        self.v_lock = _finite("v_lock", self.v_lock)
        for name in ("shape_v", "shape_up", "shape_dn"):
            setattr(self, name, np.asarray(getattr(self, name), float))
        if not (self.shape_v.ndim == 1 and self.shape_v.size >= 2
                and self.shape_v.shape == self.shape_up.shape == self.shape_dn.shape):
            raise ParamError("the pump's shapes must be equal 1-D arrays of two points or more")
        if np.any(np.diff(self.shape_v) <= 0) or not np.all(np.isfinite(self.shape_up)) or not np.all(np.isfinite(self.shape_dn)):
            raise ParamError("the pump's shapes must have increasing vctl and finite values")
        if np.any(self.shape_up < 0) or np.any(self.shape_dn < 0):
            raise ParamError("the pump's shapes must not be negative")


@dataclass
class Window:
    """Trip points of the window comparators (V), each with vctl moving into its region, and hysteresis."""
    hi: float
    ih: float
    il: float
    lo: float
    h: float

    def __post_init__(self):
        for name in ("hi", "ih", "il", "lo"):
            setattr(self, name, _finite(f"vw_{name}", getattr(self, name)))
        # the transistor comparators show no static hysteresis (DC sweeps up and down agree), so 0 is valid
        self.h = _finite("vw_h", self.h, positive=False)
        if self.h < 0:
            raise ParamError(f"vw_h = {self.h} must not be negative")
        if not self.lo < self.il < self.ih < self.hi:
            raise ParamError(f"window trip points out of order: lo {self.lo} il {self.il} ih {self.ih} hi {self.hi}")


@dataclass
class Filter:
    c: float      # F on vctl
    gleak: float  # S to vss
    gpre: float   # S, the precharge switch on

    def __post_init__(self):
        self.c = _finite("lf_c", self.c)
        self.gleak = _finite("lf_gleak", self.gleak, positive=False)
        if self.gleak < 0:
            raise ParamError(f"lf_gleak = {self.gleak} must not be negative")
        self.gpre = _finite("lf_gpre", self.gpre)


@dataclass
class ModelParams:
    corner: str
    line: Line
    pump: Pump
    window: Window
    filter: Filter
    delays: dict  # name of DELAYS -> s
    notes: list = field(default_factory=list)  # what each fit came from, written into the file
    lock: dict = field(default_factory=dict)   # the 1.2 GHz lock point the fit found: band, vctl, kline
                                               # (s/V), d8_line (the full line's 8d there, s)

    def __post_init__(self):
        missing = [name for name in DELAYS if name not in self.delays]
        if missing:
            raise ParamError(f"delays missing: {', '.join(missing)}")
        unknown = sorted(set(self.delays) - set(DELAYS))
        if unknown:
            raise ParamError(f"no such delay: {', '.join(unknown)}")
        self.delays = {name: _finite(name, self.delays[name]) for name in DELAYS}
        if self.delays["pf_trst"] <= 3e-12:
            raise ParamError("pf_trst must exceed the two 1 ps gates of the reset path")

    def gain(self, band, vctl, code):
        """Loop gain G a reference cycle at (band, vctl) with pump code code: the pump's charge there is
        its fitted charge at v_lock times the mean of its UP and DN shapes at vctl, as the model's."""
        shape = (np.interp(vctl, self.pump.shape_v, self.pump.shape_up)
                 + np.interp(vctl, self.pump.shape_v, self.pump.shape_dn)) / 2
        return self.pump.q[code] * shape * abs(self.line.kline(band, vctl)) / self.filter.c

    def text(self):
        """The parameter file's text."""
        def pwl(pairs):
            return ", ".join(f"{x:.6g},{y:.6g}" for x, y in pairs)

        q, z = self.pump.q, self.pump.zero
        lines = [f"* Model parameters at corner {self.corner}, fitted in this run (cieda.modelfit); generated"]
        lines += [f"* {note}" for note in self.notes]
        lines += [
            f".func dl_d(x) {{pwl(x, {pwl(self.line.table())})}}",
            f".param dl_fix = {self.line.dl_fix:.6g}",
            f".func cp_q(c) {{pwl(c, {pwl([(-1, q[0])] + list(enumerate(q)) + [(CODES, q[-1])])})}}",
            f".func cp_z(c) {{pwl(c, {pwl([(-1, z[0])] + list(enumerate(z)) + [(CODES, z[-1])])})}}",
            f".param cp_qc = {self.pump.qc:.6g}",
            f".func cp_up(v) {{pwl(v, {pwl(_flat(self.pump.shape_v, self.pump.shape_up))})}}",
            f".func cp_dn(v) {{pwl(v, {pwl(_flat(self.pump.shape_v, self.pump.shape_dn))})}}",
            f".param vw_hi = {self.window.hi:.6g} vw_ih = {self.window.ih:.6g} vw_il = {self.window.il:.6g} "
            f"vw_lo = {self.window.lo:.6g} vw_h = {self.window.h:.6g}",
            f".param lf_c = {self.filter.c:.6g} lf_gleak = {self.filter.gleak:.6g} lf_gpre = {self.filter.gpre:.6g}",
            ".param " + " ".join(f"{name} = {value:.6g}" for name, value in self.delays.items()),
        ]
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())
        return Path(path)

    @classmethod
    def from_record(cls, record):
        """The parameters back from record()'s numbers (a run folder's model_fit.json); ParamError
        when a part is missing or unusable (a record written before the pump's shapes were kept has
        none, and the loop gain needs them)."""
        try:
            pump = record["pump"]
            if "shape_v" not in pump:
                raise ParamError("the record holds no pump shapes (shape_v, shape_up, shape_dn): "
                                 "it was written before model_fit.json kept them; run the model bench again")
            points = {int(b): (v["vctl"], v["d"]) for b, v in record["line"]["points"].items()}
            return cls(
                corner=str(record["corner"]),
                line=Line(points=points, dl_fix=record["line"]["dl_fix"]),
                pump=Pump(q=tuple(pump["q"]), qc=pump["qc"], v_lock=pump["v_lock"], shape_v=pump["shape_v"],
                          shape_up=pump["shape_up"], shape_dn=pump["shape_dn"],
                          zero=tuple(pump.get("zero", (0.0,) * CODES))),
                window=Window(**{k: record["window"][k] for k in ("hi", "ih", "il", "lo", "h")}),
                filter=Filter(**{k: record["filter"][k] for k in ("c", "gleak", "gpre")}),
                delays=dict(record["delays"]),
                notes=list(record.get("notes", [])),
                lock=dict(record.get("lock", {})),
            )
        except (KeyError, TypeError, AttributeError) as error:
            raise ParamError(f"the record lacks or garbles {error}") from None

    def record(self):
        """What was fitted, as plain numbers (for the run folder's model_fit.json: the tuning curves
        and tables of the datasheet read it, cieda.codetable the loop gain)."""
        return {
            "corner": self.corner,
            "line": {"dl_fix": self.line.dl_fix,
                     "points": {str(b): {"vctl": v.tolist(), "d": d.tolist()} for b, (v, d) in self.line.points.items()}},
            "pump": {"q": list(self.pump.q), "zero": list(self.pump.zero), "qc": self.pump.qc, "v_lock": self.pump.v_lock,
                     "shape_v": self.pump.shape_v.tolist(), "shape_up": self.pump.shape_up.tolist(),
                     "shape_dn": self.pump.shape_dn.tolist()},
            "window": {"hi": self.window.hi, "ih": self.window.ih, "il": self.window.il, "lo": self.window.lo,
                       "h": self.window.h},
            "filter": {"c": self.filter.c, "gleak": self.filter.gleak, "gpre": self.filter.gpre},
            "delays": dict(self.delays),
            "lock": dict(self.lock),
            "notes": list(self.notes),
        }


def _flat(v, y):
    """(v, y) pairs held flat a volt beyond either end, so that pwl does not extrapolate."""
    return [(v[0] - 1.0, y[0])] + list(zip(v, y)) + [(v[-1] + 1.0, y[-1])]
