"""Post script of the MIM array bench (benches/capbank4_array.sp): bit and parasitic capacitances at 2.4 GHz.

    python -m kimcoil.measure.capbank        (post = "..." of the capbank4_array [[bench]])

Reads, in $SIGNOFF_DIR, the ten binary raw files that the deck writes (kimcoil.extract.read_raw, full
precision), capbank4_array_<d>.raw for each driven port d of PORTS, each one .ac point at 2.4 GHz with
  y_<s>_<d>  the current into the cell at port s with 1 V ac at d and every other port at ac ground: Y(s, d), S
  v(<s>)     the port voltages of that run (1 at d, 0 elsewhere)
for every port s of PORTS (VSS is the bench's ground and no port of Y). From the 10 x 10 nodal Y:
  C(i, j) = -Im(Y(i, j)) / w        between ports i and j
  C(i, VSS) = Im(sum_j Y(i, j)) / w  of port i to VSS (all other ports grounded)
with w = 2 pi 2.4 GHz; Y is taken as (Y + Y^T) / 2 once it has passed the reciprocity check, and a
C(i, VSS) within ROUNDOFF of its row's scale (the solver's round-off) reads 0. Prints, fF:
  c_bit{k}_p_ff, c_bit{k}_n_ff   C(TP, BPk), C(TN, BNk): bit k of each half, k = 0 .. 3
  c_vss_{port}_ff                C(port, VSS) of each of the 10 ports (c_vss_tp_ff, c_vss_bp0_ff, ...)
  c_unit_ff                      C(TP, BP0): bit 0 holds one unit (the figure that the hand check compares)
The MIM's own series resistance (kit cap_cmim: 55 mohm) shifts -Im(Y)/w from C by (w R C)^2, about 3e-8
for a unit; it is not corrected.

No number where there is none (exit 1 with the reason, nothing printed): a missing, garbled or cut raw
file; a file without one of its vectors, with a vector of no port of PORTS, or with a real vector; a
file not of one point at 2.4 GHz; a run whose port voltages are not 1 V at its port and 0 elsewhere;
Y not reciprocal within SYM_REL (a passive R-C network is: |Y(i, j) - Y(j, i)| at most
SYM_REL max(|Y(i, j)|, |Y(j, i)|) + SYM_FLOOR max_k |Y(k, k)|, the floor for entries at the solver's
round-off); a bit capacitance not above zero. Every check is passed before the first line is printed.
"""

from __future__ import annotations

import math
import sys

import numpy as np

from .. import extract as _x
from . import MeasureError, ac_column, print_figures, run_dir

CELL = "capbank4_array"
# the cell's ports in the order of its .subckt line, VSS (the bench's node 0) left out
PORTS = ("tp", "tn", "bp0", "bp1", "bp2", "bp3", "bn0", "bn1", "bn2", "bn3")
BITS = 4
F_HZ = 2.4e9
SYM_REL = 1e-3
SYM_FLOOR = 1e-12  # of the largest |Y(k, k)|: double-precision round-off of the .ac solve is about 1e-15 of it
ROUNDOFF = 1e-12  # of a row's sum |Im Y(i, j)|: C(i, VSS) below it reads 0 (see capacitances)


def raw_name(port: str) -> str:
    return f"{CELL}_{port}.raw"


def read_run(path, drive: str) -> np.ndarray:
    """Y(s, drive) for s in PORTS, from the raw file of the run that drives port `drive`."""
    v = _x.read_raw(path)
    ys = [f"y_{s}_{drive}" for s in PORTS]
    vs = [f"v({s})" for s in PORTS]
    want = ["frequency", *ys, *vs]
    missing = [n for n in want if n not in v]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (the run driving {drive.upper()} holds "
                           f"{', '.join(sorted(v))})")
    extra = sorted(set(v) - set(want))
    if extra:
        raise MeasureError(f"{path}: vector(s) {', '.join(extra)} of no port of {CELL} driven at {drive.upper()} "
                           f"(ports {' '.join(p.upper() for p in PORTS)}): another deck's or cell's file")
    return np.array(ac_column(path, v, PORTS, drive, F_HZ), dtype=complex)


def y_matrix(folder) -> np.ndarray:
    """The 10 x 10 nodal Y at 2.4 GHz, Y[i, j] = Y(PORTS[i], PORTS[j]), from the ten raw files in folder."""
    y = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
    for j, d in enumerate(PORTS):
        y[:, j] = read_run(folder / raw_name(d), d)
    return y


def check_reciprocal(y: np.ndarray, where="Y") -> None:
    """Refuse a Y whose worst pair (i, j) is off by more than SYM_REL (see the module's text)."""
    floor = SYM_FLOOR * float(np.max(np.abs(np.diag(y))))
    worst, pair = -1.0, None
    for i in range(len(y)):
        for j in range(i + 1, len(y)):
            d = abs(y[i, j] - y[j, i])
            bound = SYM_REL * max(abs(y[i, j]), abs(y[j, i])) + floor
            r = d / bound if bound > 0 else (0.0 if d == 0 else math.inf)
            if r > worst:
                worst, pair = r, (i, j)
    if pair is not None and not worst <= 1.0:
        i, j = pair
        a, b = PORTS[i].upper(), PORTS[j].upper()
        rel = abs(y[i, j] - y[j, i]) / max(abs(y[i, j]), abs(y[j, i]), 1e-300)
        raise MeasureError(f"{where}: not reciprocal: Y({a},{b}) = {complex(y[i, j]):.6g} S, Y({b},{a}) = "
                           f"{complex(y[j, i]):.6g} S, {rel:.3g} apart (bound {SYM_REL:g} relative): "
                           "no passive R-C network")


def capacitances(y: np.ndarray, f_hz=F_HZ) -> tuple[np.ndarray, np.ndarray]:
    """(C between ports, F, with a zero diagonal; C of each port to VSS, F) of a reciprocal Y. A row
    sum within ROUNDOFF of its row's sum |Im Y(i, j)| / w is the solver's round-off, not a capacitance,
    and reads 0 (a cell with nothing to VSS gives about 1e-16 of it, +-2e-13 fF)."""
    w = 2 * math.pi * f_hz
    ys = (y + y.T) / 2
    c = -ys.imag / w
    np.fill_diagonal(c, 0.0)
    c0 = ys.sum(axis=1).imag / w
    scale = np.abs(ys.imag).sum(axis=1) / w
    c0 = np.where(np.abs(c0) <= ROUNDOFF * scale, 0.0, c0)
    return c, c0


def measure(folder) -> dict[str, float]:
    y = y_matrix(folder)
    check_reciprocal(y, f"{folder / (CELL + '_*.raw')}")
    c, c0 = capacitances(y)
    ix = {p: k for k, p in enumerate(PORTS)}
    figs: dict[str, float] = {}
    for k in range(BITS):
        for half in ("p", "n"):
            top, bot = f"t{half}", f"b{half}{k}"
            ck = c[ix[top], ix[bot]]
            if not ck > 0:
                raise MeasureError(f"{folder}: C({top.upper()},{bot.upper()}) = {ck * 1e15:.6g} fF, bit {k} of the "
                                   f"{half.upper()} half, is not above zero: no capacitor between its plates")
            figs[f"c_bit{k}_{half}_ff"] = ck * 1e15
    for p in PORTS:
        figs[f"c_vss_{p}_ff"] = c0[ix[p]] * 1e15
    figs["c_unit_ff"] = figs["c_bit0_p_ff"]
    return figs


def main(argv=None, env=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"usage: python -m kimcoil.measure.capbank   (reads $SIGNOFF_DIR/{CELL}_<port>.raw, port "
              f"{' '.join(PORTS)}; takes no argument)", file=sys.stderr)
        return 2
    return print_figures("kimcoil.measure.capbank", lambda: measure(run_dir(env)))


if __name__ == "__main__":
    raise SystemExit(main())
