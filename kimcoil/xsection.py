"""Series impedance of a spiral's metal from 2-D current solves of its cross-sections
(architecture sec. 6, "Rs(f, T)"; thesis sec. 2-3-1, eq. 2-12, for the skin-effect term it replaces).

This is a lumped model's skin-effect term computed from the kit stack, not a field solver of
the whole coil. Each straight stretch of a spiral segment is taken as an infinitely long
cross-section: the strip itself and the parallel strips of the same layer beside it (the other
turns of its side, the other lead), each strip carrying the path current in its own sense
(+1 or -1; a series path, so every strip carries the same current). Each strip is cut into
filaments across w and t, graded finer at the edges (cosine spacing); the filaments of one
strip share one voltage drop per length. Per length:

    Z_kl = R_k delta_kl + j w L_kl,   R_k = rho / a_k,   L_kl = -(mu0 / 2 pi) <ln r>_kl

where <ln r>_kl is the mean of ln r over the two filaments' rectangles (closed form below,
mean_log_distance). The solve gives each strip's voltage drop V_s under the strip currents;
Re(V_s sense_s) is the strip's series resistance per length, Im(V_s sense_s) / w its series
inductance per length. Only the change of L from its uniform-current (DC) value is used: the
DC partial inductance is Greenhouse's (kimcoil.formulas), and a constant in ln r cancels
because every strip's total current is fixed.

Not counted: conductors of other layers beside the strip, the substrate and the shield as
current returns, the ends and corners of segments (each stretch is a 2-D cross-section over its
length), the far side of the coil.

Units inside: um for geometry, SI for the results (ohm/m, H/m).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import nnls

from . import KimcoilError

MU0 = 4e-7 * math.pi  # H/m

# filaments a strip: across w and across t (cosine-graded edges); the convergence test holds
# R at 20 GHz within 1 % of a doubled grid (tests/test_xsection.py)
NX = 12
NZ = 6
FAR = 8.0  # pairs farther apart than FAR x their largest side use ln(centre distance)


class XsectionError(KimcoilError):
    """A cross-section or a ladder the solver can't use; the message names the figure."""


# --- mean of ln r over two rectangles ----------------------------------------------------------

def _f4(x, y):
    """F(x, y) with d^4 F / dx^2 dy^2 = ln sqrt(x^2 + y^2) (even in x and y):

        F = (x^2 y^2 / 4 - (x^4 + y^4) / 24) ln r + x^3 y atan(y / x) / 6 + x y^3 atan(x / y) / 6
            - 25 x^2 y^2 / 48
    """
    x = np.abs(np.asarray(x, dtype=float))
    y = np.abs(np.asarray(y, dtype=float))
    r2 = x * x + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        lnr = np.where(r2 > 0.0, 0.5 * np.log(np.where(r2 > 0.0, r2, 1.0)), 0.0)
        ay = np.where(x > 0.0, np.arctan(np.where(x > 0.0, y / np.where(x > 0.0, x, 1.0), 0.0)), 0.0)
        ax = np.where(y > 0.0, np.arctan(np.where(y > 0.0, x / np.where(y > 0.0, y, 1.0), 0.0)), 0.0)
    x2, y2 = x * x, y * y
    return ((x2 * y2 / 4.0 - (x2 * x2 + y2 * y2) / 24.0) * lnr + x2 * x * y * ay / 6.0
            + x * y2 * y * ax / 6.0 - 25.0 * x2 * y2 / 48.0)


def mean_log_distance(a, b):
    """<ln r> (r in um) between rectangles a and b, each (x0, x1, z0, z1) arrays (um), broadcast.

    Closed form: the four-fold integral of ln r is the double difference of _f4 over the
    corner separations, divided by both areas. Pairs farther apart than FAR x their largest
    side take ln of the centre distance (error under 0.1 %).
    """
    arrs = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (*a, *b)))
    shape = arrs[0].shape
    ax0, ax1, az0, az1, bx0, bx1, bz0, bz1 = (v.ravel() for v in arrs)
    area = (ax1 - ax0) * (az1 - az0) * (bx1 - bx0) * (bz1 - bz0)
    dist = np.hypot(0.5 * (bx0 + bx1 - ax0 - ax1), 0.5 * (bz0 + bz1 - az0 - az1))
    size = np.maximum.reduce([ax1 - ax0, az1 - az0, bx1 - bx0, bz1 - bz0])
    near = dist < FAR * size
    out = np.log(np.where(near, 1.0, dist))
    if np.any(near):
        p0, p1, q0, q1, r0, r1, s0, s1 = (v[near] for v in (ax0, ax1, az0, az1, bx0, bx1, bz0, bz1))
        xs = ((r1 - p0, 1.0), (r1 - p1, -1.0), (r0 - p0, -1.0), (r0 - p1, 1.0))
        zs = ((s1 - q0, 1.0), (s1 - q1, -1.0), (s0 - q0, -1.0), (s0 - q1, 1.0))
        tot = np.zeros(len(p0))
        for xv, sx in xs:
            for zv, sz in zs:
                tot += sx * sz * _f4(xv, zv)
        out[near] = tot / area[near]
    return out.reshape(shape)


# --- filaments -----------------------------------------------------------------------------------

def _graded(lo: float, hi: float, n: int) -> np.ndarray:
    """n + 1 cell edges from lo to hi, cosine-graded (finest at both ends)."""
    k = np.arange(n + 1)
    return lo + (hi - lo) * 0.5 * (1.0 - np.cos(math.pi * k / n))


def filaments(strips, nx: int = NX, nz: int = NZ):
    """Rectangles (x0, x1, z0, z1) of every filament and the strip index of each.

    strips: sequence of (x_centre, width, z_bottom, thickness) in um.
    """
    rects, owner = [], []
    for s, (xc, w, zb, t) in enumerate(strips):
        if not (w > 0.0 and t > 0.0):
            raise XsectionError(f"strip {s}: width {w!r} um and thickness {t!r} um must be above zero")
        xe = _graded(xc - w / 2, xc + w / 2, nx)
        ze = _graded(zb, zb + t, nz)
        for i in range(nx):
            for j in range(nz):
                rects.append((xe[i], xe[i + 1], ze[j], ze[j + 1]))
                owner.append(s)
    r = np.array(rects)
    return (r[:, 0], r[:, 1], r[:, 2], r[:, 3]), np.array(owner)


def _check_overlap(strips) -> None:
    for i in range(len(strips)):
        for j in range(i + 1, len(strips)):
            (xa, wa, za, ta), (xb, wb, zb, tb) = strips[i], strips[j]
            if abs(xa - xb) < (wa + wb) / 2 and za < zb + tb and zb < za + ta:
                raise XsectionError(f"strips {i} and {j} overlap ({strips[i]} and {strips[j]} um)")


# --- the solve -----------------------------------------------------------------------------------

def solve(strips, senses, rho_ohm_m: float, f_hz, nx: int = NX, nz: int = NZ):
    """Per-length series impedance of each strip of one cross-section.

    strips: (x_centre, width, z_bottom, thickness) um each; senses: +1 / -1 (0: a conductor that
    carries no net current, eddy currents only); rho_ohm_m: resistivity; f_hz: frequencies > 0.
    Returns dict: f_hz, z (nf, m) complex ohm/m: Z_s = V_s sense_s (0 for sense 0),
    r_dc (m,) ohm/m, l_dc (m,) H/m (uniform current), n_filaments.
    """
    strips = [tuple(float(v) for v in s) for s in strips]
    senses = np.asarray(senses, dtype=float)
    if not strips:
        raise XsectionError("no strip in the cross-section")
    if len(senses) != len(strips):
        raise XsectionError(f"{len(strips)} strips but {len(senses)} senses")
    if not np.all(np.isin(senses, (-1.0, 0.0, 1.0))):
        raise XsectionError(f"senses {senses.tolist()} are not +1, -1 or 0")
    if not (isinstance(rho_ohm_m, (int, float)) and math.isfinite(rho_ohm_m) and rho_ohm_m > 0.0):
        raise XsectionError(f"resistivity {rho_ohm_m!r} ohm m must be above zero")
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if np.any(~np.isfinite(f)) or np.any(f <= 0.0):
        raise XsectionError(f"frequencies must be finite and above zero, not {f_hz!r}")
    _check_overlap(strips)
    rects, owner = filaments(strips, nx, nz)
    return solve_filaments(rects, owner, senses, rho_ohm_m, f)


def solve_filaments(rects, owner, senses, rho_ohm_m: float, f_hz):
    """The solve of solve() on given filaments: rects (x0, x1, z0, z1) arrays in um, owner the
    conductor index of each (0 .. m-1), senses one per conductor."""
    x0, x1, z0, z1 = (np.asarray(v, dtype=float) for v in rects)
    owner = np.asarray(owner, dtype=int)
    senses = np.asarray(senses, dtype=float)
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    n, m = len(owner), len(senses)
    if set(owner.tolist()) != set(range(m)):
        raise XsectionError(f"filament owners {sorted(set(owner.tolist()))} are not the conductors 0..{m - 1}")
    area_m2 = (x1 - x0) * (z1 - z0) * 1e-12
    lnr = mean_log_distance((x0[:, None], x1[:, None], z0[:, None], z1[:, None]),
                            (x0[None, :], x1[None, :], z0[None, :], z1[None, :]))
    lmat = -(MU0 / (2 * math.pi)) * lnr  # H/m, up to a constant
    r = rho_ohm_m / area_m2  # ohm/m
    b = np.zeros((n, m))
    b[np.arange(n), owner] = 1.0
    # DC: uniform current in each strip, area-weighted
    a_s = np.array([area_m2[owner == s].sum() for s in range(m)])
    u = b * (area_m2 / a_s[owner])[:, None]  # (n, m): filament share of its strip's current
    r_dc = rho_ohm_m / a_s
    l_strip = u.T @ lmat @ u  # (m, m)
    l_dc = np.array([senses[s] * (l_strip[s] @ senses) for s in range(m)])
    # Z = R + j w L = R^1/2 (I + j w S) R^1/2 with S = R^-1/2 L R^-1/2 = Q diag(lam) Q^T (real,
    # symmetric): one eigendecomposition serves every frequency, B^T Z^-1 B = P diag(1/(1 + j w lam)) P^T
    d = 1.0 / np.sqrt(r)
    lam, q = np.linalg.eigh(d[:, None] * lmat * d[None, :])
    p = (b * d[:, None]).T @ q  # (m, n)
    z = np.empty((len(f), m), dtype=complex)
    for k, fk in enumerate(f):
        ys = (p / (1.0 + 1j * 2 * math.pi * fk * lam)) @ p.T
        v = np.linalg.solve(ys, senses.astype(complex))
        z[k] = v * senses
    return {"f_hz": f, "z": z, "r_dc": r_dc, "l_dc": l_dc * np.abs(senses), "n_filaments": n}


@lru_cache(maxsize=4096)
def _solve_cached(key, rho_ohm_m: float, f_key: tuple, nx: int, nz: int):
    strips, senses = key
    out = solve(list(strips), list(senses), rho_ohm_m, np.array(f_key), nx, nz)
    return out["z"], out["r_dc"], out["l_dc"]


def strip_extra(strips, senses, index: int, rho_ohm_m: float, f_hz, nx: int = NX, nz: int = NZ):
    """(nf,) complex ohm/m: strip `index`'s series Z per length less its DC value
    (R_dc + j w L_dc): the skin, edge and proximity term. Cached on the rounded cross-section."""
    # the cross-section relative to the strip, and its mirror image about the strip's centre,
    # give one solve: the key is the lesser of the two
    x_ref = strips[index][0]

    def canon(sign):
        rel = [((strips[k][0] - x_ref) * sign, *strips[k][1:]) for k in range(len(strips))]
        order = sorted(range(len(strips)), key=lambda k: (round(rel[k][0], 4), k))
        key = (tuple(tuple(round(v, 4) for v in rel[k]) for k in order), tuple(float(senses[k]) for k in order))
        return key, order

    key, order = min(canon(1.0), canon(-1.0))
    f_key = tuple(float(v) for v in np.atleast_1d(f_hz))
    z, r_dc, l_dc = _solve_cached(key, float(rho_ohm_m), f_key, nx, nz)
    j = order.index(index)
    w = 2 * math.pi * np.array(f_key)
    return z[:, j] - (r_dc[j] + 1j * w * l_dc[j])


# --- R-L ladder ---------------------------------------------------------------------------------

def log_grid(lo_hz: float, hi_hz: float, n: int) -> tuple:
    """n points from lo_hz to hi_hz, evenly spaced in log f. The power is the C library's (Python's
    **), not numpy's: on one host (an AMD EPYC with AVX-512) numpy's vector power put one point of
    FIT_HZ one ulp off the C library's (6555451794.530389 against 6555451794.53039 Hz), and FIT_HZ
    is hashed into the committed Rs table (kimcoil.tables.grid_hash)."""
    return tuple(10.0 ** float(e) for e in np.linspace(math.log10(lo_hz), math.log10(hi_hz), n))


# poles of every ladder: 3 a decade from 10 MHz to 200 GHz (one set for every spiral, so a
# series library holds one topology); fit points: 8 a decade, 0.1 to 20 GHz
POLES_HZ = log_grid(1e7, 2e11, 14)
FIT_HZ = log_grid(1e8, 2e10, 20)
FIT_TOL = 0.01  # largest relative error of R(f) over FIT_HZ; a worse fit is an error
R_FLOOR = 1e-6  # ohm: in a series library, a branch that one cell leaves empty (R_k = 0) and another
# uses keeps this R for the first (its L = R / w_k): a near short


@dataclass(frozen=True)
class Ladder:
    """Series R-L ladder of one conductor part at 27 C and the corner's sheet resistance:

        Z(f) = r0 + sum_k (R_k || j w L_k) - j w sum_k L_k,   L_k = R_k / (2 pi f_k)

    The - j w sum L_k is carried by the series inductor (Ls - sum L_k), so the ladder adds no
    inductance at DC. Every R scales with rho: Z(f; k rho) = k Z(f / k; rho), exact for the
    current diffusion the solve models, so temperature and corner scale the R's alone.
    """

    layer: str
    r0: float  # ohm, DC resistance
    rk: tuple  # ohm, branch resistances
    fk: tuple  # Hz, branch corner frequencies R_k / (2 pi L_k)
    tc1: float  # 1/K
    fit_error: float = 0.0  # largest |R_fit / R_solve - 1| over FIT_HZ
    k_bcs: float = 1.0  # R factor at the res corner bcs (least sheet resistance)
    k_wcs: float = 1.0  # R factor at the res corner wcs (greatest sheet resistance)

    def k_res(self, res: str) -> float:
        """R factor of the res corner typ, bcs or wcs."""
        try:
            return {"typ": 1.0, "bcs": self.k_bcs, "wcs": self.k_wcs}[res]
        except KeyError:
            raise XsectionError(f"{self.layer}: res corner {res!r} is not typ, bcs or wcs") from None

    @property
    def lk(self) -> tuple:
        return tuple(r / (2 * math.pi * f) for r, f in zip(self.rk, self.fk))

    def branches(self) -> list[tuple[float, float]]:
        """(R_k, L_k) of the branches the fit uses (R_k above zero)."""
        return [(r, lk) for r, lk in zip(self.rk, self.lk) if r > 0.0]

    def scale(self, temp_c: float, k_res: float = 1.0) -> float:
        return k_res * (1.0 + self.tc1 * (temp_c - 27.0))

    def z_extra(self, f_hz, temp_c: float = 27.0, k_res: float = 1.0):
        """Z(f) of the ladder (ohm, complex): R(f) and the inductance change from DC."""
        f = np.asarray(f_hz, dtype=float)
        k = self.scale(temp_c, k_res)
        out = np.full(f.shape, k * self.r0, dtype=complex)
        for r, fk in zip(self.rk, self.fk):
            x = f / (k * fk)
            out = out + k * r * (1j * x) ** 2 * -1.0 / (1.0 + 1j * x)
        return out


def ladder_basis(f_hz, poles_hz=POLES_HZ):
    """(nf, K) complex: branch k's contribution per ohm of R_k, less its DC inductance."""
    f = np.asarray(f_hz, dtype=float)[:, None]
    x = f / np.asarray(poles_hz)[None, :]
    return x * x / (1.0 + 1j * x)


def fit_ladder(layer: str, r0: float, extra, f_hz=FIT_HZ, tc1: float = 0.0, poles_hz=POLES_HZ,
               k_bcs: float = 1.0, k_wcs: float = 1.0) -> Ladder:
    """Ladder whose Z matches r0 + extra(f) at f_hz: non-negative R_k by NNLS on R and X, each
    relative to R(f) = r0 + Re(extra). A fit worse than FIT_TOL in R is an XsectionError."""
    f = np.asarray(f_hz, dtype=float)
    extra = np.asarray(extra, dtype=complex)
    if extra.shape != f.shape:
        raise XsectionError(f"{layer}: {extra.shape} impedances for {f.shape} frequencies")
    if not (math.isfinite(r0) and r0 > 0.0):
        raise XsectionError(f"{layer}: DC resistance {r0!r} ohm must be above zero")
    rt = r0 + extra.real
    if np.any(rt <= 0.0) or np.any(~np.isfinite(extra)):
        raise XsectionError(f"{layer}: the solve's R(f) is not above zero and finite")
    basis = ladder_basis(f, poles_hz) / rt[:, None]
    a = np.vstack([basis.real, basis.imag])
    b = np.concatenate([extra.real / rt, extra.imag / rt])
    rk, _ = nnls(a, b, maxiter=50 * a.shape[1])
    lad = Ladder(layer, float(r0), tuple(float(v) for v in rk), tuple(float(v) for v in poles_hz), float(tc1))
    err = float(np.max(np.abs(lad.z_extra(f).real / rt - 1.0)))
    if err > FIT_TOL:
        raise XsectionError(f"{layer}: ladder fit error {err:.3%} in R over {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz "
                            f"(at most {FIT_TOL:.0%})")
    return Ladder(layer, float(r0), lad.rk, lad.fk, float(tc1), err, float(k_bcs), float(k_wcs))
