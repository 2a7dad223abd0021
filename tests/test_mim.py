"""kimcoil.layout.mim, the MIM tiler: placement, dummies, the array read back from its GDS, routing,
refusals, the unit's C. Every array is built into pytest's tmp_path from design/capbank4_array.toml
or a copy of it with fields changed (written by this file; no committed case file).

  T1  placement (place, centroids, check_centroids) on grids 3x5 1x7 3x3 4x4 2x2 5x7 4x8, bits 1 to 5:
      groups of exactly 2^k units, every place a bit or an inner dummy, bit 0 on the centre (one of the
      nearest places when rows x cols is even), every centroid within one pitch; a grid too small for
      the bits refused (2 x 7 < 15), the exact fit drawn (3 x 5 = 15); a bit-0 unit 1.001 pitch from the
      centre refused naming the bit, 0.999 pitch passes; the pitch is min(px, py), px > py and px < py
  T2  dummies (check_surround): on the built capbank4_array, Half.units and the map read back from the
      GDS are the same and complete; one ring dummy removed (a corner, a side) fails naming the active
      unit and the missing place; dummies (rows + 2)(cols + 2) - 15 a half, 3 x 5 and 3 x 6 (inner dummies)
  T3  the GDS (klayout.db, not the record): 2 x 35 MIM boxes of 12 x 12 um, each inside a Metal5 plate
      by MIM.c; nets traced by LayoutToNetlist from the Metal3 pin texts (Metal1 to Metal5 with vias):
      BPk and BNk each hold 2^k MIM, VSS the 2 x 20 dummies; the N half is the P half mirrored about x = 0
      (every MIM, and each bit's); each bit's centroid from the GDS within one pitch, as the record says
  T4  routing: record shared_um of every bit within 1 % of every other's; from the GDS each bit net's
      Metal4 track length and Metal3 trunk length the same for every bit and equal to the record's
      track_um, trunk_um; every stub one length (record stub_um one value, GDS Metal5 stubs all 14.8 um)
  T5  refusals, each a DesignError naming the file and the field(s), nothing written (a fresh OUT holds
      no file of the cell; an earlier good build in OUT byte for byte unchanged): the unit's area under
      MIM.f and over MIM.g (just past each), at MIM.g built, just above MIM.f passing the area check;
      a side under MIM.a; bits 0 or missing; 3 x 4 places for 4 bits; garbled TOML; an unknown field;
      halves 3; kit nokit; gap under Mn.f and under TM1.b; a missing file; the command line exits 1
      with "kimcoil: reason", 2 on a wrong argument count
  T6  unit_c_ff: 12 x 12 um = 1.5 fF/um^2 x 144 um^2 + 0.04 fF/um x 48 um = 217.92 fF (hand), the
      two constants read from the kit's cornerCAP.lib cap_typ and capacitors_mod.lib cmim_core;
      w, l exchanged give the same C; 5 x 20 um over 10 x 10 um by 0.04 fF/um x 10 um = 0.4 fF

Two refusals once named neither the design file nor the fields (rows x cols under 2^bits - 1, and
an even row count at the capbank pitch, 14 x 29 um, where bit 0 lies py / 2 = 14.5 um off, over
the 14 um pitch); kimcoil.layout.mim now names both, and the cases below hold it.
"""

import json
import math
import os
import pathlib
import re

import klayout.db as db
import pytest

from kimcoil import design
from kimcoil.layout import mim

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "capbank4_array.toml"
CELL = "capbank4_array"
GRIDS = [(3, 5), (1, 7), (3, 3), (4, 4), (2, 2), (5, 7), (4, 8)]
NM = 1000

# GDS layers (kit layer map), read here rather than from kimcoil.layout.layers
MIM_L, M5, M4, M3, M2, M1 = (36, 0), (67, 0), (50, 0), (30, 0), (10, 0), (8, 0)
V4, V3, V2, V1 = (66, 0), (49, 0), (29, 0), (19, 0)
M3_TEXT, M1_TEXT = (30, 25), (8, 25)


# ---------------------------------------------------------------- design files written by the test

def edit(text, section, field, value):
    """text of a design file with section.field set to value (a TOML literal), or removed (None)."""
    out, cur, n = [], None, 0
    for line in text.splitlines(keepends=True):
        m = re.match(r"\[(\w+)\]", line)
        if m:
            cur = m.group(1)
        if cur == section and re.match(rf"{field}\s*=", line):
            n += 1
            if value is None:
                continue
            line = f"{field} = {value}  # changed by tests/test_mim.py\n"
        out.append(line)
    assert n == 1, f"{section}.{field} found {n} times in {DESIGN}"
    return "".join(out)


def design_file(tmp_path, name, edits=(), text=None):
    """A copy of design/capbank4_array.toml with edits [(section, field, value)], in tmp_path."""
    text = DESIGN.read_text() if text is None else text
    for sec, field, value in edits:
        text = edit(text, sec, field, value)
    path = tmp_path / f"{name}.toml"
    path.write_text("# written by tests/test_mim.py from design/capbank4_array.toml\n" + text)
    return path


def load(gds, geom):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(CELL), json.loads(pathlib.Path(geom).read_text())


# ---------------------------------------------------------------- reading the GDS back

def region(layout, cell, ld):
    return db.Region(cell.begin_shapes_rec(layout.layer(*ld)))


def nets(layout, cell):
    """{net name: {"mim": Region, "m4": Region, "m3": Region}} of the named nets, traced by klayout's
    LayoutToNetlist over Metal1 to Metal5 and their vias, named by the Metal3 and Metal1 texts; the MIM
    boxes of a net are those inside its Metal5 (the bottom plate). Unnamed nets holding MIM are "?"."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    chain = [("M1", M1), ("V1", V1), ("M2", M2), ("V2", V2), ("M3", M3), ("V3", V3), ("M4", M4), ("V4", V4), ("M5", M5)]
    L = {n: l2n.make_layer(layout.layer(*ld), n) for n, ld in chain}
    t3 = l2n.make_text_layer(layout.layer(*M3_TEXT), "M3T")
    t1 = l2n.make_text_layer(layout.layer(*M1_TEXT), "M1T")
    for n, _ in chain:
        l2n.connect(L[n])
    for (a, _), (b, _) in zip(chain, chain[1:]):
        l2n.connect(L[a], L[b])
    l2n.connect(L["M3"], t3)
    l2n.connect(L["M1"], t1)
    l2n.extract_netlist()
    mims = region(layout, cell, MIM_L)
    out = {}
    for net in l2n.netlist().circuit_by_name(cell.name).each_net():
        m5 = l2n.shapes_of_net(net, L["M5"], True)
        hit = mims.interacting(m5)
        name = net.name or "?"
        if not net.name and hit.is_empty():
            continue
        assert name not in out, f"two nets named {name}"
        out[name] = {"mim": hit, "m4": l2n.shapes_of_net(net, L["M4"], True), "m3": l2n.shapes_of_net(net, L["M3"], True)}
    return out


def wire_um(reg, width_nm):
    """Total length, um, of the merged wires of reg, each a box of the given width."""
    total = 0
    for poly in reg.merged().each():
        assert poly.is_box(), f"a wire is not a box: {poly}"
        b = poly.bbox()
        assert min(b.width(), b.height()) == width_nm, f"a wire {b} is not {width_nm} nm wide"
        total += max(b.width(), b.height())
    return total / NM


def half_units(boxes, roles):
    """{(i, j): role} of one half's MIM boxes (list of db.Box) by row i (y up) and column j (x up)."""
    xs = sorted({b.left for b in boxes})
    ys = sorted({b.bottom for b in boxes})
    return {(ys.index(b.bottom), xs.index(b.left)): roles[b] for b in boxes}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """(layout, cell, record, nets) of design/capbank4_array.toml built into tmp_path."""
    gds, geom = mim.write(str(DESIGN), tmp_path_factory.mktemp("capbank4_array"))
    layout, cell, rec = load(gds, geom)
    return layout, cell, rec, nets(layout, cell)


@pytest.fixture(scope="module")
def half():
    """kimcoil.layout.mim.Half of design/capbank4_array.toml, as build draws it."""
    d = design.read(DESIGN, design.MIM_SCHEMA)
    return mim.Half(str(DESIGN), d, mim.rules())


# ---------------------------------------------------------------- T1 placement

@pytest.mark.parametrize("bits", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("rows,cols", GRIDS, ids=[f"{r}x{c}" for r, c in GRIDS])
def test_place_groups_and_centre(rows, cols, bits):
    n = 2 ** bits - 1
    if rows * cols < n:
        with pytest.raises(mim.TilerError, match=f"fewer than the {n} units of {bits} bits"):
            mim.place(bits, rows, cols)
        return
    grid = mim.place(bits, rows, cols)
    # every place, each a bit or an inner dummy
    assert set(grid) == {(r, c) for r in range(rows) for c in range(cols)}
    assert set(grid.values()) <= set(range(bits)) | {None}
    sizes = {k: sum(1 for v in grid.values() if v == k) for k in range(bits)}
    assert sizes == {k: 2 ** k for k in range(bits)}
    assert sum(1 for v in grid.values() if v is None) == rows * cols - n
    # bit 0 on the centre, or on one of the places nearest it (rows x cols even)
    (b0,) = [rc for rc, v in grid.items() if v == 0]
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    if rows * cols % 2:
        assert b0 == (cr, cc)
    else:
        d = {rc: math.hypot(rc[0] - cr, rc[1] - cc) for rc in grid}
        assert d[b0] == pytest.approx(min(d.values()))
        assert d[b0] > 0
    # each centroid within one pitch (unit pitch): check_centroids passes and agrees
    mim.check_centroids(grid, 1.0, 1.0, "grid")
    for k, (dx, dy) in mim.centroids(grid, 1.0, 1.0).items():
        assert math.hypot(dx, dy) <= 1.0
        if k:
            assert (dx, dy) == pytest.approx((0.0, 0.0), abs=1e-12)  # the bits above 0 lie in mirrored pairs


@pytest.mark.parametrize("rows,cols", [(3, 5), (1, 7), (3, 3), (5, 7)])
def test_place_odd_grids_at_capbank_pitch(rows, cols):
    """The capbank pitch, 14 x 29 um (record unit.pitch_um), and its transpose: an odd count puts every
    centroid on the centre."""
    for px, py in ((14.0, 29.0), (29.0, 14.0)):
        bits = min(4, int(math.log2(rows * cols + 1)))
        grid = mim.place(bits, rows, cols, px, py)
        mim.check_centroids(grid, px, py, "grid")
        for dx, dy in mim.centroids(grid, px, py).values():
            assert math.hypot(dx, dy) == pytest.approx(0.0, abs=1e-9)


def test_place_exact_fit_and_one_short():
    grid = mim.place(4, 3, 5)
    assert None not in grid.values()  # 15 places, 15 units
    with pytest.raises(mim.TilerError, match="2 x 7 places hold fewer than the 15 units of 4 bits"):
        mim.place(4, 2, 7)


# bit 0 alone on a 1 x 2 row (offset px / 2 in x) or a 2 x 1 column (offset py / 2 in y)
ROW = {(0, 0): 0, (0, 1): None}
COL = {(0, 0): 0, (1, 0): None}


@pytest.mark.parametrize("grid,px,py,ratio", [
    (ROW, 2.002, 1.0, 1.001),   # px > py: offset 1.001 um, pitch py = 1 um
    (COL, 1.0, 2.002, 1.001),   # px < py: offset 1.001 um, pitch px = 1 um
], ids=["px>py", "px<py"])
def test_check_centroids_just_past_one_pitch(grid, px, py, ratio):
    dx, dy = mim.centroids(grid, px, py)[0]
    assert math.hypot(dx, dy) / min(px, py) == pytest.approx(ratio)
    with pytest.raises(mim.TilerError, match=r"grid: bit 0's centroid lies 1\.001 um .* one unit pitch \(1 um\)"):
        mim.check_centroids(grid, px, py, "grid")


@pytest.mark.parametrize("grid,px,py", [(ROW, 1.998, 1.0), (COL, 1.0, 1.998)], ids=["px>py", "px<py"])
def test_check_centroids_just_inside_one_pitch(grid, px, py):
    dx, dy = mim.centroids(grid, px, py)[0]
    assert math.hypot(dx, dy) / min(px, py) == pytest.approx(0.999)
    mim.check_centroids(grid, px, py, "grid")


@pytest.mark.parametrize("grid,px,py", [(ROW, 3.0, 1.0), (COL, 1.0, 3.0)], ids=["px>py", "px<py"])
def test_check_centroids_pitch_is_the_lesser(grid, px, py):
    """Bit 0 1.5 um off along the greater pitch (3 um): inside it, but past the lesser (1 um): refused,
    naming the lesser. Along the lesser (the grid turned) it lies 0.5 um off: passes."""
    with pytest.raises(mim.TilerError, match=r"bit 0's centroid lies 1\.500 um .* one unit pitch \(1 um\)"):
        mim.check_centroids(grid, px, py, "grid")
    mim.check_centroids(grid, py, px, "grid")


def test_check_centroids_names_the_bit():
    """Bit 0 centred, bit 1's two units both on one side: bit 1 is named."""
    grid = {(0, 0): 1, (0, 1): 1, (0, 2): 0, (0, 3): None, (0, 4): None}
    with pytest.raises(mim.TilerError, match=r"grid: bit 1's centroid lies 1\.500 um"):
        mim.check_centroids(grid, 1.0, 1.0, "grid")


# ---------------------------------------------------------------- T2 dummies

def gds_halves(built):
    """{"P": units, "N": units} read back from the GDS: each half's MIM boxes by row and column, the role
    from the net its Metal5 is on ("dummy" on VSS, k on BPk / BNk); N's columns counted from its outer edge."""
    layout, cell, rec, nt = built
    role = {}
    for name, n in nt.items():
        for poly in n["mim"].each():
            b = poly.bbox()
            assert b not in role, f"MIM {b} on two nets"
            role[b] = "dummy" if name == "VSS" else int(name[2:]) if re.fullmatch(r"B[PN]\d+", name) else name
    p = [b for b in role if b.right < 0]
    # the N half mirrored back, so that its column 0 is its outer (trunk side) column too
    n_mirrored = {db.Box(-b.right, b.bottom, -b.left, b.top): role[b] for b in role if b.left > 0}
    return {"P": half_units(p, role), "N": half_units(list(n_mirrored), n_mirrored)}, role


def test_dummies_complete_on_the_built_array(built, half):
    layout, cell, rec, nt = built
    units, _ = gds_halves(built)
    assert units["P"] == half.units, "the GDS's P half is not Half.units"
    assert units["N"] == half.units, "the GDS's N half (mirrored back) is not Half.units"
    mim.check_surround(half.units, CELL)
    mim.check_surround(units["P"], CELL)
    # the record's placement (top row first) is the same map
    R = len(rec["placement"])
    from_rec = {(R - 1 - r, j): ("dummy" if v == "D" else v) for r, row in enumerate(rec["placement"]) for j, v in enumerate(row)}
    assert from_rec == half.units


@pytest.mark.parametrize("gone,active,match", [
    ((0, 0), (1, 1), r"active unit \(1, 1\) of bit \d has no unit at \(0, 0\)"),   # a corner of the ring
    ((2, 6), (1, 5), r"active unit \(1, 5\) of bit \d has no unit at \(2, 6\)"),   # the side, trunk's far end
    ((4, 3), (3, 2), r"active unit \(3, 2\) of bit \d has no unit at \(4, 3\)"),   # the top row
], ids=["corner", "side", "top"])
def test_check_surround_names_the_unit(half, gone, active, match):
    units = dict(half.units)
    assert units[gone] == "dummy" and units[active] != "dummy"
    del units[gone]
    with pytest.raises(mim.TilerError, match=rf"{CELL}: {match}: the ring of dummies is broken"):
        mim.check_surround(units, CELL)


def test_dummy_count(built, half):
    layout, cell, rec, nt = built
    rows, cols = half.rows, half.cols
    want = (rows + 2) * (cols + 2) - 15
    assert want == 20
    assert sum(1 for v in half.units.values() if v == "dummy") == want
    assert rec["array"]["dummies"] == want
    assert nt["VSS"]["mim"].count() == 2 * want  # from the GDS, both halves


def test_dummy_count_with_inner_dummies(tmp_path):
    """3 x 6 places, 18 for 15 units: bit 0 beside the centre, 3 inner dummies, (3+2)(6+2) - 15 = 25 a half."""
    path = design_file(tmp_path, "r3c6", [("array", "cols", "6")])
    gds, geom = mim.write(str(path), tmp_path / "out")
    layout, cell, rec = load(gds, geom)
    assert rec["array"]["dummies"] == 25
    assert sum(row.count("D") for row in rec["placement"]) == 25
    assert nets(layout, cell)["VSS"]["mim"].count() == 50
    h = mim.Half(str(path), design.read(path, design.MIM_SCHEMA), mim.rules())
    mim.check_surround(h.units, "r3c6")
    assert sum(1 for v in h.grid.values() if v is None) == 3


# ---------------------------------------------------------------- T3 the GDS

def test_gds_mim_boxes_and_plates(built):
    layout, cell, rec, nt = built
    mims = region(layout, cell, MIM_L)
    assert mims.count() == 2 * 35
    for poly in mims.each():
        assert poly.is_box()
        assert (poly.bbox().width(), poly.bbox().height()) == (12 * NM, 12 * NM)
    # each inside Metal5 by MIM.c 0.6 um (the bottom plate), and its plate a 13.2 x 13.2 um box of its own
    m5 = region(layout, cell, M5)
    assert (mims.sized(600) - m5).is_empty()
    plates = [s.bbox() for s in cell.shapes(layout.layer(*M5)).each() if s.bbox().width() == 13200 and s.bbox().height() == 13200]
    assert len(plates) == 70
    assert sorted((b.left + 600, b.bottom + 600) for b in plates) == sorted((p.bbox().left, p.bbox().bottom) for p in mims.each())


def test_gds_bit_groups_by_net(built):
    layout, cell, rec, nt = built
    assert "?" not in nt, "a MIM's Metal5 on a net with no pin text"
    for side in "PN":
        for k in range(4):
            assert nt[f"B{side}{k}"]["mim"].count() == 2 ** k, f"B{side}{k}"
    assert sum(n["mim"].count() for n in nt.values()) == 70  # every MIM on one net
    # the P half left of x = 0, N right
    for k in range(4):
        assert nt[f"BP{k}"]["mim"].bbox().right < 0 < nt[f"BN{k}"]["mim"].bbox().left


def test_gds_n_half_mirrors_p_half(built):
    layout, cell, rec, nt = built
    mirror = db.Trans(db.Trans.M90)   # x -> -x
    mims = region(layout, cell, MIM_L)
    p = mims & db.Region(db.Box(-10**9, -10**9, 0, 10**9))
    n = mims & db.Region(db.Box(0, -10**9, 10**9, 10**9))
    assert p.count() == n.count() == 35
    assert (p.transformed(mirror) ^ n).is_empty()
    for k in range(4):
        assert (nt[f"BP{k}"]["mim"].transformed(mirror) ^ nt[f"BN{k}"]["mim"]).is_empty(), f"bit {k}"


def test_gds_centroids(built):
    """Each bit's centroid from the GDS (mean MIM centre against the half's centre): within one pitch,
    and the record's centroid_um (the N half mirrored)."""
    layout, cell, rec, nt = built
    px, py = rec["unit"]["pitch_um"]
    for side, sign in (("P", 1), ("N", -1)):
        boxes = [p.bbox() for p in region(layout, cell, MIM_L).each() if (p.bbox().right < 0) == (side == "P")]
        cx = sum(b.center().x for b in boxes) / len(boxes)
        cy = sum(b.center().y for b in boxes) / len(boxes)
        for k in range(4):
            mine = [p.bbox() for p in nt[f"B{side}{k}"]["mim"].each()]
            dx = (sum(b.center().x for b in mine) / len(mine) - cx) / NM
            dy = (sum(b.center().y for b in mine) / len(mine) - cy) / NM
            assert math.hypot(dx, dy) <= min(px, py)
            rx, ry = rec["groups"][str(k)]["centroid_um"]
            assert (dx, dy) == pytest.approx((sign * rx, ry), abs=1e-3), f"B{side}{k}"


def test_one_half(tmp_path):
    """halves = 1: one array, 35 MIM, B0..B3 holding 1, 2, 4, 8."""
    path = design_file(tmp_path, "h1", [("array", "halves", "1")])
    gds, geom = mim.write(str(path), tmp_path / "out")
    layout, cell, rec = load(gds, geom)
    assert rec["ports"] == ["T", "B0", "B1", "B2", "B3", "VSS"]
    nt = nets(layout, cell)
    assert region(layout, cell, MIM_L).count() == 35
    assert [nt[f"B{k}"]["mim"].count() for k in range(4)] == [1, 2, 4, 8]
    assert nt["VSS"]["mim"].count() == 20


# ---------------------------------------------------------------- T4 routing

def test_record_shared_wiring_equal(built):
    layout, cell, rec, nt = built
    shared = [rec["groups"][str(k)]["shared_um"] for k in range(4)]
    for a in shared:
        for b in shared:
            assert abs(a - b) <= 0.01 * min(a, b)
    assert [rec["groups"][str(k)]["units"] for k in range(4)] == [1, 2, 4, 8]


def test_gds_shared_wiring_equal(built):
    """Metal4 track and Metal3 trunk length of each bit's net, from the GDS: every bit's within 1 % of
    every other's, and the record's track_um, trunk_um (a second computation of those figures)."""
    layout, cell, rec, nt = built
    w = round(design.read(DESIGN, design.MIM_SCHEMA)["route"]["track_um"] * NM)
    got = {}
    for side in "PN":
        for k in range(4):
            net = nt[f"B{side}{k}"]
            got[(side, k)] = (wire_um(net["m4"], w), wire_um(net["m3"], w))
    for a in got.values():
        for b in got.values():
            assert abs(a[0] - b[0]) <= 0.01 * min(a[0], b[0]) and abs(a[1] - b[1]) <= 0.01 * min(a[1], b[1])
    for (side, k), (m4, m3) in got.items():
        g = rec["groups"][str(k)]
        assert m4 == pytest.approx(g["track_um"], abs=0.01) and m3 == pytest.approx(g["trunk_um"], abs=0.01)
        assert m4 + m3 == pytest.approx(g["shared_um"], abs=0.01)


def test_stubs_one_length(built):
    layout, cell, rec, nt = built
    assert len(rec["stub_um"]) == 1
    stub_w = round(design.read(DESIGN, design.MIM_SCHEMA)["route"]["stub_um"] * NM)
    stubs = [s.bbox() for s in cell.shapes(layout.layer(*M5)).each() if s.bbox().width() == stub_w]
    assert len(stubs) == 70  # one a unit
    assert {b.height() for b in stubs} == {round(rec["stub_um"][0] * NM)}
    # each stub hangs from its own unit's plate: its top on the MIM's bottom less MIM.c, within its width
    mims = [p.bbox() for p in region(layout, cell, MIM_L).each()]
    for b in stubs:
        mine = [m for m in mims if m.bottom - 600 == b.top and m.left - 600 <= b.left and b.right <= m.right + 600]
        assert len(mine) == 1, f"stub {b}"


# ---------------------------------------------------------------- T5 refusals

AREA = ("unit.w_um", "unit.l_um")
# (id, edits, what the message names besides the file, what it must not name)
REFUSED = [
    ("under MIM.f", [("unit", "w_um", "1.14"), ("unit", "l_um", "1.14")], ("MIM.f", "1.2996 um^2") + AREA, ()),
    # 1.3 x 1.0 um = 1.3 um^2, on MIM.f: passes the area check, refused by MIM.a (l 1.0 < 1.14 um)
    ("on MIM.f, side under MIM.a", [("unit", "w_um", "1.3"), ("unit", "l_um", "1.0")], ("MIM.a",) + AREA, ("MIM.f",)),
    # 1.2 x 1.13 um = 1.356 um^2: over MIM.f, l 0.01 um under MIM.a
    ("just under MIM.a", [("unit", "w_um", "1.2"), ("unit", "l_um", "1.13")], ("MIM.a",) + AREA, ("MIM.f",)),
    # 1.15 x 1.14 um = 1.311 um^2, just over MIM.f, sides on or over MIM.a: refused only for its
    # TopMetal1 plate (one Vmim cut, 1.26 um of plate, under TM1.a 1.64 um)
    ("just over MIM.f", [("unit", "w_um", "1.15"), ("unit", "l_um", "1.14")], ("TM1.a",) + AREA, ("MIM.f", "MIM.a")),
    ("over MIM.g", [("unit", "w_um", "76.0"), ("unit", "l_um", "75.0")], ("MIM.g", "5700 um^2") + AREA, ()),
    ("just over MIM.g", [("unit", "w_um", "75.01"), ("unit", "l_um", "75.0")], ("MIM.g", "5625.75 um^2") + AREA, ()),
    ("bits 0", [("array", "bits", "0")], ("array.bits",), ()),
    ("bits missing", [("array", "bits", None)], ("array.bits", "missing"), ()),
    ("3 x 4 for 4 bits", [("array", "cols", "4")], ("array.rows", "array.cols", "3 x 4", "15 units"), ()),
    ("halves 3", [("array", "halves", "3")], ("array.halves",), ()),
    ("kit nokit", [("cell", "kit", '"nokit"')], ("cell.kit", "nokit"), ()),
    ("gap under Mn.f", [("route", "gap_um", "0.5")], ("route.gap_um", "Mn.f"), ()),
    # 0.6 um, on Mn.f: leaves 1.53 um of TopMetal1 stripe to dummy, under TM1.b
    ("gap on Mn.f, under TM1.b", [("route", "gap_um", "0.6")], ("route.gap_um", "TM1.b", "1.53 um"), ("Mn.f",)),
    ("gap just under TM1.b", [("route", "gap_um", "0.7")], ("route.gap_um", "TM1.b", "1.63 um"), ()),
    ("off the 0.01 um step", [("unit", "w_um", "12.005")], ("unit.w_um",), ()),
]


def snapshot(out):
    return {p.relative_to(out): p.read_bytes() for p in sorted(out.rglob("*")) if p.is_file()}


def refused_write(path, tmp_path):
    """write(path) into a fresh OUT and into an OUT holding a good build: a DesignError both times,
    nothing written in either. Returns the message."""
    fresh = tmp_path / "fresh"
    with pytest.raises(design.DesignError) as err:
        mim.write(str(path), fresh)
    assert not fresh.exists() or not [p for p in fresh.rglob("*") if p.is_file()], "a refused build wrote a file"
    out = tmp_path / "out"
    mim.write(str(DESIGN), out)
    before = snapshot(out)
    assert set(before) == {pathlib.Path("gds", f"{CELL}.gds"), pathlib.Path("geom", f"{CELL}.json")}
    with pytest.raises(design.DesignError) as err2:
        mim.write(str(path), out)
    assert snapshot(out) == before, "a refused build touched the earlier good build"
    assert str(err.value) == str(err2.value)
    return str(err.value)


@pytest.mark.parametrize("name,edits,names,not_names",
                         [c if hasattr(c, "marks") else pytest.param(*c, id=c[0]) for c in REFUSED])
def test_refused(tmp_path, name, edits, names, not_names):
    path = design_file(tmp_path, "bad", edits)
    msg = refused_write(path, tmp_path)
    assert msg.startswith(f"{path}: "), msg
    for s in names:
        assert s in msg, f"{s!r} not in {msg!r}"
    for s in not_names:
        assert s not in msg, f"{s!r} in {msg!r}"


def test_refused_too_few_places_writes_nothing(tmp_path):
    """3 x 4 places for 4 bits (12 < 15): refused, nothing written."""
    path = design_file(tmp_path, "bad", [("array", "cols", "4")])
    msg = refused_write(path, tmp_path)
    assert "array.rows x array.cols = 3 x 4 places hold fewer than the 15 units of array.bits = 4" in msg


def test_refused_garbled_toml(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(DESIGN.read_text().replace("[unit]", "[unit", 1))
    msg = refused_write(path, tmp_path)
    assert msg.startswith(f"{path}: not a readable TOML file"), msg


def test_refused_unknown_field(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(DESIGN.read_text().replace("[unit]\n", "[unit]\nfinger_um = 1.0\n", 1))
    msg = refused_write(path, tmp_path)
    assert msg.startswith(f"{path}: ") and "[unit]" in msg and "finger_um" in msg, msg


def test_refused_missing_file(tmp_path):
    path = tmp_path / "no_such.toml"
    msg = refused_write(path, tmp_path)
    assert msg == f"{path}: design file not found"


def test_even_rows_at_capbank_pitch_refused(tmp_path):
    """rows = 4: bit 0 beside the centre by py / 2 = 14.5 um, over the 14 um pitch (px): refused, nothing written."""
    path = design_file(tmp_path, "bad", [("array", "rows", "4")])
    msg = refused_write(path, tmp_path)
    assert "bit 0's centroid lies 14.500 um" in msg and "(14 um)" in msg, msg


def test_even_rows_refusal_names_file_and_field(tmp_path):
    path = design_file(tmp_path, "bad", [("array", "rows", "4")])
    with pytest.raises(design.DesignError) as err:
        mim.build(str(path))
    assert str(err.value).startswith(f"{path}: ") and "array.rows" in str(err.value), str(err.value)


@pytest.mark.parametrize("edits", [
    [("unit", "w_um", "75.0"), ("unit", "l_um", "75.0")],   # on MIM.g, 5625 um^2
    [("route", "gap_um", "0.71")],                          # 1.64 um stripe to dummy, on TM1.b
], ids=["on MIM.g", "gap on TM1.b"])
def test_on_the_limit_builds(tmp_path, edits):
    path = design_file(tmp_path, "edge", edits)
    gds, geom = mim.write(str(path), tmp_path / "out")
    layout, cell, rec = load(gds, geom)
    d = design.read(path, design.MIM_SCHEMA)
    w, l = round(d["unit"]["w_um"] * NM), round(d["unit"]["l_um"] * NM)
    mims = region(layout, cell, MIM_L)
    assert mims.count() == 70
    assert {(p.bbox().width(), p.bbox().height()) for p in mims.each()} == {(w, l)}
    assert rec["unit"]["w_um"] * rec["unit"]["l_um"] <= 5625


def test_cli(tmp_path, capsys):
    bad = design_file(tmp_path, "bad", [("unit", "w_um", "76.0"), ("unit", "l_um", "75.0")])
    out = tmp_path / "out"
    assert mim.main([str(bad), str(out)]) == 1
    cap = capsys.readouterr()
    assert cap.out == "" and cap.err.startswith(f"kimcoil: {bad}: ") and "MIM.g" in cap.err, cap
    assert not out.exists() or not [p for p in out.rglob("*") if p.is_file()]
    for argv in ([], [str(DESIGN)], [str(DESIGN), str(out), "extra"]):
        assert mim.main(argv) == 2
        cap = capsys.readouterr()
        assert "usage:" in cap.err and cap.out == ""
    assert not out.exists() or not [p for p in out.rglob("*") if p.is_file()]
    assert mim.main([str(DESIGN), str(out)]) == 0
    cap = capsys.readouterr()
    assert cap.out.startswith(str(out / "gds" / f"{CELL}.gds"))
    assert (out / "geom" / f"{CELL}.json").is_file()


# ---------------------------------------------------------------- T6 the unit's C

def test_unit_c_hand():
    # 1.5 fF/um^2 x 144 um^2 = 216 fF; 0.04 fF/um x 2 (12 + 12) um = 1.92 fF
    assert mim.unit_c_ff(12, 12) == pytest.approx(217.92, abs=1e-9)


def test_unit_c_kit_constants():
    """cap_carea (cornerCAP.lib, section cap_typ) and CJSW (capacitors_mod.lib, model cmim_core) read
    from the kit: the C of 12 x 12 um from them is unit_c_ff's."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's cornerCAP.lib and capacitors_mod.lib are read under it"
    models = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    corner = (models / "cornerCAP.lib").read_text()
    typ = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corner, re.M | re.S | re.I)
    assert typ, "cornerCAP.lib: no section cap_typ"
    carea = float(re.search(r"\.param\s+cap_carea\s*=\s*(\S+)", typ.group(1)).group(1))
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", (models / "capacitors_mod.lib").read_text(), re.M | re.I)
    assert model, "capacitors_mod.lib: no model cmim_core"
    cjsw = float(re.search(r"CJSW\s*=\s*(\S+)", model.group(1)).group(1))
    assert (carea, cjsw) == (1.5e-15, 40e-18)
    assert mim.unit_c_ff(12, 12) == pytest.approx((carea * 144 + cjsw * 48) * 1e15, rel=1e-12)


def test_unit_c_record(built):
    assert built[2]["unit"]["c_ff_typ"] == pytest.approx(217.92, abs=1e-4)


def test_unit_c_w_l_exchanged():
    # 10 x 20 um: 300 fF + 0.04 x 60 = 302.4 fF, either way round
    assert mim.unit_c_ff(10, 20) == pytest.approx(302.4, abs=1e-9)
    assert mim.unit_c_ff(20, 10) == pytest.approx(302.4, abs=1e-9)


def test_unit_c_perimeter_sense():
    """5 x 20 and 10 x 10 um: 100 um^2 each (150 fF); perimeters 50 and 40 um: the longer holds
    0.04 fF/um x 10 um = 0.4 fF more, in both orders of the pair."""
    assert mim.unit_c_ff(5, 20) == pytest.approx(152.0, abs=1e-9)
    assert mim.unit_c_ff(10, 10) == pytest.approx(151.6, abs=1e-9)
    assert mim.unit_c_ff(5, 20) - mim.unit_c_ff(10, 10) == pytest.approx(0.4, abs=1e-9)
    assert mim.unit_c_ff(10, 10) - mim.unit_c_ff(20, 5) == pytest.approx(-0.4, abs=1e-9)
