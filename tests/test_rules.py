"""kimcoil.checks.rules, the own rule script (LU.b and the wide-line space rules), against the figures
of the kit's rule file and against the kit's DRC deck run through KLayout on the same layouts.

Every case is a small cell drawn here with klayout.db (nm) and written into pytest's tmp_path (no GDS
is committed). LU.b: a contacted tie (Activ 1 x 1 um in pSD, one Cont) and an N+ square (Activ 1 x 1
um) whose far edge lies 19.9, 20.0 or 20.1 um off, or its near edge 20.1 um, along an axis and at 45
degrees; N+ under nSD.block, NWell or PWell.block; no tie; no pSD; two N+ areas and two ties in both
orders. Space: for each rule (M1.e, M1.f, M2.e .. M5.f, TM2.bR) a
wide line and a narrow one at the space -0.01 and +0.01 um, a run of exactly the threshold and 0.01 um
above it, a wide line exactly the width (not wide); TM2.bR inside and outside IND; neighbours on both
sides in both orders. Exit 2: a missing, garbled or empty GDS, a missing kit rule. The drawn NMOS
pair (design/ccpair_n.toml, kimcoil.layout.ccpair into tmp_path) as built, with its tie moved 20.1 um
off, and with its ring cut back to one side.

Agreement: every case of CASES is also placed, 300 um apart, in one layout run through the kit's deck
(ihp-sg13g2.drc, tables latchup metal1 metaln topmetal2, its default rule file, one thread); the
deck's verdict on each case must be the one listed. KNOWN_DIFFERENCES lists the cases where the deck
passes and the script fails, each for its reason; they are not misses of the script."""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from kimcoil.checks import rules
from kimcoil.kit import KIT_RULES, rule
from kimcoil.layout import ccpair
from kimcoil.layout import cell as _cell
from kimcoil.layout.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]
PAIR = ROOT / "design" / "ccpair_n.toml"
PITCH = 300_000          # nm between cases in the deck's layout
DECK_TABLES = "latchup metal1 metaln topmetal2"
JUDGED = re.compile(r"^(LU\.b|M\d\.[ef]|TM2\.bR)$")


def nm(key, factor=1.0):
    return round(1000 * rule(key) * factor)


# ---------------------------------------------------------------- drawing


class Case:
    """Shapes by layer name (Regions, nm), written as one top cell."""

    def __init__(self):
        self.layers = {}

    def add(self, layer, *shapes):
        r = self.layers.setdefault(layer, db.Region())
        for s in shapes:
            r.insert(db.Box(*s) if isinstance(s, tuple) else s)
        return self

    def cut(self, layer, box):
        self.layers[layer] = self.layers.get(layer, db.Region()) - db.Region(db.Box(*box))
        return self

    def write(self, path, name="rules_case"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, r in self.layers.items():
            top.shapes(layout.layer(*LAYERS[layer])).insert(r)
        layout.write(str(path))
        return path


def tie(c, x, y):
    """A contacted substrate tie: Activ 1 x 1 um at (x, y), pSD 0.1 um over it, one Cont in its middle."""
    c.add("Activ", (x, y, x + 1000, y + 1000))
    c.add("pSD", (x - 100, y - 100, x + 1100, y + 1100))
    c.add("Cont", (x + 420, y + 420, x + 580, y + 580))
    return c


def nsq(c, x, y, size=1000):
    """An N+ square (Activ only) with its lower left corner at (x, y)."""
    return c.add("Activ", (x, y, x + size, y + size))


def lu(near_nm, size=1000, diag=False):
    """A tie at the origin and an N+ square of side size whose near edge lies near_nm to the tie's right
    (its far edge near_nm + size); diag: its near corner near_nm from the tie's corner at 45 degrees."""
    c = tie(Case(), 0, 0)
    if diag:
        d = round(near_nm / math.sqrt(2))
        return nsq(c, 1000 + d, 1000 + d, size)
    return nsq(c, 1000 + near_nm, 0, size)


def lu_angle(near_nm, deg, size):
    """An N+ square whose lower left corner lies near_nm from the tie's upper right corner, deg above x."""
    c = tie(Case(), 0, 0)
    a = math.radians(deg)
    return nsq(c, 1000 + round(near_nm * math.cos(a)), 1000 + round(near_nm * math.sin(a)), size)


def lu_strip(near_nm, length_nm):
    """An N+ strip 1 um high starting near_nm right of the tie, length_nm long."""
    c = tie(Case(), 0, 0)
    return c.add("Activ", (1000 + near_nm, 0, 1000 + near_nm + length_nm, 1000))


SPACE_RULES = {r.name: r for r in rules.SPACE_RULES}
MIN_WIDTH = {"Metal1": "M1_a", "TopMetal2": "TM2_a"}


def figures(name):
    r = SPACE_RULES[name]
    return r, nm(r.key), nm(f"{r.key}_w"), nm(f"{r.key}_cr")


def space(name, gap, width=None, run=None, ind=None):
    """A wide line (0 .. width across, run + 2 um long) and a narrow line of the layer's least width at gap
    to its right, run long (default run + 2 um), 1 um up; ind: 'wide' or 'narrow' under an IND marker."""
    r, s, w, cr = figures(name)
    width = w + 10 if width is None else width
    length = cr + 2000
    run = length if run is None else run
    wn = nm(MIN_WIDTH.get(r.layer, "Mn_a"))
    c = Case().add(r.layer, (0, 0, width, length))
    y0 = 0 if run == length else 1000
    n = (width + gap, y0, width + gap + wn, y0 + run)
    c.add(r.layer, n)
    if ind == "wide":
        c.add("IND", (-1000, -1000, width + 500, length + 1000))
    elif ind == "narrow":
        c.add("IND", (width + 500, -1000, n[2] + 1000, length + 1000))
    return c


def both_sides(name, near, far, mirrored):
    """A wide line with narrow ones on both sides: near on the left and far on the right, or mirrored."""
    r, s, w, cr = figures(name)
    width, length = w + 10, cr + 2000
    wn = nm(MIN_WIDTH.get(r.layer, "Mn_a"))
    left, right = (far, near) if mirrored else (near, far)
    return (Case().add(r.layer, (0, 0, width, length))
            .add(r.layer, (-left - wn, 0, -left, length))
            .add(r.layer, (width + right, 0, width + right + wn, length)))


def wide_pair(name, gap):
    """Two wide lines side by side, gap apart."""
    r, s, w, cr = figures(name)
    width, length = w + 10, cr + 2000
    return Case().add(r.layer, (0, 0, width, length)).add(r.layer, (width + gap, 0, 2 * width + gap, length))


# ---------------------------------------------------------------- the cases: (script fails, deck fails)


def lu_cases():
    """N+ squares 1 um a side: the script judges the far edge, the deck the near one (any portion)."""
    far = 19900 - round(1000 * math.sqrt(2))      # 45 deg: the far corner 19.9 um off the tie's corner
    return {
        "lu_far_19.9": (lu(18900), set(), set()),
        "lu_far_20.0": (lu(19000), set(), set()),
        "lu_near_20.1": (lu(20100), {"LU.b"}, {"LU.b"}),
        "lu_diag_far_19.9": (lu(far, diag=True), set(), set()),
        "lu_diag_near_20.1": (lu(20100, diag=True), {"LU.b"}, {"LU.b"}),
        "lu_nsd_block": (lu(30000).add("nSD.block", (30900, -100, 32100, 1100)), set(), set()),
        "lu_nwell": (lu(30000).add("NWell", (30600, -400, 32400, 1400)), set(), set()),
        "lu_pwell_block": (lu(30000).add("PWell.block", (30900, -100, 32100, 1100)), set(), set()),
        "lu_no_tie": (nsq(Case(), 0, 0), {"LU.b"}, {"LU.b"}),
        "lu_missing_psd": (nsq(Case(), 0, 0).add("Activ", (-21000, 0, -20000, 1000))
                           .add("Cont", (-20580, 420, -20420, 580)), {"LU.b"}, {"LU.b"}),
        # the known differences (KNOWN_DIFFERENCES): deck passes, script fails
        "lu_far_20.1": (lu(19100), {"LU.b"}, set()),
        "lu_any_portion": (lu_strip(5000, 30000), {"LU.b"}, set()),
        "lu_uncontacted": (lu(10000).cut("Cont", (-1000, -1000, 2000, 2000)), {"LU.b"}, set()),
        "lu_octagon": (lu_angle(20500, 22.5, 10), {"LU.b"}, set()),
    }


def space_cases():
    out = {}
    for name in SPACE_RULES:
        r, s, w, cr = figures(name)
        out[f"{name}_space_-0.01"] = (space(name, s - 10), {name}, {name})
        out[f"{name}_space_+0.01"] = (space(name, s + 10), set(), set())
        out[f"{name}_space_exact"] = (space(name, s), set(), set())
        out[f"{name}_run_exact"] = (space(name, s - 10, run=cr), set(), set())
        out[f"{name}_run_+0.01"] = (space(name, s - 10, run=cr + 10), {name}, {name})
        out[f"{name}_width_exact"] = (space(name, s - 10, width=w), set(), set())
    out["TM2.bR_wide_in_IND"] = (space("TM2.bR", nm("TM2_bR") - 10, ind="wide"), set(), set())
    out["TM2.bR_narrow_in_IND"] = (space("TM2.bR", nm("TM2_bR") - 10, ind="narrow"), {"TM2.bR"}, {"TM2.bR"})
    for m in (False, True):
        out[f"M1.e_both_sides_{'mirrored' if m else 'plain'}"] = (
            both_sides("M1.e", nm("M1_e") - 10, nm("M1_e") + 10, m), {"M1.e"}, {"M1.e"})
    # the known difference: two wide lines closer than the space (the deck's shielding hides them)
    out["M1.e_wide_beside_wide"] = (wide_pair("M1.e", nm("M1_e") - 10), {"M1.e"}, set())
    out["M3.e_wide_beside_wide"] = (wide_pair("M3.e", nm("Mn_e") - 10), {"M3.e"}, set())
    return out


KNOWN_DIFFERENCES = {
    "lu_far_20.1": "as lu_any_portion: the N+ square's near edge is 19.1 um from the tie, its far edge 20.1 um",
    "lu_any_portion": "the deck's LU.b passes an N+ area of which any portion is within 20 um "
                      "(N+ not interacting the grown tie); the rule's words ask it of every portion",
    "lu_uncontacted": "the deck counts a ptap without Cont as a tie; the script takes contacted ties only",
    "lu_octagon": "the deck grows the tie in 0.5 um octagonal steps: off the axes and the diagonals its "
                  "reach exceeds 20 um (up to 20 / cos 22.5 deg = 21.6 um); the script's reach is a circle",
    "M1.e_wide_beside_wide": "the deck's separation check shields: a wide line's own edge hides it from "
                             "another wide line beside it; the rule holds at least one wide line",
    "M3.e_wide_beside_wide": "as M1.e_wide_beside_wide, on Metal3",
    "pair_one_side": "as lu_any_portion, on the drawn pair: its ring's Activ cut back to the left side, the "
                     "strip's left end 4 um from it, its right end about 29 um",
}


@pytest.fixture(scope="module")
def cases():
    out = {}
    out.update(lu_cases())
    out.update(space_cases())
    return out


def verdict(gds):
    """(exit code, set of rules failed, output lines) of the script run as `make check-layout` runs it."""
    p = subprocess.run([sys.executable, "-m", "kimcoil.checks.rules", str(gds)], capture_output=True, text=True,
                       cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)})
    lines = (p.stdout + p.stderr).splitlines()
    failed = set()
    for line in lines:
        parts = line.split(": ")
        if len(parts) > 2 and JUDGED.match(parts[2]) and p.returncode == 1 and "pass" != parts[2]:
            failed.add(parts[2])
    return p.returncode, failed, lines


def check_case(case, tmp_path, name="rules_case"):
    code, lines = rules.check(case.write(tmp_path / f"{name}.gds", name))
    failed = {ln.split(": ")[2] for ln in lines if code == 1 and len(ln.split(": ")) > 2
              and JUDGED.match(ln.split(": ")[2])}
    return code, failed, lines


# ---------------------------------------------------------------- the script alone


@pytest.mark.parametrize("name", list(lu_cases()) + list(space_cases()))
def test_script_verdict(name, cases, tmp_path):
    case, script_fails, _ = cases[name]
    code, failed, lines = check_case(case, tmp_path)
    assert failed == script_fails, "\n".join(lines)
    assert code == (1 if script_fails else 0), "\n".join(lines)


def test_cli_exit_codes(cases, tmp_path):
    code, failed, lines = verdict(cases["lu_near_20.1"][0].write(tmp_path / "a.gds"))
    assert (code, failed) == (1, {"LU.b"}), lines
    code, failed, lines = verdict(cases["lu_far_19.9"][0].write(tmp_path / "b.gds"))
    assert (code, failed) == (0, set()), lines
    assert any(rules.TM2_SCOPE in ln for ln in lines)


def test_lu_b_message_names_cell_area_distance_place(tmp_path):
    code, _, lines = check_case(lu(19100), tmp_path, "lu_far")
    line = next(ln for ln in lines if ": LU.b:" in ln)
    # the N+ square 20.1 .. 21.1 um; its farthest portion is its right edge, 20.1 um from the tie's
    # right edge at 1.0 um (hand: 21.1 - 1.0); the script's reach is inscribed, so 1 nm short at most
    assert line.startswith("rules: lu_far: LU.b: N+ area at x 20.100..21.100, y 0.000..1.000 um"), line
    dist = float(re.search(r"a portion ([\d.]+) um", line).group(1))
    assert abs(dist - 20.1) <= 0.002, line
    x = float(re.search(r"at \(([\d.]+), ", line).group(1))
    assert abs(x - 21.1) <= 0.01, line


def test_lu_b_distance_diagonal(tmp_path):
    """Second computation: the N+ square's far corner at 45 deg, hand: hypot of the corner offsets."""
    d = round(20100 / math.sqrt(2))
    code, _, lines = check_case(lu(20100, diag=True), tmp_path)
    dist = float(re.search(r"a portion ([\d.]+) um", "\n".join(lines)).group(1))
    hand = math.hypot(d + 1000, d + 1000) / 1000
    assert abs(dist - hand) <= 0.003, (dist, hand)


def test_lu_b_two_areas_both_orders(tmp_path):
    """Two N+ squares at 20.5 and 20.1 um on either side of one tie, in both orders: each reported with
    its own distance."""
    for left, right in ((20500, 20100), (20100, 20500)):
        c = tie(Case(), 0, 0)
        nsq(c, -left - 1000, 0)
        nsq(c, 1000 + right, 0)
        code, failed, lines = check_case(c, tmp_path)
        found = sorted(float(x) for x in re.findall(r"a portion ([\d.]+) um", "\n".join(lines)))
        assert code == 1 and len(found) == 2, lines
        assert abs(found[0] - 21.1) < 0.002 and abs(found[1] - 21.5) < 0.002, found


def test_lu_b_two_ties_both_orders(tmp_path):
    """An N+ square with ties on both sides, its far edge 19.9 (or 20.1) um from the near tie and the other
    tie 30 um off, in both orders: judged on the nearer tie, the distance reached its own."""
    for near, code_want in ((18900, 0), (19100, 1)):
        for mirrored in (False, True):
            left, right = (30000, near) if mirrored else (near, 30000)
            c = nsq(Case(), 0, 0)
            tie(c, -left - 1000, 0)
            tie(c, 1000 + right, 0)
            code, failed, lines = check_case(c, tmp_path)
            assert code == code_want, lines
            if code:
                dist = float(re.search(r"a portion ([\d.]+) um", "\n".join(lines)).group(1))
                assert abs(dist - 20.1) <= 0.002, lines


def test_lu_b_pass_reports_farthest(tmp_path):
    code, _, lines = check_case(lu(18900), tmp_path)
    line = next(ln for ln in lines if ": LU.b:" in ln)
    assert code == 0 and "every portion within 20 um" in line, line
    dist = float(re.search(r"the farthest ([\d.]+) um", line).group(1))
    assert abs(dist - 19.9) <= 0.002, line


def test_space_message_names_figures_and_place(tmp_path):
    r, s, w, cr = figures("M1.e")
    code, _, lines = check_case(space("M1.e", s - 10), tmp_path, "m1e")
    line = next(ln for ln in lines if ": M1.e:" in ln)
    # drawn: wide line 0 .. 0.31 um, narrow one from 0.52 um (gap 0.21), both 3 um long
    assert "Metal1 space 0.210 um (limit 0.22 um)" in line, line
    assert "over a run of 3.000 um (threshold 1 um)" in line, line
    assert "at (0.415, 1.500) um" in line, line
    r, s, w, cr = figures("M4.f")
    code, _, lines = check_case(space("M4.f", s - 10, run=cr + 10), tmp_path, "m4f")
    line = next(ln for ln in lines if ": M4.f:" in ln)
    assert "Metal4 space 0.590 um (limit 0.6 um)" in line and "over a run of 10.010 um" in line, line


def test_tm2_scope_said(tmp_path):
    code, _, lines = check_case(space("TM2.bR", nm("TM2_bR") - 10, ind="wide"), tmp_path)
    assert code == 0
    assert any("TM2.bR: judged outside the IND marker only" in ln for ln in lines), lines


def test_both_sides_place(tmp_path):
    """Neighbours at 0.21 and 0.23 um on either side, in both orders: one violation, on the 0.21 side."""
    s, w = nm("M1_e"), nm("M1_e_w")
    for mirrored, side in ((False, "left"), (True, "right")):
        code, _, lines = check_case(both_sides("M1.e", s - 10, s + 10, mirrored), tmp_path)
        found = [ln for ln in lines if ": M1.e:" in ln]
        assert len(found) == 1, lines
        x = float(re.search(r"at \((-?[\d.]+), ", found[0]).group(1))
        assert (x < 0) == (side == "left"), found


# ---------------------------------------------------------------- can't judge


def test_missing_file(tmp_path):
    code, lines = rules.check(tmp_path / "none.gds")
    assert code == 2 and "file not found" in lines[0]


def test_garbled_gds(tmp_path):
    p = tmp_path / "bad.gds"
    p.write_bytes(b"\x00\x06\x00\x02garbage, not a GDS stream" * 10)
    code, lines = rules.check(p)
    assert code == 2 and "not a readable GDS" in lines[0], lines


def test_truncated_gds(cases, tmp_path):
    good = cases["lu_near_20.1"][0].write(tmp_path / "good.gds")
    p = tmp_path / "cut.gds"
    p.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    code, lines = rules.check(p)
    assert code == 2 and "not a readable GDS" in lines[0], lines


def test_no_top_cell(tmp_path):
    p = tmp_path / "empty.gds"
    db.Layout().write(str(p))
    code, lines = rules.check(p)
    assert code == 2 and "no top cell" in lines[0], lines


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    p = tmp_path / "three.gds"
    layout.write(str(p))
    code, lines = rules.check(p)
    assert code == 2 and "none named three" in lines[0], lines


def test_cli_exit_2(tmp_path):
    code, _, lines = verdict(tmp_path / "none.gds")
    assert code == 2 and any("can't judge" in ln for ln in lines), lines


@pytest.mark.parametrize("key", ["LU_b", "M1_e_cr", "Mn_f_w", "TM2_bR"])
def test_missing_kit_rule(key, cases, tmp_path):
    """The kit's rule file without one key, under a PDK_ROOT of the test's: exit 2 naming the key."""
    src = Path(os.environ["PDK_ROOT"]) / KIT_RULES
    text = src.read_text()
    dst = tmp_path / "pdk" / KIT_RULES
    dst.parent.mkdir(parents=True)
    cut = re.sub(rf'\n\s*"{key}":\s*[^,\n]+,?', "\n", text, count=1)
    assert cut != text
    dst.write_text(cut)
    gds = cases["lu_far_19.9"][0].write(tmp_path / "a.gds")
    p = subprocess.run([sys.executable, "-m", "kimcoil.checks.rules", str(gds)], capture_output=True, text=True,
                       cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT), "PDK_ROOT": str(tmp_path / "pdk")})
    assert p.returncode == 2, p.stdout + p.stderr
    assert f"no rule {key}" in p.stderr, p.stderr


def test_missing_layers(tmp_path):
    """Layers the cell lacks are empty: no Activ leaves nothing for LU.b (said so); Activ without pSD
    is all N+ with no tie (fails); a tie without Cont is no tie (fails, the uncontacted ptap named)."""
    code, _, lines = check_case(Case().add("Metal1", (0, 0, 1000, 1000)), tmp_path)
    assert code == 0 and any("LU.b: no N+" in ln for ln in lines), lines
    code, failed, lines = check_case(nsq(Case(), 0, 0).add("Cont", (420, 420, 580, 580)), tmp_path)
    assert code == 1 and any("no contacted substrate tie" in ln for ln in lines), lines
    code, failed, lines = check_case(lu(5000).cut("Cont", (-1000, -1000, 2000, 2000)), tmp_path)
    assert code == 1 and any("without Cont" in ln for ln in lines), lines


# ---------------------------------------------------------------- the drawn NMOS pair


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """The pair built from design/ccpair_n.toml into tmp_path: (Case of its flattened layers, record)."""
    layout, top, box, text, record, d = ccpair.build(str(PAIR))
    gds, _ = _cell.write(layout, record, tmp_path_factory.mktemp("pair"))
    ly = db.Layout()
    ly.read(str(gds))
    c = Case()
    names = {v: k for k, v in LAYERS.items()}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = names.get((info.layer, info.datatype))
        if name is not None:
            c.layers[name] = db.Region(ly.top_cell().begin_shapes_rec(li)).merged()
    return gds, c, record


def _copy(c):
    out = Case()
    out.layers = {k: v.dup() for k, v in c.layers.items()}
    return out


def pair_moved(c, record, gap):
    """The pair with its ring's Activ removed and a contacted tie gap nm left of the device strip."""
    out = _copy(c)
    ring = db.Region([p for p in out.layers["Activ"].each() if p.holes()])
    out.layers["Activ"] = out.layers["Activ"] - ring
    strip = out.layers["Activ"].bbox()
    return tie(out, strip.left - gap - 1000, strip.bottom)


def pair_one_side(c, record):
    """The pair with its ring's Activ cut back to the ring's left side."""
    out = _copy(c)
    x0 = round(record["ring"]["outline_um"][0] * 1000) + round(record["ring"]["width_um"] * 1000)
    o = [round(v * 1000) for v in record["ring"]["outline_um"]]
    return out.cut("Activ", (x0, o[1] - 1000, o[2] + 1000, o[1] + round(record["ring"]["width_um"] * 1000))) \
              .cut("Activ", (x0, o[3] - round(record["ring"]["width_um"] * 1000), o[2] + 1000, o[3] + 1000)) \
              .cut("Activ", (o[2] - round(record["ring"]["width_um"] * 1000), o[1] - 1000, o[2] + 1000, o[3] + 1000))


def test_pair_as_built_passes(pair):
    gds, c, record = pair
    code, failed, lines = verdict(gds)
    assert code == 0, lines
    # hand: the farthest N+ lies midway between the ring's top and bottom inner Activ edges
    o, w = record["ring"]["outline_um"], record["ring"]["width_um"]
    hand = ((o[3] - w) - (o[1] + w)) / 2
    line = next(ln for ln in lines if ": LU.b:" in ln)
    dist = float(re.search(r"the farthest ([\d.]+) um", line).group(1))
    assert abs(dist - hand) <= 0.002, (line, hand)


def test_pair_tie_moved_fails(pair, tmp_path):
    gds, c, record = pair
    code, failed, lines = check_case(pair_moved(c, record, 20100), tmp_path, "ccpair_n")
    assert code == 1 and failed == {"LU.b"}, lines
    # hand: the strip's far top corner to the tie's upper right corner (the tie 1 um high, level with
    # the strip's bottom); the inscribed reach overstates by at most 7.5e-5 of the distance
    ring = db.Region([p for p in c.layers["Activ"].each() if p.holes()])
    strip = (c.layers["Activ"] - ring).bbox()
    hand = math.hypot(strip.width() + 20100, strip.height() - 1000) / 1000
    dist = float(re.search(r"a portion ([\d.]+) um", "\n".join(lines)).group(1))
    assert hand <= dist <= hand * (1 + 7.6e-5) + 0.001, (dist, hand)
    code, failed, lines = check_case(pair_moved(c, record, 19900), tmp_path, "ccpair_n")
    # 19.9 um from the strip's near end: its far end is 25 um on, so the script still fails
    assert code == 1 and failed == {"LU.b"}, lines


def test_pair_one_side_fails(pair, tmp_path):
    gds, c, record = pair
    code, failed, lines = check_case(pair_one_side(c, record), tmp_path, "ccpair_n")
    assert code == 1 and failed == {"LU.b"}, lines
    line = next(ln for ln in lines if ": LU.b:" in ln)
    # hand: the strip's right end less the ring's left side's inner edge (the side spans the strip's
    # height, so the nearest tie point lies straight left of the far corner)
    ring = db.Region([p for p in c.layers["Activ"].each() if p.holes()])
    strip = (c.layers["Activ"] - ring).bbox()
    hand = strip.right / 1000 - (record["ring"]["outline_um"][0] + record["ring"]["width_um"])
    dist = float(re.search(r"a portion ([\d.]+) um", line).group(1))
    assert abs(dist - hand) <= 0.002, (line, hand)


# ---------------------------------------------------------------- the kit deck


def run_deck(gds, out):
    """{rule: [(x, y) um of each marker's centre]} of the kit's deck on gds."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH: the kit deck can't run, the agreement can't be judged"
    drc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    deck = drc / "ihp-sg13g2.drc"
    assert deck.is_file(), f"{deck}: the kit's DRC deck is missing"
    report, log = out / "deck.lyrdb", out / "deck.log"
    switches = {"input": gds, "report": report, "log": log, "tables": DECK_TABLES, "topcell": "agreement",
                "threads": 1, "run_mode": "deep", "drc_json": drc / "rule_decks/sg13g2_tech_default.json",
                "no_feol": "true", "no_beol": "true", "no_forbidden": "true", "no_pin": "true",
                "no_offgrid": "true", "no_angle": "true"}
    cmd = [klayout, "-b", "-r", str(deck)]
    for k, v in switches.items():
        cmd += ["-rd", f"{k}={v}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert p.returncode == 0 and report.is_file(), f"the kit deck failed: {p.stderr[-2000:]}"
    assert "Executing rule LU.b" in log.read_text() and "Executing rule TM2.bR" in log.read_text(), \
        "the kit deck did not run LU.b and TM2.bR"
    found = {}
    for item in ET.parse(report).getroot().iter("item"):
        cat = item.findtext("category").strip("'")
        for v in item.iter("value"):
            nums = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", v.text.split(":", 1)[1])]
            xs, ys = nums[0::2], nums[1::2]
            found.setdefault(cat, []).append(((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2))
    return found


@pytest.fixture(scope="module")
def deck(cases, pair, tmp_path_factory):
    """The kit deck's failed rules for each case (and the pair's three), all cases in one layout."""
    gds, c, record = pair
    every = dict(cases)
    every["pair_as_built"] = (c, set(), set())
    every["pair_tie_moved_20.1"] = (pair_moved(c, record, 20100), {"LU.b"}, {"LU.b"})
    every["pair_one_side"] = (pair_one_side(c, record), {"LU.b"}, set())
    names = list(every)
    whole = Case()
    for i, name in enumerate(names):
        t = db.Trans(i * PITCH, 0)
        for layer, r in every[name][0].layers.items():
            whole.add(layer, *r.transformed(t).each())
    out = tmp_path_factory.mktemp("deck")
    found = run_deck(whole.write(out / "agreement.gds", "agreement"), out)
    failed = {name: set() for name in names}
    for cat, places in found.items():
        if not JUDGED.match(cat):
            continue
        for x, y in places:
            i = math.floor((x * 1000 + PITCH / 2) / PITCH)
            failed[names[i]].add(cat)
    return every, failed


def test_deck_agreement(deck, tmp_path):
    """Each case: the deck's verdict is the one listed; where it differs from the script's, the case is a
    known difference (deck passes, script fails)."""
    every, failed = deck
    wrong = []
    for name, (case, script_fails, deck_fails) in every.items():
        if failed[name] != deck_fails:
            wrong.append(f"{name}: deck fails {sorted(failed[name])}, listed {sorted(deck_fails)}")
        if script_fails != deck_fails and name not in KNOWN_DIFFERENCES:
            wrong.append(f"{name}: script {sorted(script_fails)} against deck {sorted(deck_fails)}, not listed")
    assert not wrong, "\n".join(wrong)


def test_pair_cases_script_side(deck, tmp_path):
    """The pair's cases as placed in the deck's layout, judged by the script: as listed."""
    every, _ = deck
    for name in ("pair_as_built", "pair_tie_moved_20.1", "pair_one_side"):
        case, script_fails, _ = every[name]
        code, failed, lines = check_case(case, tmp_path)
        assert failed == script_fails, (name, lines)


def test_known_differences_listed(deck):
    """Every listed difference is a case where the deck passes and the script fails."""
    every, failed = deck
    for name in KNOWN_DIFFERENCES:
        case, script_fails, deck_fails = every[name]
        assert script_fails and not deck_fails and not failed[name], name
