"""SymmetricSpiral (kimcoil.geometry), Shield (kimcoil.layout.shield) and the built cells.

On SymmetricSpiral(N, 200000, 8000, 2000, 30000, 2000, 6000) (nm; design/spiral_sym.toml) and on
the cells that spiral.write draws from design/spiral_sym.toml with N = 1 to 4 turns (conftest
built_n) into pytest's tmp_path. Kit rules (SG13G2 layout rules): TM2.a/TM2.b 2.00 um,
TM1.a/TM1.b 1.64 um, Mn.a/Mn.b 0.20/0.21 um, TopVia2 0.90 um (TV2.c/d 0.50 um enclosure),
TopVia1 0.42 um (TV1.c 0.10 um in Metal5, TV1.d 0.42 um in TopMetal1), 5 nm grid,
0/45/90-degree edges.
"""

import math
import pathlib

import klayout.db as db
import pytest

from kimcoil import design
from kimcoil.geometry import GeometryError, SymmetricSpiral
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


def layer(built, name, absent_ok=False):
    layout, cell, _ = built
    index = layout.find_layer(*LAYERS[name])
    if index is None and absent_ok:
        return db.Region()
    assert index is not None, name
    return db.Region(cell.begin_shapes_rec(index)).merged()


# 1. mirror symmetry about x = 0

@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_spiral_outline_is_mirror_symmetric(n):
    polys = spiral_nm(n).polygons()
    assert not region(polys["TopMetal2"] + polys["TopMetal1"]).is_empty()
    for layers in (["TopMetal2", "TopMetal1"], ["Metal5"]):
        metal = region([p for name in layers for p in polys[name]])
        assert (metal ^ metal.transformed(MIRROR)).is_empty(), layers


def test_built_core_is_mirror_symmetric(built_n):
    core = ((layer(built_n, "TopMetal2") + layer(built_n, "TopMetal1")) & layer(built_n, "IND")).merged()
    assert not core.is_empty()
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


def test_centre_tap_halves_the_path(built_n):
    rec = built_n[2]["geometry"]
    ct = rec["centre_tap"]
    point = (round(ct["x_um"] * 1000), round(ct["y_um"] * 1000))
    la_ct, ct_lb = split_at(spiral_nm(rec["N"]).segments(), point)
    assert la_ct > 100000  # the tap is not at an end
    assert la_ct == pytest.approx(ct_lb, abs=1.0)
    # even N: the midpoint is on the inner ring's bottom (lead side); odd N: on its top
    assert ct["side"] == ("bottom" if rec["N"] % 2 == 0 else "top")
    assert ct["route"] == ("direct" if rec["N"] <= 2 else "underpass")


def _net(built, start):
    """Shapes of TopMetal2, TopMetal1 and Metal5 joined to the start region (on TopMetal2) through
    TopVia2 and TopVia1 cuts: {layer: Region}."""
    metal = {name: layer(built, name, absent_ok=name == "Metal5") for name in ("TopMetal2", "TopMetal1", "Metal5")}
    cuts = {"TopVia2": layer(built, "TopVia2"), "TopVia1": layer(built, "TopVia1", absent_ok=True)}
    pairs = [("TopMetal2", "TopVia2", "TopMetal1"), ("TopMetal1", "TopVia1", "Metal5")]
    net = {name: db.Region() for name in metal}
    net["TopMetal2"] = metal["TopMetal2"].interacting(start)
    while True:
        before = sum(r.count() for r in net.values())
        for upper, via, lower in pairs:
            net[lower] = (net[lower] + metal[lower].interacting(cuts[via].interacting(net[upper]))).merged()
            net[upper] = (net[upper] + metal[upper].interacting(cuts[via].interacting(net[lower]))).merged()
        if sum(r.count() for r in net.values()) == before:
            return net


def test_centre_tap_joins_the_path_at_the_tap_point_only(built_n):
    """LC reaches LA and LB; with the spiral's metal cut out around the tap point it reaches neither."""
    layout, cell, rec = built_n
    g = rec["geometry"]
    ports = {p["name"]: db.Region(db.Box(*[round(v * 1000) for v in p["box_um"]])) for p in g["ports"]}
    net = _net(built_n, ports["LC"])
    assert not net["TopMetal1"].interacting(ports["LA"]).is_empty()
    assert not net["TopMetal1"].interacting(ports["LB"]).is_empty()
    x, y = round(g["centre_tap"]["x_um"] * 1000), round(g["centre_tap"]["y_um"] * 1000)
    w = round(g["w_um"] * 1000)
    cut = db.Region(db.Box(x - w, y - w // 2 - 1000, x + w, y + w // 2 + 1000))
    copy = db.Layout()
    copy.assign(layout)
    top = copy.cell(cell.name)
    for name in ("TopMetal2", "TopMetal1"):
        index = copy.find_layer(*LAYERS[name])
        kept = db.Region(top.begin_shapes_rec(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    net = _net((copy, top, rec), ports["LC"])
    assert net["TopMetal1"].interacting(ports["LA"]).is_empty()
    assert net["TopMetal1"].interacting(ports["LB"]).is_empty()


def test_lc_port_centred_on_axis(built_n):
    lc = [p for p in built_n[2]["geometry"]["ports"] if p["name"] == "LC"]
    assert len(lc) == 1
    x0, _, x1, _ = lc[0]["box_um"]
    assert x0 < 0 < x1 and x0 + x1 == pytest.approx(0, abs=1e-6)
    x0, _, x1, _ = [p["box"] for p in spiral_nm(built_n[2]["geometry"]["N"]).ports() if p["name"] == "LC"][0]
    assert x0 + x1 == 0


# 3. width and space against the kit minimum (euclidean), via sizes and enclosures

@pytest.mark.parametrize("name, width_nm, space_nm", [("TopMetal2", 2000, 2000), ("TopMetal1", 1640, 1640),
                                                      ("Metal5", 200, 210)])
def test_width_and_space_at_least_kit_minimum(built_n, name, width_nm, space_nm):
    metal = layer(built_n, name, absent_ok=name == "Metal5")
    if name == "Metal5" and built_n[2]["geometry"]["N"] <= 2:
        assert metal.is_empty()  # no underpass
        return
    assert not metal.is_empty()
    assert metal.width_check(width_nm).is_empty()  # TM2.a / TM1.a / Mn.a
    assert metal.space_check(space_nm).is_empty()  # TM2.b / TM1.b / Mn.b


@pytest.mark.parametrize("via, size, enclosures", [("TopVia2", 900, [("TopMetal2", 500), ("TopMetal1", 500)]),
                                                   ("TopVia1", 420, [("TopMetal1", 420), ("Metal5", 100)])])
def test_via_cuts_and_enclosure(built_n, via, size, enclosures):
    cuts = layer(built_n, via, absent_ok=via == "TopVia1")
    if via == "TopVia1" and built_n[2]["geometry"]["N"] <= 2:
        assert cuts.is_empty()
        return
    assert not cuts.is_empty()
    for c in cuts.each():
        assert c.is_box() and (c.bbox().width(), c.bbox().height()) == (size, size)
    for name, enc in enclosures:
        assert (cuts - layer(built_n, name)).is_empty(), name
        assert cuts.enclosed_check(layer(built_n, name), enc).is_empty(), name


def test_deck_s_is_design_s(built):
    s_um = design.load(DESIGN)["spiral"]["s_um"]
    assert s_um == 2.0
    assert built[2]["deck_s"] == pytest.approx(s_um, abs=5e-4)
    assert deck.read(built[1], "inductor3")["s"] == pytest.approx(s_um, abs=5e-4)


# 4. turns and segments

@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_segment_count_and_turns(n):
    g = spiral_nm(n)
    segs = g.segments()
    # LA -> LB: leads 4 (TopMetal1 pad + TopMetal2 drop, each side); ring 0: 10 (5 per half, its
    # top side cut by a crossing); rings 1 .. N-2: 10 each; innermost ring N-1: 9 (its side at the
    # inward bridge and the tap side are one piece each, the side at the outward crossing two);
    # N-1 crossings: 1 TopMetal2 bridge + 3 TopMetal1 pieces each.
    # 4 + 10 + 10 (N - 2) + 9 + 4 (N - 1) = 14 N - 1; N = 1: leads 4 + the one ring 9 = 13, the same
    assert len(segs) == 14 * n - 1
    if n >= 2:
        assert len(segs) == 4 + 10 + 10 * (n - 2) + 9 + 4 * (n - 1)
    x_la = segs[0]["p0"][0]
    xs = {s["p0"][0] for s in segs if s["p0"][0] == s["p1"][0] and s["p0"][0] < 0 and s["p0"][0] != x_la}
    assert len(xs) == n


@pytest.mark.parametrize("n", [0, 5])
def test_turn_count_out_of_range_is_refused(n):
    with pytest.raises(GeometryError, match=rf"1 to 4 turns, not {n}"):
        spiral_nm(n)


def test_deck_reading_of_each_turn_count(built_n):
    """The deck's nr_r counts merged TopMetal2 pieces: N where the tap lead is TopMetal2 on the
    path (N <= 2), N + 1 where the LC lead is a TopMetal2 piece of its own past the underpass."""
    layout, cell, rec = built_n
    n = rec["geometry"]["N"]
    r = deck.read(cell, "inductor3")
    nr_r = n if n <= 2 else n + 1
    assert r["nr_r"] == nr_r
    assert r["terminals"] == ["LA", "LC", "LB"]
    assert r["s"] == pytest.approx(2.0, abs=5e-4)
    assert r["w"] == pytest.approx(8.0, abs=0.02)
    # only the top edge of the core's box (200 um) meets no port-touching edge
    assert r["d"] == pytest.approx(200 - 2 * (nr_r - 1) * r["s"] - 2 * nr_r * r["w"], abs=1e-3)
    assert (rec["deck_w"], rec["deck_s"], rec["deck_d"], rec["deck_nr_r"]) == (
        pytest.approx(r["w"], abs=5e-4), pytest.approx(r["s"], abs=5e-4), pytest.approx(r["d"], abs=5e-4), nr_r)


# 5. grid and angles

def test_grid_and_angles(built_n):
    layout, cell, _ = built_n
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


# 6. shield

def test_shield_in_marker_is_one_piece_without_holes(built_n):
    m1 = (layer(built_n, "Metal1") & layer(built_n, "IND")).merged()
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


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_fingers_orthogonal_to_side_above(built, n):
    sh = built[2]["geometry"]["shield"]
    nm = lambda um: round(um * 1000)
    shield = Shield(nm(sh["apothem_um"]), nm(sh["finger_um"]), nm(sh["slot_um"]), nm(sh["spine_um"]))
    segs = spiral_nm(n).segments()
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

def test_no_port_on_core_side_edges(built_n):
    core = ((layer(built_n, "TopMetal2") + layer(built_n, "TopMetal1")) & layer(built_n, "IND")).merged()
    bb = core.bbox()
    ports = list(layer(built_n, "IND.pin").each())
    assert len(ports) == 3
    for p in ports:
        assert bb.left < p.bbox().left and p.bbox().right < bb.right, (p, bb)


@pytest.mark.parametrize("via, enclosures", [("TopVia2", [("TopMetal2", 500), ("TopMetal1", 500)]),
                                             ("TopVia1", [("TopMetal1", 420), ("Metal5", 100)])])
def test_tank_via_cuts_enclosed(built, via, enclosures):
    """The tank (design/spiral_sym.toml, w 16 um): its crossing landings run past the point where a
    ring's flat side turns 45 degrees; the cuts there are left out, every drawn cut is enclosed
    (TV2.c/d, TV1.c/d; signoff's drc once found two TV2.d faults when they were drawn)."""
    cuts = layer(built, via)
    assert not cuts.is_empty()
    for name, enc in enclosures:
        assert (cuts - layer(built, name)).is_empty(), name
        assert cuts.enclosed_check(layer(built, name), enc).is_empty(), name


# 8. without the centre tap (tap=False: kit device inductor2; doc/spirals.rst, section 10)

@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_untapped_keeps_the_series_path_and_drops_the_tap(n):
    tapped = spiral_nm(n)
    bare = SymmetricSpiral(n, 200000, 8000, 2000, 30000, 2000, 6000, tap=False)
    assert tapped.tapped and not bare.tapped
    assert bare != tapped and bare == SymmetricSpiral(n, 200000, 8000, 2000, 30000, 2000, 6000, tap=False)
    assert (bare.tap, bare.tap_vias, bare.tap_route) == ({}, [], "none")
    assert [p["name"] for p in bare.ports()] == ["LA", "LB"]  # LA left, LB right: the deck's x order
    la, lb = bare.ports()
    assert la["box"][2] < 0 < lb["box"][0] and la["box"][0] == -lb["box"][2]
    assert [p for p in tapped.ports() if p["name"] != "LC"] == bare.ports()
    assert bare.segments() == tapped.segments()
    assert bare.vias == tapped.vias
    assert bare.landings() == [v for v in tapped.landings() if v[2]]  # the path's landings, all path true
    assert all(path for _, _, path in bare.landings())
    polys = bare.polygons()
    assert polys["Metal5"] == []
    for name in ("TopMetal2", "TopMetal1"):
        assert (region(polys[name]) - region(tapped.polygons()[name])).is_empty(), name
    metal = region(polys["TopMetal2"] + polys["TopMetal1"])
    assert (metal ^ metal.transformed(MIRROR)).is_empty()


def test_lead_rule_of_the_tap_applies_only_with_the_tap():
    """N = 3, lead 18 um: the tap's landing needs 2 + 2 w + s = 20 um (short_lead_tap.toml)."""
    with pytest.raises(GeometryError, match="no room for the centre tap's landing"):
        SymmetricSpiral(3, 200000, 8000, 2000, 18000, 2000, 6000)
    bare = SymmetricSpiral(3, 200000, 8000, 2000, 18000, 2000, 6000, tap=False)
    assert bare.tap_route == "none" and len(bare.segments()) == 14 * 3 - 1


@pytest.mark.parametrize("tap", ["no", 0, None, "false"])
def test_tap_keyword_not_a_bool_is_refused(tap):
    with pytest.raises(GeometryError, match=r"tap = .* is not true or false"):
        SymmetricSpiral(2, 200000, 8000, 2000, 30000, 2000, 6000, tap=tap)
