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
