"""The switched bank's drawing: kimcoil.layout.switch (swbank4), kimcoil.layout.rppd, kimcoil.layout.bank
(capbank4), and the design files that tie them to the sizing study.

  K1  swbank4 from the GDS (KLayout's extraction, kimcoil.checks.fingers.drawn): bit k is 2^k x 9
      fingers of 5 um, L 0.13 um, gate Bk, between BPk and BNk; every N+ within LU.b of a tie
  K2  the rppd drawn: one PolyRes body a resistor, w 0.5 um, l = l0 / 2^k (rounded down to 0.01 um);
      a width under Rppd.a refused
  K3  capbank4: its switches are swbank4's, its unit and resistors the sizing study's (design files)
  K4  the array with its trunks at the axis: each half's bit trunks between the half and the axis
  K5  refused: halves 1, a trunks value other than outer or axis
"""

import pathlib
import tomllib

import klayout.db as db
import pytest

from kimcoil import KimcoilError, design
from kimcoil.checks import fingers as F
from kimcoil.layout import bank, cell, mim, rppd, switch
from kimcoil.layout.layers import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("bank")
    sw = cell.write(*switch.build(str(ROOT / "design" / "swbank4.toml")), out)
    bk = cell.write(*bank.build(str(ROOT / "design" / "capbank4.toml")), out)
    return {"swbank4": sw, "capbank4": bk}


def test_switch_fingers_by_bit(built):
    d = design.read(ROOT / "design" / "swbank4.toml", design.SWITCH_SCHEMA)
    fu, w, l = d["mos"]["fingers"], d["mos"]["w_um"], d["mos"]["l_um"]
    for name in ("swbank4", "capbank4"):
        by = {}
        for f in F.drawn(built[name][0]):
            by.setdefault((f["g"], f["sd"]), []).append(f)
        assert len(by) == 4, (name, sorted(by))
        for k in range(4):
            got = by[(f"B{k}", (f"BN{k}", f"BP{k}"))]
            assert len(got) == 2 ** k * fu
            assert all(g["w_um"] == pytest.approx(w) and g["l_um"] == pytest.approx(l) for g in got)


def test_every_n_plus_within_lu_b(built):
    import subprocess
    import sys
    for name in ("swbank4", "capbank4"):
        r = subprocess.run([sys.executable, "-m", "kimcoil.checks.rules", str(built[name][0])], cwd=ROOT,
                           capture_output=True, text=True)
        assert r.returncode == 0 and "LU.b: 4 N+ areas, every portion within 20 um" in r.stdout, r.stdout + r.stderr


def polyres(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    r = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["PolyRes"]))).merged()
    return sorted((p.bbox().width(), p.bbox().height()) for p in r.each())


def test_resistors_drawn_as_the_design_says(built):
    d = design.read(ROOT / "design" / "capbank4.toml", design.BANK_SCHEMA)
    w = round(d["bias"]["w_um"] * 1000)
    l0 = round(d["bias"]["l0_um"] * 1000)
    want = sorted([(w, (l0 >> k) // 10 * 10) for k in range(4)] * 2)
    assert polyres(built["capbank4"][0]) == want


def test_rppd_refuses_a_narrow_body():
    with pytest.raises(KimcoilError, match="Rppd.a"):
        rppd.draw(lambda *a: None, 0, 0, 400, 10000)


def test_bank_parts_are_the_studys_and_swbank4s():
    bank_d = design.read(ROOT / "design" / "capbank4.toml", design.BANK_SCHEMA)
    sw_d = design.read(ROOT / "design" / "swbank4.toml", design.SWITCH_SCHEMA)
    assert bank_d["switch"] == sw_d["mos"]
    sz = bank_d["sizing"]
    assert bank_d["unit"]["w_um"] == bank_d["unit"]["l_um"] == sz["unit_side_um"]
    assert bank_d["switch"]["fingers"] == sz["switch_fingers"]
    assert bank_d["switch"]["w_um"] == sz["switch_finger_w_um"] and bank_d["switch"]["l_um"] == sz["switch_l_um"]
    # R_0: the study's rppd (w, l, b) drawn straight at its effective length, the kit model's leff
    r0 = sz["r0"]
    weff = r0["w_um"] + 0.006
    leff = (r0["b"] + 1) * r0["l_um"] + (2 / 1.85 * weff + 0.18) * r0["b"]
    assert bank_d["bias"]["w_um"] == r0["w_um"]
    assert bank_d["bias"]["l0_um"] == pytest.approx(leff, abs=0.01)
    for k in range(1, 4):  # the study's R_k = R_0 / 2^k
        assert sz[f"r{k}"]["m"] == 2 ** k and sz[f"r{k}"]["l_um"] == r0["l_um"]


def test_trunks_at_the_axis(tmp_path):
    src = (ROOT / "design" / "capbank4_array.toml").read_text()
    for trunks in ("outer", "axis"):
        p = tmp_path / f"{trunks}.toml"
        p.write_text(src.replace("axis_um = 6.0", f'axis_um = 6.0\ntrunks = "{trunks}"'))
        _, rec = mim.build(str(p))
        xs = [b[0] for n, b in rec["bit_trunks_um"].items() if n.startswith("BP")]
        left = rec["bbox_um"][0]
        if trunks == "axis":
            assert all(-20 < x < 0 for x in xs), xs        # beside the axis
        else:
            assert all(x < left + 20 for x in xs), xs      # at the P half's outer side


@pytest.mark.parametrize("old, new, says", [
    ("halves = 2", "halves = 1", "array.halves"),
    ("axis_um = 6.0", 'axis_um = 6.0\ntrunks = "middle"', "route.trunks"),
])
def test_bank_refusals(tmp_path, old, new, says):
    p = tmp_path / "b.toml"
    p.write_text((ROOT / "design" / "capbank4.toml").read_text().replace(old, new, 1))
    with pytest.raises(KimcoilError, match=says):
        bank.build(str(p))


def test_kept_table_is_read_as_written(tmp_path):
    d = design.read(ROOT / "design" / "capbank4.toml", design.BANK_SCHEMA)
    raw = tomllib.loads((ROOT / "design" / "capbank4.toml").read_text())
    assert d["sizing"] == raw["sizing"]


def test_schematic_sizes_are_the_design_files(tmp_path):
    """cells/capbank4.sch and swbank4.sch (xschem) against design/capbank4.toml: the units' w and l,
    the switches' w and ng, the rppd's l (lvs compares the caps and switches, not resistor bodies)."""
    import os
    import subprocess
    from test_schematic import spice_value
    d = design.read(ROOT / "design" / "capbank4.toml", design.BANK_SCHEMA)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    for c in ("capbank4", "swbank4"):
        r = subprocess.run(["xschem", "--rcfile", "cells/xschemrc", "--tcl", "set undo_type memory", "-n", "-s", "-q",
                            "-x", "-o", str(tmp_path), "-N", f"{c}.spice", f"cells/{c}.sch"], cwd=ROOT,
                           env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)
        assert r.returncode == 0, r.stderr
    lines = [l.split() for l in (tmp_path / "capbank4.spice").read_text().splitlines() if l.startswith("X")]
    sw = [l.split() for l in (tmp_path / "swbank4.spice").read_text().splitlines() if l.startswith("X")]
    par = [dict(t.split("=", 1) for t in l if "=" in t) for l in lines]
    caps = [p for l, p in zip(lines, par) if "cap_cmim" in l]
    assert caps and all(spice_value(p["w"]) == pytest.approx(d["unit"]["w_um"] * 1e-6) for p in caps)
    fu, wf = d["switch"]["fingers"], d["switch"]["w_um"]
    for group in (lines, sw):
        mos = {l[0]: dict(t.split("=", 1) for t in l if "=" in t) for l in group if "sg13_lv_nmos" in l}
        assert len(mos) == 4
        for k in range(4):
            p = next(v for n, v in mos.items() if n.endswith(f"S{k}"))
            assert int(p["ng"]) == fu * 2 ** k
            assert spice_value(p["w"]) == pytest.approx(fu * 2 ** k * wf * 1e-6)
    l0 = round(d["bias"]["l0_um"] * 1000)
    res = sorted(spice_value(p["l"]) for l, p in zip(lines, par) if "rppd" in l)
    assert res == pytest.approx(sorted([((l0 >> k) // 10 * 10) * 1e-9 for k in range(4)] * 2))
