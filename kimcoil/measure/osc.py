"""Waveform measurements of an oscillator's transient (architecture sec. 9, benches tune and startup).

Used by kimcoil.docs.core_sizing (the schematic run of the core) and, later, by the VCO's tune and
startup post scripts. Every figure is taken from the differential waveform vd = v(OUTP) - v(OUTN)
of one ngspice binary raw file:

  rising_crossings(t, vd)       the rising zero crossings, each interpolated linearly between its
                                two samples
  frequency(t, vd)              f over the last two successive windows of WINDOW (6) periods each;
                                the two windows must agree within SETTLE_HZ (0.5 MHz), else the
                                record has not settled and no figure is given
  swing(t, vd)                  the least peak-to-peak of vd over each of the last PERIODS_STEADY
                                (10) whole periods (each peak refined by a parabola through its
                                three samples)
  period_mean(t, x, ...)        the mean of x over whole periods (supply current, tail voltage)
  t90(t, vd, t_kick_s, ...)     start-up time: from t = 0 (supply switch-on) until |vd| first
                                reaches 90 % of the steady amplitude, the mean half peak-to-peak of
                                the last PERIODS_STEADY periods. T90_FAIL_NS (1e4 ns) when the
                                oscillator is dead (fewer than PERIODS_STEADY + 1 rising crossings),
                                slow (those periods' amplitudes spread by more than STEADY_REL, 1 %),
                                below the swing row (steady p-p under SWING_MIN_VPP, 0.8 V), or when
                                the kick was larger than stated (|vd| above KICK_MAX_X times the
                                stated kick within KICK_WINDOW_PERIODS periods after it ends), so a
                                dead or slow oscillator fails by value and a large kick cannot pass.

A record too short for the figure (fewer than 2 x WINDOW periods for frequency, fewer than
PERIODS_STEADY for swing), a frequency drift between windows, a missing, garbled or cut raw file, a
missing vector or a non-finite sample is a MeasureError naming the file or the figure; no figure
is made up.
"""

from __future__ import annotations

import math

import numpy as np

from . import MeasureError

WINDOW = 6  # periods in one frequency window (architecture sec. 9: at least 6 by zero crossings)
SETTLE_HZ = 0.5e6  # two successive windows within 0.5 MHz (architecture sec. 9, tune bench)
PERIODS_STEADY = 10  # the steady amplitude: the last 10 periods (architecture sec. 9, startup bench)
STEADY_REL = 0.01  # those periods' amplitudes within 1 % of their mean
SWING_MIN_VPP = 0.8  # vco.limits.toml row 3, V differential p-p
T90_FAIL_NS = 1.0e4
T90_FRACTION = 0.9
KICK_MAX_X = 10.0  # |vd| after the kick at most 10 x the stated kick
KICK_WINDOW_PERIODS = 0.5  # half a period after the kick's end: one peak of either sign


def _arrays(t, x, what: str):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape:
        raise MeasureError(f"{what}: time and values differ in shape ({t.shape} and {x.shape})")
    if len(t) < 3:
        raise MeasureError(f"{what}: {len(t)} samples; a transient record wants more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError(f"{what}: a sample is not finite")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError(f"{what}: time does not rise strictly")
    return t, x


def rising_crossings(t, vd) -> np.ndarray:
    """Times where vd crosses zero going up, each interpolated linearly between its samples."""
    t, vd = _arrays(t, vd, "rising_crossings")
    neg = vd < 0.0
    k = np.nonzero(neg[:-1] & ~neg[1:])[0]
    return t[k] - vd[k] * (t[k + 1] - t[k]) / (vd[k + 1] - vd[k])


def frequency(t, vd, window: int = WINDOW, settle_hz: float = SETTLE_HZ) -> dict:
    """{f_hz, f_first_hz, f_last_hz, t_start_s, t_end_s}: the oscillation frequency over the last two
    successive windows of `window` periods (f_hz over both), each window's own frequency; a record of
    fewer than 2 x window whole periods, or windows that differ by more than settle_hz, fails."""
    tc = rising_crossings(t, vd)
    need = 2 * window + 1
    if len(tc) < need:
        raise MeasureError(f"frequency: {max(len(tc) - 1, 0)} whole period(s) in the record; two windows of "
                           f"{window} periods ({need} rising crossings) wanted")
    a, m, b = tc[-need], tc[-window - 1], tc[-1]
    f1, f2 = window / (m - a), window / (b - m)
    if abs(f2 - f1) > settle_hz:
        raise MeasureError(f"frequency: not settled: the last two {window}-period windows read {f1 / 1e6:.4f} and "
                           f"{f2 / 1e6:.4f} MHz, {abs(f2 - f1) / 1e6:.4f} MHz apart (at most {settle_hz / 1e6:g} MHz)")
    return {"f_hz": 2 * window / (b - a), "f_first_hz": f1, "f_last_hz": f2, "t_start_s": a, "t_end_s": b}


def _peak(t, x, k: int, sign: float) -> float:
    """sign * x at its extreme near sample k, refined by the parabola through samples k-1, k, k+1."""
    if k <= 0 or k >= len(x) - 1:
        return sign * x[k]
    t0, t1, t2 = t[k - 1], t[k], t[k + 1]
    y0, y1, y2 = sign * x[k - 1], sign * x[k], sign * x[k + 1]
    d0, d2 = t0 - t1, t2 - t1
    den = d0 * d2 * (d0 - d2)
    if den == 0.0:
        return y1
    a = ((y0 - y1) * d2 - (y2 - y1) * d0) / den
    b = ((y2 - y1) * d0 * d0 - (y0 - y1) * d2 * d2) / den
    if a >= 0.0:
        return y1
    return max(y1, y1 - b * b / (4.0 * a))


def period_swings(t, vd, tc) -> np.ndarray:
    """Peak-to-peak of vd within each whole period between successive crossings tc."""
    out = []
    for a, b in zip(tc[:-1], tc[1:]):
        idx = np.nonzero((t >= a) & (t <= b))[0]
        if len(idx) < 2:
            raise MeasureError(f"swing: the period from {a * 1e9:.4f} to {b * 1e9:.4f} ns holds {len(idx)} sample(s)")
        seg = vd[idx]
        hi = _peak(t, vd, int(idx[np.argmax(seg)]), 1.0)
        lo = -_peak(t, vd, int(idx[np.argmin(seg)]), -1.0)
        out.append(hi - lo)
    return np.array(out)


def swing(t, vd, periods: int = PERIODS_STEADY) -> dict:
    """{vpp_least, vpp_greatest, periods}: the least (and greatest) peak-to-peak of vd over each of the
    last `periods` whole periods."""
    t, vd = _arrays(t, vd, "swing")
    tc = rising_crossings(t, vd)
    if len(tc) < periods + 1:
        raise MeasureError(f"swing: {max(len(tc) - 1, 0)} whole period(s) in the record; {periods} wanted")
    pp = period_swings(t, vd, tc[-periods - 1:])
    return {"vpp_least": float(np.min(pp)), "vpp_greatest": float(np.max(pp)), "periods": periods}


def period_mean(t, x, t_start_s: float, t_end_s: float) -> float:
    """The mean of x from t_start_s to t_end_s (whole periods, the ends interpolated), trapezoid rule."""
    t, x = _arrays(t, x, "period_mean")
    if not (t[0] <= t_start_s < t_end_s <= t[-1]):
        raise MeasureError(f"period_mean: {t_start_s:g} to {t_end_s:g} s lies outside the record "
                           f"({t[0]:g} to {t[-1]:g} s)")
    inner = (t > t_start_s) & (t < t_end_s)
    tt = np.concatenate(([t_start_s], t[inner], [t_end_s]))
    xx = np.concatenate(([np.interp(t_start_s, t, x)], x[inner], [np.interp(t_end_s, t, x)]))
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t_end_s - t_start_s))


def t90(t, vd, t_kick_end_s: float, kick_v: float = 100e-6, periods: int = PERIODS_STEADY) -> dict:
    """{t90_ns, steady_amp_v, spread, reason, kick_seen_v}: start-up time from t = 0 to the first |vd| >= 90 % of the
    steady amplitude (the mean half p-p of the last `periods` periods). t90_ns = T90_FAIL_NS with the
    reason when the oscillator is dead, slow, below the swing row, or the kick was too large."""
    t, vd = _arrays(t, vd, "t90")
    if not (kick_v > 0.0 and math.isfinite(kick_v)):
        raise MeasureError(f"t90: the stated kick {kick_v!r} V is not a positive number")
    if not (t[0] <= t_kick_end_s < t[-1]):
        raise MeasureError(f"t90: the kick's end {t_kick_end_s:g} s lies outside the record")

    def fail(reason, amp=float("nan"), spread=float("nan"), kick=float("nan")):
        return {"t90_ns": T90_FAIL_NS, "steady_amp_v": amp, "spread": spread, "reason": reason, "kick_seen_v": kick}

    tc = rising_crossings(t, vd)
    tc = tc[tc > t_kick_end_s]
    if len(tc) < periods + 1:
        return fail(f"dead: {max(len(tc) - 1, 0)} whole period(s) after the kick, {periods} wanted")
    amp = period_swings(t, vd, tc[-periods - 1:]) / 2.0
    mean = float(np.mean(amp))
    spread = float((np.max(amp) - np.min(amp)) / mean) if mean > 0 else float("inf")
    if not spread <= STEADY_REL:
        return fail(f"slow: the last {periods} periods' amplitudes spread {100 * spread:.2f} % "
                    f"(at most {100 * STEADY_REL:g} %)", mean, spread)
    if 2.0 * mean < SWING_MIN_VPP:
        return fail(f"below the swing row: steady {2 * mean:.4f} V p-p < {SWING_MIN_VPP} V", mean, spread)
    period = (tc[-1] - tc[-periods - 1]) / periods
    early = (t >= t_kick_end_s) & (t <= t_kick_end_s + KICK_WINDOW_PERIODS * period)
    kick_seen = float(np.max(np.abs(vd[early]))) if np.any(early) else float(abs(np.interp(t_kick_end_s, t, vd)))
    if kick_seen > KICK_MAX_X * kick_v:
        return fail(f"large kick: |vd| {kick_seen * 1e3:.4g} mV within {KICK_WINDOW_PERIODS:g} periods of the kick, "
                    f"more than {KICK_MAX_X:g} x the stated {kick_v * 1e6:g} uV", mean, spread, kick_seen)
    level = T90_FRACTION * mean
    hit = np.nonzero(np.abs(vd) >= level)[0]
    k = int(hit[0])
    if k == 0:
        t_hit = t[0]
    else:
        y0, y1 = abs(vd[k - 1]), abs(vd[k])
        t_hit = t[k - 1] + (level - y0) * (t[k] - t[k - 1]) / (y1 - y0) if y1 != y0 else t[k]
    return {"t90_ns": float(t_hit * 1e9), "steady_amp_v": mean, "spread": spread, "reason": None,
            "kick_seen_v": kick_seen}


def read_tran(path, vectors) -> dict:
    """{name: float array} of `vectors` and time from one ngspice binary raw file of a transient;
    a missing, garbled or cut file, a missing or complex vector, or a non-finite sample fails."""
    from .. import extract as _x

    try:
        v = _x.read_raw(path)
    except _x.ExtractError as e:
        raise MeasureError(str(e)) from None
    want = ["time", *[n.lower() for n in vectors]]
    missing = [n for n in want if n not in v]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (the file holds {', '.join(sorted(v))})")
    out = {}
    for n in want:
        a = v[n]
        if np.iscomplexobj(a):
            raise MeasureError(f"{path}: {n} is complex; a transient's vectors are real")
        a = np.asarray(a, dtype=float)
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"{path}: {n} holds a non-finite sample")
        out[n] = a
    if len(out["time"]) < 3 or np.any(np.diff(out["time"]) <= 0.0):
        raise MeasureError(f"{path}: time does not rise strictly over at least 3 samples")
    return out
