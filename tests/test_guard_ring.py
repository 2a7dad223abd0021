"""kimcoil.layout.guardring (the ring generator) and kimcoil.checks.guard_ring (the ring check).

Every case is a small cell drawn here with klayout.db (nm) and written into pytest's tmp_path (no
GDS is committed): a bare transistor (Activ 2 x 1 um, a 0.13 um GatPoly across it; a PMOS adds
pSD over it and sits in the ntap ring's NWell) in a ring from the generator, then the shapes of
the case added or cut. Pass: NMOS in ptap, PMOS in ntap, a strap, a cut array, no device, two
rings of which one is whole (both orders). Fail, each just past its limit beside the case just
inside it: gaps in Activ and Metal1, notches in pSD and NWell, a Cont stretch, the ring removed,
a device outside the hole, a ring of the other kind. Exit 2: a missing, garbled or empty GDS, a
gate of neither kind."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kimcoil.checks import guard_ring
from kimcoil.kit import rule
from kimcoil.layout import guardring
from kimcoil.layout.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]
NMOS_BOX = (0, -180, 2000, 1180)     # Activ (0, 0, 2000, 1000) and its gate's end caps
PMOS_BOX = (-300, -480, 2300, 1480)  # its pSD, 0.3 um round the gate (pSD.i)
STRETCH = guard_ring.max_stretch_nm()


def nm(key):
    return round(1000 * rule(key))


# ---------------------------------------------------------------- drawing


class Cell:
    """Shapes by layer (nm boxes), written as one top cell."""

    def __init__(self, name="gr_case"):
        self.name = name
        self.shapes = {}

    def add(self, layer, *boxes):
        self.shapes.setdefault(layer, []).extend(boxes)
        return self

    def put(self, shapes):
        for layer, boxes in shapes.items():
            self.add(layer, *boxes)
        return self

    def cut(self, layer, box):
        """Take box out of every shape of layer."""
        r = db.Region()
        for b in self.shapes.get(layer, []):
            r.insert(b[1] if b[0] == "poly" else db.Box(*b))
        r = (r - db.Region(db.Box(*box))).merged()
        self.shapes[layer] = [("poly", p) for p in r.each()]
        return self

    def write(self, path, order=None, dbu=0.001):
        layout = db.Layout()
        layout.dbu = dbu
        cell = layout.create_cell(self.name)
        scale = db.ICplxTrans(round(0.001 / dbu))
        for layer in (order or self.shapes):
            for b in self.shapes[layer]:
                shape = b[1] if b[0] == "poly" else db.Box(*b)
                cell.shapes(layout.layer(*LAYERS[layer])).insert(shape.transformed(scale))
        layout.write(str(path))
        return path


def nmos(c, dx=0, dy=0):
    c.add("Activ", (dx, dy, dx + 2000, dy + 1000))
    c.add("GatPoly", (dx + 935, dy - 180, dx + 1065, dy + 1180))
    return c


def pmos(c, dx=0, dy=0):
    nmos(c, dx, dy)
    c.add("pSD", (dx - 300, dy - 480, dx + 2300, dy + 1480))
    return c


def run(tmp_path, c, name="case.gds", order=None, dbu=0.001):
    return guard_ring.check(c.write(tmp_path / name, order, dbu))


def ptap_case(width=0.3, **kw):
    c = nmos(Cell())
    shapes = guardring.ring(NMOS_BOX, "ptap", width, **kw)
    return c.put(shapes), shapes


def ntap_case(width=0.3, **kw):
    c = pmos(Cell())
    shapes = guardring.ring(PMOS_BOX, "ntap", width, **kw)
    return c.put(shapes), shapes


def bottom(shapes):
    """(x0, y0, x1, y1) of the ring's bottom side (Activ) and the x of a point between two cuts of
    its first row, away from the corners."""
    act = min(shapes["Activ"], key=lambda b: (b[1], -b[2]))
    row = sorted(b for b in shapes["Cont"] if b[1] == min(c[1] for c in shapes["Cont"]))
    mid = len(row) // 2
    return act, (row[mid][2] + row[mid + 1][0]) // 2


# ---------------------------------------------------------------- the generator


def test_clearance_and_stretch_figures_by_hand():
    # hand figures from the kit's rule table: clearance = pSD.c1 0.03 + pSD.j 0.30 = 0.33 um (the
    # largest row of clearance_rules); stretch = 2 x (Cnt.a 0.16 + Cnt.b 0.18) = 0.68 um
    assert guardring.default_clearance() == 330
    assert max(guardring.clearance_rules().values()) == 330
    assert STRETCH == 680
    assert guardring.min_width() == 300  # Cnt.a + 2 Cnt.c = 0.16 + 0.14


def test_cut_count_by_hand():
    # box 1.0 x 0.4 um, ring 0.3 um, one row: corner cuts at x -0.56 and 1.40 um (1.96 um apart,
    # 5 gaps of 0.392 >= 0.34), at y -0.56 and 0.80 um (1.36 um, 4 gaps): 6 + 6 + 5 + 5 - 4 = 18
    s = guardring.ring((0, 0, 1000, 400), "ptap", 0.3)
    assert len(s["Cont"]) == 18
    xs = sorted({b[0] for b in s["Cont"]})
    assert xs[0] == -560 and xs[-1] == 1400


@pytest.mark.parametrize("box,kind,width", [
    ((0, 0, 200, 200), "ptap", 0.3), ((0, 0, 40000, 500), "ntap", 0.3), ((0, 0, 3000, 2000), "ptap", 2.0),
    ((0, 0, 3000, 2000), "ntap", 1.0), ((-5, -5, 5, 5), "ptap", 0.5)])
def test_cuts_every_side_corner_to_corner(box, kind, width):
    s = guardring.ring(box, kind, width)
    cut, enc = nm("Cnt_a"), nm("Cnt_c")
    act = db.Region([db.Box(*b) for b in s["Activ"]]).merged()
    m1 = db.Region([db.Box(*b) for b in s["Metal1"]]).merged()
    cuts = db.Region([db.Box(*b) for b in s["Cont"]])
    assert act.count() == 1 and list(act.each())[0].holes() == 1
    assert all(b[2] - b[0] == cut and b[3] - b[1] == cut for b in s["Cont"])
    assert all(v % 5 == 0 for layer in s.values() for b in layer for v in b)
    assert cuts.merged().count() == len(s["Cont"])
    # the kit's rules on the cuts: Activ and Metal1 enclosure, space (Cnt.b1 in a large array)
    assert (cuts - act.sized(-enc)).is_empty()
    assert (cuts - m1).is_empty()
    space = nm("Cnt_b1") if width >= 2.0 else nm("Cnt_b")
    assert cuts.space_check(space).is_empty()
    # each row: cuts at the four corners and along every side, neighbours under 2 pitches apart
    ox0, oy0, ox1, oy1 = guardring.outline({"Activ": s["Activ"]})
    by_row = {}
    for b in s["Cont"]:
        depth = min(b[0] - ox0, b[1] - oy0, ox1 - b[2], oy1 - b[3])
        by_row.setdefault(depth, []).append(b)
    for depth, row in by_row.items():
        corners = {(ox0 + depth, oy0 + depth), (ox1 - depth - cut, oy0 + depth), (ox0 + depth, oy1 - depth - cut),
                   (ox1 - depth - cut, oy1 - depth - cut)}
        assert corners <= {(b[0], b[1]) for b in row}
        for fixed, along in ((1, 0), (0, 1)):
            for edge in {b[fixed] for b in row if b[fixed] in (oy0 + depth, oy1 - depth - cut, ox0 + depth,
                                                                 ox1 - depth - cut)}:
                line = sorted(b[along] for b in row if b[fixed] == edge)
                if len(line) > 1:
                    gaps = [b - a for a, b in zip(line, line[1:])]
                    assert max(gaps) < 2 * (cut + nm("Cnt_b1")) and min(gaps) >= cut + nm("Cnt_b")
    assert len(by_row) == (5 if width >= 2.0 else 3 if width >= 1.0 else 1)


def test_implant_and_well_enclosure_are_the_kits():
    p = guardring.ring((0, 0, 3000, 1000), "ptap", 0.3)
    act = guardring.outline({"Activ": p["Activ"]})
    psd = guardring.outline({"pSD": p["pSD"]})
    e = nm("pSD_c1")
    assert e == 30 and psd == (act[0] - e, act[1] - e, act[2] + e, act[3] + e)
    # inside: the pSD hole is the Activ hole shrunk by pSD.c1
    a_hole = db.Region(db.Box(*act)) - db.Region([db.Box(*b) for b in p["Activ"]])
    s_hole = db.Region(db.Box(*psd)) - db.Region([db.Box(*b) for b in p["pSD"]])
    assert s_hole.bbox() == a_hole.bbox().enlarged(-e, -e)
    n = guardring.ring((0, 0, 3000, 1000), "ntap", 0.3)
    act = guardring.outline({"Activ": n["Activ"]})
    assert n["NWell"] == [(act[0] - nm("NW_e"), act[1] - nm("NW_e"), act[2] + nm("NW_e"), act[3] + nm("NW_e"))]
    assert "pSD" not in n and "NWell" not in p
    ring_well = guardring.ring((0, 0, 3000, 1000), "ntap", 0.3, well="ring")
    w_hole = db.Region(db.Box(*guardring.outline({"NWell": ring_well["NWell"]}))) - db.Region(
        [db.Box(*b) for b in ring_well["NWell"]])
    assert w_hole.bbox() == a_hole.bbox().enlarged(-nm("NW_e"), -nm("NW_e"))


@pytest.mark.parametrize("box", [(0, 0, 0, 100), (0, 0, 100, 0), (0, 0, -10, 100), (100, 100, 0, 0)])
def test_box_of_zero_or_negative_size_refused(box):
    with pytest.raises(guardring.RingError, match="zero or negative size"):
        guardring.ring(box, "ptap", 0.3)


@pytest.mark.parametrize("kw,says", [
    (dict(kind="pwell"), "kind"), (dict(width_um=0.295), "at least"), (dict(width_um=0.302), "grid"),
    (dict(rows=2), "rows"), (dict(well="open"), "well"), (dict(box=(0, 0, 200, 200), clearance_um=0.0), "Act.e|pSD"),
    (dict(width_um=float("nan")), "not a number"), (dict(box=(0, 0, 100, "a")), "four integers"),
    (dict(box=(0, 0, 101, 100)), "grid")])
def test_bad_arguments_refused(kw, says):
    args = dict(box=(0, 0, 1000, 1000), kind="ptap", width_um=0.3) | kw
    box, kind, width = args.pop("box"), args.pop("kind"), args.pop("width_um")
    with pytest.raises(guardring.RingError, match=says):
        guardring.ring(box, kind, width, **args)


def test_ntap_ring_well_hole_under_nw_b_refused():
    with pytest.raises(guardring.RingError, match="NW.b"):
        guardring.ring((0, 0, 100, 100), "ntap", 0.3, well="ring")


# ---------------------------------------------------------------- the check: pass


def test_nmos_in_ptap_ring_passes(tmp_path):
    c, _ = ptap_case()
    code, lines = run(tmp_path, c)
    assert code == 0, lines
    assert "NMOS: 1 gate inside the ptap ring" in lines[0] and "guard ring" not in lines[0]


def test_pmos_in_ntap_ring_passes(tmp_path):
    c, _ = ntap_case()
    code, lines = run(tmp_path, c)
    assert code == 0, lines
    assert "PMOS: 1 gate inside the ntap ring" in lines[0] and "guard ring" not in lines[0]


def test_both_kinds_each_in_its_ring_pass(tmp_path):
    c, _ = ptap_case()
    pmos(c, 10000, 0).put(guardring.ring((9700, -480, 12300, 1480), "ntap", 0.3))
    code, lines = run(tmp_path, c)
    assert code == 0 and len(lines) == 2, lines


def test_straps_pass(tmp_path):
    c, s = ptap_case()
    act, x = bottom(s)
    # Metal1 strap from the ring inward to the device, a tap stub outward, a tap bar across the hole
    c.add("Metal1", (x - 200, act[3], x + 200, 0))
    c.add("Activ", (x - 200, act[1] - 2000, x + 200, act[1])).add("pSD", (x - 230, act[1] - 2030, x + 230, act[1]))
    code, lines = run(tmp_path, c)
    assert code == 0, lines
    c.add("Activ", (-230, act[3], -130, 1510)).add("pSD", (-260, act[3], -100, 1510))  # splits the hole
    code, lines = run(tmp_path, c, "bar.gds")
    assert code == 0, lines


def test_cut_array_passes(tmp_path):
    c, s = ptap_case(width=1.0)
    assert len({min(b[1], b[0]) for b in s["Cont"]}) >= 3
    code, lines = run(tmp_path, c)
    assert code == 0, lines


def test_no_device_passes_and_says_so(tmp_path):
    c = Cell().put(guardring.ring((0, 0, 1000, 1000), "ptap", 0.3)).add("Metal2", (0, 0, 100, 100))
    code, lines = run(tmp_path, c)
    assert code == 0 and "no transistor" in lines[0] and "nothing judged" in lines[0]
    assert "guard ring" not in lines[0]
    code, lines = run(tmp_path, Cell().add("Activ", (0, 0, 1000, 1000)), "bare.gds")
    assert code == 0 and "no transistor" in lines[0]


@pytest.mark.parametrize("broken", ["outer", "inner"])
@pytest.mark.parametrize("order", [None, ["Metal1", "Cont", "pSD", "Activ", "GatPoly"]])
def test_two_rings_one_whole_pass_in_both_orders(tmp_path, broken, order):
    # two NMOS, two rings round both: the one broken (a Metal1 gap) is outer or inner, drawn first or last
    c = nmos(nmos(Cell()), 3000, 0)
    box = (0, -180, 5000, 1180)
    inner = guardring.ring(box, "ptap", 0.3)
    outer = guardring.ring(box, "ptap", 0.3, clearance_um=2.0)
    first, second = (outer, inner) if broken == "outer" else (inner, outer)
    c.put(first)
    act, x = bottom(first)
    c.cut("Metal1", (x - 5, act[1] - 10, x + 5, act[3] + 10))
    c.put(second)
    code, lines = run(tmp_path, c, order=order)
    assert code == 0, lines
    want = guardring.outline({"Activ": second["Activ"]})
    assert f"x {want[0] / 1000:.3f}..{want[2] / 1000:.3f}" in lines[0]


# ---------------------------------------------------------------- the check: fail, just past each limit


def _gap_case(layer, gap):
    c, s = ptap_case()
    act, x = bottom(s)
    if gap:
        c.cut(layer, (x, act[1] - 100, x + gap, act[3] + 100))
    else:  # just closed: the side drawn as two boxes that abut at x
        keep = [b for b in c.shapes[layer] if b != act]
        c.shapes[layer] = keep + [(act[0], act[1], x, act[3]), (x, act[1], act[2], act[3])]
    return c, act, x


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_smallest_gap_fails_abutted_passes(tmp_path, layer):
    c, act, x = _gap_case(layer, 0)
    code, lines = run(tmp_path, c, "closed.gds")
    assert code == 0, lines
    c, act, x = _gap_case(layer, 10)  # 0.01 um
    code, lines = run(tmp_path, c, "gap.gds")
    assert code == 1, lines
    text = "\n".join(lines)
    assert "guard ring" in text and "gr_case" in text
    where = f"x {x / 1000:.3f}..{(x + 10) / 1000:.3f}"
    assert where in text, text
    if layer == "Activ":
        assert "open: the derived ptap" in text and "(no Activ)" in text
    else:
        assert "Metal1 is open" in text


def test_psd_notch_fails_shallow_notch_passes(tmp_path):
    c, s = ptap_case()
    act, x = bottom(s)
    e = nm("pSD_c1")
    # 0.4 um notch across the whole pSD: Activ, Cont, Metal1 whole; N+ there
    c.cut("pSD", (x - 200, act[1] - e, x + 200, act[3] + e))
    code, lines = run(tmp_path, c, "notch.gds")
    assert code == 1, lines
    text = "\n".join(lines)
    assert "no pSD (N+ there)" in text and f"x {(x - 200) / 1000:.3f}..{(x + 200) / 1000:.3f}" in text
    # the same notch stopping 0.05 um into the Activ (the cuts are Cnt.c = 0.07 um in): the tap is closed
    c, s = ptap_case()
    c.cut("pSD", (x - 200, act[1] - e, x + 200, act[1] + 50))
    code, lines = run(tmp_path, c, "shallow.gds")
    assert code == 0, lines


def test_nwell_notch_fails_shallow_notch_passes(tmp_path):
    c, s = ntap_case()
    act, x = bottom(s)
    w = nm("NW_e")
    c.cut("NWell", (x - 200, act[1] - w, x + 200, act[3] + 10))
    code, lines = run(tmp_path, c, "notch.gds")
    assert code == 1, lines
    text = "\n".join(lines)
    assert "ntap guard ring" in text and "no NWell" in text
    c, s = ntap_case()
    c.cut("NWell", (x - 200, act[1] - w, x + 200, act[1] + 50))
    code, lines = run(tmp_path, c, "shallow.gds")
    assert code == 0, lines


@pytest.mark.parametrize("dbu", [0.001, 0.0005])
@pytest.mark.parametrize("gap,code", [(STRETCH + 5, 1), (STRETCH, 0), (STRETCH - 5, 0)])
def test_cont_stretch_limit(tmp_path, gap, code, dbu):
    # the bottom side's first row redrawn: cuts at 0.34 um pitch from the left corner cut, one gap of
    # `gap` (edge to edge), then cuts at 0.34 um pitch up to the right corner cut
    c, s = ptap_case()
    cut, pitch = nm("Cnt_a"), nm("Cnt_a") + nm("Cnt_b")
    y = min(b[1] for b in s["Cont"])
    row = sorted(b for b in s["Cont"] if b[1] == y)
    left, right = row[0][0], row[-1][0]
    xs = list(range(left, left + 3 * pitch, pitch))  # 3 cuts
    x = xs[-1] + cut + gap
    while x <= right - pitch:
        xs.append(x)
        x += pitch
    assert right - xs[-1] >= pitch and right - xs[-1] - cut <= STRETCH  # the last stretch, to the corner cut
    xs.append(right)
    c.shapes["Cont"] = [b for b in c.shapes["Cont"] if b[1] != y] + [(v, y, v + cut, y + cut) for v in xs]
    got, lines = run(tmp_path, c, dbu=dbu)
    assert got == code, lines
    if code:
        text = "\n".join(lines)
        # the reported stretch is the drawn gap: 0.680 + 0.005 um
        assert f"a stretch of about {gap / 1000:.3f} um without Cont" in text, text
        assert "Cont not along its whole length (limit 0.680 um" in text


def test_ring_removed_fails(tmp_path):
    code, lines = run(tmp_path, nmos(Cell()).add("Metal1", (0, 0, 400, 400)))
    assert code == 1
    assert "absent: devices found, no ptap" in lines[1] and "guard ring" in lines[1]


def test_device_outside_the_hole_fails(tmp_path):
    c, _ = ptap_case()
    nmos(c, 6000, 0)  # a second NMOS beside the ring
    code, lines = run(tmp_path, c)
    assert code == 1, lines
    assert "does not hold 1 of them, at x 6.935..7.065" in lines[1]
    # each device in a ring of its own: no one ring holds the group
    c.put(guardring.ring((6000, -180, 8000, 1180), "ptap", 0.3))
    code, lines = run(tmp_path, c, "two.gds")
    assert code == 1 and len(lines) == 3, lines


def test_nmos_in_ntap_ring_fails(tmp_path):
    c = nmos(Cell()).put(guardring.ring(NMOS_BOX, "ntap", 0.3, clearance_um=0.4, well="ring"))
    code, lines = run(tmp_path, c)
    assert code == 1, lines
    assert "ptap guard ring around the 1 NMOS gate" in lines[1] and "other kind" in lines[1]


def test_both_rings_broken_lists_both(tmp_path):
    c = nmos(nmos(Cell()), 3000, 0)
    box = (0, -180, 5000, 1180)
    inner, outer = guardring.ring(box, "ptap", 0.3), guardring.ring(box, "ptap", 0.3, clearance_um=2.0)
    c.put(inner).put(outer)
    for s in (inner, outer):
        act, x = bottom(s)
        c.cut("Metal1", (x, act[1] - 10, x + 10, act[3] + 10))
    code, lines = run(tmp_path, c)
    assert code == 1 and len(lines) == 3 and all("Metal1 is open" in line for line in lines[1:]), lines


# ---------------------------------------------------------------- can't judge


def test_missing_garbled_empty_gds_exit_2(tmp_path):
    code, lines = guard_ring.check(tmp_path / "nothing.gds")
    assert code == 2 and "nothing.gds: file not found" in lines[0]
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    code, lines = guard_ring.check(bad)
    assert code == 2 and "bad.gds: not a readable GDS" in lines[0]
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(empty))
    code, lines = guard_ring.check(empty)
    assert code == 2 and "no top cell" in lines[0]


def test_two_top_cells_none_named_exit_2(tmp_path):
    layout = db.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    layout.write(str(tmp_path / "c.gds"))
    code, lines = guard_ring.check(tmp_path / "c.gds")
    assert code == 2 and "2 top cells" in lines[0]


def test_gate_of_neither_kind_exit_2(tmp_path):
    c, _ = ptap_case()
    c.add("NWell", (900, -500, 1000, 1500))  # across the gate
    code, lines = run(tmp_path, c)
    assert code == 2 and "across the NWell edge" in lines[0]


def test_command_line_exit_codes(tmp_path):
    c, s = ptap_case()
    good = c.write(tmp_path / "good.gds")
    act, x = bottom(s)
    bad = c.cut("Activ", (x, act[1] - 100, x + 10, act[3] + 100)).write(tmp_path / "bad.gds")
    cmd = [sys.executable, "-m", "kimcoil.checks.guard_ring"]
    env_run = dict(cwd=ROOT, capture_output=True, text=True)
    assert subprocess.run(cmd + [str(good)], **env_run).returncode == 0
    r = subprocess.run(cmd + [str(bad)], **env_run)
    assert r.returncode == 1 and "guard ring" in r.stdout
    r = subprocess.run(cmd + [str(tmp_path / "none.gds")], **env_run)
    assert r.returncode == 2 and "file not found" in r.stderr
    assert subprocess.run(cmd, **env_run).returncode == 2


def test_no_kit_rules_generator_refuses_check_exits_2(tmp_path, monkeypatch):
    c, _ = ptap_case()
    path = c.write(tmp_path / "case.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(guardring.KimcoilError, match="rule file is missing"):
        guardring.ring((0, 0, 1000, 1000), "ptap", 0.3)
    code, lines = guard_ring.check(path)
    assert code == 2 and "can't judge" in lines[0] and "rule file is missing" in lines[0]
