"""kimcoil.extract: raw files, ngspice runs, S to Y, the thesis single-frequency equations
(thesis sec. 3-3, eq. 3-15 to 3-24, 3-28 to 3-31), the sweep fit (architecture sec. 6), Q and
SRF; design review R4, R5, R13.

Cases: tests/cases/extract/pi_cases.py (hand-built Pis), garbled_line.spice, unknown_model.spice.
"""

import dataclasses
import importlib.util
import math
import os
import pathlib
import subprocess

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from kimcoil import extract as x
from kimcoil import netlist as n

CASES = pathlib.Path(__file__).parent / "cases" / "extract"
_spec = importlib.util.spec_from_file_location("pi_cases", CASES / "pi_cases.py")
pi_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pi_cases)

PIS = pi_cases.cases()
BY = {p.cell: p for p in PIS}
SWEEP = ("lin", 100, 0.1e9, 10e9)  # 0.1 to 10 GHz, 100 points
K_SI = 1.380649e-23  # J/K
T27 = 300.15  # K


def pins(p):
    return x.CENTRE_TAP if p.centre_tap else x.TWO_PORT


def y_ac(p, sweep=SWEEP, **kw):
    return x.y_by_ac(n.pi_subckt(p), f"{p.cell}_pi", pins(p), sweep, **kw)


def y_pi(p, f, temp_c=27.0, rs=None):
    """Y of the pi by hand (analytic), at frequencies f."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f
    r = np.array([p.rs(fi, temp_c) for fi in f]) if rs is None else rs
    yser = 1 / (r + 1j * w * p.ls_h) + 1j * w * p.cs_f
    ysh = 1 / (1 / (1j * w * p.cox_f) + p.rsub_ohm / (1 + 1j * w * p.rsub_ohm * p.csub_f))
    y = np.empty((len(f), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = yser + ysh
    y[:, 0, 1] = y[:, 1, 0] = -yser
    return y


# ---------------------------------------------------------------- raw files

RC_DECK = """* RC for the raw-file tests: i(v1) = 1/(R + 1/(j w C))
V1 a 0 dc 1 ac 1
R1 a b 1k
C1 b 0 1p
.control
set filetype=binary
op
ac lin 3 1e8 1e9
write ac.raw i(v1) v(b)
write two.raw op1.i(v1) ac1.v(b)
set filetype=ascii
write asc.raw v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    d = tmp_path_factory.mktemp("raw")
    (d / "rc.cir").write_text(RC_DECK)
    (d / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=d, check=True, capture_output=True, env=dict(os.environ, HOME=str(d)))
    return d


def test_read_raw_full_precision(raws):
    v = x.read_raw(raws / "ac.raw")
    assert sorted(v) == ["frequency", "i(v1)", "v(b)"]
    assert v["frequency"].dtype == np.float64 and v["i(v1)"].dtype == np.complex128
    assert np.allclose(v["frequency"], [1e8, 5.5e8, 1e9], rtol=0, atol=0)
    w = 2 * np.pi * v["frequency"]
    want = -1 / (1e3 + 1 / (1j * w * 1e-12))
    # to 1e-13: a 7-digit print would miss by about 1e-7
    assert np.max(np.abs(v["i(v1)"] - want) / np.abs(want)) < 1e-13


def test_read_raw_plots_two(raws):
    plots = x.read_raw_plots(raws / "two.raw")
    assert [p["plotname"] for p in plots] == ["Operating Point", "AC Analysis"]
    op = plots[0]["vectors"]
    assert list(op) == ["v(a)", "i(op1.i(v1))"] and op["v(a)"].dtype == np.float64
    assert op["v(a)"][0] == 1.0 and op["i(op1.i(v1))"][0] == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(x.ExtractError, match=r"two.raw: holds 2 plots \(Operating Point, AC Analysis\)"):
        x.read_raw(raws / "two.raw")


def _bad(raws, tmp_path, name, mutate):
    data = (raws / "ac.raw").read_bytes()
    p = tmp_path / name
    p.write_bytes(mutate(data))
    return p


@pytest.mark.parametrize(
    "name, mutate, msg",
    [
        ("cut_data.raw", lambda b: b[:-8], r"cut_data.raw: raw file cut short: plot 'AC Analysis' wants 144 data bytes \(3 points x 3 variables\), 136 there"),
        ("cut_one.raw", lambda b: b[:-1], "cut_one.raw: raw file cut short"),
        ("cut_binary.raw", lambda b: b[: b.index(b"Binary:") + 3], "cut_binary.raw: raw file cut short in its header"),
        ("cut_vars.raw", lambda b: b[: b.index(b"\t1\ti(v1)")], "cut_vars.raw: raw file cut short in its variable list"),
        ("points.raw", lambda b: b.replace(b"No. Points: 3", b"No. Points: three"), r"points.raw: garbled raw header: No. Points = 'three'"),
        ("nvars.raw", lambda b: b.replace(b"No. Variables: 3", b"No. Variables: 4"), "nvars.raw: garbled raw header: variable 3 of 4"),
        ("flags.raw", lambda b: b.replace(b"Flags: complex", b"Flags: cmplx"), "flags.raw: garbled raw header: Flags = 'cmplx'"),
        ("noflags.raw", lambda b: b.replace(b"Flags: complex\n", b""), "noflags.raw: garbled raw header of plot 1: no 'Flags:' line"),
        ("index.raw", lambda b: b.replace(b"\t1\ti(v1)", b"\t7\ti(v1)"), "index.raw: garbled raw header: variable 1 of 3 reads"),
        ("nokey.raw", lambda b: b.replace(b"Plotname: AC Analysis", b"Plotname AC Analysis"), "nokey.raw: garbled raw header at byte 0"),
        ("binary.raw", lambda b: b.replace(b"Title: ", b"Title: \xff\xfe"), "binary.raw: garbled raw header at byte 0: not ASCII text"),
        ("tail.raw", lambda b: b + b"garbage", "tail.raw: garbled raw file: 7 bytes after plot 1 that begin no plot"),
        ("notitle.raw", lambda b: b.replace(b"Title: ", b"Tittle: "), "notitle.raw: garbled raw header: no 'Title:' line"),
        ("empty.raw", lambda b: b"", "empty.raw: raw file empty"),
        ("nan.raw", lambda b: b[:-8] + np.array([np.nan]).tobytes(), r"nan.raw: plot 'AC Analysis': v\(b\) holds non-finite values"),
    ],
)
def test_read_raw_refuses(raws, tmp_path, name, mutate, msg):
    with pytest.raises(x.ExtractError, match=msg):
        x.read_raw(_bad(raws, tmp_path, name, mutate))


def test_read_raw_missing_and_ascii(raws, tmp_path):
    with pytest.raises(x.ExtractError, match="nothere.raw: raw file missing"):
        x.read_raw(tmp_path / "nothere.raw")
    with pytest.raises(x.ExtractError, match="asc.raw: ASCII raw file"):
        x.read_raw(raws / "asc.raw")


# ---------------------------------------------------------------- ngspice errors


def test_unparsed_line_surfaces():
    text = (CASES / "garbled_line.spice").read_text()
    with pytest.raises(x.ExtractError, match=r"y_by_ac\(garbled\): ngspice \(exit code 1\): Netlist line no\. \d+: .*Expression err: 1\.2\+\*3\}.*deck line \d+: R1 n1 m r=\{1\.2\+\*3\} noisy=1"):
        x.y_by_ac(text, "garbled", x.TWO_PORT, 2.4e9)


def test_unknown_model_surfaces():
    text = (CASES / "unknown_model.spice").read_text()
    with pytest.raises(x.ExtractError, match=r"exit code 1\): Error on line \d+ or its substitute: \| q\.x1\.q1 .*deck line \d+: Q1 p m sub"):
        x.s_by_sp(text, "nomodel", x.TWO_PORT, 2.4e9)


def test_bench_refusals():
    sub = n.pi_subckt(BY["hand_two_bare"])
    with pytest.raises(x.ExtractError, match=r"\.subckt has 3 pins \(p m sub\), 4 roles given"):
        x.y_by_ac(sub, "hand_two_bare_pi", x.CENTRE_TAP, 2.4e9)
    with pytest.raises(x.ExtractError, match="holds no '.subckt other' line"):
        x.y_by_ac(sub, "other", x.TWO_PORT, 2.4e9)
    with pytest.raises(x.ExtractError, match="want one '1' and one '2'"):
        x.y_by_ac(sub, "hand_two_bare_pi", ("1", "1", "gnd"), 2.4e9)
    with pytest.raises(x.ExtractError, match="none of"):
        x.y_by_ac(sub, "hand_two_bare_pi", ("1", "2", "vss"), 2.4e9)
    with pytest.raises(x.ExtractError, match="holds a '.end' line"):
        x.y_by_ac(sub + ".end\n", "hand_two_bare_pi", x.TWO_PORT, 2.4e9)
    for bad in [("log", 3, 1e9, 2e9), ("lin", 0, 1e9, 2e9), ("lin", 3, 2e9, 1e9), ("lin", 3.0, 1e9, 2e9), -1.0, "2.4e9"]:
        with pytest.raises(x.ExtractError, match="sweep"):
            x.y_by_ac(sub, "hand_two_bare_pi", x.TWO_PORT, bad)


# ---------------------------------------------------------------- the 2 % proof


@pytest.mark.parametrize("p", PIS, ids=lambda p: p.cell)
def test_sweep_fit_returns_every_element_within_2_percent(p):
    f, y = y_ac(p)
    assert len(f) == 100 and f[0] == 0.1e9 and f[-1] == pytest.approx(10e9, rel=1e-15)
    fit = x.sweep_fit(f, y)
    for key, want in (("ls_h", p.ls_h), ("cs_f", p.cs_f), ("cox_f", p.cox_f), ("csub_f", p.csub_f), ("rsub_ohm", p.rsub_ohm)):
        assert fit[key] == pytest.approx(want, rel=0.02), key
    rs = np.array([p.rs(fi) for fi in f])
    assert np.all(np.abs(fit["rs_ohm"] / rs - 1) < 0.02)
    print(f"\n{p.cell}: sweep fit, largest error {max(abs(fit[k] / v - 1) for k, v in (('ls_h', p.ls_h), ('cs_f', p.cs_f), ('cox_f', p.cox_f), ('csub_f', p.csub_f), ('rsub_ohm', p.rsub_ohm))):.2g}, Rs {np.max(np.abs(fit['rs_ohm'] / rs - 1)):.2g}")


@pytest.mark.parametrize("p", PIS, ids=lambda p: p.cell)
def test_s_to_y_against_scikit_rf_and_ac(p):
    f, s = x.s_by_sp(n.pi_subckt(p), f"{p.cell}_pi", pins(p), SWEEP)
    y = x.s_to_y(s)
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    assert np.max(np.abs(y - net.y) / np.abs(net.y)) < 1e-9
    f2, y2 = y_ac(p)
    assert np.array_equal(f, f2)
    assert np.max(np.abs(y - y2) / np.abs(y2)) < 1e-9  # .sp updates hertz: Rs(f) as in .ac
    # the shunt (Y11 + Y12) too, where over a shield Csub is a small part of it
    assert np.max(np.abs((y[:, 0, 0] + y[:, 0, 1]) / (y2[:, 0, 0] + y2[:, 0, 1]) - 1)) < 1e-9


def test_s_to_y_series_resistor_by_hand():
    r = 30.0
    s = np.array([[r / (r + 100), 100 / (r + 100)], [100 / (r + 100), r / (r + 100)]])
    assert np.allclose(x.s_to_y(s), [[1 / r, -1 / r], [-1 / r, 1 / r]], rtol=1e-14, atol=0)
    assert np.allclose(x.s_to_y(s * 1.0, z0=75.0) * 75.0, x.s_to_y(s) * 50.0, rtol=1e-14)
    with pytest.raises(x.ExtractError, match="shape"):
        x.s_to_y(np.zeros((3, 3)))
    with pytest.raises(x.ExtractError, match="z0"):
        x.s_to_y(s, z0=0)
    with pytest.raises(x.ExtractError, match="no Y"):
        x.s_to_y(-np.eye(2))


# ---------------------------------------------------------------- hand calculations

# A pi whose capacitive elements are negligible: Cs, Cox, Csub 1 zF, Rsub 1 Gohm.
TINY = 1e-21
SERIES_ONLY = dataclasses.replace(BY["hand_two_bare"], cell="series_only", cs_f=TINY, cox_f=TINY, csub_f=TINY, rsub_ohm=1e9)


def test_rs_at_85c_by_hand():
    # thesis eq. 2-12 at 2.4 GHz, 85 C, by hand (design review R4)
    f, mu0 = 2.4e9, 4e-7 * math.pi
    hand = {  # part: rho(85) ohm m, delta m, t/delta, 1 - exp(-t/delta), rho/delta ohm, Rs ohm
        "TopMetal2": (3.975642e-8, 2.048416e-6, 1.464546, 0.7688171, 0.01940837, 2.019557),
        "TopMetal1": (4.337064e-8, 2.139501e-6, 0.9347976, 0.6073347, 0.02027138, 0.1001329),
    }
    for part in SERIES_ONLY.rs_parts:
        rho, delta, x_, one, rd, rs = hand[part.layer]
        assert rho == pytest.approx(part.rho27_ohm_m * (1 + part.tc1 * (85 - 27)), rel=1e-6)
        assert delta == pytest.approx(math.sqrt(rho / (math.pi * f * mu0)), rel=1e-6)
        assert x_ == pytest.approx(part.t_m / delta, rel=1e-6)
        assert one == pytest.approx(1 - math.exp(-x_), rel=1e-6)
        assert rd == pytest.approx(rho / delta, rel=1e-6)
        assert rs == pytest.approx(part.squares * rd / one, rel=1e-6)
    rs_hand = 2.019557 + 0.1001329  # 2.119690 ohm
    # shunt negligible: -1/Y21 = Z / (1 + j w Cs Z), Z = Rs + j w Ls, so Re(-1/Y21) moves by about
    # 2 w Cs Im(Z) relative: below 1e-8
    w = 2 * math.pi * f
    assert 2 * w * TINY * w * SERIES_ONLY.ls_h < 1e-8
    f_, y = y_ac(SERIES_ONLY, f, temp_c=85.0)
    rs_ac = (-1 / y[0, 1, 0]).real
    assert rs_ac == pytest.approx(rs_hand, rel=1e-6)
    # +14 % over 27 C (design review R4)
    assert rs_ac / SERIES_ONLY.rs(f, 27.0) == pytest.approx(1.1424, abs=1e-4)


def test_q_by_hand_where_shunt_is_negligible():
    # 27 C, 2.4 GHz: Rs = 1.769105 (TopMetal2) + 0.08635939 (TopMetal1) = 1.855464 ohm (eq. 2-12 by hand)
    f = 2.4e9
    w = 2 * math.pi * f
    rs_hand = 1.769105 + 0.08635939
    assert rs_hand == pytest.approx(SERIES_ONLY.rs(f), rel=1e-6)
    q_hand = w * 1.6e-9 / rs_hand  # 13.00345
    assert q_hand == pytest.approx(13.00345, rel=1e-6)
    f_, y = y_ac(SERIES_ONLY, f)
    # the shunt seen at port 1 (port 2 grounded), Cs and Cox, moves Im(Y11) by below 1e-8
    yser = 1 / (rs_hand + 1j * w * 1.6e-9)
    assert w * (TINY + TINY) / abs(yser.imag) < 1e-8
    assert x.q(y)[0] == pytest.approx(q_hand, rel=1e-6)
    assert x.thesis_single_frequency(f_, y)["q_324"][0] == pytest.approx(q_hand, rel=1e-6)


def _noise_ref(p, f, rs=None):
    z = 1 / y_pi(p, f, rs=rs)[0, 0, 0]
    return math.sqrt(4 * K_SI * T27 * z.real)


def test_noise_is_4kt_re_z():
    # design review R5; ngspice's Boltzmann constant (CODATA 2014, 1.38064852e-23) is 3.5e-7 below the SI one
    p, f = BY["hand_two_bare"], 2.4e9
    sub = n.pi_subckt(p)
    f_, y = y_ac(p, f)
    ref = math.sqrt(4 * K_SI * T27 * (1 / y[0, 0, 0]).real)
    assert ref == pytest.approx(_noise_ref(p, f), rel=1e-9)
    for port in (1, 2):
        assert x.onoise_by_port(sub, f"{p.cell}_pi", pins(p), f, port=port) ** 2 == pytest.approx(ref**2, rel=1e-6)
    # without noisy=1 the series resistor is noiseless: only Rsub's noise is left
    quiet = sub.replace("} noisy=1\n", "}\n")
    assert quiet.count("noisy") == 1  # the comment line only
    v = x.onoise_by_port(quiet, f"{p.cell}_pi", pins(p), f)
    assert (v / ref) ** 2 < 0.3


def test_noise_takes_one_frequency():
    p = BY["hand_two_bare"]
    with pytest.raises(x.ExtractError, match="one frequency"):
        x.onoise_by_port(n.pi_subckt(p), f"{p.cell}_pi", pins(p), ("lin", 3, 1e9, 2e9))
    with pytest.raises(x.ExtractError, match="neither 1 nor 2"):
        x.onoise_by_port(n.pi_subckt(p), f"{p.cell}_pi", pins(p), 2.4e9, port=3)


def test_noise_lags_one_analysis_point():
    # ngspice's .noise evaluates the hertz resistor at the previous point's hertz: a lone .noise
    # at 2.4 GHz with f_tran 1 GHz gives the noise of the pi with Rs(1 GHz); onoise_by_port primes
    p, f = BY["hand_two_bare"], 2.4e9
    sub, name = n.pi_subckt(p), f"{p.cell}_pi"
    stale = x.onoise_by_port(sub, name, pins(p), f, params="f_tran=1e9", prime=False)
    assert stale == pytest.approx(_noise_ref(p, f, rs=np.array([p.rs(1e9)])), rel=1e-6)
    assert abs(stale / _noise_ref(p, f) - 1) > 0.05
    primed = x.onoise_by_port(sub, name, pins(p), f, params="f_tran=1e9")
    assert primed == pytest.approx(_noise_ref(p, f), rel=1e-6)


# ---------------------------------------------------------------- thesis single-frequency equations


@pytest.mark.parametrize("cell", ["hand_two_bare", "hand_two_pgs"])
def test_thesis_single_frequency_bias_at_2p4_ghz(cell):
    """Bias of eq. 3-15..3-24 at 2.4 GHz against the netlisted elements; no bar, the closed forms
    below say what each one reads."""
    p, f = BY[cell], 2.4e9
    w = 2 * math.pi * f
    f_, y = y_ac(p, f)
    t = {k: v[0] for k, v in x.thesis_single_frequency(f_, y).items()}
    rs = p.rs(f)
    zser = 1 / (1 / (rs + 1j * w * p.ls_h) + 1j * w * p.cs_f)  # -1/Y21
    zsh = 1 / (1j * w * p.cox_f) + p.rsub_ohm / (1 + 1j * w * p.rsub_ohm * p.csub_f)  # 1/(Y11 + Y12)
    w2lc = w**2 * p.ls_h * p.cs_f
    wrc = w * p.rsub_ohm * p.csub_f
    # 3-15 reads Im(-1/Y21)/w: Ls (1 + w^2 Ls Cs) to first order
    assert t["ls_315"] == pytest.approx(zser.imag / w, rel=1e-9)
    assert abs((t["ls_315"] / p.ls_h - 1) / w2lc - 1) < 0.05
    # Re(-1/Y21) reads Rs (1 + 2 w^2 Ls Cs) to first order; 3-17's minus root is the same number
    assert t["rs"] == pytest.approx(zser.real, rel=1e-9)
    assert abs((t["rs"] / rs - 1) / (2 * w2lc) - 1) < 0.05
    assert t["rs_317_minus"] == pytest.approx(t["rs"], rel=1e-9)
    assert t["rs_317_plus"] == pytest.approx((w * t["ls_315"]) ** 2 / t["rs"], rel=1e-9)
    # 3-16 with 3-15's Ls and that Rs inverts Y21 as if Cs were absent: Cs = 0
    assert abs(t["cs_316"]) < 1e-9 * p.cs_f
    # 3-19 corrected: the shunt's series C, 1/C = 1/Cox + w^2 Rsub^2 Csub / (1 + (w Rsub Csub)^2)
    assert t["c_319"] == pytest.approx(1 / (1 / p.cox_f + w**2 * p.rsub_ohm**2 * p.csub_f / (1 + wrc**2)), rel=1e-9)
    assert t["c_318"] == pytest.approx(t["c_319"], rel=1e-9)
    assert t["c_319_printed"] == pytest.approx(-t["c_319"], rel=1e-12)  # as printed: negative
    # 3-20: Rsub / (1 + (w Rsub Csub)^2)
    assert t["r_320"] == pytest.approx(zsh.real, rel=1e-9)
    assert t["r_320"] == pytest.approx(p.rsub_ohm / (1 + wrc**2), rel=1e-9)
    assert t["r_321"] == pytest.approx(t["r_320"], rel=1e-9)
    q_hand = w * p.ls_h / rs
    rows = [
        ("3-15 Ls", t["ls_315"] / p.ls_h - 1, f"w^2 Ls Cs = {100 * w2lc:.3f} %"),
        ("Re(-1/Y21) Rs, 3-17 minus root", t["rs"] / rs - 1, f"2 w^2 Ls Cs = {200 * w2lc:.3f} %"),
        ("3-16 Cs", t["cs_316"] / p.cs_f - 1, "0 by construction"),
        ("3-19 C (corrected) vs Cox", t["c_319"] / p.cox_f - 1, f"w Rsub Csub = {wrc:.4f}"),
        ("3-20 R vs Rsub", t["r_320"] / p.rsub_ohm - 1, f"1/(1 + (w Rsub Csub)^2) - 1 = {100 * (1 / (1 + wrc**2) - 1):.3f} %"),
        ("3-24 Q vs w Ls / Rs", t["q_324"] / q_hand - 1, f"Q = {t['q_324']:.3f}, w Ls / Rs = {q_hand:.3f}"),
    ]
    print(f"\n{cell} at 2.4 GHz, 27 C (y_by_ac):")
    for name, bias, note in rows:
        print(f"  {name:32s} {100 * bias:+9.3f} %   {note}")


# ---------------------------------------------------------------- Q, SRF, fit refusals


def test_srf_against_the_pi_by_hand():
    p = BY["hand_two_bare"]
    f, y = y_ac(p, ("lin", 200, 1e9, 30e9))
    want = brentq(lambda fi: y_pi(p, fi)[0, 0, 0].imag, 5e9, 30e9, xtol=1.0)
    assert x.srf(f, y) == pytest.approx(want, rel=2e-3)
    with pytest.raises(x.ExtractError, match=r"srf: Im\(Y11\) stays negative from 1e\+08 to 1e\+10 Hz"):
        x.srf(*y_ac(p))


def _y11(im):
    y = np.zeros((len(im), 2, 2), dtype=complex)
    y[:, 0, 0] = 1e-3 + 1j * np.asarray(im, dtype=float)
    return y


def test_srf_first_crossing_interpolated():
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e9
    assert x.srf(f, _y11([-3, -1, 1, -1, 2])) == pytest.approx(2.5e9)  # first of two
    assert x.srf(f, _y11([-3, -1, -2, 2, 1])) == pytest.approx(3.5e9)  # the other order
    assert x.srf(f, _y11([-3, -1, 0, 1, 2])) == pytest.approx(3.0e9)  # on a point
    with pytest.raises(x.ExtractError, match="not inductive"):
        x.srf(f, _y11([0, -1, -2, -3, -4]))
    with pytest.raises(x.ExtractError, match="stays negative"):
        x.srf(f, _y11([-5, -4, -3, -2, -1e-9]))
    with pytest.raises(x.ExtractError, match="rise strictly"):
        x.srf(f[::-1], _y11([-3, -1, 1, 2, 3]))


def test_q_of_y11():
    y = _y11([-0.02, -0.01])
    assert np.allclose(x.q(y), [20.0, 10.0])


@pytest.mark.parametrize("re, ok", [(1e-12, True), (0.0, False), (-1e-12, False)])
def test_q_refuses_re_y11_not_above_zero(re, ok):
    """Just above zero gives a (large) Q; zero or just below: no Q, an error naming the point (a NaN
    is refused before, as any non-finite Y)."""
    y = np.zeros((2, 2, 2), dtype=complex)
    y[:, 0, 0] = [1e-3 - 0.02j, re - 0.01j]
    if ok:
        assert x.q(y)[1] == pytest.approx(0.01 / re, rel=1e-12)
    else:
        with pytest.raises(x.ExtractError, match="at point 1 is not above zero: no Q"):
            x.q(y)


def test_sweep_fit_refuses():
    p = BY["hand_two_pgs"]
    f, y = y_ac(p, ("lin", 20, 0.1e9, 10e9))
    rng = np.random.default_rng(1)
    with pytest.raises(x.ExtractError, match="sweep_fit"):
        x.sweep_fit(f, rng.normal(size=y.shape) + 1j * rng.normal(size=y.shape))
    with pytest.raises(x.ExtractError, match="at least 3"):
        x.sweep_fit(f[:2], y[:2])
    with pytest.raises(x.ExtractError, match="rise strictly"):
        x.sweep_fit(f[::-1], y)
    with pytest.raises(x.ExtractError, match="non-finite"):
        x.sweep_fit(f, np.where(np.arange(20)[:, None, None] == 3, np.nan, y))
    # a shunt that is no Cox - (Rsub || Csub): 0.1 mS more from port 1 to ground
    y2 = y.copy()
    y2[:, 0, 0] += 1e-4
    with pytest.raises(x.ExtractError, match="shunt residual .* Y is not this pi"):
        x.sweep_fit(f, y2)
    assert x.sweep_fit(f, y)["residual_shunt"] < 1e-9


def test_seven_digits_would_still_fit_this_sweep():
    # design review R13 reads ngspice at full precision; on this 0.1 to 10 GHz sweep a 7-digit
    # rounding of Y (a print) would still give every element within 1e-4: above a few GHz the
    # shunt is no small part of Y11 (kept as a record of what the full-precision read buys here)
    p = BY["hand_two_pgs"]
    f, y = y_ac(p)
    r7 = np.vectorize(lambda v: float(f"{v:.7g}"))
    fit = x.sweep_fit(f, r7(y.real) + 1j * r7(y.imag))
    for key, want in (("ls_h", p.ls_h), ("cs_f", p.cs_f), ("cox_f", p.cox_f), ("csub_f", p.csub_f), ("rsub_ohm", p.rsub_ohm)):
        assert fit[key] == pytest.approx(want, rel=1e-4), key
    assert fit["residual_shunt"] > 1e3 * x.sweep_fit(f, y)["residual_shunt"]


@pytest.mark.parametrize("cell", ["hand_two_bare", "hand_two_pgs"])
def test_sweep_fit_absorbs_a_port_capacitance(cell):
    # a weakness, shown: Cp from port to ground beside Cox - (Rsub || Csub) is again exactly a
    # network of that form, so the fit returns other elements (Cox + Cp, ...) with no residual
    p = BY[cell]
    f, y = y_ac(p, ("lin", 20, 0.1e9, 10e9))
    y2 = y.copy()
    y2[:, 0, 0] += 2j * np.pi * f * 100e-15
    fit = x.sweep_fit(f, y2)
    assert fit["residual_shunt"] < 1e-9
    assert fit["cox_f"] == pytest.approx(p.cox_f + 100e-15, rel=1e-6)
    assert abs(fit["rsub_ohm"] / p.rsub_ohm - 1) > 0.3
