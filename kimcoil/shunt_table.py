"""Tabulated shunt solves of kimcoil.shunt: the pi's shunt at the optimiser's speed.

    python -m kimcoil.shunt_table [kimcoil/data/shunt.npz]       (make tables)

kimcoil.shunt.coil_parts and kimcoil.model read, per spiral, few figures that depend on few numbers:

- each turn's C to ground per length in a side of n turns all at one potential (side_c), and the
  coupling of two strips (pair_coupling), over the layer, w, s (or the gap), n, the ground
  (GROUNDS: the silicon's surface or the shield's Metal1) and the cap corner (CAPS): families
  SIDE_N per layer, on W_UM x S_UM;
- the substrate's Z_sub of the band the turns cover (band_z_sub: r_in to r_out over the silicon,
  the tie ring at r_tie, back side open, typical dielectric) over r_out (R_OUT_UM), the band's
  share of r_out, q = (r_out - r_in) / r_out (Q_BAND), and the tie's gap r_tie - r_out (GAP_UM),
  at F_HZ.

Lookup: cubic Lagrange interpolation on four neighbours a dimension, in the logarithm of each
coordinate; Z_sub as the logarithms of G and C of 1 / Z_sub. A point outside a grid, a family not
held or a frequency off F_HZ returns None and is solved directly (kimcoil.shunt), never
extrapolated. The file's head says it is generated and by what; its stack, solver and grid hashes
are checked on load (kimcoil.tables.read): a stale table is refused.
"""

from __future__ import annotations

import inspect
import math
import sys
from pathlib import Path

import numpy as np

from . import fd2d, shunt, tables

COMMAND = "python -m kimcoil.shunt_table"
TABLE_PATH = Path(__file__).resolve().parent / "data" / "shunt.npz"
GROUNDS = (None, "Metal1")
CAPS = ("typ", "bcs", "wcs")
SIDE_N = {"TopMetal2": (1, 2, 3, 4), "TopMetal1": (1, 2)}
W_UM = tuple(float(v) for v in np.round(np.geomspace(2.0, 40.0, 9), 4))
S_UM = tuple(float(v) for v in np.round(np.geomspace(2.0, 20.0, 7), 4))
R_OUT_UM = tuple(float(v) for v in np.round(np.geomspace(15.0, 400.0, 9), 4))
Q_BAND = tuple(float(v) for v in np.round(np.geomspace(0.01, 1.0, 11), 6))
GAP_UM = tuple(float(v) for v in np.round(np.geomspace(3.0, 150.0, 7), 4))
F_HZ = shunt._f_key(shunt.F_SHUNT_HZ, shunt.LUMP_HZ)
BAND_LAYER = "TopMetal2"
_CACHE: dict = {}


def _gname(ground) -> str:
    return "substrate" if ground is None else ground


# --- hashes ----------------------------------------------------------------------------------------

def stack_hash(stack) -> str:
    """The dielectric slabs at each cap corner, the layers' heights and the silicon's figures."""
    layers = sorted({*SIDE_N, *(g for g in GROUNDS if g), "Activ"})
    return tables.sha(repr(([shunt.stack_key(stack, c) for c in CAPS],
                            [(n, stack.conductor(n).z_bottom_um, stack.conductor(n).thickness_um) for n in layers],
                            (shunt.EPS_SI, shunt.RHO_BULK_OHM_M, shunt.RHO_EPI_OHM_M, shunt.EPI_UM, shunt.BULK_UM,
                             shunt.TIE_W_UM))))


def solver_hash() -> str:
    fns = (fd2d.axis, fd2d.Problem.grid, fd2d.Problem.cells, fd2d.Problem.solve, shunt._array, shunt._coil,
           shunt._dielectrics, shunt._silicon, shunt.band_z_sub)
    return tables.sha(repr((shunt.PAIR_GRID, shunt.COIL_GRID, shunt.AIR_UM, shunt.FAR_R_UM))
                      + "".join(inspect.getsource(f) for f in fns))


def grid_hash() -> str:
    return tables.sha(repr((GROUNDS, CAPS, SIDE_N, W_UM, S_UM, R_OUT_UM, Q_BAND, GAP_UM, F_HZ, BAND_LAYER)))


# --- the solves --------------------------------------------------------------------------------------

def _side_task(t):
    layer, ground, cap, n, a, b, w, s = t
    st = _stack()
    z, gz = shunt._array_args(st, layer, w, s, ground, "shunt_table")
    c_g, c_ab, _ = shunt._array(shunt.stack_key(st, cap), z, gz, w, s, n, *shunt.PAIR_GRID)
    return c_g, c_ab


def _band_task(t):
    _i, _j, _k, r_out, q, gap = t
    z = shunt.band_z_sub(_stack(), BAND_LAYER, r_out * (1.0 - q), r_out, r_out + gap, "open", F_HZ)
    return [z[f] for f in F_HZ]


def _stack():
    from . import stack as _st

    if "stack" not in _CACHE:
        _CACHE["stack"] = _st.load()
    return _CACHE["stack"]


def build(jobs: int = 1) -> dict:
    side_tasks = [(layer, g, c, n, a, b, w, s) for layer, ns in SIDE_N.items() for g in GROUNDS for c in CAPS
                  for n in ns for a, w in enumerate(W_UM) for b, s in enumerate(S_UM if n > 1 else S_UM[:1])]
    band_tasks = [(i, j, k, r, q, gp) for i, r in enumerate(R_OUT_UM) for j, q in enumerate(Q_BAND)
                  for k, gp in enumerate(GAP_UM)]
    side = tables.pool_map(jobs, _side_task, side_tasks)
    band = tables.pool_map(jobs, _band_task, band_tasks)
    data = {}
    for (layer, g, c, n, a, b, *_), (c_g, c_ab) in zip(side_tasks, side):
        key = f"side_{layer}_{_gname(g)}_{c}_n{n}"
        arr = data.setdefault(key, np.zeros((n, len(W_UM), len(S_UM))))
        if n == 1:
            arr[:, a, :] = np.asarray(c_g)[:, None]  # one strip: s plays no part
        else:
            arr[:, a, b] = c_g
        if n == 2:
            data.setdefault(f"cab_{layer}_{_gname(g)}_{c}", np.zeros((len(W_UM), len(S_UM))))[a, b] = c_ab
    zsub = np.zeros((len(R_OUT_UM), len(Q_BAND), len(GAP_UM), len(F_HZ)), dtype=complex)
    for (i, j, k, *_), v in zip(band_tasks, band):
        zsub[i, j, k] = v
    data["zsub"] = zsub
    return data


def write(path, stack, jobs: int = 1) -> Path:
    path = Path(path)
    _CACHE["stack"] = stack
    data = build(jobs)
    head = (f"Generated by `{COMMAND} {path.name}` (`make tables`); do not edit. kimcoil.shunt's cartesian side "
            f"and pair solves (C to ground per turn, F/m; coupling, F/m) and the band's Z_sub (ohm, whole coil, "
            f"axisymmetric) on the kit ITF ({stack.path}); grids in w_um, s_um, r_out_um, q_band, gap_um, f_hz.")
    meta = {"head": np.array(head), "stack_hash": np.array(stack_hash(stack)), "solver_hash": np.array(solver_hash()),
            "grid_hash": np.array(grid_hash()), "w_um": np.array(W_UM), "s_um": np.array(S_UM),
            "r_out_um": np.array(R_OUT_UM), "q_band": np.array(Q_BAND), "gap_um": np.array(GAP_UM),
            "f_hz": np.array(F_HZ)}
    return tables.save(path, meta, {k: v.astype(np.complex64 if np.iscomplexobj(v) else np.float32)
                                    for k, v in data.items()})


# --- the lookup ------------------------------------------------------------------------------------------

class ShuntTable:
    def __init__(self, path, stack):
        path = Path(path)
        d = tables.read(path, {"stack": stack_hash(stack), "solver": solver_hash(), "grid": grid_hash()}, ("zsub",))
        self.path, self.head = path, str(d["head"])
        self.side, self.cab = {}, {}
        for layer, ns in SIDE_N.items():
            for g in GROUNDS:
                for c in CAPS:
                    for n in ns:
                        key = f"side_{layer}_{_gname(g)}_{c}_n{n}"
                        if key not in d or d[key].shape != (n, len(W_UM), len(S_UM)):
                            raise tables.TableError(f"{path}: garbled table: {key} missing or of the wrong shape")
                        self.side[(layer, g, c, n)] = d[key].astype(float)
                    key = f"cab_{layer}_{_gname(g)}_{c}"
                    if key not in d:
                        raise tables.TableError(f"{path}: garbled table: no {key!r}")
                    self.cab[(layer, g, c)] = d[key].astype(float)
        z = d["zsub"].astype(complex)
        if z.shape != (len(R_OUT_UM), len(Q_BAND), len(GAP_UM), len(F_HZ)):
            raise tables.TableError(f"{path}: garbled table: zsub of the wrong shape {z.shape}")
        y = 1.0 / z
        if np.any(y.real <= 0) or np.any(y.imag <= 0):
            raise tables.TableError(f"{path}: garbled table: a Z_sub whose admittance is not G + j w C")
        w = 2 * math.pi * np.asarray(F_HZ)
        self.log_g, self.log_c = np.log(y.real), np.log(y.imag / w)
        self.grids = [[math.log(x) for x in v] for v in (W_UM, S_UM, R_OUT_UM, Q_BAND, GAP_UM)]
        self._memo: dict = {}

    def _ws(self, k: int, v: float, snap_grid=None):
        grid = self.grids[k]
        if snap_grid is not None:
            v = tables.snap(v, snap_grid)
        if not v > 0:
            return None
        x = math.log(v)
        if not grid[0] - 1e-9 <= x <= grid[-1] + 1e-9:
            return None
        return tables.weights(grid, x)

    def side_c(self, layer, w_um, s_um, n, ground, cap):
        """Each turn's C to ground per length (F/m) in a side of n turns, or None outside the table."""
        key = ("side", layer, round(w_um, 6), round(s_um, 6), n, ground, cap)
        if key not in self._memo:
            arr = self.side.get((layer, ground, cap, n))
            a = self._ws(0, w_um, W_UM)
            b = self._ws(1, s_um, S_UM) if n > 1 else (np.array([0, 1, 2, 3]), np.array([1.0, 0.0, 0.0, 0.0]))
            if arr is None or a is None or b is None:
                self._memo[key] = None
            else:
                blk = arr[:, a[0]][:, :, b[0]]
                self._memo[key] = tuple(float(v) for v in np.einsum("a,b,kab->k", a[1], b[1], blk))
        return self._memo[key]

    def pair_c(self, layer, w_um, gap_um, ground, cap):
        arr = self.cab.get((layer, ground, cap))
        a, b = self._ws(0, w_um, W_UM), self._ws(1, gap_um, S_UM)
        if arr is None or a is None or b is None:
            return None
        return float(np.einsum("a,b,ab->", a[1], b[1], arr[np.ix_(a[0], b[0])]))

    def strip_c(self, layer, w_um, ground, cap):
        v = self.side_c(layer, w_um, 1.0, 1, ground, cap)
        return None if v is None else v[0]

    def z_sub(self, r_in_um, r_out_um, r_tie_um, f_key):
        """{f: Z_sub} of the band, or None outside the table or off F_HZ."""
        idx = []
        for f in f_key:
            m = [k for k, v in enumerate(F_HZ) if abs(v - f) <= 1e-9 * f]
            if not m:
                return None
            idx.append(m[0])
        ws = [self._ws(2, r_out_um), self._ws(3, (r_out_um - r_in_um) / r_out_um), self._ws(4, r_tie_um - r_out_um)]
        if any(v is None for v in ws):
            return None
        (ia, wa), (ib, wb), (ic, wc) = ws
        out = {}
        for f, k in zip(f_key, idx):
            lg = np.einsum("a,b,c,abc->", wa, wb, wc, self.log_g[np.ix_(ia, ib, ic)][..., k])
            lc = np.einsum("a,b,c,abc->", wa, wb, wc, self.log_c[np.ix_(ia, ib, ic)][..., k])
            out[f] = 1.0 / complex(math.exp(lg), 2 * math.pi * f * math.exp(lc))
        return out


def load(stack, path=None) -> ShuntTable:
    """The table at path (default TABLE_PATH) for this stack; cached."""
    return tables.cached(ShuntTable, TABLE_PATH if path is None else path, stack, stack_hash, _CACHE)


def main(argv=None) -> int:
    return tables.cli(argv, COMMAND, "shunt table (kimcoil.shunt_table)", TABLE_PATH, write)


if __name__ == "__main__":
    sys.exit(main())
