"""Post script of the switched bank's bench (benches/bank.sp): each code's differential C and Q at 2.4 GHz, the DNL.

    python -m kimcoil.measure.bank        (post = "..." of the bank [[bench]]; the figure bank.dnl_lsb of
                                           the row bank_dnl, signoff/primitives.limits.toml)

Reads, in $SIGNOFF_DIR, the 32 binary raw files that the deck writes (kimcoil.extract.read_raw, full
precision), bank_<n>_<d>.raw for each code n = 0 .. 15 and driven port d = tp, tn, each one .ac point at
2.4 GHz with
  y_<s>_<d>         the current into the cell at port s (tp, tn) with 1 V ac at d, the other port at ac
                    ground: Y(s, d), S
  v(tp), v(tn)      the port voltages of that run (1 at d, 0 at the other)
  vdc_b0 .. vdc_b3  the gates' dc voltages of the run's code, V; vdc_sup the supply, V
Code n has gate Bk at the supply when bit k of n is 1, at 0 V when it is 0 (each within GATE_TOL).
From the 2 x 2 nodal Y of code n (reciprocal within SYM_REL, as capbank's check):
  Y_d = (Y(tp,tp) - Y(tp,tn) - Y(tn,tp) + Y(tn,tn)) / 4     the bank across TP-TN driven in antiphase
  C(n) = Im(Y_d) / w,  Q(n) = Im(Y_d) / Re(Y_d),  w = 2 pi 2.4 GHz
C is the parallel-equivalent capacitance at 2.4 GHz, as the tank sees it: the switch's on resistance
and the MIM's series resistance are in it (no correction, no fit, no FFT: one .ac point).
Prints:
  c_code<n>_ff, q_code<n>   n = 0 .. 15, fF and 1
  c_ratio                    C(15) / C(0)
  min_step_ff                the least of C(n+1) - C(n), n = 0 .. 14 (negative when not monotonic)
  lsb_ff                     the mean step (C(15) - C(0)) / 15
  dnl_lsb                    max over n = 0 .. 14 of |(C(n+1) - C(n)) / lsb - 1|
  dnl_code                   the n of that step (C(n) to C(n+1)); the first where two are equal
  monotonic                  1 when every step is above zero, else 0

No number where there is none (exit 1 with the reason, nothing printed): a missing, garbled or cut raw
file; a file without one of its vectors or with a vector of no port of the bench; a real vector; a
file not of one point at 2.4 GHz; a run not 1 V ac at its port and 0 at the other; gates not those of
the file's code, or a supply not above zero; Y not reciprocal; C(n) not above zero; Re(Y_d) not above
zero (no Q of a passive bank); C(15) not above C(0) (no LSB). Every check is passed before the first
line is printed.
"""

from __future__ import annotations

import math
import sys

from .. import extract as _x
from . import MeasureError, ac_column, print_figures, run_dir

BENCH = "bank"
PORTS = ("tp", "tn")
BITS = 4
CODES = 2 ** BITS
F_HZ = 2.4e9
W = 2 * math.pi * F_HZ
GATES = tuple(f"vdc_b{k}" for k in range(BITS))
SUPPLY = "vdc_sup"
GATE_TOL = 1e-6  # V: a gate held by a dc source is its value to the print of $&vdd in the deck's .control
SYM_REL = 1e-3  # |Y(tp,tn) - Y(tn,tp)| within SYM_REL of the larger (the .ac solve gives about 1e-15)
FIGURES = ([f"c_code{n}_ff" for n in range(CODES)] + [f"q_code{n}" for n in range(CODES)]
           + ["c_ratio", "min_step_ff", "lsb_ff", "dnl_lsb", "dnl_code", "monotonic"])


def raw_name(code: int, port: str) -> str:
    return f"{BENCH}_{code}_{port}.raw"


def read_run(path, code: int, drive: str) -> list[complex]:
    """[Y(tp, drive), Y(tn, drive)] of code `code`, from the raw file of the run that drives `drive`."""
    v = _x.read_raw(path)
    want = ["frequency", *(f"y_{s}_{drive}" for s in PORTS), *(f"v({s})" for s in PORTS), *GATES, SUPPLY]
    missing = [n for n in want if n not in v]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (the run of code {code} driving {drive.upper()} "
                           f"holds {', '.join(sorted(v))})")
    extra = sorted(set(v) - set(want))
    if extra:
        raise MeasureError(f"{path}: vector(s) {', '.join(extra)} of no port of the bank driven at {drive.upper()}: "
                           "another deck's file")
    y = ac_column(path, v, PORTS, drive, F_HZ)
    sup = v[SUPPLY][0]
    if abs(sup.imag) > GATE_TOL:
        raise MeasureError(f"{path}: the supply {SUPPLY} = {complex(sup):.6g} V is not a dc voltage")
    if not sup.real > 0:
        raise MeasureError(f"{path}: the supply {SUPPLY} = {sup.real:.6g} V is not above zero")
    for k, g in enumerate(GATES):
        on = (code >> k) & 1
        want_v = sup.real if on else 0.0
        if not abs(v[g][0] - want_v) <= GATE_TOL:
            raise MeasureError(f"{path}: gate B{k} at {complex(v[g][0]).real:.6g} V; code {code} holds it "
                               f"{'on, at the supply ' + format(sup.real, '.6g') if on else 'off, at 0'} V "
                               "(a file of another code, or the deck's code and bit order astray)")
    return y


def y_d(folder, code: int) -> complex:
    """The differential admittance of code `code` from its two raw files in folder."""
    (ypp, ynp), (ypn, ynn) = (read_run(folder / raw_name(code, d), code, d) for d in PORTS)
    d = abs(ypn - ynp)
    if not d <= SYM_REL * max(abs(ypn), abs(ynp)):
        raise MeasureError(f"{folder / raw_name(code, '*')}: not reciprocal: Y(TP,TN) = {ypn:.6g} S, Y(TN,TP) = "
                           f"{ynp:.6g} S, {d / max(abs(ypn), abs(ynp), 1e-300):.3g} apart (bound {SYM_REL:g})")
    return (ypp - ypn - ynp + ynn) / 4


def figures_of(c_f: list[float], q: list[float]) -> dict[str, float]:
    """The printed figures from C(n) (F) and Q(n) of the 16 codes, in code order."""
    if len(c_f) != CODES or len(q) != CODES:
        raise MeasureError(f"{len(c_f)} capacitances and {len(q)} Q of {CODES} codes")
    for n, c in enumerate(c_f):
        if not c > 0:
            raise MeasureError(f"code {n}: C = {c * 1e15:.6g} fF is not above zero: no capacitance across TP-TN")
    steps = [c_f[n + 1] - c_f[n] for n in range(CODES - 1)]
    lsb = (c_f[-1] - c_f[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"C(15) = {c_f[-1] * 1e15:.6g} fF is not above C(0) = {c_f[0] * 1e15:.6g} fF: no LSB")
    dnl = [abs(s / lsb - 1) for s in steps]
    worst = max(range(len(dnl)), key=lambda n: (dnl[n], -n))
    figs = {f"c_code{n}_ff": c * 1e15 for n, c in enumerate(c_f)}
    figs.update({f"q_code{n}": v for n, v in enumerate(q)})
    figs.update({"c_ratio": c_f[-1] / c_f[0], "min_step_ff": min(steps) * 1e15, "lsb_ff": lsb * 1e15,
                 "dnl_lsb": dnl[worst], "dnl_code": float(worst),
                 "monotonic": 1.0 if all(s > 0 for s in steps) else 0.0})
    return figs


def measure(folder) -> dict[str, float]:
    c_f, q = [], []
    for n in range(CODES):
        y = y_d(folder, n)
        c = y.imag / W
        if not c > 0:
            raise MeasureError(f"{folder / raw_name(n, '*')}: code {n}: C = Im(Y_d)/w = {c * 1e15:.6g} fF is not "
                               "above zero: no capacitance across TP-TN")
        if not y.real > 0:
            raise MeasureError(f"{folder / raw_name(n, '*')}: code {n}: Re(Y_d) = {y.real:.6g} S is not above zero: "
                               "no Q of a passive bank")
        c_f.append(c)
        q.append(y.imag / y.real)
    return figures_of(c_f, q)


def main(argv=None, env=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"usage: python -m kimcoil.measure.bank   (reads $SIGNOFF_DIR/{BENCH}_<n>_<d>.raw, n = 0 .. "
              f"{CODES - 1}, d = tp tn; takes no argument)", file=sys.stderr)
        return 2
    return print_figures("kimcoil.measure.bank", lambda: measure(run_dir(env)))


if __name__ == "__main__":
    raise SystemExit(main())
