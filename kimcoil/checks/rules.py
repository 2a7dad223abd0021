"""kimcoil's own rule script: two of the kit's rules measured on a built cell with KLayout region
operations, apart from the kit deck (architecture sec. 7, "Own rule script"; design review R18):

    python -m kimcoil.checks.rules build/gds/CELL.gds

Exit 0: every rule passes (a line per rule says what was judged; a note line says TM2.bR's scope,
on a fail too). Exit 1: a line per violation naming the cell, the rule, the figure reached against the limit
and the place. Exit 2: can't judge: the file missing or not a readable GDS, no top cell (or several,
none named as the file), a kit rule missing from the kit's rule file, the file's grid too coarse for
a rule's figure.

Every figure is read from the kit's rule file (kimcoil.kit.rule: LU_b; M1_e, M1_e_w, M1_e_cr, M1_f,
M1_f_w, M1_f_cr; Mn_e, ...; TM2_bR, TM2_bR_w, TM2_bR_cr), never typed in. The top cell is judged
flattened, datatype 0 of each layer (the deck's drawing layers); a layer the cell lacks is empty.

LU.b (every portion of N+ within LU_b of a substrate tie), the rule's words:
- in PWell as the kit deck derives it: not NWell, not PWell.block, not the DigiSub edge;
- N+ = Activ not pSD, not nSD.block, in PWell (the kit's transistors draw no nSD; N+ is what pSD
  and nSD.block leave); the gate's Activ is part of it, as in the deck;
- tie = Activ in pSD in PWell, a merged piece that holds at least one whole Cont (contacted);
- each merged N+ area passes when no portion of it lies farther than LU_b from a tie: N+ less the
  ties grown by LU_b (Minkowski sum with a 256-gon inscribed in the LU_b circle, Euclidean within
  1.5 nm, erring toward a fail) must be empty. A failing area is reported with the distance
  reached (bisection on the grown distance to 1 nm; it may overstate by 7.5e-5 of itself, the
  256-gon's shortfall) and the place of its farthest portion.
- known differences from the kit deck's LU.b, each a case where the deck passes and the script
  fails: the deck passes an N+ area of which any portion is within LU_b (it selects N+ pieces not
  interacting the grown tie); it counts a ptap without Cont as a tie; it grows the tie in 0.5 um
  octagonal steps, so off the axes and diagonals its reach exceeds LU_b (up to LU_b / cos 22.5 deg).

Wide-line space (M1.e, M1.f on Metal1; M2.e .. M5.e, M2.f .. M5.f on Metal2 to Metal5; TM2.bR on
TopMetal2), as the kit deck measures them:
- wide: the layer opened by half the rule's width (shrunk by w/2, grown back by w/2), i.e. the
  parts wider than w across; a line exactly w wide is not wide;
- a violation: an edge of the layer facing an edge of the wide part at less than the space
  (Euclidean, the deck's default), the two edges' projections on each other overlapping by more
  than the run (the deck's projection_limits(run + 0.001 um)); a space equal to the limit passes,
  a run equal to the threshold passes;
- unlike the deck, no shielding: the deck's default shielding lets a wide line's own edge hide it
  from another wide line beside it, so two wide lines closer than the space pass the deck; the
  script fails them, as the rule's words ("at least one line is wider") say: a known difference;
- TM2.bR is a recommended rule and the kit deck takes its wide lines from TopMetal2 outside the IND
  marker only; the script takes the same scope and says so (the neighbour may be any TopMetal2):
  inside the marker the spiral's own turn space is held by TM2.b alone.
"""

from __future__ import annotations

import dataclasses
import math
import sys

import klayout.db as db

from .. import KimcoilError
from ..kit import rule
from ..layout.layers import LAYERS
from . import failed, gds_main, top_cell

WHO = "kimcoil.checks.rules"
READ = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub", "Cont",
        "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2", "IND"]
CIRCLE_POINTS = 256   # the LU.b reach: a 256-gon inscribed in the circle (short by R (1 - cos(pi/256)))
TM2_SCOPE = ("note: TM2.bR: judged outside the IND marker only (the kit deck's scope for this recommended "
             "rule): wide TopMetal2 outside IND, its neighbour any TopMetal2")


class CheckInputError(KimcoilError):
    """The check can't judge the input: exit 2."""


@dataclasses.dataclass(frozen=True)
class SpaceRule:
    name: str          # as the kit deck names its output: M1.e, M3.f, TM2.bR
    layer: str
    key: str           # the kit's rule key; key_w and key_cr its width and run
    outside: str = ""  # a marker layer the wide line must lie outside (TM2.bR: IND)


SPACE_RULES = ([SpaceRule("M1.e", "Metal1", "M1_e"), SpaceRule("M1.f", "Metal1", "M1_f")]
               + [SpaceRule(f"M{n}.{x}", f"Metal{n}", f"Mn_{x}") for n in (2, 3, 4, 5) for x in ("e", "f")]
               + [SpaceRule("TM2.bR", "TopMetal2", "TM2_bR", outside="IND")])


@dataclasses.dataclass
class Drawing:
    cell: str
    dbu: float
    layers: dict    # name -> merged Region


def read(gds):
    """The top cell's layers; CheckInputError if the file can't be judged."""
    layout, cell = top_cell(gds, CheckInputError)
    layers = {}
    for name in READ:
        index = layout.find_layer(*LAYERS[name])
        layers[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return Drawing(cell.name, layout.dbu, layers)


def _grid(d, key, value_um, factor=1.0):
    """A kit figure (um) x factor in the file's database units; CheckInputError if off its grid."""
    x = value_um * factor / d.dbu
    n = round(x)
    if abs(x - n) > 1e-6:
        raise CheckInputError(f"{d.cell}: the kit's {key} ({value_um:g} um{f' x {factor:g}' if factor != 1 else ''}) "
                              f"is not on the file's {d.dbu * 1000:g} nm grid")
    return n


def _um(v, dbu):
    return f"{v * dbu:.3f}"


def _um_box(box, dbu):
    return f"x {box.left * dbu:.3f}..{box.right * dbu:.3f}, y {box.bottom * dbu:.3f}..{box.top * dbu:.3f} um"


def _um_point(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f}) um"


# ---------------------------------------------------------------- LU.b


def pwell(d):
    """What the kit deck's pwell removes from the layout: NWell, PWell.block, the 1-dbu DigiSub edge."""
    dig = d.layers["DigiSub"]
    gap = dig - dig.sized(-1)
    return (d.layers["NWell"] + d.layers["PWell.block"] + gap).merged()


def nplus(d):
    """N+ in PWell: Activ not pSD, not nSD.block, outside NWell and PWell.block (the deck's nact_fet)."""
    L = d.layers
    return (L["Activ"] - L["pSD"] - L["nSD.block"] - pwell(d)).merged()


def ptap(d):
    """P+ in PWell: Activ in pSD, outside NWell and PWell.block (the deck's ptap)."""
    L = d.layers
    return ((L["Activ"] & L["pSD"]) - pwell(d)).merged()


def ties(d):
    """The contacted substrate ties: ptap pieces holding a whole Cont; and the uncontacted rest."""
    p = ptap(d)
    contacted = p.covering(d.layers["Cont"])
    return contacted, p - contacted


def _circle(r):
    n = CIRCLE_POINTS
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / n)), round(r * math.sin(2 * math.pi * k / n)))
                       for k in range(n)])


def reach(tie, r):
    """The tie grown by r dbu (Minkowski sum with the inscribed 256-gon): the tie and each edge's capsule."""
    if r <= 0:
        return tie.dup()
    circle = _circle(r)
    out = db.Region()
    for e in tie.edges().each():
        out.insert(circle.minkowski_sum(e, False))
    return (out + tie).merged()


def farthest(area, tie, lo, hi):
    """(distance, point): the largest grown distance in [lo, hi) (dbu, to 1 dbu) that still leaves part of
    area outside the grown tie, and that part's centre; area must stick out at lo and not at hi."""
    left = area - reach(tie, lo)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        rest = area - reach(tie, mid)
        if rest.is_empty():
            hi = mid
        else:
            lo, left = mid, rest
    c = left.bbox().center()
    return lo, (c.x, c.y)


def lu_b(d):
    """(findings, notes) of LU.b."""
    limit_um = rule("LU_b", WHO)
    limit = _grid(d, "LU_b", limit_um)
    n = nplus(d)
    tie, bare = ties(d)
    if n.is_empty():
        return [], ["LU.b: no N+ (Activ not pSD, not nSD.block) in PWell: nothing to judge"]
    areas = sorted(n.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    bare_note = (f" ({bare.count()} ptap piece{'s' if bare.count() != 1 else ''} without Cont at "
                 f"{_um_box(bare.bbox(), d.dbu)} not counted as tie)") if not bare.is_empty() else ""
    if tie.is_empty():
        return ([f"LU.b: N+ area at {_um_box(p.bbox(), d.dbu)}: no contacted substrate tie (Activ in pSD in "
                 f"PWell, holding a Cont) in the cell{bare_note}; limit {limit_um:g} um" for p in areas], [])
    grown = reach(tie, limit)
    span = n.bbox() + tie.bbox()
    far = 2 * (span.width() + span.height()) + 2   # no point of N+ is farther than this from a tie
    findings = []
    for p in areas:
        a = db.Region(p)
        if (a - grown).is_empty():
            continue
        dist, (x, y) = farthest(a, tie, limit, far)
        findings.append(f"LU.b: N+ area at {_um_box(p.bbox(), d.dbu)}: a portion {_um(dist, d.dbu)} um from "
                        f"the nearest contacted substrate tie (limit {limit_um:g} um), at {_um_point(x, y, d.dbu)}"
                        f"{bare_note}")
    if findings:
        return findings, []
    dist, (x, y) = farthest(n, tie, 0, limit + 1)
    return [], [f"LU.b: {len(areas)} N+ area{'s' if len(areas) != 1 else ''}, every portion within "
                f"{limit_um:g} um of a contacted substrate tie; the farthest {_um(dist, d.dbu)} um, at "
                f"{_um_point(x, y, d.dbu)}{bare_note}"]


# ---------------------------------------------------------------- wide-line space


def _run(e1, e2):
    """Length over which e1 and e2 project onto each other (along e1), dbu."""
    dx, dy = e1.dx(), e1.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length

    def t(p):
        return (p.x - e1.p1.x) * ux + (p.y - e1.p1.y) * uy
    a0, a1 = 0.0, length
    b0, b1 = sorted((t(e2.p1), t(e2.p2)))
    return max(0.0, min(a1, b1) - max(a0, b0))


def _middle(e1, e2):
    """The middle of the two edges' facing stretch: the mean of the midpoints of each edge's part that
    projects onto the other."""
    pts = []
    for a, b in ((e1, e2), (e2, e1)):
        dx, dy = a.dx(), a.dy()
        length = math.hypot(dx, dy)
        ux, uy = dx / length, dy / length
        ts = sorted(((p.x - a.p1.x) * ux + (p.y - a.p1.y) * uy) for p in (b.p1, b.p2))
        lo, hi = max(0.0, ts[0]), min(length, ts[1])
        m = (lo + hi) / 2
        pts.append((a.p1.x + ux * m, a.p1.y + uy * m))
    return (pts[0][0] + pts[1][0]) / 2, (pts[0][1] + pts[1][1]) / 2


def _key(e):
    a, b = (e.p1.x, e.p1.y), (e.p2.x, e.p2.y)
    return min(a, b), max(a, b)


def space_rule(d, r):
    """(findings, note) of one wide-line space rule."""
    space_um, w_um, cr_um = rule(r.key, WHO), rule(f"{r.key}_w", WHO), rule(f"{r.key}_cr", WHO)
    space = _grid(d, r.key, space_um)
    half = _grid(d, f"{r.key}_w", w_um, 0.5)
    run = _grid(d, f"{r.key}_cr", cr_um)
    metal = d.layers[r.layer]
    base = metal - d.layers[r.outside] if r.outside else metal
    wide = base.sized(-half).sized(half).merged()
    scope = f" outside {r.outside}" if r.outside else ""
    what = (f"{r.name}: {space_um:g} um beside a {r.layer} line wider than {w_um:g} um{scope} over a run "
            f"above {cr_um:g} um")
    if wide.is_empty():
        return [], f"{what}: no {r.layer} wider than {w_um:g} um{scope}"
    pairs = metal.separation_check(wide, space, True, db.Metrics.Euclidian, None, run + 1, None, False)
    seen, findings = set(), []
    for ep in sorted(pairs.each(), key=lambda ep: (ep.bbox().left, ep.bbox().bottom, ep.bbox().right,
                                                    ep.bbox().top)):
        k = frozenset((_key(ep.first), _key(ep.second)))
        if k in seen:
            continue
        seen.add(k)
        x, y = _middle(ep.first, ep.second)
        length = _um(_run(ep.first, ep.second), d.dbu)
        findings.append(f"{r.name}: {r.layer} space {_um(ep.distance(), d.dbu)} um (limit {space_um:g} um) beside "
                        f"a line wider than {w_um:g} um{scope}, over a run of {length} um "
                        f"(threshold {cr_um:g} um), at {_um_point(x, y, d.dbu)}")
    if findings:
        return findings, ""
    return [], f"{what}: {wide.count()} wide piece{'s' if wide.count() != 1 else ''}, none closer than the limit"


# ---------------------------------------------------------------- command


def judge(d):
    """(findings, notes)."""
    findings, notes = lu_b(d)
    for r in SPACE_RULES:
        f, note = space_rule(d, r)
        findings += f
        if note:
            notes.append(note)
    return findings, notes


def check(gds):
    """(exit code, lines to print)."""
    try:
        d = read(gds)
        findings, notes = judge(d)
    except KimcoilError as err:
        return 2, [f"rules: can't judge: {err}"]
    if findings:
        return 1, failed("rules", d.cell, findings, "violation") + [f"rules: {d.cell}: {TM2_SCOPE}"]
    return 0, [f"rules: {d.cell}: pass: {n}" for n in notes] + [f"rules: {d.cell}: {TM2_SCOPE}"]


def main(argv=None):
    return gds_main(sys.argv[1:] if argv is None else argv, WHO, check)


if __name__ == "__main__":
    sys.exit(main())
