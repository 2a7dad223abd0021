"""kimcoil.measure.osc on synthetic waveforms (no simulator), and on raw files written here.

  O1  frequency: a known f to 1e-6 (catches a factor 2 and a half-period error: rising crossings only)
  O2  a record too short: fewer than 6 periods, and fewer than the two windows' 12, fails
  O3  an unsettled record: f drifting more than 0.5 MHz between the two windows fails; just inside passes
  O4  swing: the least p-p of the last 10 periods, the smaller period placed first and last
  O5  t90: a known exponential start, a dead oscillator (1e4 ns), a slow one (1e4 ns), one below the
      swing row (1e4 ns), a large kick (1e4 ns)
  O6  period_mean over whole periods of a known waveform
  O7  raw files: a missing, garbled or cut file, or one without a vector, fails naming it
"""

import math

import numpy as np
import pytest

from kimcoil.measure import MeasureError, osc

F = 2.4e9
DT = 2e-12


def sine(f=F, amp=0.6, t_end=40e-9, phase=0.3, dt=DT):
    t = np.arange(0.0, t_end, dt)
    return t, amp * np.sin(2 * math.pi * f * t + phase)


def test_frequency_known():
    t, v = sine()
    r = osc.frequency(t, v)
    assert r["f_hz"] == pytest.approx(F, rel=1e-6)
    assert r["f_first_hz"] == pytest.approx(F, rel=1e-6) and r["f_last_hz"] == pytest.approx(F, rel=1e-6)
    # half the frequency reads half: no factor 2 from counting both crossing directions
    t, v = sine(f=F / 2)
    assert osc.frequency(t, v)["f_hz"] == pytest.approx(F / 2, rel=1e-6)


def test_frequency_too_short():
    t, v = sine(t_end=5.5 / F)  # 5 whole periods
    with pytest.raises(MeasureError, match="whole period"):
        osc.frequency(t, v)
    t, v = sine(t_end=11.5 / F)  # 11: one short of the two windows
    with pytest.raises(MeasureError, match="two windows"):
        osc.frequency(t, v)


def _chirp(df_hz, n_periods=40):
    """A sine whose frequency steps by df_hz for the last 6 periods."""
    t = np.arange(0.0, (n_periods + 0.5) / F, DT)
    t_step = (n_periods - 6 + 0.25) / F
    f = np.where(t < t_step, F, F + df_hz)
    ph = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t)))) + 0.3
    return t, 0.6 * np.sin(ph)


def test_frequency_unsettled():
    t, v = _chirp(0.6e6)
    with pytest.raises(MeasureError, match="not settled"):
        osc.frequency(t, v)
    t, v = _chirp(0.4e6)
    osc.frequency(t, v)  # just inside


def _two_level(first_small: bool):
    """40 periods of 0.5 V amplitude with one period of 0.45 V among the last 10 (first or last of them)."""
    t = np.arange(0.0, 40.25 / F, DT)
    amp = np.full_like(t, 0.5)
    k = 30 if first_small else 39
    amp[(t >= k / F) & (t < (k + 1) / F)] = 0.45
    return t, amp * np.sin(2 * math.pi * F * t)


@pytest.mark.parametrize("first_small", [True, False])
def test_swing_least(first_small):
    t, v = _two_level(first_small)
    r = osc.swing(t, v)
    assert r["vpp_least"] == pytest.approx(0.9, rel=1e-4)
    assert r["vpp_greatest"] == pytest.approx(1.0, rel=1e-4)


def test_swing_too_short():
    t, v = sine(t_end=8.5 / F)
    with pytest.raises(MeasureError, match="whole period"):
        osc.swing(t, v)


def startup(amp=0.6, tau=5e-9, kick=100e-6, t_kick=1.5e-9, t_end=120e-9, slow=False):
    """A kicked oscillator: kick x exp((t - t_kick)/tau), limited at amp (tanh), from t_kick on."""
    t = np.arange(0.0, t_end, DT)
    x = np.maximum(t - t_kick, 0.0)
    grow = kick * np.exp(x / tau)
    env = amp * np.tanh(grow / amp) if not slow else kick * np.exp(x / tau)
    env[t < t_kick] = 0.0
    return t, env * np.sin(2 * math.pi * F * x + 0.5 * math.pi)


def test_t90_known():
    amp, tau, kick, t_kick = 0.6, 5e-9, 100e-6, 1.5e-9
    t, v = startup(amp, tau, kick, t_kick)
    r = osc.t90(t, v, t_kick)
    # |v| first reaches 0.9 amp at a peak near where amp tanh(kick e^(x/tau)/amp) = 0.9 amp
    x90 = tau * math.log(amp * math.atanh(0.9) / kick)
    assert r["reason"] is None
    assert r["t90_ns"] == pytest.approx((t_kick + x90) * 1e9, abs=0.5 / F * 1e9)
    assert r["steady_amp_v"] == pytest.approx(amp, rel=1e-3)


def test_t90_dead():
    t = np.arange(0.0, 100e-9, DT)
    r = osc.t90(t, np.zeros_like(t), 1.5e-9)
    assert r["t90_ns"] == osc.T90_FAIL_NS and r["reason"].startswith("dead")


def test_t90_slow():
    t, v = startup(tau=40e-9, slow=True)  # still growing at the end of the record
    r = osc.t90(t, v, 1.5e-9)
    assert r["t90_ns"] == osc.T90_FAIL_NS and r["reason"].startswith("slow")


def test_t90_below_swing_row():
    t, v = startup(amp=0.39)  # 0.78 V p-p steady, under the row's 0.8 V
    r = osc.t90(t, v, 1.5e-9)
    assert r["t90_ns"] == osc.T90_FAIL_NS and "swing row" in r["reason"]
    t, v = startup(amp=0.41)
    assert osc.t90(t, v, 1.5e-9)["reason"] is None


def test_t90_large_kick():
    t, v = startup(kick=2e-3)  # 20 x the stated 100 uV
    r = osc.t90(t, v, 1.5e-9, kick_v=100e-6)
    assert r["t90_ns"] == osc.T90_FAIL_NS and r["reason"].startswith("large kick")
    t, v = startup(kick=0.8e-3)  # 8 x: passes the kick check
    assert osc.t90(t, v, 1.5e-9, kick_v=100e-6)["reason"] is None


def test_period_mean():
    t, v = sine(amp=1.0, phase=0.0)
    x = 2.0 + v  # mean 2 over whole periods
    assert osc.period_mean(t, x, 10 / F, 22 / F) == pytest.approx(2.0, abs=1e-6)
    with pytest.raises(MeasureError, match="outside"):
        osc.period_mean(t, x, 0.0, 1.0)


def _write_raw(path, names, cols):
    n = len(cols[0])
    head = ["Title: kimcoil tests/test_osc.py", "Date: -", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{nm}\t{'time' if k == 0 else 'voltage'}" for k, nm in enumerate(names)]
    head += ["Binary:"]
    data = np.column_stack(cols).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\n").encode() + data)


def test_read_tran(tmp_path):
    t, v = sine(t_end=2e-9)
    p = tmp_path / "tran.raw"
    _write_raw(p, ["time", "v(outp)", "v(outn)"], [t, v / 2, -v / 2])
    r = osc.read_tran(p, ["v(outp)", "v(outn)"])
    assert np.allclose(r["v(outp)"] - r["v(outn)"], v)
    with pytest.raises(MeasureError, match="no vector v\\(xc.tail\\)"):
        osc.read_tran(p, ["v(outp)", "v(xc.tail)"])
    with pytest.raises(MeasureError, match="missing"):
        osc.read_tran(tmp_path / "none.raw", ["v(outp)"])
    cut = tmp_path / "cut.raw"
    cut.write_bytes(p.read_bytes()[:-13])
    with pytest.raises(MeasureError):
        osc.read_tran(cut, ["v(outp)"])
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"garbage\nmore garbage\n")
    with pytest.raises(MeasureError):
        osc.read_tran(bad, ["v(outp)"])
