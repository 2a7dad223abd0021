"""Measured silicon: the kit vendor's L3 2n0 inductor, the model's external check (architecture sec. 6a).

    python -m kimcoil.measure.silicon DIR            the table: both dies and their mean
    python -m kimcoil.measure.silicon --layout GDS   the vendor layout's figures (JSON record)

DIR holds, per die (DIES), a two-port file two-port-die-DIE.s2p and a differential one-port
file differential-die-DIE.s1p (tests/fixtures/ihp-inductor-l3-2n0). Each file is scanned line
by line (option line, numbers per row, rising frequency), then read with scikit-rf; both
readings must agree. A missing, empty or garbled file is a SiliconError naming it.

Figures (figures()), per die at the table's frequencies TABLE_HZ:
  two-port Y from S at the file's reference impedance z0, by scikit-rf (Network.y) and by
  kimcoil.extract.s_to_y; the two must agree to AGREE_RTOL or the file fails.
  L = Im(-1/Y12)/w, R = Re(-1/Y12) (the pi's series branch), Q = -Im(Y11)/Re(Y11) (thesis
  eq. 3-24), each shunt Y11 + Y12 and Y22 + Y12 as C = Im/w, G = Re; self-resonance: first
  Im(Y11) crossing from negative (kimcoil.extract.srf), over the whole sweep.
  one-port: Zdiff = z0 (1 + S11)/(1 - S11); Ldiff = Im(Z)/w, Rdiff = Re(Z), Qdiff = Im(Z)/Re(Z).
  Frequencies: a table frequency on a file's grid (within 1e-9 relative) takes that point
  ("exact"); else Y (or Z), real and imaginary parts, is interpolated linearly in f between the
  two neighbouring points ("interpolated"). The two-port grid (201 points log-spaced, 0.1 to
  50 GHz) holds none of 0.5, 1, 2.4, 5 GHz; the one-port grid (0.1 GHz step) holds all four.

Thesis extraction (extraction()) on the measured two-port: kimcoil.extract.thesis_single_frequency
(thesis eq. 3-15 to 3-24) on Y at the table's frequencies, and kimcoil.extract.sweep_fit over the
measured points in FIT_BAND_HZ, with a residual bound FIT_MAX_RESIDUAL (measured Y is not an
exact pi); a fit that fails is reported with its message, not hidden.

Layout (layout_figures(), vendor_layout()): a spiral's GDS (TopMetal2 134/0, TopMetal1 126/0,
TopVia2 133/0): outer size across flats, w, s, turns, TopVia2 cuts a landing, crossings, leads;
for the vendor's layout also the centre lines LA -> LB rebuilt on the measured rings (2-turn
symmetric octagon, leads from the inner ring), their length checked against the drawn metal's
area / w.

Units: Hz, S, ohm, H, F in the functions; the printed table in GHz, nH, ohm, fF, uS.
"""

from __future__ import annotations

import dataclasses
import json
import math
import pathlib
import sys
import warnings

import numpy as np

from .. import KimcoilError
from .. import extract as _x
from . import MeasureError

DIES = ("x2y7", "x5y8")
TWO_PORT = "two-port-die-{die}.s2p"
ONE_PORT = "differential-die-{die}.s1p"
TABLE_HZ = (0.5e9, 1.0e9, 2.4e9, 5.0e9)
FIT_BAND_HZ = (0.5e9, 10.0e9)  # well below the self-resonance (about 20.5 GHz, Im(Y11) of both dies)
FIT_MAX_RESIDUAL = 0.05  # rms relative; the measured dies fit to 0.0054 (series) and 0.033 (shunt)
AGREE_RTOL = 1e-9
ON_GRID_RTOL = 1e-9

_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
_FORMATS = ("ri", "ma", "db")


class SiliconError(MeasureError):
    """A measured file or layout that can't be read or measured; the message names the file."""


# ---------------------------------------------------------------- Touchstone files


def _scan(path: pathlib.Path, nports: int) -> tuple[np.ndarray, np.ndarray, float]:
    """(f Hz, S[nf, n, n], z0) of a Touchstone 1 file of nports (1 or 2), read line by line:
    one option line '# unit S format R z0' before the data, 1 + 2 n^2 numbers a row, frequency
    rising (a falling one would start a noise block, which scikit-rf reads silently)."""
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise SiliconError(f"{path}: measured file missing") from None
    except OSError as e:
        raise SiliconError(f"{path}: measured file unreadable: {e}") from None
    if not raw.strip():
        raise SiliconError(f"{path}: measured file empty")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as e:
        raise SiliconError(f"{path}: garbled Touchstone file: byte {e.start} is not ASCII") from None
    per_row = 1 + 2 * nports * nports
    option = None
    rows = []
    for k, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if option is not None:
                raise SiliconError(f"{path}: line {k}: a second option line")
            if rows:
                raise SiliconError(f"{path}: line {k}: option line after the data")
            option = (k, body[1:].lower().split())
            continue
        if body.startswith("["):
            raise SiliconError(f"{path}: line {k}: keyword {body.split()[0]!r}: a Touchstone 2 file; read are version 1 files")
        if option is None:
            raise SiliconError(f"{path}: line {k}: data before the option line ('# Hz S RI R 50')")
        tok = body.split()
        if len(tok) != per_row:
            raise SiliconError(f"{path}: line {k}: {len(tok)} numbers; a {nports}-port row holds {per_row}")
        try:
            vals = [float(t) for t in tok]
        except ValueError:
            bad = next(t for t in tok if not _is_float(t))
            raise SiliconError(f"{path}: line {k}: {bad!r} is not a number") from None
        if not all(math.isfinite(v) for v in vals):
            raise SiliconError(f"{path}: line {k}: a number that is not finite")
        rows.append((k, vals))
    if option is None:
        raise SiliconError(f"{path}: no option line ('# Hz S RI R 50')")
    kline, opt = option
    unit, param, fmt, z0 = "ghz", "s", "ma", 50.0
    i = 0
    while i < len(opt):
        t = opt[i]
        if t in _UNITS:
            unit = t
        elif t in _FORMATS:
            fmt = t
        elif t in ("s", "y", "z", "h", "g"):
            param = t
        elif t == "r" and i + 1 < len(opt):
            try:
                z0 = float(opt[i + 1])
            except ValueError:
                raise SiliconError(f"{path}: line {kline}: reference 'R {opt[i + 1]}' is not a number") from None
            i += 1
        else:
            raise SiliconError(f"{path}: line {kline}: option {t!r} is not read (unit, S, RI/MA/DB, R z0)")
        i += 1
    if param != "s":
        raise SiliconError(f"{path}: line {kline}: {param.upper()} parameters; read are S parameters")
    if not (math.isfinite(z0) and z0 > 0):
        raise SiliconError(f"{path}: line {kline}: reference impedance {z0} ohm is not above zero")
    if len(rows) < 2:
        raise SiliconError(f"{path}: {len(rows)} data row(s); a sweep wants at least 2")
    a = np.array([v for _, v in rows])
    f = a[:, 0] * _UNITS[unit]
    if not f[0] > 0:
        raise SiliconError(f"{path}: line {rows[0][0]}: frequency {f[0]:g} Hz is not above zero")
    fall = np.nonzero(np.diff(f) <= 0)[0]
    if len(fall):
        k = rows[fall[0] + 1][0]
        raise SiliconError(f"{path}: line {k}: frequency {f[fall[0] + 1]:.12g} Hz does not rise "
                           "(a noise block or a garbled row; read are S rows only)")
    p, q = a[:, 1::2], a[:, 2::2]
    if fmt == "ri":
        s = p + 1j * q
    elif fmt == "ma":
        s = p * np.exp(1j * np.deg2rad(q))
    else:
        s = 10 ** (p / 20) * np.exp(1j * np.deg2rad(q))
    s = s.reshape(len(f), nports, nports)
    if nports == 2:  # Touchstone 1 two-port rows are S11 S21 S12 S22
        s = s.transpose(0, 2, 1)
    return f, s, z0


def _is_float(t: str) -> bool:
    try:
        float(t)
    except ValueError:
        return False
    return True


def read_touchstone(path, nports: int):
    """(f Hz, S[nf, n, n], z0 ohm, skrf Network) of a measured Touchstone 1 file: scanned here
    (_scan), read by scikit-rf, the two readings the same to AGREE_RTOL."""
    import skrf

    path = pathlib.Path(path)
    f, s, z0 = _scan(path, nports)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            net = skrf.Network(str(path))
    except Exception as e:  # scikit-rf raises ValueError, EOFError, ... on garbled text
        raise SiliconError(f"{path}: scikit-rf can't read it: {type(e).__name__}: {e}") from None
    if net.nports != nports or len(net.f) != len(f):
        raise SiliconError(f"{path}: scikit-rf reads {net.nports} port(s), {len(net.f)} points; "
                           f"the file holds {nports}, {len(f)}")
    z = np.asarray(net.z0)
    if not np.allclose(z, z0, rtol=AGREE_RTOL, atol=0):
        raise SiliconError(f"{path}: scikit-rf's reference impedance is not the option line's {z0:g} ohm")
    if not np.allclose(net.f, f, rtol=AGREE_RTOL, atol=0):
        raise SiliconError(f"{path}: scikit-rf's frequencies differ from the file's rows")
    if not np.all(np.abs(net.s - s) <= AGREE_RTOL * np.maximum(np.abs(s), 1e-300)):
        raise SiliconError(f"{path}: scikit-rf's S differs from the file's rows")
    return f, s, z0, net


@dataclasses.dataclass
class Die:
    """One die's measured data: two-port f (Hz), S, z0, Y; one-port f1 (Hz), S11, z01, Zdiff."""

    name: str
    f: np.ndarray
    s: np.ndarray
    z0: float
    y: np.ndarray
    f1: np.ndarray
    s11: np.ndarray
    z01: float
    z: np.ndarray
    files: tuple


def two_port_y(path) -> tuple[np.ndarray, np.ndarray, np.ndarray, float]:
    """(f, S, Y, z0) of a two-port file; Y by scikit-rf and by kimcoil.extract.s_to_y, which must
    agree to AGREE_RTOL (relative, each element)."""
    f, s, z0, net = read_touchstone(path, 2)
    y_rf = np.asarray(net.y)
    try:
        y_k = _x.s_to_y(s, z0)
    except KimcoilError as e:
        raise SiliconError(f"{path}: {e}") from None
    rel = (np.abs(y_rf - y_k) / np.abs(y_k)).reshape(len(f), -1).max(axis=1)
    rel = np.where(np.isfinite(rel), rel, np.inf)
    if rel.max() > AGREE_RTOL:
        k = int(np.argmax(rel))
        raise SiliconError(f"{path}: Y by scikit-rf and by kimcoil.extract.s_to_y differ by {rel[k]:.3g} (relative) "
                           f"at {f[k]:.6g} Hz; they must agree to {AGREE_RTOL:g}")
    return f, s, y_k, z0


def one_port_z(path) -> tuple[np.ndarray, np.ndarray, np.ndarray, float]:
    """(f, S11, Zdiff, z0) of a one-port file: Z = z0 (1 + S11) / (1 - S11)."""
    f, s, z0, _ = read_touchstone(path, 1)
    s11 = s[:, 0, 0]
    if np.any(s11 == 1):
        k = int(np.nonzero(s11 == 1)[0][0])
        raise SiliconError(f"{path}: S11 = 1 at {f[k]:.6g} Hz: an open, no Z")
    return f, s11, z0 * (1 + s11) / (1 - s11), z0


def measured(folder, dies=DIES) -> dict[str, Die]:
    """{die: Die} of the measured files in folder (TWO_PORT, ONE_PORT per die)."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SiliconError(f"{folder}: no such folder of measured files")
    out = {}
    for die in dies:
        p2, p1 = folder / TWO_PORT.format(die=die), folder / ONE_PORT.format(die=die)
        f, s, y, z0 = two_port_y(p2)
        f1, s11, z, z01 = one_port_z(p1)
        out[die] = Die(die, f, s, z0, y, f1, s11, z01, z, (str(p2), str(p1)))
    return out


# ---------------------------------------------------------------- figures


def at_points(f, v, at, what="data") -> tuple[np.ndarray, str]:
    """v (first axis over f) at the frequencies at: the grid's point where one lies within
    ON_GRID_RTOL, else linear interpolation in f of the real and imaginary parts between the two
    neighbouring points. Returns (values, "exact" | "interpolated" | "exact and interpolated")."""
    f = np.asarray(f, dtype=float)
    v = np.asarray(v)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    flat = v.reshape(len(f), -1)
    out = np.empty((len(at), flat.shape[1]), dtype=complex)
    kinds = set()
    for i, fx in enumerate(at):
        if not (f[0] * (1 - ON_GRID_RTOL) <= fx <= f[-1] * (1 + ON_GRID_RTOL)):
            raise SiliconError(f"{what}: {fx:.6g} Hz is outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
        k = int(np.argmin(np.abs(f - fx)))
        if abs(f[k] - fx) <= ON_GRID_RTOL * fx:
            out[i] = flat[k]
            kinds.add("exact")
            continue
        j = int(np.searchsorted(f, fx))
        t = (fx - f[j - 1]) / (f[j] - f[j - 1])
        out[i] = (1 - t) * flat[j - 1] + t * flat[j]
        kinds.add("interpolated")
    kind = " and ".join(sorted(kinds))
    return out.reshape((len(at),) + v.shape[1:]), kind


def figures(f, Y, at=TABLE_HZ, f1=None, Z=None) -> dict:
    """Figures of a measured two-port Y (and, given f1 and Z, of the differential one-port) at
    the frequencies at (module docstring). Arrays over at; srf_hz over the whole sweep."""
    f, y = _x._check_fy(f, Y, "figures")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    ya, pick = at_points(f, y, at, "two-port")
    w = 2 * np.pi * at
    zs = -1 / ya[:, 0, 1]
    sh1, sh2 = ya[:, 0, 0] + ya[:, 0, 1], ya[:, 1, 1] + ya[:, 0, 1]
    out = {
        "f_hz": at,
        "pick": pick,
        "l_h": zs.imag / w,
        "r_ohm": zs.real,
        "q": -ya[:, 0, 0].imag / ya[:, 0, 0].real,
        "c1_f": sh1.imag / w,
        "g1_s": sh1.real,
        "c2_f": sh2.imag / w,
        "g2_s": sh2.real,
        "srf_hz": _x.srf(f, y),
    }
    if Z is not None:
        f1 = np.asarray(f1, dtype=float)
        z = np.asarray(Z, dtype=complex)
        if f1.ndim != 1 or z.shape != f1.shape:
            raise SiliconError(f"figures: one-port f has shape {f1.shape}, Z {z.shape}; want (nf,) and (nf,)")
        za, pick1 = at_points(f1, z, at, "one-port")
        yd = np.zeros((len(f1), 2, 2), dtype=complex)
        yd[:, 0, 0] = 1 / z
        out.update({
            "pick_diff": pick1,
            "ldiff_h": za.imag / w,
            "rdiff_ohm": za.real,
            "qdiff": za.imag / za.real,
            "srf_diff_hz": _x.srf(f1, yd),
        })
    return out


def extraction(f, Y, at=TABLE_HZ, band=FIT_BAND_HZ, max_residual=FIT_MAX_RESIDUAL, series="constant") -> dict:
    """The thesis's Y extraction on a measured two-port: thesis_single_frequency on Y at the
    frequencies at (same pick as figures()), and sweep_fit of the points in band with each
    port's shunt. {"single": {...}, "fit": {1: result, 2: result}, "fit_error": {port: message}}.
    The fit's Rs(f) is also given at the frequencies at: Re(1/(-Y12 - j w Cs)) with its Cs, and its
    series L there: Im(1/(-Y12 - j w Cs)) / w. series: sweep_fit's series form ("constant": Ls
    constant; "ladder": Ls the DC inductance, L falling with f on kimcoil.xsection's poles)."""
    f, y = _x._check_fy(f, Y, "extraction")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    ya, pick = at_points(f, y, at, "two-port")
    single = _x.thesis_single_frequency(at, ya)
    single["pick"] = pick
    k = (f >= band[0]) & (f <= band[1])
    fit, err = {}, {}
    for port in (1, 2):
        try:
            r = _x.sweep_fit(f[k], y[k], port=port, max_residual=max_residual, series=series)
        except KimcoilError as e:
            err[port] = str(e)
            continue
        r["points"] = int(k.sum())
        r["band_hz"] = (float(f[k][0]), float(f[k][-1]))
        zs = 1 / (-ya[:, 0, 1] - 1j * 2 * np.pi * at * r["cs_f"])
        r["rs_at_ohm"] = zs.real
        r["l_at_h"] = zs.imag / (2 * np.pi * at)
        fit[port] = r
    return {"single": single, "fit": fit, "fit_error": err, "max_residual": max_residual, "band_hz": band,
            "series": series}


# ---------------------------------------------------------------- the table


def table(folder, at=TABLE_HZ) -> str:
    """The printed table of both dies and their mean (module docstring)."""
    dies = measured(folder)
    figs = {d: figures(v.f, v.y, at, v.f1, v.z) for d, v in dies.items()}
    ext = {d: extraction(v.f, v.y, at) for d, v in dies.items()}
    rows = list(figs) + ["mean"]

    def mean(get):
        return np.mean([get(figs[d], ext[d]) for d in figs], axis=0)

    lines = [f"kimcoil.measure.silicon {folder}: IHP SG13G2 L3 2n0, measured, dies {', '.join(dies)}; mean = arithmetic mean of the dies' figures",
             f"two-port: {figs[DIES[0]]['pick']} (Y linear in f between neighbouring points); one-port: {figs[DIES[0]]['pick_diff']} grid points",
             "", "1. Figures: L, R = -1/Y12; Q = -Im Y11/Re Y11; shunt k = Ykk + Y12 as C = Im/w, G = Re; diff: Z = z0 (1+S11)/(1-S11)",
             f"{'die':6} {'f GHz':>6} {'L nH':>7} {'R ohm':>7} {'Q':>6} {'C1 fF':>7} {'G1 uS':>7} {'C2 fF':>7} {'G2 uS':>7} "
             f"{'Ldiff nH':>9} {'Rdiff ohm':>9} {'Qdiff':>6}"]
    cols = [("l_h", 1e9, "7.4f"), ("r_ohm", 1, "7.4f"), ("q", 1, "6.2f"), ("c1_f", 1e15, "7.2f"), ("g1_s", 1e6, "7.2f"),
            ("c2_f", 1e15, "7.2f"), ("g2_s", 1e6, "7.2f"), ("ldiff_h", 1e9, "9.4f"), ("rdiff_ohm", 1, "9.4f"), ("qdiff", 1, "6.2f")]
    for i, fx in enumerate(at):
        for d in rows:
            vals = [(mean(lambda g, e, c=c: g[c][i]) if d == "mean" else figs[d][c][i]) * s for c, s, _ in cols]
            lines.append(f"{d:6} {fx / 1e9:6.2f} " + " ".join(format(v, fmt) for v, (_, _, fmt) in zip(vals, cols)))
    lines += ["", "2. Self-resonance, GHz: two-port first Im(Y11) crossing from negative; one-port first Im(1/Zdiff) crossing"]
    for d in rows:
        a = mean(lambda g, e: g["srf_hz"]) if d == "mean" else figs[d]["srf_hz"]
        b = mean(lambda g, e: g["srf_diff_hz"]) if d == "mean" else figs[d]["srf_diff_hz"]
        lines.append(f"{d:6} two-port {a / 1e9:7.3f}   one-port {b / 1e9:7.3f}")
    lines += ["", "3. Thesis single-frequency extraction (eq. 3-15 to 3-24) on the two-port Y: Ls eq. 3-15, Rs = Re(-1/Y21),",
              "   C eq. 3-19/3-18 (sign corrected; the shunt's series C at port 1/2), R eq. 3-20/3-21, Q eq. 3-24",
              f"{'die':6} {'f GHz':>6} {'Ls nH':>7} {'Rs ohm':>7} {'C319 fF':>8} {'C318 fF':>8} {'R320 ohm':>9} {'R321 ohm':>9} {'Q324':>6}"]
    scols = [("ls_315", 1e9, "7.4f"), ("rs", 1, "7.4f"), ("c_319", 1e15, "8.2f"), ("c_318", 1e15, "8.2f"),
             ("r_320", 1, "9.1f"), ("r_321", 1, "9.1f"), ("q_324", 1, "6.2f")]
    for i, fx in enumerate(at):
        for d in rows:
            vals = [(mean(lambda g, e, c=c: e["single"][c][i]) if d == "mean" else ext[d]["single"][c][i]) * s for c, s, _ in scols]
            lines.append(f"{d:6} {fx / 1e9:6.2f} " + " ".join(format(v, fmt) for v, (_, _, fmt) in zip(vals, scols)))
    e0 = ext[DIES[0]]
    lines += ["", f"4. Sweep fit (kimcoil.extract.sweep_fit) over the measured points in {e0['band_hz'][0] / 1e9:g} to "
              f"{e0['band_hz'][1] / 1e9:g} GHz, max_residual {e0['max_residual']:g} (rms relative); Rs at the table's frequencies",
              f"{'die':6} {'port':>4} {'pts':>4} {'Ls nH':>7} {'Cs fF':>6} {'Cox fF':>7} {'Csub fF':>7} {'Rsub ohm':>8} "
              f"{'res ser':>8} {'res sh':>7}  Rs ohm at " + " ".join(f"{fx / 1e9:g}" for fx in at) + " GHz"]
    for port in (1, 2):
        ok = [d for d in figs if port in ext[d]["fit"]]
        for d in list(figs) + (["mean"] if len(ok) == len(figs) else []):
            if d != "mean" and port not in ext[d]["fit"]:
                lines.append(f"{d:6} {port:4d} fit failed: {ext[d]['fit_error'][port]}")
                continue
            if d == "mean":
                r = {k: mean(lambda g, e, k=k: e["fit"][port][k]) for k in
                     ("ls_h", "cs_f", "cox_f", "csub_f", "rsub_ohm", "residual_series", "residual_shunt", "rs_at_ohm")}
                r["points"] = ext[DIES[0]]["fit"][port]["points"]
            else:
                r = ext[d]["fit"][port]
            lines.append(f"{d:6} {port:4d} {r['points']:4d} {r['ls_h'] * 1e9:7.4f} {r['cs_f'] * 1e15:6.2f} {r['cox_f'] * 1e15:7.2f} "
                         f"{r['csub_f'] * 1e15:7.2f} {r['rsub_ohm']:8.1f} {r['residual_series']:8.4f} {r['residual_shunt']:7.4f}  "
                         + " ".join(f"{v:.4f}" for v in r["rs_at_ohm"]))
    return "\n".join(lines)


# ---------------------------------------------------------------- the vendor's layout

LAYOUT_LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}
T22 = math.tan(math.radians(22.5))


def layout_figures(gds) -> dict:
    """Figures of the layout of a symmetric octagonal spiral on TopMetal2 (the vendor's, or a cell
    kimcoil drew), um, ring centre at (0, 0): d_out across flats (TopMetal2's x extent), w, s, N
    from a horizontal cut through the centre; TopVia2 landings (TopMetal1-TopMetal2 overlaps
    holding cuts) and their cuts; crossings (TopMetal1 pieces inside the outer ring's box); leads
    (each piece of TopMetal2 or TopMetal1 below the outer ring's outer edge: x, width, end, the ring
    its column of metal reaches, and the LA/LB/LC text on it). "_area" carries the drawn areas."""
    import klayout.db as db

    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise SiliconError(f"{gds}: layout file missing")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise SiliconError(f"{gds}: not a readable layout: {e}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SiliconError(f"{gds}: {len(tops)} top cells; one wanted")
    top = tops[0]
    um = ly.dbu

    def u(v):
        return round(v * um, 6) + 0.0

    def region(name):
        li = ly.find_layer(*LAYOUT_LAYERS[name])
        if li is None:
            raise SiliconError(f"{gds}: no {name} {LAYOUT_LAYERS[name][0]}/{LAYOUT_LAYERS[name][1]} shapes")
        return db.Region(top.begin_shapes_rec(li)).merged()

    tm2, tm1, tv2 = region("TopMetal2"), region("TopMetal1"), region("TopVia2")
    if tm2.is_empty():
        raise SiliconError(f"{gds}: no TopMetal2 shapes in cell {top.name}")
    bb = tm2.bbox()
    d_out = bb.width()
    cx2 = bb.left + bb.right  # twice the centre, in dbu
    cy2 = 2 * bb.top - d_out
    if cx2 % 2 or cy2 % 2:
        raise SiliconError(f"{gds}: TopMetal2's centre falls between database units")
    cx, cy = cx2 // 2, cy2 // 2
    cut = db.Region(db.Box(bb.left - 1, cy - 1, bb.right + 1, cy + 1))
    spans = sorted((p.bbox().left, p.bbox().right) for p in (tm2 & cut).each())
    left = [sp for sp in spans if sp[1] <= cx]
    right = [sp for sp in spans if sp[0] >= cx]
    n = len(left)
    widths = {b - a for a, b in spans}
    if n < 1 or len(right) != n or len(widths) != 1:
        raise SiliconError(f"{gds}: TopMetal2 across the centre line reads {[(a * um, b * um) for a, b in spans]} um: "
                           "not the rings of a symmetric spiral")
    w = widths.pop()
    gaps = {left[i + 1][0] - left[i][1] for i in range(n - 1)}
    if len(gaps) > 1:
        raise SiliconError(f"{gds}: ring gaps {sorted(g * um for g in gaps)} um differ")
    s = gaps.pop() if gaps else 0
    a = [(d_out - w) / 2 - i * (w + s) for i in range(n)]  # ring centre lines, dbu from the centre

    cuts = list(tv2.each())
    landings = []
    for p in (tm1 & tm2).each():
        b = p.bbox()
        inside = [c for c in cuts if b.contains(c.bbox().center())]
        if inside:
            sizes = sorted({(u(c.bbox().width()), u(c.bbox().height())) for c in inside})
            landings.append({"box_um": [u(b.left - cx), u(b.bottom - cy), u(b.right - cx), u(b.top - cy)],
                             "cuts": len(inside), "cut_um": sizes})
    if sum(x["cuts"] for x in landings) != len(cuts):
        raise SiliconError(f"{gds}: {len(cuts) - sum(x['cuts'] for x in landings)} TopVia2 cut(s) outside a "
                           "TopMetal1-TopMetal2 overlap")
    ring_box = db.Box(bb.left, cy - d_out // 2, bb.right, cy + d_out // 2)
    crossings = []
    for p in tm1.each():
        b = p.bbox()
        if ring_box.contains(b.p1) and ring_box.contains(b.p2):
            crossings.append({"box_um": [u(b.left - cx), u(b.bottom - cy), u(b.right - cx), u(b.top - cy)],
                              "area_um2": round(p.area() * um * um, 6)})
    y_edge = cy - d_out // 2
    texts = [(sh.text_string, sh.text_pos) for li in ly.layer_indexes()
             for sh in top.shapes(li).each() if sh.is_text()]
    leads = []
    for name, reg in (("TopMetal2", tm2), ("TopMetal1", tm1)):
        if reg.is_empty():
            continue
        low = reg & db.Region(db.Box(bb.left - 1, reg.bbox().bottom - 1, bb.right + 1, y_edge))
        for p in low.each():
            b = p.bbox()
            col = (reg & db.Region(db.Box(b.left, b.bottom, b.right, bb.top))).merged()
            top_y = max(q.bbox().top for q in col.each() if q.bbox().bottom == b.bottom)
            ring = [i for i in range(n) if abs((cy - top_y) - (a[i] - w / 2)) < 1]
            label = [t for t, pos in texts if t in ("LA", "LB", "LC") and b.contains(pos)]
            leads.append({"name": label[0] if label else "", "layer": name, "x_um": u((b.left + b.right) / 2 - cx),
                          "width_um": u(b.width()), "end_below_outer_edge_um": u(y_edge - b.bottom),
                          "end_y_um": u(b.bottom - cy),
                          "from_ring": ("outer" if ring == [0] else "inner" if ring == [n - 1] else "") if ring else ""})
    leads.sort(key=lambda x: x["x_um"])
    record = {
        "source": gds.name,
        "cell": top.name,
        "dbu_um": um,
        "centre_um": [u(cx), u(cy)],
        "geometry": {"shape": "symmetric", "N": n, "d_out_um": u(d_out), "d_in_um": u(d_out - 2 * (n * w + (n - 1) * s)),
                     "w_um": u(w), "s_um": u(s)},
        "landings": landings,
        "crossings": crossings,
        "leads": leads,
    }
    cb = top.bbox()
    record["geometry"]["marker_um"] = [u(cb.left - cx), u(cb.bottom - cy), u(cb.right - cx), u(cb.top - cy)]
    record["geometry"]["marker_note"] = ("the cell's outline (its top cell's box: the no-fill and blocking layers); "
                                         "kimcoil.shunt puts the substrate's tie ring there")
    record["_area"] = {"tm2_um2": tm2.area() * um * um, "tm1_um2": tm1.area() * um * um}
    return record


def vendor_layout(gds) -> dict:
    """layout_figures() of the vendor's L3 2n0 and its centre lines LA -> LB in the geometry record's
    format, rebuilt on the measured rings (2 turns, one crossing at the top, leads LA, LB from the
    inner ring) and checked against (area(TopMetal2) + area(TopMetal1) - area(landings)) / w, which
    holds when every TopMetal1 and TopMetal2 shape is on the path (no tap lead, no pad)."""
    gds = pathlib.Path(gds)
    record = layout_figures(gds)
    record = {"made_by": f"python -m kimcoil.measure.silicon --layout {gds.name}", **record}
    area = record.pop("_area")
    g = record["geometry"]
    w, p, n = g["w_um"], g["w_um"] + g["s_um"], g["N"]
    a = [(g["d_out_um"] - w) / 2 - i * p for i in range(n)]
    segs = _vendor_segments(gds, record, a, w, p)
    length = sum(math.dist((x["x0"], x["y0"]), (x["x1"], x["y1"])) for x in segs)
    land_area = sum((x["box_um"][2] - x["box_um"][0]) * (x["box_um"][3] - x["box_um"][1]) for x in record["landings"])
    by_area = (area["tm2_um2"] + area["tm1_um2"] - land_area) / w
    if abs(by_area - length) > 0.2:
        raise SiliconError(f"{gds}: the centre lines rebuilt ({length:.3f} um) do not account for the drawn metal "
                           f"(area / w = {by_area:.3f} um)")
    g["length_um"] = round(length, 4)
    g["length_by_area_um"] = round(by_area, 4)
    g["segments"] = segs
    g["segments_note"] = ("centre lines from LA to LB, in the sense of the current; octagon corners at a tan(22.5 deg) "
                          "(exact, the drawing snaps them to its grid); crossing diagonals between x = -(w+s)/2 and +(w+s)/2")
    return record


def _vendor_segments(gds, rec, a, w, p) -> list[dict]:
    """Centre lines LA -> LB of the 2-turn symmetric octagon with one crossing at the top and the
    leads from the inner ring's bottom (the vendor's L3 2n0): um, ring centre at (0, 0)."""
    leads = {x["name"]: x for x in rec["leads"] if x["name"] in ("LA", "LB")}
    if rec["geometry"]["N"] != 2 or len(rec["crossings"]) != 1 or set(leads) != {"LA", "LB"}:
        raise SiliconError(f"{gds}: not the 2-turn symmetric octagon with one crossing and leads LA, LB that this reader rebuilds "
                           f"(N {rec['geometry']['N']}, {len(rec['crossings'])} crossing(s), leads {sorted(leads)})")
    la, lb = leads["LA"], leads["LB"]
    if not (la["layer"] == lb["layer"] and la["from_ring"] == lb["from_ring"] == "inner" and la["x_um"] < 0
            and abs(la["x_um"] + lb["x_um"]) < 1e-6 and abs(la["end_y_um"] - lb["end_y_um"]) < 1e-6):
        raise SiliconError(f"{gds}: leads {la} {lb}: not a symmetric pair from the inner ring, LA left")
    a0, a1 = a
    h = p / 2
    cr = rec["crossings"][0]["box_um"]
    if not (cr[1] > 0 and abs(cr[0] + cr[2]) < 1e-6):
        raise SiliconError(f"{gds}: crossing {cr} um is not on the axis at the top")
    tm1_land = [x["box_um"] for x in rec["landings"] if x["box_um"][1] > 0]
    if len(tm1_land) != 2:
        raise SiliconError(f"{gds}: the crossing has {len(tm1_land)} landing(s), two wanted")
    xc = {}
    for b in tm1_land:
        yc, xm = (b[1] + b[3]) / 2, (b[0] + b[2]) / 2
        ring = 0 if abs(yc - a0) < 1e-6 else 1 if abs(yc - a1) < 1e-6 else None
        if ring is None:
            raise SiliconError(f"{gds}: crossing landing {b} um is on neither ring")
        xc[ring] = xm
    if set(xc) != {0, 1} or abs(xc[0] + xc[1]) > 1e-6:
        raise SiliconError(f"{gds}: crossing landings {tm1_land} um are not one a ring, symmetric")
    # TopMetal1 runs (-h, a0) -> (h, a1) when its outer landing is on the left, else (-h, a1) -> (h, a0)
    tm1_outer_left = xc[0] < 0
    xl, ye, lay = lb["x_um"], la["end_y_um"], la["layer"]
    c0, c1 = a0 * T22, a1 * T22
    segs = []

    def run(points, layer, part="body"):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if (x0, y0) != (x1, y1):
                segs.append({"layer": layer, "x0": x0, "y0": y0, "x1": x1, "y1": y1, "w_um": w, "part": part})

    xl1 = abs(xc[1])  # landing centre on the inner ring's top, either side
    xl0 = abs(xc[0])
    run([(-xl, ye), (-xl, -a1)], lay, "lead")
    run([(-xl, -a1), (-c1, -a1), (-a1, -c1), (-a1, c1), (-c1, a1)], "TopMetal2")
    # inner ring left half to the crossing (-h, a1) -> (h, a0)
    d1 = "TopMetal2" if tm1_outer_left else "TopMetal1"
    if d1 == "TopMetal1":
        run([(-c1, a1), (-xl1, a1)], "TopMetal2")
        run([(-xl1, a1), (-h, a1), (h, a0), (xl0, a0)], "TopMetal1")
        run([(xl0, a0), (c0, a0)], "TopMetal2")
    else:
        run([(-c1, a1), (-h, a1), (h, a0), (c0, a0)], "TopMetal2")
    run([(c0, a0), (a0, c0), (a0, -c0), (c0, -a0), (-c0, -a0), (-a0, -c0), (-a0, c0), (-c0, a0)], "TopMetal2")
    # outer ring back to the crossing (-h, a0) -> (h, a1)
    if d1 == "TopMetal2":
        run([(-c0, a0), (-xl0, a0)], "TopMetal2")
        run([(-xl0, a0), (-h, a0), (h, a1), (xl1, a1)], "TopMetal1")
        run([(xl1, a1), (c1, a1)], "TopMetal2")
    else:
        run([(-c0, a0), (-h, a0), (h, a1), (c1, a1)], "TopMetal2")
    run([(c1, a1), (a1, c1), (a1, -c1), (c1, -a1), (xl, -a1)], "TopMetal2")
    run([(xl, -a1), (xl, ye)], lay, "lead")
    for x in segs:
        for k in ("x0", "y0", "x1", "y1"):
            x[k] = round(x[k], 6) + 0.0
    return segs


# ---------------------------------------------------------------- command line


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "--layout":
            print(json.dumps(vendor_layout(argv[1]), indent=1))
            return 0
        if len(argv) != 1 or argv[0].startswith("-"):
            print("usage: python -m kimcoil.measure.silicon DIR | --layout GDS", file=sys.stderr)
            return 2
        print(table(argv[0]))
    except KimcoilError as e:
        print(f"kimcoil.measure.silicon: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
