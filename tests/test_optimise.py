"""kimcoil.optimise: the closed-form Y against ngspice, the optimiser on a problem solved by hand,
a case just past each bound, and the grid check catching a wrong optimum."""

import dataclasses
import json
import math

import numpy as np
import pytest

from kimcoil import design, extract, netlist, optimise as o
from kimcoil.geometry import GeometryError
from kimcoil.layout import spiral as layout_spiral

L_T = 2e-9  # H, the stub's target
K_LS = 1e-11  # H/um: the stub's Ls = K_LS N d_out, so d_out = 200 um at N = 1
W_STAR = 7.313  # um: the stub's Q(w) peak; on the 0.02 um step the optimum is w = 7.32 (0.007 away; 7.30 is 0.013)


class Stub:
    """Q = 10 - 0.1 (w - W_STAR)^2 - 0.05 (s - 2) - 0.5 (N - 1); Ls = K_LS N d_out; SRF 10 GHz;
    area d_out^2; drawn when d_out >= 2 (N w + (N - 1) s) + 10 um. spike: Q + 5 at that (w, s)."""

    name = "stub"

    def __init__(self, spike=None):
        self.calls = {"ls": 0, "point": 0}
        self.spike = spike

    def check(self, shape, n, d, w, s):
        if d < 2 * (n * w + (n - 1) * s) + 10:
            raise GeometryError(f"stub: no room at d_out {d}")

    def ls(self, shape, n, d, w, s):
        self.check(shape, n, d, w, s)
        self.calls["ls"] += 1
        return K_LS * n * d

    def point(self, shape, n, d, w, s, shield):
        self.check(shape, n, d, w, s)
        self.calls["point"] += 1
        q = 10 - 0.1 * (w - W_STAR) ** 2 - 0.05 * (s - 2) - 0.5 * (n - 1)
        if self.spike == (w, s):
            q += 5.0
        return o.Point(shape, n, d, w, s, shield, ls_h=K_LS * n * d, q=q, rs_ohm=1.0, srf_hz=10e9,
                       area_um2=d * d, d_in_um=d - 2 * (n * w + (n - 1) * s))


def run(**kw):
    args = dict(shield=False, area_max_um2=1e6, srf_min_hz=5.5e9, n_bounds=(1, 2), w_bounds_um=(2.0, 12.0),
                s_bounds_um=(2.0, 4.0), d_out_bounds_um=(20.0, 600.0), l_tol=0.02, model=Stub())
    args.update(kw)
    return o.optimise("square", args.pop("l_target_h", L_T), **args)


# --- the closed form ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pim():
    return o.PiModel()


@pytest.mark.parametrize("shape, shield", [("symmetric", True), ("square", False)])
def test_closed_form_y_equals_ngspice_ac(pim, shape, shield):
    pi = pim.pi(shape, 2, 200.0, 8.0, 2.0, shield, cell=f"cf_{shape}")
    pins = extract.CENTRE_TAP if pi.centre_tap else extract.TWO_PORT
    f, y_ng = extract.y_by_ac(netlist.pi_subckt(pi), f"{pi.cell}_pi", pins, o.F_Q_HZ)
    y = o.y_matrix(pi, f)
    assert np.max(np.abs(y - y_ng) / np.abs(y_ng)) < 1e-9
    assert o.q_at(pi, o.F_Q_HZ) == pytest.approx(float(extract.q(y_ng)[0]), rel=1e-9)


def test_srf_is_the_first_zero_of_im_y11(pim):
    pi = pim.pi("symmetric", 2, 200.0, 8.0, 2.0, True)
    f = o.srf_hz(pi)
    below, above = o.y_matrix(pi, [f * (1 - 1e-6), f * (1 + 1e-6)])[:, 0, 0].imag
    assert below < 0 <= above
    grid = np.logspace(8, math.log10(f), 400)[:-1]
    assert np.all(o.y_matrix(pi, grid)[:, 0, 0].imag < 0)


def test_rs_array_is_the_models_rs(pim):
    pi = pim.pi("octagon", 3, 250.0, 10.0, 2.0, False)
    for f in (1e8, 2.4e9, 2e10):
        for t in (27.0, 85.0):
            assert o.rs_array(pi, [f], t)[0] == pytest.approx(pi.rs(f, t), rel=1e-13)


def test_record_is_the_layouts_record(pim):
    _layout, rec = layout_spiral.build(o.DEFAULT_DESIGN)
    want = json.loads(json.dumps(rec))["geometry"]
    sp = design.load(o.DEFAULT_DESIGN)["spiral"]
    got = json.loads(json.dumps(o.record("symmetric", sp["turns"], sp["d_out_um"], sp["w_um"], sp["s_um"], pim.fixed, True)))
    for key in ("segments", "centre_tap", "ports", "shield", "N", "d_out_um", "d_in_um", "w_um", "s_um", "length_um"):
        assert got[key] == want[key], key


def test_area_of_the_outline():
    assert o.area_um2("square", 100.0) == 1e4
    assert o.area_um2("octagon", 100.0) == pytest.approx(8284.2712, rel=1e-7)
    with pytest.raises(o.OptimiseError, match="nokit"):
        o.area_um2("nokit", 100.0)


def test_the_layouts_lead_rule_refuses_a_wide_symmetric_spiral(pim):
    w_max = (pim.fixed.lead_um - pim.fixed.margin_um - 1.0) / 2  # 11.5 um at lead 30 um
    pim.check("symmetric", 2, 200.0, round(w_max, 2), 2.0)
    with pytest.raises(GeometryError, match="least lead"):
        pim.check("symmetric", 2, 200.0, round(w_max + 0.02, 2), 2.0)


# --- the optimiser on a problem solved by hand ----------------------------------------------------

def test_one_variable_optimum_by_hand():
    r = run(n_bounds=(1, 1), s_bounds_um=(2.0, 2.0))
    assert (r.best.n, r.best.w_um, r.best.s_um, r.best.d_out_um) == (1, 7.32, 2.0, 200.0)
    assert r.best.q == pytest.approx(10 - 0.1 * (7.32 - W_STAR) ** 2, rel=1e-12)


def test_three_variable_optimum_by_hand():
    r = run()  # N = 1 beats N = 2 by 0.5, s = 2 beats s > 2: the optimum is (1, 7.32, 2.00)
    assert (r.best.n, r.best.w_um, r.best.s_um) == (1, 7.32, 2.0)
    assert isinstance(r.per_n[2], o.Point) and r.per_n[2].w_um == 7.32 and r.per_n[2].d_out_um == 100.0
    assert "s_bounds_um (lower)" in r.active and "n_bounds (lower)" in r.active


def test_the_optimum_passes_its_grid_check():
    r = run(n_bounds=(1, 1))
    gc = o.grid_check(r, w_step_um=0.5, s_step_um=0.5, model=Stub())
    assert gc.best.w_um == 7.5 and gc.q_ratio >= 1.0 and gc.feasible == gc.points


def test_d_out_is_the_grid_point_nearest_the_target(pim):
    prob = o.problem("octagon", 1.7e-9, shield=False, area_max_um2=1e6)
    kd, ls, _, _ = o.Solver(prob, pim).solve_d(2, o._k(10.0), o._k(2.0))
    for k in (kd - 1, kd + 1):
        assert abs(pim.ls("octagon", 2, o._um(k), 10.0, 2.0) - 1.7e-9) >= abs(ls - 1.7e-9)


# --- infeasible bounds: a clear error naming the bound, never a best-effort answer ---------------

def test_area_bound_just_past():
    assert run(area_max_um2=1e4).best.area_um2 == 1e4  # N = 2, d_out 100 um
    with pytest.raises(o.OptimiseError, match="area_max_um2"):
        run(area_max_um2=1e4 * (1 - 1e-6))


def test_srf_bound_just_past():
    assert run(srf_min_hz=10e9).best.srf_hz == 10e9
    with pytest.raises(o.OptimiseError, match="srf_min_hz"):
        run(srf_min_hz=10e9 * (1 + 1e-6))


def test_l_target_just_past_reach():
    reach = K_LS * 2 * 600.0  # N = 2 at d_out 600 um: 12 nH, within l_tol of a target up to 12 / 0.98 nH
    r = run(l_target_h=reach / 0.98 * (1 - 1e-6))
    assert r.best.d_out_um == 600.0 and r.best.n == 2
    with pytest.raises(o.OptimiseError, match="l_target_h is out of reach"):
        run(l_target_h=reach / 0.98 * (1 + 1e-6))


def test_area_and_srf_together_name_both():
    class Tradeoff(Stub):  # N = 1: 4e4 um^2, 10 GHz; N = 2: 1e4 um^2, 7 GHz: each bound alone is met, not both
        def point(self, shape, n, d, w, s, shield):
            return dataclasses.replace(super().point(shape, n, d, w, s, shield), srf_hz=1e9 * (13 - 3 * n))

    assert run(model=Tradeoff(), srf_min_hz=8e9).best.n == 1
    assert run(model=Tradeoff(), area_max_um2=2e4).best.n == 2
    with pytest.raises(o.OptimiseError, match="area_max_um2 .* and srf_min_hz .* together"):
        run(model=Tradeoff(), srf_min_hz=8e9, area_max_um2=2e4)


@pytest.mark.parametrize("kw, match", [
    ({"w_bounds_um": (1.98, 12.0)}, "w_bounds_um .*TM2.a"),
    ({"s_bounds_um": (1.98, 4.0)}, "s_bounds_um .*TM2.b"),
    ({"w_bounds_um": (8.0, 7.0)}, "w_bounds_um .*lower bound above the upper"),
    ({"w_bounds_um": (7.001, 7.019)}, "w_bounds_um .*no value on the 0.02 um step"),
    ({"n_bounds": (1, 5)}, "n_bounds .*1 to 4"),
    ({"n_bounds": (1.0, 2)}, "n_bounds .*whole"),
    ({"area_max_um2": 0.0}, "area_max_um2"),
    ({"srf_min_hz": float("nan")}, "srf_min_hz"),
    ({"l_tol": 0.5}, "l_tol"),
    ({"l_target_h": -1e-9}, "l_target_h"),
    ({"shield": 1}, "shield"),
])
def test_garbled_inputs_fail(kw, match):
    with pytest.raises(o.OptimiseError, match=match):
        run(**kw)


def test_w_at_the_kit_minimum_is_taken():
    r = run(w_bounds_um=(2.0, 2.0), n_bounds=(1, 1))
    assert r.best.w_um == 2.0


def test_unknown_shape_fails():
    with pytest.raises(o.OptimiseError, match="nokit"):
        o.optimise("nokit", L_T, shield=False, area_max_um2=1e6, model=Stub())


# --- the grid check catches a wrong optimum --------------------------------------------------------

def _planted(r, w):
    wrong = Stub().point("square", 1, 200.0, w, 2.0, False)
    return dataclasses.replace(r, best=wrong)


def test_grid_check_catches_an_optimum_more_than_1_percent_low():
    r = run(n_bounds=(1, 1), s_bounds_um=(2.0, 2.0))
    # Q(w) = 10 - 0.1 (w - 7.313)^2: at w = 4.2, Q = 9.031, 9.7 % low; at w = 7.0, 0.1 % low
    o.grid_check(_planted(r, 7.0), model=Stub())
    with pytest.raises(o.GridCheckError, match="more than 1% below the grid's best"):
        o.grid_check(_planted(r, 4.2), model=Stub())
    # just past 1 %: the grid's best is w = 7.5; the least w on the step within 1 % of it passes, the next fails
    q_grid = 10 - 0.1 * (7.5 - W_STAR) ** 2
    w_edge = W_STAR - math.sqrt((10 - 0.99 * q_grid) / 0.1)  # Q(w_edge) = 0.99 Q(grid best)
    ok = math.ceil((w_edge + 1e-9) / 0.02) * 0.02
    o.grid_check(_planted(r, round(ok, 2)), model=Stub())
    with pytest.raises(o.GridCheckError, match="more than 1% below"):
        o.grid_check(_planted(r, round(ok - 0.02, 2)), model=Stub())


def test_grid_check_refuses_figures_the_model_does_not_give():
    r = run(n_bounds=(1, 1))
    inflated = dataclasses.replace(r, best=dataclasses.replace(r.best, q=r.best.q * 1.02))
    with pytest.raises(o.GridCheckError, match="not the model's"):
        o.grid_check(inflated, model=Stub())


def test_grid_check_catches_an_optimum_above_the_grid_by_more_than_its_resolution():
    spike = Stub(spike=(7.32, 2.0))  # a spike between grid nodes: no grid neighbour explains it
    r = run(n_bounds=(1, 1), s_bounds_um=(2.0, 2.0), model=spike)
    assert r.best.q > 14
    with pytest.raises(o.GridCheckError, match="above the grid's best"):
        o.grid_check(r, model=Stub(spike=(7.32, 2.0)))


# --- the pieces around the search ------------------------------------------------------------------

def test_a_short_band_above_the_least_drawn_d_out_is_stepped_over():
    class Short(Stub):  # drawn from 20 um, but its segments short below 50 um (the model refuses them)
        def check(self, shape, n, d, w, s):
            if d < 20:
                raise GeometryError("stub: no room")

        def ls(self, shape, n, d, w, s):
            if d < 50:
                raise o.Refused(f"stub: short at d_out {d}")
            return super().ls(shape, n, d, w, s)

    prob = o.problem("square", 0.6e-9, shield=False, area_max_um2=1e6, d_out_bounds_um=(10.0, 600.0))
    solver = o.Solver(prob, Short())
    kd, ls, _, reach = solver.solve_d(1, o._k(5.0), o._k(2.0))
    assert o._um(kd) == 60.0 and reach[0] == pytest.approx(K_LS * 50.0)
    ev = o.Solver(dataclasses.replace(prob, l_target_h=0.4e-9), Short()).evaluate(1, o._k(5.0), o._k(2.0))
    assert ev.why == "l_low" and "least drawable d_out 50" in ev.detail


def test_sweep_takes_one_list():
    with pytest.raises(o.OptimiseError, match="one argument as a list"):
        o.sweep(Stub(), "square", False, [1, 2], 200.0, [4.0, 6.0], 2.0)
    pts = o.sweep(Stub(), "square", False, 1, 200.0, [4.0, 100.0], 2.0)
    assert pts[0].w_um == 4.0 and pts[1] is None  # 100 um leaves no room: refused, kept as None


def test_y_matrix_refuses_a_frequency_not_above_zero(pim):
    pi = pim.pi("square", 2, 200.0, 8.0, 2.0, False)
    for f in (0.0, -1e9, float("inf")):
        with pytest.raises(o.OptimiseError, match="above zero"):
            o.y_matrix(pi, f)


def test_fixed_parts_from_a_missing_design_file_fail(tmp_path):
    with pytest.raises(o.KimcoilError, match="nokit.toml"):
        o.Fixed.from_design(tmp_path / "nokit.toml")


# --- worker processes ------------------------------------------------------------------------------

def test_jobs_give_the_one_process_result_point_for_point():
    """The search per turn count and the grid check in worker processes (-j): the same points."""
    one = run(n_bounds=(1, 3))
    many = run(n_bounds=(1, 3), jobs=3)
    assert one.per_n == many.per_n and one.best == many.best
    assert one.evaluations == many.evaluations and one.active == many.active
    g1 = o.grid_check(one, w_step_um=1.0, s_step_um=1.0, model=Stub())
    g3 = o.grid_check(one, w_step_um=1.0, s_step_um=1.0, model=Stub(), jobs=3)
    assert (g1.best, g1.points, g1.feasible, g1.resolution, g1.q_ratio) == (g3.best, g3.points, g3.feasible,
                                                                         g3.resolution, g3.q_ratio)


def test_jobs_on_kimcoils_pi_point_for_point():
    """The same on kimcoil's pi (PiModel, its own figures), a small problem: two turn counts."""
    kw = dict(shield=True, area_max_um2=40000.0, n_bounds=(1, 2), w_bounds_um=(6.0, 8.0), s_bounds_um=(2.0, 2.0),
              search={"popsize": 4, "maxiter": 3})
    one = o.optimise("octagon", 1.0e-9, model=o.PiModel(), **kw)
    two = o.optimise("octagon", 1.0e-9, model=o.PiModel(), jobs=2, **kw)
    assert one.per_n == two.per_n and one.best == two.best and one.evaluations == two.evaluations


def test_default_jobs_is_the_machines_cores():
    assert 1 <= o.default_jobs() <= (__import__("os").cpu_count() or 1)


def test_record_marker_is_the_layouts(tmp_path):
    """optimise.record's IND marker equals the one kimcoil.layout.spiral draws (design/spiral_sym.toml)."""
    _layout, rec = layout_spiral.build(o.DEFAULT_DESIGN)
    g = rec["geometry"]
    mine = o.record("symmetric", g["N"], g["d_out_um"], g["w_um"], g["s_um"], o.Fixed.from_design(), shield=True)
    assert mine["marker_um"] == pytest.approx(g["marker_um"], abs=1e-9)


# --- the kit's width bound, the least lead, the centre tap's C ---------------------------------------

def test_w_max_is_the_kits_slt_c():
    assert o.w_max_um() == 30.0  # Slt.c: max. metal width without requiring a slit (the kit's rule file)
    assert o.problem("symmetric", 1.75e-9, shield=True, area_max_um2=1e5).w_bounds_um == (2.0, 30.0)


@pytest.mark.parametrize("text, msg", [(None, "rule file is missing"), ("{ not json", "not JSON"),
                                       ('{"drc_rules": {}}', "no rule Slt_c"), ('{"rules": {}}', "no rule Slt_c"),
                                       ('{"drc_rules": {"Slt_c": "30"}}', "not a number above zero"),
                                       ('{"drc_rules": {"Slt_c": 0}}', "not a number above zero")])
def test_a_missing_or_garbled_rule_file_fails(tmp_path, monkeypatch, text, msg):
    path = tmp_path / o.KIT_RULES
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(o.OptimiseError, match=msg):
        o.w_max_um()


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(o.OptimiseError, match="PDK_ROOT is not set"):
        o.kit_rule("Slt_c")


def test_least_lead_by_hand():
    fx = o.Fixed.from_design().least_lead()  # margin 6 um: the lead rule 6 + 1 + 2 w
    assert o.lead_um_for(fx, "symmetric", 3, 20.0, 2.0) == 47.0
    # a centre tap's landing needs port box 2 + 2 w + s: above the lead rule once s > 5 um
    assert o.lead_um_for(fx, "symmetric", 3, 20.0, 5.0) == 47.0
    assert o.lead_um_for(fx, "symmetric", 3, 20.0, 5.02) == 47.02
    assert o.lead_um_for(fx, "symmetric", 3, 20.0, 5.02, tap=False) == 47.0
    assert o.lead_um_for(fx, "symmetric", 2, 20.0, 5.02) == 47.0  # N 2: the tap runs straight, no landing
    assert o.lead_um_for(fx.with_lead(45.0), "symmetric", 3, 20.0, 9.0) == 45.0  # a fixed lead is kept


def test_least_lead_draws_and_one_step_less_is_refused():
    fx = o.Fixed.from_design().least_lead()
    w = 19.98
    sp = o.spiral("symmetric", 3, 260.0, w, 2.0, fx)
    assert sp.lead == round(o.lead_um_for(fx, "symmetric", 3, w, 2.0) * 1000)
    with pytest.raises(GeometryError, match="least lead"):
        o.spiral("symmetric", 3, 260.0, w, 2.0, fx.with_lead(o.lead_um_for(fx, "symmetric", 3, w, 2.0) - 0.02))


def test_a_landing_without_a_cut_is_refused():
    """Symmetric, N 3, w 3.12, s 10, d_out 108.06 um: a crossing's TopVia2 landing keeps no cut that both
    metals enclose (kimcoil.geometry.via_cuts); the layout refuses it, so the optimiser must (kimcoil's
    form reads the cut count into Rs and stops on a landing of none)."""
    fx = o.Fixed.from_design().with_lead(70.0)
    with pytest.raises(GeometryError, match="holds no cut"):
        o.spiral("symmetric", 3, 108.06, 3.12, 10.0, fx)
    with pytest.raises(GeometryError, match="holds no cut"):
        o.Solver(o.problem("symmetric", 1e-9, shield=True, area_max_um2=1e6), o.PiModel(fx)).model.check(
            "symmetric", 3, 108.06, 3.12, 10.0)


def _tapped(pi, a, b, g):
    return o.Tapped(pi, a, b, g)


def test_tapped_y_with_no_tap_c_is_the_pis(pim):
    pi = pim.pi("symmetric", 3, 220.0, 10.0, 2.0, True)
    f = [1e9, 2.4e9, 8e9]
    assert np.max(np.abs(o.y_matrix(_tapped(pi, 0.0, 0.0, 0.0), f) - o.y_matrix(pi, f))) < 1e-12


def test_tapped_y_equals_ngspice_ac(pim):
    """The Kron reduction of LC against ngspice .ac of the pi's subcircuit with three capacitors on LC
    (LC open): a second computation of Tapped's closed form."""
    pi = pim.pi("symmetric", 3, 220.0, 10.0, 2.0, True, cell="tapy")
    a, b, g = 7e-15, 3e-15, 25e-15  # unequal, so a swapped LA / LB would show
    text = netlist.pi_subckt(pi) + (f".subckt tapw LA LC LB B\nX1 LA LC LB B {pi.cell}_pi\nCa LA LC {a}\n"
                                    f"Cb LB LC {b}\nCg LC B {g}\n.ends tapw\n")
    f, y_ng = extract.y_by_ac(text, "tapw", extract.CENTRE_TAP, ("lin", 3, 1e9, 6e9))
    y = o.y_matrix(_tapped(pi, a, b, g), f)
    assert np.max(np.abs(y - y_ng) / np.abs(y_ng)) < 1e-9
    ys = o.y_matrix(_tapped(pi, b, a, g), f)  # LA and LB swapped: Y11 and Y22 trade places
    assert abs(ys[1, 0, 0] / y[1, 0, 0] - 1) > 1e-5 and np.max(np.abs(ys[:, 1, 1] - y[:, 0, 0])) < 1e-12 * np.max(np.abs(y))


class TapStub(Stub):
    """Stub whose Q is lowered by `cost` with the centre tap; infeasible where `dead` says."""

    def __init__(self, tap=True, cost=0.0, dead=()):
        super().__init__()
        self.tap, self.cost, self.dead = tap, cost, dead

    def with_tap(self, tap):
        return TapStub(tap, self.cost, self.dead)

    def point(self, shape, n, d, w, s, shield):
        if self.tap in self.dead:
            raise GeometryError("stub: this variant is never drawn")
        p = super().point(shape, n, d, w, s, shield)
        return dataclasses.replace(p, q=p.q - (self.cost if self.tap else 0.0), extra={"tap": self.tap})


@pytest.mark.parametrize("cost, want", [(0.1, False), (-0.1, True), (0.0, False)])
def test_choose_tap_takes_the_higher_q_and_the_untapped_on_a_tie(cost, want):
    kw = dict(area_max_um2=1e6, n_bounds=(1, 1), w_bounds_um=(6.0, 8.0), s_bounds_um=(2.0, 2.0))
    res, both = o.choose_tap("symmetric", L_T, shield=True, model=TapStub(cost=cost), **kw)
    assert res.best.extra["tap"] is want
    assert both[True].best.q == pytest.approx(both[False].best.q - cost)


def test_choose_tap_with_one_variant_infeasible_and_with_none():
    kw = dict(area_max_um2=1e6, n_bounds=(1, 1), w_bounds_um=(6.0, 8.0), s_bounds_um=(2.0, 2.0))
    res, both = o.choose_tap("symmetric", L_T, shield=True, model=TapStub(cost=-1.0, dead=(True,)), **kw)
    assert res.best.extra["tap"] is False and isinstance(both[True], str)
    with pytest.raises(o.OptimiseError, match="neither the tapped nor the untapped"):
        o.choose_tap("symmetric", L_T, shield=True, model=TapStub(dead=(True, False)), **kw)
    with pytest.raises(o.OptimiseError, match="no centre tap"):
        o.choose_tap("square", L_T, shield=True, model=TapStub(), **kw)


def test_a_spiral_the_model_cannot_evaluate_is_infeasible_not_a_crash():
    """A single-turn square of 450 um over the bare silicon: its outer ring (equal perimeter) reaches past
    the substrate tie ring kimcoil.shunt takes at the marker's outline (equal area), so kimcoil.model
    refuses it; the optimiser counts it infeasible, reason "model", and goes on. 400 um is evaluated."""
    m = o.PiModel(o.Fixed.from_design().with_lead(67.0), tap=False)
    assert m.point("square", 1, 400.0, 30.0, 2.0, False).q > 0
    with pytest.raises(o.ModelRefused, match="tie ring .* lies inside the coil"):
        m.point("square", 1, 450.0, 30.0, 2.0, False)
    prob = o.problem("square", 1.2e-9, shield=False, area_max_um2=1e6, n_bounds=(1, 1), d_out_bounds_um=(20.0, 600.0))
    ev = o.Solver(prob, m).evaluate(1, o._k(30.0), o._k(2.0))
    assert ev.why == "model" and "tie ring" in ev.detail
