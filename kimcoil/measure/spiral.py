"""Post script of the spiral benches (benches/sym.sp, sq.sp, oct.sp): self-resonance and Q.

    python -m kimcoil.measure.spiral BENCH        (post = "..." in signoff/spirals.toml [[bench]])

Reads, in $SIGNOFF_DIR, the two binary raw files that the deck writes (kimcoil.extract.read_raw,
full precision), each holding the vector y11 = -i(V) of the one-port drive:
  BENCH_sweep.raw  .ac over the sweep (100 points a decade, 0.1 to 100 GHz in the benches)
  BENCH_2g4.raw    .ac at the one point 2.4 GHz
and prints
  srf_ghz = ...    first resonance: Im(Y11) crossing from negative to positive, linear
                   interpolation between sweep points (kimcoil.extract.srf)
  q_2g4 = ...      Q = -Im(Y11) / Re(Y11) at 2.4 GHz (thesis eq. 3-24, kimcoil.extract.q)
No number where there is none: a missing, garbled or cut raw file, a sweep that starts
capacitive or holds no resonance, a self-resonance at or below 2.4 GHz, a point file not at
2.4 GHz, Im(Y11) there not below zero (capacitive: above self-resonance, no Q) or Re(Y11) not
above zero, or a point file whose Y11 is not the sweep's at 2.4 GHz (within AGREE: another run's
or another cell's file): exit 1 with the reason.
"""

from __future__ import annotations

import math
import sys

import numpy as np

from .. import KimcoilError
from .. import extract as _x
from . import MeasureError, print_figures, run_dir

F_Q_HZ = 2.4e9
VECTOR = "y11"
# |Y11(point) - Y11(sweep at 2.4 GHz)| / |Y11(point)|: the sweep read between its two points around
# 2.4 GHz (real and imaginary parts linear in log f; at 100 points a decade about 1e-4 off, the
# tests' figure) must agree with the point file of the same run
AGREE = 0.01


def _as_y(y11) -> np.ndarray:
    """(nf, 2, 2) with Y11 in place; kimcoil.extract.srf and q read Y11 only."""
    y = np.zeros((len(y11), 2, 2), dtype=complex)
    y[:, 0, 0] = y11
    return y


def read_y11(path) -> tuple[np.ndarray, np.ndarray]:
    """(f Hz, Y11 S) of one .ac raw file holding frequency and y11."""
    v = _x.read_raw(path)
    for name in ("frequency", VECTOR):
        if name not in v:
            raise MeasureError(f"{path}: no vector {name} (holds {', '.join(sorted(v))})")
    f, y11 = np.asarray(v["frequency"], dtype=float), np.asarray(v[VECTOR])
    if not np.iscomplexobj(y11):
        raise MeasureError(f"{path}: {VECTOR} is real; an .ac result is complex")
    return f, y11


def srf_hz(f, y11, where="sweep") -> float:
    """First Im(Y11) crossing from negative to positive (kimcoil.extract.srf)."""
    f = np.asarray(f, dtype=float)
    if len(f) < 2:
        raise MeasureError(f"{where}: {len(f)} frequency point(s); a sweep wants at least 2")
    try:
        return _x.srf(f, _as_y(y11))
    except KimcoilError as e:
        raise MeasureError(f"{where}: {e}") from None


def q_at(f, y11, f_hz=F_Q_HZ, where="point") -> float:
    """Q = -Im(Y11) / Re(Y11) of a one-point file at f_hz."""
    f = np.asarray(f, dtype=float)
    if len(f) != 1 or not np.isclose(f[0], f_hz, rtol=1e-12, atol=0.0):
        raise MeasureError(f"{where}: holds {len(f)} point(s) at {', '.join('%.9g Hz' % x for x in f[:4])}; one at {f_hz:.9g} Hz wanted")
    if not y11[0].imag < 0:
        raise MeasureError(f"{where}: Im(Y11) = {y11[0].imag:.6g} S at {f_hz:.6g} Hz is not inductive (negative): "
                           "above self-resonance, no Q")
    if not y11[0].real > 0:
        raise MeasureError(f"{where}: Re(Y11) = {y11[0].real:.6g} S at {f_hz:.6g} Hz is not above zero: no Q")
    return float(_x.q(_as_y(y11))[0])


def sweep_at(f, y11, f_hz=F_Q_HZ, where="sweep") -> complex:
    """Y11 of a sweep at f_hz: its real and imaginary parts linear in log f between the two sweep
    points around f_hz (a sweep point at f_hz itself is returned as it is)."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= f_hz <= f[-1]:
        raise MeasureError(f"{where}: the sweep {f[0]:.6g} to {f[-1]:.6g} Hz does not hold {f_hz:.6g} Hz")
    k = int(np.searchsorted(f, f_hz))
    if f[k] == f_hz:
        return complex(y11[k])
    t = math.log(f_hz / f[k - 1]) / math.log(f[k] / f[k - 1])
    return complex(y11[k - 1] + t * (y11[k] - y11[k - 1]))


def measure(folder, bench: str) -> dict[str, float]:
    sweep, point = folder / f"{bench}_sweep.raw", folder / f"{bench}_2g4.raw"
    f, y = read_y11(sweep)
    fq, yq = read_y11(point)
    srf = srf_hz(f, y, str(sweep))
    if srf <= F_Q_HZ:
        raise MeasureError(f"{sweep}: self-resonance {srf / 1e9:.6g} GHz, at or below {F_Q_HZ / 1e9:g} GHz: above "
                           "self-resonance at 2.4 GHz, no Q")
    q = q_at(fq, yq, F_Q_HZ, str(point))
    ys = sweep_at(f, y, F_Q_HZ, str(sweep))
    dev = abs(yq[0] - ys) / abs(yq[0])
    if not dev <= AGREE:
        raise MeasureError(f"{point}: Y11 = {complex(yq[0]):.6g} S at 2.4 GHz is {dev:.3%} from the sweep's "
                           f"{ys:.6g} S there (bound {AGREE:.0%}): not the same run's pair of files")
    return {"srf_ghz": srf / 1e9, "q_2g4": q}


def main(argv=None, env=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not argv[0].isidentifier():
        print("usage: python -m kimcoil.measure.spiral BENCH   (reads $SIGNOFF_DIR/BENCH_sweep.raw, BENCH_2g4.raw)",
              file=sys.stderr)
        return 2
    return print_figures(f"kimcoil.measure.spiral {argv[0]}", lambda: measure(run_dir(env), argv[0]))


if __name__ == "__main__":
    raise SystemExit(main())
