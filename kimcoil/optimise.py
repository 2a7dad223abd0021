"""Spiral optimiser on TopMetal2 and its grid check (architecture sec. 1, 4; thesis sec. 4-3).

Figure of merit, as the spirals' limits define it (signoff spirals.limits.toml, sym_q):
Q = -Im(Y11) / Re(Y11) at 2.4 GHz of the pi (kimcoil.model.Pi), port 1 LA driven, port 2 LB
grounded, LC open, the substrate / shield node B grounded. The pi's Y in closed form:

    Zs  = Rs(f, T) + j w Ls                      (a centre-tapped pi: two halves in series, LC open)
    Ys  = 1 / Zs + j w Cs
    Ysh = 1 / (1 / (j w Cox) + 1 / (1 / Rsub + j w Csub))      (per port)
    Y11 = Y22 = Ys + Ysh,   Y12 = Y21 = -Ys

which is the circuit kimcoil.netlist.pi_subckt writes (tests/test_optimise.py holds the two
equal against ngspice .ac to 1e-9). Self-resonance: the first frequency where Im(Y11) turns
from negative to zero (the same closed form; log grid, then Brent's method). Area: the
spiral's outline, d_out^2 for the square, the octagon's 2 (sqrt(2) - 1) d_out^2 (d_out across
flats) for the octagonal and symmetric spirals.

optimise(): maximise Q at f at the target inductance, |Ls / L_target - 1| <= l_tol, subject to
the kit's TopMetal2 rules (w, s >= 2.00 um, TM2.a and TM2.b; every length on the 0.02 um step),
the geometry's and the layout's refusals (infeasible), self-resonance >= srf_min_hz and area <=
area_max_um2. For each whole N: d_out is solved for the target on the 0.02 um grid (Ls rises
with d_out at fixed N, w, s; regula falsi on the grid index), scipy's differential_evolution
(fixed seed, fixed counts) searches w and s (continuous, snapped to the step inside), then a
pattern search on the 0.02 um grid polishes w and s. The best N wins. An infeasible problem
raises OptimiseError naming the bound; there is no best-effort answer.

grid_check(): the second computation: brute force over a grid of (N, w, s) with d_out solved
the same way; the optimum must lie within 1 % in Q of the grid's best feasible point and not
above it by more than the grid's own resolution explains (the largest Q step from the grid's
best to a neighbour). It re-evaluates the optimum's geometry too: figures that the model no
longer gives are refused.

Ls is kimcoil.formulas.greenhouse over every segment of the record, body and leads, as
kimcoil.model.pi_elements takes it. Leads, port pads, the shield and its tie are held fixed
(Fixed, read from a design file: design/spiral_sym.toml by default).
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy as np
from scipy import optimize as _opt

from . import KimcoilError, design, formulas, kit, model as _model, stack as _stack
from .geometry import (MAX_TURNS, TM2_MIN, GeometryError, OctagonalSpiral, SquareSpiral, SymmetricSpiral,
                       model_record, to_nm, via_cuts)

F_Q_HZ = 2.4e9
SRF_MIN_HZ = 5.5e9
TEMP_C = 27.0
STEP_UM = 0.02  # every length of the drawing: half of each on the geometry's 10 nm step
STEP_NM = 20
TM2_MIN_UM = TM2_MIN / 1000  # TM2.a width, TM2.b space
SHAPES = ("square", "octagon", "symmetric")
# Rs and the shunt in kimcoil's form (kimcoil.model's default: the cross-section solves, tabulated);
# "eq2-12" gives the thesis's form, in which the first searches of this project were run
RS_FORM = "kimcoil"
# the kit's rule file (KLayout DRC), read for the widest TopMetal2 line drawn without slits
KIT_RULES = kit.KIT_RULES
W_MAX_RULE = "Slt_c"  # Slt.c: max. metal width without requiring a slit (kimcoil draws no slits)
OCTAGON_AREA = 2.0 * (math.sqrt(2.0) - 1.0)  # area / (across-flats)^2 of a regular octagon
ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_DESIGN = ROOT / "design" / "spiral_sym.toml"
PORT_LEN_NM = 2000  # port box height at the marker edge (kimcoil.layout.spiral draws 2 um)
MARKER_CLEAR_NM = 1000  # IND marker beyond the shield outline (kimcoil.layout.cell.MARKER_CLEAR)
SRF_SCAN = (1e8, 1e12, 40)  # self-resonance scan: f_start, f_stop (Hz), points a decade


class OptimiseError(KimcoilError):
    """A bound or an input that the optimiser refuses; the message names it."""


class Refused(GeometryError):
    """A drawing that kimcoil.geometry builds but whose segments short (formulas.greenhouse refuses it)."""


class ModelRefused(GeometryError):
    """A drawn spiral that kimcoil.model can't evaluate (a ModelError: say, a square coil whose outer
    ring reaches past the substrate tie ring the model takes at the marker's outline): infeasible."""


class GridCheckError(OptimiseError):
    """The optimum disagrees with the brute-force grid."""


# --- fixed parts -------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Fixed:
    """What the optimiser holds fixed (um): the leads, the Metal1 shield and its tie. lead_um None:
    each spiral's lead is the least its layout takes (lead_um_for)."""

    lead_um: float | None
    stub_um: float
    finger_um: float
    slot_um: float
    spine_um: float
    margin_um: float
    tap_width_um: float
    tap_gap_um: float
    strap_um: float
    source: str

    @classmethod
    def from_design(cls, path=DEFAULT_DESIGN) -> "Fixed":
        """The [spiral] lead_um and stub_um, [shield] and [tap] of a design file (kimcoil.design)."""
        d = design.load(path)
        sp, sh, tp = d["spiral"], d["shield"], d["tap"]
        return cls(sp["lead_um"], sp["stub_um"], sh["finger_um"], sh["slot_um"], sh["spine_um"], sh["margin_um"],
                   tp["width_um"], tp["gap_um"], tp["strap_um"], source=str(path))

    def with_lead(self, lead_um: float | None) -> "Fixed":
        return dataclasses.replace(self, lead_um=lead_um)

    def least_lead(self) -> "Fixed":
        """The same, each spiral's lead the least its layout takes."""
        return dataclasses.replace(self, lead_um=None)

    def nm(self, key: str) -> int:
        return to_nm(getattr(self, key), step=STEP_NM if key != "lead_um" else 10, what=f"fixed {key}")


def lead_min_um(fixed: Fixed, w_um: float) -> float:
    """The layout's least lead for a symmetric spiral: shield margin + marker clearance + 2 w
    (kimcoil.layout.spiral refuses a shorter spiral.lead_um)."""
    return fixed.margin_um + MARKER_CLEAR_NM / 1000 + 2 * w_um


def lead_um_for(fixed: Fixed, shape: str, n: int, w_um: float, s_um: float, tap: bool = True) -> float:
    """The spiral's lead: fixed.lead_um, or when that is None the least the layout takes: the lead
    rule (lead_min_um) and, for a centre tap's Metal5 underpass (symmetric, N >= 3), room for the
    tap's TopMetal1 landing under the LA and LB leads, port box + 2 w + s (kimcoil.geometry)."""
    if fixed.lead_um is not None:
        return fixed.lead_um
    least = lead_min_um(fixed, w_um)
    if shape == "symmetric" and tap and n >= 3:
        least = max(least, PORT_LEN_NM / 1000 + 2 * w_um + s_um)
    return round(math.ceil(round(least / STEP_UM, 6)) * STEP_UM, 6)


def kit_rule(key: str) -> float:
    """A value of the kit's DRC rule file (kimcoil.kit.rule), um or a ratio; a missing file, table or
    key, or a value that is not a number above zero, is an OptimiseError."""
    try:
        return kit.rule(key, "kimcoil.optimise")
    except kit.KitError as e:
        raise OptimiseError(str(e)) from None


def w_max_um() -> float:
    """The widest TopMetal2 turn the optimiser draws: the kit's Slt.c (a wider line needs slits)."""
    return kit_rule(W_MAX_RULE)


# --- geometry and record -----------------------------------------------------------------------

def spiral(shape: str, n: int, d_out_um: float, w_um: float, s_um: float, fixed: Fixed, tap: bool = True):
    """The kimcoil.geometry spiral (nm); tap: the symmetric spiral's centre tap (kit inductor3), or
    none (inductor2). Refusals: GeometryError (NoRoomError among them); for the symmetric spiral also
    the layout's lead rule (lead_min_um), and for every shape a via landing that holds no cut."""
    if shape not in SHAPES:
        raise OptimiseError(f"shape {shape!r} is none of {', '.join(SHAPES)}")
    d, w, s = (to_nm(v, step=STEP_NM, what=k) for v, k in ((d_out_um, "d_out_um"), (w_um, "w_um"), (s_um, "s_um")))
    lead_um = lead_um_for(fixed, shape, n, w_um, s_um, tap)
    lead, stub = to_nm(lead_um, step=10, what="lead_um"), fixed.nm("stub_um")
    if w < TM2_MIN or s < TM2_MIN:
        raise GeometryError(f"w = {w_um:g} um, s = {s_um:g} um: TopMetal2 needs 2 um at least (TM2.a, TM2.b)")
    if shape == "symmetric":
        if lead_um < lead_min_um(fixed, w_um) - 1e-9:
            raise GeometryError(f"lead_um = {lead_um:g} um is below the layout's least lead "
                                f"{lead_min_um(fixed, w_um):g} um at w = {w_um:g} um (kimcoil.layout.spiral)")
        sp = SymmetricSpiral(n, d, w, s, lead, PORT_LEN_NM, stub, tap=bool(tap))
    else:
        sp = (SquareSpiral if shape == "square" else OctagonalSpiral)(n, d, w, s, lead, PORT_LEN_NM, stub)
    # the layout refuses a via landing that holds no cut both metals enclose (wide turns)
    sp.drawn_vias = via_cuts(sp)
    return sp


def shield_apothem_nm(shape: str, d_out_nm: int, margin_nm: int) -> int:
    """The shield's apothem, as kimcoil.layout draws it: the spiral's outline plus the margin (the
    octagonal Shield under the octagon and the symmetric spiral, the SquareShield under the square)."""
    return d_out_nm // 2 + margin_nm


def record(shape: str, n: int, d_out_um: float, w_um: float, s_um: float, fixed: Fixed, shield: bool,
           tap: bool = True) -> dict:
    """The geometry record (as build/geom/CELL.json's "geometry") of one spiral, with its centre tap
    (symmetric, tap) and ports and, when shield, the octagonal Metal1 shield table as
    kimcoil.layout.spiral records it."""
    return drawn(shape, n, d_out_um, w_um, s_um, fixed, shield, tap)[1]


def drawn(shape: str, n: int, d_out_um: float, w_um: float, s_um: float, fixed: Fixed, shield: bool,
          tap: bool = True) -> tuple:
    """(kimcoil.geometry spiral, geometry record) of one spiral (record())."""
    sp = spiral(shape, n, d_out_um, w_um, s_um, fixed, tap)
    g = model_record(sp, sp.drawn_vias)
    um = 1e-3
    if shape == "symmetric" and tap:
        g["centre_tap"] = {"x_um": sp.ct_point[0] * um, "y_um": sp.ct_point[1] * um, "side": sp.ct_side,
                           "route": sp.tap_route}
    if shape == "symmetric":
        g["ports"] = [{"name": p["name"], "layer": p["layer"], "box_um": [v * um for v in p["box"]]}
                      for p in sp.ports()]
    if shield:
        g["shield"] = shield_table(shape, sp.d_out, fixed)
    a = shield_apothem_nm(shape, sp.d_out, fixed.nm("margin_um")) + MARKER_CLEAR_NM
    g["marker_um"] = [-a * um, sp.y_marker * um, a * um, a * um]  # the IND marker kimcoil.layout.spiral draws
    return sp, g


def shield_table(shape: str, d_out_nm: int, fixed: Fixed) -> dict:
    """The shield table kimcoil.layout.spiral records for this spiral's shield and strap."""
    from .layout.cell import shield_table as layout_shield_table
    from .layout.shield import Shield, SquareShield

    finger, slot, spine = fixed.nm("finger_um"), fixed.nm("slot_um"), fixed.nm("spine_um")
    a = shield_apothem_nm(shape, d_out_nm, fixed.nm("margin_um"))
    sh = (SquareShield if shape == "square" else Shield)(a, finger, slot, spine)
    sx0, sx1 = sh.strap_foot()
    if sx1 - sx0 < fixed.nm("strap_um"):
        sx1 = sx0 + fixed.nm("strap_um")
    y_top = a + MARKER_CLEAR_NM + fixed.nm("tap_gap_um") + fixed.nm("tap_width_um")
    return layout_shield_table(sh, (sx0, a, sx1, y_top))


def area_um2(shape: str, d_out_um: float) -> float:
    """The spiral's outline: d_out^2 (square), the regular octagon's area (octagon, symmetric)."""
    if shape not in SHAPES:
        raise OptimiseError(f"shape {shape!r} is none of {', '.join(SHAPES)}")
    return d_out_um ** 2 if shape == "square" else OCTAGON_AREA * d_out_um ** 2


# --- closed-form Y of the pi ---------------------------------------------------------------------

def rs_array(pi: _model.Pi, f_hz, temp_c: float = TEMP_C) -> np.ndarray:
    """pi's series R over an array of frequencies (> 0) (kimcoil.model.Pi.z_series)."""
    return np.real(pi.z_series(np.asarray(f_hz, dtype=float), temp_c))


@dataclasses.dataclass(frozen=True)
class Tapped:
    """The pi with the centre tap's conductors hung on its midpoint LC (the series branch split in two
    equal halves there, as kimcoil.netlist writes it): C to LA, to LB and to the ground node B, from
    kimcoil.tap.elements. LC open."""

    pi: _model.Pi
    c_la_f: float
    c_lb_f: float
    c_b_f: float
    parts: dict = dataclasses.field(default_factory=dict, compare=False)

    @property
    def cell(self):
        return self.pi.cell

    def z_series(self, f_hz, temp_c=TEMP_C):
        return self.pi.z_series(f_hz, temp_c)

    def rs(self, f_hz, temp_c=TEMP_C):
        return self.pi.rs(f_hz, temp_c)


def tap_c(t: dict) -> tuple:
    """(C to LA, C to LB) for Tapped from kimcoil.tap.elements' parts: each coupling of the tap to the
    path at u (u / L from LA) weighted by (1 - 2 u / L)^2, the square of the path's voltage there
    against the tap's in differential drive (LC at the differential ground), as kimcoil.model weights
    the turns' coupling in Cs. A straight tap (route "direct", N <= 2) is already a conductor of
    kimcoil.model's Cs beside the path (turn_pairs): its couplings are not counted again."""
    if t["route"] == "direct":
        return 0.0, 0.0
    return tuple(sum(p["c_f"] * (1.0 - 2.0 * p["u_frac"]) ** 2 for p in t["parts"][k]) for k in ("C_LC_LA", "C_LC_LB"))


def y_matrix(pi, f_hz, temp_c: float = TEMP_C) -> np.ndarray:
    """Y (nf, 2, 2) of the pi (kimcoil.model.Pi, or a Tapped one) between LA (port 1) and LB (port 2),
    LC open, B grounded (kimcoil.model.y_matrix); a frequency at or below zero is an OptimiseError.
    Tapped: the three nodes LA, LB, LC with the halves Zs / 2 to LC and the tap's C, LC eliminated
    (Kron reduction); with the tap's C at zero it is the pi's Y."""
    base = pi.pi if isinstance(pi, Tapped) else pi
    try:
        y = _model.y_matrix(base, f_hz, temp_c)
    except _model.ModelError as err:
        raise OptimiseError(str(err)) from None
    if not isinstance(pi, Tapped):
        return y
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    jw = 1j * 2.0 * math.pi * f
    ys = -y[:, 0, 1]  # 1 / Zs + j w Cs
    ysh = y[:, 0, 0] + y[:, 0, 1]  # each port's shunt
    yh = 2.0 * (ys - jw * base.cs_f)  # one half of the series branch, 2 / Zs
    ya, yb = jw * pi.c_la_f, jw * pi.c_lb_f
    ycc = 2.0 * yh + ya + yb + jw * pi.c_b_f
    yac, ybc = -(yh + ya), -(yh + yb)
    out = np.empty_like(y)
    out[:, 0, 0] = yh + jw * base.cs_f + ysh + ya - yac * yac / ycc
    out[:, 1, 1] = yh + jw * base.cs_f + ysh + yb - ybc * ybc / ycc
    out[:, 0, 1] = out[:, 1, 0] = -jw * base.cs_f - yac * ybc / ycc
    return out


def q_at(pi: _model.Pi, f_hz: float, temp_c: float = TEMP_C) -> float:
    y11 = y_matrix(pi, f_hz, temp_c)[0, 0, 0]
    return float(-y11.imag / y11.real)


def srf_hz(pi: _model.Pi, temp_c: float = TEMP_C, scan=SRF_SCAN) -> float:
    """First zero of Im(Y11) from negative: log scan, then Brent's method to 1e-12 relative."""
    f0, f1, per_dec = scan
    f = np.logspace(math.log10(f0), math.log10(f1), int(round(per_dec * math.log10(f1 / f0))) + 1)
    im = y_matrix(pi, f, temp_c)[:, 0, 0].imag
    if im[0] >= 0.0:
        raise OptimiseError(f"{pi.cell}: Im(Y11) = {im[0]:.4g} S at {f0:.4g} Hz is not inductive")
    k = np.nonzero(im >= 0.0)[0]
    if not len(k):
        raise OptimiseError(f"{pi.cell}: no self-resonance below {f1:.4g} Hz")
    k = int(k[0])

    def g(x):
        return float(y_matrix(pi, x, temp_c)[0, 0, 0].imag)

    return float(_opt.brentq(g, f[k - 1], f[k], xtol=1e-3, rtol=1e-12, maxiter=200))


# --- the model as the optimiser sees it ------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    """One geometry with its figures (Q and Rs at f_hz, temp_c)."""

    shape: str
    n: int
    d_out_um: float
    w_um: float
    s_um: float
    shield: bool
    ls_h: float
    q: float
    rs_ohm: float
    srf_hz: float
    area_um2: float
    d_in_um: float
    extra: dict = dataclasses.field(default_factory=dict, compare=False)

    def key(self):
        return (self.shape, self.n, self.d_out_um, self.w_um, self.s_um, self.shield)


class PiModel:
    """kimcoil's pi model (kimcoil.model.pi_elements) and the closed-form Y: the default figures."""

    name = "kimcoil.model.pi_elements, closed-form Y (the centre tap's C from kimcoil.tap on the symmetric spiral)"

    def __init__(self, fixed: Fixed | None = None, stack=None, tc1: float | None = None,
                 f_hz: float = F_Q_HZ, temp_c: float = TEMP_C, rs_form: str | None = None,
                 shunt_form: str | None = None, tap: bool = True):
        self.fixed = Fixed.from_design() if fixed is None else fixed
        self.tap = tap  # the symmetric spiral's centre tap: drawn, and its C in the figures (Tapped)
        self.rs_form = rs_form  # None: the module's RS_FORM at each call
        self.shunt_form = shunt_form  # None: kimcoil.model's choice for the Rs form
        self.stack = _stack.load() if stack is None else stack
        self.tc1 = _model.kit_tc1() if tc1 is None else tc1
        self.f_hz, self.temp_c = f_hz, temp_c
        self.calls = {"ls": 0, "point": 0}

    def with_fixed(self, fixed: Fixed) -> "PiModel":
        return PiModel(fixed, self.stack, self.tc1, self.f_hz, self.temp_c, self.rs_form, self.shunt_form, self.tap)

    def with_tap(self, tap: bool) -> "PiModel":
        return PiModel(self.fixed, self.stack, self.tc1, self.f_hz, self.temp_c, self.rs_form, self.shunt_form, tap)

    def check(self, shape, n, d_out_um, w_um, s_um):
        """Raise GeometryError when kimcoil.geometry or the layout's lead rule refuses the spiral."""
        spiral(shape, n, d_out_um, w_um, s_um, self.fixed, self.tap)

    def ls(self, shape, n, d_out_um, w_um, s_um) -> float:
        """Greenhouse over the record's segments, H. A drawing whose segments overlap on one layer
        (formulas.greenhouse refuses it as a short) raises Refused, a GeometryError."""
        self.calls["ls"] += 1
        sp = spiral(shape, n, d_out_um, w_um, s_um, self.fixed, self.tap)
        g = model_record(sp, sp.drawn_vias)
        try:
            return formulas.greenhouse(g["segments"], self.stack)
        except formulas.FormulaError as err:
            raise Refused(f"{shape} N {n}, d_out {d_out_um:g}, w {w_um:g}, s {s_um:g} um: {err}") from None

    def pi(self, shape, n, d_out_um, w_um, s_um, shield: bool, cell: str = "opt") -> _model.Pi:
        """kimcoil.model.Pi of the spiral's path (the centre tap's C are not in it: figures_pi)."""
        g = drawn(shape, n, d_out_um, w_um, s_um, self.fixed, shield, self.tap)[1]
        return _model.pi_elements(g, self.stack, cell=cell, shield=shield, tc1=self.tc1,
                                  rs_form=self.rs_form or RS_FORM, shunt_form=self.shunt_form)

    def figures_pi(self, shape, n, d_out_um, w_um, s_um, shield: bool, cell: str = "opt") -> tuple:
        """(kimcoil.model.Pi of the spiral's path, what its figures come from: the Pi, or for a
        symmetric spiral with its centre tap the Tapped pi), a GeometryError when refused."""
        sp, g = drawn(shape, n, d_out_um, w_um, s_um, self.fixed, shield, self.tap)
        try:
            pi = _model.pi_elements(g, self.stack, cell=cell, shield=shield, tc1=self.tc1,
                                    rs_form=self.rs_form or RS_FORM, shunt_form=self.shunt_form)
        except _model.ModelError as err:
            raise ModelRefused(f"{shape} N {n}, d_out {d_out_um:g}, w {w_um:g}, s {s_um:g} um: kimcoil.model: {err}") from None
        if shape != "symmetric" or not self.tap:
            return pi, pi
        from . import tap as _tap

        try:
            t = _tap.elements(sp, self.stack, "Metal1" if shield else None,
                              margin_um=self.fixed.margin_um if shield else None)
        except KimcoilError as err:
            raise OptimiseError(f"{shape} N {n}, d_out {d_out_um:g}, w {w_um:g}, s {s_um:g} um: the centre tap: {err}") from None
        return pi, Tapped(pi, *tap_c(t), t["C_LC_B"], t)

    def point(self, shape, n, d_out_um, w_um, s_um, shield: bool) -> Point:
        self.calls["point"] += 1
        pi, fig = self.figures_pi(shape, n, d_out_um, w_um, s_um, shield)
        return Point(shape, n, d_out_um, w_um, s_um, shield, ls_h=pi.ls_h, q=q_at(fig, self.f_hz, self.temp_c),
                     rs_ohm=pi.rs(self.f_hz, self.temp_c), srf_hz=srf_hz(fig, self.temp_c),
                     area_um2=area_um2(shape, d_out_um), d_in_um=round(d_out_um - 2 * (n * w_um + (n - 1) * s_um), 6),
                     extra={"pi": pi, "figures": fig,
                            "lead_um": lead_um_for(self.fixed, shape, n, w_um, s_um, self.tap),
                            "tap": bool(self.tap) if shape == "symmetric" else None})


# --- the problem ---------------------------------------------------------------------------------

def _k(um: float) -> int:
    """um -> grid index (0.02 um); the value must sit on the step."""
    k = round(um / STEP_UM)
    if abs(k * STEP_UM - um) > 1e-9:
        raise OptimiseError(f"{um!r} um is not on the {STEP_UM} um step")
    return k


def _um(k: int) -> float:
    return round(k * STEP_UM, 6)


@dataclasses.dataclass(frozen=True)
class Problem:
    shape: str
    l_target_h: float
    shield: bool
    area_max_um2: float
    srf_min_hz: float
    n_bounds: tuple
    w_bounds_um: tuple
    s_bounds_um: tuple
    d_out_bounds_um: tuple
    l_tol: float

    def span(self, ranges) -> tuple:
        """(lo, hi) grid indices of a (lo, hi) bound in um: the step's values inside it."""
        lo, hi = ranges
        return math.ceil(lo / STEP_UM - 1e-9), math.floor(hi / STEP_UM + 1e-9)


def _pos(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise OptimiseError(f"{what} = {value!r} must be a finite number above zero")
    return float(value)


def _bounds(value, what, least=None):
    try:
        lo, hi = value
    except (TypeError, ValueError):
        raise OptimiseError(f"{what} = {value!r} is not a pair (lo, hi)") from None
    lo, hi = _pos(lo, f"{what}[0]"), _pos(hi, f"{what}[1]")
    if lo > hi:
        raise OptimiseError(f"{what} = ({lo:g}, {hi:g}): lower bound above the upper")
    if least is not None and lo < least - 1e-9:
        raise OptimiseError(f"{what} = ({lo:g}, {hi:g}): below {least:g} um, the kit's TopMetal2 rule "
                            f"({'TM2.a width' if what.startswith('w') else 'TM2.b space'})")
    if math.ceil(lo / STEP_UM - 1e-9) > math.floor(hi / STEP_UM + 1e-9):
        raise OptimiseError(f"{what} = ({lo:g}, {hi:g}) holds no value on the {STEP_UM} um step")
    return (lo, hi)


def problem(shape, l_target_h, *, shield, area_max_um2, srf_min_hz=SRF_MIN_HZ, n_bounds=(1, MAX_TURNS),
            w_bounds_um=None, s_bounds_um=(2.0, 10.0), d_out_bounds_um=(20.0, 600.0), l_tol=0.02) -> Problem:
    """Check every input of optimise() / grid_check(); each refusal names its argument. w_bounds_um
    None: TM2.a to the kit's Slt.c (w_max_um)."""
    if w_bounds_um is None:
        w_bounds_um = (TM2_MIN_UM, w_max_um())
    if shape not in SHAPES:
        raise OptimiseError(f"shape {shape!r} is none of {', '.join(SHAPES)}")
    if not isinstance(shield, bool):
        raise OptimiseError(f"shield = {shield!r} must be True or False")
    l_target_h = _pos(l_target_h, "l_target_h")
    if not 1e-12 <= l_target_h <= 1e-6:
        raise OptimiseError(f"l_target_h = {l_target_h!r} H is not an on-chip inductance (1 pH to 1 uH)")
    area_max_um2 = _pos(area_max_um2, "area_max_um2")
    srf_min_hz = _pos(srf_min_hz, "srf_min_hz")
    l_tol = _pos(l_tol, "l_tol")
    if l_tol >= 0.5:
        raise OptimiseError(f"l_tol = {l_tol!r} must be below 0.5 (a fraction of the target)")
    try:
        n_lo, n_hi = n_bounds
    except (TypeError, ValueError):
        raise OptimiseError(f"n_bounds = {n_bounds!r} is not a pair (lo, hi)") from None
    for v in (n_lo, n_hi):
        if isinstance(v, bool) or not isinstance(v, int):
            raise OptimiseError(f"n_bounds = {n_bounds!r}: turns are whole numbers")
    if not 1 <= n_lo <= n_hi <= MAX_TURNS:
        raise OptimiseError(f"n_bounds = {n_bounds!r}: turns from 1 to {MAX_TURNS} (kimcoil.geometry.MAX_TURNS), "
                            "lower bound first")
    return Problem(shape, l_target_h, shield, area_max_um2, srf_min_hz, (n_lo, n_hi),
                   _bounds(w_bounds_um, "w_bounds_um", TM2_MIN_UM), _bounds(s_bounds_um, "s_bounds_um", TM2_MIN_UM),
                   _bounds(d_out_bounds_um, "d_out_bounds_um"), l_tol)


@dataclasses.dataclass
class Eval:
    """One (N, w, s): d_out solved for the target, its point, and why it is infeasible (or None)."""

    n: int
    w_um: float
    s_um: float
    point: Point | None
    why: str | None  # None: feasible; else one of REASONS
    detail: str = ""
    ls_reach: tuple | None = None  # (Ls at the least drawable d_out, at the bound's largest), H

    @property
    def feasible(self):
        return self.why is None


REASONS = ("geometry", "l_low", "l_high", "shield", "model", "srf", "area")


class Solver:
    """Evaluations of one problem with a model, cached by grid index."""

    def __init__(self, prob: Problem, model):
        self.prob, self.model = prob, model
        self.cache: dict = {}
        self._ls_memo: dict = {}  # Ls by (N, d, w, s) grid index, within one solve
        self.d_lo, self.d_hi = prob.span(prob.d_out_bounds_um)

    def _ls(self, n, kd, kw, ks):
        key = (n, kd, kw, ks)
        if key not in self._ls_memo:
            if len(self._ls_memo) > 64:
                self._ls_memo.clear()
            self._ls_memo[key] = self.model.ls(self.prob.shape, n, _um(kd), _um(kw), _um(ks))
        return self._ls_memo[key]

    def _refusal(self, n, kd, kw, ks):
        """None when the spiral is drawn, else the refusal's message."""
        try:
            self.model.check(self.prob.shape, n, _um(kd), _um(kw), _um(ks))
            return None
        except GeometryError as err:
            return str(err)

    def _drawable(self, n, kd, kw, ks):
        return self._refusal(n, kd, kw, ks) is None

    def _least_ls(self, n, lo, hi, kw, ks):
        """(kd, Ls) at the least d_out from lo whose drawing the model takes: above lo a short band
        (segments overlapping, Refused) may lie; step up by doubling, then back by bisection."""
        try:
            return lo, self._ls(n, lo, kw, ks)
        except GeometryError:
            pass
        step, bad = 1, lo
        while True:
            good = min(bad + step, hi)
            try:
                l_good = self._ls(n, good, kw, ks)
                break
            except GeometryError:
                bad, step = good, step * 2
        while good - bad > 1:
            m = (good + bad) // 2
            try:
                l_m = self._ls(n, m, kw, ks)
                good, l_good = m, l_m
            except GeometryError:
                bad = m
        return good, l_good

    def solve_d(self, n, kw, ks):
        """(kd, Ls, reach) with Ls(kd) nearest the target, or (None, reason, detail, reach)."""
        p = self.prob
        lo, hi = self.d_lo, self.d_hi
        why = self._refusal(n, hi, kw, ks)
        if why is not None:
            return None, "geometry", f"refused at d_out = {_um(hi):g} um: {why}", None
        if not self._drawable(n, lo, kw, ks):
            a, b = lo, hi  # a refused, b drawn: the least drawable d_out lies in (a, b]
            while b - a > 1:
                m = (a + b) // 2
                if self._drawable(n, m, kw, ks):
                    b = m
                else:
                    a = m
            lo = b
        try:
            l_hi = self._ls(n, hi, kw, ks)
        except GeometryError as err:
            return None, "geometry", f"refused at d_out = {_um(hi):g} um: {err}", None
        lo, l_lo = self._least_ls(n, lo, hi, kw, ks)
        reach = (l_lo, l_hi)
        t = p.l_target_h
        if l_lo > t:  # within l_tol at the least drawable d_out still counts
            if l_lo <= t * (1.0 + p.l_tol):
                return lo, l_lo, "", reach
            return None, "l_low", f"Ls = {l_lo * 1e9:.4g} nH at the least drawable d_out {_um(lo):g} um", reach
        if l_hi < t:
            if l_hi >= t * (1.0 - p.l_tol):
                return hi, l_hi, "", reach
            return None, "l_high", f"Ls = {l_hi * 1e9:.4g} nH at d_out = {_um(hi):g} um", reach
        # regula falsi (Illinois) on the grid index: Ls rises with d_out
        a, b, fa, fb = lo, hi, l_lo - t, l_hi - t
        side = 0
        while b - a > 1:
            m = a + (b - a) * (-fa) / (fb - fa)
            m = min(max(int(round(m)), a + 1), b - 1)
            fm = self._ls(n, m, kw, ks) - t
            if fm >= 0:
                b, fb = m, fm
                if side == 1:
                    fa /= 2
                side = 1
            else:
                a, fa = m, fm
                if side == -1:
                    fb /= 2
                side = -1
        # a: Ls below (or at) the target, b: at or above; the Illinois halving changed fa, fb
        la, lb = self._ls(n, a, kw, ks), self._ls(n, b, kw, ks)
        kd, ls = (a, la) if abs(la - t) < abs(lb - t) else (b, lb)
        return kd, ls, "", reach

    def evaluate(self, n: int, kw: int, ks: int) -> Eval:
        key = (n, kw, ks)
        if key in self.cache:
            return self.cache[key]
        p = self.prob
        try:
            kd, ls_or_why, detail, reach = self.solve_d(n, kw, ks)
        except GeometryError as err:  # a refusal inside the bracket (none seen; kept as infeasible)
            kd, ls_or_why, detail, reach = None, "geometry", str(err), None
        if kd is None:
            ev = Eval(n, _um(kw), _um(ks), None, ls_or_why, detail, reach)
        else:
            try:
                pt = self.model.point(p.shape, n, _um(kd), _um(kw), _um(ks), p.shield)
            except ModelRefused as err:  # drawn, but kimcoil.model can't evaluate it
                ev = Eval(n, _um(kw), _um(ks), None, "model", str(err), reach)
            except GeometryError as err:  # the shield refuses this outline
                ev = Eval(n, _um(kw), _um(ks), None, "shield", str(err), reach)
            else:
                why, detail = None, ""
                if abs(pt.ls_h / p.l_target_h - 1.0) > p.l_tol:
                    why, detail = ("l_low" if pt.ls_h > p.l_target_h else "l_high"), "target missed on the step"
                elif pt.srf_hz < p.srf_min_hz:
                    why = "srf"
                elif pt.area_um2 > p.area_max_um2:
                    why = "area"
                ev = Eval(n, _um(kw), _um(ks), pt, why, detail, reach)
        self.cache[key] = ev
        return ev

    def penalty(self, ev: Eval) -> float:
        """Objective for the search: -Q when feasible, else 1e3 plus the relative violation."""
        p = self.prob
        if ev.feasible:
            return -ev.point.q
        if ev.point is not None:
            v = max(p.srf_min_hz / ev.point.srf_hz - 1.0, 0.0) + max(ev.point.area_um2 / p.area_max_um2 - 1.0, 0.0)
            return 1e3 + v
        if ev.ls_reach is not None:
            lo, hi = ev.ls_reach
            return 1e3 + 10.0 + (lo / p.l_target_h - 1.0 if ev.why == "l_low" else p.l_target_h / hi - 1.0)
        return 1e3 + 100.0


# --- the optimiser -------------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    """The optimum and how it was found."""

    problem: Problem
    best: Point
    per_n: dict  # N -> best feasible Point of that N, or the reason none was
    evaluations: int  # (N, w, s) points evaluated, each with its d_out solved
    ls_calls: int
    active: list  # constraints within 0.5 % of binding at the optimum, bounds on the edge
    model_name: str
    search: dict


SEARCH = {"popsize": 8, "maxiter": 30, "seed": 1, "polish_steps": (64, 16, 4, 1)}


def optimise(shape: str, l_target_h: float, *, shield: bool, area_max_um2: float, srf_min_hz: float = SRF_MIN_HZ,
             n_bounds=(1, MAX_TURNS), w_bounds_um=None, s_bounds_um=(2.0, 10.0),
             d_out_bounds_um=(20.0, 600.0), l_tol: float = 0.02, model=None, search: dict | None = None,
             jobs: int = 1) -> Result:
    """Maximise Q at 2.4 GHz at the target inductance (see the module's docstring).

    model: figures of a geometry (PiModel by default: kimcoil's pi, closed-form Y, design/spiral_sym.toml's
    leads and shield); any object with check(), ls() and point() as PiModel has them. search: the
    search's counts (SEARCH). jobs > 1: each turn count's search in its own worker process (one BLAS
    thread each); the result is the one-process run's, point for point. Raises OptimiseError naming
    the bound when no point is feasible.
    """
    prob = problem(shape, l_target_h, shield=shield, area_max_um2=area_max_um2, srf_min_hz=srf_min_hz,
                   n_bounds=n_bounds, w_bounds_um=w_bounds_um, s_bounds_um=s_bounds_um,
                   d_out_bounds_um=d_out_bounds_um, l_tol=l_tol)
    out = _optimise_all([(prob, PiModel() if model is None else model)], dict(SEARCH, **(search or {})), jobs)[0]
    if isinstance(out, OptimiseError):
        raise out
    return out


def _optimise_all(runs: list, cfg: dict, jobs: int) -> list:
    """[(Problem, model)] -> [Result or OptimiseError], every run's turn counts searched in one pool of
    `jobs` worker processes (jobs 1: in this process, in order)."""
    solvers = [Solver(prob, model) for prob, model in runs]
    ns = [list(range(prob.n_bounds[0], prob.n_bounds[1] + 1)) for prob, _ in runs]
    per_n = [{} for _ in runs]
    ls_calls = [0 for _ in runs]
    tasks = [(k, n) for k, nk in enumerate(ns) for n in nk]
    if jobs > 1 and len(tasks) > 1:
        got = _pool(jobs, _search_worker, [(runs[k][0], runs[k][1], cfg, n) for k, n in tasks])
        for (k, _), (n, val, cache, calls) in zip(tasks, got):
            per_n[k][n] = val
            solvers[k].cache.update(cache)
            ls_calls[k] += calls
    else:
        for k, n in tasks:
            per_n[k][n] = _search_n(solvers[k], cfg, n)
    out = []
    for k, (prob, model) in enumerate(runs):
        calls = ls_calls[k] + getattr(model, "calls", {}).get("ls", 0)
        feas = [p for p in per_n[k].values() if isinstance(p, Point)]
        if not feas:
            out.append(OptimiseError(_diagnose(prob, list(solvers[k].cache.values()))))
            continue
        best = max(feas, key=lambda p: p.q)
        out.append(Result(prob, best, per_n[k], len(solvers[k].cache), calls, _active(prob, best, solvers[k]),
                          getattr(model, "name", type(model).__name__), cfg))
    return out


def _search_n(solver: "Solver", cfg: dict, n: int):
    """One turn count's search: differential evolution over the (w, s) grid indices, then a
    pattern polish; the best feasible Point, or the reason none is."""
    prob = solver.prob
    kw_lo, kw_hi = prob.span(prob.w_bounds_um)
    ks_lo, ks_hi = prob.span(prob.s_bounds_um)
    free = [(kw_lo, kw_hi), (ks_lo, ks_hi)]
    dims = [i for i, (a, b) in enumerate(free) if b > a]

    def at(x):
        k = [free[0][0], free[1][0]]
        for i, v in zip(dims, x):
            k[i] = min(max(int(round(v)), free[i][0]), free[i][1])
        return solver.evaluate(n, k[0], k[1])

    if dims:
        _opt.differential_evolution(lambda x: solver.penalty(at(x)), [free[i] for i in dims],
                                    popsize=cfg["popsize"], maxiter=cfg["maxiter"], seed=cfg["seed"],
                                    polish=False, tol=0.0, atol=0.0, updating="immediate", init="sobol")
    # start of the polish: the best feasible point of this N found so far, else the least violation
    evs = [e for (m, _, _), e in solver.cache.items() if m == n]
    if not evs:
        evs = [at([])]
    cur = min(evs, key=solver.penalty)
    kcur = [_k(cur.w_um), _k(cur.s_um)]
    for step in cfg["polish_steps"]:
        moved = True
        while moved:
            moved = False
            for i in dims:
                for sgn in (1, -1):
                    k = list(kcur)
                    k[i] += sgn * step
                    if not free[i][0] <= k[i] <= free[i][1]:
                        continue
                    ev = solver.evaluate(n, k[0], k[1])
                    if solver.penalty(ev) < solver.penalty(cur) - 1e-12:
                        cur, kcur, moved = ev, k, True
    return cur.point if cur.feasible else cur.why


def _search_worker(args):
    prob, model, cfg, n = args
    solver = Solver(prob, model)
    val = _search_n(solver, cfg, n)
    return n, val, solver.cache, getattr(model, "calls", {}).get("ls", 0)


def _grid_worker(args):
    prob, model, n, kws, kss = args
    solver = Solver(prob, model)
    return {(n, i, j): solver.evaluate(n, kw, ks) for i, kw in enumerate(kws) for j, ks in enumerate(kss)}


def _pool(jobs: int, fn, tasks: list) -> list:
    """fn over tasks in worker processes (kimcoil.tables.pool_map), results in the tasks' order."""
    from .tables import pool_map

    return pool_map(jobs, fn, tasks)


def default_jobs() -> int:
    """The machine's cores (the processes this one may run on)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _active(prob: Problem, best: Point, solver: Solver) -> list:
    """The constraints that hold the optimum: a next step in w or s that the geometry or the layout
    refuses; Ls off the target by more than 0.1 % (d_out at a limit, the tolerance used); within
    0.5 % of srf_min_hz or area_max_um2; w, s or N on a bound that leaves it room to move."""
    out = []
    kw, ks = _k(best.w_um), _k(best.s_um)
    for name, k, bound in (("w", (kw + 1, ks), prob.w_bounds_um), ("s", (kw, ks + 1), prob.s_bounds_um)):
        if _um(k[0] if name == "w" else k[1]) <= bound[1] + 1e-9:
            ev = solver.evaluate(best.n, *k)
            if ev.why in ("geometry", "shield"):
                why = re.sub(r"^refused at d_out = [0-9.]+ um: ", "", ev.detail)
                out.append(f"{name} + {STEP_UM} um refused ({why})")
    dev = best.ls_h / prob.l_target_h - 1.0
    if abs(dev) > 1e-3:
        out.append(f"l_tol (Ls {dev:+.2%} of the target: d_out at its least drawable or its bound)")
    if best.srf_hz <= prob.srf_min_hz * 1.005:
        out.append("srf_min_hz")
    if best.area_um2 >= prob.area_max_um2 * 0.995:
        out.append("area_max_um2")
    for name, v, (lo, hi) in (("w", best.w_um, prob.w_bounds_um), ("s", best.s_um, prob.s_bounds_um)):
        if prob.span((lo, hi))[0] == prob.span((lo, hi))[1]:
            continue  # a fixed value, not a bound
        if v - lo < STEP_UM / 2:
            out.append(f"{name}_bounds_um (lower)")
        if hi - v < STEP_UM / 2:
            out.append(f"{name}_bounds_um (upper)")
    if best.n in prob.n_bounds and prob.n_bounds[0] != prob.n_bounds[1]:
        out.append(f"n_bounds ({'lower' if best.n == prob.n_bounds[0] else 'upper'})")
    return out


def _diagnose(prob: Problem, evs: list) -> str:
    """Name the bound that leaves no feasible point, with the figure that shows it."""
    what = f"{prob.shape}, {'shield' if prob.shield else 'no shield'}, L target {prob.l_target_h * 1e9:.4g} nH"
    drawn = [e for e in evs if e.point is not None]
    if not drawn:
        lows = [e for e in evs if e.why == "l_low"]
        highs = [e for e in evs if e.why == "l_high"]
        if lows and not highs:
            least = min(e.ls_reach[0] for e in lows)
            return (f"{what}: l_target_h is out of reach: the least Ls drawable in w_bounds_um, s_bounds_um, "
                    f"n_bounds and d_out_bounds_um is {least * 1e9:.4g} nH")
        if highs and not lows:
            most = max(e.ls_reach[1] for e in highs)
            return (f"{what}: l_target_h is out of reach: the largest Ls within d_out_bounds_um = "
                    f"{prob.d_out_bounds_um} um is {most * 1e9:.4g} nH")
        if not lows and not highs:
            return f"{what}: no geometry in the bounds is drawable (w_bounds_um, s_bounds_um, d_out_bounds_um)"
        return f"{what}: l_target_h is out of reach in the bounds (d_out_bounds_um, w_bounds_um, s_bounds_um)"
    srf_ok = [e for e in drawn if e.point.srf_hz >= prob.srf_min_hz]
    area_ok = [e for e in drawn if e.point.area_um2 <= prob.area_max_um2]
    if not area_ok:
        least = min(e.point.area_um2 for e in drawn)
        return (f"{what}: area_max_um2 = {prob.area_max_um2:.6g} um^2 is below the least area found at the "
                f"target, {least:.6g} um^2")
    if not srf_ok:
        most = max(e.point.srf_hz for e in drawn)
        return (f"{what}: srf_min_hz = {prob.srf_min_hz / 1e9:.6g} GHz is above the highest self-resonance found "
                f"at the target, {most / 1e9:.6g} GHz")
    best_srf = max(e.point.srf_hz for e in area_ok)
    return (f"{what}: area_max_um2 = {prob.area_max_um2:.6g} um^2 and srf_min_hz = {prob.srf_min_hz / 1e9:.6g} GHz "
            f"together: within the area bound the highest self-resonance found is {best_srf / 1e9:.6g} GHz")


# --- the grid check ------------------------------------------------------------------------------

@dataclasses.dataclass
class GridCheck:
    best: Point  # the grid's best feasible point
    points: int
    feasible: int
    resolution: float  # largest |Q step| from the grid's best to a neighbour on the grid
    q_ratio: float  # optimum Q / grid best Q
    steps_um: tuple


def grid_check(result: Result, *, w_step_um: float = 0.5, s_step_um: float = 0.5, tol: float = 0.01,
               model=None, jobs: int = 1) -> GridCheck:
    """Brute force over (N, w, s) on a grid of the optimiser's space, d_out solved for the target.

    The optimum must be within tol in Q of the grid's best feasible point, and not above it by more
    than the grid's resolution (the largest Q step from the grid's best to a neighbour on the grid).
    The optimum's own geometry is re-evaluated first: its figures must be the model's (1e-9).
    jobs > 1: each turn count's slice of the grid in its own worker process.
    """
    prob = result.problem
    model = PiModel() if model is None else model
    w_step_um, s_step_um = _pos(w_step_um, "w_step_um"), _pos(s_step_um, "s_step_um")
    tol = _pos(tol, "tol")
    b = result.best
    again = model.point(b.shape, b.n, b.d_out_um, b.w_um, b.s_um, b.shield)
    for name in ("ls_h", "q", "srf_hz", "area_um2"):
        x, y = getattr(b, name), getattr(again, name)
        if not math.isclose(x, y, rel_tol=1e-9, abs_tol=0.0):
            raise GridCheckError(f"the optimum's {name} = {x:.10g} is not the model's {y:.10g} at its own geometry "
                                 f"(N {b.n}, d_out {b.d_out_um:g}, w {b.w_um:g}, s {b.s_um:g} um)")
    if abs(b.ls_h / prob.l_target_h - 1) > prob.l_tol or b.srf_hz < prob.srf_min_hz or b.area_um2 > prob.area_max_um2:
        raise GridCheckError(f"the optimum (N {b.n}, w {b.w_um:g}, s {b.s_um:g} um) is not feasible")
    solver = Solver(prob, model)
    kws = _grid(prob.w_bounds_um, w_step_um)
    kss = _grid(prob.s_bounds_um, s_step_um)
    ns = list(range(prob.n_bounds[0], prob.n_bounds[1] + 1))
    table = {}
    if jobs > 1 and len(ns) > 1:
        for part in _pool(jobs, _grid_worker, [(prob, model, n, kws, kss) for n in ns]):
            table.update(part)
    else:
        for n in ns:
            for i, kw in enumerate(kws):
                for j, ks in enumerate(kss):
                    table[(n, i, j)] = solver.evaluate(n, kw, ks)
    feas = {k: e for k, e in table.items() if e.feasible}
    if not feas:
        raise GridCheckError(f"the grid (w step {w_step_um:g} um, s step {s_step_um:g} um) holds no feasible point: "
                             + _diagnose(prob, list(table.values())))
    kbest = max(feas, key=lambda k: feas[k].point.q)
    gbest = feas[kbest].point
    n, i, j = kbest
    steps = []
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        e = table.get((n, i + di, j + dj))
        if e is not None and e.point is not None:
            steps.append(abs(e.point.q - gbest.q))
    res = max(steps) if steps else tol * gbest.q
    ratio = b.q / gbest.q
    if ratio < 1.0 - tol:
        raise GridCheckError(f"the optimum's Q = {b.q:.5g} (N {b.n}, w {b.w_um:g}, s {b.s_um:g} um) is more than "
                             f"{tol:.0%} below the grid's best feasible Q = {gbest.q:.5g} (N {gbest.n}, "
                             f"w {gbest.w_um:g}, s {gbest.s_um:g} um)")
    if b.q > gbest.q + res + 1e-12:
        raise GridCheckError(f"the optimum's Q = {b.q:.5g} is above the grid's best feasible Q = {gbest.q:.5g} by "
                             f"more than the grid's resolution {res:.3g}")
    return GridCheck(gbest, len(table), len(feas), res, ratio, (w_step_um, s_step_um))


def _grid(bounds, step_um) -> list:
    """Grid indices from the lower bound (on the 0.02 um step) by step_um, the upper bound included."""
    lo, hi = math.ceil(bounds[0] / STEP_UM - 1e-9), math.floor(bounds[1] / STEP_UM + 1e-9)
    k = max(1, round(step_um / STEP_UM))
    out = list(range(lo, hi + 1, k))
    if out[-1] != hi:
        out.append(hi)
    return out


# --- sweeps (the thesis's studies, sec. 4-3) -------------------------------------------------------

def sweep(model: PiModel, shape: str, shield: bool, n, d_out_um, w_um, s_um) -> list:
    """Points over the values of the one argument given as a list; the others fixed. A geometry
    the geometry or the layout refuses is None in the list."""
    args = {"n": n, "d_out_um": d_out_um, "w_um": w_um, "s_um": s_um}
    var = [k for k, v in args.items() if isinstance(v, (list, tuple))]
    if len(var) != 1:
        raise OptimiseError(f"sweep: give one argument as a list, not {var or 'none'}")
    out = []
    for v in args[var[0]]:
        a = dict(args, **{var[0]: v})
        try:
            out.append(model.point(shape, a["n"], a["d_out_um"], a["w_um"], a["s_um"], shield))
        except GeometryError:
            out.append(None)
    return out


def q_peak(pi: _model.Pi, temp_c: float = TEMP_C, f_lo: float = 1e8, f_hi: float | None = None) -> tuple:
    """(Q peak, f at the peak) below self-resonance: a log scan, then bounded Brent's method."""
    f_hi = srf_hz(pi, temp_c) if f_hi is None else f_hi
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 400)[:-1]
    y = y_matrix(pi, f, temp_c)[:, 0, 0]
    q = -y.imag / y.real
    k = int(np.argmax(q))
    a, b = f[max(k - 1, 0)], f[min(k + 1, len(f) - 1)]
    r = _opt.minimize_scalar(lambda x: -q_at(pi, x, temp_c), bounds=(a, b), method="bounded",
                             options={"xatol": 1e-6 * a})
    return float(-r.fun), float(r.x)



# --- the command: a design file from L and f --------------------------------------------------------

AREA_MAX_UM2 = 70685.83  # default area bound of the command: the thesis studies' outline (doc/reports/optimiser.rst)
CLI = "python -m kimcoil.optimise"


def choose_tap(shape: str, l_target_h: float, *, shield: bool, model: PiModel | None = None, jobs: int = 1,
               **kw) -> tuple:
    """The symmetric spiral searched with its centre tap (inductor3) and without (inductor2), the turn
    counts of both in one pool of `jobs` workers: (chosen Result, {True: Result or OptimiseError
    text, False: ...}). Chosen: the higher Q at f; on equal Q (within 1e-9) the spiral without the
    tap, which draws fewer conductors. kw: optimise()'s bounds and search."""
    if shape != "symmetric":
        raise OptimiseError(f"choose_tap: shape {shape!r} has no centre tap; only the symmetric spiral does")
    base = PiModel() if model is None else model
    kw = dict(kw)
    search = kw.pop("search", None)
    prob = problem(shape, l_target_h, shield=shield, **kw)
    got = _optimise_all([(prob, base.with_tap(t)) for t in (True, False)], dict(SEARCH, **(search or {})), jobs)
    out = {t: (r if isinstance(r, Result) else str(r)) for t, r in zip((True, False), got)}
    ok = {t: r for t, r in out.items() if isinstance(r, Result)}
    if not ok:
        raise OptimiseError(f"neither the tapped nor the untapped symmetric spiral is feasible: tapped: {out[True]}; "
                            f"untapped: {out[False]}")
    best = max(ok, key=lambda t: (ok[t].best.q + (1e-9 if not t else 0.0)))
    return ok[best], out


def design_text(cell: str, res: Result, fixed: Fixed, tap: bool | None, argv: list, f_hz: float,
                chosen: bool = False) -> str:
    """The design file (design/CELL.toml, kimcoil.design) of a Result's best spiral, with the
    figures and the command that made it in its head."""
    b = res.best
    lead = b.extra.get("lead_um", fixed.lead_um) if b.extra else fixed.lead_um
    p = res.problem
    src = pathlib.Path(fixed.source)
    try:
        src = src.resolve().relative_to(ROOT)  # a design file of this tree by its path from the root
    except ValueError:
        pass
    head = [
        f"# {cell}: {b.shape} spiral on TopMetal2{' over a Metal1 patterned ground shield' if p.shield else ''},"
        f" written by `{CLI} {' '.join(argv)}`",
        *([f"# {'with its centre tap (kit device inductor3)' if tap else 'without a centre tap (kit device inductor2)'}"
           f"{', chosen by Q' if chosen else ''}."] if b.shape == "symmetric" else []),
        f"# (kimcoil.optimise: Q at {f_hz / 1e9:g} GHz maximised at Ls {p.l_target_h * 1e9:g} nH +- {p.l_tol:.0%},"
        f" self-resonance >= {p.srf_min_hz / 1e9:g} GHz, area <= {p.area_max_um2:g} um^2, w {p.w_bounds_um[0]:g} to"
        f" {p.w_bounds_um[1]:g} um, s {p.s_bounds_um[0]:g} to {p.s_bounds_um[1]:g} um, N {p.n_bounds[0]} to {p.n_bounds[1]}).",
        f"# Model figures (kimcoil's pi, {TEMP_C:g} C): Ls {b.ls_h * 1e9:.4f} nH, Q {b.q:.3f}, Rs {b.rs_ohm:.4f} ohm at"
        f" {f_hz / 1e9:g} GHz, self-resonance {b.srf_hz / 1e9:.2f} GHz, area {b.area_um2:.0f} um^2;"
        f" binding: {', '.join(res.active) or 'none'}.",
        f"# Stub, shield and tie from {src.as_posix()}; lead the least the layout takes at this w."
        if fixed.lead_um is None else f"# Leads, shield and tie from {src.as_posix()}.",
        "# Lengths in um, each a multiple of 0.02 um.",
        "",
        "[cell]",
        f'name = "{cell}"',
        'kit = "ihp-sg13g2"',
        "",
        "[spiral]",
        f'shape = "{b.shape}"',
        f"turns = {b.n}",
        f"d_out_um = {b.d_out_um:.2f}",
        f"w_um = {b.w_um:.2f}",
        f"s_um = {b.s_um:.2f}",
        f"lead_um = {lead:.2f}",
        f"stub_um = {fixed.stub_um:.2f}",
    ]
    if b.shape == "symmetric":
        head.append(f"centre_tap = {'true' if tap else 'false'}")
    head += ["", "[shield]", f"finger_um = {fixed.finger_um:.2f}", f"slot_um = {fixed.slot_um:.2f}",
             f"spine_um = {fixed.spine_um:.2f}", f"margin_um = {fixed.margin_um:.2f}",
             "", "[tap]", f"width_um = {fixed.tap_width_um:.2f}", f"gap_um = {fixed.tap_gap_um:.2f}",
             f"strap_um = {fixed.strap_um:.2f}", ""]
    return "\n".join(head)


def write_design(out, text: str) -> pathlib.Path:
    """Write a design file whole or not at all, after kimcoil.design has read it back without error."""
    from . import write_text

    out = pathlib.Path(out)
    tmp = out.with_name(f".{out.stem}.check.toml")
    try:
        write_text(tmp, text)
        design.load(tmp)
        os.replace(tmp, out)
    finally:
        tmp.unlink(missing_ok=True)
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(prog=CLI, description="Write the design file of the spiral of most Q at f for a "
                                 "target inductance (kimcoil's pi model; doc/reports/optimiser.rst).")
    ap.add_argument("--shape", required=True, choices=SHAPES)
    ap.add_argument("--l-nh", type=float, required=True, help="target inductance Ls, nH")
    ap.add_argument("--f-ghz", type=float, required=True, help="frequency of the Q to maximise, GHz")
    ap.add_argument("--shield", action="store_true", help="over the Metal1 patterned ground shield (the layout draws "
                    "every spiral over it: required)")
    ap.add_argument("--centre-tap", choices=("choose", "yes", "no"), default="choose",
                    help="symmetric only: with the tap (inductor3), without (inductor2), or the better by Q (default)")
    ap.add_argument("--area-max-um2", type=float, default=AREA_MAX_UM2)
    ap.add_argument("--srf-min-ghz", type=float, default=SRF_MIN_HZ / 1e9)
    ap.add_argument("--l-tol", type=float, default=0.01, help="|Ls / target - 1| bound (default 0.01)")
    ap.add_argument("--turns", type=int, help="search this turn count only (default: 1 to 4)")
    ap.add_argument("--fixed", default=str(DEFAULT_DESIGN), help="design file whose stub, [shield] and [tap] are kept")
    ap.add_argument("--name", help="cell name (default: OUT's stem)")
    ap.add_argument("-j", "--jobs", type=int, default=default_jobs())
    ap.add_argument("out", metavar="OUT.toml")
    args = ap.parse_args(argv)
    out = pathlib.Path(args.out)
    cell = args.name or out.stem
    try:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
            raise OptimiseError(f"cell name {cell!r} is not a SPICE and GDS name (letters, digits, _)")
        if out.suffix != ".toml":
            raise OptimiseError(f"{out}: the design file is a .toml")
        f_hz = _pos(args.f_ghz, "--f-ghz") * 1e9
        if not args.shield:
            raise OptimiseError("without --shield: kimcoil.layout draws every spiral over its Metal1 shield, so a "
                                "design file of a spiral over the bare substrate would not build what was searched; "
                                "kimcoil.optimise.optimise(shield=False) gives its figures")
        if args.shape != "symmetric" and args.centre_tap == "yes":
            raise OptimiseError(f"--centre-tap yes: the {args.shape} spiral has no centre tap")
        fixed = Fixed.from_design(args.fixed).least_lead()
        model = PiModel(fixed, f_hz=f_hz)
        kw = dict(area_max_um2=args.area_max_um2, srf_min_hz=_pos(args.srf_min_ghz, "--srf-min-ghz") * 1e9,
                  l_tol=args.l_tol, n_bounds=(1, MAX_TURNS) if args.turns is None else (args.turns, args.turns))
        if args.shape == "symmetric" and args.centre_tap == "choose":
            res, both = choose_tap(args.shape, args.l_nh * 1e-9, shield=args.shield, model=model, jobs=args.jobs, **kw)
            tap = res.best.extra["tap"]
            for t, r in both.items():
                say = (f"Q {r.best.q:.3f}, self-resonance {r.best.srf_hz / 1e9:.2f} GHz" if isinstance(r, Result)
                       else f"infeasible: {r}")
                print(f"{'with' if t else 'without'} the centre tap: {say}")
        else:
            tap = args.centre_tap != "no" if args.shape == "symmetric" else None
            res = optimise(args.shape, args.l_nh * 1e-9, shield=args.shield, model=model.with_tap(bool(tap)),
                           jobs=args.jobs, **kw)
        write_design(out, design_text(cell, res, fixed, tap, argv, f_hz,
                                      chosen=args.shape == "symmetric" and args.centre_tap == "choose"))
    except KimcoilError as err:
        print(f"{CLI}: {err}", file=sys.stderr)
        return 1
    b = res.best
    print(f"wrote {out}: {b.shape} N {b.n}, d_out {b.d_out_um:g}, w {b.w_um:g}, s {b.s_um:g} um"
          f"{'' if b.shape != 'symmetric' else (', centre tap' if tap else ', no centre tap')}; Ls {b.ls_h * 1e9:.4f} nH,"
          f" Q {b.q:.3f} at {f_hz / 1e9:g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
