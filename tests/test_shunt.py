"""The cross-section solve (kimcoil.fd2d) and the pi's shunt from it (kimcoil.shunt): second
computations against closed forms and hand calculations, grid convergence, bad input."""

import math
import pathlib

import numpy as np
import pytest

from kimcoil import fd2d, shunt, stack as _stack
from kimcoil.stack import StackError

C0 = 299792458.0
ETA0 = 376.730313668
ER = 4.1  # one dielectric all round: the ITF's oxide


def hj_c_per_m(u: float, er: float) -> float:
    """Hammerstad and Jensen (1980): a zero-thickness microstrip, w / h = u, in one dielectric er
    all round: C = er / (c Z01), Z01 the air line's impedance (their eq. 1 and 2)."""
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    z01 = ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u ** 2))
    return er / (C0 * z01)


def microstrip(u, h=11.6, grid=shunt.PAIR_GRID):
    far = 100 * h
    p = fd2d.Problem("cartesian", (-far, far), (0.0, far), *grid)
    p.slab(0.0, far, ER)
    p.conductor("gnd", fd2d.Rect(-far, far, 0.0, 0.0))
    p.conductor("s", fd2d.Rect(-u * h / 2, u * h / 2, h, h))
    return p.solve().to_ground("s", "gnd").real


@pytest.mark.parametrize("u", [0.5, 1.0, 4.0])
def test_microstrip_against_hammerstad_jensen(u):
    c, hand = microstrip(u), hj_c_per_m(u, ER)
    assert c == pytest.approx(hand, rel=0.02), f"w/h {u}: {c * 1e12:.3f} against {hand * 1e12:.3f} pF/m"


@pytest.mark.parametrize("u", [0.5, 1.0, 4.0])
def test_hammerstad_jensen_against_the_textbook_form(u):
    """The closed form as typed, against the simpler air-line form (Pozar, Microwave Engineering,
    sec. 3.8): 60 ln(8 / u + u / 4) for u <= 1, 120 pi / (u + 1.393 + 0.667 ln(u + 1.444)) above."""
    z = 1 / (C0 * hj_c_per_m(u, 1.0))
    hand = 60 * math.log(8 / u + u / 4) if u <= 1 else 120 * math.pi / (u + 1.393 + 0.667 * math.log(u + 1.444))
    assert z == pytest.approx(hand, rel=0.01)


def test_wide_plate_on_the_kit_stack():
    """TopMetal2 over the silicon's surface across the whole domain: the layered stack's C/A."""
    st = _stack.load()
    z0, z1 = st.conductor("TopMetal2").z_bottom_um, st.conductor("TopMetal2").z_top_um
    p = fd2d.Problem("cartesian", (0.0, 10.0), (0.0, z1), *shunt.PAIR_GRID)
    for a, b, er in shunt.stack_key(st):
        if a < z1:
            p.slab(a, min(b, z1), er)
    p.conductor("gnd", fd2d.Rect(0.0, 10.0, 0.0, 0.0))
    p.conductor("top", fd2d.Rect(0.0, 10.0, z0, z1))
    c = p.solve().to_ground("top", "gnd").real  # F/m over 10 um
    hand = st.cap_per_area("TopMetal2") * 1e-18 * 10.0 / 1e-6  # aF/um^2 x 10 um, per m
    assert c == pytest.approx(hand, rel=0.01)


def test_wide_plate_two_dielectrics_by_hand():
    """eps w / h in series: 1 um of er 4.1 under 2 um of er 6.6."""
    p = fd2d.Problem("cartesian", (0.0, 5.0), (0.0, 3.0), 0.05, 1.3)
    p.slab(0.0, 1.0, 4.1)
    p.slab(1.0, 3.0, 6.6)
    p.conductor("gnd", fd2d.Rect(0.0, 5.0, 0.0, 0.0))
    p.conductor("top", fd2d.Rect(0.0, 5.0, 3.0, 3.0))
    c = p.solve().to_ground("top", "gnd").real
    hand = fd2d.EPS0 * 5e-6 / (1e-6 / 4.1 + 2e-6 / 6.6)  # F/m
    assert c == pytest.approx(hand, rel=0.01)


def coupled(grid):
    st = _stack.load()
    return shunt.pair_coupling(st, "TopMetal2", 12.0, 3.0, h_min=grid[0], ratio=grid[1])


def test_coupled_strips_even_odd_against_doubled_grid():
    a, b = coupled(shunt.PAIR_GRID), coupled((shunt.PAIR_GRID[0] / 2, 1 + (shunt.PAIR_GRID[1] - 1) / 2))
    even = [r["c_gnd_f_per_m"] for r in (a, b)]  # both strips at 1 V: each strip's C
    odd = [r["c_gnd_f_per_m"] + 2 * r["c_ab_f_per_m"] for r in (a, b)]  # +1 V and -1 V
    assert even[0] == pytest.approx(even[1], rel=0.01)
    assert odd[0] == pytest.approx(odd[1], rel=0.01)
    assert odd[0] > even[0] > 0  # the odd mode holds the gap's field too


def test_coupling_sense_and_order():
    st = _stack.load()
    near = shunt.pair_coupling(st, "TopMetal2", 12.0, 2.0)["c_ab_f_per_m"]
    far = shunt.pair_coupling(st, "TopMetal2", 12.0, 6.0)["c_ab_f_per_m"]
    assert near > far > 0  # a wider gap couples less, in either order of asking
    assert shunt.pair_coupling(st, "TopMetal2", 12.0, 6.0)["c_ab_f_per_m"] == far


@pytest.mark.parametrize("f_hz", [0.3e9, 30e9])
def test_lossy_slab_under_a_plate_by_hand(f_hz):
    """Plate, 2 um of oxide (er 4.1), 20 um of silicon (er 11.9, 50 ohm cm), ground: the series R
    and C of the two-layer stack by hand, below and above the relaxation (3.0 GHz)."""
    w_um, t_ox, t_si, sigma = 10.0, 2.0, 20.0, 2.0
    p = fd2d.Problem("cartesian", (0.0, w_um), (-t_si, t_ox), 0.05, 1.3)
    p.slab(-t_si, 0.0, 11.9, sigma)
    p.slab(0.0, t_ox, 4.1)
    p.conductor("gnd", fd2d.Rect(0.0, w_um, -t_si, -t_si))
    p.conductor("top", fd2d.Rect(0.0, w_um, t_ox, t_ox))
    w = 2 * math.pi * f_hz
    y = p.solve(w).admittance(["top"], "gnd")  # S/m
    a = w_um * 1e-6  # m^2 per m
    cox, csi, gsi = fd2d.EPS0 * 4.1 * a / (t_ox * 1e-6), fd2d.EPS0 * 11.9 * a / (t_si * 1e-6), sigma * a / (t_si * 1e-6)
    z_hand = 1 / (1j * w * cox) + 1 / (gsi + 1j * w * csi)
    z = 1 / y
    assert z.real == pytest.approx(z_hand.real, rel=0.02)
    assert -1 / (w * z.imag) == pytest.approx(-1 / (w * z_hand.imag), rel=0.02)
    f_relax = sigma / (2 * math.pi * fd2d.EPS0 * 11.9)
    assert 2.9e9 < f_relax < 3.1e9


def test_disk_on_half_space_rho_over_4a():
    """The substrate's return far away: a disk of radius a on silicon, the far boundary at 0 V:
    R = rho / (4 a) - rho / (2 pi R_far), the hand figure for the tie-less case."""
    a, far, rho = 50.0, 5000.0, 0.5
    p = fd2d.Problem("axisymmetric", (0.0, far), (-far, 0.0), 0.5, 1.25)
    p.slab(-far, 0.0, 11.9, 1 / rho)
    p.conductor("disk", fd2d.Rect(0.0, a, 0.0, 0.0))
    p.conductor("far", fd2d.Rect(far, far, -far, 0.0))
    p.conductor("far", fd2d.Rect(0.0, far, -far, -far))
    y = p.solve(2 * math.pi * 1e6).admittance(["disk"], "far")
    hand = rho / (4 * a * 1e-6) - rho / (2 * math.pi * far * 1e-6)
    assert 1 / y.real == pytest.approx(hand, rel=0.02)


def test_axisymmetric_ring_against_cartesian_per_length():
    """A thin strip bent into a ring of radius 2 mm: C = C' 2 pi R within 1 %."""
    h, w, r = 5.0, 4.0, 2000.0
    cart = fd2d.Problem("cartesian", (-500.0, 500.0), (0.0, 500.0), 0.05, 1.25)
    cart.slab(0.0, 500.0, ER)
    cart.conductor("gnd", fd2d.Rect(-500.0, 500.0, 0.0, 0.0))
    cart.conductor("s", fd2d.Rect(-w / 2, w / 2, h, h))
    ring = fd2d.Problem("axisymmetric", (0.0, r + 500.0), (0.0, 500.0), 0.05, 1.25)
    ring.slab(0.0, 500.0, ER)
    ring.conductor("gnd", fd2d.Rect(0.0, r + 500.0, 0.0, 0.0))
    ring.conductor("s", fd2d.Rect(r - w / 2, r + w / 2, h, h))
    c1 = cart.solve().to_ground("s", "gnd").real * 2 * math.pi * r * 1e-6
    c2 = ring.solve().to_ground("s", "gnd").real
    assert c2 == pytest.approx(c1, rel=0.01)


# --- the coil -------------------------------------------------------------------------------

def l3_like():
    """A 2-turn octagon of L3 2n0's figures (254 um across flats, w 12, s 3), marker 30 um out."""
    return {"shape": "symmetric", "N": 2, "d_out_um": 254.0, "w_um": 12.0, "s_um": 3.0,
            "marker_um": [-157.0, -157.0, 157.0, 157.0],
            "segments": [{"layer": "TopMetal2", "x0": 0.0, "y0": 0.0, "x1": 10.0, "y1": 0.0, "w_um": 12.0}]}


def test_coil_shunt_grid_converged():
    st = _stack.load()
    g = l3_like()
    a = shunt.coil_shunt(g, st)
    b = shunt.coil_shunt(g, st, h_min=shunt.COIL_GRID[0] / 2, ratio=1 + (shunt.COIL_GRID[1] - 1) / 2)
    for k in ("cox_f", "csub_f", "rsub_ohm"):
        assert a[k] == pytest.approx(b[k], rel=0.01), k


def test_coil_shunt_hand_figures():
    """Cox between the plate (eq. 2-14) and one microstrip a side in one dielectric all round
    (Hammerstad and Jensen, a little high: air above the stack); Rsub below the disk's rho / (4 a)
    (a return far away) and above a tenth of it; Csub Rsub = eps rho of the silicon within 10 %."""
    st = _stack.load()
    g = l3_like()
    out = shunt.coil_shunt(g, st)
    length = out["ring_length_um"] * 1e-6
    plate = st.cap_per_area("TopMetal2") * 1e-18 * 12.0 * out["ring_length_um"]
    h = st.conductor("TopMetal2").z_bottom_um
    hj = hj_c_per_m(27.0 / h, ER) * length / 2  # the two turns of a side as one strip 27 um wide
    assert plate < out["cox_f"] < hj
    assert out["cox_f"] > 0.8 * hj
    disk = out["rsub_disk_ohm"]
    assert 0.1 * disk < out["rsub_ohm"] < disk
    tau = fd2d.EPS0 * shunt.EPS_SI * shunt.RHO_BULK_OHM_M
    assert out["csub_f"] * out["rsub_ohm"] == pytest.approx(tau, rel=0.10)


def test_coil_shunt_tie_nearer_lowers_rsub():
    st = _stack.load()
    near, far = l3_like(), l3_like()
    far["marker_um"] = [-200.0, -200.0, 200.0, 200.0]
    a, b = shunt.coil_shunt(near, st), shunt.coil_shunt(far, st)
    assert a["rsub_ohm"] < b["rsub_ohm"]
    assert a["cox_f"] == pytest.approx(b["cox_f"], rel=0.01)  # the tie does not touch the oxide's figure


def test_coil_shunt_cap_corner_sense():
    st = _stack.load()
    g = l3_like()
    tt, ss, ff = (shunt.coil_shunt(g, st, cap=c)["cox_f"] for c in ("typ", "wcs", "bcs"))
    assert ff < tt < ss  # wcs: the thinnest dielectric, the most C


# --- bad input --------------------------------------------------------------------------------

def test_unknown_layer_named():
    with pytest.raises(StackError, match="nokit_metal"):
        shunt.pair_coupling(_stack.load(), "nokit_metal", 12.0, 3.0)


def test_bad_dielectric_named():
    st = _stack.load()
    bad = _stack.Stack(st.technology, [*st.dielectrics[:-1], _stack.Dielectric("nitTop", 0.4, -6.6, st.dielectrics[-1].z_bottom_um)],
                       st.conductors, st.vias, st.path)
    with pytest.raises(shunt.ShuntError, match="nitTop.*ER"):
        shunt.pair_coupling(bad, "TopMetal2", 12.0, 3.0)


def test_garbled_itf_named(tmp_path):
    text = pathlib.Path(_stack.load().path).read_text()
    bad = tmp_path / "garbled.itf"
    bad.write_text(text.replace("ER=4.1", "ER=four", 1))
    with pytest.raises(StackError, match="garbled.itf"):
        _stack.load(bad)


@pytest.mark.parametrize("slabs,strip,match", [
    ([(0.0, 4.0, 4.1, 0.0)], (2.0, 4.0, 2.0, 2.0), "no material at"),  # the slab leaves a gap above 4 um
    ([(0.0, 10.0, 4.1, 0.0)], (2.0, 4.0, 0.0, 2.0), "touch"),  # the strip reaches the ground
    ([(-5.0, 0.0, 11.9, 2.0), (0.0, 10.0, 4.1, 0.0)], (2.0, 4.0, 2.0, 2.0), "frequency"),  # lossy, static solve
], ids=["gap", "touch", "lossy-static"])
def test_bad_cross_section_refused(slabs, strip, match):
    z0 = min(sl[0] for sl in slabs)
    p = fd2d.Problem("cartesian", (0.0, 10.0), (z0, 10.0), 0.5)
    for sl in slabs:
        p.slab(*sl)
    p.conductor("gnd", fd2d.Rect(0.0, 10.0, z0, z0))
    p.conductor("a", fd2d.Rect(*strip))
    with pytest.raises(fd2d.FieldError, match=match):
        p.solve()


def test_coil_without_marker_or_room_refused():
    st = _stack.load()
    g = l3_like()
    del g["marker_um"]
    with pytest.raises(shunt.ShuntError, match="marker_um"):
        shunt.coil_shunt(g, st)
    g = l3_like()
    g["marker_um"] = [-100.0, -100.0, 100.0, 100.0]
    with pytest.raises(shunt.ShuntError, match="inside the coil"):
        shunt.coil_shunt(g, st)
    g = l3_like()
    g["N"] = 9
    with pytest.raises(shunt.ShuntError, match="no room"):
        shunt.coil_shunt(g, st)


def test_axis_holds_breaks_and_grades():
    x = fd2d.axis([0.0, 1.0, 10.0], 0.1, 1.3)
    assert {0.0, 1.0, 10.0} <= set(np.round(x, 9))
    d = np.diff(x)
    assert d.min() >= 0.05 and np.all(d > 0)
    q = d[1:] / d[:-1]
    assert q.max() < 2.0 and q.min() > 0.5  # graded: no step twice its neighbour
    with pytest.raises(fd2d.FieldError):
        fd2d.axis([1.0], 0.1)


# --- the model's parts against the full solve of the rings ---------------------------------------

def square_like():
    g = l3_like()
    g["shape"] = "square"
    g["marker_um"] = [-190.0, -190.0, 190.0, 190.0]
    return g


@pytest.mark.parametrize("make,cox_tol", [(l3_like, 0.03), (square_like, 0.08)], ids=["octagon", "square"])
def test_coil_parts_against_the_rings_in_one_solve(make, cox_tol):
    """coil_parts (each turn's cartesian C per length x its ring's length; the substrate of the solid
    band) against coil_shunt (every ring in one axisymmetric solve): Cox within cox_tol (the per-length
    form misses the ring's curvature; more on the square, whose equal-perimeter circle lies out past
    its sides), Csub and Rsub within 1 % (the oxide evens the gaps between turns out)."""
    st = _stack.load()
    g = make()
    a, b = shunt.coil_parts(g, st), shunt.coil_shunt(g, st)
    assert a["cox_f"] == pytest.approx(b["cox_f"], rel=cox_tol)
    assert a["csub_f"] == pytest.approx(b["csub_f"], rel=0.01)
    assert a["rsub_ohm"] == pytest.approx(b["rsub_ohm"], rel=0.01)


def test_coil_parts_over_the_shield_reads_above_the_disk():
    """Over the shield the parts take a plane under every side; the one-solve form grounds a disk of
    the shield's area and leaves the field past its edge without a ground: the parts read higher,
    by less than 15 % on an octagon whose shield reaches 6 um past the coil."""
    st = _stack.load()
    g = l3_like()
    r_sh = math.sqrt(shunt.AREA_PER_APOTHEM2["octagon"] / math.pi) * (g["d_out_um"] / 2 + 6.0)
    a = shunt.coil_parts(g, st, shield="Metal1")
    b = shunt.coil_shunt(g, st, shield="Metal1", r_shield_um=r_sh)
    assert b["cox_f"] < a["cox_f"] < 1.15 * b["cox_f"]
