"""kimcoil.pex: own extraction of the spiral cells (architecture sec. 8; design review R1, R2).

Each cell of the Makefile's CELLS is built into a project root of its own under pytest's
tmp_path (layout from design/CELL.toml, schematic by xschem from cells/CELL.sch, the helper
signoff/spirals_rest.toml copied) and extracted by kimcoil.pex.extract_cell, `signoff extract`
included. Checks:
  P1  the stripped copy holds no spiral metal or cut inside the IND marker, every other layer
      and the port stubs with their pins unchanged
  P2  the extracted netlist holds the schematic's kit device line unchanged, once
  P3  .ac of the extracted netlist with the series library (kimcoil.extract.y_by_ac, LC open,
      VSS grounded): Ls between LA and LB within 2 % of the model's pi Ls; with LC and LB
      swapped on the device line (design review R2) it misses
  P4  a missing record, GDS or schematic, a refused rest netlist or a failed `signoff extract`:
      a clear error, and no file of the cell written or replaced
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


def test_stripped_copy_holds_no_spiral_inside_the_marker(done):
    cell, root, *_ = done
    p = pex.paths(cell, root)
    rest = cell + pex.REST_SUFFIX
    marker = region(p["gds"], cell, LAYERS["IND"]).merged()
    assert marker.count() == 1
    before_tm = region(p["gds"], cell, LAYERS["TopMetal2"]) + region(p["gds"], cell, LAYERS["TopMetal1"])
    assert (before_tm & marker).area() > 1e8  # nm2: the original has its spiral there
    for name in pex.SPIRAL_LAYERS:
        orig, kept = region(p["gds"], cell, LAYERS[name]), region(p["rest_gds"], rest, LAYERS[name])
        assert (kept & marker).is_empty(), f"{name} left inside the marker"
        assert (kept ^ (orig - marker)).is_empty(), f"{name} outside the marker changed"
    # every other layer as drawn (shield, tap, marker, recognition texts' layers)
    spiral_layers = {LAYERS[name] for name in pex.SPIRAL_LAYERS}
    assert layers_of(p["rest_gds"]) >= layers_of(p["gds"]) - spiral_layers
    for layer in layers_of(p["gds"]) - spiral_layers:
        assert (region(p["gds"], cell, layer) ^ region(p["rest_gds"], rest, layer)).is_empty(), layer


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
    ("extra_resistor", "R1 LC VSS 1k"),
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
    assert caps[0] == ("LA", "LC", pytest.approx(1.9115e-16)) and len(caps) == 5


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
