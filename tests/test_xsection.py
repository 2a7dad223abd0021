"""kimcoil.xsection: the 2-D current solve of a cross-section and the R-L ladder (architecture
sec. 6, "Rs(f, T)"). Second computations: midpoint quadrature of <ln r>, Maxwell's geometric
mean distance of a square, and the Bessel-function impedance of a round wire."""

import math

import numpy as np
import pytest
from scipy.special import jv

from kimcoil import xsection as x

RHO_TM2 = 0.011 * 3e-6  # ohm m: ITF RPSQ x thickness of TopMetal2


def _quad(a, b, n=60):
    """<ln r> between rectangles a, b (x0, x1, z0, z1) by an n x n midpoint rule on each."""
    def mids(lo, hi):
        e = np.linspace(lo, hi, n + 1)
        return 0.5 * (e[1:] + e[:-1])
    xa, za = np.meshgrid(mids(a[0], a[1]), mids(a[2], a[3]))
    xb, zb = np.meshgrid(mids(b[0], b[1]), mids(b[2], b[3]))
    d = np.hypot(xa.ravel()[:, None] - xb.ravel()[None, :], za.ravel()[:, None] - zb.ravel()[None, :])
    return float(np.log(d).mean())


@pytest.mark.parametrize("a, b", [
    ((0, 1, 0, 2), (1.5, 2.5, 0, 2)),  # side by side, 0.5 um apart
    ((0, 1, 0, 0.3), (0, 1, 0.5, 0.8)),  # stacked
    ((0, 3, 0, 3), (10, 11, 5, 6)),  # apart, still inside FAR
])
def test_mean_log_distance_against_quadrature(a, b):
    assert x.mean_log_distance(a, b) == pytest.approx(_quad(a, b), abs=1e-4)
    assert x.mean_log_distance(b, a) == pytest.approx(x.mean_log_distance(a, b), abs=1e-12)


def test_square_self_term_is_maxwells_gmd():
    # geometric mean distance of a square of side a from itself: 0.44705 a (Maxwell)
    assert x.mean_log_distance((0, 2, 0, 2), (0, 2, 0, 2)) == pytest.approx(math.log(0.44705 * 2), abs=1e-4)


def test_far_pairs_take_the_centre_distance():
    far = x.mean_log_distance((0, 1, 0, 1), (50, 51, 0, 1))
    assert far == pytest.approx(math.log(50.0), abs=1e-3)


@pytest.mark.parametrize("a_over_delta, r_tol", [(1.0, 0.002), (3.0, 0.005)])
def test_round_wire_against_bessel(a_over_delta, r_tol):
    """A round wire of 5 um radius on 0.25 um square filaments: R(f) / R_dc and the fall of the
    internal inductance against Z = k rho J0(ka) / (2 pi a J1(ka)), k = (1 - j) / delta."""
    h, a = 0.25, 5.0
    rects, owner = [], []
    for xc in np.arange(-a, a, h):
        for zc in np.arange(-a, a, h):
            if (xc + h / 2) ** 2 + (zc + h / 2) ** 2 <= a * a:
                rects.append((xc, xc + h, zc, zc + h))
                owner.append(0)
    r = np.array(rects).T
    area = float((r[1] - r[0]) @ (r[3] - r[2]))
    ae = math.sqrt(area / math.pi) * 1e-6  # radius of the same area, m
    delta = ae / a_over_delta
    f = RHO_TM2 / (math.pi * x.MU0 * delta**2)
    out = x.solve_filaments(r, owner, [1.0], RHO_TM2, [f])
    r_dc = RHO_TM2 / (area * 1e-12)
    k = (1 - 1j) / delta
    z = k * RHO_TM2 / (2 * math.pi * ae) * jv(0, k * ae) / jv(1, k * ae)
    w = 2 * math.pi * f
    assert out["r_dc"][0] == pytest.approx(r_dc, rel=1e-12)
    assert out["z"][0, 0].real / r_dc == pytest.approx(z.real / r_dc, rel=r_tol)
    dl_solve = out["z"][0, 0].imag / w - out["l_dc"][0]
    dl_bessel = z.imag / w - x.MU0 / (8 * math.pi)  # internal inductance at DC: mu0 / 8 pi
    assert dl_solve == pytest.approx(dl_bessel, rel=0.02)


def test_grid_converges_at_20_ghz():
    strips = [(0.0, 12.0, 0.0, 3.0), (15.0, 12.0, 0.0, 3.0)]
    f = [2.4e9, 2e10]
    coarse = x.solve(strips, [1, 1], RHO_TM2, f)
    fine = x.solve(strips, [1, 1], RHO_TM2, f, nx=2 * x.NX, nz=2 * x.NZ)
    assert np.max(np.abs(coarse["z"].real / fine["z"].real - 1)) < 0.01


def test_low_frequency_is_the_dc_resistance():
    out = x.solve([(0.0, 16.0, 0.0, 3.0)], [1], RHO_TM2, [1.0])
    assert out["z"][0, 0].real == pytest.approx(RHO_TM2 / (16e-6 * 3e-6), rel=1e-6)


def test_proximity_raises_r_in_both_senses():
    one = x.solve([(0.0, 12.0, 0.0, 3.0)], [1], RHO_TM2, [2.4e9])["z"][0, 0].real
    same = x.solve([(0.0, 12.0, 0.0, 3.0), (15.0, 12.0, 0.0, 3.0)], [1, 1], RHO_TM2, [2.4e9])["z"][0, 0].real
    against = x.solve([(0.0, 12.0, 0.0, 3.0), (15.0, 12.0, 0.0, 3.0)], [1, -1], RHO_TM2, [2.4e9])["z"][0, 0].real
    assert one < same and one < against


def test_strip_order_and_mirror_give_one_answer():
    f = [2.4e9]
    a = x.strip_extra([(0.0, 12.0, 0.0, 3.0), (15.0, 12.0, 0.0, 3.0), (30.0, 10.0, 0.0, 3.0)], [1, 1, -1], 0, RHO_TM2, f)
    b = x.strip_extra([(30.0, 10.0, 0.0, 3.0), (0.0, 12.0, 0.0, 3.0), (15.0, 12.0, 0.0, 3.0)], [-1, 1, 1], 1, RHO_TM2, f)
    c = x.solve([(0.0, 12.0, 0.0, 3.0), (-15.0, 12.0, 0.0, 3.0), (-30.0, 10.0, 0.0, 3.0)], [1, 1, -1], RHO_TM2, f)
    w = 2 * math.pi * f[0]
    mirror = c["z"][0, 0] - (c["r_dc"][0] + 1j * w * c["l_dc"][0])
    assert a[0] == pytest.approx(b[0], rel=1e-12)
    assert a[0] == pytest.approx(mirror, rel=1e-9)


@pytest.mark.parametrize("strips, senses, rho, f, match", [
    ([], [], RHO_TM2, [1e9], "no strip"),
    ([(0, 12, 0, 3), (10, 12, 0, 3)], [1, 1], RHO_TM2, [1e9], "overlap"),
    ([(0, 12, 0, 3)], [2], RHO_TM2, [1e9], "not \\+1, -1 or 0"),
    ([(0, 12, 0, 3)], [1, 1], RHO_TM2, [1e9], "2 senses"),
    ([(0, 0, 0, 3)], [1], RHO_TM2, [1e9], "above zero"),
    ([(0, 12, 0, 3)], [1], -1.0, [1e9], "resistivity"),
    ([(0, 12, 0, 3)], [1], RHO_TM2, [0.0], "frequencies"),
    ([(0, 12, 0, 3)], [1], RHO_TM2, [float("nan")], "frequencies"),
])
def test_bad_cross_sections_fail(strips, senses, rho, f, match):
    with pytest.raises(x.XsectionError, match=match):
        x.solve(strips, senses, rho, f)


# ---------------------------------------------------------------- ladder


def _extra(rho=RHO_TM2, f=x.FIT_HZ):
    return x.strip_extra([(0.0, 12.0, 0.0, 3.0), (15.0, 12.0, 0.0, 3.0)], [1, 1], 0, rho, np.array(f))


def test_ladder_fits_the_solve_and_adds_no_dc_inductance():
    r0 = RHO_TM2 / 36e-12 * 1e-3  # ohm, 1 mm of the strip
    extra = _extra() * 1e-3
    lad = x.fit_ladder("TopMetal2", r0, extra, tc1=3.8e-3)
    z = lad.z_extra(np.array(x.FIT_HZ))
    assert np.max(np.abs(z.real / (r0 + extra.real) - 1)) == pytest.approx(lad.fit_error)
    assert lad.fit_error < x.FIT_TOL
    assert lad.z_extra(np.array([0.0]))[0] == pytest.approx(r0, rel=1e-15)
    assert all(r >= 0 for r in lad.rk) and lad.branches()


def test_ladder_scaling_is_the_solve_at_another_rho():
    """Z(f; k rho) = k Z(f / k; rho): the ladder scaled by k = 1.3 against a solve at 1.3 rho."""
    r0 = RHO_TM2 / 36e-12 * 1e-3
    lad = x.fit_ladder("TopMetal2", r0, _extra() * 1e-3)
    f = np.array([2.4e9])
    direct = 1.3 * r0 + _extra(1.3 * RHO_TM2, f)[0] * 1e-3
    assert lad.z_extra(f, 27.0, 1.3)[0].real == pytest.approx(direct.real, rel=0.01)
    assert lad.z_extra(f, 27.0, 1.3)[0].imag == pytest.approx(direct.imag, rel=0.01)


def test_ladder_temperature_uses_tc1():
    r0 = 1.0
    lad = x.fit_ladder("TopMetal2", r0, _extra() * 1e-3 * 0, tc1=3.8e-3)
    assert lad.z_extra(np.array([1e6]), 85.0)[0].real == pytest.approx(1 + 3.8e-3 * 58, rel=1e-9)


def test_a_falling_r_is_not_fitted():
    f = np.array(x.FIT_HZ)
    with pytest.raises(x.XsectionError, match="ladder fit error"):
        x.fit_ladder("TopMetal2", 1.0, -0.5 * f / f[-1] + 0j)


@pytest.mark.parametrize("r0, extra, match", [
    (0.0, np.zeros(len(x.FIT_HZ)), "DC resistance"),
    (1.0, np.zeros(3), "impedances for"),
    (1.0, np.full(len(x.FIT_HZ), np.nan), "not above zero and finite"),
])
def test_bad_ladder_inputs_fail(r0, extra, match):
    with pytest.raises(x.XsectionError, match=match):
        x.fit_ladder("TopMetal2", r0, extra)


def test_unknown_res_corner_fails():
    lad = x.fit_ladder("TopMetal2", 1.0, _extra() * 1e-3)
    with pytest.raises(x.XsectionError, match="not typ, bcs or wcs"):
        lad.k_res("nokit")


@pytest.mark.parametrize("margin, fails", [(0.999, True), (1.001, False)])
def test_fit_tolerance_just_past_and_just_inside(monkeypatch, margin, fails):
    """The ladder's R error against the solve: a bound just below the error it reaches fails, just
    above passes."""
    r0 = RHO_TM2 / 36e-12 * 1e-3
    err = x.fit_ladder("TopMetal2", r0, _extra() * 1e-3).fit_error
    monkeypatch.setattr(x, "FIT_TOL", err * margin)
    if fails:
        with pytest.raises(x.XsectionError, match="ladder fit error"):
            x.fit_ladder("TopMetal2", r0, _extra() * 1e-3)
    else:
        assert x.fit_ladder("TopMetal2", r0, _extra() * 1e-3).fit_error == pytest.approx(err)


def test_log_grid_by_hand():
    """Three points a decade apart land on the decades exactly, and FIT_HZ's ends are its bounds."""
    assert x.log_grid(1e8, 1e10, 3) == (1e8, 1e9, 1e10)
    assert x.FIT_HZ[0] == 1e8 and math.isclose(x.FIT_HZ[-1], 2e10, rel_tol=1e-15) and len(x.FIT_HZ) == 20
    steps = np.diff(np.log10(x.FIT_HZ))
    assert np.allclose(steps, (math.log10(2e10) - 8) / 19, rtol=1e-12)


def test_fit_grid_is_the_committed_tables():
    """The committed Rs table was solved on TABLE_HZ to the last bit (its grid hash holds it): a
    grid that moves by one ulp on another host reads the table as stale and stops the build."""
    from kimcoil import tables
    with np.load(tables.TABLE_PATH) as z:
        assert tuple(z["f_hz"].tolist()) == tables.TABLE_HZ
