"""The symmetric spiral without a centre tap ([spiral] centre_tap = false; kit device inductor2, which
the kit LVS deck extracts as its device inductor on p m sub): doc/spirals.rst, section 10.

Built by spiral.write into pytest's tmp_path, never into build/: tests/cases/design/untapped/
sym_untapped.toml (the two-turn reference tests/cases/reference/sym_n2.toml with centre_tap = false:
d_out 200 um, w 8 um, s 2 um, lead 30 um) redrawn with N = 1 to 4 turns, and beside each the same
file with the field left out (the tapped spiral, inductor3, of the same sizes).

Deck rule (doc/spirals.rst, section 4; the kit KLayout LVS deck's calc_ind_params):
d = length of the core's bounding-box edges meeting no port-touching edge - 2 (nr_r - 1) s - 2 nr_r w.
"""

import json
import os
import pathlib
import re
import subprocess

import klayout.db as db
import numpy as np
import pytest

from kimcoil import design, model
from kimcoil import extract as x
from kimcoil import netlist as n
from kimcoil import stack as _stack
from kimcoil.design import DesignError
from kimcoil.geometry import SymmetricSpiral
from kimcoil.layout import deck, spiral
from kimcoil.layout.layers import LAYERS, NOFILL

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "design" / "untapped"
UNTAPPED = CASES / "sym_untapped.toml"
TURNS = [1, 2, 3, 4]
KIT_LVS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs"
MIRROR = db.Trans(db.Trans.M90)
CT_LINE = "centre_tap = false # no tap: no LC lead, landings, underpass or cuts\n"


def _redraw(n, out, tapped):
    """sym_untapped.toml with turns = n (and, tapped, without its centre_tap line), under out."""
    text = UNTAPPED.read_text()
    name = f"sym_{'tapped' if tapped else 'untapped'}_n{n}"
    text, k1 = re.subn(r"(?m)^turns = \d+$", f"turns = {n}", text)
    text, k2 = re.subn(r'(?m)^name = "sym_untapped"$', f'name = "{name}"', text)
    assert (k1, k2, text.count(CT_LINE)) == (1, 1, 1)
    if tapped:
        text = text.replace(CT_LINE, "")
    src = out / f"{name}.toml"
    src.write_text(text)
    return src, name


def _load(gds, geom, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name), json.loads(geom.read_text()), gds, geom


@pytest.fixture(scope="module", params=TURNS, ids=[f"N{k}" for k in TURNS])
def pair(request, tmp_path_factory):
    """(untapped, tapped), each (layout, cell, record, gds, geom), of N turns."""
    n = request.param
    out = tmp_path_factory.mktemp(f"untapped{n}")
    built = []
    for tapped in (False, True):
        src, name = _redraw(n, out, tapped)
        built.append(_load(*spiral.write(src, out), name))
    return tuple(built)


def layer(built, name):
    layout, cell = built[0], built[1]
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def texts(built, name):
    layout, cell = built[0], built[1]
    index = layout.find_layer(*LAYERS[name])
    return [] if index is None else sorted(t.string for t in db.Texts(cell.begin_shapes_rec(index)).each())


def spiral_of(rec, tap):
    g = rec["geometry"]
    nm = lambda um: round(um * 1000)
    lead = -nm(g["marker_um"][1]) - nm(g["d_out_um"]) // 2
    return SymmetricSpiral(g["N"], nm(g["d_out_um"]), nm(g["w_um"]), nm(g["s_um"]), lead, 2000, 6000, tap=tap)


# 1. the design file and the drawing

def test_design_file_as_it_stands(tmp_path):
    assert design.load(UNTAPPED)["spiral"]["centre_tap"] is False
    gds, geom = spiral.write(UNTAPPED, tmp_path)
    rec = json.loads(geom.read_text())
    g = rec["geometry"]
    assert "centre_tap" not in g
    assert [p["name"] for p in g["ports"]] == ["LA", "LB"]
    assert (rec["deck_w"], rec["deck_s"], rec["deck_d"], rec["deck_nr_r"]) == (7.99, 2.0, 164.04, 2)
    assert "inductor" in rec["deck_note"] and "inductor2" in rec["deck_note"]


def test_no_metal5_no_topvia1_no_tap(pair):
    bare, tapped = pair
    assert layer(bare, "Metal5").is_empty() and layer(bare, "TopVia1").is_empty()
    assert all(v["path"] for v in bare[2]["geometry"]["vias"])
    n_ = bare[2]["geometry"]["N"]
    assert layer(tapped, "Metal5").is_empty() == (n_ <= 2)  # the tapped one has its underpass for N >= 3


def test_path_layers_equal_the_tapped_outside_the_tap(pair):
    """TopMetal2, TopMetal1 and TopVia2 of the untapped cell: nothing the tapped cell lacks, and
    the two differ only inside the tap's shapes (its lead, landings and their cuts)."""
    bare, tapped = pair
    sp = spiral_of(tapped[2], True)
    tap = db.Region([db.Box(*b) for boxes in sp.tap.values() for b in boxes] + [db.Box(*b) for b in sp.tap_vias])
    assert not tap.is_empty()
    for name in ("TopMetal2", "TopMetal1", "TopVia2"):
        u, t = layer(bare, name), layer(tapped, name)
        assert not u.is_empty(), name
        assert (u - t).is_empty(), name
        assert ((u ^ t) - tap).is_empty(), name
    assert not (layer(tapped, "TopMetal2") - layer(bare, "TopMetal2")).is_empty()  # the LC lead is gone
    for name in ["Metal1", "IND", "PWell.block"] + NOFILL:  # shield, tie, marker: as tapped
        assert (layer(bare, name) ^ layer(tapped, name)).is_empty(), name


def test_record_geometry_is_the_tapped_path(pair):
    bare, tapped = pair
    gu, gt = bare[2]["geometry"], tapped[2]["geometry"]
    for key in ("shape", "N", "d_out_um", "d_in_um", "w_um", "s_um", "length_um", "segments", "shield", "marker_um"):
        assert gu[key] == gt[key], key
    assert gu["vias"] == [v for v in gt["vias"] if v["path"]]
    assert "centre_tap" not in gu and "centre_tap" in gt
    assert gu["ports"] == [p for p in gt["ports"] if p["name"] != "LC"]


def test_recognition_layers(pair):
    bare = pair[0]
    ind = layer(bare, "IND")
    assert ind.count() == 1
    assert texts(bare, "TEXT") == ["inductor2"]
    assert texts(bare, "IND.text") == ["LA", "LB"]
    assert layer(bare, "IND.pin").count() == 2
    assert texts(bare, "TopMetal1.text") == ["LA", "LB"]
    assert texts(bare, "TopMetal2.text") == [] and layer(bare, "TopMetal2.pin").is_empty()
    assert texts(bare, "Metal1.text") == ["VSS"]
    assert (layer(bare, "TopMetal1.pin") & ind).is_empty()  # the cell's pins beyond the marker


@pytest.mark.parametrize("name, width_nm, space_nm", [("TopMetal2", 2000, 2000), ("TopMetal1", 1640, 1640)])
def test_width_and_space_at_least_kit_minimum(pair, name, width_nm, space_nm):
    metal = layer(pair[0], name)
    assert metal.width_check(width_nm).is_empty()  # TM2.a / TM1.a
    assert metal.space_check(space_nm).is_empty()  # TM2.b / TM1.b


def test_core_mirror_symmetric_and_ports_inside(pair):
    bare = pair[0]
    core = ((layer(bare, "TopMetal2") + layer(bare, "TopMetal1")) & layer(bare, "IND")).merged()
    assert core.count() == 1
    assert (core ^ core.transformed(MIRROR)).is_empty()
    bb = core.bbox()
    for p in layer(bare, "IND.pin").each():
        assert bb.left < p.bbox().left and p.bbox().right < bb.right  # no port on a side edge (d = 0 trap)
        assert p.bbox().bottom == bb.bottom


# 2. the deck's reading: by hand, by kimcoil.layout.deck and by the kit's deck

def hand_w_nm(sp):
    """Least TopMetal2 width by hand (tests/test_layout2.py's, which the octagon shares)."""
    from test_layout2 import hand_w_nm as octagon_w

    return octagon_w(sp)


def hand_reading(sp):
    """(w, s, d, nr_r) by hand, um, as the deck measures them. nr_r: the TopMetal1 crossings (N - 1) cut the TopMetal2 path into
    N pieces, and no tap lead adds one. s: the turn space; for N = 1 the gap between the LA and LB
    drops at x = -+(w + s): 2 (w + s) - w = w + 2 s. d: the core's box is d_out wide; its bottom edge
    touches the ports, its sides touch the bottom edge, only the top edge is free."""
    w = round(hand_w_nm(sp)) / 1000  # the deck measures in whole database units (1 nm)
    s = (sp.s if sp.turns > 1 else sp.w + 2 * sp.s) / 1000
    nr = sp.turns
    return w, s, sp.d_out / 1000 - 2 * (nr - 1) * s - 2 * nr * w, nr


# hand figures for d_out 200, w 8, s 2 (doc/spirals.rst, section 10)
HAND = {1: (7.997, 12.0, 184.006, 1), 2: (7.99, 2.0, 164.04, 2), 3: (7.99, 2.0, 144.06, 3), 4: (7.99, 2.0, 124.08, 4)}


def test_deck_reading_by_hand(pair):
    bare = pair[0]
    rec = bare[2]
    sp = spiral_of(rec, False)
    w, s, d, nr = hand_reading(sp)
    assert (w, s, d, nr) == (pytest.approx(HAND[sp.turns][0], abs=1e-3), HAND[sp.turns][1],
                             pytest.approx(HAND[sp.turns][2], abs=1e-3), HAND[sp.turns][3])
    r = deck.read(bare[1], "inductor2")
    assert r["terminals"] == ["LA", "LB"]
    assert (r["w"], r["s"], r["d"], r["nr_r"]) == (pytest.approx(w, abs=1e-3), pytest.approx(s, abs=1e-3),
                                                   pytest.approx(d, abs=2e-3), nr)
    assert (rec["deck_w"], rec["deck_s"], rec["deck_d"], rec["deck_nr_r"]) == (
        pytest.approx(r["w"], abs=5e-4), pytest.approx(r["s"], abs=5e-4), pytest.approx(r["d"], abs=5e-4), nr)


def test_deck_reading_against_the_tapped(pair):
    """The same TopMetal2 path; the tapped reading differs only where its tap lead is a TopMetal2 piece
    of its own (N >= 3: nr_r N + 1) or the one piece between the LA and LB drops (N = 1: s 2 um)."""
    bare, tapped = pair
    n_ = bare[2]["geometry"]["N"]
    u = (bare[2]["deck_w"], bare[2]["deck_s"], bare[2]["deck_d"], bare[2]["deck_nr_r"])
    t = (tapped[2]["deck_w"], tapped[2]["deck_s"], tapped[2]["deck_d"], tapped[2]["deck_nr_r"])
    if n_ == 2:
        assert u == t
    elif n_ == 1:
        assert (u[0], u[2], u[3]) == (t[0], t[2], t[3]) and (u[1], t[1]) == (12.0, 2.0)
    else:
        assert u[3] == n_ and t[3] == n_ + 1 and u[2] > t[2]


def _kit_deck(gds, cell, out, schematic=None):
    """The kit's KLayout LVS deck, flat, as signoff runs it; with a schematic it compares as well.
    (extracted netlist text, log text)."""
    out.mkdir(parents=True, exist_ok=True)
    cir = out / "layout.cir"
    cmd = ["klayout", "-b", "-r", str(KIT_LVS), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
           "-rd", f"target_netlist={cir}", "-rd", f"report={out / 'deck.lvsdb'}", "-rd", f"log={out / 'deck.log'}",
           "-rd", "run_mode=flat", "-rd", "top_lvl_pins=true"]
    cmd += ["-rd", f"schematic={schematic}"] if schematic else ["-rd", "net_only=true", "-rd", "no_simplify=true"]
    run = subprocess.run(cmd, cwd=out, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert cir.is_file(), f"the kit deck wrote no netlist: {run.stdout[-2000:]}"
    return cir.read_text(), run.stdout + (out / "deck.log").read_text()


_KIT_DEVICE = re.compile(r"^\S+\s+LA\s+LB\s+VSS\s+inductor\s+w=(\S+)u\s+s=(\S+)u\s+d=(\S+)u\s+nr_r=(\d+)\s*$", re.M)
MATCH, MISMATCH = "Congratulations! Netlists match.", "Netlists don't match"


def _schematic(path, cell, w, s, d, nr_r):
    """A schematic netlist of the cell for the kit deck's reader: one kit device inductor (an L line,
    pins p m sub on LA LB VSS) with the deck's w, s, d, nr_r."""
    path.write_text(f"* written by tests/test_sym_untapped.py\n.subckt {cell} LA LB VSS\n"
                    f"L1 LA LB VSS inductor w={w:g}u s={s:g}u d={d:g}u nr_r={nr_r}\n.ends {cell}\n")
    return path


def test_kit_deck_extracts_inductor_and_passes_lvs(pair, tmp_path):
    """The kit deck finds one inductor on LA LB VSS with the record's w, s, d, nr_r, and its LVS
    compare against a schematic that holds the record's values matches."""
    layout, cell, rec, gds, _ = pair[0]
    want = (rec["deck_w"], rec["deck_s"], rec["deck_d"], rec["deck_nr_r"])
    sch = _schematic(tmp_path / "schematic.cir", cell.name, *want)
    cir, log = _kit_deck(gds, cell.name, tmp_path / "lvs", sch)
    found = _KIT_DEVICE.findall(cir)
    assert len(found) == 1, cir
    w, s, d, nr_r = found[0]
    assert (float(w), float(s), float(d), int(nr_r)) == (
        pytest.approx(want[0], abs=1e-3), pytest.approx(want[1], abs=1e-3), pytest.approx(want[2], abs=1e-3), want[3])
    assert MATCH in log and MISMATCH not in log, log[-3000:]


def test_kit_deck_lvs_refuses_a_wrong_turn_count(tmp_path):
    """The compare above is not a pass by default: nr_r one more than the deck's reading fails."""
    gds, geom = spiral.write(UNTAPPED, tmp_path)
    rec = json.loads(geom.read_text())
    sch = _schematic(tmp_path / "wrong.cir", rec["cell"], rec["deck_w"], rec["deck_s"], rec["deck_d"],
                     rec["deck_nr_r"] + 1)
    _, log = _kit_deck(gds, rec["cell"], tmp_path / "lvs", sch)
    assert MISMATCH in log and MATCH not in log, log[-3000:]


# 3. bad design files

def test_every_case_file_says_what_it_is():
    files = sorted(p.name for p in CASES.glob("*.toml"))
    assert files == ["square_centre_tap.toml", "sym_untapped.toml"]
    for name in files:
        first = (CASES / name).read_text().splitlines()[0]
        assert first.startswith("# kimcoil test input: ") and len(first) > len("# kimcoil test input: ")


def test_field_on_a_square_is_refused(tmp_path):
    with pytest.raises(DesignError) as err:
        spiral.write(CASES / "square_centre_tap.toml", tmp_path)
    msg = str(err.value)
    assert "square_centre_tap.toml" in msg
    assert re.search(r"field spiral\.centre_tap is for shape \"symmetric\" only, not 'square'", msg), msg
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def test_garbled_value_is_refused_naming_the_field(tmp_path):
    bad = tmp_path / "garbled.toml"
    bad.write_text(UNTAPPED.read_text().replace(CT_LINE, 'centre_tap = "no"\n'))
    with pytest.raises(DesignError, match=r"garbled\.toml: field spiral\.centre_tap = 'no' is not true or false"):
        spiral.write(bad, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_explicit_true_is_the_default(tmp_path):
    """centre_tap = true draws what the file without the field draws."""
    src, _ = _redraw(2, tmp_path, tapped=True)
    explicit = tmp_path / "explicit.toml"
    explicit.write_text(src.read_text().replace('shape = "symmetric"\n', 'shape = "symmetric"\ncentre_tap = true\n'))
    assert spiral.build(explicit)[1] == {**spiral.build(src)[1], "made_by": f"python -m kimcoil.layout.spiral {explicit}"}


def test_short_lead_refused_with_the_tap_only(tmp_path):
    """tests/cases/design/short_lead_tap.toml (N 3, lead 18 um) is refused for the tap's landing;
    the same file without the tap is drawn."""
    text = (ROOT / "tests" / "cases" / "design" / "short_lead_tap.toml").read_text()
    with pytest.raises(DesignError, match="no room for the centre tap's landing"):
        spiral.build(ROOT / "tests" / "cases" / "design" / "short_lead_tap.toml")
    src = tmp_path / "short_lead_untapped.toml"
    src.write_text(text.replace('shape = "symmetric"\n', 'shape = "symmetric"\ncentre_tap = false\n'))
    _layout, rec = spiral.build(src)
    assert rec["geometry"]["N"] == 3 and rec["deck_nr_r"] == 3


# 4. the model and the netlist

@pytest.fixture(scope="module")
def st():
    return _stack.load()


def test_pi_of_the_untapped_equals_the_tapped_on_the_same_path(pair, st):
    """The model ignores the tap but for the turn coupling of a tap drawn straight on TopMetal2
    (route "direct", N <= 2), which the untapped spiral has not: Ls, Rs, Cox, Csub and Rsub are the
    tapped ones, Cs the tapped one less its tap coupling."""
    bare, tapped = pair
    pu = model.pi_elements(bare[2]["geometry"], st, cell="u", shield=True, deck=model.record_deck(bare[2]))
    pt = model.pi_elements(tapped[2]["geometry"], st, cell="t", shield=True, deck=model.record_deck(tapped[2]))
    assert not pu.centre_tap and pt.centre_tap
    assert pu.ls_h == pytest.approx(pt.ls_h, rel=1e-12)
    for f in (0.0, 2.4e9, 5e9):
        assert pu.rs(f) == pytest.approx(pt.rs(f), rel=1e-12), f
    for key in ("cox_f", "csub_f", "rsub_ohm"):
        assert getattr(pu, key) == pytest.approx(getattr(pt, key), rel=1e-12), key
    assert pu.notes["cs_tap_f"] == 0.0
    assert pu.cs_f == pytest.approx(pt.cs_f - pt.notes["cs_tap_f"], rel=1e-12, abs=1e-21)
    assert (pt.notes["cs_tap_f"] > 0) == (bare[2]["geometry"]["N"] <= 2)


def test_model_refuses_a_symmetric_record_that_says_neither(pair, st):
    g = dict(pair[0][2]["geometry"])
    g["ports"] = [dict(p) for p in g["ports"]] + [{"name": "LC", "layer": "TopMetal2", "box_um": [-4, -130, 4, -128]}]
    with pytest.raises(model.ModelError, match="centre-tapped but geometry.centre_tap is missing"):
        model.pi_elements(g, st, cell="c", shield=False)
    g.pop("ports")
    with pytest.raises(model.ModelError, match="centre-tapped but geometry.centre_tap is missing"):
        model.pi_elements(g, st, cell="c", shield=False)


LIB_SWEEP = ("lin", 20, 0.5e9, 10e9)


@pytest.fixture(scope="module")
def library(tmp_path_factory, st):
    """Pis of the untapped and tapped cells of N = 2 to 4 and of design/spiral_sq.toml, and their
    series library. (N = 1 untapped reads the same tuple as the two-port octagon of N = 1 at the same
    d_out and w: not in one library, see test_untapped_n1_collides_with_the_octagon.)"""
    out = tmp_path_factory.mktemp("lib")
    pis = {}
    for n_ in (2, 3, 4):
        for tapped in (False, True):
            src, name = _redraw(n_, out, tapped)
            _layout, rec = spiral.build(src)
            pis[name] = model.pi_elements(rec["geometry"], st, cell=name, shield=True, deck=model.record_deck(rec))
    _layout, rec = spiral.build(ROOT / "design" / "spiral_sq.toml")
    pis["spiral_sq"] = model.pi_elements(rec["geometry"], st, cell="spiral_sq", shield=True,
                                         deck=model.record_deck(rec))
    return pis, n.series_library(list(pis.values()))


@pytest.mark.parametrize("n_", [2, 3, 4])
def test_series_library_picks_the_untapped_by_its_tuple(library, n_):
    """The kit device line inductor p m sub with the untapped cell's deck tuple, and the shunt lines,
    give the Y of the cell's whole pi subcircuit (ngspice .ac; kimcoil.extract)."""
    pis, lib = library
    p = pis[f"sym_untapped_n{n_}"]
    assert re.search(rf"(?m)^\.subckt sym_untapped_n{n_}_pi p m sub\b", n.pi_subckt(p))
    w, s, d, nr = p.deck
    inst = f"XL1 p m sub inductor w={w:g}u s={s:g}u d={d:g}u nr_r={nr}"
    text = f"{n.kit_res_line('typ')}\n{lib}\n.subckt ext p m sub\n{inst}\n{n.shunt_lines(p, {'p': 'p', 'm': 'm', 'sub': 'sub'}, 'L1')}.ends ext\n"
    f, y = x.y_by_ac(text, "ext", x.TWO_PORT, LIB_SWEEP)
    f0, y0 = x.y_by_ac(n.pi_subckt(p), f"{p.cell}_pi", x.TWO_PORT, LIB_SWEEP)
    # 1e-6: the library holds R_FLOOR (1e-6 ohm, kimcoil.xsection) in a branch this cell leaves empty
    # and another cell of the library uses; the pi subcircuit has no such branch
    assert np.max(np.abs(y - y0) / np.abs(y0)) < 1e-6
    for other in (2, 3, 4):  # and not another cell's elements
        if other != n_:
            q = pis[f"sym_untapped_n{other}"]
            assert abs(q.ls_h - p.ls_h) > 0.1 * p.ls_h


def test_untapped_n1_collides_with_the_octagon(tmp_path, st):
    """Untapped N = 1 (d_out 200, w 8) and the two-port octagon of N = 1 at the same d_out and w both
    read (7.997, 12, 184.006, 1): the kit deck cannot tell them apart, and the netlister refuses both
    in one library."""
    src, name = _redraw(1, tmp_path, tapped=False)
    _layout, ru = spiral.build(src)
    oct_src = tmp_path / "oct_n1.toml"
    text = (ROOT / "design" / "spiral_oct.toml").read_text()
    oct_src.write_text(re.sub(r"(?m)^turns = \d+$", "turns = 1", text).replace('name = "spiral_oct"', 'name = "oct_n1"'))
    _layout, ro = spiral.build(oct_src)
    assert model.record_deck(ru) == model.record_deck(ro) == (7.997, 12.0, 184.006, 1)
    pis = [model.pi_elements(r["geometry"], st, cell=r["cell"], shield=True, deck=model.record_deck(r)) for r in (ru, ro)]
    with pytest.raises(n.NetlistError, match="have the same deck tuple"):
        n.series_library(pis)
