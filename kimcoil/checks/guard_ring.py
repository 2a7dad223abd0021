"""Guard-ring check: each kind of transistor in a cell sits inside one closed guard ring of its tap,
with Metal1 over it and Cont along its whole length.

    python -m kimcoil.checks.guard_ring build/gds/CELL.gds

Exit 0: every group passes, or the cell has no transistor (nothing to anchor a ring on; said so);
a pass line never holds the words "guard ring", which the fault guard_ring_removed looks for.
Exit 1: a group fails; each line names the cell, the ring (its kind and place) and where it breaks,
and says "guard ring". Exit 2: the check can't judge: the file missing or unreadable, no top cell
or several with none named as the file, a gate it can't tell NMOS from PMOS.
Architecture sec. 7 ("Guard ring"), design review R19.

It judges the drawing of the top cell (flattened), datatype 0 of each layer; a layer the cell
lacks is read as empty (judged as absent).

- Devices: each merged piece of GatPoly and Activ is a gate. NMOS: the gate outside NWell and
  outside pSD. PMOS: the gate inside NWell and inside pSD. Any other gate (across a well or implant
  edge, an n-type gate in NWell, a p-type gate in PWell) can't be judged: exit 2.
- Group: all the NMOS of the cell, all the PMOS of the cell; each group is judged alone.
- Tap layers as the kit derives its ties (the LU rules' pSD-PWell tie and nSD-NWell tie):
  ptap = (Activ - GatPoly) & pSD - NWell; ntap = (Activ - GatPoly) & NWell - pSD. NMOS need ptap,
  PMOS ntap.
- Ring: a merged polygon of the group's tap layer whose holes hold every gate of the group. It is
  whole when (a) a merged Metal1 polygon touching it also holds every gate in its holes, and
  (b) its Cont cuts (inside the ring's tap and inside that Metal1) leave no stretch of the ring
  longer than MAX_STRETCH without a cut: the cuts grown by MAX_STRETCH / 2, cut with the ring,
  must again hold every gate in the holes of one polygon. Straps (tap or Metal1 joining the ring
  from inside or outside) are part of the merged polygons and hold no gate: they do not count
  against the ring; a cut array across the width is several cuts, each in the ring.
- A group passes when one of its rings is whole (so the verdict does not depend on the order in
  which rings are drawn); when none is, each ring's faults are listed. A ring removed, a tap broken
  by a gap in Activ, a notch in pSD (N+ there) or in NWell, or a ring of the other tap kind leaves
  the group with no ring: it fails with where the nearest tap is open.
"""

import dataclasses
import sys

import klayout.db as db

from .. import KimcoilError
from ..kit import rule
from ..layout.layers import LAYERS
from . import SHOW, failed, gds_main, top_cell

READ = {name: LAYERS[name] for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1")}
# The stretch figure: 2 x the kit's Cont pitch (Cnt.a + Cnt.b), read from the kit's rule file; the
# factor 2 is kimcoil's choice (kimcoil.layout.guardring spreads its cuts under 2 pitches apart,
# centre to centre, so its widest stretch is 2 pitches less Cnt.a).
STRETCH_PITCHES = 2
BRIDGE_MAX_UM = 20.0  # um: how wide an opening the check looks for to say where a ring is open


class CheckInputError(KimcoilError):
    """The check can't judge the input: exit 2."""


def max_stretch_nm():
    """nm: the longest stretch of ring allowed without a Cont, STRETCH_PITCHES x (Cnt.a + Cnt.b)."""
    pitch = round(1000 * (rule("Cnt_a", "kimcoil.checks.guard_ring") + rule("Cnt_b", "kimcoil.checks.guard_ring")))
    return STRETCH_PITCHES * pitch


@dataclasses.dataclass
class Drawing:
    cell: str
    dbu: float
    layers: dict    # name -> merged Region
    layout: db.Layout = None


def read(gds):
    """The top cell's layers; CheckInputError if the file can't be judged."""
    layout, cell = top_cell(gds, CheckInputError)
    layers = {}
    for name, ld in READ.items():
        index = layout.find_layer(*ld)
        layers[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return Drawing(cell.name, layout.dbu, layers, layout)


# ---------------------------------------------------------------- geometry


def _um_box(box, dbu):
    return f"x {box.left * dbu:.3f}..{box.right * dbu:.3f}, y {box.bottom * dbu:.3f}..{box.top * dbu:.3f} um"


def _holes(poly):
    """Region of the holes of one polygon."""
    r = db.Region()
    for n in range(poly.holes()):
        r.insert(db.Polygon(list(poly.each_point_hole(n))))
    return r


def _holds(poly, gates):
    """Whether every gate lies inside a hole of poly."""
    return (gates - _holes(poly)).is_empty()


def _rings(region, gates):
    """The polygons of region whose holes hold every gate, in a fixed order (lower left first)."""
    found = [p for p in region.each() if p.holes() and _holds(p, gates)]
    return sorted(found, key=lambda p: (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top, p.area()))


def _where_open(pieces, gates, dbu):
    """Where pieces (a Region) would close around the gates: the openings (a Region) that the smallest
    closing (grow then shrink by d, d doubling from 1 dbu up to BRIDGE_MAX_UM / 2) fills to make one
    polygon hold every gate; None if none does."""
    d = 1
    limit = round(BRIDGE_MAX_UM / 2 / dbu)
    while d <= limit:
        closed = pieces.sized(d).sized(-d).merged()
        rings = _rings(closed, gates)
        if rings:
            return (db.Region(rings[0]) - pieces).merged()
        d *= 2
    return None


def _cause(box_region, layers, kind):
    """What the derived tap lacks over an opening: the layers at fault."""
    out = []
    act = layers["Activ"] - layers["GatPoly"]
    if (box_region - act).area() > 0:
        out.append("no Activ" if (box_region & layers["Activ"]).is_empty() else
                   "GatPoly across the Activ" if not (box_region & layers["GatPoly"]).is_empty() else
                   "Activ partly missing")
    if kind == "ptap":
        if (box_region - layers["pSD"]).area() > 0:
            out.append("no pSD (N+ there)")
        if not (box_region & layers["NWell"]).is_empty():
            out.append("NWell over it")
    else:
        if (box_region - layers["NWell"]).area() > 0:
            out.append("no NWell (a notch in the well)")
        if not (box_region & layers["pSD"]).is_empty():
            out.append("pSD over it (P+ there)")
    return ", ".join(out) or "the tap is narrower there"


def _openings(opened, dbu, what):
    """Lines for the pieces of an opening Region, largest first."""
    pieces = sorted(opened.each(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
    return [f"{what} at {_um_box(p.bbox(), dbu)}" for p in pieces[:3]]


# ---------------------------------------------------------------- judging


def devices(d):
    """{"NMOS": Region, "PMOS": Region} of gates; CheckInputError for a gate of neither kind."""
    lay = d.layers
    gates = (lay["GatPoly"] & lay["Activ"]).merged()
    nwell, psd = lay["NWell"], lay["pSD"]
    n_gates, p_gates = db.Region(), db.Region()
    for g in gates.each():
        r = db.Region(g)
        in_nw, out_nw = (r - nwell).is_empty(), (r & nwell).is_empty()
        in_p, out_p = (r - psd).is_empty(), (r & psd).is_empty()
        if out_nw and out_p:
            n_gates.insert(g)
        elif in_nw and in_p:
            p_gates.insert(g)
        else:
            well = "inside NWell" if in_nw else "outside NWell" if out_nw else "across the NWell edge"
            imp = "under pSD" if in_p else "outside pSD" if out_p else "across the pSD edge"
            raise CheckInputError(f"{d.cell}: a gate (GatPoly over Activ) at {_um_box(g.bbox(), d.dbu)} lies {well} "
                                  f"and {imp}: neither NMOS (outside NWell and pSD) nor PMOS (inside both); "
                                  "can't tell which guard ring it needs")
    return {"NMOS": n_gates, "PMOS": p_gates}


def tap(d, kind):
    lay = d.layers
    act = lay["Activ"] - lay["GatPoly"]
    if kind == "ptap":
        return ((act & lay["pSD"]) - lay["NWell"]).merged()
    return ((act & lay["NWell"]) - lay["pSD"]).merged()


def _along(piece, R):
    """The length along the ring of a piece of it: its area over the ring's mean width, taken as
    2 area / perimeter of the ring (exact for a rectangular annulus: the perimeter is the outer and
    inner edges, each about the length along it)."""
    width = 2 * R.area() / R.perimeter()
    return piece.area() / width


def judge_ring(d, ring, gates, stretch):
    """Faults (list of str) of one tap ring (a polygon holding the gates)."""
    dbu = d.dbu
    R = db.Region(ring)
    faults = []
    metal = [m for m in d.layers["Metal1"].each() if not (db.Region(m) & R).is_empty()]
    closed = [m for m in metal if m.holes() and _holds(m, gates)]
    if not closed:
        pieces = db.Region()
        for m in metal:
            pieces.insert(m)
        if pieces.is_empty():
            faults.append("no Metal1 over it")
        else:
            opened = _where_open(pieces.merged(), gates, dbu)
            if opened is None:
                faults.append(f"its Metal1 does not close around the devices (no opening under {BRIDGE_MAX_UM:g} um "
                              f"would close it); Metal1 over it spans {_um_box(pieces.bbox(), dbu)}")
            else:
                faults += [f"its Metal1 is open: {o}" for o in _openings(opened, dbu, "a gap in Metal1")]
        m_region = pieces
    else:
        m_region = db.Region()
        for m in closed:
            m_region.insert(m)
    cuts = d.layers["Cont"].inside(R).inside(m_region)
    reach = (cuts.sized(stretch // 2) & R).merged()
    if not _rings(reach, gates):
        uncovered = (R - reach).merged()
        where = []
        for p in sorted(uncovered.each(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom)):
            if not _rings((R - db.Region(p)).merged(), gates):
                b = p.bbox()
                where.append(f"a stretch of about {(_along(p, R) + stretch) * dbu:.3f} um without Cont "
                             f"at {_um_box(b, dbu)}")
        if cuts.is_empty():
            where = ["no Cont in it under its Metal1"]
        elif not where:
            where = [f"stretches without Cont (none alone opens it) at {_um_box(uncovered.bbox(), dbu)}"]
        faults += [f"Cont not along its whole length (limit {stretch * dbu:.3f} um without Cont): {w}"
                   for w in where[:SHOW]]
    return faults


def judge(d):
    """(findings, notes): findings are failure lines, notes say what was judged."""
    groups = devices(d)
    stretch = round(max_stretch_nm() * 1e-3 / d.dbu)  # in the file's database units
    findings, notes = [], []
    for kind, want in (("NMOS", "ptap"), ("PMOS", "ntap")):
        gates = groups[kind]
        n = gates.count()
        if not n:
            continue
        where = _um_box(gates.bbox(), d.dbu)
        T = tap(d, want)
        rings = _rings(T, gates)
        head = f"{want} guard ring around the {n} {kind} gate{'s' if n != 1 else ''} at {where}"
        if not rings:
            findings += [f"{head}: " + f for f in _no_ring(d, T, gates, want)]
            continue
        report = []
        for ring in rings:
            faults = judge_ring(d, ring, gates, stretch)
            name = f"{want} guard ring at {_um_box(ring.bbox(), d.dbu)}"
            if not faults:
                # a pass line never says "guard ring": signoff's fault guard_ring_removed looks for the words
                notes.append(f"{kind}: {n} gate{'s' if n != 1 else ''} inside the {want} ring at "
                             f"{_um_box(ring.bbox(), d.dbu)}: tap, Metal1 and Cont closed")
                break
            report += [f"{head}: the {name}: {f}" for f in faults]
        else:
            findings += report
    return findings, notes


def _no_ring(d, T, gates, want):
    """Lines for a group whose tap holds no ring around it."""
    dbu = d.dbu
    derived = ("Activ and pSD, not NWell" if want == "ptap" else "Activ in NWell, not pSD")
    if T.is_empty():
        other = tap(d, "ntap" if want == "ptap" else "ptap")
        kind = "ntap" if want == "ptap" else "ptap"
        extra = f"; the cell's {kind} is of the other kind" if not other.is_empty() else ""
        return [f"absent: devices found, no {want} ({derived}) in the cell{extra}"]
    closed = sorted((p for p in T.each() if p.holes() and not (gates & _holes(p)).is_empty()),
                    key=lambda p: (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
    if closed:
        lines = []
        for p in closed:
            outside = gates - _holes(p)
            lines.append(f"the {want} ring at {_um_box(p.bbox(), dbu)} does not hold "
                         f"{outside.count()} of them, at {_um_box(outside.bbox(), dbu)}")
        return lines
    opened = _where_open(T, gates, dbu)
    if opened is None:
        other = tap(d, "ntap" if want == "ptap" else "ptap")
        extra = ""
        if _rings(other, gates):
            extra = f"; a {'ntap' if want == 'ptap' else 'ptap'} ring of the other kind surrounds them"
        return [f"absent: no {want} ({derived}) closes around them{extra}"]
    out = []
    for p in sorted(opened.each(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))[:3]:
        out.append(f"open: the derived {want} ({derived}) is broken at {_um_box(p.bbox(), dbu)} "
                   f"({_cause(db.Region(p), d.layers, want)})")
    return out


# ---------------------------------------------------------------- command


def check(gds):
    """(exit code, lines to print)."""
    try:
        d = read(gds)
        findings, notes = judge(d)
    except KimcoilError as err:   # CheckInputError among them
        return 2, [f"guard_ring: can't judge: {err}"]
    if findings:
        return 1, failed("guard_ring", d.cell, findings, "guard ring fault")
    if not notes:
        return 0, [f"guard_ring: {d.cell}: pass: no transistor (GatPoly over Activ) in the cell: no ring "
                   "to anchor, nothing judged"]
    return 0, [f"guard_ring: {d.cell}: pass: {note}" for note in notes]


def main(argv=None):
    return gds_main(sys.argv[1:] if argv is None else argv, "kimcoil.checks.guard_ring", check)


if __name__ == "__main__":
    sys.exit(main())
