"""Post scripts of the benches (benches/*.sp; signoff's `post = "..."` in [[bench]]).

signoff runs a post script after each run of a deck, from the project root, with SIGNOFF_DIR
the run's folder; the script reads what the deck wrote there and prints figures as
"name = number". Any missing, garbled or cut input, or a figure that can't be measured, is a
MeasureError: the script exits non-zero with the message and prints no number.
"""

from __future__ import annotations

import math
import os
import pathlib
import sys

from .. import KimcoilError


class MeasureError(KimcoilError):
    """A bench result that a post script can't measure; the message names the file and why."""


def run_dir(env=None) -> pathlib.Path:
    """The run's folder, $SIGNOFF_DIR."""
    env = os.environ if env is None else env
    d = env.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set: a post script reads the run's folder that signoff names there")
    p = pathlib.Path(d)
    if not p.is_dir():
        raise MeasureError(f"SIGNOFF_DIR={d}: no such folder")
    return p


def figure(name: str, value: float) -> str:
    """'name = value' as signoff reads a figure, 6 significant digits; a non-finite value is refused."""
    v = float(value)
    if not math.isfinite(v):
        raise MeasureError(f"figure {name} = {value!r} is not finite")
    return f"{name} = {v:.6g}"


def print_figures(who: str, measure) -> int:
    """A post script's end: measure() -> {name: value}; every figure is formatted (figure) before
    any is printed, so a MeasureError or other KimcoilError prints "who: reason" to stderr, no
    number, and returns 1; else the figures, one a line, and 0."""
    try:
        lines = [figure(k, v) for k, v in measure().items()]
    except KimcoilError as e:
        print(f"{who}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


V_TOL = 1e-9  # V: a port held by a voltage source is exact to round-off


def ac_column(path, v: dict, ports, drive: str, f_hz: float, rtol: float = 1e-12) -> "list[complex]":
    """Y(s, drive) for s in ports from vectors v of the one-point .ac file path of the run that
    drives port `drive` (the benches' layout: y_<s>_<drive> = -i(V<s>) and v(<s>) for every port).
    Refused (MeasureError naming the file): not one point at f_hz (within rtol), a vector that is
    real, a port voltage other than 1 V at the driven port and 0 elsewhere."""
    import numpy as np

    ys = [f"y_{s}_{drive}" for s in ports]
    vs = [f"v({s})" for s in ports]
    f = np.asarray(v["frequency"], dtype=float)
    if len(f) != 1 or not math.isclose(f[0], f_hz, rel_tol=rtol):
        raise MeasureError(f"{path}: holds {len(f)} point(s) at {', '.join('%.12g Hz' % x for x in f[:4])}; "
                           f"one at {f_hz:.12g} Hz wanted")
    for n in (*ys, *vs):
        if not np.iscomplexobj(v[n]):
            raise MeasureError(f"{path}: {n} is real; an .ac result is complex")
    for s, n in zip(ports, vs):
        want = 1.0 if s == drive else 0.0
        if not abs(v[n][0] - want) <= V_TOL:
            raise MeasureError(f"{path}: {n} = {complex(v[n][0]):.6g} V; the run driving {drive.upper()} wants "
                               f"{want:g} V at {s.upper()} (1 V ac at the driven port, ac ground elsewhere)")
    return [complex(v[n][0]) for n in ys]
