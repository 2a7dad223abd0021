"""Tabulated cross-section solves of kimcoil.xsection: Rs(f) at the optimiser's speed.

    python -m kimcoil.tables [kimcoil/data/xsection.npz]       (make tables)

The solve kimcoil.model's Rs uses (rs_ladders: xsection.strip_extra, each stretch's series Z per
length less its DC value) depends, for a regular side of a spiral, on few numbers: the layer,
w, s, the count n of strips in the side and the strip's place i among them (all w wide, pitch
w + s, one sense), and f. The table holds Z_extra / R_dc' (R_dc' = rho / (w t), the strip's DC
resistance per length) over:

- layers LAYERS (thickness and RPSQ from the kit ITF); families FAMILIES of each layer: a side's
  strips at the places of a regular array, (0, 1, .., n - 1) for n = 1 .. MAX_TURNS
  (kimcoil.geometry), and the sides where one turn of four leaves the stretch, (0, 1, 3) and
  (0, 2, 3); a lead pair (two strips in opposite senses, family ANTI; by symmetry one strip's
  figure serves both); each strip of the family;
- w on W_UM and s on S_UM (geometric grids; the optimiser's bounds lie inside: TM2.a and TM2.b's
  2 um up to W_UM[-1], and the gaps of lead pairs up to S_UM[-1]);
- f on TABLE_HZ: kimcoil.xsection.FIT_HZ (the ladders' fit points) and 1, 2.4 and 5 GHz.

Lookup: cubic Lagrange interpolation on four neighbours in log w and log s. A cross-section that
is not a regular side, a point outside the grid or a frequency off TABLE_HZ is solved directly
(xsection.strip_extra), never extrapolated. The file's head says it is generated and by what; it
carries the hash of the stack's tabulated layers, of the solver's source and of the grid. A table
whose hash differs from the running stack, solver or grid is refused (TableError), not used.
"""

from __future__ import annotations

import bisect
import hashlib
import inspect
import io
import math
import os
import sys
import zipfile
from pathlib import Path

import numpy as np

from . import KimcoilError, xsection
from .geometry import MAX_TURNS

COMMAND = "python -m kimcoil.tables"
TABLE_PATH = Path(__file__).resolve().parent / "data" / "xsection.npz"
LAYERS = ("TopMetal2", "TopMetal1")
W_UM = tuple(float(v) for v in np.round(np.geomspace(2.0, 40.0, 13), 4))
S_UM = tuple(float(v) for v in np.round(np.geomspace(2.0, 50.0, 10), 4))
TABLE_HZ = tuple(sorted(set(xsection.FIT_HZ) | {1.0e9, 2.4e9, 5.0e9}))
ANTI = "anti"  # the family of two strips in opposite senses (a lead pair)
FAMILIES = {"TopMetal2": tuple(tuple(range(n)) for n in range(1, MAX_TURNS + 1)) + ((0, 1, 3), (0, 2, 3), ANTI),
            "TopMetal1": ((0,), (0, 1), ANTI)}


def _fname(fam) -> str:
    return "anti" if fam == ANTI else "p" + "".join(str(k) for k in fam)


def _fsize(fam) -> int:
    return 1 if fam == ANTI else len(fam)
SNAP_UM = 0.02  # a side is regular when each strip lies within this of the regular array: the
# drawing snaps diagonal sides' corners to its 10 nm grid, which moves their offsets by up to 0.01 um
_CACHE: dict = {}


class TableError(KimcoilError):
    """The table is missing, garbled or stale (its stack, solver or grid differs)."""


# --- hashes --------------------------------------------------------------------------------------

def sha(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def stack_hash(stack) -> str:
    """The tabulated layers' thickness and RPSQ (all the solve reads of the stack)."""
    return sha(repr([(n, stack.conductor(n).thickness_um, stack.conductor(n).rpsq_ohm) for n in LAYERS]))


def solver_hash() -> str:
    src = "".join(inspect.getsource(f) for f in (xsection.filaments, xsection.solve_filaments,
                                                  xsection.mean_log_distance, xsection.solve))
    return sha(repr((xsection.NX, xsection.NZ)) + src)


def grid_hash() -> str:
    return sha(repr((LAYERS, W_UM, S_UM, FAMILIES, TABLE_HZ)))


# --- the solves ------------------------------------------------------------------------------------

def side(w_um: float, s_um: float, places, t_um: float) -> list:
    """Strips w wide at the places (0, 1, ..) of an array of pitch w + s (x of each centre, um), as
    xsection.solve takes them; an int n is the places 0 .. n - 1."""
    places = range(places) if isinstance(places, int) else places
    return [(k * (w_um + s_um), w_um, 0.0, t_um) for k in places]


def solve_side(layer_t_um: float, rho_ohm_m: float, w_um: float, s_um: float, places, senses=None) -> np.ndarray:
    """(n, nf) complex: each strip's Z_extra / R_dc' over TABLE_HZ, the side's strips in one sense
    (or in `senses`)."""
    f = np.asarray(TABLE_HZ)
    strips = side(w_um, s_um, places, layer_t_um)
    out = xsection.solve(strips, list(senses or [1.0] * len(strips)), rho_ohm_m, f)
    w = 2 * math.pi * f
    extra = out["z"] - (out["r_dc"][None, :] + 1j * w[:, None] * out["l_dc"][None, :])
    r_dc = rho_ohm_m / (w_um * layer_t_um * 1e-12)
    return (extra / r_dc).T


def build(stack, jobs: int = 1) -> dict:
    """Every solve of the table (module docstring): arrays 'x{layer}_{family}' of shape
    (strips, len(W_UM), len(S_UM), len(TABLE_HZ)) complex."""
    tasks = []
    for layer in LAYERS:
        c = stack.conductor(layer)
        rho = c.rpsq_ohm * c.thickness_um * 1e-6
        for fam in FAMILIES[layer]:
            for a, w in enumerate(W_UM):
                for b, s in enumerate(S_UM if fam != (0,) else S_UM[:1]):
                    tasks.append((layer, fam, a, b, c.thickness_um, rho, w, s))
    res = pool_map(jobs, _task, tasks)
    data = {}
    for (layer, fam, a, b, *_), v in zip(tasks, res):
        key = f"x{layer}_{_fname(fam)}"
        arr = data.setdefault(key, np.zeros((len(v), len(W_UM), len(S_UM), len(TABLE_HZ)), dtype=complex))
        if fam == (0,):
            arr[:, a, :, :] = v[:, None, :]  # one strip: s plays no part
        else:
            arr[:, a, b, :] = v
    return data


def pool_map(jobs: int, fn, tasks: list) -> list:
    """fn over tasks, in `jobs` worker processes (one BLAS thread each) when jobs > 1; results in the
    tasks' order."""
    if jobs <= 1 or len(tasks) <= 1:
        return [fn(t) for t in tasks]
    from concurrent.futures import ProcessPoolExecutor

    with ProcessPoolExecutor(min(jobs, len(tasks)), initializer=one_thread) as ex:
        return list(ex.map(fn, tasks, chunksize=max(1, len(tasks) // (8 * jobs))))


def one_thread():
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    os.environ["OMP_NUM_THREADS"] = "1"


def _task(t):
    _layer, fam, _a, _b, t_um, rho, w, s = t
    if fam == ANTI:
        return solve_side(t_um, rho, w, s, 2, senses=(1.0, -1.0))[:1]  # the mirror gives the other strip
    return solve_side(t_um, rho, w, s, fam)


def write(path, stack, jobs: int = 1) -> Path:
    """Build the table and write it whole (a temporary file renamed over the target)."""
    path = Path(path)
    data = build(stack, jobs)
    head = (f"Generated by `{COMMAND} {path.name}` (`make tables`); do not edit. kimcoil.xsection's solve of a "
            f"regular side (n strips, w, pitch w + s, one sense), Z_extra / R_dc' per strip, for layers "
            f"{', '.join(LAYERS)} of the kit ITF ({stack.path}); grids in w_um, s_um, f_hz.")
    meta = {"head": np.array(head), "stack_hash": np.array(stack_hash(stack)), "solver_hash": np.array(solver_hash()),
            "grid_hash": np.array(grid_hash()), "w_um": np.array(W_UM), "s_um": np.array(S_UM),
            "f_hz": np.array(TABLE_HZ)}
    return save(path, meta, {k: v.astype(np.complex64) for k, v in data.items()})


def save(path, meta: dict, arrays: dict) -> Path:
    """meta and arrays into one compressed .npz, written whole (a temporary file renamed over it)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buf = io.BytesIO()
    np.savez_compressed(buf, **meta, **arrays)
    tmp = path.with_suffix(".tmp.npz")
    tmp.write_bytes(buf.getvalue())
    os.replace(tmp, path)
    return path


# --- the lookup ----------------------------------------------------------------------------------

def read(path, hashes: dict, keys=()) -> dict:
    """The arrays of a generated table at path, its hashes checked against `hashes` (name -> the
    running one's) and `keys` present; TableError names a missing, garbled or stale file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: the table is missing; run `make tables` (or ask for the direct solve: --direct)")
    try:
        with np.load(path, allow_pickle=False) as z:
            d = {k: z[k] for k in z.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as e:
        raise TableError(f"{path}: not a readable table: {e}") from None
    for key in ("head", *(f"{n}_hash" for n in hashes), *keys):
        if key not in d:
            raise TableError(f"{path}: garbled table: no {key!r}")
    for name, want in hashes.items():
        got = str(d[f"{name}_hash"])
        if got != want:
            raise TableError(f"{path}: stale table: its {name} hash {got} is not the running {name}'s {want}; "
                             "run `make tables`")
    for k, v in d.items():
        if v.dtype.kind in "fc" and not np.all(np.isfinite(v)):
            raise TableError(f"{path}: garbled table: {k} holds a non-finite value")
    return d


class Table:
    def __init__(self, path, stack):
        path = Path(path)
        d = read(path, {"stack": stack_hash(stack), "solver": solver_hash(), "grid": grid_hash()},
                 ("w_um", "s_um", "f_hz"))
        self.path, self.head = path, str(d["head"])
        self._memo: dict = {}
        self.lw, self.ls = [math.log(v) for v in W_UM], [math.log(v) for v in S_UM]
        self.x = {}
        for layer in LAYERS:
            for fam in FAMILIES[layer]:
                key = f"x{layer}_{_fname(fam)}"
                if key not in d or d[key].shape != (_fsize(fam), len(W_UM), len(S_UM), len(TABLE_HZ)):
                    raise TableError(f"{path}: garbled table: {key} missing or of the wrong shape")
                self.x[(layer, fam)] = d[key].astype(complex)

    def lookup(self, layer: str, w_um: float, s_um: float | None, fam, i: int, f_idx) -> np.ndarray | None:
        """Z_extra / R_dc' of strip i of family fam (regular()) at TABLE_HZ[f_idx], or None where the
        table does not hold the point."""
        key = (layer, round(w_um, 6), None if s_um is None else round(s_um, 6), fam, i, tuple(f_idx))
        if key not in self._memo:
            self._memo[key] = self._lookup(layer, w_um, s_um, fam, i, list(f_idx))
        return self._memo[key]

    def _lookup(self, layer, w_um, s_um, fam, i, f_idx):
        arr = self.x.get((layer, fam))
        if arr is None or not 0 <= i < arr.shape[0]:
            return None
        w_um = snap(w_um, W_UM)
        s_um = None if s_um is None else snap(s_um, S_UM)
        lw = math.log(w_um)
        if not self.lw[0] - 1e-9 <= lw <= self.lw[-1] + 1e-9:
            return None
        a, wa = weights(self.lw, lw)
        if fam == (0,):
            return np.tensordot(wa, arr[0, a, 0][:, f_idx], axes=1)
        ls = math.log(s_um)
        if not self.ls[0] - 1e-9 <= ls <= self.ls[-1] + 1e-9:
            return None
        b, wb = weights(self.ls, ls)
        block = arr[i][np.ix_(a, b)][:, :, f_idx]
        return np.einsum("a,b,abf->f", wa, wb, block)


def snap(v: float, grid) -> float:
    """v moved onto the grid's end when within SNAP_UM beyond it (the drawing's snapping), else v."""
    if grid[0] - SNAP_UM <= v < grid[0]:
        return grid[0]
    if grid[-1] < v <= grid[-1] + SNAP_UM:
        return grid[-1]
    return v


def weights(grid: np.ndarray, x: float):
    """Four neighbours of x on the grid and their cubic Lagrange weights."""
    k = min(max(bisect.bisect_left(grid, x) - 2, 0), len(grid) - 4)
    g = grid[k:k + 4]
    w = []
    for j in range(4):
        p = 1.0
        for m in range(4):
            if m != j:
                p *= (x - g[m]) / (g[j] - g[m])
        w.append(p)
    return np.arange(k, k + 4), np.array(w)


def load(stack, path=None) -> Table:
    """The table at path (default TABLE_PATH) for this stack; cached."""
    return cached(Table, TABLE_PATH if path is None else path, stack, stack_hash, _CACHE)


def regular(strips, senses, index: int):
    """(w, s, family, i) when the cross-section is a side of the table's kind, else None: equal
    widths; a lead pair (two strips, opposite senses: family ANTI, i 0), or one sense with each strip
    within SNAP_UM of the places of an array of one pitch (family: the places, from 0; s = pitch - w;
    the pitch the least distance between strips). strips: (x centre offset, w) pairs as
    kimcoil.model builds them; i the place of strip `index` among them."""
    w = strips[index][1]
    if any(abs(s[1] - w) > 1e-9 for s in strips):
        return None
    if len(strips) == 2 and senses[0] == -senses[1] != 0:
        gap = abs(strips[1][0] - strips[0][0]) - w
        return (w, gap, ANTI, 0) if gap > 0 else None
    if any(abs(v - senses[index]) > 0 for v in senses):
        return None
    order = sorted(range(len(strips)), key=lambda k: strips[k][0])
    xs = [strips[k][0] for k in order]
    if len(xs) == 1:
        return w, None, (0,), 0  # one strip: s plays no part
    least = min(b - a for a, b in zip(xs, xs[1:]))
    if least <= w:
        return None
    places = [round((x - xs[0]) / least) for x in xs]
    pitch = (xs[-1] - xs[0]) / places[-1]
    if any(abs(x - (xs[0] + k * pitch)) > SNAP_UM for k, x in zip(places, xs)):
        return None
    return w, pitch - w, tuple(places), order.index(index)


def cli(argv, command: str, what: str, default_path, write_fn) -> int:
    """The command line of a table generator: [OUT] [-j N]; write_fn(out, stack, jobs)."""
    import argparse

    from . import stack as _stack

    ap = argparse.ArgumentParser(prog=command, description=f"Write the {what}.")
    ap.add_argument("out", nargs="?", default=str(default_path))
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="worker processes (default: cores)")
    args = ap.parse_args(argv)
    try:
        p = write_fn(args.out, _stack.load(), max(1, args.jobs))
    except KimcoilError as e:
        print(f"{command}: {e}", file=sys.stderr)
        return 1
    print(f"wrote {p} ({p.stat().st_size} bytes)")
    return 0


def cached(cls, path, stack, hash_fn, cache: dict):
    """cls(path, stack), kept in cache under the path, the stack's hash and the file's time."""
    path = Path(path)
    key = (str(path), hash_fn(stack), path.stat().st_mtime_ns if path.is_file() else None)
    if key not in cache:
        cache[key] = cls(path, stack)
    return cache[key]


def main(argv=None) -> int:
    return cli(argv, COMMAND, "cross-section table (kimcoil.tables)", TABLE_PATH, write)


if __name__ == "__main__":
    sys.exit(main())
