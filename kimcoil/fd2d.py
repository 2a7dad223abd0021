"""2-D finite-volume solve of div(eps* grad phi) = 0: the cross-section's C and G (architecture sec. 6).

Why finite differences and not the method of moments: the cross-section holds nine ITF slices
of four permittivities (kit ITF, sg13g2_typ.itf), the lossy silicon with its epi layer, a tie
ring and a back side; a box-integration stencil on a graded grid takes each of these as cell
data and needs one sparse solve, where the method of moments would need the Green's function
of the layered, lossy medium.

Grid: a tensor grid of nodes (x, z), graded from `h_min` at every break (a conductor edge, a
slice boundary) by `ratio` a step (axis()). Material: one complex relative permittivity a
cell, eps_r - j sigma / (w eps0). Conductors: rectangles whose nodes are held at a potential;
the outer boundary is insulating (zero normal flux) unless a conductor lies on it.
Geometry: "cartesian" (x, z): results per metre of length; "axisymmetric" (r, z), r = x >= 0,
the solve of a body of revolution: results for the whole ring. Coordinates in um.

Result: the Maxwell matrix K (F/m or F; complex where a cell conducts): K[i, j] the charge on
conductor i with conductor j at 1 V and the others at 0; each conductor's C to ground is its
row sum, the coupling between i and j is -K[i, j]. The admittance is j w K.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from kimcoil import KimcoilError

EPS0 = 8.8541878128e-12  # F/m
GEOMETRIES = ("cartesian", "axisymmetric")
_TOL = 1e-9  # um


class FieldError(KimcoilError):
    """A cross-section that cannot be solved: bad geometry, no grid, a singular system."""


def axis(breaks, h_min: float, ratio: float = 1.3) -> np.ndarray:
    """Nodes on [min(breaks), max(breaks)] holding every break, graded from at most h_min at each
    break by `ratio` a step to the middle of each interval (the steps scaled down to end there)."""
    if not h_min > 0.0 or not ratio >= 1.0:
        raise FieldError(f"axis: h_min = {h_min!r}, ratio = {ratio!r}: need h_min > 0, ratio >= 1")
    b = np.unique(np.round(np.asarray(breaks, dtype=float), 9))
    if b.size < 2:
        raise FieldError(f"axis: needs two distinct breaks, has {b.tolist()}")
    out = [b[0]]
    for a, c in zip(b[:-1], b[1:]):
        half = 0.5 * (c - a)
        # the fewest steps h_min, h_min ratio, ... that reach the middle, scaled down to end there
        steps, h = [], h_min
        while sum(steps) < half:
            steps.append(h)
            h *= ratio
        t = np.cumsum(steps) * (half / sum(steps))
        left = list(a + t[:-1])
        out += left + [a + half] + [c - v for v in reversed(t[:-1])] + [c]
    return np.unique(np.asarray(out))
    return np.asarray(out)


@dataclass(frozen=True)
class Rect:
    """An axis-aligned box (um): x0 <= x1, z0 <= z1 (a conductor may be a line or a point)."""

    x0: float
    x1: float
    z0: float
    z1: float

    def check(self, what: str) -> None:
        v = (self.x0, self.x1, self.z0, self.z1)
        if not all(isinstance(t, (int, float)) and math.isfinite(t) for t in v):
            raise FieldError(f"{what}: box {v} is not four finite numbers")
        if not (self.x1 >= self.x0 and self.z1 >= self.z0):
            raise FieldError(f"{what}: box {v} is reversed (need x1 >= x0, z1 >= z0)")


@dataclass(frozen=True)
class Slab:
    """A material slab over z0..z1 and x0..x1 (um): relative permittivity, conductivity S/m."""

    z0: float
    z1: float
    er: float
    sigma: float = 0.0
    x0: float = -math.inf
    x1: float = math.inf


class Problem:
    """One cross-section: material slabs (later slabs override earlier ones), conductors by name,
    the extent of the domain and the grid controls."""

    def __init__(self, geometry: str, x_lim: tuple[float, float], z_lim: tuple[float, float],
                 h_min: float, ratio: float = 1.3):
        if geometry not in GEOMETRIES:
            raise FieldError(f"geometry {geometry!r} is not one of {', '.join(GEOMETRIES)}")
        if geometry == "axisymmetric" and x_lim[0] != 0.0:
            raise FieldError(f"axisymmetric: the domain starts on the axis, r = 0, not {x_lim[0]!r}")
        if not (x_lim[1] > x_lim[0] and z_lim[1] > z_lim[0]):
            raise FieldError(f"empty domain x {x_lim}, z {z_lim}")
        self.geometry, self.x_lim, self.z_lim = geometry, tuple(x_lim), tuple(z_lim)
        self.h_min, self.ratio = h_min, ratio
        self.slabs: list[Slab] = []
        self.conductors: dict[str, list[Rect]] = {}
        self.extra_x: list[float] = []
        self.extra_z: list[float] = []

    def slab(self, z0, z1, er, sigma=0.0, x0=-math.inf, x1=math.inf) -> None:
        if not (er > 0.0 and sigma >= 0.0 and z1 > z0):
            raise FieldError(f"slab z {z0!r}..{z1!r}: er = {er!r}, sigma = {sigma!r} (need er > 0, sigma >= 0, z1 > z0)")
        self.slabs.append(Slab(z0, z1, er, sigma, x0, x1))

    def conductor(self, name: str, rect: Rect) -> None:
        rect.check(f"conductor {name!r}")
        lo, hi = self.x_lim, self.z_lim
        if rect.x0 < lo[0] - _TOL or rect.x1 > lo[1] + _TOL or rect.z0 < hi[0] - _TOL or rect.z1 > hi[1] + _TOL:
            raise FieldError(f"conductor {name!r}: box {rect} leaves the domain x {lo}, z {hi}")
        self.conductors.setdefault(name, []).append(rect)

    # --- grid and materials -------------------------------------------------------------

    def grid(self) -> tuple[np.ndarray, np.ndarray]:
        xb = [*self.x_lim, *self.extra_x]
        zb = [*self.z_lim, *self.extra_z]
        for rects in self.conductors.values():
            for r in rects:
                xb += [r.x0, r.x1]
                zb += [r.z0, r.z1]
        for s in self.slabs:
            zb += [z for z in (s.z0, s.z1) if self.z_lim[0] < z < self.z_lim[1]]
            xb += [x for x in (s.x0, s.x1) if self.x_lim[0] < x < self.x_lim[1]]
        return axis(xb, self.h_min, self.ratio), axis(zb, self.h_min, self.ratio)

    def cells(self, x: np.ndarray, z: np.ndarray, omega: float) -> np.ndarray:
        """Complex relative permittivity of each cell, shape (nx - 1, nz - 1)."""
        xc, zc = 0.5 * (x[1:] + x[:-1]), 0.5 * (z[1:] + z[:-1])
        eps = np.full((xc.size, zc.size), np.nan, dtype=complex)
        for s in self.slabs:
            ix = (xc > s.x0) & (xc < s.x1)
            iz = (zc > s.z0) & (zc < s.z1)
            val = complex(s.er, 0.0)
            if s.sigma > 0.0:
                if omega <= 0.0:
                    raise FieldError("a conducting slab needs a frequency > 0 (omega)")
                val = complex(s.er, -s.sigma / (omega * EPS0))
            eps[np.ix_(ix, iz)] = val
        if np.isnan(eps.real).any():
            i, j = np.argwhere(np.isnan(eps.real))[0]
            raise FieldError(f"no material at x = {xc[i]:g}, z = {zc[j]:g} um: the slabs leave a gap")
        return eps

    # --- the solve ------------------------------------------------------------------------

    def solve(self, omega: float = 0.0) -> "Solution":
        if not self.conductors:
            raise FieldError("no conductor: nothing to solve for")
        x, z = self.grid()
        nx, nz = x.size, z.size
        eps = self.cells(x, z, omega)
        dx, dz = np.diff(x), np.diff(z)
        if self.geometry == "cartesian":
            wr = np.ones(nx - 1)  # radial-face weight of each x-edge
            aL = np.concatenate(([0.0], dx / 2))  # half-cell widths left and right of each node
            aR = np.concatenate((dx / 2, [0.0]))
            scale = 1.0  # coefficients are per metre: eps0 x (um / um)
        else:
            xm = 0.5 * (x[1:] + x[:-1])
            wr = 2 * math.pi * xm
            aL = np.concatenate(([0.0], math.pi * (x[1:] ** 2 - xm ** 2)))
            aR = np.concatenate((math.pi * (xm ** 2 - x[:-1] ** 2), [0.0]))
            scale = 1e-6  # coefficients in um: to metres
        # x-edges (i, j)-(i+1, j): the cells below (j-1) and above (j) share the face
        ez = np.zeros((nx - 1, nz), dtype=complex)
        ez[:, 1:] += eps * (dz / 2)[None, :]
        ez[:, :-1] += eps * (dz / 2)[None, :]
        cx = ez * (wr / dx)[:, None]
        # z-edges (i, j)-(i, j+1): the cells left (i-1) and right (i)
        cz = np.zeros((nx, nz - 1), dtype=complex)
        cz[1:, :] += eps * aL[1:, None]
        cz[:-1, :] += eps * aR[:-1, None]
        cz = cz / dz[None, :]
        idx = np.arange(nx * nz).reshape(nx, nz)
        rows = np.concatenate((idx[:-1, :].ravel(), idx[:, :-1].ravel()))
        cols = np.concatenate((idx[1:, :].ravel(), idx[:, 1:].ravel()))
        vals = np.concatenate((cx.ravel(), cz.ravel()))
        n = nx * nz
        off = sp.coo_matrix((-vals, (rows, cols)), shape=(n, n))
        A = (off + off.T).tocsr()
        A = A - sp.diags(np.asarray(A.sum(axis=1)).ravel())
        # conductor nodes
        names = list(self.conductors)
        owner = np.full(n, -1)
        for k, name in enumerate(names):
            for r in self.conductors[name]:
                ix = np.nonzero((x >= r.x0 - _TOL) & (x <= r.x1 + _TOL))[0]
                iz = np.nonzero((z >= r.z0 - _TOL) & (z <= r.z1 + _TOL))[0]
                if ix.size == 0 or iz.size == 0:
                    raise FieldError(f"conductor {name!r}: box {r} holds no grid node")
                nodes = idx[np.ix_(ix, iz)].ravel()
                clash = owner[nodes][(owner[nodes] >= 0) & (owner[nodes] != k)]
                if clash.size:
                    raise FieldError(f"conductors {name!r} and {names[clash[0]]!r} touch: one node, two potentials")
                owner[nodes] = k
        free = np.nonzero(owner < 0)[0]
        fixed = np.nonzero(owner >= 0)[0]
        B = np.zeros((fixed.size, len(names)))
        B[np.arange(fixed.size), owner[fixed]] = 1.0
        if not np.any(eps.imag):
            A = A.real.astype(float).tocsr()
        A.sort_indices()
        Aff = sp.csc_matrix(A[free][:, free])
        Afc = A[free][:, fixed]
        try:
            lu = spla.splu(Aff)
            phi_f = lu.solve(np.asarray(-(Afc @ B)))
        except RuntimeError as e:  # a floating region with no path to any conductor
            raise FieldError(f"the cross-section's system is singular ({e}): a region reaches no conductor") from None
        if not np.all(np.isfinite(phi_f)):
            raise FieldError("the cross-section's solve gave non-finite potentials")
        phi = np.zeros((n, len(names)), dtype=phi_f.dtype)
        phi[free] = phi_f
        phi[fixed] = B
        q = A[fixed] @ phi  # charge at each conductor node, each excitation
        K = np.zeros((len(names), len(names)), dtype=q.dtype)
        for k in range(len(names)):
            K[k] = q[owner[fixed] == k].sum(axis=0)
        return Solution(names, EPS0 * scale * K, x, z, omega)


@dataclass(frozen=True)
class Solution:
    names: list
    K: np.ndarray  # Maxwell matrix, F/m (cartesian) or F (axisymmetric), complex where lossy
    x: np.ndarray
    z: np.ndarray
    omega: float

    def index(self, name: str) -> int:
        try:
            return self.names.index(name)
        except ValueError:
            raise FieldError(f"no conductor {name!r}; the solve holds {', '.join(self.names)}") from None

    def to_ground(self, name: str, ground: str) -> complex:
        """C (or the complex K) of `name` to the conductor `ground`: -K[name, ground]."""
        return -self.K[self.index(name), self.index(ground)]

    def group(self, names, ground: str) -> complex:
        """The group `names` held at one potential: its C (complex K) to `ground`."""
        g = self.index(ground)
        return -sum(self.K[self.index(n), g] for n in names)

    def admittance(self, names, ground: str) -> complex:
        """j w K of the group to `ground`, S (per metre in cartesian)."""
        if self.omega <= 0.0:
            raise FieldError("an admittance needs the solve's frequency")
        return 1j * self.omega * self.group(names, ground)

    @property
    def nodes(self) -> int:
        return self.x.size * self.z.size
