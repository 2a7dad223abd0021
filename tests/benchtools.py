"""What the bench tests share (tests/test_measure*.py): an ngspice batch run in a folder, a post
script's printed figures, and a binary raw file written by a test."""

import os
import pathlib
import re
import subprocess

import numpy as np


def ngspice(run, deck="run.sp", env=None):
    """ngspice -b DECK in folder run, one thread; a non-zero exit or an error line fails the test."""
    env = {**os.environ, "HOME": str(run), "OMP_NUM_THREADS": "1", **(env or {})}
    p = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True, env=env)
    assert p.returncode == 0 and not re.search(r"\berror\b", p.stdout + p.stderr, re.I), p.stdout + p.stderr
    return run


def post(main, argv, env, capsys):
    """(exit code, {figure: value} in printed order, stderr, stdout) of a post script's main(argv, env)."""
    code = main(list(argv), env=env)
    out = capsys.readouterr()
    figs = {}
    for line in out.out.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        assert m, f"unparsed output line {line!r}"
        figs[m.group(1)] = float(m.group(2))
    return code, figs, out.err, out.out


def write_raw(path, vectors: dict, complex_=True, plotname="AC Analysis", kind=None, by="a test"):
    """An ngspice binary raw file of one plot: vectors {name: array}, the first the scale;
    kind(k, name) names each vector's type (default: frequency for a complex plot's scale, voltage
    for v(...), notype else)."""
    names = list(vectors)
    npts = len(vectors[names[0]])
    head = [f"Title: written by {by}", "Date: -", f"Plotname: {plotname}",
            f"Flags: {'complex' if complex_ else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {npts}",
            "Variables:"]
    for k, n in enumerate(names):
        t = kind(k, n) if kind else ("frequency" if (k == 0 and complex_) else ("voltage" if n.startswith("v(") else "notype"))
        head.append(f"\t{k}\t{n}\t{t}")
    head.append("Binary:")
    cols = [np.asarray(vectors[n], dtype=complex if complex_ else float) for n in names]
    if complex_:
        data = np.stack([np.stack([c.real, c.imag], axis=-1) for c in cols], axis=1)
    else:
        data = np.stack(cols, axis=1)
    pathlib.Path(path).write_bytes(("\n".join(head) + "\n").encode("ascii") + data.astype("<f8").tobytes())
