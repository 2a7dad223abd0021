"""Y-parameter extraction of spiral pi models with ngspice (architecture sec. 6, 8; thesis sec. 3-3, 3-4).

- read_raw(path): ngspice binary raw file -> dict of numpy arrays at full float64 precision
  (design review R13: never the 7-digit print).
- y_by_ac, s_by_sp, onoise_by_port: ngspice runs (`ngspice -b`, one thread, a run folder of
  their own, bench from kimcoil/templates/bench_*.spice.j2) on any subcircuit with two outer
  ports; pins are given by role, one per subcircuit pin in order: "1" and "2" (the ports),
  "gnd" (substrate, grounded) or "open" (a centre tap left open).
- s_to_y: thesis eq. 3-28 to 3-31, divided by Z0 (the printed forms are normalised to Z0).
- thesis_single_frequency: thesis eq. 3-15 to 3-24 as printed, with the sign of 3-18/3-19
  corrected; sweep_fit: the architecture's sweep fit (Ls, Cs constant, Rs per frequency;
  shunt Cox, Csub, Rsub by least squares).
- q(Y) (thesis eq. 3-24) and srf(f, Y).

Frequencies in Hz, admittances in S, SI units throughout.
"""

from __future__ import annotations

import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import jinja2
import numpy as np
from scipy.optimize import least_squares

from . import KimcoilError

TEMPLATES = pathlib.Path(__file__).parent / "templates"
TWO_PORT = ("1", "2", "gnd")  # kit inductor: p m sub
CENTRE_TAP = ("1", "open", "2", "gnd")  # kit inductor3: LA LC LB B
ROLES = ("1", "2", "gnd", "open")

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    autoescape=False,
)


class ExtractError(KimcoilError):
    """A raw file, ngspice run or data set that extraction refuses; the message names it."""


# ---------------------------------------------------------------- raw files

_MAX_HEADER_LINE = 4096
_FLAG_WORDS = {"real", "complex", "padded"}


def _header_line(data: bytes, pos: int, path) -> tuple[str, int]:
    end = data.find(b"\n", pos, pos + _MAX_HEADER_LINE)
    if end < 0:
        if len(data) - pos < _MAX_HEADER_LINE:
            raise ExtractError(f"{path}: raw file cut short in its header (byte {pos}, no end of line)")
        raise ExtractError(f"{path}: garbled raw header at byte {pos}: no end of line within {_MAX_HEADER_LINE} bytes")
    try:
        line = data[pos:end].decode("ascii")
    except UnicodeDecodeError:
        raise ExtractError(f"{path}: garbled raw header at byte {pos}: not ASCII text") from None
    return line, end + 1


def read_raw_plots(path) -> list[dict]:
    """Every plot of an ngspice binary raw file: [{"plotname", "flags", "vectors": {name: array}}].
    Complex plots give complex128 arrays (the scale, frequency, as float64); real plots float64."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise ExtractError(f"{path}: raw file missing") from None
    except OSError as e:
        raise ExtractError(f"{path}: raw file unreadable: {e}") from None
    if not data:
        raise ExtractError(f"{path}: raw file empty")
    plots = []
    pos = 0
    while pos < len(data):
        head: dict[str, str] = {}
        names: list[str] = []
        kinds: list[str] = []
        start = pos
        while True:
            if pos >= len(data):
                raise ExtractError(f"{path}: raw file cut short in the header of plot {len(plots) + 1} (no 'Binary:' line)")
            line, pos = _header_line(data, pos, path)
            if line == "Binary:":
                break
            if line == "Values:":
                raise ExtractError(f"{path}: ASCII raw file; kimcoil reads binary ones only (set filetype=binary)")
            if line == "Variables:":
                try:
                    nvar = int(head["No. Variables"])
                except (KeyError, ValueError):
                    raise ExtractError(f"{path}: garbled raw header: 'Variables:' before a whole 'No. Variables' line") from None
                if nvar < 1:
                    raise ExtractError(f"{path}: garbled raw header: No. Variables = {nvar}")
                for k in range(nvar):
                    if pos >= len(data):
                        raise ExtractError(f"{path}: raw file cut short in its variable list ({k} of {nvar})")
                    vline, pos = _header_line(data, pos, path)
                    f = vline.split()
                    if len(f) < 3 or f[0] != str(k):
                        raise ExtractError(f"{path}: garbled raw header: variable {k} of {nvar} reads {vline!r}")
                    names.append(f[1].lower())
                    kinds.append(f[2])
                continue
            if ":" not in line:
                raise ExtractError(f"{path}: garbled raw header at byte {start}: line {line!r} is no 'Key: value'")
            key, _, val = line.partition(":")
            head[key.strip()] = val.strip()
        if not plots and "Title" not in head:
            raise ExtractError(f"{path}: garbled raw header: no 'Title:' line")
        for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
            if key not in head:
                raise ExtractError(f"{path}: garbled raw header of plot {len(plots) + 1}: no '{key}:' line")
        if "Dimensions" in head:
            raise ExtractError(f"{path}: plot {head['Plotname']!r} is multi-dimensional ({head['Dimensions']}); not read")
        try:
            npts = int(head["No. Points"])
        except ValueError:
            raise ExtractError(f"{path}: garbled raw header: No. Points = {head['No. Points']!r}") from None
        if npts < 1:
            raise ExtractError(f"{path}: plot {head['Plotname']!r} holds no points")
        if len(names) != int(head["No. Variables"]):
            raise ExtractError(f"{path}: garbled raw header: {len(names)} variables listed, No. Variables = {head['No. Variables']}")
        if len(set(names)) != len(names):
            raise ExtractError(f"{path}: garbled raw header: a variable name repeats in {names}")
        flags = head["Flags"].lower().split()
        if not flags or set(flags) - _FLAG_WORDS or ("real" in flags) == ("complex" in flags):
            raise ExtractError(f"{path}: garbled raw header: Flags = {head['Flags']!r}")
        cplx = "complex" in flags
        width = 16 if cplx else 8
        size = npts * len(names) * width
        if pos + size > len(data):
            raise ExtractError(
                f"{path}: raw file cut short: plot {head['Plotname']!r} wants {size} data bytes "
                f"({npts} points x {len(names)} variables), {len(data) - pos} there"
            )
        arr = np.frombuffer(data, dtype="<f8", count=size // 8, offset=pos)
        pos += size
        if cplx:
            arr = arr.reshape(npts, len(names), 2)
            arr = arr[..., 0] + 1j * arr[..., 1]
        else:
            arr = arr.reshape(npts, len(names))
        vectors = {}
        for k, name in enumerate(names):
            v = np.array(arr[:, k])
            if not np.all(np.isfinite(v)):
                raise ExtractError(f"{path}: plot {head['Plotname']!r}: {name} holds non-finite values")
            if k == 0 and cplx and kinds[0] in ("frequency", "time"):
                if np.any(v.imag != 0.0):
                    raise ExtractError(f"{path}: plot {head['Plotname']!r}: scale {name} is not real")
                v = v.real.copy()
            vectors[name] = v
        plots.append({"plotname": head["Plotname"], "flags": head["Flags"], "vectors": vectors})
        if pos < len(data) and not data.startswith(b"Title:", pos):
            raise ExtractError(f"{path}: garbled raw file: {len(data) - pos} bytes after plot {len(plots)} that begin no plot")
    return plots


def read_raw(path) -> dict[str, np.ndarray]:
    """The one plot of an ngspice binary raw file as {vector name (lower case): array}."""
    plots = read_raw_plots(path)
    if len(plots) != 1:
        raise ExtractError(f"{path}: holds {len(plots)} plots ({', '.join(p['plotname'] for p in plots)}); read_raw wants one")
    return plots[0]["vectors"]


# ---------------------------------------------------------------- ngspice runs

_ERROR_RE = re.compile(r"\berror\b|\berr:", re.IGNORECASE)
_LINE_RE = re.compile(r"(?:error on line|netlist line no\.)\s*(\d+)", re.IGNORECASE)


def _error_quote(lines: list[str], deck: str) -> str | None:
    """ngspice's first 'Error on line N' or 'Netlist line no. N' with the lines after it (the
    line at fault and the reason) and the deck's line N, else the first line naming an error."""
    hits = [i for i, line in enumerate(lines) if not line.startswith("Circuit:") and (_ERROR_RE.search(line) or _LINE_RE.search(line))]
    if not hits:
        return None
    on_line = [i for i in hits if _LINE_RE.search(lines[i])]
    i = (on_line or hits)[0]
    quote = [lines[i].strip()]
    for x in lines[i + 1 : i + 7]:
        if x.strip().startswith(("ERROR: fatal", "Simulation interrupted")):
            break
        if x.strip() and x.strip() not in quote:
            quote.append(x.strip())
        if len(quote) == 3:
            break
    m = _LINE_RE.search(lines[i])
    if m:
        n = int(m.group(1))
        dl = deck.splitlines()
        if 1 <= n <= len(dl):
            quote.append(f"deck line {n}: {dl[n - 1].strip()}")
    return " | ".join(q if len(q) <= 240 else q[:240] + " ..." for q in quote)


def run_ngspice(deck: str, raws, what: str) -> dict[str, dict]:
    """Run deck with `ngspice -b` in a temporary folder of its own, one thread; return
    {raw file name: read_raw(...)} of the raw files it was to write. An error line in its
    output or a non-zero exit code -> ExtractError quoting the line."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise ExtractError(f"{what}: ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="kimcoil-ngspice-") as run:
        runp = pathlib.Path(run)
        (runp / ".spiceinit").write_text("* kimcoil.extract: one thread a run\nset num_threads=1\n")
        (runp / "deck.cir").write_text(deck)
        env = dict(os.environ, HOME=run, OMP_NUM_THREADS="1")
        proc = subprocess.run(
            [exe, "-b", "deck.cir"], cwd=run, env=env, capture_output=True, text=True, errors="replace", stdin=subprocess.DEVNULL
        )
        lines = proc.stderr.splitlines() + proc.stdout.splitlines()
        quote = _error_quote(lines, deck)
        if quote is not None:
            raise ExtractError(f"{what}: ngspice (exit code {proc.returncode}): {quote}")
        if proc.returncode != 0:
            tail = " | ".join(x.strip() for x in lines if x.strip())[-600:]
            raise ExtractError(f"{what}: ngspice exit code {proc.returncode}: {tail}")
        out = {}
        for name in raws:
            try:
                out[name] = read_raw(runp / name)
            except ExtractError as e:
                raise ExtractError(f"{what}: {e}") from None
        return out


def _sweep(f_hz) -> tuple[str, int, float, float]:
    """f_hz: one frequency, or (kind, points, f_start, f_stop) as ngspice's .ac takes them
    (kind lin, dec or oct; points per decade/octave for dec/oct)."""
    if isinstance(f_hz, (int, float, np.floating, np.integer)) and not isinstance(f_hz, bool):
        f = float(f_hz)
        spec = ("lin", 1, f, f)
    else:
        try:
            kind, n, f1, f2 = f_hz
        except (TypeError, ValueError):
            raise ExtractError(f"sweep {f_hz!r} is neither a frequency nor (kind, points, f_start, f_stop)") from None
        spec = (kind, n, f1, f2)
    kind, n, f1, f2 = spec
    if kind not in ("lin", "dec", "oct"):
        raise ExtractError(f"sweep {f_hz!r}: kind {kind!r} is none of lin, dec, oct")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ExtractError(f"sweep {f_hz!r}: points {n!r} must be a whole number of at least 1")
    try:
        f1, f2 = float(f1), float(f2)
    except (TypeError, ValueError):
        raise ExtractError(f"sweep {f_hz!r}: frequencies are not numbers") from None
    if not (math.isfinite(f1) and math.isfinite(f2) and 0.0 < f1 <= f2):
        raise ExtractError(f"sweep {f_hz!r}: wants 0 < f_start <= f_stop, finite")
    return kind, int(n), f1, f2


def _subckt_pins(text: str, name: str) -> list[str]:
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            tok = tok[2:]
            for cont in lines[i + 1 :]:
                if cont.startswith("+"):
                    tok += cont[1:].split()
                else:
                    break
            pins = []
            for t in tok:
                if "=" in t or t.lower() == "params:":
                    break
                pins.append(t)
            return pins
    raise ExtractError(f"subcircuit text holds no '.subckt {name}' line")


def _bench_nodes(subckt_text: str, name: str, pins, inst: int) -> str:
    if not isinstance(name, str) or not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", name):
        raise ExtractError(f"subcircuit name {name!r} is no SPICE name")
    for line in subckt_text.splitlines():
        t = line.strip().lower()
        if t in (".end", ".control", ".endc") or t.startswith((".control ", ".end ")):
            raise ExtractError(f"{name}: subcircuit text holds a {line.strip()!r} line; give the subcircuit(s) only")
    pins = list(pins)
    bad = [p for p in pins if p not in ROLES]
    if bad:
        raise ExtractError(f"{name}: pin roles {bad} are none of {ROLES}")
    if pins.count("1") != 1 or pins.count("2") != 1:
        raise ExtractError(f"{name}: pin roles {pins} want one '1' and one '2' (the two outer ports)")
    have = _subckt_pins(subckt_text, name)
    if len(have) != len(pins):
        raise ExtractError(f"{name}: .subckt has {len(have)} pins ({' '.join(have)}), {len(pins)} roles given ({pins})")
    nodes = []
    for k, role in enumerate(pins):
        nodes.append({"1": f"x{inst}_p1", "2": f"x{inst}_p2", "gnd": "0", "open": f"x{inst}_open{k}"}[role])
    return " ".join(nodes)


def _temp(temp_c) -> str:
    try:
        t = float(temp_c)
    except (TypeError, ValueError):
        raise ExtractError(f"temperature {temp_c!r} is not a number") from None
    if not math.isfinite(t) or t <= -273.15:
        raise ExtractError(f"temperature {temp_c!r} C is not a temperature")
    return "%.17g" % t


def _params(params: str) -> str:
    if not isinstance(params, str) or "\n" in params:
        raise ExtractError(f"instance parameters {params!r} must be one line of text")
    return params


def _sweep_text(spec) -> str:
    kind, n, f1, f2 = spec
    return f"{kind} {n} {'%.17g' % f1} {'%.17g' % f2}"


def _check_points(f: np.ndarray, spec, what: str) -> None:
    """A linear sweep must come back with its count and ends; every sweep must rise."""
    kind, n, f1, f2 = spec
    if np.any(np.diff(f) <= 0):
        raise ExtractError(f"{what}: ngspice's frequencies do not rise")
    if kind != "lin":
        return
    if len(f) != n:
        raise ExtractError(f"{what}: ngspice gave {len(f)} points, the sweep asked {n}")
    if not (np.isclose(f[0], f1, rtol=1e-12, atol=0) and np.isclose(f[-1], f2, rtol=1e-9, atol=0)):
        raise ExtractError(f"{what}: ngspice swept {f[0]} to {f[-1]} Hz, not {f1} to {f2}")


def _bench(template: str, subckt_text: str, name: str, pins, temp_c, params: str, **extra) -> str:
    """A bench deck from template around subcircuit name: the fields every bench shares, and extra."""
    return _env.get_template(template).render(
        name=name,
        roles=" ".join(pins),
        temp=_temp(temp_c),
        subckt=subckt_text.rstrip("\n"),
        nodes1=_bench_nodes(subckt_text, name, pins, 1),
        params=_params(params),
        **extra,
    )


def y_by_ac(subckt_text: str, name: str, pins, f_hz, temp_c: float = 27.0, params: str = ""):
    """(f, Y[nf, 2, 2]) of subcircuit name by .ac port drive: port 1 driven with port 2 shorted
    to ground, and the reverse; "open" pins left open, "gnd" pins grounded."""
    spec = _sweep(f_hz)
    deck = _bench("bench_ac.spice.j2", subckt_text, name, pins, temp_c, params,
                  nodes2=_bench_nodes(subckt_text, name, pins, 2), sweep=_sweep_text(spec))
    what = f"y_by_ac({name})"
    v = run_ngspice(deck, ["ac.raw"], what)["ac.raw"]
    try:
        f = v["frequency"]
        y = np.empty((len(f), 2, 2), dtype=complex)
        y[:, 0, 0] = -v["i(v11)"]
        y[:, 1, 0] = -v["i(v12)"]
        y[:, 0, 1] = -v["i(v21)"]
        y[:, 1, 1] = -v["i(v22)"]
    except KeyError as e:
        raise ExtractError(f"{what}: ac.raw lacks vector {e}") from None
    _check_points(f, spec, what)
    return f, y


def s_by_sp(subckt_text: str, name: str, pins, f_hz, temp_c: float = 27.0, params: str = "", z0: float = 50.0):
    """(f, S[nf, 2, 2]) of subcircuit name from ngspice's .sp with z0 ohm ports."""
    spec = _sweep(f_hz)
    if not (isinstance(z0, (int, float)) and math.isfinite(z0) and z0 > 0):
        raise ExtractError(f"z0 = {z0!r} ohm must be above zero")
    deck = _bench("bench_sp.spice.j2", subckt_text, name, pins, temp_c, params,
                  sweep=_sweep_text(spec), z0="%.17g" % z0)
    what = f"s_by_sp({name})"
    v = run_ngspice(deck, ["sp.raw"], what)["sp.raw"]
    try:
        f = v["frequency"]
        s = np.empty((len(f), 2, 2), dtype=complex)
        for i in range(2):
            for j in range(2):
                s[:, i, j] = v[f"s_{i + 1}_{j + 1}"]
    except KeyError as e:
        raise ExtractError(f"{what}: sp.raw lacks vector {e}") from None
    _check_points(f, spec, what)
    return f, s


def onoise_by_port(subckt_text: str, name: str, pins, f_hz: float, temp_c: float = 27.0, params: str = "", port: int = 1, prime: bool = True) -> float:
    """Output noise density, V/sqrt(Hz), at port (1 or 2) at one frequency, the other port
    grounded. prime: an .ac at f_hz first, since ngspice's .noise evaluates a hertz-dependent
    resistor at the previous analysis point's hertz (see bench_noise.spice.j2)."""
    if not isinstance(f_hz, (int, float, np.floating, np.integer)) or isinstance(f_hz, bool):
        raise ExtractError(f"onoise_by_port: f_hz = {f_hz!r}; it takes one frequency")
    kind, n, f1, f2 = _sweep(f_hz)
    if port not in (1, 2):
        raise ExtractError(f"port {port!r} is neither 1 nor 2")
    deck = _bench("bench_noise.spice.j2", subckt_text, name, pins, temp_c, params,
                  port=port, f="%.17g" % f1, prime=bool(prime))
    what = f"onoise_by_port({name})"
    v = run_ngspice(deck, ["noise.raw"], what)["noise.raw"]
    try:
        out = v["onoise_spectrum"]
    except KeyError:
        raise ExtractError(f"{what}: noise.raw lacks onoise_spectrum") from None
    if len(out) != 1:
        raise ExtractError(f"{what}: noise.raw holds {len(out)} points, one asked")
    return float(out[0])


# ---------------------------------------------------------------- S, Y and the thesis equations


def _check_mat(m, what: str) -> np.ndarray:
    m = np.asarray(m)
    if m.ndim < 2 or m.shape[-2:] != (2, 2):
        raise ExtractError(f"{what}: shape {m.shape} is not (..., 2, 2)")
    m = m.astype(complex)
    if not np.all(np.isfinite(m)):
        raise ExtractError(f"{what}: holds non-finite values")
    return m


def _check_fy(f, y, what: str):
    f = np.asarray(f, dtype=float)
    y = _check_mat(y, f"{what}: Y")
    if f.ndim != 1 or y.ndim != 3 or y.shape[0] != f.shape[0]:
        raise ExtractError(f"{what}: f has shape {f.shape}, Y {y.shape}; want (nf,) and (nf, 2, 2)")
    if len(f) == 0:
        raise ExtractError(f"{what}: no frequency")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ExtractError(f"{what}: frequencies must be finite and above zero")
    if np.any(np.diff(f) <= 0):
        raise ExtractError(f"{what}: frequencies must rise strictly")
    return f, y


def s_to_y(S, z0: float = 50.0) -> np.ndarray:
    """Y (siemens) from S of z0 ohm ports: thesis eq. 3-28 to 3-31, which are normalised to Z0."""
    s = _check_mat(S, "s_to_y: S")
    if not (isinstance(z0, (int, float)) and math.isfinite(z0) and z0 > 0):
        raise ExtractError(f"s_to_y: z0 = {z0!r} ohm must be above zero")
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    den = (1 + s11) * (1 + s22) - s12 * s21
    if np.any(den == 0):
        raise ExtractError("s_to_y: (1 + S11)(1 + S22) - S12 S21 = 0: no Y (a short at a port)")
    y = np.empty_like(s)
    y[..., 0, 0] = ((1 + s22) * (1 - s11) + s12 * s21) / den  # eq. 3-28
    y[..., 0, 1] = -2 * s12 / den  # eq. 3-29
    y[..., 1, 0] = -2 * s21 / den  # eq. 3-30
    y[..., 1, 1] = ((1 + s11) * (1 - s22) + s12 * s21) / den  # eq. 3-31
    return y / z0


def thesis_single_frequency(f, Y) -> dict:
    """Thesis eq. 3-15 to 3-24 at each frequency (arrays over f):
    ls_315 (eq. 3-15); rs = Re(-1/Y21); rs_317_minus, rs_317_plus (the printed eq. 3-17 roots,
    with ls_315); cs_316 (eq. 3-16 with ls_315 and rs: these invert Y21 as if Cs were absent, so
    it returns 0 up to rounding); c_319, c_318 (the shunt's series C at port 1 / 2, eq. 3-19/3-18
    with the sign corrected: Im(1/(Y11 + Y12)) is negative for a capacitive shunt) and
    c_319_printed (as printed, negative); r_320, r_321 (eq. 3-20/3-21: Rsub only where
    omega Rsub Csub << 1); q_324 (eq. 3-24)."""
    f, y = _check_fy(f, Y, "thesis_single_frequency")
    w = 2 * np.pi * f
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    ls = y21.imag / (w * (y21.real**2 + y21.imag**2))  # eq. 3-15
    rs = (-1 / y21).real
    a = 1 / (-y21.real)
    disc = y21.real ** (-2.0) - 4 * w**2 * ls**2
    tiny = 1e-9 * y21.real ** (-2.0)
    if np.any(disc < -tiny):
        k = int(np.argmin(disc))
        raise ExtractError(f"thesis_single_frequency: eq. 3-17 has no real root at {f[k]} Hz")
    root = np.sqrt(np.clip(disc, 0.0, None))
    cs = (w * ls / (rs**2 + w**2 * ls**2) - y21.imag) / w  # eq. 3-16
    z1 = 1 / (y11 + y12)
    z2 = 1 / (y22 + y12)
    return {
        "f_hz": f,
        "ls_315": ls,
        "rs": rs,
        "rs_317_minus": (a - root) / 2,
        "rs_317_plus": (a + root) / 2,
        "cs_316": cs,
        "c_319": -1 / (w * z1.imag),
        "c_318": -1 / (w * z2.imag),
        "c_319_printed": 1 / (w * z1.imag),
        "r_320": z1.real,
        "r_321": (1 / (y22 + y21)).real,
        "q_324": -y11.imag / y11.real,
    }


def q(Y) -> np.ndarray:
    """Q = -Im(Y11) / Re(Y11), thesis eq. 3-24. Re(Y11) at or below zero at any point (no loss, or a
    source) has no Q: an ExtractError naming the first such point, never -inf or a sign flipped."""
    y = _check_mat(Y, "q: Y")
    re = y[..., 0, 0].real
    bad = np.flatnonzero(~(np.ravel(re) > 0.0))
    if bad.size:
        k = int(bad[0])
        raise ExtractError(f"q: Re(Y11) = {np.ravel(re)[k]:.6g} S at point {k} is not above zero: no Q")
    return -y[..., 0, 0].imag / re


def srf(f, Y) -> float:
    """Self-resonance: the first frequency where Im(Y11) crosses zero from negative (inductive)
    to positive (capacitive), linearly interpolated between sweep points."""
    f, y = _check_fy(f, Y, "srf")
    im = y[:, 0, 0].imag
    if im[0] >= 0:
        raise ExtractError(f"srf: Im(Y11) = {im[0]:.6g} S at the first frequency {f[0]:.6g} Hz is not inductive (negative)")
    for k in range(len(f) - 1):
        if im[k] < 0 <= im[k + 1]:
            return float(f[k] - im[k] * (f[k + 1] - f[k]) / (im[k + 1] - im[k]))
    raise ExtractError(f"srf: Im(Y11) stays negative from {f[0]:.6g} to {f[-1]:.6g} Hz: no self-resonance in the sweep")


def _fail(what: str, res) -> None:
    raise ExtractError(f"sweep_fit: {what} fit did not converge (status {res.status}: {res.message})")


def _series_ladder(f, yser, cs_guess: float) -> dict:
    """Series branch of kimcoil's form: -Y12 - j w Cs = 1 / Zs, Zs = R0 + j w Ldc + sum_k R_k b_k(f)
    with kimcoil.xsection's ladder basis b_k (fixed poles, POLES_HZ; R0, Ldc, R_k >= 0 by NNLS,
    each equation relative to |Zs|); Cs by a bounded 1-D search on the residual (a 61-point grid
    from 0 to 4 x the guess, then Brent's method around the least)."""
    from scipy.optimize import minimize_scalar, nnls

    from . import xsection

    w = 2 * np.pi * f
    basis = xsection.ladder_basis(f)
    k = basis.shape[1]

    def solve(cs):
        zs = 1 / (yser - 1j * w * cs)
        m = np.abs(zs)[:, None]
        a = np.vstack([np.hstack([np.ones((len(f), 1)), np.zeros((len(f), 1)), basis.real]) / m,
                       np.hstack([np.zeros((len(f), 1)), w[:, None], basis.imag]) / m])
        b = np.concatenate([zs.real, zs.imag]) / np.concatenate([np.abs(zs), np.abs(zs)])
        x, rnorm = nnls(a, b, maxiter=50 * (k + 2))
        return x, rnorm / math.sqrt(2 * len(f)), zs

    hi = 4.0 * max(cs_guess, 1e-15)
    grid = np.linspace(0.0, hi, 61)
    errs = [solve(c)[1] for c in grid]
    j = int(np.argmin(errs))
    lo_b, hi_b = grid[max(j - 1, 0)], grid[min(j + 1, len(grid) - 1)]
    if hi_b > lo_b:
        r = minimize_scalar(lambda c: solve(c)[1], bounds=(lo_b, hi_b), method="bounded",
                            options={"xatol": 1e-9 * hi, "maxiter": 200})
        cs = float(r.x) if r.fun <= errs[j] else float(grid[j])
    else:
        cs = float(grid[j])
    x, res, zs = solve(cs)
    return {"cs": cs, "ls": float(x[1]), "r0": float(x[0]), "rk": x[2:], "res": float(res), "zs": zs}


def sweep_fit(f, Y, port: int = 1, max_residual: float = 1e-3, series: str = "constant") -> dict:
    """Architecture sec. 6 sweep fit of the pi.

    Series branch: -Y12 = 1/(Rs(f) + j w Ls) + j w Cs, Ls and Cs constant, Rs per frequency:
    Cs is chosen so that Im(1/(-Y12 - j w Cs)) / w is flat over f (least squares, start from
    the slope of the apparent Ls against w^2, Ls' = Ls (1 + w^2 Ls Cs)); Ls and Rs(f) follow.
    Shunt branch at port (1: Y11 + Y12, 2: Y22 + Y21) = 1/(1/(j w Cox) + Rsub/(1 + j w Rsub Csub)),
    least squares on the complex residual relative to |Y|, in log(Cox, Csub, Rsub), started from
    the low-frequency asymptote (Cox) and the linear fit of 1/(Z - 1/(j w Cox)) = 1/Rsub + j w Csub.

    series = "ladder": the series branch of kimcoil's form, whose L falls with f as its R rises:
    Zs = R0 + j w Ldc + an R-L ladder on kimcoil.xsection's fixed poles (_series_ladder); ls_h is
    then the DC inductance and l_h the series inductance Im(Zs) / w at each frequency.

    Returns f_hz, ls_h, cs_f, rs_ohm (array), l_h (array), cox_f, csub_f, rsub_ohm,
    residual_series and residual_shunt (rms relative). A fit that does not converge, a
    non-positive Rs, or a residual above max_residual -> ExtractError."""
    f, y = _check_fy(f, Y, "sweep_fit")
    if len(f) < 3:
        raise ExtractError(f"sweep_fit: {len(f)} frequencies; it wants at least 3")
    if port not in (1, 2):
        raise ExtractError(f"sweep_fit: port {port!r} is neither 1 nor 2")
    w = 2 * np.pi * f
    yser = -y[:, 0, 1]

    def zs(cs):
        return 1 / (yser - 1j * w * cs)

    lapp = zs(0.0).imag / w
    slope, icpt = np.polyfit(w**2, lapp, 1)
    if not icpt > 0:
        raise ExtractError(f"sweep_fit: apparent Ls from -Y12 is not inductive (intercept {icpt:.6g} H)")
    ls0 = icpt
    cs0 = max(slope / ls0**2, 0.0)
    cscale = max(cs0, 1e-15)

    def res_ser(x):
        ls, cs = x[0] * ls0, x[1] * cscale
        return zs(cs).imag / (w * ls) - 1

    if series not in ("constant", "ladder"):
        raise ExtractError(f"sweep_fit: series form {series!r} is neither 'constant' nor 'ladder'")
    r1 = least_squares(res_ser, [1.0, cs0 / cscale], bounds=([1e-6, 0.0], [np.inf, np.inf]), xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=2000)
    if not r1.success:
        _fail("series", r1)
    ls, cs = r1.x[0] * ls0, r1.x[1] * cscale
    res_series = float(np.sqrt(np.mean(r1.fun**2)))
    if series == "ladder":
        lf = _series_ladder(f, yser, max(cs, cs0))
        ls, cs, res_series = lf["ls"], lf["cs"], lf["res"]
    rs = zs(cs).real
    l_f = zs(cs).imag / w
    if np.any(rs <= 0):
        k = int(np.argmin(rs))
        raise ExtractError(f"sweep_fit: Rs = {rs[k]:.6g} ohm at {f[k]:.6g} Hz is not above zero")

    ysh = y[:, 0, 0] + y[:, 0, 1] if port == 1 else y[:, 1, 1] + y[:, 1, 0]
    zsh = 1 / ysh
    if zsh[0].imag >= 0:
        raise ExtractError(f"sweep_fit: shunt at port {port} is not capacitive at {f[0]:.6g} Hz (Im Z = {zsh[0].imag:.6g} ohm)")
    cox0 = -1 / (w[0] * zsh[0].imag)
    yp = 1 / (zsh - 1 / (1j * w * cox0))
    g0 = float(np.mean(yp.real))
    csub0 = float(np.sum(yp.imag * w) / np.sum(w**2))
    if not g0 > 0:
        g0 = 1 / max(zsh[0].real, 1e-3)
    if not csub0 > 0:
        csub0 = cox0
    mag = np.abs(ysh)

    def model(x):
        cox, csub, rsub = np.exp(x)
        return 1 / (1 / (1j * w * cox) + rsub / (1 + 1j * w * rsub * csub))

    def res_sh(x):
        d = (model(x) - ysh) / mag
        return np.concatenate([d.real, d.imag])

    x0 = np.log([cox0, csub0, 1 / g0])
    r2 = least_squares(res_sh, x0, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=4000)
    if not r2.success:
        _fail("shunt", r2)
    cox, csub, rsub = (float(v) for v in np.exp(r2.x))
    res_shunt = float(np.sqrt(np.mean(r2.fun**2)))
    for label, r in (("series", res_series), ("shunt", res_shunt)):
        if not r <= max_residual:
            raise ExtractError(f"sweep_fit: {label} residual {r:.3g} (rms, relative) above {max_residual:.3g}: Y is not this pi")
    return {
        "f_hz": f,
        "ls_h": float(ls),
        "cs_f": float(cs),
        "rs_ohm": rs,
        "l_h": l_f,
        "cox_f": cox,
        "csub_f": csub,
        "rsub_ohm": rsub,
        "residual_series": res_series,
        "residual_shunt": res_shunt,
    }
