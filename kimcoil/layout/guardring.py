"""Guard ring around a box (architecture sec. 7, "Guard ring"; design review R19): a closed
rectangular annulus of tap diffusion with a Cont row (or a cut array) along its whole length, corner
to corner on every side, and Metal1 over it.

    ring(box, "ptap", 0.3)  ->  {"Activ": [...], "pSD": [...], "Cont": [...], "Metal1": [...]}
    ring(box, "ntap", 0.3)  ->  {"Activ": [...], "NWell": [...], "Cont": [...], "Metal1": [...]}

Boxes are (x0, y0, x1, y1) in nm on the kit's 5 nm grid, by LAYERS name (kimcoil.layout.layers).

- ptap: Activ in pSD (P+ in PWell, a substrate tie), pSD enclosing the Activ inside and out by
  max(pSD.c1, Cnt.g2 - Cnt.c).
- ntap: Activ in NWell, no pSD (N+ in NWell, an NWell tie). NWell encloses the Activ by NW.e; by
  default (well="filled") it also covers the ring's hole, where the PMOS it guards sit: an NWell
  annulus beside the devices' own well would leave a PWell slot under NW.b. well="ring" draws the
  annulus alone (its hole must then pass NW.b).
- Cont: Cnt.a square, Activ enclosure Cnt.c, at pitch Cnt.a + Cnt.b (Cnt.b1 when the array has more
  than Cnt.b1_nr rows), in as many rows across the width as fit (or `rows`); each row is a
  rectangle of cuts with one at each corner and the cuts of each side spread evenly between them, so
  no two neighbours along a row are more than 2 pitches apart (centre to centre).
- Metal1: the Activ annulus itself (M1.c is 0; each Cont sits Cnt.c inside it, past M1.c1).

Every rule value is read from the kit's rule file (kimcoil.kit.rule). kimcoil's own choices:
- the box is the guarded devices' extent on Activ, GatPoly and pSD (their implant counted);
- the default clearance from it to the ring's inner Activ edge is the largest row of
  clearance_rules(), on the grid: pSD.c1 + pSD.j = 0.03 + 0.30 = 0.33 um with the kit's values
  (the ptap's pSD kept clear of an NFET gate); NWell rules on the devices' own well are the
  caller's (an ntap ring's filled NWell covers them);
- the even spread of cuts, the filled NWell of an ntap ring.
"""

import math

from .. import KimcoilError
from ..kit import rule

GRID = 5  # nm, the kit's manufacturing grid
KINDS = ("ptap", "ntap")
WELLS = ("filled", "ring")


class RingError(KimcoilError):
    """A ring that can't be drawn as asked: the message names the argument at fault."""


def _nm(um):
    return int(round(um * 1000))


def _up(nm):
    """nm rounded up onto the grid."""
    return -(-nm // GRID) * GRID


def rules():
    """The kit's values (nm) the ring is drawn by, read from the kit's rule file."""
    r = {key: _nm(rule(key, "kimcoil.layout.guardring")) for key in (
        "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_c", "Cnt_g1", "Cnt_g2", "Act_a", "Act_b", "pSD_a", "pSD_c1", "pSD_d",
        "pSD_b", "pSD_d1", "pSD_j", "NW_a", "NW_b", "NW_e", "Gat_d")}
    r["Act_e"] = rule("Act_e", "kimcoil.layout.guardring") * 1e6   # nm^2
    r["pSD_l"] = rule("pSD_l", "kimcoil.layout.guardring") * 1e6
    r["Cnt_b1_nr"] = int(rule("Cnt_b1_nr", "kimcoil.layout.guardring"))
    return r


def clearance_rules(r=None):
    """{why: nm}: what the ring's inner Activ edge must keep from the box of the guarded devices'
    Activ, GatPoly and pSD. The default clearance is the largest, on the grid."""
    r = r or rules()
    return {
        "Act.b: Activ space to the devices' Activ": r["Act_b"],
        "Gat.d: the devices' GatPoly to Activ": r["Gat_d"],
        "pSD.c1 + pSD.j: ptap pSD inward, then to an NFET gate": _psd_enc(r) + r["pSD_j"],
        "pSD.c1 + pSD.d: ptap pSD inward, then to N+ Activ in PWell": _psd_enc(r) + r["pSD_d"],
        "pSD.d1: the PMOS pSD to the ntap's N+ Activ in NWell": r["pSD_d1"],
        "Cnt.g1 - Cnt.c: the PMOS pSD to the ntap's Cont": r["Cnt_g1"] - r["Cnt_c"],
    }


def default_clearance():
    """nm: the largest of clearance_rules(), on the grid."""
    return _up(max(clearance_rules().values()))


def _psd_enc(r):
    """pSD enclosure of the ptap Activ: pSD.c1, and enough for Cnt.g2 over each Cont."""
    return max(r["pSD_c1"], r["Cnt_g2"] - r["Cnt_c"])


def min_width(r=None):
    """nm: the narrowest ring Activ, one Cont row: Cnt.a + 2 Cnt.c."""
    r = r or rules()
    return r["Cnt_a"] + 2 * r["Cnt_c"]


def _spread(a, b, pitch):
    """Centres from a to b (both kept, on the grid) at least pitch apart, spread evenly."""
    d = b - a
    if d == 0:
        return [a]
    n = d // pitch
    if n < 1:
        return None
    out = [a + (i * d // n) // GRID * GRID for i in range(n)] + [b]
    return out


def ring(box, kind, width_um, clearance_um=None, rows=None, well="filled"):
    """{layer: [(x0, y0, x1, y1) nm]} of a guard ring around box (nm), its inner Activ edge
    clearance_um (default: default_clearance()) from the box, its Activ width_um wide."""
    if kind not in KINDS:
        raise RingError(f"guard ring kind {kind!r}: one of {', '.join(KINDS)}")
    if well not in WELLS:
        raise RingError(f"guard ring well {well!r}: one of {', '.join(WELLS)}")
    try:
        x0, y0, x1, y1 = (int(v) for v in box)
    except (TypeError, ValueError):
        raise RingError(f"guard ring box {box!r}: four integers (x0, y0, x1, y1) in nm") from None
    if list(box) != [x0, y0, x1, y1]:
        raise RingError(f"guard ring box {box!r}: four integers (x0, y0, x1, y1) in nm")
    if x1 <= x0 or y1 <= y0:
        raise RingError(f"guard ring box {box!r}: zero or negative size ({x1 - x0} x {y1 - y0} nm)")
    r = rules()
    for what, v in (("width_um", width_um), ("clearance_um", clearance_um)):
        if v is None and what == "clearance_um":
            continue
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise RingError(f"guard ring {what} = {v!r} is not a number")
        if _nm(v) % GRID or abs(_nm(v) - v * 1000) > 1e-6:
            raise RingError(f"guard ring {what} = {v} um is off the kit's {GRID} nm grid")
    w = _nm(width_um)
    if w < min_width(r):
        raise RingError(f"guard ring width_um = {width_um} um: at least Cnt.a + 2 Cnt.c = {min_width(r) / 1000:g} um")
    c = default_clearance() if clearance_um is None else _nm(clearance_um)
    if c < 0:
        raise RingError(f"guard ring clearance_um = {clearance_um} um is negative")
    for v, what in ((x0, "x0"), (y0, "y0"), (x1, "x1"), (y1, "y1")):
        if v % GRID:
            raise RingError(f"guard ring box {what} = {v} nm is off the kit's {GRID} nm grid")

    # the cut rows across the width: as many as fit, or rows
    enc, cut = r["Cnt_c"], r["Cnt_a"]
    fit = {n: cut + (r["Cnt_b1"] if n > r["Cnt_b1_nr"] else r["Cnt_b"]) for n in range(1, 1 + w // cut)}
    fits = [n for n, p in fit.items() if n * cut + (n - 1) * (p - cut) + 2 * enc <= w]
    if rows is None:
        rows = max(fits)
    elif isinstance(rows, bool) or not isinstance(rows, int) or rows not in fits:
        raise RingError(f"guard ring rows = {rows!r}: 1 to {max(fits)} Cont rows fit in {w / 1000:g} um")
    pitch = fit[rows]

    ix0, iy0, ix1, iy1 = x0 - c, y0 - c, x1 + c, y1 + c     # the ring's hole (inner Activ edge)
    ox0, oy0, ox1, oy1 = ix0 - w, iy0 - w, ix1 + w, iy1 + w  # its outer Activ edge
    hx, hy = ix1 - ix0, iy1 - iy0
    if hx * hy < r["Act_e"]:
        raise RingError(f"guard ring around {box}: its hole of {hx * hy / 1e6:g} um^2 is under Act.e "
                        f"({r['Act_e'] / 1e6:g} um^2): a larger clearance_um")
    if kind == "ptap":
        e = _psd_enc(r)
        if min(hx, hy) - 2 * e < r["pSD_b"] or (hx - 2 * e) * (hy - 2 * e) < r["pSD_l"]:
            raise RingError(f"guard ring around {box}: the pSD annulus's hole is under pSD.b "
                            f"({r['pSD_b'] / 1000:g} um) "
                            f"or pSD.l ({r['pSD_l'] / 1e6:g} um^2): a larger clearance_um")
    sides = [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]
    out = {"Activ": list(sides), "Metal1": list(sides), "Cont": []}

    # cut rows: row k's lower-left cut corner offset from the outer edge, the array centred in the width
    span = rows * cut + (rows - 1) * (pitch - cut)
    first = ((w - span) // 2) // GRID * GRID
    for k in range(rows):
        off = first + k * pitch
        ax0, ay0, ax1, ay1 = ox0 + off, oy0 + off, ox1 - off - cut, oy1 - off - cut  # corner cuts' lower-left
        xs, ys = _spread(ax0, ax1, pitch), _spread(ay0, ay1, pitch)
        if xs is None or ys is None:
            raise RingError(f"guard ring around {box}: Cont row {k + 1} of {rows} has sides too short for two cuts "
                            f"at the kit's pitch ({pitch / 1000:g} um): draw fewer rows or a larger box")
        pts = {(x, ay0) for x in xs} | {(x, ay1) for x in xs} | {(ax0, y) for y in ys} | {(ax1, y) for y in ys}
        out["Cont"] += [(x, y, x + cut, y + cut) for x, y in sorted(pts)]

    if kind == "ptap":
        e = _psd_enc(r)
        out["pSD"] = [(ox0 - e, oy0 - e, ox1 + e, iy0 + e), (ox0 - e, iy1 - e, ox1 + e, oy1 + e),
                      (ox0 - e, iy0 + e, ix0 + e, iy1 - e), (ix1 - e, iy0 + e, ox1 + e, iy1 - e)]
    else:
        e = r["NW_e"]
        if well == "filled":
            out["NWell"] = [(ox0 - e, oy0 - e, ox1 + e, oy1 + e)]
        else:
            if min(ix1 - ix0, iy1 - iy0) - 2 * e < r["NW_b"]:
                raise RingError(f"guard ring around {box}: an NWell annulus leaves a hole under NW.b "
                                f"({r['NW_b'] / 1000:g} um); use well='filled' or a larger clearance")
            out["NWell"] = [(ox0 - e, oy0 - e, ox1 + e, iy0 + e), (ox0 - e, iy1 - e, ox1 + e, oy1 + e),
                            (ox0 - e, iy0 + e, ix0 + e, iy1 - e), (ix1 - e, iy0 + e, ox1 + e, iy1 - e)]
    return out


def outline(shapes):
    """(x0, y0, x1, y1) nm: the extent of a ring's shapes on every layer."""
    boxes = [b for layer in shapes.values() for b in layer]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
