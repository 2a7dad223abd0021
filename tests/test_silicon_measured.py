"""kimcoil.measure.silicon on the kit vendor's measured L3 2n0 (tests/fixtures/ihp-inductor-l3-2n0),
and kimcoil's drawing of it (tests/cases/silicon/l3_2n0.toml) against the vendor's layout record
(tests/cases/silicon/l3_2n0_vendor.json, architecture sec. 6a):
  S1  the fixture files are the bytes of SHA256SUMS
  S2  Y by scikit-rf and by kimcoil.extract.s_to_y agree to 1e-9; a disagreement fails naming the file
  S3  hand check: one two-port row (2.379 GHz, die x2y7) by Y = (1/z0)(I - S)(I + S)^-1 in numpy, and
      one one-port row (2.4 GHz) by Z = z0 (1 + S11)/(1 - S11): L and R as figures() gives them
  S4  a missing, empty or garbled file (a bad number, a short row, a falling frequency, no option
      line) fails naming the file; the command prints no table
  S5  mean of the dies at 2.4 GHz: Ldiff 1.668 to 1.671 nH, Rdiff 1.93 to 1.96 ohm, Qdiff 12.9 to
      13.0 (read on the differential one-port); the two-port's -1/Y12 L within 1 % of Ldiff
  S6  the thesis's sweep fit converges on both dies over 0.5 to 10 GHz within the stated residual
  S7  the built case: N, d_out, w, s the vendor's, path within 3.6 um of the vendor's, the same
      TopVia2 landings read from both layouts
  S8  the design file's hand figures (rows 10 to 14 of its header) from the centre lines
"""

import hashlib
import json
import math
import pathlib
import shutil

import numpy as np
import pytest

from kimcoil import extract as x
from kimcoil import formulas, stack
from kimcoil.layout import spiral
from kimcoil.measure import silicon as si

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIX = ROOT / "tests" / "fixtures" / "ihp-inductor-l3-2n0"
CASE = ROOT / "tests" / "cases" / "silicon" / "l3_2n0.toml"
VENDOR = json.loads((ROOT / "tests" / "cases" / "silicon" / "l3_2n0_vendor.json").read_text())
DATA = ["two-port-die-x2y7.s2p", "two-port-die-x5y8.s2p", "differential-die-x2y7.s1p", "differential-die-x5y8.s1p"]
PATH_DIFF_UM = 3.6  # kimcoil's path against the vendor's, design file row 7
RSQ = {"TopMetal2": 0.011, "TopMetal1": 0.018}  # ohm/sq, kit ITF


@pytest.fixture(scope="module")
def dies():
    return si.measured(FIX)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds, geom = spiral.write(CASE, tmp_path_factory.mktemp("l3_2n0"))
    return gds, json.loads(geom.read_text())


def test_s1_fixture_bytes():
    sums = dict(reversed(line.split()) for line in (FIX / "SHA256SUMS").read_text().splitlines())
    assert set(DATA) <= set(sums)
    for name, digest in sums.items():
        assert hashlib.sha256((FIX / name).read_bytes()).hexdigest() == digest, name


def test_s2_conversions_agree(dies, monkeypatch):
    import skrf

    for d in dies.values():
        y_rf = skrf.Network(d.files[0]).y
        assert np.max(np.abs(y_rf - x.s_to_y(d.s, d.z0)) / np.abs(y_rf)) < 1e-9
    real = x.s_to_y
    monkeypatch.setattr(x, "s_to_y", lambda s, z0: real(s, z0) * (1 + 1e-7))
    with pytest.raises(si.SiliconError, match="two-port-die-x2y7.s2p.*differ"):
        si.two_port_y(FIX / "two-port-die-x2y7.s2p")


def _row(path, f_text):
    line = next(l for l in path.read_text().splitlines() if l.split() and l.split()[0] == f_text)
    return [float(v) for v in line.split()]


def test_s3_hand_check(dies):
    v = _row(FIX / "two-port-die-x2y7.s2p", "2379439693.817")  # f S11 S21 S12 S22, RI, 50 ohm
    f = v[0]
    s = np.array([[v[1] + 1j * v[2], v[5] + 1j * v[6]], [v[3] + 1j * v[4], v[7] + 1j * v[8]]])
    y = (np.eye(2) - s) @ np.linalg.inv(np.eye(2) + s) / 50.0
    zs = -1 / y[0, 1]
    d = dies["x2y7"]
    fig = si.figures(d.f, d.y, [f])
    assert fig["pick"] == "exact"
    assert fig["l_h"][0] == pytest.approx(zs.imag / (2 * math.pi * f), rel=1e-9)  # 1.6614 nH
    assert fig["r_ohm"][0] == pytest.approx(zs.real, rel=1e-9)  # 1.8742 ohm
    m, ang = _row(FIX / "differential-die-x2y7.s1p", "2.4e+09")[1:]  # MA, 50 ohm
    s11 = m * np.exp(1j * math.radians(ang))
    z = 50 * (1 + s11) / (1 - s11)
    fig = si.figures(d.f, d.y, [2.4e9], d.f1, d.z)
    assert fig["pick_diff"] == "exact" and fig["pick"] == "interpolated"
    assert fig["ldiff_h"][0] == pytest.approx(z.imag / (2 * math.pi * 2.4e9), rel=1e-9)
    assert fig["rdiff_ohm"][0] == pytest.approx(z.real, rel=1e-9)


def _garble(text, how):
    lines = text.split("\r\n")
    k = next(i for i, l in enumerate(lines) if l[:1].isdigit() or l.strip()[:1].isdigit()) + 10
    if how == "number":
        lines[k] = lines[k].replace("+", "x", 1) if "+" in lines[k] else lines[k].replace("0.", "o.", 1)
    elif how == "short row":
        lines[k] = " ".join(lines[k].split()[:-1])
    elif how == "falling frequency":
        lines[k], lines[k + 1] = lines[k + 1], lines[k]
    elif how == "no option line":
        lines = [l for l in lines if not l.startswith("#")]
    elif how == "empty":
        return ""
    return "\r\n".join(lines)


@pytest.mark.parametrize("name", ["two-port-die-x5y8.s2p", "differential-die-x2y7.s1p"])
@pytest.mark.parametrize("how", ["missing", "empty", "number", "short row", "falling frequency", "no option line"])
def test_s4_bad_file_named(tmp_path, capsys, name, how):
    for f in DATA:
        shutil.copy(FIX / f, tmp_path / f)
    if how == "missing":
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_bytes(_garble((FIX / name).read_bytes().decode(), how).encode())
    with pytest.raises(si.SiliconError, match=name.replace(".", r"\.")):
        si.measured(tmp_path)
    assert si.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and name in err


def test_s4_layout_refused(built):
    with pytest.raises(si.SiliconError, match="l3_2n0.gds.*inner ring"):
        si.vendor_layout(built[0])


def test_s5_mean_at_2g4(dies):
    figs = [si.figures(d.f, d.y, [2.4e9], d.f1, d.z) for d in dies.values()]
    mean = {k: np.mean([f[k][0] for f in figs]) for k in ("ldiff_h", "rdiff_ohm", "qdiff", "l_h")}
    assert 1.668e-9 <= mean["ldiff_h"] <= 1.671e-9  # 1.6696 nH
    assert 1.93 <= mean["rdiff_ohm"] <= 1.96  # 1.9433 ohm
    assert 12.9 <= mean["qdiff"] <= 13.0  # 12.96
    assert abs(mean["l_h"] / mean["ldiff_h"] - 1) < 0.01  # 1.6596 nH: -0.6 %


def test_s6_sweep_fit(dies):
    for d in dies.values():
        e = si.extraction(d.f, d.y)
        assert not e["fit_error"], e["fit_error"]
        for r in e["fit"].values():
            assert r["residual_series"] < si.FIT_MAX_RESIDUAL and r["residual_shunt"] < si.FIT_MAX_RESIDUAL
            assert 1.6e-9 < r["ls_h"] < 1.7e-9


def test_s7_built_against_vendor(built):
    gds, rec = built
    g, v = rec["geometry"], VENDOR["geometry"]
    for k in ("N", "d_out_um", "w_um", "s_um", "d_in_um"):
        assert g[k] == v[k], k
    assert abs(g["length_um"] - v["length_um"]) <= PATH_DIFF_UM  # 1558.86 against 1562.45
    mine = si.layout_figures(gds)
    assert {k: mine["geometry"][k] for k in ("N", "d_out_um", "w_um", "s_um")} == {k: v[k] for k in ("N", "d_out_um", "w_um", "s_um")}
    assert sorted(x["cuts"] for x in mine["landings"]) == sorted(x["cuts"] for x in VENDOR["landings"]) == [36] * 4


def _lengths(segs, part=None):
    out = {}
    for s in segs:
        if part is None or s["part"] == part:
            out[s["layer"]] = out.get(s["layer"], 0.0) + math.dist((s["x0"], s["y0"]), (s["x1"], s["y1"]))
    return out


def test_s8_hand_figures(built):
    vs, ks = VENDOR["geometry"]["segments"], built[1]["geometry"]["segments"]
    assert sum(_lengths(vs).values()) == pytest.approx(VENDOR["geometry"]["length_by_area_um"], abs=0.05)

    def lbar(l, w, t):
        return 2e-7 * l * 1e-6 * (math.log(2 * l / (w + t)) + 0.5 + (w + t) / (3 * l))

    def m(l, d):
        return 2e-7 * l * 1e-6 * (math.asinh(l / d) - math.sqrt(1 + (d / l) ** 2) + d / l)

    hand_v, hand_k = 2 * (lbar(51, 12, 2) - m(51, 56.4)), 2 * (lbar(36, 12, 3) - m(36, 30))
    assert (hand_v * 1e12, hand_k * 1e12) == (pytest.approx(43.87, abs=0.01), pytest.approx(23.90, abs=0.01))
    st = stack.load()
    lead = [formulas.greenhouse([s for s in segs if s["part"] == "lead"], st) for segs in (vs, ks)]
    assert lead == [pytest.approx(hand_v, rel=0.01), pytest.approx(hand_k, rel=0.01)]  # segment sum, GMD
    whole = [formulas.greenhouse(segs, st) for segs in (vs, ks)]
    assert (whole[0] - whole[1]) * 1e12 == pytest.approx(-6.2, abs=0.1)  # row 11
    r = [sum(l / 12 * RSQ[k] for k, l in _lengths(segs, part).items()) for part in ("lead", None) for segs in (vs, ks)]
    assert r == [pytest.approx(0.153, abs=5e-4), pytest.approx(0.075, abs=5e-4),
                 pytest.approx(1.515, abs=5e-4), pytest.approx(1.462, abs=5e-4)]  # rows 12, 13
