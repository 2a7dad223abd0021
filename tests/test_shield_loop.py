"""kimcoil.checks.shield_loop: every built cell passes; a closed path of shield conductor inside the
IND marker enclosing more than 1 um^2 fails, on one layer or through cuts, wherever it lies; a cut
array, a tap's cut row and a strap tied at one end pass; unusable input exits 2.

Two kinds of case, both written into pytest's tmp_path by code here (no GDS is committed):
- drawn: a small cell drawn with klayout.db (units um): a TopMetal2 stand-in spiral open at the
  bottom, its two leads under IND.pin shapes at the marker's lower edge, and the shapes of the case;
- planted: a built cell (kimcoil.layout.spiral.write from design/CELL.toml) with shapes added to
  its GDS, placed from its geometry record (shield apothem, fingers of octant 0, strap)."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kimcoil.checks import shield_loop
from kimcoil.layout import spiral

ROOT = Path(__file__).resolve().parents[1]
MARKER = (-60.0, -60.0, 60.0, 60.0)
LD = {**{k: (v, 0) for k, v in shield_loop.CONDUCTORS.items()},
      **{k: (v[0], 0) for k, v in shield_loop.CUTS.items()},
      "IND": (27, 0), "IND.pin": (27, 2), "pSD": (14, 0), "Metal1.filler": (8, 22), "Metal1.slit": (8, 24),
      "Metal1.pin": (8, 2), "unknown": (99, 0)}
VIA = 0.19  # um, Via1 cut


def makefile_cells():
    text = (ROOT / "Makefile").read_text()
    m = re.search(r"^CELLS\s*:?=\s*(.*)$", text, re.M)
    assert m, "Makefile has no CELLS line"
    return m.group(1).split()


# ---------------------------------------------------------------- drawing

def box(layer, x0, y0, x1, y1):
    return (layer, [(x0, y0), (x1, y0), (x1, y1), (x0, y1)])


def ring(layer, outer, inner):
    """A ring as four boxes that merge into one piece with a hole."""
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    return [box(layer, ox0, oy0, ox1, iy0), box(layer, ox0, iy1, ox1, oy1),
            box(layer, ox0, iy0, ix0, iy1), box(layer, ix1, iy0, ox1, iy1)]


def cut(layer, x, y, size=VIA):
    """One cut centred on (x, y)."""
    return box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(layer, x, y, n=1, m=1, size=VIA, space=0.22):
    """n x m cut array, lower left cut at (x, y)."""
    return [box(layer, x + i * (size + space), y + j * (size + space), x + i * (size + space) + size,
                y + j * (size + space) + size) for i in range(n) for j in range(m)]


def comb(x0=-40.0, x1=40.0, y0=-40.0, teeth=9, pitch=9.0, width=1.5, length=30.0):
    """A Metal1 comb: a spine along the bottom, teeth upward: a tree."""
    s = [box("Metal1", x0, y0, x1, y0 + 2)]
    for k in range(teeth):
        x = x0 + k * pitch
        s.append(box("Metal1", x, y0 + 2, x + width, y0 + 2 + length))
    return s


def coil(marker=MARKER):
    """Stand-in spiral: a TopMetal2 square path 50 um about the centre, open at the bottom, with two
    leads down to the marker's lower edge under IND.pin shapes (the kit's inductor ports)."""
    y_low = marker[1]
    s = [box("TopMetal2", -50, 46, 50, 50), box("TopMetal2", -50, -50, -46, 50), box("TopMetal2", 46, -50, 50, 50),
         box("TopMetal2", -50, -50, -6, -46), box("TopMetal2", 6, -50, 50, -46),
         box("TopMetal2", -10, y_low, -6, -46), box("TopMetal2", 6, y_low, 10, -46),
         box("IND.pin", -10, y_low, -6, y_low + 2), box("IND.pin", 6, y_low, 10, y_low + 2)]
    return s


def write_gds(path, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, pts in shapes:
        cell.shapes(layout.layer(*LD[layer])).insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000))
                                                                 for x, y in pts]))
    layout.write(str(path))


def draw(tmp_path, shapes, *, name="case", layers=("Metal1",), marker=MARKER, record=None, ind=True, pins=True):
    """Write tmp_path/NAME.gds and NAME.json: the stand-in spiral, the case's shapes, the marker."""
    s = (coil(marker) if pins else [s for s in coil(marker) if s[0] != "IND.pin"]) + list(shapes)
    if ind:
        s.append(box("IND", *marker))
    gds = tmp_path / f"{name}.gds"
    write_gds(gds, name, s)
    geo = {"shield": {"layer": layers[0]} if len(layers) == 1 else {"layers": list(layers)},
           "marker_um": list(marker),
           "ports": [{"name": "LA", "layer": "TopMetal2", "box_um": [-10, marker[1], -6, marker[1] + 2]},
                     {"name": "LB", "layer": "TopMetal2", "box_um": [6, marker[1], 10, marker[1] + 2]}]}
    rec = {"cell": name, "made_by": "tests/test_shield_loop.py", "geometry": geo}
    if record:
        record(rec)
    geom = tmp_path / f"{name}.json"
    geom.write_text(json.dumps(rec))
    return gds, geom


def run(gds, geom):
    code, lines = shield_loop.check(gds, geom)
    return code, "\n".join(lines)


def areas(out):
    return [float(a) for a in re.findall(r"encloses ([0-9.]+) um\^2", out)]


# ---------------------------------------------------------------- built cells and planting into them

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """cell -> (gds, geom, record) of each Makefile cell, built once."""
    out = tmp_path_factory.mktemp("built")
    cells = {}
    for cell in makefile_cells():
        gds, geom = spiral.write(ROOT / "design" / f"{cell}.toml", out)
        cells[cell] = (gds, geom, json.loads(geom.read_text()))
    return cells


def plant(tmp_path, built_cell, shapes, name="planted"):
    """A copy of a built cell's GDS and record with shapes added to its top cell."""
    gds, geom, rec = built_cell
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(rec["cell"])
    for layer, pts in shapes:
        top.shapes(layout.layer(*LD[layer])).insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000))
                                                                for x, y in pts]))
    out = tmp_path / f"{name}.gds"
    layout.write(str(out))
    rec_out = tmp_path / f"{name}.json"
    rec_out.write_text(json.dumps(rec))
    return out, rec_out


def h_fingers(rec):
    """(x0, y0, x1, y1) um of the horizontal fingers of octant 0 (x > 0, y > 0), innermost first."""
    out = []
    for f in rec["geometry"]["shield"]["fingers_one_octant"]:
        if f["dir"] == [1, 0]:
            xs, ys = [p[0] for p in f["poly_um"]], [p[1] for p in f["poly_um"]]
            out.append((min(xs), min(ys), max(xs), max(ys)))
    return sorted(out, key=lambda f: f[1])


def metal2_c_on_one_comb(rec, j1=2, j2=5, w=2.0):
    """Family A: a Metal2 square ring about the centre, 2 um wide, with one gap on its right side
    between fingers j1 and j2 of octant 0's comb; each end lands on its finger through a Via1 pair."""
    a = rec["geometry"]["shield"]["apothem_um"]
    f = h_fingers(rec)
    r = (max(g[0] for g in f[j1:j2 + 1]) + a) / 2  # the right side crosses fingers j1..j2 at x = r
    y1, y2 = (f[j1][1] + f[j1][3]) / 2, (f[j2][1] + f[j2][3]) / 2
    o, i = r + w / 2, r - w / 2
    s = [box("Metal2", -o, -o, o, -i), box("Metal2", -o, i, o, o), box("Metal2", -o, -i, -i, i),
         box("Metal2", i, -i, o, y1 + 0.5), box("Metal2", i, y2 - 0.5, o, i)]
    for y in (y1, y2):
        s += [cut("Via1", r - 0.3, y), cut("Via1", r + 0.3, y)]
    return s


def metal1_ring_cut_four(rec, floating=True, band=(0.3, 0.7)):
    """Family B: a Metal1 square ring in the 1 um between the shield's outline and the marker, cut at
    four places (each side's middle; the top one at the strap when floating, so the ring stays apart
    from the shield, else away from it so the strap joins them), each cut bridged by Metal2 landing
    through one Via1 cut each side."""
    g = rec["geometry"]
    a = g["shield"]["apothem_um"]
    sx0, _, sx1, _ = g["shield"]["ground_strap_um"]
    i, o = a + band[0], a + band[1]
    top = ((sx0 - 0.5, sx1 + 0.5) if floating else (-sx1 - 0.5, -sx0 + 0.5))
    gaps = {"top": top, "bottom": (-1.0, 1.0), "left": (-1.0, 1.0), "right": (-1.0, 1.0)}
    s = []
    # top and bottom sides run in x, left and right in y
    for side, c0, c1 in (("top", i, o), ("bottom", -o, -i)):
        g0, g1 = gaps[side]
        s += [box("Metal1", -o, c0, g0, c1), box("Metal1", g1, c0, o, c1),
              box("Metal2", g0 - 1, c0, g1 + 1, c1), cut("Via1", g0 - 0.5, (c0 + c1) / 2),
              cut("Via1", g1 + 0.5, (c0 + c1) / 2)]
    for side, c0, c1 in (("right", i, o), ("left", -o, -i)):
        g0, g1 = gaps[side]
        s += [box("Metal1", c0, -i, c1, g0), box("Metal1", c0, g1, c1, i),
              box("Metal2", c0, g0 - 1, c1, g1 + 1), cut("Via1", (c0 + c1) / 2, g0 - 0.5),
              cut("Via1", (c0 + c1) / 2, g1 + 0.5)]
    return s


def octagon_edge_strips(rec, width=1.5, short=1.0):
    """Eight Metal1 strips, one along each edge of the octagonal shield's outline, inside it, each
    stopping `short` um before the corners."""
    sh = rec["geometry"]["shield"]
    a = sh["apothem_um"]
    e = a * math.sqrt(2)  # the diagonal side x + y = e
    c = e - a             # corner (a, c)
    side = [(a - width, -c + short), (a, -c + short), (a, c - short), (a - width, c - short)]
    u0, u1 = e - 2 * a + short * math.sqrt(2), 2 * a - e - short * math.sqrt(2)
    v0, v1 = e - width * math.sqrt(2), e
    diag = [((u + v) / 2, (v - u) / 2) for u, v in ((u0, v0), (u1, v0), (u1, v1), (u0, v1))]
    out = []
    for sx, sy, swap in ((1, 1, False), (-1, 1, False), (1, 1, True), (1, -1, True)):
        out.append(("Metal1", [((y if swap else x) * sx, (x if swap else y) * sy) for x, y in side]))
    for sx, sy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
        out.append(("Metal1", [(x * sx, y * sy) for x, y in diag]))
    return out


def sector(layer, r0, r1, deg0, deg1, width=1.5, steps=32, closed=True):
    """A path of the given width: out along deg0 from r0 to r1, an arc to deg1, back to r0 (and, if
    closed, across to the start)."""
    pts = [(r0 * math.cos(math.radians(deg0)), r0 * math.sin(math.radians(deg0)))]
    for k in range(steps + 1):
        t = math.radians(deg0 + (deg1 - deg0) * k / steps)
        pts.append((r1 * math.cos(t), r1 * math.sin(t)))
    pts.append((r0 * math.cos(math.radians(deg1)), r0 * math.sin(math.radians(deg1))))
    path = db.DPath([db.DPoint(x, y) for x, y in pts + (pts[:1] if closed else [])], width)
    poly = path.polygon()
    return [(layer, [(p.x, p.y) for p in poly.each_point_hull()])]


def sector_strips(layer, r0, r1, deg0, deg1, width=1.5, steps=32):
    """The same closed path as separate straight strips (each a rectangle), ends overlapping."""
    pts = [(r0 * math.cos(math.radians(deg0)), r0 * math.sin(math.radians(deg0)))]
    for k in range(steps + 1):
        t = math.radians(deg0 + (deg1 - deg0) * k / steps)
        pts.append((r1 * math.cos(t), r1 * math.sin(t)))
    pts.append((r0 * math.cos(math.radians(deg1)), r0 * math.sin(math.radians(deg1))))
    out = []
    for p, q in zip(pts, pts[1:] + pts[:1]):
        poly = db.DPath([db.DPoint(*p), db.DPoint(*q)], width, width / 2, width / 2).polygon()
        out.append((layer, [(v.x, v.y) for v in poly.each_point_hull()]))
    return out


# ---------------------------------------------------------------- built cells pass

@pytest.mark.parametrize("cell", makefile_cells())
def test_every_built_cell_passes(cell, built):
    gds, geom, _ = built[cell]
    code, out = run(gds, geom)
    assert code == 0, out
    assert f"{cell}: pass" in out and "closed loop" not in out
    # the shield is one tree of Metal1 (combs on the hub), the strap a stub inside the marker
    assert "1 piece of shield conductor (Metal1)" in out and "0 independent loops" in out, out


def test_built_cell_cli_passes(built):
    gds, geom, _ = built["spiral_sym"]
    done = subprocess.run([sys.executable, "-m", "kimcoil.checks.shield_loop", str(gds), str(geom)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "spiral_sym: pass" in done.stdout


def test_built_cell_spiral_is_not_followed(built):
    # spiral_sym: TopMetal2 turns, TopMetal1 crossings and the tap's Metal5 route, joined through
    # TopVia2 and TopVia1 to the pins LA, LC, LB: the spiral's, none of it judged
    gds, geom, _ = built["spiral_sym"]
    code, out = run(gds, geom)
    assert code == 0, out
    m = re.search(r"apart from the spiral's (\d+) \(joined to (\d+) pieces under IND.pin", out)
    assert m and int(m.group(1)) >= 10 and int(m.group(2)) >= 2, out


# ---------------------------------------------------------------- review findings: seven through-via loops

SURVIVORS_A = ["spiral_tank", "spiral_sym", "spiral_sym3", "spiral_oct", "spiral_sq"]


@pytest.mark.parametrize("cell", SURVIVORS_A)
def test_metal2_ring_with_gap_on_one_comb_fails(tmp_path, built, cell):
    # family A: Metal2 ring, one gap, both ends on one comb through a Via1 pair each
    code, out = run(*plant(tmp_path, built[cell], metal2_c_on_one_comb(built[cell][2])))
    assert code == 1, out
    assert f"{cell}: closed loop on Metal1+Metal2 through Via1: encloses" in out
    assert "Via1 cluster of 2 cuts" in out
    # the ring about (0, 0), 2r across: most of its inside is the shield's slots
    assert max(areas(out)) > 100.0, out


@pytest.mark.parametrize("cell, floating", [("spiral_sym", True), ("spiral_sq", False)], ids=["floating", "joined"])
def test_metal1_ring_cut_four_times_bridged_by_metal2_fails(tmp_path, built, cell, floating):
    # family B: Metal1 ring round the shield inside the marker, cut at four places, Metal2 bridges
    code, out = run(*plant(tmp_path, built[cell], metal1_ring_cut_four(built[cell][2], floating=floating)))
    assert code == 1, out
    assert f"{cell}: closed loop on Metal1+Metal2 through Via1: encloses" in out
    a = built[cell][2]["geometry"]["shield"]["apothem_um"]
    if floating:  # the ring's whole inside, (2 (a + 0.3))^2, none of it the ring's own conductor
        assert math.isclose(max(areas(out)), (2 * (a + 0.3)) ** 2, rel_tol=1e-3), out


def test_two_layer_c_listed_as_metal1_only_fails(tmp_path):
    # the record names Metal1 alone; the drawing's Metal2 and Via1 close the loop: judged all the same
    s = ring("Metal1", (-30, -30, 30, 30), (-28, -28, 28, 28))
    s = [p for p in s if p[1][0][0] != 28] + [box("Metal1", 28, -28, 30, -5), box("Metal1", 28, 5, 30, 28)]
    s += [box("Metal2", 28, -10, 30, 10), cut("Via1", 29, -8), cut("Via1", 29, 8)]
    code, out = run(*draw(tmp_path, s, layers=("Metal1",)))
    assert code == 1, out
    assert "closed loop on Metal1+Metal2 through Via1: encloses 3136.000 um^2" in out  # 56 x 56 um


# ---------------------------------------------------------------- review findings: loops beside the centre

def test_eight_edge_strips_fail(tmp_path, built):
    # spiral_sym: a strip along each octagon edge, 1 um short of each corner: closes the slots
    # between the fingers it ties, under the turns; none of these loops circles the centre
    rec = built["spiral_sym"][2]
    code, out = run(*plant(tmp_path, built["spiral_sym"], octagon_edge_strips(rec)))
    assert code == 1, out
    assert "spiral_sym: closed loop on Metal1: a ring of one piece encloses" in out
    assert "more closed loops" in out  # far more than the 20 printed


@pytest.mark.parametrize("draw_as", [sector, sector_strips], ids=["one_path", "strips"])
def test_sector_loop_fails(tmp_path, built, draw_as):
    # spiral_sym: Metal1 out along 10 degrees, an arc to 170 degrees, back to the hub: half the coil
    a = built["spiral_sym"][2]["geometry"]["shield"]["apothem_um"]
    code, out = run(*plant(tmp_path, built["spiral_sym"], draw_as("Metal1", 6.0, 0.9 * a, 10, 170)))
    assert code == 1, out
    assert "closed loop on Metal1" in out


def test_metal2_sector_tied_to_the_hub_fails(tmp_path, built):
    # the sector in Metal2 over the shield, tied to the hub through Via1 at 10 and 170 degrees
    rec = built["spiral_sym"][2]
    a, hub = rec["geometry"]["shield"]["apothem_um"], rec["geometry"]["shield"]["hub_half_um"]
    r0 = hub - 1.5
    s = sector("Metal2", r0, 0.9 * a, 10, 170, closed=False)
    for deg in (10, 170):
        x, y = r0 * math.cos(math.radians(deg)), r0 * math.sin(math.radians(deg))
        s += [cut("Via1", x, y)]
    code, out = run(*plant(tmp_path, built["spiral_sym"], s))
    assert code == 1, out
    assert "closed loop on Metal1+Metal2 through Via1" in out
    assert max(areas(out)) > 1000.0, out


# ---------------------------------------------------------------- just past the limit

@pytest.mark.parametrize("h, code", [(1.001, 1), (1.000, 0), (0.999, 0)])
def test_one_layer_hole_just_over_and_under_one_um2(tmp_path, h, code):
    # a Metal1 ring apart from the comb, its hole 1.000 um wide and h um high
    s = ring("Metal1", (20.0, 20.0, 22.0, 21.0 + h), (20.5, 20.5, 21.5, 20.5 + h))
    got, out = run(*draw(tmp_path, comb() + s))
    assert got == code, out
    if code:
        assert f"closed loop on Metal1: a ring of one piece encloses {h:.3f} um^2 at x 20.500..21.500" in out
    else:
        assert f"largest area enclosed {h:.3f} um^2" in out


@pytest.mark.parametrize("h, code", [(1.001, 1), (1.000, 0), (0.999, 0)])
def test_two_layer_loop_just_over_and_under_one_um2(tmp_path, h, code):
    # a Metal1 U (inside 1.000 um wide), a Metal2 bar across its arms h um above the U's floor,
    # one Via1 cut in each arm: the hole 1.000 x h um
    s = [box("Metal1", 20.0, 20.0, 22.0, 20.5), box("Metal1", 20.0, 20.5, 20.5, 23.0), box("Metal1", 21.5, 20.5, 22.0, 23.0),
         box("Metal2", 20.0, 20.5 + h, 22.0, 20.5 + h + 0.5),
         cut("Via1", 20.25, 20.75 + h), cut("Via1", 21.75, 20.75 + h)]
    got, out = run(*draw(tmp_path, comb() + s, layers=("Metal1", "Metal2")))
    assert got == code, out
    if code:
        assert f"closed loop on Metal1+Metal2 through Via1: encloses {h:.3f} um^2" in out
    else:
        assert "1 independent loop through cuts" in out and f"largest area enclosed {h:.3f} um^2" in out


# ---------------------------------------------------------------- taps, arrays, straps

def test_comb_alone_passes(tmp_path):
    code, out = run(*draw(tmp_path, comb()))
    assert code == 0, out
    assert "1 piece of shield conductor (Metal1)" in out and "0 junctions, 0 independent loops" in out


def test_built_cell_with_multi_cut_tap_passes(tmp_path, built):
    # spiral_sym: a ptap under finger 3 of octant 0 inside the marker: Activ in pSD, 16 contacts up to
    # the finger's Metal1: one junction
    f = h_fingers(built["spiral_sym"][2])[3]
    x0, ym = f[2] - 8.0, (f[1] + f[3]) / 2
    s = [box("Activ", x0, ym - 0.4, x0 + 6.0, ym + 0.4), box("pSD", x0 - 0.2, ym - 0.6, x0 + 6.2, ym + 0.6)]
    s += cuts("Cont", x0 + 0.1, ym - 0.08, 16, 1, size=0.16, space=0.18)
    code, out = run(*plant(tmp_path, built["spiral_sym"], s))
    assert code == 0, out
    assert "(Activ+Metal1)" in out and "1 junction, 0 independent loops" in out


def test_built_cell_with_via_array_pad_passes(tmp_path, built):
    f = h_fingers(built["spiral_sym"][2])[3]
    x0, ym = f[2] - 8.0, (f[1] + f[3]) / 2
    s = [box("Metal2", x0, ym - 0.7, x0 + 3, ym + 0.7)] + cuts("Via1", x0 + 0.2, ym - 0.5, 6, 3)
    code, out = run(*plant(tmp_path, built["spiral_sym"], s))
    assert code == 0, out
    assert "1 junction, 0 independent loops" in out


def _strap_across(rec, ends, top=6):
    """A Metal2 strap up across fingers 2..top of octant 0 at the middle of their common x range,
    Via1 pairs on the fingers named in ends."""
    f = h_fingers(rec)
    x = (max(g[0] for g in f[2:top + 1]) + min(g[2] for g in f[2:top + 1])) / 2
    s = [box("Metal2", x - 1, f[2][1], x + 1, f[top][3])]
    for j in ends:
        y = (f[j][1] + f[j][3]) / 2
        s += [cut("Via1", x - 0.3, y), cut("Via1", x + 0.3, y)]
    return s


def test_strap_tied_at_one_end_passes(tmp_path, built):
    code, out = run(*plant(tmp_path, built["spiral_sym"], _strap_across(built["spiral_sym"][2], [2])))
    assert code == 0, out
    assert "1 junction, 0 independent loops" in out


def test_strap_tied_at_both_ends_fails(tmp_path, built):
    # across six slots, tied on fingers 2 and 6: the four slots between them, from the spine to the
    # strap, are enclosed; the two between fingers 6 and 8, closed by the strap too, are not
    code, out = run(*plant(tmp_path, built["spiral_sym"], _strap_across(built["spiral_sym"][2], [2, 6], top=8)))
    assert code == 1, out
    assert "closed loop on Metal1+Metal2 through Via1" in out
    # hand calculation from the record: the slot between fingers j and j + 1 runs from the spine
    # link at the inner end of finger j + 1 to the strap's left edge
    rec = built["spiral_sym"][2]
    f, spine = h_fingers(rec), rec["geometry"]["shield"]["spine_um"]
    x = (max(g[0] for g in f[2:9]) + min(g[2] for g in f[2:9])) / 2
    hand = sum((f[j + 1][1] - f[j][3]) * (x - 1 - f[j + 1][0] - spine) for j in range(2, 6))
    assert math.isclose(areas(out)[0], hand, rel_tol=1e-3), (areas(out), hand)


def test_strap_along_one_finger_tied_at_both_ends_passes(tmp_path, built):
    # Metal2 over finger 3 only, tied at both ends: both ties in one overlap, one junction, no area
    f = h_fingers(built["spiral_sym"][2])[3]
    ym = (f[1] + f[3]) / 2
    s = [box("Metal2", f[0] + 1, f[1], f[2] - 1, f[3]), cut("Via1", f[0] + 1.5, ym), cut("Via1", f[2] - 1.5, ym)]
    code, out = run(*plant(tmp_path, built["spiral_sym"], s))
    assert code == 0, out
    assert "1 junction, 0 independent loops" in out


@pytest.mark.parametrize("apart, junctions", [(False, 1), (True, 2)], ids=["one_overlap", "two_overlaps"])
def test_cuts_group_by_overlap_not_distance(tmp_path, apart, junctions):
    # two Via1 cuts 25 um apart in one Metal1/Metal2 overlap: one junction; two cuts 0.6 um apart on
    # two teeth of a fine comb under one Metal2 pad: two junctions, a loop of 0.1 x 0.5 um, passes
    if apart:
        s = [box("Metal1", 0, 0, 2, 0.5), box("Metal1", 0, 0.5, 0.3, 1.5), box("Metal1", 0.4, 0.5, 0.7, 1.5),
             box("Metal2", 0, 1.0, 0.7, 1.5), cut("Via1", 0.15, 1.25), cut("Via1", 0.55, 1.25)]
    else:
        s = [box("Metal1", 0, 0, 30, 1.5), box("Metal2", 0, 0, 30, 1.5), cut("Via1", 1, 0.75), cut("Via1", 26, 0.75)]
    code, out = run(*draw(tmp_path, comb() + s, layers=("Metal1", "Metal2")))
    assert code == 0, out
    assert f"{junctions} junction{'s' if junctions > 1 else ''}, {junctions - 1} independent loop" in out
    if apart:
        assert "largest area enclosed 0.050 um^2" in out  # 0.1 um x 0.5 um between the teeth


# ---------------------------------------------------------------- more fail cases, drawn

def test_annulus_fails(tmp_path):
    code, out = run(*draw(tmp_path, ring("Metal1", (-30, -30, 30, 30), (-20, -20, 20, 20))))
    assert code == 1, out
    assert "closed loop on Metal1: a ring of one piece encloses 1600.000 um^2 at x -20.000..20.000, y -20.000..20.000" in out


def test_small_ring_beside_the_centre_fails(tmp_path):
    code, out = run(*draw(tmp_path, comb() + ring("Metal1", (30, 30, 40, 40), (32, 32, 38, 38))))
    assert code == 1, out
    assert "encloses 36.000 um^2 at x 32.000..38.000, y 32.000..38.000" in out


def test_ring_of_filler_fails_and_slit_opens_it(tmp_path):
    s = ring("Metal1.filler", (30, 30, 40, 40), (32, 32, 38, 38))
    code, out = run(*draw(tmp_path, comb() + s))
    assert code == 1 and "encloses 36.000 um^2" in out, out
    code, out = run(*draw(tmp_path, comb() + s + [box("Metal1.slit", 34, 29, 35, 33)]))
    assert code == 0, out


@pytest.mark.parametrize("gap", [True, False], ids=["gap", "no_gap"])
def test_two_layer_ring_beside_the_centre(tmp_path, gap):
    # a Metal1 ring 20 um across about (30, 30), cut on its right; a Metal2 bridge with a Via1 at each
    # end closes it; with one via left out the loop is open
    s = ring("Metal1", (20, 20, 40, 40), (22, 22, 38, 38))
    s = [p for p in s if p[1][0][0] != 38] + [box("Metal1", 38, 22, 40, 28), box("Metal1", 38, 32, 40, 38)]
    s += [box("Metal2", 38, 25, 40, 35), cut("Via1", 39, 26)] + ([cut("Via1", 39, 34)] if gap else [])
    code, out = run(*draw(tmp_path, comb() + s, layers=("Metal1", "Metal2")))
    assert code == (1 if gap else 0), out
    if gap:
        assert "closed loop on Metal1+Metal2 through Via1: encloses 256.000 um^2 at x 22.000..38.000" in out


def test_loop_through_poly_and_contacts_fails(tmp_path):
    # a Metal1 U closed by a GatPoly bar, a contact at each end
    s = [box("Metal1", 20, 20, 30, 21), box("Metal1", 20, 21, 21, 30), box("Metal1", 29, 21, 30, 30),
         box("GatPoly", 20, 29, 30, 30), cut("Cont", 20.5, 29.5, 0.16), cut("Cont", 29.5, 29.5, 0.16)]
    code, out = run(*draw(tmp_path, comb() + s, layers=("Metal1",)))
    assert code == 1, out
    assert "closed loop on GatPoly+Metal1 through Cont: encloses 64.000 um^2" in out


def test_activ_ring_cut_by_gate_poly_is_open(tmp_path):
    # an Activ ring crossed by a GatPoly gate: no joint through the channel, no loop
    s = ring("Activ", (20, 20, 30, 30), (21, 21, 29, 29)) + [box("GatPoly", 24, 19, 25, 22)]
    code, out = run(*draw(tmp_path, comb() + s))
    assert code == 0, out
    code, out = run(*draw(tmp_path, comb() + ring("Activ", (20, 20, 30, 30), (21, 21, 29, 29))))
    assert code == 1 and "closed loop on Activ" in out, out


def test_floating_topmetal_ring_is_judged(tmp_path):
    # a TopMetal1 ring not joined to the pins: shield conductor, not the spiral's
    code, out = run(*draw(tmp_path, comb() + ring("TopMetal1", (-30, -30, 30, 30), (-28, -28, 28, 28))))
    assert code == 1, out
    assert "closed loop on TopMetal1" in out


def test_spiral_is_not_followed(tmp_path):
    # TopMetal1 closing the stand-in spiral's gap through TopVia2: the spiral's own path (joined to
    # the pins), not the shield: not judged (a shorted turn is LVS's to find)
    s = [box("TopMetal1", -12, -50, 12, -46)] + cuts("TopVia2", -11, -49, 2, 2, 0.9, 1.0) + cuts("TopVia2", 9, -49, 2, 2, 0.9, 1.0)
    code, out = run(*draw(tmp_path, comb() + s))
    assert code == 0, out


# ---------------------------------------------------------------- enumeration limit

def _ladder(rungs):
    """A fine Metal1 comb, rungs teeth 0.2 um wide 0.2 um apart, under a Metal2 bar tied by one Via1
    cut on each tooth: rungs - 1 independent loops, each around a 0.2 x 0.25 um hole."""
    s = [box("Metal1", 0, 0, 0.4 * rungs, 0.5)]
    for k in range(rungs):
        s.append(box("Metal1", 0.4 * k, 0.5, 0.4 * k + 0.2, 1.2))
    s.append(box("Metal2", 0, 0.75, 0.4 * rungs, 1.2))
    s += [box("Via1", 0.4 * k + 0.01, 0.9, 0.4 * k + 0.19, 1.08) for k in range(rungs)]
    return s


@pytest.mark.parametrize("loops, code", [(shield_loop.MAX_LOOPS, 0), (shield_loop.MAX_LOOPS + 1, 2)])
def test_loops_up_to_max_are_judged(tmp_path, loops, code):
    # MAX_LOOPS loops: every simple cycle judged, the outer one holds all the holes, 16 x 0.05 um^2;
    # one more and the check can't judge (exit 2)
    got, out = run(*draw(tmp_path, comb() + _ladder(loops + 1), layers=("Metal1", "Metal2")))
    if code == 2:
        assert got == 2, out
        assert "can't judge" in out and f"{loops} independent loops" in out and "closed loop" not in out
    else:
        assert got == 0, out
        assert f"{loops} independent loops through cuts; largest area enclosed 0.800 um^2" in out


# ---------------------------------------------------------------- unusable input

def test_missing_gds_is_refused(tmp_path):
    gds, geom = draw(tmp_path, comb())
    gds.unlink()
    code, out = run(gds, geom)
    assert code == 2 and "file not found" in out


def test_missing_record_is_refused(tmp_path):
    gds, geom = draw(tmp_path, comb())
    geom.unlink()
    code, out = run(gds, geom)
    assert code == 2 and "file not found" in out


def test_garbled_record_is_refused(tmp_path):
    gds, geom = draw(tmp_path, comb())
    geom.write_text('{"cell": "case", "geometry": ')
    code, out = run(gds, geom)
    assert code == 2 and "not a readable JSON record" in out


def test_unreadable_gds_is_refused(tmp_path):
    gds, geom = draw(tmp_path, comb())
    gds.write_bytes(b"this is no GDS stream\n" * 10)
    code, out = run(gds, geom)
    assert code == 2 and "not a readable GDS" in out


def test_record_without_marker_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb(), record=lambda r: r["geometry"].pop("marker_um")))
    assert code == 2 and "no marker" in out


def test_gds_without_marker_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb(), ind=False))
    assert code == 2 and "no IND marker" in out


def test_marker_unlike_the_record_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb(), record=lambda r: r["geometry"].update(marker_um=[-60, -60, 60, 61])))
    assert code == 2 and "the record is not of this GDS" in out


def test_gds_without_the_cell_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb(), record=lambda r: r.update(cell="spiral_other")))
    assert code == 2 and "no cell spiral_other" in out


def test_record_without_shield_layer_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb(), record=lambda r: r["geometry"]["shield"].pop("layer")))
    assert code == 2 and "names no shield layer" in out


@pytest.mark.parametrize("layers", [("Metal9",), ("Via1",), ("nokit",)])
def test_shield_layer_that_is_no_conductor_is_refused(tmp_path, layers):
    code, out = run(*draw(tmp_path, comb(), record=lambda r: r["geometry"]["shield"].update(layers=list(layers))))
    assert code == 2 and "is not a conductor of the kit" in out, out


def test_shield_layer_missing_from_gds_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb(), layers=("Metal1", "Metal2")))
    assert code == 2 and "no Metal2 inside the IND marker" in out


def test_shield_outside_marker_only_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, [box("Metal1", 70, 70, 80, 80)]))
    assert code == 2 and "no Metal1 inside the IND marker" in out


def test_unknown_layer_inside_marker_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb() + [box("unknown", 0, 0, 1, 1)]))
    assert code == 2 and "layer 99/0 inside the IND marker, a layer the check does not know" in out


def test_unknown_layer_outside_marker_is_ignored(tmp_path):
    code, out = run(*draw(tmp_path, comb() + [box("unknown", 70, 70, 71, 71)]))
    assert code == 0, out


def test_pin_layers_and_texts_are_no_conductor(tmp_path):
    code, out = run(*draw(tmp_path, comb() + ring("Metal1.pin", (20, 20, 30, 30), (21, 21, 29, 29))))
    assert code == 0, out


def test_gds_without_ind_pins_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb(), pins=False, record=lambda r: r["geometry"].pop("ports")))
    assert code == 2 and "no IND.pin (27/2) on TopMetal1 or TopMetal2" in out


def test_record_port_off_the_drawn_pins_is_refused(tmp_path):
    def move(r):
        r["geometry"]["ports"][0]["box_um"] = [-30, -60, -26, -58]
    code, out = run(*draw(tmp_path, comb(), record=move))
    assert code == 2 and "port LA" in out and "the record is not of this drawing" in out


def test_garbled_port_is_refused(tmp_path):
    code, out = run(*draw(tmp_path, comb(), record=lambda r: r["geometry"]["ports"][0].update(box_um=["a", 0, 1, 2])))
    assert code == 2 and "not a number" in out


def test_shield_joined_to_the_spiral_is_refused(tmp_path):
    # a Metal1 bar under the stand-in spiral's right side, joined up to it by a stack of cuts
    s = [box("Metal1", 46, 0, 50, 4), box("Metal2", 46, 0, 50, 4), box("Metal3", 46, 0, 50, 4),
         box("Metal4", 46, 0, 50, 4), box("Metal5", 46, 0, 50, 4), box("TopMetal1", 46, 0, 50, 4)]
    for v in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        s.append(cut(v, 48, 2, 0.9 if v == "TopVia1" else VIA))
    s += cuts("TopVia2", 47, 1, 1, 1, 0.9)
    code, out = run(*draw(tmp_path, comb() + s))
    assert code == 2 and "is joined to the spiral's conductor" in out, out


@pytest.mark.parametrize("argv", [[], ["a.gds"], ["a.gds", "b.json", "c"]])
def test_cli_usage(argv):
    done = subprocess.run([sys.executable, "-m", "kimcoil.checks.shield_loop", *argv], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2 and "usage" in done.stderr


def test_cli_exit_codes(tmp_path):
    fail = draw(tmp_path, ring("Metal1", (-30, -30, 30, 30), (-20, -20, 20, 20)), name="annulus")
    bad = (tmp_path / "none.gds", fail[1])
    for (gds, geom), code, stream in ((fail, 1, "stdout"), (bad, 2, "stderr")):
        done = subprocess.run([sys.executable, "-m", "kimcoil.checks.shield_loop", str(gds), str(geom)],
                              capture_output=True, text=True, cwd=ROOT)
        assert done.returncode == code, done.stdout + done.stderr
        assert ("closed loop" in done.stdout) == (code == 1)
        assert getattr(done, stream).strip()


# ---------------------------------------------------------------- the planted faults (tests/faults/)

def _patched_copy(tmp_path, patch):
    """kimcoil and design/ copied to tmp_path/src with tests/faults/PATCH applied: `git apply --check`
    first (no fuzz), then patch -p1."""
    import shutil
    src = tmp_path / "src"
    shutil.copytree(ROOT / "kimcoil", src / "kimcoil", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", src / "design")
    path = ROOT / "tests" / "faults" / patch
    assert "deliberate test bug" in " ".join(path.read_text().splitlines()[:10]).lower()
    done = subprocess.run(["git", "apply", "--check", str(path)], cwd=src, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(path)], cwd=src, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout.lower() and "offset" not in done.stdout.lower(), done.stdout
    return src


def _build_in(src, cell, out):
    env = {**os.environ, "PYTHONPATH": str(src)}
    done = subprocess.run([sys.executable, "-c", "import kimcoil, sys; print(kimcoil.__file__); "
                           "from kimcoil.layout import spiral; spiral.write(*sys.argv[1:])", f"design/{cell}.toml", str(out)],
                          cwd=src, capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[0] == str(src / "kimcoil" / "__init__.py")  # the patched sources
    return out / "gds" / f"{cell}.gds", out / "geom" / f"{cell}.json"


def test_shield_loop_patch_is_caught(tmp_path):
    src = _patched_copy(tmp_path, "shield_loop.patch")
    code, out = run(*_build_in(src, "spiral_sym", tmp_path / "build"))
    assert code == 1, out
    assert "spiral_sym: closed loop on Metal1: a ring of one piece encloses" in out
    assert max(areas(out)) > 10.0, out


def test_shield_via_loop_patch_is_caught(tmp_path):
    src = _patched_copy(tmp_path, "shield_via_loop.patch")
    code, out = run(*_build_in(src, "spiral_sym", tmp_path / "build"))
    assert code == 1, out
    assert "spiral_sym: closed loop on Metal1+Metal2 through Via1: encloses" in out
    assert "Via1 cluster of 2 cuts" in out


def test_spacing_cut_patch_cuts_the_turn_space(tmp_path):
    # signoff's drc judges the GDS ([[fault]] spacing_cut); here the kit deck's reading of it
    src = _patched_copy(tmp_path, "spacing_cut.patch")
    gds, geom = _build_in(src, "spiral_sym", tmp_path / "build")
    rec = json.loads(geom.read_text())
    assert rec["deck_s"] < 2.0 and math.isclose(rec["deck_s"], 1.8, abs_tol=1e-3)
    code, out = run(gds, geom)
    assert code == 0, out  # the shield is not touched


def test_topvia1_over_mim_lands_on_mim(tmp_path):
    # a TopMetal1 U closed by a MIM bar through TopVia1 cuts over the MIM (the kit's mim_via), over a
    # Metal5 plate: the loop runs through MIM; the cuts do not reach the Metal5 under it
    s = [box("TopMetal1", 20, 20, 30, 21), box("TopMetal1", 20, 21, 21, 30), box("TopMetal1", 29, 21, 30, 30),
         box("MIM", 20, 29, 30, 30), cut("TopVia1", 20.5, 29.5, 0.42), cut("TopVia1", 29.5, 29.5, 0.42),
         box("Metal5", 19, 19, 31, 31)]
    code, out = run(*draw(tmp_path, comb() + s))
    assert code == 1, out
    assert "closed loop on MIM+TopMetal1 through Vmim: encloses 64.000 um^2" in out


def test_topvia1_over_mim_does_not_reach_metal5(tmp_path):
    # the U's arms end on two MIM pads through TopVia1; a Metal5 bar under both pads would close the
    # U if the cuts reached it: MIM's dielectric lies between, no loop
    s = [box("TopMetal1", 20, 20, 30, 21), box("TopMetal1", 20, 21, 21, 30), box("TopMetal1", 29, 21, 30, 30),
         box("MIM", 20, 29, 21, 30), box("MIM", 29, 29, 30, 30), box("Metal5", 20, 29, 30, 30),
         cut("TopVia1", 20.5, 29.5, 0.42), cut("TopVia1", 29.5, 29.5, 0.42)]
    code, out = run(*draw(tmp_path, comb() + s))
    assert code == 0, out
