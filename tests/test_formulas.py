"""kimcoil.formulas (Greenhouse, modified Wheeler, current sheet, Neumann) and the two-port
spirals of kimcoil.geometry (SquareSpiral, OctagonalSpiral, model_record, the segments' part).

Stack: the kit ITF (kimcoil.stack.load(); TopMetal2 t = 3.0 um, TopMetal1 t = 2.0 um).
Hand values are written out in cm and uH / nH as the thesis prints eq. 2-1 to 2-4.
Garbled inputs: tests/cases/formulas/*.json, each {"note": what is wrong, "segments": [...]}.
"""

import json
import math
import pathlib

import pytest

from kimcoil import design, formulas
from kimcoil.formulas import FormulaError
from kimcoil.geometry import (STEP, GeometryError, NoRoomError, OctagonalSpiral, SquareSpiral, SymmetricSpiral,
                              T22, model_record, to_nm)
from kimcoil.stack import load

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "formulas"
MU0 = 4e-7 * math.pi


@pytest.fixture(scope="module")
def st():
    s = load()
    assert s.conductor("TopMetal2").thickness_um == 3.0 and s.conductor("TopMetal1").thickness_um == 2.0
    return s


def seg(x0, y0, x1, y1, layer="TopMetal2", w=8.0):
    return {"layer": layer, "x0": x0, "y0": y0, "x1": x1, "y1": y1, "w_um": w}


def mutual(fn, a, b, st, **kw):
    return fn([a, b], st, **kw) - fn([a], st, **kw) - fn([b], st, **kw)


def body(spiral):
    return [x for x in model_record(spiral)["segments"] if x["part"] == "body"]


def spiral_sym():
    """SymmetricSpiral of the two-turn reference tests/cases/reference/sym_n2.toml (N 2, d_out 200, w 8, s 2 um)."""
    sp = design.load(ROOT / "tests" / "cases" / "reference" / "sym_n2.toml")["spiral"]
    assert (sp["turns"], sp["d_out_um"], sp["w_um"], sp["s_um"]) == (2, 200.0, 8.0, 2.0)
    return SymmetricSpiral(sp["turns"], to_nm(sp["d_out_um"]), to_nm(sp["w_um"]), to_nm(sp["s_um"]),
                           to_nm(sp["lead_um"]), 2000, to_nm(sp["stub_um"]))


def octagon3():
    return OctagonalSpiral(3, 200000, 8000, 2000, 30000, 2000, 6000)


# 1. Greenhouse against the thesis's equations by hand

def test_single_segment_is_eq_2_1(st):
    # l = 100 um = 0.01 cm, w = 8 um = 0.0008 cm, t = 3 um = 0.0003 cm (TopMetal2), w + t = 0.0011 cm:
    # L = 0.002 * 0.01 * (ln(0.02 / 0.0011) + 0.5 + 0.0011 / 0.03) uH
    #   = 2e-5 * (2.900422 + 0.5 + 0.036667) uH = 6.874178e-5 uH = 6.874178e-11 H
    hand_uh = 0.002 * 0.01 * (math.log(0.02 / 0.0011) + 0.5 + 0.0011 / 0.03)
    assert formulas.greenhouse([seg(0, 0, 100, 0)], st) == pytest.approx(hand_uh * 1e-6, rel=1e-12)
    assert hand_uh * 1e-6 == pytest.approx(6.874178e-11, rel=1e-6)
    # on TopMetal1 (t = 2 um): w + t = 0.001 cm
    hand_uh = 0.002 * 0.01 * (math.log(0.02 / 0.001) + 0.5 + 0.001 / 0.03)
    assert formulas.greenhouse([seg(0, 0, 0, 100, "TopMetal1")], st) == pytest.approx(hand_uh * 1e-6, rel=1e-12)


def test_two_parallel_equal_segments_are_eq_2_2_to_2_4(st):
    # l = 100 um = 0.01 cm, side by side at d = 20 um centre to centre, w = 8 um: eq. 2-4 (its 5 printed
    # terms, w / d = 0.4): ln GMD = ln 20 - 0.16/12 - 0.0256/60 - 0.004096/168 - 0.00065536/360 - 0.000104858/660
    ln_gmd = math.log(20) - 0.16 / 12 - 0.0256 / 60 - 0.004096 / 168 - 0.00065536 / 360 - 0.000104858 / 660
    gmd = math.exp(ln_gmd)  # um
    assert gmd == pytest.approx(19.726, abs=1e-3)
    r = 100 / gmd
    q = math.log(r + math.sqrt(1 + r * r)) - math.sqrt(1 + 1 / (r * r)) + 1 / r  # eq. 2-3 with its ln
    m_hand = 2 * 0.01 * q * 1e-9  # eq. 2-2: nH with l in cm
    a, b = seg(0, 0, 100, 0), seg(0, 20, 100, 20)
    assert mutual(formulas.greenhouse, a, b, st) / 2 == pytest.approx(m_hand, rel=1e-6)
    # both ways round, and the whole: 2 L_self + 2 M
    l_self = 0.002 * 0.01 * (math.log(0.02 / 0.0011) + 0.5 + 0.0011 / 0.03) * 1e-6
    assert formulas.greenhouse([b, a], st) == pytest.approx(2 * l_self + 2 * m_hand, rel=1e-6)


def test_antiparallel_pair_lowers_l_parallel_raises_it(st):
    a, b = seg(0, 0, 100, 0), seg(0, 20, 100, 20)
    back = seg(100, 20, 0, 20)
    alone = formulas.greenhouse([a], st) + formulas.greenhouse([b], st)
    assert formulas.greenhouse([a, back], st) < alone < formulas.greenhouse([a, b], st)
    assert formulas.greenhouse([a, back], st) - alone == pytest.approx(-(formulas.greenhouse([a, b], st) - alone))


def test_perpendicular_pair_adds_nothing(st):
    a, b = seg(0, 0, 100, 0), seg(100, 0, 100, 100)
    assert mutual(formulas.greenhouse, a, b, st) == pytest.approx(0.0, abs=1e-25)


@pytest.mark.parametrize("a, b", [
    (seg(0, 0, 100, 0, w=0.01), seg(30, 12, 180, 12, w=0.01)),  # offset along the axis, unequal lengths
    (seg(0, 0, 100, 0, w=0.01), seg(180, 12, 30, 12, w=0.01)),  # the same, antiparallel
    (seg(0, 0, 100, 0, w=0.01), seg(120, 0, 200, 0, w=0.01)),  # collinear, 20 um gap
])
def test_four_term_combination_against_neumann(st, a, b):
    """Thin strips (w 0.01 um): the GMD is the centre distance, one filament is the strip."""
    gh = mutual(formulas.greenhouse, a, b, st)
    ne = mutual(formulas.neumann, a, b, st, filaments=1)
    assert abs(gh) > 1e-12
    assert ne == pytest.approx(gh, rel=1e-6)


# 2. Grover's inclined filaments against the numerical Neumann integral

@pytest.mark.parametrize("a, b", [
    (seg(0, 0, 100, 0), seg(20, 30, 80, 90)),  # 45 degrees, one layer
    (seg(0, 0, 100, 0), seg(80, 90, 20, 30)),  # 135 degrees: negative
    (seg(0, 0, 100, 0), seg(-40, -10, -100, 50)),  # 135 degrees, O outside both
    (seg(0, 0, 100, 0), seg(20, 10, 80, 70, "TopMetal1")),  # 45 degrees, two layers (skew, d = 5.3 um)
    (seg(0, 0, 100, 0), seg(20, -30, 80, 30, "TopMetal1")),  # two layers, crossing in plan
], ids=["45", "135", "135-outside", "45-two-layers", "45-crossing-in-plan"])
def test_inclined_formula_against_neumann(st, a, b):
    gh = mutual(formulas.greenhouse, a, b, st)
    ne = mutual(formulas.neumann, a, b, st, filaments=1)
    assert abs(gh) > 1e-12
    assert ne == pytest.approx(gh, rel=1e-4)


def test_inclined_sign():
    m45 = formulas.mutual_inclined(10.0, 50.0, 5.0, 40.0, math.cos(math.pi / 4), 0.0)
    m135 = formulas.mutual_inclined(10.0, 50.0, 5.0, 40.0, math.cos(3 * math.pi / 4), 0.0)
    assert m45 > 0 > m135


def test_inclined_pair_meeting_at_a_corner(st):
    """Consecutive sides of an octagon (45 degrees between directions, meeting at one point): the
    integrand is singular at the corner, so Gauss-Legendre is looser there (2.5e-4 at 16 x 8 points)."""
    a, b = seg(0, 0, 100, 0), seg(100, 0, 150, 50)
    gh = mutual(formulas.greenhouse, a, b, st)
    assert mutual(formulas.neumann, a, b, st, filaments=1) == pytest.approx(gh, rel=1e-3)
    assert mutual(formulas.neumann, a, b, st, filaments=1, points=32, panels=16) == pytest.approx(gh, rel=1e-4)


# 3. GMD

def test_gmd_closed_form_is_the_sum_of_eq_2_4():
    for d, w in ((10.0, 8.0), (20.0, 8.0), (12.0, 2.0)):
        assert formulas.gmd_strips(d, 0.0, w, w) == pytest.approx(formulas.gmd_series(d, w, 200), rel=1e-9)
    # the 5 printed terms: 1.1e-4 short at w / d = 0.8, 1e-8 at 0.4
    assert formulas.gmd_series(10.0, 8.0) == pytest.approx(formulas.gmd_strips(10.0, 0.0, 8.0, 8.0), rel=2e-4)
    assert formulas.gmd_series(20.0, 8.0) == pytest.approx(formulas.gmd_strips(20.0, 0.0, 8.0, 8.0), rel=1e-7)


def test_gmd_of_strips_on_two_layers_by_brute_force():
    """Mean of ln r over 1000 x 1000 points of the two cross-sections (midpoints)."""
    import numpy as np
    for c, h, w1, w2 in ((0.0, 5.3, 8.0, 8.0), (3.0, 5.3, 8.0, 6.0), (30.0, 2.0, 4.0, 10.0)):
        u = (np.arange(1000) + 0.5) / 1000 - 0.5
        r = np.hypot(u[:, None] * w1 - (c + u[None, :] * w2), h)
        assert formulas.gmd_strips(c, h, w1, w2) == pytest.approx(math.exp(np.log(r).mean()), rel=1e-6)
    # a strip with itself: ln g = ln w - 3/2; narrow strips far apart: the 3-D distance
    assert formulas.gmd_strips(0.0, 0.0, 8.0, 8.0) == pytest.approx(8.0 * math.exp(-1.5), rel=1e-12)
    assert formulas.gmd_strips(30.0, 40.0, 0.01, 0.01) == pytest.approx(50.0, rel=1e-8)


# 4. the closed forms

def test_modified_wheeler_and_current_sheet_by_hand():
    # square, N 3, d_out 200 um, d_in 144 um: d_avg 172 um, rho = 56 / 344
    rho = 56 / 344
    mw = 2.34 * MU0 * 9 * 172e-6 / (1 + 2.75 * rho)
    cs = MU0 * 9 * 172e-6 * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho ** 2)
    assert formulas.modified_wheeler("square", 3, 200, 144) == pytest.approx(mw, rel=1e-12)
    assert formulas.current_sheet("square", 3, 200, 144) == pytest.approx(cs, rel=1e-12)
    assert mw == pytest.approx(3.1443e-9, rel=1e-4)
    # the hexagon's K2 is the paper's 3.82, not table 1's 2.83
    assert formulas.modified_wheeler("hexagon", 3, 200, 144) == pytest.approx(
        2.33 * MU0 * 9 * 172e-6 / (1 + 3.82 * rho), rel=1e-12)
    # the symmetric spiral takes the octagon's coefficients
    for fn in (formulas.modified_wheeler, formulas.current_sheet):
        assert fn("symmetric", 2, 200, 164) == fn("octagon", 2, 200, 164)
    assert formulas.current_sheet("circle", 2, 200, 164) == pytest.approx(
        MU0 * 4 * 182e-6 / 2 * (math.log(2.46 / (36 / 364)) + 0.20 * (36 / 364) ** 2), rel=1e-12)


@pytest.mark.parametrize("args, message", [
    (("square", 3, 200, 200), r"d_in_um = 200 must be at least 0 and below d_out_um = 200"),
    (("square", 3, 200, -0.02), r"d_in_um = -0.02 must be at least 0"),
    (("square", 0, 200, 144), r"N = 0 must be above zero"),
    (("square", True, 200, 144), r"N = True is not a number"),
    (("square", 3, "200", 144), r"d_out_um = '200' is not a number"),
    (("square", 3, 200, float("nan")), r"d_in_um = nan is not finite"),
    (("hexagonal", 3, 200, 144), r"shape = 'hexagonal' is not one of"),
])
def test_closed_forms_refuse_bad_sizes(args, message):
    for fn in (formulas.modified_wheeler, formulas.current_sheet):
        with pytest.raises(FormulaError, match=message):
            fn(*args)


def test_closed_forms_just_inside_the_limits():
    for fn in (formulas.modified_wheeler, formulas.current_sheet):
        assert fn("square", 3, 200, 199.98) > 0  # d_in just below d_out
        assert fn("square", 3, 200, 0) > 0  # d_in 0: rho 1
    with pytest.raises(FormulaError, match=r"shape = 'circle' is not one of"):
        formulas.modified_wheeler("circle", 3, 200, 144)  # the paper gives no modified Wheeler for the circle


def test_three_formulas_within_10_percent_on_an_ordinary_octagon(st):
    sp = octagon3()
    values = [formulas.greenhouse(body(sp), st), formulas.modified_wheeler("octagon", 3, 200, sp.d_in / 1000),
              formulas.current_sheet("octagon", 3, 200, sp.d_in / 1000)]
    assert sp.d_in == 144000
    assert max(values) / min(values) <= 1.10


# 5. Greenhouse against Neumann on whole spirals

@pytest.mark.parametrize("make", [spiral_sym, octagon3], ids=["spiral_sym", "octagon-N3"])
def test_neumann_agrees_with_greenhouse_within_1_percent(st, make):
    segs = model_record(make())["segments"]
    gh, ne = formulas.greenhouse(segs, st), formulas.neumann(segs, st)
    assert ne == pytest.approx(gh, rel=0.01)


# 6. refused inputs

CASE_MESSAGES = {
    "missing_key.json": r"segment 1: missing field w_um",
    "zero_length.json": r"segment 1: zero length",
    "non_number.json": r"segment 0: field x1 = '100' is not a number",
    "null_width.json": r"segment 1: field w_um = None is not a number",
    "unknown_layer.json": r"segment 1: field layer: unknown conductor 'Metal9'",
    "bad_part.json": r"segment 0: field part = 'pad' is not 'lead' or 'body'",
    "overlap.json": r"segments 0 and 1 overlap on layer TopMetal2",
    "crossing.json": r"segments 0 and 1 cross on layer TopMetal2",
}


def test_every_case_file_says_what_is_wrong():
    assert sorted(p.name for p in CASES.glob("*.json")) == sorted(CASE_MESSAGES)
    for name in CASE_MESSAGES:
        assert json.loads((CASES / name).read_text())["note"].startswith("kimcoil test input: ")


@pytest.mark.parametrize("name", sorted(CASE_MESSAGES))
@pytest.mark.parametrize("fn", [formulas.greenhouse, formulas.neumann], ids=["greenhouse", "neumann"])
def test_garbled_segments_fail_clearly(st, name, fn):
    segs = json.loads((CASES / name).read_text())["segments"]
    with pytest.raises(FormulaError, match=CASE_MESSAGES[name]):
        fn(segs, st)


def test_overlap_and_crossing_limits(st):
    # parallel on one layer, w 8: 8 um apart touches edge to edge (no overlap), 7.98 um apart overlaps
    formulas.greenhouse([seg(0, 0, 100, 0), seg(50, 8, 150, 8)], st)
    with pytest.raises(FormulaError, match="overlap"):
        formulas.greenhouse([seg(0, 0, 100, 0), seg(50, 7.98, 150, 7.98)], st)
    # end to end, or side by side without axial overlap: accepted; on two layers: accepted
    formulas.greenhouse([seg(0, 0, 100, 0), seg(100, 0, 200, 0)], st)
    formulas.greenhouse([seg(0, 0, 100, 0), seg(100, 4, 200, 4)], st)
    formulas.greenhouse([seg(0, 0, 100, 0), seg(50, 0, 150, 0, "TopMetal1")], st)
    formulas.greenhouse([seg(0, 0, 100, 0), seg(50, -50, 50, 50, "TopMetal1")], st)
    # a corner (end on end) is not a crossing; an end on the other's middle is not either
    formulas.greenhouse([seg(0, 0, 100, 0), seg(100, 0, 150, 50)], st)
    formulas.greenhouse([seg(0, 0, 100, 0), seg(50, 0, 50, 50)], st)
    with pytest.raises(FormulaError, match="cross"):
        formulas.greenhouse([seg(0, 0, 100, 0), seg(50, -0.02, 50, 50)], st)


@pytest.mark.parametrize("segments, message", [
    ([], r"segments: the list is empty"),
    ("TopMetal2", r"segments: str is not a list"),
    ([["TopMetal2", 0, 0, 1, 0, 8]], r"segment 0: .* is not a dict"),
    ([dict(seg(0, 0, 100, 0), x0=float("inf"))], r"segment 0: field x0 = inf is not finite"),
    ([dict(seg(0, 0, 100, 0), x0=True)], r"segment 0: field x0 = True is not a number"),
    ([seg(0, 0, 100, 0, w=0.0)], r"segment 0: field w_um = 0 must be above zero"),
    ([seg(0, 0, 100, 0, layer=7)], r"segment 0: field layer = 7 is not a layer name"),
])
def test_bad_lists_fail_clearly(st, segments, message):
    with pytest.raises(FormulaError, match=message):
        formulas.greenhouse(segments, st)


def test_a_stack_that_is_not_a_stack_fails(st):
    with pytest.raises(FormulaError, match=r"stack: dict is not a kimcoil.stack.Stack"):
        formulas.greenhouse([seg(0, 0, 100, 0)], {})


@pytest.mark.parametrize("kw, message", [({"filaments": 0}, "filaments = 0"), ({"points": True}, "points = True"),
                                         ({"panels": 2.0}, "panels = 2.0")])
def test_neumann_counts_are_whole_numbers(st, kw, message):
    with pytest.raises(FormulaError, match=message):
        formulas.neumann([seg(0, 0, 100, 0)], st, **kw)


def test_a_non_finite_mutual_is_refused(st, monkeypatch):
    monkeypatch.setattr(formulas, "mutual_parallel", lambda *a: float("nan") * a[0])
    with pytest.raises(FormulaError, match=r"segments 0 and 1: their mutual is not finite"):
        formulas.greenhouse([seg(0, 0, 100, 0), seg(0, 20, 100, 20)], st)


def test_neumann_refuses_a_segment_shorter_than_its_mitres(st):
    # a 2 um side between two 45-degree corners at w 20 um: its inner filaments would end before they start
    segs = [seg(0, 0, 100, 0, w=20), seg(100, 0, 101, 1, w=20), seg(101, 1, 101, 100, w=20)]
    with pytest.raises(FormulaError, match=r"segment 1: shorter than its mitres"):
        formulas.neumann(segs, st)


# 7. the two-port spirals

SHAPES = [SquareSpiral, OctagonalSpiral]


def make(cls, n=3, d_out=200000, w=8000, s=2000, lead=30000):
    return cls(n, d_out, w, s, lead, 2000, 6000)


def _dist_point_seg(p, a, b):
    (px, py), (ax, ay), (bx, by) = p, a, b
    dx, dy = bx - ax, by - ay
    t = max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / (dx * dx + dy * dy)))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def _dist(s1, s2):
    """Least distance between two centre-line segments that do not cross."""
    return min(_dist_point_seg(s1["p0"], s2["p0"], s2["p1"]), _dist_point_seg(s1["p1"], s2["p0"], s2["p1"]),
               _dist_point_seg(s2["p0"], s1["p0"], s1["p1"]), _dist_point_seg(s2["p1"], s1["p0"], s1["p1"]))


@pytest.mark.parametrize("cls", SHAPES)
@pytest.mark.parametrize("n", [1, 2, 3, 5])
def test_path_from_la_to_lb(cls, n):
    sp = make(cls, n, d_out=300000)
    segs = sp.segments()
    x, w = sp.x_lead, sp.w
    assert segs[0]["p0"] == (-x, sp.y_marker) and segs[-1]["p1"] == (x, sp.y_marker)
    for a, b in zip(segs, segs[1:]):
        assert a["p1"] == b["p0"]
    for s in segs:
        dx, dy = s["p1"][0] - s["p0"][0], s["p1"][1] - s["p0"][1]
        assert dx == 0 or dy == 0 or (abs(dx) == abs(dy) and cls is OctagonalSpiral), s
        assert s["width"] == w and s["length"] == pytest.approx(math.hypot(dx, dy))
    # leads: LA's pad and drop, LB's TopMetal1 from ring 0 down; everything between is body
    parts = [s["part"] for s in segs]
    assert parts[:2] == ["lead", "lead"] and parts[-1] == "lead" and set(parts[2:-1]) == {"body"}
    assert [s["layer"] for s in segs[:2]] == ["TopMetal1", "TopMetal2"] and segs[-1]["layer"] == "TopMetal1"
    assert segs[1]["p1"] == (-x, -sp.a[0]) and segs[-1]["p0"] == (x, -sp.a[0])
    # the underpass: TopMetal1 under the turns for N > 1, straight down from the inner end
    tm1_body = [s for s in segs if s["layer"] == "TopMetal1" and s["part"] == "body"]
    assert len(tm1_body) == (1 if n > 1 else 0)
    if n > 1:
        assert tm1_body[0]["p0"] == (x, -sp.a[-1]) and tm1_body[0]["p1"] == (x, -sp.a[0])


@pytest.mark.parametrize("cls", SHAPES)
@pytest.mark.parametrize("n", [1, 2, 4])
def test_rings_and_diameters(cls, n):
    sp = make(cls, n, d_out=300000)
    tm2 = [s for s in sp.segments() if s["layer"] == "TopMetal2" and s["part"] == "body"]
    xs = [c for s in tm2 for c in (s["p0"][0], s["p1"][0])]
    ys = [c for s in tm2 for c in (s["p0"][1], s["p1"][1])]
    assert (min(xs), max(xs), min(ys), max(ys)) == (-sp.a[0], sp.a[0], -sp.a[0], sp.a[0])
    assert 2 * sp.a[0] + sp.w == sp.d_out
    assert sp.d_in == sp.d_out - 2 * (n * sp.w + (n - 1) * sp.s) == 2 * sp.a[-1] - sp.w
    # each ring: its left side on x = -a_i (square: the whole side; octagon: the side L)
    for a in sp.a:
        assert any(s["p0"][0] == s["p1"][0] == -a for s in tm2)
    # turns: the vertical left sides
    assert len({s["p0"][0] for s in tm2 if s["p0"][0] == s["p1"][0] and s["p0"][0] < -sp.x_lead}) == n
    if cls is OctagonalSpiral:  # corners of the regular octagon at a tan(22.5)
        assert any(s["p0"] == (-sp.a[0], round(sp.a[0] * T22, -1)) or s["p1"] == (-sp.a[0], -round(sp.a[0] * T22, -1))
                   for s in tm2)


@pytest.mark.parametrize("cls", SHAPES)
@pytest.mark.parametrize("n", [2, 3, 5])
def test_spacing_and_right_angle_underpass(cls, n):
    sp = make(cls, n, d_out=300000)
    segs = sp.segments()
    tm2 = [(k, s) for k, s in enumerate(segs) if s["layer"] == "TopMetal2"]
    for a in range(len(tm2)):
        for b in range(a + 2, len(tm2)):
            (ka, sa), (kb, sb) = tm2[a], tm2[b]
            if kb - ka >= 2:  # not joined at a corner; 45-degree lines snap to the 10 nm STEP
                assert _dist(sa, sb) >= sp.p - STEP, (sa, sb)
    # the underpass crosses TopMetal2 only on horizontal segments (right angles), once per outer ring
    under = [s for s in segs if s["layer"] == "TopMetal1" and s["part"] == "body"][0]
    x = under["p0"][0]
    crossed = [s for _, s in tm2 if min(s["p0"][0], s["p1"][0]) < x < max(s["p0"][0], s["p1"][0])
               and under["p1"][1] <= s["p0"][1] <= under["p0"][1]]
    assert all(s["p0"][1] == s["p1"][1] for s in crossed)
    assert sorted(s["p0"][1] for s in crossed) == sorted(-a for a in sp.a[:-1])  # rings 0 .. N-2


@pytest.mark.parametrize("cls", SHAPES)
def test_ports_clear_of_the_core_sides(cls):
    sp = make(cls, 3)
    la, lb = sp.ports()
    assert (la["name"], lb["name"]) == ("LA", "LB") and la["box"][2] < lb["box"][0]
    for p in (la, lb):
        assert -sp.d_out // 2 < p["box"][0] and p["box"][2] < sp.d_out // 2
        assert p["layer"] == "TopMetal1" and p["box"][1] == sp.y_marker


@pytest.mark.parametrize("cls", SHAPES)
@pytest.mark.parametrize("kw, message", [
    ({"n": 0}, r"turns = 0 is out of range \(1 or more\)"),
    ({"n": 1.0}, r"turns = 1.0 is not a whole number"),
    ({"n": True}, r"turns = True is not a whole number"),
    ({"w": 1980}, r"TopMetal2 needs 2 um at least"),
    ({"s": 1980}, r"TopMetal2 needs 2 um at least"),
    ({"w": 8010}, r"multiples of 0.02 um"),
    ({"s": 2010}, r"multiples of 0.02 um"),
    ({"d_out": 200010}, r"multiples of 0.02 um"),
    ({"d_out": 200000.0}, r"d_out = 200000.0 is not a whole number of nm"),
    ({"lead": 9980}, r"lead = 9.98 um leaves no room for LA's port pad"),
    ({"lead": -30000}, r"lead = -30000 nm must be above zero"),
])
def test_bad_input_refused(cls, kw, message):
    with pytest.raises(GeometryError, match=message):
        make(cls, **kw)


def test_limits_just_inside_are_accepted():
    """One turn; w and s at TM2.a / TM2.b's 2 um; the lead at its least, port_len + w: each built as
    asked (turns, w, s, lead and its marker edge at -(d_out / 2 + lead))."""
    for cls in SHAPES:
        for kw, want in (({"n": 1}, (1, 8000, 2000, 30000)), ({"w": 2000, "s": 2000}, (3, 2000, 2000, 30000)),
                         ({"lead": 10000}, (3, 8000, 2000, 10000))):
            sp = make(cls, **kw)
            assert (sp.turns, sp.w, sp.s, sp.lead) == want, (cls.__name__, kw)
            assert sp.y_marker == -(200000 // 2 + want[3])
            assert len(sp.segments()) > 0 and sp.d_in > 0


@pytest.mark.parametrize("cls, n, w, s, d_min", [
    # square: x_lead + w / 2 <= a_(N-1) - w / 2, a_(N-1) = d_out / 2 - w / 2 - (N - 1)(w + s):
    # N 3, w 8, s 2: x_lead = 15, a_2 >= 23, d_out >= 2 (23 + 4 + 20) = 94 um
    (SquareSpiral, 3, 8000, 2000, 94000),
    # octagon: (a_(N-1) - w / 2) tan(22.5) >= x_lead + w / 2: N 2, w 8, s 2: x_lead = 10,
    # a_1 >= 4 + 14 / 0.414214 = 37.799, d_out >= 2 (37.799 + 14) = 103.598 -> 103.60 um on the step
    (OctagonalSpiral, 2, 8000, 2000, 103600),
])
def test_no_room_inside_just_past_the_limit(cls, n, w, s, d_min):
    sp = cls(n, d_min, w, s, 30000, 2000, 6000)
    assert sp.d_in > 0
    with pytest.raises(NoRoomError, match=rf"leaves no room inside {n} turns"):
        cls(n, d_min - 20, w, s, 30000, 2000, 6000)


def test_symmetric_spiral_no_room_is_a_no_room_error():
    # d_in <= 2 (w + s): N 2, w 8, s 2: d_in = d_out - 36 > 20 um
    SymmetricSpiral(2, 56020, 8000, 2000, 30000, 2000, 6000)
    with pytest.raises(NoRoomError):
        SymmetricSpiral(2, 56000, 8000, 2000, 30000, 2000, 6000)


# 8. model records and the part key

@pytest.mark.parametrize("sp, shape, leads", [(spiral_sym(), "symmetric", 4), (make(SquareSpiral), "square", 3),
                                               (octagon3(), "octagon", 3)])
def test_model_record(sp, shape, leads):
    rec = model_record(sp)
    assert (rec["shape"], rec["N"], rec["d_out_um"], rec["w_um"], rec["s_um"]) == (
        shape, sp.turns, sp.d_out / 1000, sp.w / 1000, sp.s / 1000)
    assert rec["d_in_um"] == sp.d_in / 1000
    segs = sp.segments()
    assert len(rec["segments"]) == len(segs)
    assert rec["length_um"] == pytest.approx(sum(s["length"] for s in segs) / 1000, abs=1e-4)
    for r, s in zip(rec["segments"], segs):
        assert set(r) == {"layer", "x0", "y0", "x1", "y1", "w_um", "part"}
        assert (r["x0"], r["y0"], r["x1"], r["y1"]) == (s["p0"][0] / 1000, s["p0"][1] / 1000, s["p1"][0] / 1000,
                                                         s["p1"][1] / 1000)
        assert r["part"] == s["part"]
    assert [r["part"] for r in rec["segments"]].count("lead") == leads


def test_model_record_refuses_other_objects():
    with pytest.raises(GeometryError, match="is not a spiral"):
        model_record(object())


def test_symmetric_leads_are_the_pads_and_drops():
    segs = spiral_sym().segments()
    leads = [s for s in segs if s["part"] == "lead"]
    assert leads == segs[:2] + segs[-2:]
    assert [s["layer"] for s in leads] == ["TopMetal1", "TopMetal2", "TopMetal2", "TopMetal1"]
    assert all(s["p0"][0] == s["p1"][0] for s in leads)


def test_built_record_carries_the_part(built_n2):
    segs = built_n2[2]["geometry"]["segments"]
    assert [s["part"] for s in segs] == [s["part"] for s in spiral_sym().segments()]
