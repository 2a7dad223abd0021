"""Pi model of a spiral (thesis ch. 2, sec. 2-1 to 2-3; architecture sec. 6).

Element set, SI units. The series branch is Ls with Rs(f, T); Cs bridges the two ports; each
port has Cox to an inner node, and Csub in parallel with Rsub from that node to the substrate
(or, over a patterned ground shield, the shield's capacitance to the substrate and its
resistance to its ground tie). A centre-tapped spiral (inductor3) splits the series branch
into two equal halves at LC: exact for differential drive, kimcoil's own approximation for
common mode.

Rs(f, T) comes in two forms (rs_form):

- "kimcoil" (the default): the metal's R(f) and its small L(f) change from 2-D current solves
  of each segment's cross-section (kimcoil.xsection: the strips of its side, filaments across w
  and t, skin, edge crowding and proximity), as an R-L ladder per conductor layer fitted to the
  solve over 0.1 to 20 GHz, plus the cut resistance of every via landing of the path. Plain R
  and L elements: valid in .op, .tran, .ac, .sp and .noise alike.
- "eq2-12": the thesis's form, eq. 2-12, kept for comparison:

      rho(T)   = rho_27 (1 + TC1 (T - 27))
      delta    = sqrt(rho(T) / (pi f mu0))
      Rs(f, T) = sum over conductor parts of  squares * rho(T) / (delta (1 - exp(-t / delta)))

  In a netlist f is ngspice's `hertz` where it is above zero (.ac, .sp) and the parameter
  f_tran where it is zero (.op, .tran); T is `temper`. kimcoil.netlist writes the same
  expression as RsPart.rs below.

Corners (signoff/spirals.limits.toml: tt res typ cap typ; ss res wcs cap wcs; ff res bcs cap
bcs): the sheet resistance and via resistance at the SG13G2 Process Specification's extremes
(sec. 2.13, 2.14), and the oxide capacitances at the extremes of its capacitance per area
(sec. 2.17; the document gives layer thicknesses as targets only, sec. 2.16).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import KimcoilError
from .xsection import Ladder

MU0 = 4e-7 * math.pi  # H/m
F_TRAN_HZ = 2.4e9  # eq. 2-12's Rs frequency in .op and .tran: the tank's

RS_FORMS = ("kimcoil", "eq2-12")
SHUNT_FORMS = ("kimcoil", "eq2-14")  # the cross-section solve (kimcoil.shunt); the thesis's eq. 2-13 to 2-16

# --- SG13G2 Process Specification (Rev. 1.2, 2023-12-20) ------------------------------------------
# sec. 2.13: sheet resistance min / target / max (mohm/sq) and TC1 (1/K; no TC2 is given)
SPEC_RSH = {"TopMetal2": (7.5, 11.0, 14.5), "TopMetal1": (15.0, 18.0, 21.0), "Metal5": (73.0, 88.0, 103.0)}
SPEC_TC1 = {"TopMetal2": 3.8e-3, "TopMetal1": 3.7e-3, "Metal5": 3.5e-3}
# sec. 2.14: via resistance min / target / max (ohm a cut); the document gives no TC1 for vias,
# so a via's resistance is held at its 27 C figure at every temperature
SPEC_RV = {"TopVia2": (0.5, 1.1, 2.2), "TopVia1": (1.0, 2.2, 4.0)}
# sec. 2.17: capacitance per area min / target / max (aF/um^2) of the dielectric between two
# levels; kimcoil scales each gap's thickness by target / extreme (sec. 2.16 gives targets only)
SPEC_CA = (
    ("substrate", "Metal1", (31.0, 37.0, 43.0)),  # CAMET1SUB
    ("Metal1", "Metal2", (54.0, 68.0, 82.0)),  # CAMET1/2
    ("Metal2", "Metal3", (54.0, 68.0, 82.0)),
    ("Metal3", "Metal4", (54.0, 68.0, 82.0)),
    ("Metal4", "Metal5", (54.0, 68.0, 82.0)),  # CAMET4/5
    ("Metal5", "TopMetal1", (36.0, 42.5, 49.0)),  # CATOPMET1
    ("TopMetal1", "TopMetal2", (10.0, 13.0, 16.0)),  # CATOPMET2
)
SPEC_DOC = "SG13G2 Process Specification (Rev. 1.2)"
# corner -> (res, cap), as signoff/spirals.limits.toml names them
CORNERS = {"tt": ("typ", "typ"), "ss": ("wcs", "wcs"), "ff": ("bcs", "bcs")}
_EXTREME = {"bcs": 0, "typ": 1, "wcs": 2}  # index into the (min, target, max) triples


class ModelError(KimcoilError):
    """A geometry record or stack that the model can't use; the message names the field."""


def spec_k(table: dict, name: str, res: str) -> float:
    """Factor of the res corner (typ, bcs, wcs) on `name`'s figure in a (min, target, max) table."""
    if res not in _EXTREME:
        raise ModelError(f"res corner {res!r} is not typ, bcs or wcs")
    if name not in table:
        raise ModelError(f"{name}: no figure in the {SPEC_DOC} table kimcoil carries (known: {', '.join(table)})")
    v = table[name]
    return v[_EXTREME[res]] / v[1]


@dataclass(frozen=True)
class RsPart:
    """One conductor layer of the series path for eq. 2-12: its squares (sum of l / w) and metal."""

    layer: str
    squares: float  # sum over the layer's segments of length / width
    t_m: float  # thickness, m
    rho27_ohm_m: float  # resistivity at 27 C and the Pi's res corner, ohm m (RPSQ x thickness x corner)
    tc1: float  # 1/K

    def rs(self, f_hz: float, temp_c: float = 27.0) -> float:
        rho = self.rho27_ohm_m * (1.0 + self.tc1 * (temp_c - 27.0))
        if f_hz <= 0.0:
            return self.squares * rho / self.t_m
        delta = math.sqrt(rho / (math.pi * f_hz * MU0))
        return self.squares * rho / (delta * -math.expm1(-self.t_m / delta))

    def rs_array(self, f_hz, temp_c: float = 27.0) -> np.ndarray:
        """rs over an array of frequencies above zero."""
        f = np.asarray(f_hz, dtype=float)
        rho = self.rho27_ohm_m * (1.0 + self.tc1 * (temp_c - 27.0))
        delta = np.sqrt(rho / (math.pi * f * MU0))
        return self.squares * rho / (delta * -np.expm1(-self.t_m / delta))


@dataclass(frozen=True)
class Pi:
    """Pi elements of one spiral. cox_f, csub_f, rsub_ohm are per port (eq. 2-14 to 2-16).

    ladders empty: Rs by eq. 2-12 over rs_parts. ladders given: kimcoil's form, the sum of the
    ladders (typical values at 27 C) scaled by the res corner `res` and each ladder's TC1; ls_h is
    then the DC inductance (Greenhouse), and the ladders carry the change of L with f.
    """

    cell: str
    ls_h: float
    rs_parts: tuple[RsPart, ...]
    cs_f: float
    cox_f: float
    csub_f: float
    rsub_ohm: float
    centre_tap: bool = False
    shield: bool = False
    deck: tuple | None = None  # (w_um, s_um, d_um, nr_r) as the kit deck reads them
    f_tran_hz: float = F_TRAN_HZ
    notes: dict = field(default_factory=dict, compare=False)
    ladders: tuple[Ladder, ...] = ()
    res: str = "typ"
    cap: str = "typ"

    @property
    def rs_form(self) -> str:
        return "kimcoil" if self.ladders else "eq2-12"

    def z_series(self, f_hz, temp_c: float = 27.0):
        """Series branch Rs(f) + j w L(f) (ohm), array over f_hz > 0: the netlists' series branch."""
        f = np.asarray(f_hz, dtype=float)
        w = 2.0 * math.pi * f
        if not self.ladders:
            if np.any(f <= 0.0):
                rs = np.vectorize(lambda x: sum(p.rs(x, temp_c) for p in self.rs_parts))(f)
            else:
                rs = np.zeros_like(f)
                for p in self.rs_parts:
                    rs = rs + p.rs_array(f, temp_c)
            return rs + 1j * w * self.ls_h
        z = 1j * w * self.ls_h
        for lad in self.ladders:
            z = z + lad.z_extra(f, temp_c, lad.k_res(self.res))
        return z

    def rs(self, f_hz: float, temp_c: float = 27.0) -> float:
        """Series resistance, ohm, at f_hz and temp_c (the netlist's R at that frequency)."""
        if not self.ladders:
            return sum(p.rs(f_hz, temp_c) for p in self.rs_parts)
        return float(np.real(self.z_series(float(f_hz), temp_c)))

    def l_series(self, f_hz, temp_c: float = 27.0):
        """Series inductance Im(Z_series) / w, H."""
        f = np.asarray(f_hz, dtype=float)
        return np.imag(self.z_series(f, temp_c)) / (2.0 * math.pi * f)


# ---------------------------------------------------------------------------------------------
# Pi elements of a drawn spiral (architecture sec. 6; thesis sec. 2-2, 2-3)
# ---------------------------------------------------------------------------------------------
#
#   python -m kimcoil.model build/geom/CELL.json [--shield | --no-shield]
#
# Ls    kimcoil.formulas.greenhouse over every segment of the record, leads included: the pi
#       sits between the ports LA and LB (thesis eq. 2-1 to 2-4, corrected: doc/thesis-errata.rst).
# Rs    kimcoil's form (rs_ladders): for each segment of the path, its stretches (cut where a
#       neighbour starts or ends) are 2-D cross-sections of the segment and the parallel
#       segments of its layer whose centre lines lie within max(N, 2) (w + s) of it and share
#       the stretch (the other turns of its side, the other lead), each carrying the path current
#       in its own sense; kimcoil.xsection solves each for the segment's Z per length less its DC
#       value, times the stretch's length. Per layer: DC R = squares x RPSQ (ITF) and that sum of
#       extras, fitted by an R-L ladder (kimcoil.xsection.fit_ladder). TC1 per layer from the
#       process specification (SPEC_TC1; the kit model file's Rparasitic carries the generic
#       3.53e-3/K, kit_tc1() reads it; tc1= overrides every layer). Vias: every path landing of
#       the record's `vias` adds RPV (ITF) / cuts.
#       eq. 2-12 (rs_parts): one RsPart per conductor layer: squares = sum l / w, t and
#       rho_27 = RPSQ x t from the ITF, the same TC1; vias are not in eq. 2-12 and not added.
# Cs    (a) thesis eq. 2-13's overlap term, from the drawing: every pair of segment rectangles
#       (centre line +- w/2, no end extension) on different layers that overlap and are not
#       joined end to end (a via) adds overlap area x the stack's parallel-plate
#       C/A between the two layers (TopMetal1-TopMetal2: 2.8 um of oxTopMetal1, design review
#       R12). As in eq. 2-13 the overlap is put across the ports unweighted; notes carry
#       N w^2 eps/t (eq. 2-13 by hand) and the overlap weighted like (b).
#       (b) turn to turn: every pair of adjacent parallel segments on one layer, with c' (F/m)
#       below over their facing length, weighted by the square of the two facing points' voltage
#       difference under differential drive: the voltage runs linearly in path length u from
#       +V/2 at LA to -V/2 at LB, so a capacitance C between points du apart stores the energy of
#       C (du / L)^2 across the ports, L the path length; Cs_turn = sum of c' int (du / L)^2 dt.
#       Adjacent: edge gap above 0 and below w + s of the record (the next turn out sits at
#       w + 2 s) and no conductor of the layer between them over the facing length. A centre tap
#       drawn straight on one layer (route "direct") is a conductor at u = L / 2 (mid voltage;
#       no current under differential drive) and counts as a neighbour; a tap through an
#       underpass (route "underpass") is not in the record and not counted.
#       c', shunt form "kimcoil": the coupling -K[a, b] per length of two strips of the layer
#       over the silicon's surface (or the shield) at 0 V in the kit's dielectric stack, by
#       kimcoil.shunt.pair_coupling (a 2-D solve; the ground takes part of the side field).
#       c', shunt form "eq2-14": eps0 [eps_side t / g + eps_fringe K(k') / K(k)],
#       k = g / (g + 2 w), k' = sqrt(1 - k^2): the parallel-plate sidewall of the two facing
#       metal sides (t thick, g apart) plus the coplanar-strips conformal-map capacitance of two
#       strips w wide, g apart, no ground. eps_side is the thickness-weighted er of the ITF slices
#       beside the conductor; eps_fringe the mean of the thickness-weighted er within w + g / 2
#       (the widest field line's radius) below the conductor and within the same height above it
#       (air beyond the ITF's top). Cross-layer side coupling (TopMetal1 beside TopMetal2) is
#       not counted in either form.
# Cox, Csub, Rsub, shunt form "kimcoil" (_shunt_kimcoil, kimcoil.shunt's docstring): the turns
#       as rings in an axisymmetric 2-D solve on the kit stack: Cox with its fringe to the
#       silicon's surface (or to the shield's Metal1), the lossy substrate from one complex solve
#       at 2.4 GHz returning to a tie ring at the marker's outline; per port Cox / 2, Csub / 2,
#       2 Rsub. A lumped model's shunt computed from the kit stack, not a field solver of the
#       whole coil; nothing in it is fitted to measured data. Over a shield, Csub and Rsub are
#       the shield's (below).
# Cox, shunt form "eq2-14": thesis eq. 2-14 per port: sum over layers of (sum l w) x C/A of the
#       stack, / 2; C/A of the layered oxide to the substrate (stack.cap_per_area(layer)), or to
#       the shield's top (stack.cap_per_area(layer, shield layer)) over a shield.
# Csub, Rsub, shunt form "eq2-14": thesis eq. 2-15 (printed as 2-5) and 2-16 per port,
#       A = sum l w over the path: Csub = A C_sub / 2, Rsub = 2 / (A G_sub), C_sub = eps0 EPS_SI /
#       h_eff, G_sub = 1 / (RHO_SI h_eff), h_eff = H_EFF_PER_D_OUT x d_out.
# Over a shield, either form: Csub is half the shield's Metal1 area times
#       stack.cap_per_area(Metal1); Rsub is twice the shield's resistance to its ground tie
#       (estimate in shield_elements()).

import json  # noqa: E402
import os  # noqa: E402
import pathlib  # noqa: E402
import re  # noqa: E402
import sys  # noqa: E402

from scipy.special import ellipk  # noqa: E402

from . import stack as _stack  # noqa: E402

EPS0 = 8.8541878128e-12  # F/m

# Substrate, from the SG13G2 Process Specification (Rev. 1.2, 2023-12-20), as kimcoil.shunt holds it:
# RSBLK 50 ohm cm (sec. 2.13, target; 37.5 to 62.5 ohm cm), er 11.9 (sec. 1.1, Fig. 1.1.2). The
# same figure puts a 3.75 um epi layer of 20 ohm cm on the 750 um bulk: the shunt form "kimcoil"
# solves it; in eq. 2-15 over h_eff = 100 um (spiral_sym) it would lower the series resistivity by
# about 2 %: not counted there.
from .shunt import EPS_SI, RHO_BULK_OHM_M as RHO_SI_OHM_M  # noqa: E402

# kimcoil's own assumption, not the kit's: the effective depth h_eff that turns the substrate's
# resistivity and permittivity into the per-area G_sub and C_sub of thesis eq. 2-15/2-16. The
# displacement current leaves the spiral's footprint and returns to the substrate ties around
# it; its path in the substrate is of the order of the spiral's outer radius, d_out / 2.
H_EFF_PER_D_OUT = 0.5

RESISTORS_LIB_REL = pathlib.Path("ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib")
TC1_SUBCKT = "Rparasitic"

_NUM_TOL = 1e-9  # um, geometric coincidence
_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}


# --- the kit's TC1 ---------------------------------------------------------------------------

def resistors_lib_path() -> pathlib.Path:
    """$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError(f"PDK_ROOT is not set; needed to find $PDK_ROOT/{RESISTORS_LIB_REL}")
    return pathlib.Path(root) / RESISTORS_LIB_REL


def _spice_number(text: str) -> float:
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip(),
                     flags=re.IGNORECASE)
    if not m:
        raise ValueError(text)
    value = float(m.group(1))
    if m.group(2):
        value *= _SPICE_SCALE[m.group(2).lower()]
    return value


def kit_tc1(path: str | os.PathLike | None = None, subckt: str = TC1_SUBCKT) -> float:
    """TC1 (1/K) of the .param line of `.subckt Rparasitic` in the kit's resistors_mod.lib.

    A missing file, a missing subcircuit, no TC1= in its .param lines or a TC1 that is not a
    number is a ModelError naming the file (and line).
    """
    p = pathlib.Path(path) if path is not None else resistors_lib_path()
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise ModelError(f"kit resistor models not found: {p} (TC1 of .subckt {subckt})") from None
    except OSError as e:
        raise ModelError(f"kit resistor models not readable: {p}: {e}") from None
    # SPICE statements: '+' lines continue the previous one; '*' lines are comments
    stmts: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and stmts:
            stmts[-1] = (stmts[-1][0], stmts[-1][1] + " " + line.lstrip()[1:])
        else:
            stmts.append((n, line.strip()))
    inside, found, tc1 = False, False, None
    for n, st in stmts:
        words = st.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside, found = True, True
            continue
        if inside and head == ".ends":
            break
        if inside and head == ".param":
            for m in re.finditer(r"(?i)(?<![A-Za-z0-9_])TC1\s*=\s*(\S+)", st):
                try:
                    tc1 = _spice_number(m.group(1))
                except ValueError:
                    raise ModelError(f"{p}:{n}: TC1={m.group(1)} of .subckt {subckt} is not a number") from None
    if not found:
        raise ModelError(f"{p}: no .subckt {subckt} (the kit's metal resistance model, TC1 is read there)")
    if tc1 is None:
        raise ModelError(f"{p}: .subckt {subckt} has no TC1= on a .param line")
    return tc1


# --- the record ------------------------------------------------------------------------------

def _num(value, where: str, positive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} = {value!r} is not a number")
    if positive and value <= 0.0:
        raise ModelError(f"{where} = {value!r} must be > 0")
    return float(value)


def _field(d: dict, key: str, where: str):
    if not isinstance(d, dict):
        raise ModelError(f"{where} is not a table: {d!r}")
    if key not in d:
        raise ModelError(f"{where}.{key} is missing")
    return d[key]


def check_geometry(g: dict, where: str = "geometry") -> None:
    """Refuse a geometry dict the model can't use; messages name `where` and the field."""
    if not isinstance(g, dict):
        raise ModelError(f"{where} is not a table")
    shape = _field(g, "shape", where)
    if not isinstance(shape, str):
        raise ModelError(f"{where}.shape = {shape!r} is not a string")
    n = _field(g, "N", where)
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ModelError(f"{where}.N = {n!r} is not a whole number of turns >= 1")
    for key in ("d_out_um", "d_in_um", "w_um", "s_um"):
        _num(_field(g, key, where), f"{where}.{key}", positive=True)
    segs = _field(g, "segments", where)
    if not isinstance(segs, list) or not segs:
        raise ModelError(f"{where}.segments is not a non-empty list")
    total = 0.0
    for k, s in enumerate(segs):
        w = f"{where}.segments[{k}]"
        if not isinstance(s, dict):
            raise ModelError(f"{w} is not a table of layer, x0, y0, x1, y1, w_um")
        layer = _field(s, "layer", w)
        if not isinstance(layer, str) or not layer:
            raise ModelError(f"{w}.layer = {layer!r} is not a layer name")
        xy = [_num(_field(s, c, w), f"{w}.{c}") for c in ("x0", "y0", "x1", "y1")]
        _num(_field(s, "w_um", w), f"{w}.w_um", positive=True)
        if "part" in s and not isinstance(s["part"], str):
            raise ModelError(f"{w}.part = {s['part']!r} is not a string")
        length = math.hypot(xy[2] - xy[0], xy[3] - xy[1])
        if length <= _NUM_TOL:
            raise ModelError(f"{w} has zero length")
        total += length
    if "length_um" in g:
        stated = _num(g["length_um"], f"{where}.length_um", positive=True)
        if abs(stated - total) > 1e-3 * total:
            raise ModelError(f"{where}.length_um = {stated:g} um but its segments sum to {total:.4f} um")


def load_record(path: str | os.PathLike) -> dict:
    """Read and check a geometry record build/geom/CELL.json (kimcoil.layout.spiral writes it).

    Needs `cell` and `geometry` (check_geometry); deck_w, deck_s, deck_d, deck_nr_r are checked
    when present, all four or none.
    """
    p = pathlib.Path(path)
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise ModelError(f"geometry record not found: {p}") from None
    except OSError as e:
        raise ModelError(f"geometry record not readable: {p}: {e}") from None
    try:
        rec = json.loads(text)
    except json.JSONDecodeError as e:
        raise ModelError(f"{p}: not JSON: {e.msg} at line {e.lineno} column {e.colno}") from None
    if not isinstance(rec, dict):
        raise ModelError(f"{p}: the record is not a JSON object")
    cell = _field(rec, "cell", str(p))
    if not isinstance(cell, str) or not cell:
        raise ModelError(f"{p}.cell = {cell!r} is not a cell name")
    check_geometry(_field(rec, "geometry", str(p)), f"{p}: geometry")
    deck_keys = ("deck_w", "deck_s", "deck_d", "deck_nr_r")
    present = [k for k in deck_keys if k in rec]
    if present and len(present) != 4:
        missing = ", ".join(k for k in deck_keys if k not in rec)
        raise ModelError(f"{p}: {missing} missing (deck_w, deck_s, deck_d, deck_nr_r come together)")
    for k in present[:3]:
        _num(rec[k], f"{p}.{k}", positive=True)
    if present and (isinstance(rec["deck_nr_r"], bool) or not isinstance(rec["deck_nr_r"], int)
                    or rec["deck_nr_r"] < 1):
        raise ModelError(f"{p}.deck_nr_r = {rec['deck_nr_r']!r} is not a whole number >= 1")
    return rec


def record_deck(rec: dict) -> tuple | None:
    """(w_um, s_um, d_um, nr_r) of a loaded record, or None when it has no deck reading."""
    if "deck_w" not in rec:
        return None
    return (float(rec["deck_w"]), float(rec["deck_s"]), float(rec["deck_d"]), int(rec["deck_nr_r"]))


# --- segment geometry ------------------------------------------------------------------------

@dataclass(frozen=True)
class _Seg:
    k: int  # index in the record (-1: the centre tap)
    layer: str
    p0: tuple[float, float]
    p1: tuple[float, float]
    w: float  # um
    u0: float  # path coordinate at p0, um
    slope: float  # du per um along p0 -> p1 (1 on the path, 0 on the centre tap)

    length: float = field(init=False, repr=False, compare=False)
    d: tuple = field(init=False, repr=False, compare=False)  # unit vector p0 -> p1

    def __post_init__(self):
        n = math.dist(self.p0, self.p1)
        object.__setattr__(self, "length", n)
        object.__setattr__(self, "d", ((self.p1[0] - self.p0[0]) / n, (self.p1[1] - self.p0[1]) / n))


def _segs(g: dict) -> list[_Seg]:
    out, u = [], 0.0
    for k, s in enumerate(g["segments"]):
        seg = _Seg(k, s["layer"], (float(s["x0"]), float(s["y0"])), (float(s["x1"]), float(s["y1"])),
                   float(s["w_um"]), u, 1.0)
        out.append(seg)
        u += seg.length
    return out


def _rect(s: _Seg) -> list[tuple[float, float]]:
    """The segment's rectangle (centre line +- w / 2, no end extension), counter-clockwise."""
    dx, dy = s.d
    h = s.w / 2
    nx, ny = -dy * h, dx * h
    (x0, y0), (x1, y1) = s.p0, s.p1
    return [(x0 - nx, y0 - ny), (x1 - nx, y1 - ny), (x1 + nx, y1 + ny), (x0 + nx, y0 + ny)]


def _area(poly) -> float:
    return 0.5 * sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(poly, poly[1:] + poly[:1]))


def _clip(subject, clip):
    """Sutherland-Hodgman: subject polygon clipped by a convex counter-clockwise polygon."""
    out = list(subject)
    for (ax, ay), (bx, by) in zip(clip, clip[1:] + clip[:1]):
        if not out:
            break
        inp, out = out, []

        def side(p):
            return (bx - ax) * (p[1] - ay) - (by - ay) * (p[0] - ax)

        for p, q in zip(inp, inp[1:] + inp[:1]):
            sp, sq = side(p), side(q)
            if sp >= 0:
                out.append(p)
            if (sp >= 0) != (sq >= 0):
                t = sp / (sp - sq)
                out.append((p[0] + t * (q[0] - p[0]), p[1] + t * (q[1] - p[1])))
    return out


def crossings(g: dict) -> list[tuple[int, int, float]]:
    """(i, j, overlap um^2) of every pair of segments on different layers that overlap and are
    not consecutive on the path (consecutive ones meet at a via)."""
    segs = _segs(g)
    rects = [_rect(s) for s in segs]
    out = []
    for i in range(len(segs)):
        for j in range(i + 2, len(segs)):
            if segs[i].layer == segs[j].layer:
                continue
            poly = _clip(rects[i], rects[j])
            a = abs(_area(poly)) if len(poly) >= 3 else 0.0
            if a > 1e-9:
                out.append((i, j, a))
    return out


# --- Rs --------------------------------------------------------------------------------------

def _conductor(stack, layer: str, where: str):
    if layer not in stack.conductors:
        raise ModelError(f"{where}: layer {layer!r} is no conductor of {stack.path}; "
                         f"known: {', '.join(stack.conductors)}")
    return stack.conductors[layer]


def layer_tc1(layer: str, tc1: float | None = None) -> float:
    """TC1 (1/K) of a layer: tc1 when given, else the process specification's (SPEC_TC1)."""
    if tc1 is not None:
        return _num(tc1, "tc1")
    if layer not in SPEC_TC1:
        raise ModelError(f"{layer}: no TC1 in the {SPEC_DOC} table kimcoil carries (known: {', '.join(SPEC_TC1)})")
    return SPEC_TC1[layer]


def rs_parts(g: dict, stack, tc1: float | None = None, res: str = "typ") -> tuple[RsPart, ...]:
    """One RsPart per conductor layer of the path, in order of first appearance (eq. 2-12), at the
    res corner's sheet resistance. Via resistance is not in eq. 2-12 and not here."""
    squares: dict[str, float] = {}
    for k, s in enumerate(g["segments"]):
        _conductor(stack, s["layer"], f"geometry.segments[{k}].layer")
        length = math.hypot(s["x1"] - s["x0"], s["y1"] - s["y0"])
        squares[s["layer"]] = squares.get(s["layer"], 0.0) + length / s["w_um"]
    parts = []
    for layer, sq in squares.items():
        c = stack.conductor(layer)
        t = c.thickness_um * 1e-6
        k = spec_k(SPEC_RSH, layer, res) if res != "typ" else 1.0
        parts.append(RsPart(layer=layer, squares=sq, t_m=t, rho27_ohm_m=c.rpsq_ohm * t * k,
                            tc1=layer_tc1(layer, tc1)))
    return tuple(parts)


def _stretch_sections(segs: list, reach_um: float):
    """For each segment a: [(length_um, strips, senses)] of its stretches. strips[0] is a at
    lateral offset 0; the others are the parallel same-layer segments within reach_um (centre
    line to centre line) that cover the stretch, at their signed lateral offsets, sense +1 where
    they run the same way as a, -1 against. Neighbours that touch or overlap a laterally are the
    same conductor (a joint) and are not counted."""
    out = []
    for a in segs:
        ex, ey = a.d
        ta0 = a.p0[0] * ex + a.p0[1] * ey
        ta1 = ta0 + a.length
        nbrs = []
        for b in segs:
            if b is a or b.layer != a.layer:
                continue
            bx, by = b.d
            if abs(ex * by - ey * bx) > 1e-9:
                continue
            off = ex * (b.p0[1] - a.p0[1]) - ey * (b.p0[0] - a.p0[0])
            if abs(off) > reach_um + _NUM_TOL or abs(off) < (a.w + b.w) / 2 + _NUM_TOL:
                continue
            tb = sorted((b.p0[0] * ex + b.p0[1] * ey, b.p1[0] * ex + b.p1[1] * ey))
            lo, hi = max(ta0, tb[0]), min(ta1, tb[1])
            if hi - lo > _NUM_TOL:
                nbrs.append((lo, hi, off, b.w, 1.0 if bx * ex + by * ey > 0 else -1.0))
        cuts = sorted({ta0, ta1} | {v for n in nbrs for v in n[:2]})
        parts = []
        for t0, t1 in zip(cuts, cuts[1:]):
            if t1 - t0 <= _NUM_TOL:
                continue
            mid = 0.5 * (t0 + t1)
            act = [n for n in nbrs if n[0] < mid < n[1]]
            parts.append((t1 - t0, [(0.0, a.w)] + [(n[2], n[3]) for n in act], [1.0] + [n[4] for n in act]))
        out.append(parts)
    return out


def rs_ladders(g: dict, stack, tc1: float | None = None, f_hz=None, direct: bool = False) -> tuple[tuple, dict]:
    """kimcoil's Rs: one Ladder per conductor layer of the path (DC R = squares x RPSQ; the
    stretches' skin, edge and proximity extras from kimcoil.xsection, fitted over f_hz) and one
    per via layer of the record's path landings (R = RPV / cuts each; no frequency term).

    Returns (ladders, notes): notes hold the solve's R(f) (rs_solve_<layer>) and L change from DC
    (ls_solve_delta_<layer>) per layer over f_hz, the stretch count, the fit error and the via
    figures (vias_<layer>).

    direct: every stretch by kimcoil.xsection's solve; otherwise a regular side (kimcoil.tables.regular)
    inside the table's grid is read from kimcoil.tables (a stale or missing table is an error) and
    the rest solved directly; notes rs_source and rs_stretches_direct say which. Each distinct
    cross-section is read or solved once, over the summed length of its stretches.
    """
    from . import tables, xsection

    f = np.asarray(xsection.FIT_HZ if f_hz is None else f_hz, dtype=float)
    tab, f_idx = None, None
    if not direct:
        tab = tables.load(stack)
        pos = {round(v, 3): k for k, v in enumerate(tables.TABLE_HZ)}
        f_idx = [pos.get(round(float(v), 3)) for v in f]
        if any(k is None for k in f_idx):
            tab = None  # a frequency off the table: every stretch solved directly
    segs = _segs(g)
    n_turns, w_rec, s_rec = int(g["N"]), float(g["w_um"]), float(g["s_um"])
    reach = max(n_turns, 2) * (w_rec + s_rec)
    sections = _stretch_sections(segs, reach)
    layers: dict[str, dict] = {}
    n_direct = 0
    for a, parts in zip(segs, sections):
        c = _conductor(stack, a.layer, f"geometry.segments[{a.k}].layer")
        d = layers.setdefault(a.layer, {"r0": 0.0, "extra": np.zeros(len(f), dtype=complex), "n": 0, "acc": {},
                                        "c": c})
        d["r0"] += c.rpsq_ohm * a.length / a.w
        for length, strips, senses in parts:  # each distinct cross-section once, over its whole length
            key = (tuple(strips), tuple(senses))
            d["acc"][key] = d["acc"].get(key, 0.0) + length
            d["n"] += 1
    for layer, d in layers.items():
        c = d["c"]
        t = c.thickness_um
        rho = c.rpsq_ohm * t * 1e-6
        for (strips, senses), length in d["acc"].items():
            ext = None
            reg = tables.regular(strips, senses, 0) if tab is not None and layer in tables.LAYERS else None
            if reg is not None:
                w_r, s_r, fam_r, i_r = reg
                v = tab.lookup(layer, w_r, s_r, fam_r, i_r, f_idx)
                if v is not None:
                    ext = v * rho / (w_r * t * 1e-12)
            if ext is None:
                full = [(x, w, c.z_bottom_um, t) for x, w in strips]
                ext = xsection.strip_extra(full, list(senses), 0, rho, f)
                n_direct += 1
            d["extra"] += length * 1e-6 * ext
    ladders, notes = [], {"rs_reach_um": reach, "rs_fit_hz": f.tolist(),
                          "rs_source": "direct" if tab is None else f"table {tab.path.name}",
                          "rs_stretches_direct": n_direct}
    for layer, d in layers.items():
        lad = xsection.fit_ladder(layer, d["r0"], d["extra"], f, layer_tc1(layer, tc1),
                                  k_bcs=spec_k(SPEC_RSH, layer, "bcs"), k_wcs=spec_k(SPEC_RSH, layer, "wcs"))
        ladders.append(lad)
        notes[f"rs_solve_{layer}"] = (d["r0"] + d["extra"].real).tolist()
        notes[f"ls_solve_delta_{layer}"] = (d["extra"].imag / (2 * math.pi * f)).tolist()
        notes[f"rs_stretches_{layer}"] = d["n"]
        notes[f"rs_fit_error_{layer}"] = lad.fit_error
    ladders += via_ladders(g, stack, notes)
    return tuple(ladders), notes


def via_ladders(g: dict, stack, notes: dict | None = None) -> list:
    """One Ladder (no branches) per via layer of the record's path landings: R = sum RPV / cuts
    (ITF), corner factors from the process specification (SPEC_RV), TC1 0 (none is specified)."""
    from . import xsection

    vias = _field(g, "vias", "geometry")
    if not isinstance(vias, list):
        raise ModelError("geometry.vias is not a list of landings")
    by_layer: dict[str, list] = {}
    for k, v in enumerate(vias):
        where = f"geometry.vias[{k}]"
        layer = _field(v, "layer", where)
        cuts = _field(v, "cuts", where)
        path = _field(v, "path", where)
        if not isinstance(path, bool):
            raise ModelError(f"{where}.path = {path!r} is not true or false")
        if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 1:
            raise ModelError(f"{where}.cuts = {cuts!r} is not a whole number of cuts >= 1")
        if path:
            by_layer.setdefault(layer, []).append(cuts)
    out = []
    for layer, cuts in by_layer.items():
        via = [v for v in stack.vias if v.name == layer]
        if len(via) != 1:
            raise ModelError(f"geometry.vias: {layer!r} is no VIA of {stack.path}; "
                             f"known: {', '.join(v.name for v in stack.vias)}")
        r = sum(via[0].rpv_ohm / n for n in cuts)
        out.append(xsection.Ladder(layer, r, (), (), 0.0, 0.0, spec_k(SPEC_RV, layer, "bcs"),
                                   spec_k(SPEC_RV, layer, "wcs")))
        if notes is not None:
            notes[f"vias_{layer}"] = {"landings": len(cuts), "cuts": cuts, "r_ohm": r, "rpv_ohm": via[0].rpv_ohm}
    return out


# --- Cs --------------------------------------------------------------------------------------

def _er_between(stack, z_lo: float, z_hi: float) -> float:
    """Thickness-weighted er of the ITF slices in [z_lo, z_hi] (um); air (1.0) above the top."""
    top = stack.dielectrics[-1].z_top_um
    z_lo = max(z_lo, 0.0)
    if z_hi <= z_lo:
        raise ModelError(f"empty height range {z_lo:g}..{z_hi:g} um")
    s = 0.0
    for d in stack.dielectrics:
        t = min(z_hi, d.z_top_um) - max(z_lo, d.z_bottom_um)
        if t > 0.0:
            s += t * d.er
    if z_hi > top:
        s += (z_hi - max(z_lo, top)) * 1.0
    return s / (z_hi - z_lo)


def side_eps(stack, layer: str, w_um: float, s_um: float) -> tuple[float, float]:
    """(eps_side, eps_fringe) of c' for the layer (see the notes above Cs)."""
    c = stack.conductor(layer)
    z0, z1 = c.z_bottom_um, c.z_top_um
    h = w_um + s_um / 2
    eps_side = _er_between(stack, z0, z1)
    eps_fringe = 0.5 * (_er_between(stack, z0 - h, z0) + _er_between(stack, z1, z1 + h))
    return eps_side, eps_fringe


def c_per_length(stack, layer: str, w_um: float, gap_um: float) -> float:
    """c' (F/m) of two parallel strips of the layer, w_um wide, gap_um apart (sidewall + fringe)."""
    if w_um <= 0.0 or gap_um <= 0.0:
        raise ModelError(f"c_per_length: w = {w_um!r} um, gap = {gap_um!r} um must be > 0")
    t = stack.conductor(layer).thickness_um
    eps_side, eps_fringe = side_eps(stack, layer, w_um, gap_um)
    k = gap_um / (gap_um + 2 * w_um)
    return EPS0 * (eps_side * t / gap_um + eps_fringe * float(ellipk(1 - k * k) / ellipk(k * k)))


def pair_weight(du0_um: float, du1_um: float, length_um: float) -> float:
    """Mean of (du / L)^2 over a facing length along which du runs linearly from du0 to du1."""
    if length_um <= 0.0:
        raise ModelError(f"pair_weight: path length {length_um!r} um must be > 0")
    a, b = du0_um / length_um, du1_um / length_um
    return (a * a + a * b + b * b) / 3.0


def _tap_seg(g: dict, path_len: float) -> _Seg | None:
    """The centre tap as a conductor at u = L / 2, when drawn straight (route "direct")."""
    ct = _field(g, "centre_tap", "geometry")
    route = _field(ct, "route", "geometry.centre_tap")
    if route != "direct":
        return None
    x, y = (_num(_field(ct, k, "geometry.centre_tap"), f"geometry.centre_tap.{k}") for k in ("x_um", "y_um"))
    ports = _field(g, "ports", "geometry")
    lc = [p for p in ports if isinstance(p, dict) and p.get("name") == "LC"] if isinstance(ports, list) else []
    if len(lc) != 1:
        raise ModelError("geometry.ports has no single LC port: the centre tap's route ends there")
    box = _field(lc[0], "box_um", "geometry.ports[LC]")
    if not isinstance(box, list) or len(box) != 4:
        raise ModelError("geometry.ports[LC].box_um is not four numbers [x0, y0, x1, y1]")
    box = [_num(v, f"geometry.ports[LC].box_um[{k}]") for k, v in enumerate(box)]
    layer = _field(lc[0], "layer", "geometry.ports[LC]")
    xe = (box[0] + box[2]) / 2
    ye = box[1] if abs(box[1] - y) > abs(box[3] - y) else box[3]  # the box's far edge: the marker's
    if abs(xe - x) > _NUM_TOL and abs(ye - y) > _NUM_TOL:
        raise ModelError(f"geometry.centre_tap: route 'direct' from ({x:g}, {y:g}) to the LC port at "
                         f"({xe:g}, {ye:g}) um is not a straight line along x or y")
    return _Seg(-1, layer, (x, y), (xe, ye), box[2] - box[0], path_len / 2, 0.0)


def turn_pairs(g: dict, stack, centre_tap: bool, cpl=None) -> list[dict]:
    """Adjacent parallel same-layer pairs (see the notes above Cs) with their weighted C (F).

    cpl(layer, w_um, gap_um) -> F/m: the pair's coupling per length; None takes c_per_length
    (the closed form); kimcoil's shunt passes the cross-section solve (kimcoil.shunt)."""
    if cpl is None:
        def cpl(layer, w_um, gap_um):
            return c_per_length(stack, layer, w_um, gap_um)
    segs = _segs(g)
    L = sum(s.length for s in segs)
    if centre_tap:
        tap = _tap_seg(g, L)
        if tap is not None:
            segs.append(tap)
    limit = float(g["w_um"]) + float(g["s_um"])
    out = []
    for i, a in enumerate(segs):
        ex, ey = a.d
        ta0 = a.p0[0] * ex + a.p0[1] * ey
        for j in range(i + 1, len(segs)):
            b = segs[j]
            if b.layer != a.layer:
                continue
            bx, by = b.d
            if abs(ex * by - ey * bx) > 1e-9:
                continue
            off_b = ex * (b.p0[1] - a.p0[1]) - ey * (b.p0[0] - a.p0[0])  # signed lateral offset
            gap = abs(off_b) - (a.w + b.w) / 2
            if gap <= _NUM_TOL or gap >= limit:
                continue
            tb = sorted((b.p0[0] * ex + b.p0[1] * ey, b.p1[0] * ex + b.p1[1] * ey))
            lo, hi = max(ta0, tb[0]), min(ta0 + a.length, tb[1])
            if hi - lo <= _NUM_TOL:
                continue
            # conductors of the layer between a and b take their share of the facing length
            spans = [(lo, hi)]
            for c in segs:
                if c is a or c is b or c.layer != a.layer:
                    continue
                cx, cy = c.d
                if abs(ex * cy - ey * cx) > 1e-9:
                    continue
                off_c = ex * (c.p0[1] - a.p0[1]) - ey * (c.p0[0] - a.p0[0])
                if not 0.0 < off_c / off_b < 1.0:
                    continue
                tc = sorted((c.p0[0] * ex + c.p0[1] * ey, c.p1[0] * ex + c.p1[1] * ey))
                cut = []
                for s0, s1 in spans:
                    if tc[1] <= s0 or tc[0] >= s1:
                        cut.append((s0, s1))
                        continue
                    if tc[0] > s0:
                        cut.append((s0, tc[0]))
                    if tc[1] < s1:
                        cut.append((tc[1], s1))
                spans = [(s0, s1) for s0, s1 in cut if s1 - s0 > _NUM_TOL]
            if not spans:
                continue
            sb = bx * ex + by * ey  # +1 same sense, -1 opposite
            tb0 = b.p0[0] * ex + b.p0[1] * ey

            def du(t, a=a, b=b, sb=sb, tb0=tb0):
                ua = a.u0 + a.slope * (t - ta0)
                ub = b.u0 + b.slope * sb * (t - tb0)
                return ub - ua

            wm = (a.w + b.w) / 2
            c1 = cpl(a.layer, wm, gap)
            facing = sum(s1 - s0 for s0, s1 in spans)
            wsum = sum((s1 - s0) * pair_weight(du(s0), du(s1), L) for s0, s1 in spans)
            out.append({"i": a.k, "j": b.k, "layer": a.layer, "gap_um": gap, "facing_um": facing,
                        "c_pair_f": c1 * facing * 1e-6, "weight": wsum / facing,
                        "c_f": c1 * wsum * 1e-6, "tap": a.k < 0 or b.k < 0})
    return out


# --- Cox, Csub, Rsub -------------------------------------------------------------------------

def _areas_by_layer(g: dict) -> dict[str, float]:
    areas: dict[str, float] = {}
    for s in g["segments"]:
        length = math.hypot(s["x1"] - s["x0"], s["y1"] - s["y0"])
        areas[s["layer"]] = areas.get(s["layer"], 0.0) + length * s["w_um"]
    return areas


def cox_per_port(g: dict, stack, shield_layer: str | None = None, cap: str = "typ") -> float:
    """Thesis eq. 2-14, F per port: sum over layers of l w C/A / 2 (C/A to the substrate, or to
    the shield layer's top), at the cap corner (cap_factor)."""
    total_af = 0.0
    for layer, a in _areas_by_layer(g).items():
        cpa = stack.cap_per_area(layer) if shield_layer is None else stack.cap_per_area(layer, shield_layer)
        total_af += a * cpa * _cap_to(stack, layer, shield_layer, cap)
    return total_af * 1e-18 / 2


def h_eff_m(g: dict) -> float:
    """kimcoil's effective substrate depth, m: H_EFF_PER_D_OUT x d_out."""
    return H_EFF_PER_D_OUT * float(g["d_out_um"]) * 1e-6


def substrate_per_port(g: dict) -> tuple[float, float]:
    """(Csub F, Rsub ohm) per port without a shield: thesis eq. 2-16 and 2-15."""
    area_m2 = sum(_areas_by_layer(g).values()) * 1e-12
    h = h_eff_m(g)
    c_sub = EPS0 * EPS_SI / h  # F/m^2
    g_sub = 1.0 / (RHO_SI_OHM_M * h)  # S/m^2
    return area_m2 * c_sub / 2, 2.0 / (area_m2 * g_sub)


def _poly(value, where: str) -> list[tuple[float, float]]:
    if not isinstance(value, list) or len(value) < 3:
        raise ModelError(f"{where} is not a list of at least three [x, y] points")
    pts = []
    for k, p in enumerate(value):
        if not isinstance(p, list) or len(p) != 2:
            raise ModelError(f"{where}[{k}] is not an [x, y] pair")
        pts.append((_num(p[0], f"{where}[{k}][0]"), _num(p[1], f"{where}[{k}][1]")))
    return pts


def shield_elements(g: dict, stack) -> dict:
    """The shield's Csub and Rsub per port (F, ohm) and the figures behind them.

    Topology (doc/spirals.rst sec. 7): eight wedges of one octant's drawing, each of two combs
    (fingers_one_octant grouped by `dir`); a comb's fingers are joined at their inner ends by a
    staircase spine, its innermost finger lands on the hub; one strap leaves the outermost finger
    of one comb to the ground tie. Estimate, kimcoil's own:
    - each finger collects an equal share of its comb's current under the winding, at the
      band's mid-apothem r_b = (d_in + d_out) / 4, and carries it to its inner end p_j;
    - step k of a staircase (along finger k from p_k to p_(k+1), then across one pitch
      finger + slot of spine) carries the fingers outside it, (n - 1 - k) / n of the comb;
    - a comb's loss-equivalent R: sum_j R_finger,j / n^2 + sum_k R_step,k ((n - 1 - k) / n)^2;
      all combs meet at the hub in parallel, equal shares; the hub itself is not counted;
    - the tie: the whole current out through the longer comb's staircase, its outermost finger
      to the outline, and the strap (ground_strap_um), an upper bound.
    R_shield = R_combs + R_tie; per port (eq. 2-16's split) Rsub = 2 R_shield. Under differential
    drive the two halves' currents meet at the hub and the tie carries none: each port then sees
    2 R_combs (notes: rsub_diff_ohm). Csub per port = Metal1 area x cap_per_area(layer) / 2; the
    area is eight octants of fingers plus the spine in each slot, the hub and the strap.
    """
    where = "geometry.shield"
    sh = _field(g, "shield", "geometry")
    if not isinstance(sh, dict):
        raise ModelError(f"{where} is not a table")
    layer = _field(sh, "layer", where)
    if not isinstance(layer, str):
        raise ModelError(f"{where}.layer = {layer!r} is not a layer name")
    _conductor(stack, layer, f"{where}.layer")
    wf, sl, sp, apo, hub, cut = (_num(_field(sh, k, where), f"{where}.{k}", positive=True)
                                 for k in ("finger_um", "slot_um", "spine_um", "apothem_um",
                                           "hub_half_um", "hub_cut_um"))
    if not hub <= cut <= 2 * hub:
        raise ModelError(f"{where}: hub_cut_um = {cut:g} is not between hub_half_um = {hub:g} and twice it")
    strap = _field(sh, "ground_strap_um", where)
    if not isinstance(strap, list) or len(strap) != 4:
        raise ModelError(f"{where}.ground_strap_um is not four numbers [x0, y0, x1, y1]")
    strap = [_num(v, f"{where}.ground_strap_um[{k}]") for k, v in enumerate(strap)]
    fingers = _field(sh, "fingers_one_octant", where)
    if not isinstance(fingers, list) or not fingers:
        raise ModelError(f"{where}.fingers_one_octant is not a non-empty list")
    combs: dict[tuple, list] = {}
    finger_area = 0.0
    for k, f in enumerate(fingers):
        fw = f"{where}.fingers_one_octant[{k}]"
        d = _field(f, "dir", fw)
        if not isinstance(d, list) or len(d) != 2:
            raise ModelError(f"{fw}.dir is not an [dx, dy] pair")
        dx, dy = (_num(v, f"{fw}.dir") for v in d)
        n = math.hypot(dx, dy)
        if n == 0.0:
            raise ModelError(f"{fw}.dir is zero")
        pts = _poly(_field(f, "poly_um", fw), f"{fw}.poly_um")
        finger_area += abs(_area(pts))
        proj = [(x * dx + y * dy) / n for x, y in pts]
        combs.setdefault((dx / n, dy / n), []).append((min(proj), max(proj)))
    rpsq = stack.conductor(layer).rpsq_ohm
    r_b = (float(g["d_in_um"]) + float(g["d_out_um"])) / 4
    n_combs = 8 * len(combs)
    r_combs, chains = 0.0, []
    for key, fs in combs.items():
        fs.sort()
        n = len(fs)
        p = [f[0] for f in fs]
        r_fingers = sum(rpsq * max(r_b - pj, 0.0) / wf for pj in p)
        steps = [rpsq * ((p[k + 1] - p[k]) / wf + (wf + sl) / sp) for k in range(n - 1)]
        r_comb = r_fingers / n**2 + sum(r * ((n - 1 - k) / n) ** 2 for k, r in enumerate(steps))
        r_combs += 8 * r_comb / n_combs**2
        chains.append(sum(steps) + rpsq * max(apo - p[-1], 0.0) / wf)
    sw, sl_ = abs(strap[2] - strap[0]), abs(strap[3] - strap[1])
    if min(sw, sl_) <= 0.0:
        raise ModelError(f"{where}.ground_strap_um = {strap} has no area")
    r_strap = rpsq * max(sw, sl_) / min(sw, sl_)
    r_tie = max(chains) + r_strap
    area = (8 * finger_area + 8 * sum(len(fs) - 1 for fs in combs.values()) * sp * sl
            + 4 * hub**2 - 2 * (2 * hub - cut) ** 2 + sw * sl_)
    c_shield = area * stack.cap_per_area(layer) * 1e-18
    r_shield = r_combs + r_tie
    return {"layer": layer, "csub_f": c_shield / 2, "rsub_ohm": 2 * r_shield, "area_um2": area,
            "c_shield_f": c_shield, "r_combs_ohm": r_combs, "r_tie_ohm": r_tie,
            "rsub_diff_ohm": 2 * r_combs, "n_combs": n_combs, "r_b_um": r_b}


# --- the cap corner ----------------------------------------------------------------------------

def _gap_scales(stack, cap: str) -> list[tuple[float, float, float]]:
    """(z_lo, z_hi, thickness scale) of each gap of SPEC_CA at the cap corner: target / extreme
    of the gap's capacitance per area (thicker where C is least). Gaps whose levels the stack
    lacks are skipped."""
    if cap not in _EXTREME:
        raise ModelError(f"cap corner {cap!r} is not typ, bcs or wcs")
    out = []
    for lo, hi, v in SPEC_CA:
        if hi not in stack.conductors or (lo != "substrate" and lo not in stack.conductors):
            continue
        z_lo = 0.0 if lo == "substrate" else stack.conductor(lo).z_top_um
        z_hi = stack.conductor(hi).z_bottom_um
        out.append((z_lo, z_hi, v[1] / v[_EXTREME[cap]]))
    return out


def cap_factor(stack, z_lo: float, z_hi: float, cap: str) -> float:
    """C(cap corner) / C(typ) of the layered dielectric between two heights (um): each slice's
    t / er in series, the parts that lie in a gap of SPEC_CA scaled by that gap's thickness
    scale; slices beside a conductor (no gap figure) are held at the ITF's thickness."""
    if cap == "typ":
        return 1.0
    gaps = _gap_scales(stack, cap)
    cuts = sorted({z_lo, z_hi} | {z for d in stack.dielectrics for z in (d.z_bottom_um, d.z_top_um)
                                  if z_lo < z < z_hi} | {z for g0, g1, _ in gaps for z in (g0, g1) if z_lo < z < z_hi})
    typ = corner = 0.0
    for a, b in zip(cuts, cuts[1:]):
        if b - a <= 0.0:
            continue
        mid = 0.5 * (a + b)
        er = [d.er for d in stack.dielectrics if d.z_bottom_um <= mid < d.z_top_um]
        if not er:
            raise ModelError(f"cap_factor: no dielectric at z = {mid:g} um")
        k = [sc for g0, g1, sc in gaps if g0 <= mid < g1]
        typ += (b - a) / er[0]
        corner += (b - a) / er[0] * (k[0] if k else 1.0)
    return typ / corner


def _cap_to(stack, layer: str, other: str | None, cap: str) -> float:
    """cap_factor between a layer's bottom and the substrate (other None) or the top of `other`."""
    z_hi = stack.conductor(layer).z_bottom_um
    z_lo = 0.0 if other is None else stack.conductor(other).z_top_um
    return cap_factor(stack, z_lo, z_hi, cap)


# --- the pi ----------------------------------------------------------------------------------

def cs_overlap(g: dict, stack, cap: str = "typ") -> dict:
    """Thesis eq. 2-13's term from the drawing: crossings (see crossings()) x overlap x C/A.

    cs_f: unweighted, across the ports as in eq. 2-13; n: crossings (_crossing_count), n_pairs:
    overlapping segment pairs; weighted_f: each crossing weighted by
    (du / L)^2 at the centre of its overlap, du the path distance between the two segments there;
    eq213_f: N w^2 C/A(TopMetal1, TopMetal2), the printed form by hand.
    """
    segs = _segs(g)
    L = sum(s.length for s in segs)
    cross = crossings(g)
    c_sum = c_w = 0.0
    for i, j, a in cross:
        lo, hi = sorted((segs[i].layer, segs[j].layer), key=lambda n: stack.conductor(n).z_bottom_um)
        c = a * stack.cap_per_area(segs[i].layer, segs[j].layer) * 1e-18 * _cap_to(stack, hi, lo, cap)
        poly = _clip(_rect(segs[i]), _rect(segs[j]))
        cx = sum(p[0] for p in poly) / len(poly)
        cy = sum(p[1] for p in poly) / len(poly)
        di, dj = segs[i].d, segs[j].d
        ui = segs[i].u0 + (cx - segs[i].p0[0]) * di[0] + (cy - segs[i].p0[1]) * di[1]
        uj = segs[j].u0 + (cx - segs[j].p0[0]) * dj[0] + (cy - segs[j].p0[1]) * dj[1]
        c_sum += c
        c_w += c * ((uj - ui) / L) ** 2
    w = float(g["w_um"])
    eq213 = g["N"] * w * w * stack.cap_per_area("TopMetal1", "TopMetal2") * 1e-18
    return {"cs_f": c_sum, "weighted_f": c_w, "n": _crossing_count(cross), "n_pairs": len(cross),
            "eq213_f": eq213}


def _crossing_count(cross) -> int:
    """Crossings: overlapping pairs merged where a run's consecutive segments share one overlap
    (pairs (i, j) and (i, j + 1), or (i, j) and (i + 1, j))."""
    from . import Joins

    joins = Joins(len(cross))
    for a in range(len(cross)):
        for b in range(a + 1, len(cross)):
            (i0, j0, _), (i1, j1, _) = cross[a], cross[b]
            if (i0 == i1 and abs(j0 - j1) == 1) or (j0 == j1 and abs(i0 - i1) == 1):
                joins.join(b, a)
    return len({joins.find(k) for k in range(len(cross))})


def _shunt_kimcoil(g: dict, stack, cap: str, sh: dict | None, direct: bool = False) -> dict:
    """Cox, Csub, Rsub per port and the turns' coupling from the cross-section (kimcoil.shunt).

    The coil's parts (kimcoil.shunt.coil_parts): each turn's C per length in its side times its
    ring's length, scaled by the turns' layer's whole path length over the rings' circumference,
    plus each segment of another layer as a strip (plate and fringe, kimcoil.shunt.strip_c) over
    its length; the substrate's admittance (the band the turns cover, to the tie ring) scaled by
    the same ratio as Cox (the leads' and crossings' silicon counted in proportion to their Cox).
    Per port: Cox / 2, Csub / 2, 2 Rsub (thesis eq. 2-14 to 2-16). The figures come from
    kimcoil.shunt_table's table where it holds them (direct: never), else from the solves."""
    from . import shunt as _shunt, shunt_table

    ground = sh["layer"] if sh is not None else None
    table = None if direct else shunt_table.load(stack)
    n_direct = 0
    try:
        cs = _shunt.coil_parts(g, stack, cap, shield=ground, table=table)
        lengths: dict[str, float] = {}
        other = 0.0
        for s in _segs(g):
            lengths[s.layer] = lengths.get(s.layer, 0.0) + s.length
            if s.layer != cs["layer"]:
                c1 = table.strip_c(s.layer, s.w, ground, cap) if table is not None else None
                if c1 is None:
                    c1 = _shunt.strip_c(stack, s.layer, s.w, ground, cap)
                    n_direct += 1
                other += c1 * s.length * 1e-6
    except _shunt.ShuntError as e:
        raise ModelError(f"shunt: {e}") from None
    k_ring = lengths[cs["layer"]] / cs["ring_length_um"]
    cox = cs["cox_f"] * k_ring + other
    k = cox / cs["cox_f"]
    out = {"cox_f": cox / 2, "cox_rings_f": cs["cox_f"], "cox_other_f": other, "k_ring": k_ring,
           "rings": cs["rings"], "r_tie_um": cs["r_tie_um"], "layer": cs["layer"],
           "ground": ground or "substrate", "source": "direct" if table is None else f"table {table.path.name}",
           "source_cox": cs["source_cox"]}
    if sh is None:
        out.update({"csub_f": cs["csub_f"] * k / 2, "rsub_ohm": 2 * cs["rsub_ohm"] / k, "f_hz": cs["f_hz"],
                    "rsub_disk_ohm": 2 * cs["rsub_disk_ohm"], "back": cs["back"],
                    "source_substrate": cs["source_substrate"], "band_um": cs["band_um"],
                    "lumps": {f: {"csub_f": v["csub_f"] * k / 2, "rsub_ohm": 2 * v["rsub_ohm"] / k}
                              for f, v in cs["lumps"].items()}})

    def cpl(layer, w_um, gap_um):
        nonlocal n_direct
        v = table.pair_c(layer, w_um, gap_um, ground, cap) if table is not None else None
        if v is not None:
            return v
        n_direct += 1
        try:
            return _shunt.pair_coupling(stack, layer, w_um, gap_um, ground, cap)["c_ab_f_per_m"]
        except _shunt.ShuntError as e:
            raise ModelError(f"shunt: {e}") from None

    out["cpl"] = cpl
    out["direct_count"] = lambda: n_direct
    return out


def drawn_without_tap(g: dict) -> bool:
    """A record of a symmetric spiral drawn without its centre tap (kit device inductor2, read by the
    deck as inductor): no geometry.centre_tap and its ports LA and LB only. Its pi is the two-port
    one (p m sub); a record with neither a centre_tap nor LA, LB-only ports stays centre-tapped
    (and pi_elements refuses it for the missing centre_tap)."""
    if "centre_tap" in g:
        return False
    ports = g.get("ports")
    if not isinstance(ports, list):
        return False
    return sorted(str(p.get("name")) if isinstance(p, dict) else "?" for p in ports) == ["LA", "LB"]


def pi_elements(geometry: dict, stack, *, cell: str, shield: bool, deck: tuple | None = None,
                tc1: float | None = None, centre_tap: bool | None = None, rs_form: str = "kimcoil",
                corner: str = "tt", shunt_form: str | None = None, direct: bool = False) -> Pi:
    """Pi elements of the spiral whose record geometry is `geometry` (see the notes above).

    stack: a kimcoil.stack.Stack (None: the kit's ITF). shield: over the record's shield (its
    `shield` table is then required). tc1: 1/K for every layer, None takes each layer's from the
    process specification (SPEC_TC1). centre_tap: None takes shape == "symmetric", except a
    symmetric record drawn without its tap (drawn_without_tap: two-port). rs_form:
    "kimcoil" (cross-section solve, ladders, vias; needs geometry.vias) or "eq2-12" (the thesis's).
    corner: tt, ss or ff (CORNERS: res and cap corner). shunt_form: "kimcoil" (Cox, Csub, Rsub
    and the turn-to-turn coupling from the cross-section solve, kimcoil.shunt) or "eq2-14" (the
    thesis's plate and h_eff); None follows rs_form (kimcoil with kimcoil, eq2-14 with eq2-12).
    direct: kimcoil's Rs and shunt from the cross-section solves alone, not from the tables
    (kimcoil.tables, kimcoil.shunt_table).
    notes: the intermediate figures, SI units.
    """
    check_geometry(geometry, f"{cell}: geometry")
    g = geometry
    if rs_form not in RS_FORMS:
        raise ModelError(f"{cell}: rs_form {rs_form!r} is not one of {', '.join(RS_FORMS)}")
    if corner not in CORNERS:
        raise ModelError(f"{cell}: corner {corner!r} is not one of {', '.join(CORNERS)}")
    res, cap = CORNERS[corner]
    if shunt_form is None:
        shunt_form = "kimcoil" if rs_form == "kimcoil" else "eq2-14"
    if shunt_form not in SHUNT_FORMS:
        raise ModelError(f"{cell}: shunt_form {shunt_form!r} is not one of {', '.join(SHUNT_FORMS)}")
    if stack is None:
        stack = _stack.load()
    for k, s in enumerate(g["segments"]):
        _conductor(stack, s["layer"], f"{cell}: geometry.segments[{k}].layer")
    if shield and "shield" not in g:
        raise ModelError(f"{cell}: shield=True but the geometry has no shield table (geometry.shield)")
    if centre_tap is None:
        centre_tap = g["shape"] == "symmetric" and not drawn_without_tap(g)
    if centre_tap and "centre_tap" not in g:
        raise ModelError(f"{cell}: centre-tapped but geometry.centre_tap is missing (a symmetric spiral drawn "
                         "without its tap has no geometry.centre_tap and ports LA, LB only)")
    if rs_form == "kimcoil" and "vias" not in g:
        raise ModelError(f"{cell}: geometry.vias is missing (the cut count of every landing; kimcoil's Rs adds "
                         "their resistance)")
    tc1_source = "tc1=" if tc1 is not None else f"{SPEC_DOC}, sec. 2.13 (TC1 per layer)"
    sh = shield_elements(g, stack) if shield else None

    from . import formulas  # Ls: Greenhouse over the drawn segments, leads included

    ls_h = float(formulas.greenhouse(g["segments"], stack))
    parts = rs_parts(g, stack, tc1, res)
    ladders, rs_notes = rs_ladders(g, stack, tc1, direct=direct) if rs_form == "kimcoil" else ((), {})
    ov = cs_overlap(g, stack, cap)
    shunt = _shunt_kimcoil(g, stack, cap, sh, direct) if shunt_form == "kimcoil" else None
    pairs = turn_pairs(g, stack, centre_tap, shunt["cpl"] if shunt else None)
    cs_turn = sum(p["c_f"] for p in pairs)
    cs_tap = sum(p["c_f"] for p in pairs if p["tap"])
    tap_note = "not a centre-tapped spiral"
    if centre_tap:
        route = g["centre_tap"].get("route")
        tap_note = ("counted: a conductor at u = L/2" if route == "direct"
                    else f"not counted: route {route!r} is not in the record")
    notes = {
        "length_um": sum(s.length for s in _segs(g)),
        "area_um2": sum(_areas_by_layer(g).values()),
        "tc1_per_k": {p.layer: p.tc1 for p in parts},
        "tc1_source": tc1_source,
        "rs_form": rs_form,
        "corner": corner,
        "res": res,
        "cap": cap,
        "rs_dc_27_ohm": sum(p.rs(0.0, 27.0) for p in parts),
        "n_crossings": ov["n"],
        "cs_overlap_f": ov["cs_f"],
        "cs_overlap_weighted_f": ov["weighted_f"],
        "cs_eq213_hand_f": ov["eq213_f"],
        "cs_turn_f": cs_turn,
        "cs_turn_pairs": len(pairs),
        "cs_tap_f": cs_tap,
        "centre_tap_coupling": tap_note,
    }
    notes.update(rs_notes)
    if ladders:
        notes["rs_dc_27_ohm"] = sum(lad.r0 * lad.k_res(res) for lad in ladders)
    for layer in sorted({p["layer"] for p in pairs}):
        es, ef = side_eps(stack, layer, float(g["w_um"]), float(g["s_um"]))
        notes[f"eps_side_{layer}"] = es
        notes[f"eps_fringe_{layer}"] = ef
    notes["shunt_form"] = shunt_form
    if sh is not None:
        k_sh = _cap_to(stack, sh["layer"], None, cap)
        csub, rsub = sh["csub_f"] * k_sh, sh["rsub_ohm"]
        notes.update({f"shield_{k}": v for k, v in sh.items() if k not in ("csub_f", "rsub_ohm")})
        cox = shunt["cox_f"] if shunt else cox_per_port(g, stack, sh["layer"], cap)
    elif shunt:
        cox, csub, rsub = shunt["cox_f"], shunt["csub_f"], shunt["rsub_ohm"]
    else:
        cox = cox_per_port(g, stack, None, cap)
        csub, rsub = substrate_per_port(g)
    if shunt:
        notes.update({f"shunt_{k}": v for k, v in shunt.items() if k not in ("cpl", "direct_count")})
        notes["shunt_solved_directly"] = shunt["direct_count"]()
        notes["cox_eq214_f"] = cox_per_port(g, stack, sh["layer"] if sh else None, cap)
    else:
        notes.update({"h_eff_m": h_eff_m(g), "rho_si_ohm_m": RHO_SI_OHM_M, "eps_si": EPS_SI})
    return Pi(cell=cell, ls_h=ls_h, rs_parts=parts, cs_f=ov["cs_f"] + cs_turn, cox_f=cox,
              csub_f=csub, rsub_ohm=rsub, centre_tap=bool(centre_tap), shield=bool(shield),
              deck=deck, notes=notes, ladders=ladders, res=res, cap=cap)


# --- Y, S and Touchstone ---------------------------------------------------------------------

def y_matrix(pi: Pi, f_hz, temp_c: float = 27.0) -> np.ndarray:
    """Y (nf, 2, 2) of the pi between LA (port 1) and LB (port 2), LC open, B grounded: closed form
    of the netlists' circuit (Pi.z_series, Cs, and per port Cox to Csub || Rsub)."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if np.any(~np.isfinite(f)) or np.any(f <= 0.0):
        raise ModelError(f"y_matrix: frequencies must be finite and above zero, not {f_hz!r}")
    w = 2.0 * math.pi * f
    ys = 1.0 / pi.z_series(f, temp_c) + 1j * w * pi.cs_f
    ysh = 1.0 / (1.0 / (1j * w * pi.cox_f) + 1.0 / (1.0 / pi.rsub_ohm + 1j * w * pi.csub_f))
    y = np.empty((len(f), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = ys + ysh
    y[:, 0, 1] = y[:, 1, 0] = -ys
    return y


S2P_HZ = (1e8, 2e10, 200)  # Touchstone sweep: 0.1 to 20 GHz, 200 points, linear


def network(pi: Pi, f_hz=None, temp_c: float = 27.0, z0: float = 50.0):
    """scikit-rf Network of the pi's two-port S at z0 ohm (default sweep S2P_HZ)."""
    import skrf

    f = np.linspace(*S2P_HZ[:2], S2P_HZ[2]) if f_hz is None else np.asarray(f_hz, dtype=float)
    y = y_matrix(pi, f, temp_c)
    freq = skrf.Frequency.from_f(f, unit="Hz")
    s = skrf.network.y2s(y, z0)
    return skrf.Network(frequency=freq, s=s, z0=z0, name=pi.cell)


def write_s2p(pi: Pi, path, f_hz=None, temp_c: float = 27.0, z0: float = 50.0) -> pathlib.Path:
    """The pi's two-port S (z0 ohm) as Touchstone through scikit-rf, written whole or not at all;
    the header comments name the model, its form, corner and temperature."""
    from . import write_text

    p = pathlib.Path(path)
    if p.suffix.lower() != ".s2p":
        raise ModelError(f"{p}: a two-port Touchstone file ends in .s2p")
    net = network(pi, f_hz, temp_c, z0)
    body = net.write_touchstone(return_string=True, form="ri", write_z0=False, skrf_comment=False,
                                format_spec_A="{:.12e}", format_spec_B="{:.12e}", format_spec_freq="{:.12e}")
    head = (f"! {pi.cell}: two-port S of kimcoil's pi model (kimcoil.model; no field solver of the whole coil), LA port 1, "
            f"LB port 2, LC open, substrate grounded\n"
            f"! Rs form {pi.rs_form}; res {pi.res}, cap {pi.cap}; {temp_c:g} C; {z0:g} ohm\n")
    return write_text(p, head + body)


# --- CLI -------------------------------------------------------------------------------------

def _eng(x: float, unit: str) -> str:
    if abs(x) >= 1e3:
        return f"{x / 1e3:.4g} k{unit}"
    return f"{x:.4g} {unit}"


def report(pi: Pi, f_hz: float = F_TRAN_HZ, temp_c: float = 27.0) -> str:
    """The elements in engineering units, one a line."""
    n = pi.notes
    tc1 = ", ".join(f"{k} {v * 1e3:.3g}e-3/K" for k, v in n["tc1_per_k"].items())
    form = ("kimcoil's (2-D cross-section solves, R-L ladders, vias)" if pi.rs_form == "kimcoil"
            else "thesis eq. 2-12 (vias not counted)")
    lines = [
        f"{pi.cell}: pi elements (kimcoil.model; shield: {'yes' if pi.shield else 'no'}; "
        f"centre tap: {'yes' if pi.centre_tap else 'no'}; res {pi.res}, cap {pi.cap})",
        f"  Ls    {pi.ls_h * 1e9:9.4f} nH    Greenhouse over the drawn segments, leads included (DC)",
        f"  Rs    form: {form}; TC1 {tc1}" + (f"; cross-sections: {n['rs_source']}, "
                                                 f"{n['rs_stretches_direct']} solved directly"
                                                 if pi.rs_form == "kimcoil" else ""),
    ]
    for t in (temp_c, 85.0) if temp_c != 85.0 else (temp_c,):
        lines.append(f"  Rs    {pi.rs(f_hz, t):9.4f} ohm   at {f_hz / 1e9:g} GHz, {t:g} C "
                     f"(DC {pi.rs(0.0, t):.4f} ohm; L there {float(pi.l_series(f_hz, t)) * 1e9:.4f} nH)")
    if pi.rs_form == "kimcoil":
        for lad in pi.ladders:
            if lad.rk:
                lines.append(f"        {lad.layer}: DC {lad.r0:.4f} ohm at 27 C, ladder of {len(lad.rk)} branches, "
                             f"fit error {lad.fit_error:.2%} in R over 0.1 to 20 GHz")
            else:
                v = n.get(f"vias_{lad.layer}", {})
                lines.append(f"        {lad.layer}: {lad.r0:.4f} ohm, {v.get('landings', '?')} path landings, "
                             f"cuts {v.get('cuts', '?')} x {v.get('rpv_ohm', float('nan')):g} ohm (ITF)")
    lines += [
        f"  Cs    {pi.cs_f * 1e15:9.3f} fF    overlap {n['cs_overlap_f'] * 1e15:.3f} fF "
        f"({n['n_crossings']} crossing(s); eq. 2-13 by hand {n['cs_eq213_hand_f'] * 1e15:.3f} fF) "
        f"+ turn to turn {n['cs_turn_f'] * 1e15:.3f} fF ({n['cs_turn_pairs']} pairs, "
        f"centre tap {n['cs_tap_f'] * 1e15:.3f} fF)",
    ]
    if n["shunt_form"] == "kimcoil":
        rings = ", ".join(f"{r:.2f}" for r, _ in n["shunt_rings"])
        lines += [
            f"  Cox   {pi.cox_f * 1e15:9.3f} fF    per port, cross-section solve (kimcoil.shunt) to the "
            + (f"shield ({n['shunt_ground']})" if pi.shield else "silicon's surface")
            + f"; eq. 2-14 {n['cox_eq214_f'] * 1e15:.3f} fF",
            f"        rings r {rings} um (x {n['shunt_k_ring']:.4f}, the layer's path over the rings), "
            f"other layers {n['shunt_cox_other_f'] * 1e15:.3f} fF (both ports); figures: {n['shunt_source']}, "
            f"{n['shunt_solved_directly']} solved directly",
        ]
        if pi.shield:
            lines += [f"  Csub  {pi.csub_f * 1e15:9.3f} fF    per port, shield to substrate",
                      f"  Rsub  {_eng(pi.rsub_ohm, 'ohm'):>12s}  per port, shield to its tie (differential "
                      f"{_eng(n['shield_rsub_diff_ohm'], 'ohm')})"]
        else:
            lumps = "; ".join(f"{f / 1e9:g} GHz {v['csub_f'] * 1e15:.2f} fF, {_eng(v['rsub_ohm'], 'ohm')}"
                              for f, v in sorted(n["shunt_lumps"].items()))
            lines += [f"  Csub  {pi.csub_f * 1e15:9.3f} fF    per port, complex solve at {n['shunt_f_hz'] / 1e9:g} GHz",
                      f"  Rsub  {_eng(pi.rsub_ohm, 'ohm'):>12s}  per port; tie ring at r {n['shunt_r_tie_um']:.2f} um, "
                      f"back side {n['shunt_back']} (disk rho / 4a: {_eng(n['shunt_rsub_disk_ohm'], 'ohm')})",
                      f"        read again: {lumps}"]
    else:
        lines += [
            f"  Cox   {pi.cox_f * 1e15:9.3f} fF    per port, eq. 2-14"
            + (" (to the shield)" if pi.shield else " (to the substrate)"),
            f"  Csub  {pi.csub_f * 1e15:9.3f} fF    per port"
            + (", shield to substrate" if pi.shield else ", eq. 2-16"),
            f"  Rsub  {_eng(pi.rsub_ohm, 'ohm'):>12s}  per port"
            + (f", shield to its tie (differential {_eng(n['shield_rsub_diff_ohm'], 'ohm')})" if pi.shield
               else ", eq. 2-15"),
            f"  substrate: rho {n['rho_si_ohm_m'] * 100:g} ohm cm, er {n['eps_si']:g} ({SPEC_DOC}, "
            f"sec. 2.13 and 1.1); h_eff {n['h_eff_m'] * 1e6:g} um (kimcoil's, d_out / 2)",
        ]
    if pi.deck is not None:
        lines.append(f"  deck  w {pi.deck[0]:g} um, s {pi.deck[1]:g} um, d {pi.deck[2]:g} um, nr_r {pi.deck[3]}")
    return "\n".join(lines)


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m kimcoil.model",
                                 description="Pi elements of a spiral from its geometry record.")
    ap.add_argument("record", help="build/geom/CELL.json")
    ap.add_argument("--shield", action=argparse.BooleanOptionalAction, default=None,
                    help="over the record's shield (default: when the record has one)")
    ap.add_argument("--rs-form", choices=RS_FORMS, default="kimcoil", help="Rs form (default kimcoil)")
    ap.add_argument("--shunt-form", choices=SHUNT_FORMS, default=None,
                    help="shunt form (default: kimcoil with --rs-form kimcoil, eq2-14 with eq2-12)")
    ap.add_argument("--direct", action="store_true",
                    help="kimcoil's Rs from the cross-section solve alone, not from the table (kimcoil.tables)")
    ap.add_argument("--corner", choices=tuple(CORNERS), default="tt", help="res and cap corner (default tt)")
    ap.add_argument("--temp", type=float, default=27.0, help="temperature, C (default 27)")
    ap.add_argument("--s2p", metavar="FILE", help="write the pi's two-port S at 50 ohm, 0.1 to 20 GHz (Touchstone)")
    args = ap.parse_args(argv)
    try:
        rec = load_record(args.record)
        shield = ("shield" in rec["geometry"]) if args.shield is None else args.shield
        pi = pi_elements(rec["geometry"], _stack.load(), cell=rec["cell"], shield=shield,
                         deck=record_deck(rec), rs_form=args.rs_form, corner=args.corner,
                         shunt_form=args.shunt_form, direct=args.direct)
        if args.s2p:
            write_s2p(pi, args.s2p, temp_c=args.temp)
    except KimcoilError as e:
        print(f"kimcoil.model: {e}", file=sys.stderr)
        return 1
    print(report(pi, temp_c=args.temp))
    if args.s2p:
        print(f"wrote {args.s2p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
