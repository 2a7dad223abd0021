"""The cross-coupled pair cells (kimcoil.layout.ccpair) and the finger check (kimcoil.checks.fingers).

  P1  the unit order (A B B A) repeated: each device's centroid on the strip's centre, from the
      drawn gates; fingers not a multiple of 4 refused
  P2  from the GDS (KLayout's extraction, not the record): each device's gates on its own net
      (A: OUTN, B: OUTP), fingers and W as the design file; two dummy gates on the source net
  P3  the same wiring for both devices: OUTP's and OUTN's Metal1, Metal2 and Metal3 areas within
      0.5 % of each other
  P4  refused with the file and field named, nothing written
  P5  kimcoil.checks.fingers: the built cells against their schematics pass; a schematic that says
      4 fingers where 8 are drawn fails, and 8 where 4 are drawn (both orders); W off by 2 % fails;
      a missing GDS, a missing schematic, a schematic with no MOS line or a garbled MOS line: exit 2
"""

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from kimcoil import design
from kimcoil.checks import fingers as F
from kimcoil.layout import ccpair
from kimcoil.layout.layers import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[1]


def edit(tmp_path, src, changes, name="case"):
    text = (ROOT / "design" / f"{src}.toml").read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new, 1)
    p = tmp_path / f"{name}.toml"
    p.write_text("# written by tests/test_ccpair.py\n" + text)
    return p


def build(path, out):
    layout, top, box, text, record, d = ccpair.build(str(path))
    from kimcoil.layout import cell
    return cell.write(layout, record, out), record, d


@pytest.fixture(scope="module", params=["ccpair_n", "ccpair_p"])
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(request.param)
    (gds, geom), record, d = build(ROOT / "design" / f"{request.param}.toml", out)
    return request.param, gds, record, d


def test_pattern():
    assert ccpair.pattern(4) == list("ABBA")
    assert ccpair.pattern(8) == list("ABBAABBA")
    for f in (2, 6, 10):
        with pytest.raises(ccpair.PairError, match="multiple of 4"):
            ccpair.pattern(f)


def gates(gds):
    """[(x centre nm, width nm)] of every GatPoly over Activ."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    act = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    g = (act & poly).merged()
    return sorted((p.bbox().center().x, p.bbox().width()) for p in g.each()), act


def test_centroids_on_the_centre(built):
    cell, gds, record, d = built
    gl, _ = gates(gds)
    xs = [x for x, _ in gl]
    assert len(xs) == 2 * d["mos"]["fingers"] + 2 == len(record["gate_nets"])
    centre = (xs[0] + xs[-1]) / 2
    for dev, net in (("A", "OUTN"), ("B", "OUTP")):
        mine = [x for x, n in zip(xs, record["gate_nets"]) if n == net]
        assert len(mine) == d["mos"]["fingers"]
        assert abs(sum(mine) / len(mine) - centre) < 1, dev


def test_gds_devices_and_nets(built):
    cell, gds, record, d = built
    fingers = F.drawn(gds)
    src = "S" if d["mos"]["type"] == "nmos" else "VDD"
    by = {}
    for f in fingers:
        by.setdefault((f["g"], f["sd"]), []).append(f)
    A = by[("OUTN", tuple(sorted(("OUTP", src))))]
    B = by[("OUTP", tuple(sorted(("OUTN", src))))]
    dummies = by[(src, (src, src))]
    assert len(A) == len(B) == d["mos"]["fingers"] and len(dummies) == 2
    assert len(by) == 3
    for f in A + B + dummies:
        assert f["w_um"] == pytest.approx(d["mos"]["w_um"], rel=1e-6)
        assert f["l_um"] == pytest.approx(d["mos"]["l_um"], rel=1e-6)


def net_areas(gds):
    """{net: {layer: um^2}} of Metal1 to Metal3, from KLayout's connectivity."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    lay = {n: l2n.make_layer(layout.layer(*LAYERS[n]), n) for n in names}
    sd = lay["Activ"] - lay["GatPoly"]
    l2n.register(sd, "SD")
    chain = [sd, lay["Cont"], lay["Metal1"], lay["Via1"], lay["Metal2"], lay["Via2"], lay["Metal3"]]
    for a in chain + [lay["GatPoly"]]:
        l2n.connect(a)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(lay["GatPoly"], lay["Cont"])
    for m in ("Metal1", "Metal2", "Metal3"):
        t = l2n.make_text_layer(layout.layer(*LAYERS[m + ".text"]), m + "_t")
        l2n.connect(lay[m], t)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    out = {}
    for net in circuit.each_net():
        out[net.expanded_name()] = {m: l2n.shapes_of_net(net, lay[m], True).area() * 1e-6
                                    for m in ("Metal1", "Metal2", "Metal3")}
    return out


def test_both_devices_wired_alike(built):
    cell, gds, record, d = built
    a = net_areas(gds)
    for m in ("Metal1", "Metal2", "Metal3"):
        p, n = a["OUTP"][m], a["OUTN"][m]
        assert p > 0 and abs(p / n - 1) < 0.005, (m, p, n)


@pytest.mark.parametrize("changes, says", [
    ([("fingers = 16", "fingers = 14")], "mos.fingers"),
    ([('type = "nmos"', 'type = "jfet"')], "mos.type"),
    ([("w_um = 5.0", "w_um = 0.14")], "Act.a"),
    ([("l_um = 0.13", "l_um = 0.12")], "Gat.a"),
    ([("width_um = 1.0 ", "width_um = 0.29 ")], "ring.width_um"),
    ([("fingers = 16", "fingers = 0")], "mos.fingers"),
    ([('kit = "ihp-sg13g2"', 'kit = "nokit"')], "cell.kit"),
])
def test_refused_nothing_written(tmp_path, changes, says):
    p = edit(tmp_path, "ccpair_n", changes)
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "kimcoil.layout.ccpair", str(p), str(out)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stderr
    assert str(p) in r.stderr and says in r.stderr, r.stderr
    assert not out.exists() or not any(out.rglob("*.*"))


def spice(tmp_path, cell, ng=None, w_scale=1.0, name="s.spice"):
    d = design.read(ROOT / "design" / f"{cell}.toml", design.PAIR_SCHEMA)
    m = d["mos"]
    model = "sg13_lv_nmos" if m["type"] == "nmos" else "sg13_lv_pmos"
    src, body = ("S", "VSS") if m["type"] == "nmos" else ("VDD", "VDD")
    ng = m["fingers"] if ng is None else ng
    w = m["w_um"] * m["fingers"] * w_scale
    text = (f".subckt {cell} OUTP OUTN {src} {body}\n"
            f"XMA OUTP OUTN {src} {body} {model} w={w:g}u l={m['l_um']:g}u ng={ng} m=1\n"
            f"XMB OUTN OUTP {src} {body} {model} w={m['w_um'] * m['fingers']:g}u l={m['l_um']:g}u ng={m['fingers']} m=1\n"
            f"XMD {src} {src} {src} {body} {model} w={2 * m['w_um']:g}u l={m['l_um']:g}u ng=2 m=1\n.ends\n")
    p = tmp_path / name
    p.write_text(text)
    return p


def test_fingers_pass_on_the_built_cell(built, tmp_path):
    cell, gds, record, d = built
    assert F.main([str(gds), str(spice(tmp_path, cell))]) == 0


def test_fingers_fail_both_orders(built, tmp_path, capsys):
    cell, gds, record, d = built
    f = d["mos"]["fingers"]
    # the schematic says fewer than drawn
    assert F.main([str(gds), str(spice(tmp_path, cell, ng=f // 2))]) == 1
    assert f"{f // 2} fingers in the schematic, {f} fingers drawn" in capsys.readouterr().out
    # the schematic says more than drawn: a cell drawn with half the fingers against the full schematic
    p = edit(tmp_path, cell, [(f"fingers = {f}", f"fingers = {f // 2}")], name=cell)
    (gds4, _), _, _ = build(p, tmp_path / "half")
    assert F.main([str(gds4), str(spice(tmp_path, cell, w_scale=0.5))]) == 1
    assert f"{f} fingers in the schematic, {f // 2} fingers drawn" in capsys.readouterr().out


def test_fingers_w_off_fails(built, tmp_path, capsys):
    cell, gds, record, d = built
    assert F.main([str(gds), str(spice(tmp_path, cell, w_scale=1.02))]) == 1
    assert "XMA: W" in capsys.readouterr().out
    assert F.main([str(gds), str(spice(tmp_path, cell, w_scale=1.005))]) == 0


def test_fingers_cant_judge(tmp_path, built):
    cell, gds, record, d = built
    good = spice(tmp_path, cell)
    assert F.main([str(tmp_path / "none.gds"), str(good)]) == 2
    assert F.main([str(gds), str(tmp_path / "none.spice")]) == 2
    (tmp_path / "empty.spice").write_text(".subckt x a b\nR1 a b 1k\n.ends\n")
    assert F.main([str(gds), str(tmp_path / "empty.spice")]) == 2
    (tmp_path / "garbled.spice").write_text("XMA OUTP OUTN sg13_lv_nmos w=2u\n")
    assert F.main([str(gds), str(tmp_path / "garbled.spice")]) == 2
    (tmp_path / "bad.gds").write_text("not a gds")
    assert F.main([str(tmp_path / "bad.gds"), str(good)]) == 2
    assert F.main([str(gds)]) == 2


@pytest.mark.parametrize("cell, section", [("ccpair_n", "nmos_pair"), ("ccpair_p", "pmos_pair")])
def test_sizes_are_the_core_sizing_runs(cell, section):
    """The pair cells are drawn at the sizes the core sizing run chose (design/core_sizing.toml,
    doc/reports/core_sizing.rst): W total = fingers x w a finger, ng = fingers, L."""
    import tomllib
    core = tomllib.loads((ROOT / "design" / "core_sizing.toml").read_text())[section]
    m = design.read(ROOT / "design" / f"{cell}.toml", design.PAIR_SCHEMA)["mos"]
    assert m["fingers"] == core["ng"]
    assert m["w_um"] * m["fingers"] == pytest.approx(core["w_um"], rel=1e-9)
    assert m["l_um"] == pytest.approx(core["l_um"], rel=1e-9)
