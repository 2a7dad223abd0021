"""The centre tap's parasitics as lumped figures, for the choice between the symmetric spiral with
a centre tap (kit device inductor3) and without (inductor2).

    elements(spiral, stack, ground, cap="typ", margin_um=None) -> dict

spiral: a kimcoil.geometry.SymmetricSpiral (nm). Its tap's conductors are spiral.tap, {layer:
[boxes]} (doc/spirals.rst sec. 3: N <= 2 a TopMetal2 lead, route "direct"; N >= 3 the TopMetal2
lead, a TopMetal1 landing under the LA and LB leads, the Metal5 underpass and a TopMetal1 landing
at the tap point, route "underpass"); the path is the rest of spiral.polygons() (the turns, the
crossings, the leads and the LA and LB port pads), its centre lines spiral.segments(). A spiral
without a tap (tap_route "none") gives zeros. Figures in F:

C_LC_B   the tap's conductors to the ground: the shield's Metal1 (ground "Metal1") where the shield
         lies, the silicon's surface elsewhere and everywhere for ground None. Per conductor: the
         part of its footprint that no conductor below it covers (tap or path; a tap box's overlap
         with a path shape of its own layer is path), as a strip w wide, times the C per length of
         kimcoil.shunt.strip_c (plate and both edges' fringe, 2-D, over the ground) for its length
         over the shield and strip_c over the silicon for the rest. The shield is the octagon of
         apothem d_out/2 + margin_um (the layout's [shield] margin_um); margin_um None: the whole
         tap over `ground`. Ends of strips, and the shield's slots, not counted (the shield as a
         plane, as kimcoil.shunt takes it).
C_LC_LA  the tap's coupling to the path's first half (path position u < L/2 from LA, L the path's
C_LC_LB  length) and to its second half, each lumped at full weight to the port of its half: the
         split that kimcoil.pex's couple copy gives Magic (the path opened at the tap point). Parts:
         - plate overlaps: a tap box under or over a path shape of another layer, less whatever
           conductor lies on a layer between, times stack.cap_per_area of the two layers (series
           dielectric slices, kimcoil.stack) and model.cap_factor at the cap corner; plate only;
         - side couplings: a tap box beside a path shape of its own layer, edges parallel and at
           most SIDE_GAP_S turn spacings apart (the LC lead beside the LA and LB leads, s apart;
           the lower landing's edge s above the LA and LB pads), the facing length times -K[a, b]
           per length of kimcoil.shunt.pair_coupling (two strips w wide, that gap apart, over the
           ground there).
         Each part's half is that of the path segment nearest its centre; the part's u / L is
         given, so a caller may weight it (in differential drive a piece at u carries the voltage
         1 - 2 u / L of LA's, so the couplings near the tap point carry little current).
         Within the opening zone (the tap point +- (w/2 + s), where the tap's landing is joined to
         the ring by cuts) no C is counted: there the tap and the path are one conductor.

Not counted: diagonal couplings between layers beside each other (the LC lead's TopMetal2 beside
the LA and LB pads' TopMetal1 below the leads' via), and the fringe of the plate overlaps. The
second computation is Magic's capacitance of kimcoil.pex's copies (tests/test_tap.py).
"""

from __future__ import annotations

import math

from . import KimcoilError

GROUNDS = (None, "Metal1")
CAPS = ("typ", "bcs", "wcs")
SIDE_GAP_S = 1.5  # side couplings counted where edges face at most this many turn spacings apart
_NM = 1e-3  # um per nm

METHOD = ("C_LC_B: kimcoil.shunt.strip_c (plate and fringe over the ground, 2-D) per um times each tap "
          "conductor's exposed length, over the shield's octagon or the silicon; C_LC_LA, C_LC_LB: plate "
          "overlaps (area x kimcoil.stack cap_per_area x model.cap_factor) and side couplings "
          "(kimcoil.shunt.pair_coupling per um x facing length), each lumped at full weight to the port "
          "of the path half nearest it; nothing inside the opening zone at the tap point")


class TapError(KimcoilError):
    """Input that kimcoil.tap refuses: not a SymmetricSpiral, an unknown ground or cap corner."""


def _zero(ground, route, cap):
    return {"C_LC_B": 0.0, "C_LC_LA": 0.0, "C_LC_LB": 0.0, "ground": ground, "cap": cap, "route": route,
            "parts": {"C_LC_B": [], "C_LC_LA": [], "C_LC_LB": []}, "method": METHOD}


def _octagon(apothem_nm: float):
    import klayout.db as db

    a, b = apothem_nm, apothem_nm * math.tan(math.pi / 8)
    pts = [(-b, -a), (b, -a), (a, -b), (a, b), (b, a), (-b, a), (-a, b), (-a, -b)]
    return db.Region(db.Polygon([db.Point(round(x), round(y)) for x, y in pts]))


def _path_shapes(spiral) -> dict:
    """{layer: [klayout Polygon]} of the path: spiral.polygons() less the tap's boxes."""
    import klayout.db as db

    tap = {(layer, tuple(map(tuple, [(b[0], b[1]), (b[2], b[1]), (b[2], b[3]), (b[0], b[3])])))
           for layer, boxes in spiral.tap.items() for b in boxes}
    out = {}
    for layer, polys in spiral.polygons().items():
        for pts in polys:
            if (layer, tuple(map(tuple, pts))) in tap:
                continue
            out.setdefault(layer, []).append(db.Polygon([db.Point(x, y) for x, y in pts]))
    return out


def _halves(spiral):
    """A function (layer, x, y) -> (half 'LA' | 'LB', u / L) by the nearest segment of the layer."""
    segs, u = [], 0.0
    for s in spiral.segments():
        segs.append((s["layer"], s["p0"], s["p1"], u, s["length"]))
        u += s["length"]
    total = u

    def which(layer, x, y):
        best = None
        for lyr, (x0, y0), (x1, y1), u0, length in segs:
            if lyr != layer or length == 0:
                continue
            t = max(0.0, min(1.0, ((x - x0) * (x1 - x0) + (y - y0) * (y1 - y0)) / (length * length)))
            d = math.hypot(x - (x0 + t * (x1 - x0)), y - (y0 + t * (y1 - y0)))
            if best is None or d < best[0]:
                best = (d, (u0 + t * length) / total)
        if best is None:
            raise TapError(f"the path has no segment on {layer}, yet a path shape lies there")
        return ("LA" if best[1] < 0.5 else "LB"), best[1]

    return which


def _box_um(box) -> list:
    return [round(v * _NM, 4) for v in (box.left, box.bottom, box.right, box.top)]


def elements(spiral, stack, ground: str | None, cap: str = "typ", margin_um: float | None = None,
             direct: bool = False) -> dict:
    """The tap's C to ground and its couplings to LA's and LB's halves of the path (module docstring).
    The per-length strip and pair C come from kimcoil.shunt_table's table where it holds them (as
    kimcoil.model takes them), else from kimcoil.shunt's solves; direct: always the solves."""
    import klayout.db as db

    from . import model as _model
    from . import shunt as _shunt
    from .geometry import SymmetricSpiral

    if not isinstance(spiral, SymmetricSpiral):
        raise TapError(f"kimcoil.tap.elements: {type(spiral).__name__} is not a kimcoil.geometry.SymmetricSpiral")
    if ground not in GROUNDS:
        raise TapError(f"kimcoil.tap.elements: ground {ground!r} is not one of None (the silicon) or 'Metal1' (the shield)")
    if cap not in CAPS:
        raise TapError(f"kimcoil.tap.elements: cap corner {cap!r} is not one of {', '.join(CAPS)}")
    if margin_um is not None and not (isinstance(margin_um, (int, float)) and margin_um >= 0):
        raise TapError(f"kimcoil.tap.elements: margin_um = {margin_um!r} is not a number >= 0")
    route = getattr(spiral, "tap_route", None)
    if route == "none" or not spiral.tap:
        return _zero(ground, route or "none", cap)
    from . import shunt_table

    table = None if direct else shunt_table.load(stack)
    if route not in ("direct", "underpass"):
        raise TapError(f"kimcoil.tap.elements: tap_route {route!r} is not direct, underpass or none")
    for layer in spiral.tap:
        stack.conductor(layer)  # a layer outside the stack: StackError naming it
    w, s = spiral.w, spiral.s
    w_um, s_um = w * _NM, s * _NM
    z = {layer: stack.conductor(layer).z_bottom_um for layer in ("TopMetal2", "TopMetal1", "Metal5")}
    path = _path_shapes(spiral)
    path_r = {layer: db.Region(polys) for layer, polys in path.items()}
    tap_r = {layer: db.Region([db.Box(*b) for b in boxes]) for layer, boxes in spiral.tap.items()}
    cx, cy = spiral.ct_point
    zone = db.Region(db.Box(cx - w // 2 - s, cy - w // 2 - s, cx + w // 2 + s, cy + w // 2 + s))
    if ground is None:
        shield = db.Region()
    elif margin_um is None:
        shield = db.Region(db.Box(-10 ** 9, -10 ** 9, 10 ** 9, 10 ** 9))
    else:
        shield = _octagon(spiral.d_out / 2 + margin_um * 1000)
    which = _halves(spiral)
    parts = {"C_LC_B": [], "C_LC_LA": [], "C_LC_LB": []}

    def below(layer):
        out = db.Region()
        for lyr, r in list(path_r.items()) + list(tap_r.items()):
            if z[lyr] < z[layer]:
                out += r
        return out

    # C_LC_B: each tap box's exposed footprint as a strip w wide over the shield or the silicon
    strip = {}
    for layer, boxes in spiral.tap.items():
        for b in boxes:
            box = db.Region(db.Box(*b))
            exposed = box - below(layer) - path_r.get(layer, db.Region())
            over = exposed & shield
            rest = exposed - shield
            l_over, l_rest = over.area() / w * _NM, rest.area() / w * _NM
            c = 0.0
            for length, gnd in ((l_over, ground), (l_rest, None)):
                if length > 0:
                    key = (layer, gnd)
                    if key not in strip:
                        c1 = table.strip_c(layer, w_um, gnd, cap) if table is not None else None
                        strip[key] = _shunt.strip_c(stack, layer, w_um, gnd, cap) if c1 is None else c1
                    c += strip[key] * length * 1e-6
            parts["C_LC_B"].append({"layer": layer, "box_um": [round(v * _NM, 4) for v in b], "over_shield_um": l_over,
                                    "over_silicon_um": l_rest, "c_per_m_shield": strip.get((layer, ground)),
                                    "c_per_m_silicon": strip.get((layer, None)), "c_f": c})

    # C_LC_LA, C_LC_LB: plate overlaps with the path's shapes on other layers
    layers = sorted(z, key=lambda k: z[k])
    for lt, tr in tap_r.items():
        for lp, pr in path_r.items():
            if lp == lt:
                continue
            lo, hi = sorted((lt, lp), key=lambda k: z[k])
            between = db.Region()
            for lyr in layers:
                if z[lo] < z[lyr] < z[hi]:
                    between += path_r.get(lyr, db.Region()) + tap_r.get(lyr, db.Region())
            ovl = ((tr & pr) - zone - between).merged()
            if ovl.is_empty():
                continue
            c_a = stack.cap_per_area(lo, hi) * 1e-18  # F/um2
            c_a *= _model.cap_factor(stack, stack.conductor(lo).z_top_um, stack.conductor(hi).z_bottom_um, cap)
            for piece in ovl.each():
                bb = piece.bbox()
                half, u = which(lp, bb.center().x, bb.center().y)
                area = piece.area() * _NM * _NM
                parts["C_LC_" + half].append({"kind": "plate", "tap": lt, "path": lp, "box_um": _box_um(bb),
                                              "area_um2": area, "c_per_um2": c_a, "u_frac": u, "c_f": area * c_a})

    # side couplings: a tap box beside a path shape of its own layer
    for lt, tr in tap_r.items():
        pr = path_r.get(lt)
        if pr is None:
            continue
        limit = round(SIDE_GAP_S * s)
        pairs = tr.separation_check(pr, limit, False, db.Metrics.Projection)
        for ep in pairs.each():
            a, b = ep.first, ep.second
            gap = ep.distance()
            facing = min(a.length(), b.length())
            if gap <= 0 or facing <= 0:
                continue
            mid = db.Point(round((a.p1.x + a.p2.x + b.p1.x + b.p2.x) / 4), round((a.p1.y + a.p2.y + b.p1.y + b.p2.y) / 4))
            if not (zone & db.Region(db.Box(mid.x - 1, mid.y - 1, mid.x + 1, mid.y + 1))).is_empty():
                continue
            bm = db.Point(round((b.p1.x + b.p2.x) / 2), round((b.p1.y + b.p2.y) / 2))
            half, u = which(lt, bm.x, bm.y)
            gnd = ground if (ground is not None and not (shield & db.Region(db.Box(mid.x - 1, mid.y - 1, mid.x + 1, mid.y + 1))).is_empty()) else None
            c_l = table.pair_c(lt, w_um, gap * _NM, gnd, cap) if table is not None else None
            if c_l is None:
                c_l = _shunt.pair_coupling(stack, lt, w_um, gap * _NM, gnd, cap)["c_ab_f_per_m"]
            parts["C_LC_" + half].append({"kind": "side", "tap": lt, "path": lt, "gap_um": gap * _NM,
                                          "facing_um": facing * _NM, "ground": gnd, "c_per_m": c_l, "u_frac": u,
                                          "c_f": c_l * facing * _NM * 1e-6})
    out = {k: sum(p["c_f"] for p in v) for k, v in parts.items()}
    out.update({"ground": ground, "cap": cap, "route": route, "margin_um": margin_um, "parts": parts, "method": METHOD})
    return out
