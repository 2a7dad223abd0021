"""Two-port spiral cells (kimcoil.layout.two_port; SquareShield and Shield of kimcoil.layout.shield).

Built by spiral.write into pytest's tmp_path, never into build/: design/spiral_sq.toml and
design/spiral_oct.toml as they stand, and each redrawn with N = 1 to 4 turns. Kit rules (SG13G2
layout rules, as $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
gives them): TM2.a/TM2.b 2.00 um, TM1.a/TM1.b 1.64 um, M1.a 0.16 um, M1.b 0.18 um, TV2.a 0.90 um
cut, TV2.b 1.06 um space, TV2.c/TV2.d 0.50 um enclosure (kimcoil.geometry.TOPVIA2); 5 nm grid,
0/45/90-degree edges. Deck rule (doc/spirals.rst, section 4; the kit LVS deck's calc_ind_params):
d = length of the core's bounding-box edges meeting no port-touching edge - 2 (nr_r - 1) s - 2 nr_r w.
"""

import json
import math
import os
import pathlib
import re
import subprocess

import klayout.db as db
import pytest

from kimcoil import KimcoilError, formulas, model
from kimcoil import stack as _stack
from kimcoil.design import DesignError
from kimcoil.geometry import ROOT2, STEP, GeometryError, OctagonalSpiral, SquareSpiral, model_record, octagon_sides
from kimcoil.layout import spiral, symmetric, two_port
from kimcoil.layout.layers import LAYERS, NOFILL
from kimcoil.layout.shield import D4, SquareShield

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGNS = {"square": ROOT / "design" / "spiral_sq.toml", "octagon": ROOT / "design" / "spiral_oct.toml"}
CELL = {"square": "spiral_sq", "octagon": "spiral_oct"}
CLASS = {"square": SquareSpiral, "octagon": OctagonalSpiral}
CASES = ROOT / "tests" / "cases" / "design" / "two_port"
TURNS = [1, 2, 3, 4]
KIT_LVS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs"


def _load(gds, geom, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name), json.loads(geom.read_text()), gds, geom


def _redraw(shape, n, out):
    """design/CELL.toml of shape with turns = n and name CELL_nN, written under out."""
    text = DESIGNS[shape].read_text()
    name = f"{CELL[shape]}_n{n}"
    text, k1 = re.subn(r"(?m)^turns = \d+$", f"turns = {n}", text)
    text, k2 = re.subn(rf'(?m)^name = "{CELL[shape]}"$', f'name = "{name}"', text)
    assert (k1, k2) == (1, 1)
    src = out / f"{name}.toml"
    src.write_text(text)
    return src, name


@pytest.fixture(scope="module", params=list(DESIGNS))
def cell2(request, tmp_path_factory):
    """(layout, cell, record, gds, geom) of design/spiral_sq.toml and design/spiral_oct.toml."""
    shape = request.param
    gds, geom = spiral.write(DESIGNS[shape], tmp_path_factory.mktemp(CELL[shape]))
    return _load(gds, geom, CELL[shape])


@pytest.fixture(scope="module", params=[(s, n) for s in DESIGNS for n in TURNS],
                ids=[f"{s}-N{n}" for s in DESIGNS for n in TURNS])
def built2(request, tmp_path_factory):
    """(layout, cell, record, gds, geom) of each design file redrawn with N = 1 to 4 turns."""
    shape, n = request.param
    out = tmp_path_factory.mktemp(f"{shape}{n}")
    src, name = _redraw(shape, n, out)
    gds, geom = spiral.write(src, out)
    return _load(gds, geom, name)


def layer(built, name, absent_ok=False):
    layout, cell = built[0], built[1]
    index = layout.find_layer(*LAYERS[name])
    if index is None and absent_ok:
        return db.Region()
    assert index is not None, name
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(built, name):
    layout, cell = built[0], built[1]
    return sorted(t.string for t in db.Texts(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).each())


def spiral_of(rec):
    """The centre lines of a record, rebuilt from its design values (nm)."""
    g = rec["geometry"]
    nm = lambda um: round(um * 1000)
    lead = -nm(g["marker_um"][1]) - nm(g["d_out_um"]) // 2
    return CLASS[g["shape"]](g["N"], nm(g["d_out_um"]), nm(g["w_um"]), nm(g["s_um"]), lead, 2000, 6000)


# 1. the kit's rules on each drawing

@pytest.mark.parametrize("name, width_nm, space_nm", [("TopMetal2", 2000, 2000), ("TopMetal1", 1640, 1640),
                                                      ("Metal1", 160, 180)])
def test_width_and_space_at_least_kit_minimum(built2, name, width_nm, space_nm):
    metal = layer(built2, name)
    assert not metal.is_empty()
    assert metal.width_check(width_nm).is_empty()  # TM2.a / TM1.a / M1.a
    assert metal.space_check(space_nm).is_empty()  # TM2.b / TM1.b / M1.b


def test_topvia2_cuts_space_and_enclosure(built2):
    cuts = layer(built2, "TopVia2")
    assert cuts.count() == 2 * 16  # two 8 x 8 um landings (LA's via, the inner end) of 4 x 4 cuts
    for c in cuts.each():
        assert c.is_box() and (c.bbox().width(), c.bbox().height()) == (900, 900)  # TV2.a
    assert cuts.space_check(1060).is_empty()  # TV2.b
    for name in ("TopMetal2", "TopMetal1"):
        assert (cuts - layer(built2, name)).is_empty(), name
        assert cuts.enclosed_check(layer(built2, name), 500).is_empty(), name  # TV2.c / TV2.d


def test_grid_and_angles(built2):
    layout, cell, rec = built2[:3]
    square = rec["geometry"]["shape"] == "square"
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
                    if square and layout.get_info(index).layer in (134, 126, 8):
                        assert e.dx() == 0 or e.dy() == 0, (layout.get_info(index), e)  # no 45 degrees
                n += 1
            it.next()
    assert n > 100


def test_recognition_layers(built2):
    """IND over spiral and shield; PWell block and every no-fill layer equal to it; the text inductor2;
    IND pin boxes LA, LB; the cell's pins LA, LB on TopMetal1 beyond the marker and VSS on Metal1."""
    ind = layer(built2, "IND")
    assert ind.count() == 1 and ind.bbox() == db.Box(*[round(v * 1000) for v in built2[2]["geometry"]["marker_um"]])
    for name in ["PWell.block"] + NOFILL:
        assert (layer(built2, name) ^ ind).is_empty(), name
    assert texts(built2, "TEXT") == ["inductor2"]
    assert texts(built2, "IND.text") == ["LA", "LB"]
    assert layer(built2, "IND.pin").count() == 2
    assert texts(built2, "TopMetal1.text") == ["LA", "LB"]
    assert texts(built2, "Metal1.text") == ["VSS"]
    assert (layer(built2, "TopMetal1.pin") & ind).is_empty()
    assert ((layer(built2, "TopMetal2") + layer(built2, "Metal1")) - ind).area() < 5000 * 3000  # the strap only
    # the shield is not on GatPoly or Activ inside the marker (the deck cuts them out of the core)
    assert (layer(built2, "Activ") & ind).is_empty()
    assert built2[0].find_layer(5, 0) is None  # no GatPoly drawn (only its no-fill, 5/23)


# 2. the deck's reading, worked by hand

def hand_w_nm(sp):
    """Least TopMetal2 width by hand: w on the horizontal and vertical sides; on an octagon's 45-degree
    sides the two edge constants e +- w sqrt(2) / 2 (e = a sqrt(2)), each rounded toward e on the 10 nm
    step, are (c_hi - c_lo) / sqrt(2) apart (doc/spirals.rst, section 6)."""
    if isinstance(sp, SquareSpiral):
        return float(sp.w)
    widths = [float(sp.w)]
    for a in sp.a:
        e = a * ROOT2
        hi = math.floor((e + sp.w / 2 * ROOT2) / STEP + 1e-9) * STEP
        lo = math.ceil((e - sp.w / 2 * ROOT2) / STEP - 1e-9) * STEP
        widths.append((hi - lo) / ROOT2)
    return min(widths)


def test_deck_reading_by_hand(built2):
    """One TopMetal2 piece from LA's via to the inner end (the rings joined by TopMetal2 jogs): nr_r = 1
    for every N. The core's box is 200 um wide (the outer ring), from the marker's bottom edge (ports)
    to the outer ring's top; its bottom edge touches the ports and its sides touch the bottom edge, so
    only the top edge (d_out) is free: d = d_out - 2 (1 - 1) s - 2 w = d_out - 2 w. s: the turn space
    for N >= 2; for N = 1 the gap between LA's drop (x = -x_lead) and the inner end, cut back to
    x = x_lead - w / 2: 2 x_lead - w."""
    from kimcoil.layout import deck

    layout, cell, rec = built2[:3]
    sp = spiral_of(rec)
    r = deck.read(cell, "inductor2")
    core = ((layer(built2, "TopMetal2") + layer(built2, "TopMetal1")) & layer(built2, "IND")).merged()
    assert core.count() == 1 and core.bbox().width() == sp.d_out == 200000
    w = hand_w_nm(sp) / 1000
    s = (sp.s if sp.turns > 1 else 2 * sp.x_lead - sp.w) / 1000
    assert r["nr_r"] == 1
    assert r["terminals"] == ["LA", "LB"]
    assert r["w"] == pytest.approx(w, abs=1e-3)
    assert r["s"] == pytest.approx(s, abs=1e-3)
    assert r["d"] == pytest.approx(sp.d_out / 1000 - 2 * w, abs=2e-3)
    assert (rec["deck_w"], rec["deck_s"], rec["deck_d"], rec["deck_nr_r"]) == (
        pytest.approx(r["w"], abs=5e-4), pytest.approx(r["s"], abs=5e-4), pytest.approx(r["d"], abs=5e-4), 1)


def test_design_cells_deck_values(cell2):
    """The two cells: square w 8, s 2, d 200 - 16 = 184; octagon (N 3) w 7.99 on its 45-degree sides
    (ring 1: e = 86 sqrt(2) um, edges 127.270 and 115.970 um, 11.30 / sqrt(2) = 7.990 um), s 2,
    d 200 - 2 x 7.99 = 184.02 um; nr_r 1 both."""
    rec = cell2[2]
    want = {"square": (8.0, 2.0, 184.0, 1), "octagon": (7.99, 2.0, 184.02, 1)}[rec["geometry"]["shape"]]
    got = (rec["deck_w"], rec["deck_s"], rec["deck_d"], rec["deck_nr_r"])
    assert got == (pytest.approx(want[0], abs=1e-3), pytest.approx(want[1], abs=1e-3),
                   pytest.approx(want[2], abs=2e-3), want[3])


_KIT_DEVICE = re.compile(r"^\S+\s+LA\s+LB\s+VSS\s+inductor\s+w=(\S+)u\s+s=(\S+)u\s+d=(\S+)u\s+nr_r=(\d+)\s*$", re.M)


def test_kit_deck_reads_the_record_values(built2, tmp_path):
    """The kit's KLayout LVS deck itself (extraction only, flat, as signoff runs it) finds one
    inductor on LA LB VSS with the record's w, s, d, nr_r."""
    layout, cell, rec, gds, _ = built2
    cir = tmp_path / "layout.cir"
    cmd = ["klayout", "-b", "-r", str(KIT_LVS), "-rd", f"input={gds}", "-rd", f"topcell={cell.name}",
           "-rd", f"target_netlist={cir}", "-rd", f"report={tmp_path / 'deck.lvsdb'}", "-rd",
           f"log={tmp_path / 'deck.log'}", "-rd", "run_mode=flat", "-rd", "net_only=true", "-rd", "no_simplify=true",
           "-rd", "top_lvl_pins=true"]
    run = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = _KIT_DEVICE.findall(cir.read_text())
    assert len(found) == 1, cir.read_text()
    w, s, d, nr_r = found[0]
    assert (float(w), float(s), float(d), int(nr_r)) == (
        pytest.approx(rec["deck_w"], abs=1e-3), pytest.approx(rec["deck_s"], abs=1e-3),
        pytest.approx(rec["deck_d"], abs=1e-3), rec["deck_nr_r"])


# 3. ports

def test_no_port_on_core_side_edges(built2):
    core = ((layer(built2, "TopMetal2") + layer(built2, "TopMetal1")) & layer(built2, "IND")).merged()
    bb = core.bbox()
    ports = list(layer(built2, "IND.pin").each())
    assert len(ports) == 2
    for p in ports:
        assert bb.left < p.bbox().left and p.bbox().right < bb.right, (p, bb)
        assert p.bbox().bottom == bb.bottom == layer(built2, "IND").bbox().bottom
    la, lb = sorted(built2[2]["geometry"]["ports"], key=lambda p: p["box_um"][0])
    assert (la["name"], lb["name"]) == ("LA", "LB") and la["box_um"][0] == -lb["box_um"][2]


# 4. the shield

def test_shield_in_marker_is_one_piece_without_holes(built2):
    m1 = (layer(built2, "Metal1") & layer(built2, "IND")).merged()
    assert m1.count() == 1
    assert next(m1.each()).holes() == 0


def test_one_strap_leaves_the_marker(built2):
    """The shield's one tie: a single Metal1 piece crosses the marker's outline, at its top."""
    ind = layer(built2, "IND")
    crossing = layer(built2, "Metal1").interacting(ind.edges())
    assert crossing.count() == 1
    assert (crossing - ind).bbox().bottom == ind.bbox().top


def _side_dir(shape, a, theta):
    """Direction of the ring side (centre line of the ring at a) that the ray from the centre at
    angle theta (degrees) meets."""
    if shape == "square":
        t = (theta + 45) % 360
        return (0, 1) if t < 90 or 180 <= t < 270 else (1, 0)
    sides = octagon_sides(a)
    k = int(((theta + 22.5) % 360) // 45)  # 0: R, 1: TR, 2: T, 3: TL, 4: L, 5: BL, 6: B, 7: BR
    line = sides[["R", "TR", "T", "TL", "L", "BL", "B", "BR"][k]]
    return line.d


def test_fingers_orthogonal_to_side_above(built2):
    g = built2[2]["geometry"]
    a0 = spiral_of(built2[2]).a[0]
    fingers = g["shield"]["fingers_one_octant"]
    assert len(fingers) >= 2
    for f in fingers:
        pts = [(x, y) for x, y in f["poly_um"]]
        for t in D4:
            img = [t(x, y) for x, y in pts]
            dx, dy = t(*f["dir"])
            cx, cy = sum(p[0] for p in img) / 4, sum(p[1] for p in img) / 4
            sd = _side_dir(g["shape"], a0, math.degrees(math.atan2(cy, cx)))
            assert dx * sd[0] + dy * sd[1] == 0, (img, sd)


def test_shield_combs_of_each_shape(cell2):
    """Square: one comb of horizontal fingers an octant, all between the x axis and the diagonal,
    each reaching the outline; a square hub (hub_cut = 2 hub). Octagon (Shield): two combs an octant,
    horizontal and along (1, 1); an octagonal hub (hub_cut < 2 hub)."""
    sh = cell2[2]["geometry"]["shield"]
    dirs = {tuple(f["dir"]) for f in sh["fingers_one_octant"]}
    if cell2[2]["geometry"]["shape"] == "octagon":
        assert dirs == {(1, 0), (1, 1)}
        assert sh["hub_half_um"] < sh["hub_cut_um"] < 2 * sh["hub_half_um"]
        return
    assert dirs == {(1, 0)}
    assert sh["hub_cut_um"] == 2 * sh["hub_half_um"]
    for f in sh["fingers_one_octant"]:
        xs, ys = [p[0] for p in f["poly_um"]], [p[1] for p in f["poly_um"]]
        assert 0 < min(ys) and max(ys) < min(xs) and max(xs) == sh["apothem_um"]


def test_square_shield_limits():
    # too small: 2 fingers need y1 = 0.25 + 2 + 1.5 = 3.75, x0 = 3.75 + 0.5 = 4.25, x0 + 2 x 1.5 <= apothem
    assert len(SquareShield(7250, 1500, 500, 1500).h_fingers) == 2
    with pytest.raises(GeometryError, match="too small for its finger pitch"):
        SquareShield(7240, 1500, 500, 1500)
    # the hub reaches 0.5 um over finger 0's inner end; the next finger starts finger + slot further
    # on: a finger under 0.5 um puts the hub within one slot of the second finger
    SquareShield(100000, 500, 500, 500)
    with pytest.raises(GeometryError, match="hub would touch a second finger"):
        SquareShield(100000, 490, 500, 500)


def test_square_shield_keeps_a_slot_everywhere():
    sh = SquareShield(106000, 1500, 500, 1500)
    metal = db.Region()
    for poly in sh.polygons():
        metal.insert(db.Polygon([db.Point(x, y) for x, y in poly]))
    metal.merge()
    assert metal.count() == 1 and next(metal.each()).holes() == 0
    assert metal.space_check(500).is_empty() and not metal.space_check(510).is_empty()


# 5. the record and the model

def test_record_geometry_is_the_centre_lines(cell2):
    rec = cell2[2]
    sp = spiral_of(rec)
    mr = model_record(sp)
    for key in ("shape", "N", "d_out_um", "d_in_um", "w_um", "s_um", "length_um", "segments", "vias"):
        assert rec["geometry"][key] == mr[key], key
    assert {s["part"] for s in rec["geometry"]["segments"]} == {"lead", "body"}
    assert [p["name"] for p in rec["geometry"]["ports"]] == ["LA", "LB"]
    assert rec["made_by"].startswith("python -m kimcoil.layout.spiral ")


def test_pi_elements_read_the_record(cell2):
    rec = model.load_record(cell2[4])
    g = rec["geometry"]
    st = _stack.load()
    pi = model.pi_elements(g, st, cell=rec["cell"], shield=True, deck=model.record_deck(rec))
    assert not pi.centre_tap and pi.shield
    wheeler = formulas.modified_wheeler(g["shape"], g["N"], g["d_out_um"], g["d_in_um"])
    assert pi.ls_h == pytest.approx(wheeler, rel=0.10)  # Greenhouse with leads against eq. 2-6..2-8
    for value in (pi.cs_f, pi.cox_f, pi.csub_f, pi.rsub_ohm):
        assert value > 0
    assert pi.notes["shield_n_combs"] == (8 if g["shape"] == "square" else 16)
    assert pi.deck == (rec["deck_w"], rec["deck_s"], rec["deck_d"], rec["deck_nr_r"])


def test_shield_area_of_the_model_is_the_drawn_area(cell2):
    """shield_elements' area (eight octants of fingers, a spine in each slot, hub, strap) against the
    Metal1 drawn for the shield and its strap (the tap strip's Metal1 left out)."""
    layout, cell, rec = cell2[:3]
    sh = model.shield_elements(rec["geometry"], _stack.load())
    x0, y0, x1, y1 = [round(v * 1000) for v in rec["geometry"]["shield"]["ground_strap_um"]]
    tap_top = db.Region(db.Box(x0 - 2000, y1 - 1000, x1 + 2000, y1))  # the tap strip (tap.width_um 1.0)
    drawn = (layer(cell2, "Metal1") - tap_top).area() * 1e-6
    assert sh["area_um2"] == pytest.approx(drawn, rel=0.005)


# 6. bad inputs

BAD = {
    "square_turns_text.toml": r"field spiral\.turns = 'two' is not a int",
    "square_turns5.toml": r"field spiral\.turns = 5: the square spiral is drawn with 1 to 4 turns",
    "square_finger_under_hub.toml": r"\[shield\]: the shield's hub would touch a second finger",
    "octagon_d_out_text.toml": r"field spiral\.d_out_um = '200 um' is not a float",
    "octagon_no_room.toml": r"\[spiral\]: OctagonalSpiral: d_in = 12 um leaves no room inside 3 turns",
    "octagon_short_lead.toml": r"field spiral\.lead_um must reach past the shield",
    "octagon_misspelt.toml": r"field spiral\.shape = 'octogon'; known shapes",
}


def test_every_case_file_says_what_is_wrong():
    files = sorted(p.name for p in CASES.glob("*.toml"))
    assert files == sorted(BAD)
    for name in files:
        first = (CASES / name).read_text().splitlines()[0]
        assert first.startswith("# kimcoil test input: ") and len(first) > len("# kimcoil test input: ")


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_design_is_a_design_error_naming_the_field(name, tmp_path):
    with pytest.raises(DesignError) as err:
        spiral.write(CASES / name, tmp_path)
    assert re.search(BAD[name], str(err.value)), str(err.value)
    assert str(CASES / name) in str(err.value) or name in str(err.value)
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def test_lead_just_long_enough_is_drawn(tmp_path):
    """octagon_short_lead.toml has lead_um 22.98; 23.00 = margin 6 + 1 + 2 w is drawn."""
    text = (CASES / "octagon_short_lead.toml").read_text()
    assert "lead_um = 22.98" in text
    src = tmp_path / "lead23.toml"
    src.write_text(text.replace("lead_um = 22.98", "lead_um = 23.0"))
    layout, record = spiral.build(src)
    assert record["deck_nr_r"] == 1


def test_turns_four_is_drawn_and_no_room_just_inside(tmp_path):
    """square_turns5.toml with 4 turns is drawn; octagon_no_room.toml (d_out 68 um) at the octagon's
    inner-side limit: N 3, w 8, s 2: x_lead 15 um, (a_2 - w / 2) tan(22.5) >= 19 um, a_2 >= 49.87 um,
    d_out >= 2 (49.870 + 4 + 20) = 147.741 um: 147.76 drawn, 147.74 refused."""
    text = (CASES / "square_turns5.toml").read_text()
    src = tmp_path / "four.toml"
    src.write_text(text.replace("turns = 5", "turns = 4"))
    spiral.build(src)
    text = (CASES / "octagon_no_room.toml").read_text()
    assert "d_out_um = 68.0" in text
    for d_out, ok in (("147.76", True), ("147.74", False)):
        src = tmp_path / f"oct{d_out}.toml"
        src.write_text(text.replace("d_out_um = 68.0", f"d_out_um = {d_out}"))
        if ok:
            spiral.build(src)
        else:
            with pytest.raises(DesignError, match="leaves no room inside 3 turns"):
                spiral.build(src)


def test_terminal_order_is_checked(monkeypatch):
    from kimcoil.layout import deck

    real = deck.read

    def swapped(cell, device):
        out = real(cell, device)
        out["terminals"] = out["terminals"][::-1]
        return out

    monkeypatch.setattr(deck, "read", swapped)  # the kit deck reading every cell writer calls (kimcoil.layout.cell.draw_cell)
    with pytest.raises(KimcoilError, match=r"orders the terminals \['LB', 'LA'\], not LA LB"):
        spiral.build(DESIGNS["square"])


def test_two_port_refuses_a_shape_it_does_not_draw():
    from kimcoil import design

    d = design.load(ROOT / "design" / "spiral_sym.toml")
    with pytest.raises(DesignError, match=r"spiral\.shape = 'symmetric' is not a two-port shape"):
        two_port.build("design/spiral_sym.toml", d)


@pytest.mark.parametrize("shape", ["square", "octagon"])
def test_symmetric_refuses_a_shape_it_does_not_draw(shape):
    from kimcoil import design

    d = design.load(DESIGNS[shape])
    with pytest.raises(DesignError, match=rf"{DESIGNS[shape]}: field spiral\.shape = '{shape}' is not the symmetric shape"):
        symmetric.build(DESIGNS[shape], d)


def test_no_layout_module_imports_the_entry():
    """kimcoil.layout.spiral dispatches to symmetric and two_port, which draw on cell: no module of
    kimcoil.layout imports spiral, and cell imports neither drawing module (no import circle)."""
    import ast

    imports = {}
    for src in (ROOT / "kimcoil" / "layout").glob("*.py"):
        names = set()
        for node in ast.walk(ast.parse(src.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                names |= {node.module} if node.module else {a.name for a in node.names}
        imports[src.stem] = names
    assert {"cell", "symmetric", "two_port"} <= imports["spiral"]
    assert [m for m, names in imports.items() if "spiral" in names] == []
    assert not {"symmetric", "two_port", "spiral"} & imports["cell"]
    assert "spiral2" not in imports
