"""Via cut counts of the geometry record: geometry["vias"] (kimcoil.geometry.via_cuts, model_record;
drawn by kimcoil.layout.symmetric and two_port), one entry a landing and via layer.

Kit rules (SG13G2 layout rules; kimcoil.geometry.VIA_RULES): TV2.a 0.90 um cut, TV2.b 1.06 um space,
TV2.c/TV2.d 0.50 um enclosure in TopMetal1 and TopMetal2; TV1.a 0.42 um cut, TV1.b 0.42 um space,
TV1.d 0.42 um in TopMetal1, TV1.c 0.10 um in Metal5.

V1  spiral_tank (N 2, w 24.82 um, no centre tap), spiral_sym (N 3, w 16 um), spiral_sq, spiral_oct, built: the record's cuts per landing are the
    TopVia2 / TopVia1 shapes of the GDS inside the landing box; no cut lies outside a landing.
V2  the same, model_record of the undrawn spiral: the same "vias" list as the drawn record.
V3  SymmetricSpiral N 1 to 4: path landings 2 (N - 1) crossings + 2 lead drops; N >= 3 the tap's
    two landings, each a TopVia2 and a TopVia1 entry, path false; N <= 2 none.
V4  cut counts by hand: spiral_sq's 8 um landings, spiral_sym's 16 um landings and its lost corner cut.
V5  a landing too small for a cut, a landing off the metal, a design whose landing holds no enclosed
    cut: GeometryError naming the landing (and the file); model_record records 0; nothing written.
"""

import json
import math
import pathlib
import re

import klayout.db as db
import pytest

from kimcoil import design
from kimcoil.geometry import TOPVIA2, GeometryError, SymmetricSpiral, model_record, via_array, via_cuts
from kimcoil.layout import cell, spiral, symmetric, two_port
from kimcoil.layout.layers import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["spiral_sym", "spiral_sq", "spiral_oct"]  # V3, V4 hand counts; V1, V2 also on spiral_tank


def nm(values):
    return [round(v * 1000) for v in values]


def spiral_of(path):
    """The spiral of a design file, undrawn, with the lengths and port box the layout takes."""
    d = design.load(path)
    sp = cell.lengths_nm(path, d)["spiral"]
    shape = d["spiral"]["shape"]
    cls, port_len = ((SymmetricSpiral, symmetric.PORT_LEN) if shape == "symmetric"
                     else (two_port.SHAPES[shape][0], two_port.PORT_LEN))
    tap = {"tap": False} if shape == "symmetric" and not d["spiral"]["centre_tap"] else {}
    return cls(d["spiral"]["turns"], sp["d_out_um"], sp["w_um"], sp["s_um"], sp["lead_um"], port_len, sp["stub_um"], **tap)


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    return _drawn(request, tmp_path_factory)


@pytest.fixture(scope="module", params=CELLS + ["spiral_tank"])
def drawn_all(request, tmp_path_factory):
    return _drawn(request, tmp_path_factory)


def _drawn(request, tmp_path_factory):
    """(layout, cell, record, design path) of design/CELL.toml, built into tmp_path."""
    path = ROOT / "design" / f"{request.param}.toml"
    gds, geom = spiral.write(path, tmp_path_factory.mktemp(request.param))
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(request.param), json.loads(geom.read_text()), path


def cut_shapes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    cuts = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    cuts.merged_semantics = False  # shapes, as drawn
    return cuts


# V1, V2

def test_record_counts_the_drawn_cuts(drawn_all):
    layout, cell, rec, _ = drawn_all
    vias = rec["geometry"]["vias"]
    assert vias and all(v["cuts"] >= 1 for v in vias)
    for v in vias:
        inside = cut_shapes(layout, cell, v["layer"]).inside(db.Region(db.Box(*nm(v["box_um"]))))
        assert inside.count() == v["cuts"], v
    for layer in ("TopVia2", "TopVia1"):
        assert cut_shapes(layout, cell, layer).count() == sum(v["cuts"] for v in vias if v["layer"] == layer)


def test_model_record_is_the_drawn_list(drawn_all):
    rec, path = drawn_all[2], drawn_all[3]
    mr = model_record(spiral_of(path))
    assert mr["vias"] == rec["geometry"]["vias"]
    for key in ("shape", "N", "d_out_um", "d_in_um", "w_um", "s_um", "length_um", "segments"):
        assert mr[key] == rec["geometry"][key], key


# V3

@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_path_flags(n):
    sp = SymmetricSpiral(n, 200000, 8000, 2000, 30000, 2000, 6000)
    vias = model_record(sp)["vias"]
    path = [v for v in vias if v["path"]]
    tap = [v for v in vias if not v["path"]]
    assert len(path) == 2 * (n - 1) + 2 and {v["layer"] for v in path} == {"TopVia2"}
    if n <= 2:
        assert tap == []
        return
    boxes = {tuple(v["box_um"]) for v in tap}
    assert len(boxes) == 2  # the tap's two landings: under the leads and at the tap point
    assert sorted((v["layer"], tuple(v["box_um"])) for v in tap) == sorted(
        (layer, b) for layer in ("TopVia1", "TopVia2") for b in boxes)
    x, y = sp.ct_point
    assert any(nm(b) == [x - 4000, y - 4000, x + 4000, y + 4000] for b in boxes)


def test_sym_path_flags(drawn):
    g = drawn[2]["geometry"]
    if g["shape"] != "symmetric":
        assert all(v["path"] for v in g["vias"]) and len(g["vias"]) == 2  # LA's drop, the inner end
        return
    assert g["N"] == 3
    assert [v["path"] for v in g["vias"]] == [True] * 6 + [False] * 4
    x, y = g["centre_tap"]["x_um"], g["centre_tap"]["y_um"]
    top = [v for v in g["vias"] if not v["path"] and v["box_um"][0] < x < v["box_um"][2]
           and v["box_um"][1] < y < v["box_um"][3]]
    assert sorted(v["layer"] for v in top) == ["TopVia1", "TopVia2"]


# V4

def test_cut_counts_by_hand(drawn):
    """A side of L um holds n = floor((L - 2 x 0.50 + 1.06) / (0.90 + 1.06)) TopVia2 cuts:
    L = 8: floor(8.06 / 1.96) = 4 (4 x 0.90 + 3 x 1.06 = 6.78 um <= 7.00; 5 take 8.74), 16 cuts;
    L = 16: floor(16.06 / 1.96) = 8 (14.62 um <= 15.00; 9 take 16.58), 64 cuts.
    TopVia1 in the tap's 16 um landings: floor((16 - 2 x 0.42 + 0.42) / 0.84) = floor(15.58 / 0.84) = 18,
    324 cuts. spiral_sym: the first landing (ring 2's TopMetal2 end, x 13.15 to 29.15 um, y -66.81
    to -50.81 um) loses its corner cut x 27.56 to 28.46, y -66.12 to -65.22 um: ring 2's bottom
    outer edge (y = -66.81 um) turns 45 degrees at x = 66.81 tan 22.5 = 27.674 um, the edge beyond
    is x - y = 27.674 + 66.81 = 94.484 um; the cut grown by 0.50 um reaches (28.96, -66.62),
    x - y = 95.58 um, past it. 63 cuts there."""
    g = drawn[2]["geometry"]
    if g["shape"] != "symmetric":
        assert [v["cuts"] for v in g["vias"]] == [16, 16]
        return
    assert [v["cuts"] for v in g["vias"]] == [63] + [64] * 7 + [324] * 2
    first = g["vias"][0]
    assert first["box_um"] == [13.15, -66.81, 29.15, -50.81]
    corner = 66.81 * math.tan(math.radians(22.5))
    assert corner == pytest.approx(27.674, abs=1e-3)
    assert 28.96 - (-66.62) > corner + 66.81
    lost = set(via_array(nm(first["box_um"]), **TOPVIA2)) - set(via_cuts(spiral_of(drawn[3]))[0]["cuts"])
    assert lost == {(27560, -66120, 28460, -65220)}


# V5

def test_landing_too_small_for_a_cut():
    """0.90 + 2 x 0.50 = 1.90 um: a 1.80 um landing holds no TopVia2 cut. N 2, w 8, s 2 um: the first
    landing is the top crossing's on ring 1 (a_1 = 100 - 4 - 10 = 86 um), x from x_e - w to x_e,
    x_e = -(5 + tan 22.5 x (4 + 2)) = -7.485, on the 10 nm step -7.49 um; shrunk to 1.8 um from its
    lower left corner (-15.49, 82.0)."""
    with pytest.raises(GeometryError, match=r"a via landing of 1\.8 x 1\.8 um holds no 0\.9 um cut"):
        via_array((0, 0, 1800, 1800), **TOPVIA2)
    sp = SymmetricSpiral(2, 200000, 8000, 2000, 30000, 2000, 6000)
    assert sp.vias[0] == (-15490, 82000, -7490, 90000)
    sp.vias[0] = (-15490, 82000, -13690, 83800)
    with pytest.raises(GeometryError, match=r"the TopVia2 landing \[-15\.49, 82\.0, -13\.69, 83\.8\] um: "
                                            r"a via landing of 1\.8 x 1\.8 um holds no 0\.9 um cut"):
        via_cuts(sp)
    with pytest.raises(GeometryError, match="holds no 0.9 um cut"):
        model_record(sp)


def test_landing_off_the_metal():
    """A landing moved to the spiral's centre (no metal there): every cut lost."""
    sp = SymmetricSpiral(2, 200000, 8000, 2000, 30000, 2000, 6000)
    sp.vias[0] = (-4000, -4000, 4000, 4000)
    with pytest.raises(GeometryError, match=r"the TopVia2 landing \[-4\.0, -4\.0, 4\.0, 4\.0\] um holds no cut "
                                            "that both metals enclose"):
        via_cuts(sp)
    assert model_record(sp)["vias"][0] == {"layer": "TopVia2", "cuts": 0, "box_um": [-4.0, -4.0, 4.0, 4.0],
                                           "path": True}


def test_design_whose_landing_holds_no_cut(tmp_path):
    """Symmetric N 3, d_out 80 um, w 5 um, s 6 um: ring 2 (a = 15.5 um) has a flat bottom outer edge
    of 2 x 18 tan 22.5 = 14.9 um; the crossing's 5 um landing at x 9.03 to 14.03 um lies past its
    45-degree turn at 7.46 um, and TopMetal2 encloses no cut there."""
    text = (ROOT / "design" / "spiral_sym.toml").read_text()
    for old, new in (("d_out_um = 205.62", "d_out_um = 80.0"), ("w_um = 16.0", "w_um = 5.0"),
                     ("s_um = 2.0", "s_um = 6.0")):
        assert old in text
        text = text.replace(old, new)
    src = tmp_path / "no_cut.toml"
    src.write_text(text)
    out = tmp_path / "out"
    want = r"the TopVia2 landing \[9\.03, -18\.0, 14\.03, -13\.0\] um holds no cut that both metals enclose"
    with pytest.raises(GeometryError, match=rf"{re.escape(str(src))}: {want}"):
        spiral.write(src, out)
    assert not out.exists() or [p for p in out.rglob("*") if p.is_file()] == []
