"""SymmetricSpiral (kimcoil.geometry), Shield (kimcoil.layout.shield) and the built spiral_sym cell.

Issue 2's geometry tests, on SymmetricSpiral(2, 200000, 8000, 2000, 30000, 2000, 6000) (nm; the values of
design/spiral_sym.toml) and on the cell that spiral.write builds from design/spiral_sym.toml
into pytest's tmp_path. Kit rules (SG13G2 layout rules): TM2.a/TM2.b 2.00 um, TM1.a/TM1.b
1.64 um, TopVia2 0.90 x 0.90 um, 5 nm grid, 0/45/90-degree edges.
"""

import math
import pathlib

import klayout.db as db
import pytest

from kimcoil import design
from kimcoil.geometry import SymmetricSpiral
from kimcoil.layout import deck, spiral
from kimcoil.layout.layers import LAYERS
from kimcoil.layout.shield import Shield

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "spiral_sym.toml"
MIRROR = db.Trans(db.Trans.M90)  # x -> -x: the LA-LB axis is x = 0


def spiral_nm(turns=2):
    return SymmetricSpiral(turns, 200000, 8000, 2000, 30000, 2000, 6000)


def region(polys):
    r = db.Region()
    for poly in polys:
        r.insert(db.Polygon([db.Point(x, y) for x, y in poly]))
    return r.merged()


def layer(built, name):
    layout, cell, _ = built
    index = layout.find_layer(*LAYERS[name])
    assert index is not None, name
    return db.Region(cell.begin_shapes_rec(index)).merged()


# 1. mirror symmetry about x = 0

def test_spiral_outline_is_mirror_symmetric():
    polys = spiral_nm().polygons()
    metal = region(polys["TopMetal2"] + polys["TopMetal1"])
    assert not metal.is_empty()
    assert (metal ^ metal.transformed(MIRROR)).is_empty()


def test_built_core_is_mirror_symmetric(built):
    core = ((layer(built, "TopMetal2") + layer(built, "TopMetal1")) & layer(built, "IND")).merged()
    assert (core ^ core.transformed(MIRROR)).is_empty()


def test_shield_is_mirror_symmetric(built):
    sh = built[2]["geometry"]["shield"]
    nm = lambda um: round(um * 1000)
    shield = Shield(nm(sh["apothem_um"]), nm(sh["finger_um"]), nm(sh["slot_um"]), nm(sh["spine_um"]))
    metal = region(shield.polygons())
    assert (metal ^ metal.transformed(MIRROR)).is_empty()


# 2. centre tap at the electrical midpoint

def split_at(segs, point):
    """(length LA -> point, length point -> LB) along the centre line, nm."""
    before = 0.0
    for seg in segs:
        a, b = math.dist(seg["p0"], point), math.dist(point, seg["p1"])
        if abs(a + b - seg["length"]) < 1e-6:
            return before + a, sum(x["length"] for x in segs) - before - a
        before += seg["length"]
    raise AssertionError(f"{point} is not on the path")


def test_centre_tap_halves_the_path(built):
    ct = built[2]["geometry"]["centre_tap"]
    point = (round(ct["x_um"] * 1000), round(ct["y_um"] * 1000))
    la_ct, ct_lb = split_at(spiral_nm().segments(), point)
    assert la_ct > 100000  # the tap is not at an end
    assert la_ct == pytest.approx(ct_lb, abs=1.0)


def test_lc_port_centred_on_axis(built):
    lc = [p for p in built[2]["geometry"]["ports"] if p["name"] == "LC"]
    assert len(lc) == 1
    x0, _, x1, _ = lc[0]["box_um"]
    assert x0 < 0 < x1 and x0 + x1 == pytest.approx(0, abs=1e-6)
    x0, _, x1, _ = [p["box"] for p in spiral_nm().ports() if p["name"] == "LC"][0]
    assert x0 + x1 == 0


# 3. TM2 and TM1 width and space against the kit minimum (euclidean)

@pytest.mark.parametrize("name, rule_nm", [("TopMetal2", 2000), ("TopMetal1", 1640)])
def test_width_and_space_at_least_kit_minimum(built, name, rule_nm):
    metal = layer(built, name)
    assert not metal.is_empty()
    assert metal.width_check(rule_nm).is_empty()  # TM2.a / TM1.a
    assert metal.space_check(rule_nm).is_empty()  # TM2.b / TM1.b


def test_deck_s_is_design_s(built):
    s_um = design.load(DESIGN)["spiral"]["s_um"]
    assert s_um == 2.0
    assert built[2]["deck_s"] == pytest.approx(s_um, abs=5e-4)
    assert deck.read(built[1], "inductor3")["s"] == pytest.approx(s_um, abs=5e-4)


# 4. turns and segments

@pytest.mark.parametrize("n", [2, 3, 4])
def test_segment_count_and_turns(n):
    g = spiral_nm(n)
    segs = g.segments()
    # LA -> LB: leads 4 (TopMetal1 pad + TopMetal2 drop, each side); ring 0: 10 (5 per half, its
    # top side cut by a crossing); rings 1 .. N-2: 10 each; innermost ring N-1: 9 (its side at the
    # inward bridge and the tap side are one piece each, the side at the outward crossing two);
    # N-1 crossings: 1 TopMetal2 bridge + 3 TopMetal1 pieces each.
    # 4 + 10 + 10 (N - 2) + 9 + 4 (N - 1) = 14 N - 1
    assert len(segs) == 4 + 10 + 10 * (n - 2) + 9 + 4 * (n - 1) == 14 * n - 1
    x_la = segs[0]["p0"][0]
    xs = {s["p0"][0] for s in segs if s["p0"][0] == s["p1"][0] and s["p0"][0] < 0 and s["p0"][0] != x_la}
    assert len(xs) == n


def test_built_deck_nr_r(built):
    assert built[2]["deck_nr_r"] == 2
    assert deck.read(built[1], "inductor3")["nr_r"] == 2


# 5. grid, angles, via size

def test_grid_and_angles(built):
    layout, cell, _ = built
    assert layout.dbu == pytest.approx(0.001)
    n = 0
    for index in layout.layer_indexes():
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                poly = shape.polygon.transformed(it.trans())
                for p in poly.each_point_hull():
                    assert p.x % 5 == 0 and p.y % 5 == 0, (layout.get_info(index), p)
                for e in poly.each_edge():
                    assert e.dx() == 0 or e.dy() == 0 or abs(e.dx()) == abs(e.dy()), (layout.get_info(index), e)
                n += 1
            it.next()
    assert n > 100


def test_topvia2_cuts_0p90_square(built):
    layout, cell, _ = built
    cuts = list(db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["TopVia2"]))).each())
    assert cuts
    for c in cuts:
        assert c.is_box() and (c.bbox().width(), c.bbox().height()) == (900, 900)


# 6. shield

def test_shield_in_marker_is_one_piece_without_holes(built):
    m1 = (layer(built, "Metal1") & layer(built, "IND")).merged()
    assert m1.count() == 1
    assert next(m1.each()).holes() == 0


def _angle(p):
    return math.degrees(math.atan2(p[1], p[0]))


def _long_dir(poly):
    (x0, y0), (x1, y1) = max(zip(poly, poly[1:] + poly[:1]), key=lambda e: math.dist(*e))
    g = math.gcd(abs(x1 - x0), abs(y1 - y0))
    dx, dy = (x1 - x0) // g, (y1 - y0) // g
    return (dx, dy) if (dx, dy) > (0, 0) else (-dx, -dy)


def _sides_above(segs, angle):
    """Directions of the ring sides (x > 0 part of the path) whose angular span holds angle."""
    out = set()
    for s in segs:
        if s["p0"][0] > 0 and s["p1"][0] > 0:
            a, b = sorted((_angle(s["p0"]), _angle(s["p1"])))
            if a < angle < b:
                out.add(_long_dir([s["p0"], s["p1"]]))
    return out


def test_fingers_orthogonal_to_side_above(built):
    sh = built[2]["geometry"]["shield"]
    nm = lambda um: round(um * 1000)
    shield = Shield(nm(sh["apothem_um"]), nm(sh["finger_um"]), nm(sh["slot_um"]), nm(sh["spine_um"]))
    segs = spiral_nm().segments()
    fingers = shield.fingers()
    # h fingers: horizontal, 0 - 22.5 deg, under the vertical right side;
    # d fingers: along (1, 1), 22.5 - 45 deg, under the side of direction (-1, 1)
    groups = {"side": ((1, 0), 0.0, 22.5, {(0, 1)}), "diagonal": ((1, 1), 22.5, 45.0, {(1, -1)})}
    assert [f["octant_wedge"] for f in fingers].count("side") == len(shield.h_fingers) >= 2
    assert [f["octant_wedge"] for f in fingers].count("diagonal") == len(shield.d_fingers) >= 2
    for f in fingers:
        along, lo, hi, side = groups[f["octant_wedge"]]
        poly = f["poly"]
        assert _long_dir(poly) == along == tuple(f["dir"])
        angles = [_angle(p) for p in poly]
        assert lo - 1e-9 <= min(angles) and max(angles) <= hi + 1e-9, (poly, angles)
        above = _sides_above(segs, sum(angles) / len(angles))
        assert above == side, (poly, above)
        assert all(d[0] * along[0] + d[1] * along[1] == 0 for d in above)


# 7. ports

def test_deck_terminal_order(built):
    assert deck.read(built[1], "inductor3")["terminals"] == ["LA", "LC", "LB"]


def test_no_port_on_core_side_edges(built):
    core = ((layer(built, "TopMetal2") + layer(built, "TopMetal1")) & layer(built, "IND")).merged()
    bb = core.bbox()
    ports = list(layer(built, "IND.pin").each())
    assert len(ports) == 3
    for p in ports:
        assert bb.left < p.bbox().left and p.bbox().right < bb.right, (p, bb)
