"""kimcoil.pex: own extraction of the spiral cells (architecture sec. 8; design review R1, R2).

Each cell of the Makefile's CELLS is built into a project root of its own under pytest's
tmp_path (layout from design/CELL.toml, schematic by xschem from cells/CELL.sch, the helper
signoff/spirals_rest.toml copied) and extracted by kimcoil.pex.extract_cell, `signoff extract`
included. Checks:
  P1  the stripped copy holds, inside the IND marker, exactly the centre tap's conductors and cuts
      (kimcoil.geometry's tap boxes and tap landings; none for a two-port cell) and no path shape
      or path cut; every other layer and the port stubs with their pins unchanged. The couple copy
      of a tapped cell: LA, LB, LC three nets, the cell unchanged beyond the opening at the tap
  P1a a drawn shape the strip can't place (a centre line entering it by less than w/2, a shape
      holding path and other metal, a cut in no landing): a clear error, nothing written
  P2  the extracted netlist holds the schematic's kit device line unchanged, once
  P3  .ac of the extracted netlist with the series library (kimcoil.extract.y_by_ac, LC open,
      VSS grounded): Ls between LA and LB within 2 % of the model's pi Ls; with LC and LB
      swapped on the device line (design review R2) it misses
  P4  a missing record, GDS or schematic, a refused rest netlist or a failed `signoff extract`
      (of either copy): a clear error, and no file of the cell written or replaced
  P5  the tap's C in the extracted netlist of each tapped cell against hand figures from the drawn
      areas: C(LC, VSS) within 20 %, C(LC, LA) within 30 % (test docstrings give the terms)
Cases: tests/cases/pex/.
"""

import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as db
import numpy as np
import pytest

from kimcoil import KimcoilError
from kimcoil import extract as x
from kimcoil import netlist as n
from kimcoil import pex
from kimcoil.layout import spiral
from kimcoil.layout.layers import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pex"
F_LS = 1e8  # Hz: w^2 Ls Cs below 1e-5 for these cells


def makefile_cells():
    m = re.search(r"^CELLS\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert m, "Makefile has no CELLS line"
    return m.group(1).split()


CELLS = makefile_cells()


def xschem_netlist(cell, out, home):
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    cmd = ["xschem", "--rcfile", "cells/xschemrc", "--tcl", "set undo_type memory", "-n", "-s", "-q", "-x",
           "-o", str(out), "-N", f"{cell}.spice", f"cells/{cell}.sch"]
    run = subprocess.run(cmd, cwd=ROOT, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0 and (out / f"{cell}.spice").is_file(), f"xschem: {run.stdout}\n{run.stderr}"


def project(tmp, cell, config=True):
    """A project root with the cell's layout, record and schematic netlist built from source."""
    spiral.write(ROOT / "design" / f"{cell}.toml", tmp / "build")
    xschem_netlist(cell, tmp / "build" / "cells", tmp / "home")
    if config:
        (tmp / "signoff").mkdir(exist_ok=True)
        shutil.copy(ROOT / pex.REST_CONFIG, tmp / pex.REST_CONFIG)
    return tmp


@pytest.fixture(scope="module", params=CELLS)
def done(request, tmp_path_factory):
    """(cell, root, extracted text, schematic dict, pi) after kimcoil.pex.extract_cell."""
    cell = request.param
    root = project(tmp_path_factory.mktemp(cell), cell)
    out = pex.extract_cell(cell, root)
    p = pex.paths(cell, root)
    assert out == p["extracted"]
    sch = pex.read_schematic(p["schematic"].read_text(), cell, p["schematic"])
    rec = pex._model.load_record(p["record"])
    return cell, root, out.read_text(), sch, pex.pi_of(rec)


def region(path, cell, layer):
    layout = db.Layout()
    layout.read(str(path))
    li = layout.find_layer(*layer)
    out = db.Region()
    if li is not None:
        out.insert(layout.cell(cell).begin_shapes_rec(li))  # a copy: the layout goes when this returns
    return out


def layers_of(path):
    layout = db.Layout()
    layout.read(str(path))
    return {(layout.get_info(li).layer, layout.get_info(li).datatype) for li in layout.layer_indexes()}


# ---------------------------------------------------------------- P1 the stripped copy


def drawn_spiral(cell):
    """The kimcoil.geometry spiral of design/CELL.toml, as kimcoil.layout.spiral draws it (nm)."""
    from kimcoil import design
    from kimcoil.geometry import SymmetricSpiral

    path = ROOT / "design" / f"{cell}.toml"
    d = design.load(path)
    if d["spiral"]["shape"] != "symmetric":
        return None
    nm = spiral.lengths_nm(path, d)["spiral"]
    return SymmetricSpiral(d["spiral"]["turns"], nm["d_out_um"], nm["w_um"], nm["s_um"], nm["lead_um"], port_len=2000,
                           stub=nm["stub_um"], tap=d["spiral"]["centre_tap"])


def tap_shapes(g):
    """{layer: Region} of the centre tap as kimcoil.geometry draws it: its boxes, the TopVia1 cuts of
    both landings, the TopVia2 cuts of the lower landing only (the tap-point landing's TopVia2 cuts
    lie under the path's ring: the junction, which goes with the path). Empty for a two-port cell."""
    from kimcoil.geometry import via_cuts

    out = {name: db.Region() for name in pex.SPIRAL_LAYERS}
    if g is None:
        return out
    for layer, boxes in g.tap.items():
        out[layer] += db.Region([db.Box(*b) for b in boxes])
    x, y = g.ct_point
    for v in via_cuts(g):
        if v["path"]:
            continue
        x0, y0, x1, y1 = v["box"]
        if v["layer"] == "TopVia2" and x0 <= x <= x1 and y0 <= y <= y1:
            continue
        out[v["layer"]] += db.Region([db.Box(*c) for c in v["cuts"]])
    return out


def test_stripped_copy_keeps_the_tap_and_holds_no_path(done):
    cell, root, *_ = done
    p = pex.paths(cell, root)
    rest = cell + pex.REST_SUFFIX
    marker = region(p["gds"], cell, LAYERS["IND"]).merged()
    assert marker.count() == 1
    before_tm = region(p["gds"], cell, LAYERS["TopMetal2"]) + region(p["gds"], cell, LAYERS["TopMetal1"])
    assert (before_tm & marker).area() > 1e8  # nm2: the original has its spiral there
    g = drawn_spiral(cell)
    tap = tap_shapes(g)
    if g is not None and g.tap_route == "underpass":
        assert {k for k, r in tap.items() if not r.is_empty()} == set(pex.SPIRAL_LAYERS)  # N >= 3: all five
    if g is not None and not g.tapped:
        assert all(r.is_empty() for r in tap.values())  # the symmetric spiral without its tap: the path alone
    for name in pex.SPIRAL_LAYERS:
        orig, kept = region(p["gds"], cell, LAYERS[name]), region(p["rest_gds"], rest, LAYERS[name])
        assert ((kept & marker) ^ (tap[name] & marker)).is_empty(), f"{name} inside the marker is not the tap's"
        assert ((kept - marker) ^ (orig - marker)).is_empty(), f"{name} outside the marker changed"
    # every other layer as drawn (shield, tie, marker, recognition texts' layers)
    spiral_layers = {LAYERS[name] for name in pex.SPIRAL_LAYERS}
    assert layers_of(p["rest_gds"]) >= layers_of(p["gds"]) - spiral_layers
    for layer in layers_of(p["gds"]) - spiral_layers:
        assert (region(p["gds"], cell, layer) ^ region(p["rest_gds"], rest, layer)).is_empty(), layer


def test_couple_copy_three_nets_the_rest_unchanged(done):
    cell, root, *_ = done
    p = pex.paths(cell, root)
    g = drawn_spiral(cell)
    if g is None or not g.tapped:
        assert not p["couple_gds"].exists()  # two-port, or symmetric without its tap: no couple copy
        return
    name = cell + pex.COUPLE_SUFFIX
    rec = pex._model.load_record(p["record"])
    layout = db.Layout()
    layout.read(str(p["couple_gds"]))
    top = layout.cell(name)
    box = region(p["gds"], cell, LAYERS["IND"]).bbox()
    nets = pex.port_nets(layout, top, rec, box)
    assert len({nets["LA"], nets["LB"], nets["LC"]}) == 3
    x, y = g.ct_point
    h = g.w // 2 + g.s
    zone = db.Region(db.Box(x - h, y - h, x + h, y + h))
    for layer in layers_of(p["gds"]):
        orig, got = region(p["gds"], cell, layer), region(p["couple_gds"], name, layer)
        assert ((orig - zone) ^ (got - zone)).is_empty(), layer
    for gone in ("TopMetal2", "TopVia2"):
        assert (region(p["couple_gds"], name, LAYERS[gone]) & zone).is_empty(), gone
    # the tap keeps its landing and underpass at the tap point
    for kept in ("TopMetal1", "TopVia1", "Metal5"):
        orig = region(p["gds"], cell, LAYERS[kept]) & zone
        assert not orig.is_empty() and (orig ^ (region(p["couple_gds"], name, LAYERS[kept]) & zone)).is_empty(), kept


def test_original_spiral_joins_la_lb_lc(sym_root):
    """The check that finds three nets in the couple copy finds one in the drawn cell."""
    p = pex.paths("spiral_sym", sym_root)
    rec = pex._model.load_record(p["record"])
    layout, top = pex._flat(p["gds"], "spiral_sym")
    nets = pex.port_nets(layout, top, rec, pex._marker(layout, top, rec, p["gds"]))
    assert nets["LA"] == nets["LB"] == nets["LC"]


def test_port_stubs_and_pins_kept(done):
    cell, root, *_ = done
    p = pex.paths(cell, root)
    rest = cell + pex.REST_SUFFIX
    rec = pex._model.load_record(p["record"])
    marker = region(p["gds"], cell, LAYERS["IND"]).bbox()
    ports = rec["geometry"]["ports"]
    assert len(ports) == (3 if pex.read_schematic(p["schematic"].read_text(), cell)["kind"] == "inductor3" else 2)
    for port in ports:
        metal = region(p["rest_gds"], rest, LAYERS[port["layer"]])
        pins = region(p["rest_gds"], rest, LAYERS[port["layer"] + ".pin"])
        x0, _, x1, _ = (round(v * 1000) for v in port["box_um"])
        stub = metal & db.Region(db.Box(x0, marker.bottom - 10 ** 6, x1, marker.bottom))
        assert stub.area() > 0, port["name"]
        assert stub.bbox().top == marker.bottom  # the stub reaches the marker's edge
        assert not (pins & stub).is_empty(), port["name"]
    # the pin texts beyond the marker stay
    layout = db.Layout()
    layout.read(str(p["rest_gds"]))
    texts = set()
    for port in ports:
        li = layout.find_layer(*LAYERS[port["layer"] + ".text"])
        texts |= {t.string for t in db.Texts(layout.cell(rest).begin_shapes_rec(li)).each()}
    assert {port["name"] for port in ports} <= texts


def test_helper_schematic_is_the_ports_only(done):
    cell, root, _, sch, _ = done
    text = pex.paths(cell, root)["rest_schematic"].read_text()
    cards = [c for _, c in pex._cards(text, "helper")]
    assert cards == [f".subckt {cell}_rest {' '.join(sch['ports'])}", f".ends {cell}_rest"]
    assert "HELPER" in text and "not a sign-off schematic" in text


# ---------------------------------------------------------------- P2 the device line


def test_device_line_of_the_schematic_unchanged(done):
    cell, root, text, sch, _ = done
    schematic = pex.paths(cell, root)["schematic"].read_text()
    xlines = [l for l in schematic.splitlines() if l[:1] in "xX"]
    assert len(xlines) == 1
    body = text.split(f".subckt {cell} ", 1)[1]
    assert [l for l in body.splitlines() if l[:1] in "xX"] == xlines
    assert "m=" not in xlines[0]
    assert re.search(rf"^\.subckt {cell} {' '.join(sch['ports'])}$", text, re.M)
    assert text.rstrip().endswith(f".ends {cell}")


def test_shunt_lines_and_rest_in_the_netlist(done):
    cell, root, text, sch, pi = done
    nodes = {"LA": "LA", "LB": "LB", "B": "VSS"} if sch["kind"] == "inductor3" else {"p": "LA", "m": "LB", "sub": "VSS"}
    assert n.shunt_lines(pi, nodes, "pi") in text
    magic = pex.paths(cell, root)["rest_magic"]
    caps = pex.read_rest(magic.read_text(), cell, sch["ports"], magic)
    if sch["kind"] == "inductor3":  # the rest without LC, the couple copy with LC
        couple = pex.paths(cell, root)["couple_magic"]
        cc = pex.read_magic(couple.read_text(), cell, sch["ports"], couple, pex.COUPLE_SUFFIX)
        assert len(re.findall(r"^Ccouple\d+ ", text, re.M)) == len([c for c in cc if "LC" in c[:2]]) == 3
        assert not re.findall(r"^Crest\d+ .*\bLC\b", text, re.M)
        caps = [c for c in caps if "LC" not in c[:2]]
        assert "every one without LC" in text and "with LC as a node" in text
    else:
        assert "Ccouple" not in text
    assert caps and len(re.findall(r"^Crest\d+ ", text, re.M)) == len(caps)
    # every element line is the device, a C or an R (what signoff counts as wiring)
    body = text.split(f".subckt {cell} ", 1)[1].split(f".ends {cell}")[0].splitlines()[1:]
    assert all(l[:1] in "*XCR" for l in body if l.strip())


# ---------------------------------------------------------------- P3 Ls by .ac, and the swapped pins


def roles(sch):
    return tuple({"LA": "1", "LB": "2", "LC": "open", "VSS": "gnd"}[p] for p in sch["ports"])


def ls_by_ac(text, cell, sch, pi):
    lib = n.series_library([pi])
    f, y = x.y_by_ac(n.kit_res_line() + "\n" + lib + "\n" + text, cell, roles(sch), F_LS)
    return float((1 / -y[0, 1, 0]).imag / (2 * np.pi * f[0]))


def swapped(text, sch):
    """The device line with its second and third pins exchanged: LC and LB of inductor3 (design
    review R2), m and sub of inductor."""
    tok = sch["device"].split()
    tok[2], tok[3] = tok[3], tok[2]
    out = text.replace(sch["device"] + "\n", " ".join(tok) + "\n")
    assert out != text
    return out


def test_ls_between_la_and_lb_is_the_models(done):
    cell, _, text, sch, pi = done
    assert ls_by_ac(text, cell, sch, pi) == pytest.approx(pi.ls_h, rel=0.02)


def test_swapped_pins_miss(done):
    cell, _, text, sch, pi = done
    ls = ls_by_ac(swapped(text, sch), cell, sch, pi)
    assert abs(ls / pi.ls_h - 1) > 0.02
    if sch["kind"] == "inductor3":
        assert ls == pytest.approx(pi.ls_h / 2, rel=0.02)  # the tank would see Ls/2


# ---------------------------------------------------------------- the schematic and rest readers


@pytest.mark.parametrize("case, msg", [
    ("with_m", "m=2"),
    ("two_devices", "holds 2 kit inductors"),
    ("no_nr_r", "lacks nr_r"),
    ("three_pins", "takes 4 pins"),
    ("extra_resistor", "'R1 LC VSS 1k' is no kit inductor; kimcoil.pex extracts cells of one kit inductor only"),
    ("no_ends", "no .ends"),
    ("garbled_w", "'7.99uu' is not a SPICE number"),
])
def test_schematic_refused(case, msg):
    path = CASES / f"{case}.spice"
    with pytest.raises(pex.PexError, match=re.escape(msg)) as e:
        pex.read_schematic(path.read_text(), "spiral_sym", path)
    assert str(path) in str(e.value)


def test_no_subckt_of_the_cell():
    with pytest.raises(pex.PexError, match=r"0 '\.subckt spiral_oct' lines"):
        pex.read_schematic((CASES / "w_in.spice").read_text(), "spiral_oct", "w_in.spice")


@pytest.fixture(scope="module")
def sym_record(tmp_path_factory):
    gds, geom = spiral.write(ROOT / "tests" / "cases" / "reference" / "sym_n2.toml", tmp_path_factory.mktemp("sym_rec"))
    return pex._model.load_record(geom)


@pytest.mark.parametrize("case, ok", [("w_in", True), ("w_off", False)])
def test_deck_window_just_inside_and_outside(sym_record, case, ok):
    path = CASES / f"{case}.spice"
    sch = pex.read_schematic(path.read_text(), "sym_n2", path)
    pi = pex.pi_of(sym_record)
    if ok:
        pex.check_deck(sch, pi, path)
    else:
        with pytest.raises(pex.PexError, match=r"w = 7\.9911 um, the record's deck reading is 7\.99 um"):
            pex.check_deck(sch, pi, path)


def test_rest_netlist_taken():
    path = CASES / "rest_good.spice"
    caps = pex.read_rest(path.read_text(), "spiral_sym", ["LA", "LC", "LB", "VSS"], path)
    assert caps[0] == ("LA", "LC", pytest.approx(1.9115e-16, abs=0)) and len(caps) == 5


@pytest.mark.parametrize("case, msg", [
    ("rest_resistor", "Rtie0 LB LA 1m"),
    ("rest_floating", "node a_1_2# is no port"),
    ("rest_cut", "no .ends"),
    ("rest_header", "first line is not"),
    ("rest_garbled_value", "'1.0188x1e-15' is not a SPICE number"),
    ("rest_ports_order", "is not '.subckt spiral_sym_rest LA LC LB VSS'"),
])
def test_rest_netlist_refused(case, msg):
    path = CASES / f"{case}.spice"
    with pytest.raises(pex.PexError, match=re.escape(msg)) as e:
        pex.read_rest(path.read_text(), "spiral_sym", ["LA", "LC", "LB", "VSS"], path)
    assert str(path) in str(e.value)


# ---------------------------------------------------------------- P4 errors leave nothing half-written


@pytest.fixture()
def sym_root(tmp_path):
    return project(tmp_path, "spiral_sym")


def _written(root):
    return sorted(str(p.relative_to(root)) for p in (root / "build").rglob("*")
                  if p.is_file() and ("extracted" in p.parts or "pex" in p.parts))


@pytest.mark.parametrize("gone", ["record", "gds", "schematic"])
def test_missing_input_clear_error_nothing_written(sym_root, gone, capsys):
    p = pex.paths("spiral_sym", sym_root)
    p[gone].unlink()
    old = "* an earlier extraction, kept\n"
    p["extracted"].parent.mkdir(parents=True)
    p["extracted"].write_text(old)
    assert pex.main(["spiral_sym", "--root", str(sym_root)]) == 1
    err = capsys.readouterr().err
    assert str(p[gone]) in err and ("missing" in err or "not found" in err)
    assert p["extracted"].read_text() == old
    assert _written(sym_root) == ["build/extracted/spiral_sym.spice"]


def test_refused_rest_netlist_replaces_nothing(sym_root):
    p = pex.paths("spiral_sym", sym_root)
    with pytest.raises(pex.PexError, match="no .ends"):
        pex.extract_cell("spiral_sym", sym_root, rest_extraction=lambda cell, root: CASES / "rest_cut.spice")
    assert not p["extracted"].exists()


def test_failed_signoff_extract_replaces_nothing(sym_root):
    p = pex.paths("spiral_sym", sym_root)
    text = p["config"].read_text()
    p["config"].write_text(text.replace('"spiral_sym_rest", ', ""))
    assert '"spiral_sym_rest"' not in p["config"].read_text()
    with pytest.raises(pex.PexError, match="spiral_sym_rest is not in library.cells"):
        pex.extract_cell("spiral_sym", sym_root)
    assert not p["extracted"].exists() and not p["rest_magic"].exists()


def test_marker_unlike_the_record_refused(sym_root):
    p = pex.paths("spiral_sym", sym_root)
    rec = pex._model.load_record(p["record"])
    rec["geometry"]["marker_um"][0] -= 1.0
    with pytest.raises(pex.PexError, match="IND marker"):
        pex.strip(p["gds"], rec, p["rest_gds"], "spiral_sym_rest")
    assert not p["rest_gds"].exists()
    assert not list(p["rest_gds"].parent.glob("*.gds"))  # no temporary left


def test_pex_errors_are_kimcoil_errors():
    assert issubclass(pex.PexError, KimcoilError)


# ---------------------------------------------------------------- P1a shapes the strip can't place


@pytest.mark.parametrize("layer, box, msg", [
    # 1 um square on ring 0's left side: its centre line runs 1 um inside, less than w/2 = 8 um
    ("TopMetal2", (-95310, -500, -94310, 500), "less than half their width"),
    # a TopMetal2 box on ring 0's left side that runs 1 um past its edge into the 2 um gap to ring 1
    ("TopMetal2", (-102810, -5000, -85810, 5000), "holds the path and"),
    # a TopVia2 cut in the coil's hole, in no landing of the record
    ("TopVia2", (0, 0, 900, 900), "in no landing of geometry.vias"),
])
def test_unplaceable_shape_refused_nothing_written(sym_root, layer, box, msg):
    p = pex.paths("spiral_sym", sym_root)
    rec = pex._model.load_record(p["record"])
    layout = db.Layout()
    layout.read(str(p["gds"]))
    layout.cell("spiral_sym").shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    bad = sym_root / "bad.gds"
    layout.write(str(bad))
    with pytest.raises(pex.PexError, match=re.escape(msg)) as e:
        pex.strip(bad, rec, p["rest_gds"], "spiral_sym_rest")
    assert f"{layer} shape [{box[0] / 1000:g}, {box[1] / 1000:g}" in str(e.value)  # names the shape
    with pytest.raises(pex.PexError, match=re.escape(msg)):
        pex.couple(bad, rec, p["couple_gds"], "spiral_sym_couple")
    assert not p["rest_gds"].exists() and not p["couple_gds"].exists()
    assert not list(p["rest_gds"].parent.glob("*.gds"))


def test_segment_off_the_spiral_layers_refused(sym_root):
    p = pex.paths("spiral_sym", sym_root)
    rec = pex._model.load_record(p["record"])
    rec["geometry"]["segments"][3]["layer"] = "Metal4"
    with pytest.raises(pex.PexError, match=r"geometry.segments\[3\] on 'Metal4'"):
        pex.strip(p["gds"], rec, p["rest_gds"], "spiral_sym_rest")
    assert not p["rest_gds"].exists()


def test_couple_copy_of_a_two_port_record_refused(sym_root):
    p = pex.paths("spiral_sym", sym_root)
    rec = pex._model.load_record(p["record"])
    del rec["geometry"]["centre_tap"]
    with pytest.raises(pex.PexError, match="names no tap route"):
        pex.couple(p["gds"], rec, p["couple_gds"], "spiral_sym_couple")
    assert not p["couple_gds"].exists()


# ---------------------------------------------------------------- P4 the couple copy's run


def test_couple_netlist_taken_and_merged():
    path = CASES / "couple_good.spice"
    cc = pex.read_magic(path.read_text(), "spiral_sym", ["LA", "LC", "LB", "VSS"], path, pex.COUPLE_SUFFIX)
    rest = pex.read_rest((CASES / "rest_good.spice").read_text(), "spiral_sym", ["LA", "LC", "LB", "VSS"])
    kept, tap = pex.merge_caps(rest, cc, "LC", path)
    assert all("LC" not in c[:2] for c in kept) and len(kept) == 2
    assert sorted((a, b) for a, b, _ in tap) == [("LA", "LC"), ("LB", "LC"), ("LC", "VSS")]
    assert dict(((a, b), f) for a, b, f in tap)[("LB", "LC")] == pytest.approx(2.56206e-14, abs=0)


def test_couple_netlist_without_lc_to_la_refused():
    path = CASES / "couple_no_lc_la.spice"
    cc = pex.read_magic(path.read_text(), "spiral_sym", ["LA", "LC", "LB", "VSS"], path, pex.COUPLE_SUFFIX)
    with pytest.raises(pex.PexError, match="no capacitor from LC to LA") as e:
        pex.merge_caps([], cc, "LC", path)
    assert str(path) in str(e.value)


@pytest.mark.parametrize("case, msg", [("couple_no_lc_la", "no capacitor from LC to LA"),
                                       ("rest_good", "first line is not '* spiral_sym_couple, extracted by Magic'")])
def test_refused_couple_netlist_replaces_nothing(sym_root, case, msg):
    p = pex.paths("spiral_sym", sym_root)
    old = "* an earlier extraction, kept\n"
    p["extracted"].parent.mkdir(parents=True)
    p["extracted"].write_text(old)
    with pytest.raises(pex.PexError, match=re.escape(msg)):
        pex.extract_cell("spiral_sym", sym_root, rest_extraction=lambda cell, root: CASES / "rest_good.spice",
                         couple_extraction=lambda cell, root: CASES / f"{case}.spice")
    assert p["extracted"].read_text() == old


def test_failed_couple_extraction_replaces_nothing(sym_root):
    p = pex.paths("spiral_sym", sym_root)
    text = p["config"].read_text()
    p["config"].write_text(text.replace('"spiral_sym_couple",', ""))
    assert '"spiral_sym_couple"' not in p["config"].read_text() and '"spiral_sym_rest"' in p["config"].read_text()
    with pytest.raises(pex.PexError, match="spiral_sym_couple is not in library.cells"):
        pex.extract_cell("spiral_sym", sym_root)
    assert p["rest_magic"].exists()  # the rest ran; the couple copy's run failed
    assert not p["extracted"].exists() and not p["couple_magic"].exists()


# ---------------------------------------------------------------- P5 the tap's C against hand figures


def tap_caps(text):
    """{(node, node): farads} of the extracted netlist's capacitors with LC (Ccouple lines)."""
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].startswith("Ccouple"):
            out[tuple(sorted(tok[1:3]))] = pex.spice_number(tok[3], line)
    return out


TAPPED = [c for c in CELLS if c in ("spiral_sym", "spiral_sym3")]


@pytest.fixture(scope="module", params=TAPPED)
def tapped(request, tmp_path_factory):
    cell = request.param
    root = project(tmp_path_factory.mktemp(cell + "_tap"), cell)
    out = pex.extract_cell(cell, root)
    return cell, root, out.read_text()


def test_lc_to_vss_is_the_hand_figure(tapped):
    """C(LC, VSS) of the extracted netlist within 20 % of a hand figure from the drawn areas.

    Plate terms, eps A / h with C/A from kimcoil.stack (the kit ITF, series dielectric slices):
    the Metal5 underpass where the shield's Metal1 lies under it (the drawn Metal1 fill, about
    73 %) at C/A(Metal5, Metal1) = 10.1 aF/um2; the Metal5 over the shield's slots and beyond it,
    the TopMetal1 landing where no Metal5 lies under it, the TopMetal2 LC lead where no TopMetal1
    lies under it (to the stub's end), each to the silicon at C/A(layer) = 6.88, 5.49, 3.18 aF/um2.
    Fringe allowance: 10 % of the plate. (Magic counts no substrate C inside the IND marker, whose
    PWell block it reads as pblock with no overlap rule, and adds its rule fringe, 29.9 aF/um a
    Metal5 edge onto Metal1: the two about cancel on these cells.) spiral_sym: about 32.5 fF of
    plate; spiral_sym3: about 15.8 fF."""
    from kimcoil import stack as _stack

    cell, root, text = tapped
    st = _stack.load()
    g = drawn_spiral(cell)
    gds = pex.paths(cell, root)["gds"]
    m1 = region(gds, cell, LAYERS["Metal1"])
    tap = tap_shapes(g)
    m5 = tap["Metal5"]
    tm1 = tap["TopMetal1"] - m5
    tm2 = tap["TopMetal2"] - tap["TopMetal1"]
    um2 = 1e-6
    plate_af = ((m5 & m1).area() * um2 * st.cap_per_area("Metal5", "Metal1")
                + (m5 - m1).area() * um2 * st.cap_per_area("Metal5")
                + tm1.area() * um2 * st.cap_per_area("TopMetal1")
                + tm2.area() * um2 * st.cap_per_area("TopMetal2"))
    hand = plate_af * 1.10 * 1e-18
    got = tap_caps(text)[("LC", "VSS")]
    assert got == pytest.approx(hand, rel=0.20, abs=0), f"{cell}: C(LC, VSS) {got * 1e15:.3g} fF, hand {hand * 1e15:.3g} fF"


def test_lc_to_la_is_the_hand_figure(tapped):
    """C(LC, LA) of the extracted netlist within 30 % of a hand figure: the lower landing's TopMetal1
    under LA's TopMetal2 lead, w x w at C/A(TopMetal1, TopMetal2) = 13.0 aF/um2 (kimcoil.stack), and
    the LC lead's TopMetal2 beside LA's, s apart, from the lead's via square to the landing's top
    (2 w + s), as a side plate eps t / s (er 4.1 of the ITF's oxTopMetal2, t = 3 um), no fringe.
    spiral_sym: 3.32 + 1.85 fF; spiral_sym3: 0.83 + 0.98 fF. Bar 30 %: Magic's side coupling is its
    own rule (sidewall 227.3 / (s + 1.893) aF/um on TopMetal2), not a plate."""
    from kimcoil import stack as _stack

    cell, root, text = tapped
    st = _stack.load()
    g = drawn_spiral(cell)
    w, s = g.w * 1e-3, g.s * 1e-3
    tm2 = st.conductor("TopMetal2")
    eps = st.eps_eff(tm2.z_bottom_um, tm2.z_top_um) * 8.8541878128  # aF/um
    hand = (w * w * st.cap_per_area("TopMetal1", "TopMetal2") + eps * tm2.thickness_um / s * (2 * w + s)) * 1e-18
    got = tap_caps(text)[("LA", "LC")]
    assert got == pytest.approx(hand, rel=0.30, abs=0), f"{cell}: C(LC, LA) {got * 1e15:.3g} fF, hand {hand * 1e15:.3g} fF"
    assert tap_caps(text)[("LB", "LC")] > got  # LB's half holds the outward crossing over the underpass


@pytest.mark.parametrize("box, ok", [
    # w wide on ring 0's left side, its centre line inside over 8.00 um = w/2: path, removed
    ((-102810, -4000, -86810, 4000), True),
    ((-102810, -3990, -86810, 3990), False),  # 7.98 um: neither
    ((-102830, -5000, -86810, 5000), True),  # 20 nm past the ring's outer edge: within FOOT_TOL_NM
    ((-102840, -5000, -86810, 5000), False),  # 30 nm past: path and other metal
])
def test_placing_limits(sym_root, box, ok):
    p = pex.paths("spiral_sym", sym_root)
    rec = pex._model.load_record(p["record"])
    layout = db.Layout()
    layout.read(str(p["gds"]))
    layout.cell("spiral_sym").shapes(layout.layer(*LAYERS["TopMetal2"])).insert(db.Box(*box))
    bad = sym_root / "limit.gds"
    layout.write(str(bad))
    if ok:
        pex.strip(bad, rec, p["rest_gds"], "spiral_sym_rest")
        assert (region(p["rest_gds"], "spiral_sym_rest", LAYERS["TopMetal2"]) & db.Region(db.Box(*box))).is_empty()
    else:
        with pytest.raises(pex.PexError, match="less than half their width|holds the path and"):
            pex.strip(bad, rec, p["rest_gds"], "spiral_sym_rest")
        assert not p["rest_gds"].exists()
