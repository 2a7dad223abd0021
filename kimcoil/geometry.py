"""Spiral paths on a 45-degree grid: centre lines for the model, outlines for the layout."""

import dataclasses
import math

import klayout.db as db

from . import KimcoilError

GRID = 5  # nm, the kit's manufacturing grid
STEP = 10  # nm, step of every line constant: two 45-degree lines of opposite slope then meet on GRID
MAX_TURNS = 4
T22 = math.tan(math.radians(22.5))
ROOT2 = math.sqrt(2.0)


class GeometryError(KimcoilError):
    pass


class NoRoomError(GeometryError):
    """The turns leave no room inside (the swept study counts these and skips them)."""


def to_nm(um, step=20, what="length"):
    """um -> integer nm, refusing a value off the given step (20 nm keeps half-widths on 10 nm)."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or value % step:
        raise GeometryError(f"{what} = {um} um is not a multiple of {step / 1000:g} um")
    return value


def snap(value, step=STEP):
    return int(round(value / step)) * step


def snap_up(value, step=STEP):
    return int(math.ceil(value / step - 1e-9)) * step


# --- lines -------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Line:
    """nx*x + ny*y = c, run in direction d."""

    n: tuple
    c: int
    d: tuple
    exact: float = None  # the constant before snapping (45-degree lines)

    def offset(self, delta):
        """The parallel line at perpendicular distance delta to the left of the direction (negative:
        to the right), its constant rounded toward this line: a width never grows past 2 delta, so a
        gap between two drawn edges never shrinks below its exact value."""
        left = (-self.d[1], self.d[0])
        sign = 1 if self.n[0] * left[0] + self.n[1] * left[1] > 0 else -1
        scale = 1.0 if 0 in self.n else ROOT2
        base = self.c if self.exact is None else self.exact
        value = base + sign * delta * scale
        c = math.floor(value / STEP + 1e-9) * STEP if value > base else math.ceil(value / STEP - 1e-9) * STEP
        return Line(self.n, c, self.d)


def hline(y, dx):
    return Line((0, 1), y, (dx, 0))


def vline(x, dy):
    return Line((1, 0), x, (0, dy))


def dline(n, c, d):
    """45-degree line: n = (1, -1) is x - y = c (runs along (1, 1)); n = (1, 1) is x + y = c.
    c may be irrational (an octagon's side); the line keeps it for its offsets and snaps its own."""
    return Line(n, snap(c), d, exact=float(c))


def meet(a, b):
    det = a.n[0] * b.n[1] - a.n[1] * b.n[0]
    if det == 0:
        raise GeometryError(f"parallel lines do not meet: {a} {b}")
    x = a.c * b.n[1] - b.c * a.n[1]
    y = a.n[0] * b.c - b.n[0] * a.c
    if x % det or y % det:
        raise GeometryError(f"lines {a} and {b} meet off the grid")
    x, y = x // det, y // det
    if x % GRID or y % GRID:
        raise GeometryError(f"lines {a} and {b} meet off the {GRID} nm grid at ({x}, {y}) nm")
    return (x, y)


@dataclasses.dataclass
class Run:
    """One stretch of path on one layer: outline caps (drawn) and centre caps (for segments)."""

    layer: str
    lines: list
    start: Line
    end: Line
    start_mid: Line = None
    end_mid: Line = None

    def centre_points(self):
        lines = self.lines
        pts = [meet(self.start_mid or self.start, lines[0])]
        pts += [meet(a, b) for a, b in zip(lines, lines[1:])]
        pts.append(meet(lines[-1], self.end_mid or self.end))
        return pts

    def outline(self, width):
        left = [ln.offset(width / 2) for ln in self.lines]
        right = [ln.offset(-width / 2) for ln in self.lines]
        side_l = [meet(self.start, left[0])] + [meet(a, b) for a, b in zip(left, left[1:])] + [meet(left[-1], self.end)]
        side_r = [meet(self.start, right[0])] + [meet(a, b) for a, b in zip(right, right[1:])] + [meet(right[-1], self.end)]
        return side_l + side_r[::-1]


def octagon_sides(a):
    """Centre lines of ring a, clockwise from the bottom: B BL L TL T TR R BR."""
    e = a * ROOT2
    return {
        "B": hline(-a, -1),
        "BL": dline((1, 1), -e, (-1, 1)),
        "L": vline(-a, 1),
        "TL": dline((1, -1), -e, (1, 1)),
        "T": hline(a, 1),
        "TR": dline((1, 1), e, (1, -1)),
        "R": vline(a, -1),
        "BR": dline((1, -1), e, (-1, -1)),
    }


LEFT_HALF = ["B", "BL", "L", "TL", "T"]  # run upward
RIGHT_HALF = ["T", "TR", "R", "BR", "B"]  # run downward


def _append(lines, new):
    for ln in new:
        if lines and lines[-1] == ln:
            continue
        lines.append(ln)


@dataclasses.dataclass
class SymmetricSpiral:
    """Centre lines and outlines of a symmetric octagonal spiral (nm), with its centre tap (kit
    device inductor3) or, tap=False, without (inductor2: no tap lead, landings, underpass or cuts;
    tap = {}, tap_vias = [], tap_route = "none"; ports LA and LB only). The series path LA -> LB
    is the same either way. After construction `tap` is the tap's shapes {layer: [boxes]} and
    `tapped` the keyword."""

    turns: int
    d_out: int
    w: int
    s: int
    lead: int  # from the outer ring's outer edge down to the marker edge
    port_len: int  # port box height at the marker edge
    stub: int  # lead beyond the marker edge
    tap: dataclasses.InitVar[bool] = True
    tapped: bool = dataclasses.field(init=False)  # the keyword tap, kept (compared, printed)

    def __post_init__(self, tap):
        if not isinstance(tap, bool):
            raise GeometryError(f"SymmetricSpiral: tap = {tap!r} is not true or false")
        self.tapped = tap
        n, w, s = self.turns, self.w, self.s
        if not 1 <= n <= MAX_TURNS:
            raise GeometryError(f"a symmetric spiral is drawn with 1 to {MAX_TURNS} turns, not {n}")
        self.p = w + s
        if self.p % 20:
            raise GeometryError("w + s must be a multiple of 0.02 um (the crossings run at 45 degrees over w + s)")
        self.h = self.p // 2
        self.a = [self.d_out // 2 - w // 2 - i * self.p for i in range(n)]
        self.d_in = self.d_out - 2 * (n * w + (n - 1) * s)
        if self.d_in <= 2 * self.p:
            raise NoRoomError(f"d_in = {self.d_in / 1000:g} um leaves no room inside {n} turns")
        # TopMetal2 stub of the outward crossing: cut back so that its corner keeps s to the bridge
        self.x_e = -snap_up(self.h + T22 * (w / 2 + s))
        self.x_lead = self.p  # lead centre lines at +-(w + s): s to the centre-tap lead
        self.y_marker = -(self.d_out // 2 + self.lead)
        self.y_via = self.y_marker + self.port_len  # bottom of the lead's via square
        self.runs, self.vias = self._build()  # TopVia2 landings of the series path (x0, y0, x1, y1)
        self.tap_vias = []  # the centre tap's landings, each with a TopVia2 and a TopVia1 array
        if tap:
            self.tap = self._tap()
        else:  # inductor2: the path alone; ct_point and ct_side still name the path's midpoint
            self.tap, self.tap_route = {}, "none"

    # a via square: (x0, y0, x1, y1)
    def _build(self):
        n, w = self.turns, self.w
        a, h, x_e = self.a, self.h, self.x_e
        sides = [octagon_sides(ai) for ai in a]
        runs, vias = [], []
        lead_la = vline(-self.x_lead, 1)
        tm2 = Run("TopMetal2", [lead_la], hline(self.y_via, 1), None, start_mid=hline(self.y_via + w // 2, 1))
        # inward
        for i in range(n):
            half = LEFT_HALF if i % 2 == 0 else RIGHT_HALF
            _append(tm2.lines, [sides[i][k] for k in half])
            if i < n - 1:
                if i % 2 == 0:  # top: outer left -> inner right, TopMetal2, x + y = a_i - h
                    _append(tm2.lines, [dline((1, 1), a[i] - h, (1, -1))])
                else:  # bottom: outer right -> inner left, x + y = h - a_i
                    _append(tm2.lines, [dline((1, 1), h - a[i], (-1, 1))])
        # innermost ring continues into its other half: the centre tap is here
        i = n - 1
        other = RIGHT_HALF if i % 2 == 0 else LEFT_HALF
        _append(tm2.lines, [sides[i][k] for k in other])
        self.ct_side = "top" if i % 2 == 0 else "bottom"
        self.ct_point = (0, a[i] if i % 2 == 0 else -a[i])
        # outward: ring i (inner) -> ring i-1 (outer) through TopMetal1
        for i in range(n - 1, 0, -1):
            o = i - 1
            if o % 2 == 0:  # crossing at the top, run along +x
                tm2.end, tm2.end_mid = vline(x_e, 1), vline(x_e - w // 2, 1)
                runs.append(tm2)
                vias.append((x_e - w, a[i] - w // 2, x_e, a[i] + w // 2))
                tm1 = Run("TopMetal1", [hline(a[i], 1), dline((1, -1), -h - a[i], (1, 1)), hline(a[o], 1)],
                          vline(x_e - w, 1), vline(-x_e + w, 1), vline(x_e - w // 2, 1), vline(-x_e + w // 2, 1))
                runs.append(tm1)
                vias.append((-x_e, a[o] - w // 2, -x_e + w, a[o] + w // 2))
                tm2 = Run("TopMetal2", [], vline(-x_e, 1), None, start_mid=vline(-x_e + w // 2, 1))
            else:  # crossing at the bottom, run along -x (the top one turned by 180 degrees)
                tm2.end, tm2.end_mid = vline(-x_e, 1), vline(-x_e + w // 2, 1)
                runs.append(tm2)
                vias.append((-x_e, -a[i] - w // 2, -x_e + w, -a[i] + w // 2))
                tm1 = Run("TopMetal1", [hline(-a[i], -1), dline((1, -1), h + a[i], (-1, -1)), hline(-a[o], -1)],
                          vline(-x_e + w, 1), vline(x_e - w, 1), vline(-x_e + w // 2, 1), vline(x_e - w // 2, 1))
                runs.append(tm1)
                vias.append((x_e - w, -a[o] - w // 2, x_e, -a[o] + w // 2))
                tm2 = Run("TopMetal2", [], vline(x_e, 1), None, start_mid=vline(x_e - w // 2, 1))
            half = RIGHT_HALF if o % 2 == 0 else LEFT_HALF
            _append(tm2.lines, [sides[o][k] for k in half])
        # ring 0's right half ends on its bottom side, running -x; the LB lead drops from it
        _append(tm2.lines, [vline(self.x_lead, -1)])
        tm2.end, tm2.end_mid = hline(self.y_via, 1), hline(self.y_via + w // 2, 1)
        runs.append(tm2)
        for xc in (-self.x_lead, self.x_lead):
            vias.append((xc - w // 2, self.y_via, xc + w // 2, self.y_via + w))
        return runs, vias

    def _tap(self):
        """The centre-tap lead from the tap point to the LC port: {layer: [boxes]} (doc/spirals.rst)."""
        w, s = self.w, self.s
        y_end, y_ct = self.y_marker - self.stub, self.ct_point[1]
        if self.turns <= 2:
            self.tap_route = "direct"
            return {"TopMetal2": [(-w // 2, y_end, w // 2, y_ct)]}
        # N >= 3: a crossing sits on x = 0 between the tap and the leads; Metal5 underpass. Its lower
        # TopMetal1 landing runs under the LA and LB leads (no cut there): the kit deck wants LC on
        # the merged TopMetal2 + TopMetal1 piece that holds LB.
        self.tap_route = "underpass"
        y0 = self.y_via + w + s  # s above the LA and LB TopMetal1 pads
        if y0 + w > -self.d_out // 2:
            raise GeometryError(f"lead = {self.lead / 1000:g} um leaves no room for the centre tap's landing "
                                f"under the LA and LB leads (needs {(self.port_len + 2 * w + s) / 1000:g} um)")
        low = (-w // 2, y0, w // 2, y0 + w)
        top = (-w // 2, y_ct - w // 2, w // 2, y_ct + w // 2)
        self.tap_vias = [low, top]
        return {
            "TopMetal2": [(-w // 2, y_end, w // 2, y0 + w)],
            "TopMetal1": [(-self.x_lead - w // 2, y0, self.x_lead + w // 2, y0 + w), top],
            "Metal5": [(-w // 2, y0, w // 2, y_ct + w // 2)],
        }

    def landings(self):
        """Via landings in drawing order: (layer, box, path); path: the landing carries the series
        current LA -> LB (crossings, lead drops), not the centre tap's (no current in differential drive)."""
        return ([("TopVia2", b, True) for b in self.vias] + [("TopVia2", b, False) for b in self.tap_vias]
                + [("TopVia1", b, False) for b in self.tap_vias])

    # --- drawn shapes ---
    def polygons(self):
        """{layer: [point lists]} of the spiral, its leads, the centre-tap lead and the port pads."""
        w = self.w
        out = {"TopMetal2": [], "TopMetal1": [], "Metal5": []}
        for run in self.runs:
            out[run.layer].append(run.outline(w))
        for layer, boxes in self.tap.items():
            out[layer] += [_box(*b) for b in boxes]
        y_end = self.y_marker - self.stub
        for xc in (-self.x_lead, self.x_lead):  # TopMetal1 port pads of LA and LB
            out["TopMetal1"].append(_box(xc - w // 2, y_end, xc + w // 2, self.y_via + w))
        return out

    def ports(self):
        """Port boxes at the marker edge, x-ordered LA, LC, LB (the deck sorts terminals by x);
        without the tap LA, LB."""
        w, y0, y1 = self.w, self.y_marker, self.y_marker + self.port_len
        return [
            {"name": "LA", "layer": "TopMetal1", "box": (-self.x_lead - w // 2, y0, -self.x_lead + w // 2, y1)},
            *([{"name": "LC", "layer": "TopMetal2", "box": (-w // 2, y0, w // 2, y1)}] if self.tapped else []),
            {"name": "LB", "layer": "TopMetal1", "box": (self.x_lead - w // 2, y0, self.x_lead + w // 2, y1)},
        ]

    # --- model view ---
    def segments(self):
        """Centre-line segments from LA (marker edge) to LB, in the sense of the current LA -> LB."""
        segs = [{"layer": "TopMetal1", "p0": (-self.x_lead, self.y_marker), "p1": (-self.x_lead, self.y_via + self.w // 2)}]
        for run in self.runs:
            pts = run.centre_points()
            segs += [{"layer": run.layer, "p0": p0, "p1": p1} for p0, p1 in zip(pts, pts[1:]) if p0 != p1]
        segs.append({"layer": "TopMetal1", "p0": (self.x_lead, self.y_via + self.w // 2), "p1": (self.x_lead, self.y_marker)})
        for seg in segs:
            seg["width"] = self.w
            seg["length"] = math.dist(seg["p0"], seg["p1"])
            seg["part"] = "body"
        # leads: the TopMetal1 port pads and the TopMetal2 drops between the pads and ring 0
        for seg, x in ((segs[0], -self.x_lead), (segs[1], -self.x_lead), (segs[-2], self.x_lead), (segs[-1], self.x_lead)):
            if not seg["p0"][0] == seg["p1"][0] == x:
                raise GeometryError(f"lead segment {seg} is not on x = {x} nm")
            seg["part"] = "lead"
        return segs


# --- two-port spirals (inductor): square and octagonal -----------------------------------

TM2_MIN = 2000  # nm, TopMetal2 least width and space (TM2.a, TM2.b)


def square_sides(a):
    """Centre lines of square ring a, clockwise from the bottom: B L T R."""
    return {"B": hline(-a, -1), "L": vline(-a, 1), "T": hline(a, 1), "R": vline(a, -1)}


SQUARE_RING = ["B", "L", "T", "R", "B"]  # one turn, bottom side to bottom side, clockwise
OCTAGON_RING = ["B", "BL", "L", "TL", "T", "TR", "R", "BR", "B"]


def _nm_int(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise GeometryError(f"{what} = {value!r} is not a whole number of nm")
    return value


@dataclasses.dataclass
class _TwoPortSpiral:
    """Centre lines of a two-port spiral (nm): N concentric rings of pitch w + s on TopMetal2,
    the step from ring i to ring i + 1 a vertical jog on the bottom side; the outer end drops to
    LA (x = -x_lead) on TopMetal2, then a TopMetal1 port pad; the inner end (x = +x_lead on the
    innermost ring's bottom side) returns to LB through a TopMetal1 underpass that runs straight
    down under the bottom sides of the rings, crossing them at right angles.

    Path, clockwise, LA -> LB: LA pad, drop to ring 0's bottom side at (-x_lead, -a_0), ring 0
    round to its bottom side again, jog 0 up from -a_0 to -a_1 at x_j, ring 1, ... ring N-1 to
    (x_lead, -a_(N-1)); underpass down to the marker. x_lead = N (w + s) / 2 (at least w + s),
    on the 10 nm step; jog i at x_j + i (w + s), x_j = x_lead - (N - 1)(w + s), so that the last
    ring ends on the underpass and jog 0 keeps w + s (centre to centre) from the LA drop.
    """

    turns: int
    d_out: int
    w: int
    s: int
    lead: int  # from the outer ring's outer edge down to the marker edge
    port_len: int  # port box height at the marker edge
    stub: int  # lead beyond the marker edge

    shape = None
    ring = None

    def sides(self, a):
        raise NotImplementedError

    def inner_half(self, a):
        """Half-length of the inner edge of ring a's bottom side (nm, float)."""
        raise NotImplementedError

    def __post_init__(self):
        name = type(self).__name__
        n = self.turns
        if isinstance(n, bool) or not isinstance(n, int):
            raise GeometryError(f"{name}: turns = {n!r} is not a whole number")
        if n < 1:
            raise GeometryError(f"{name}: turns = {n} is out of range (1 or more)")
        for key in ("d_out", "w", "s", "lead", "port_len", "stub"):
            value = _nm_int(getattr(self, key), f"{name}: {key}")
            if value <= 0:
                raise GeometryError(f"{name}: {key} = {value} nm must be above zero")
        w, s, d_out = self.w, self.s, self.d_out
        if w < TM2_MIN or s < TM2_MIN:
            raise GeometryError(f"{name}: w = {w / 1000:g} um, s = {s / 1000:g} um: TopMetal2 needs 2 um at least "
                                "(TM2.a, TM2.b)")
        if w % 20 or s % 20 or d_out % 20:
            raise GeometryError(f"{name}: w, s and d_out must be multiples of 0.02 um (half of each on the "
                                f"{STEP} nm step), not {w / 1000:g}, {s / 1000:g}, {d_out / 1000:g} um")
        if self.lead % STEP or self.port_len % STEP or self.stub % STEP:
            raise GeometryError(f"{name}: lead, port_len and stub must be multiples of {STEP} nm")
        self.p = w + s
        self.a = [d_out // 2 - w // 2 - i * self.p for i in range(n)]
        self.d_in = d_out - 2 * (n * w + (n - 1) * s)
        self.x_lead = snap_up(max(n, 2) * self.p / 2)
        self.x_j = self.x_lead - (n - 1) * self.p
        need = self.x_lead + w / 2
        room = self.inner_half(self.a[-1]) if self.d_in > 0 else 0.0
        if self.d_in <= 0 or need > room + 1e-9:
            raise NoRoomError(f"{name}: d_in = {self.d_in / 1000:g} um leaves no room inside {n} turns: the "
                              f"innermost bottom side holds the inner end and the jogs out to "
                              f"{need / 1000:g} um from the axis, its inner edge reaches {room / 1000:.3f} um")
        self.y_marker = -(d_out // 2 + self.lead)
        self.y_via = self.y_marker + self.port_len  # bottom of the LA lead's via square
        if self.y_via + w > -(d_out // 2):
            raise GeometryError(f"{name}: lead = {self.lead / 1000:g} um leaves no room for LA's port pad and via "
                                f"below the outer ring (needs port_len + w = {(self.port_len + w) / 1000:g} um)")
        self.runs, self.vias = self._build()

    def _build(self):
        n, w, a = self.turns, self.w, self.a
        rings = [self.sides(ai) for ai in a]
        lines = [vline(-self.x_lead, 1)]
        for i in range(n):
            _append(lines, [rings[i][k] for k in self.ring])
            if i < n - 1:
                _append(lines, [vline(self.x_j + i * self.p, 1)])
        tm2 = Run("TopMetal2", lines, hline(self.y_via, 1), vline(self.x_lead - w // 2, 1),
                  start_mid=hline(self.y_via + w // 2, 1), end_mid=vline(self.x_lead, 1))
        tm1 = Run("TopMetal1", [vline(self.x_lead, -1)], hline(-a[-1] + w // 2, 1), hline(self.y_marker - self.stub, 1),
                  start_mid=hline(-a[-1], 1), end_mid=hline(self.y_marker, 1))
        vias = [(-self.x_lead - w // 2, self.y_via, -self.x_lead + w // 2, self.y_via + w),
                (self.x_lead - w // 2, -a[-1] - w // 2, self.x_lead + w // 2, -a[-1] + w // 2)]
        return [tm2, tm1], vias

    def landings(self):
        """Via landings in drawing order: (layer, box, path); both carry the series current."""
        return [("TopVia2", b, True) for b in self.vias]

    def polygons(self):
        """{layer: [point lists]}: the TopMetal2 path from LA's via to the inner end, the TopMetal1
        underpass from the inner end down past the marker (LB's lead and pad), and LA's TopMetal1
        port pad from below the marker up over its via."""
        w, x = self.w, self.x_lead
        out = {"TopMetal2": [], "TopMetal1": []}
        for run in self.runs:
            out[run.layer].append(run.outline(w))
        y_end = self.y_marker - self.stub
        out["TopMetal1"].append(_box(-x - w // 2, y_end, -x + w // 2, self.y_via + w))
        return out

    def ports(self):
        """Port boxes at the marker edge, LA left, LB right."""
        w, y0, y1 = self.w, self.y_marker, self.y_marker + self.port_len
        return [
            {"name": "LA", "layer": "TopMetal1", "box": (-self.x_lead - w // 2, y0, -self.x_lead + w // 2, y1)},
            {"name": "LB", "layer": "TopMetal1", "box": (self.x_lead - w // 2, y0, self.x_lead + w // 2, y1)},
        ]

    # --- model view ---
    def segments(self):
        """Centre-line segments from LA (marker edge) to LB, in the sense of the current LA -> LB.
        part "lead": LA's pad and drop to ring 0, LB's TopMetal1 from ring 0's centre line down to the
        marker; "body": the turns, the jogs and the underpass under the turns."""
        w, a, x = self.w, self.a, self.x_lead
        segs = [{"layer": "TopMetal1", "p0": (-x, self.y_marker), "p1": (-x, self.y_via + w // 2), "part": "lead"}]
        pts = self.runs[0].centre_points()
        for k, (p0, p1) in enumerate(zip(pts, pts[1:])):
            if p0 != p1:
                segs.append({"layer": "TopMetal2", "p0": p0, "p1": p1, "part": "lead" if k == 0 else "body"})
        if self.turns > 1:
            segs.append({"layer": "TopMetal1", "p0": (x, -a[-1]), "p1": (x, -a[0]), "part": "body"})
        segs.append({"layer": "TopMetal1", "p0": (x, -a[0]), "p1": (x, self.y_marker), "part": "lead"})
        for seg in segs:
            seg["width"] = w
            seg["length"] = math.dist(seg["p0"], seg["p1"])
        return segs


class SquareSpiral(_TwoPortSpiral):
    """Two-port square spiral (kit device inductor): 4 sides a turn, pitch w + s (nm)."""

    shape = "square"
    ring = SQUARE_RING

    def sides(self, a):
        return square_sides(a)

    def inner_half(self, a):
        return a - self.w / 2


class OctagonalSpiral(_TwoPortSpiral):
    """Two-port octagonal spiral (kit device inductor): regular octagons on the 45-degree grid of
    octagon_sides(), d_out across flats, pitch w + s (nm)."""

    shape = "octagon"
    ring = OCTAGON_RING

    def sides(self, a):
        return octagon_sides(a)

    def inner_half(self, a):
        return (a - self.w / 2) * T22


def model_record(spiral, vias=None):
    """The geometry record (the "geometry" of build/geom/CELL.json: shape, N, d_out_um, d_in_um, w_um,
    s_um, length_um, segments in um with part, vias) of a SymmetricSpiral, SquareSpiral or
    OctagonalSpiral, for shapes not drawn yet and for the swept study (kimcoil.docs.formulas).
    vias: via_cuts(spiral), when the caller has it (the layout draws the same list); without it a
    landing that holds no cut both metals enclose is recorded with cuts 0 (the layout refuses that
    spiral)."""
    if isinstance(spiral, SymmetricSpiral):
        shape = "symmetric"
    elif isinstance(spiral, _TwoPortSpiral):
        shape = spiral.shape
    else:
        raise GeometryError(f"model_record: {type(spiral).__name__} is not a spiral of kimcoil.geometry")
    um = 1e-3
    segs = spiral.segments()
    return {
        "shape": shape,
        "N": spiral.turns,
        "d_out_um": spiral.d_out * um,
        "d_in_um": spiral.d_in * um,
        "w_um": spiral.w * um,
        "s_um": spiral.s * um,
        "length_um": round(sum(x["length"] for x in segs) * um, 4),
        "segments": [{"layer": x["layer"], "x0": x["p0"][0] * um, "y0": x["p0"][1] * um, "x1": x["p1"][0] * um,
                      "y1": x["p1"][1] * um, "w_um": x["width"] * um, "part": x["part"]} for x in segs],
        "vias": via_table(via_cuts(spiral, empty_ok=True) if vias is None else vias),
    }


def _box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


TOPVIA2 = dict(size=900, space=1060, enclosure=500)  # TV2.a, TV2.b, TV2.c/d
TOPVIA1 = dict(size=420, space=420, enclosure=420)  # TV1.a, TV1.b, TV1.d (Metal5 needs 0.10, TV1.c)
# via layer -> (array rule, each cut's enclosure by the metals it joins, nm: TV2.c, TV2.d; TV1.d, TV1.c)
VIA_RULES = {"TopVia2": (TOPVIA2, (("TopMetal2", 500), ("TopMetal1", 500))),
             "TopVia1": (TOPVIA1, (("TopMetal1", 420), ("Metal5", 100)))}


def via_array(box, size, space, enclosure):
    """Via cuts filling a landing, centred, on the 5 nm grid (rules: TOPVIA2, TOPVIA1): boxes
    (x0, y0, x1, y1), column by column."""
    x0, y0, x1, y1 = box
    pitch = size + space
    nx = (x1 - x0 - 2 * enclosure + space) // pitch
    ny = (y1 - y0 - 2 * enclosure + space) // pitch
    if nx < 1 or ny < 1:
        raise GeometryError(f"a via landing of {(x1 - x0) / 1000:g} x {(y1 - y0) / 1000:g} um holds no {size / 1000:g} um cut")
    ox = snap((x0 + x1 - (nx * pitch - space)) / 2, GRID)
    oy = snap((y0 + y1 - (ny * pitch - space)) / 2, GRID)
    xs, ys = [ox + i * pitch for i in range(nx)], [oy + j * pitch for j in range(ny)]
    return [(x, y, x + size, y + size) for x in xs for y in ys]


def via_cuts(spiral, empty_ok=False):
    """The cuts drawn in each via landing of a spiral: [{"layer", "box", "path", "cuts"}] (nm), in
    drawing order. A landing's cuts are its via_array less the cuts that a metal it joins does not
    enclose by its rule (VIA_RULES): a landing square that runs past the point where a ring's flat
    side turns 45 degrees (wide turns) loses the cuts in that corner. The layout draws this list;
    model_record counts it. A landing that holds no cut is a GeometryError naming it; with empty_ok
    a landing that holds no enclosed cut is returned with none (model_record: a spiral not drawn).

    A cut grown by the enclosure e lies inside the metal where it overlaps no part of its array's
    surround (the box of the cuts grown by e) outside the metal grown by e (a Minkowski sum with the
    square of half-side e, exact on 45-degree edges). Each metal rule is one boolean over all the
    surrounds it applies to; a metal that covers them keeps every cut."""
    out = []
    for layer, box, path in spiral.landings():
        try:
            cuts = via_array(box, **VIA_RULES[layer][0])
        except GeometryError as err:
            raise GeometryError(f"{_landing(layer, box)}: {err}") from None
        out.append({"layer": layer, "box": box, "path": path, "cuts": cuts})
    span = [v["cuts"][0][:2] + v["cuts"][-1][2:] for v in out]  # via_array's first and last cut: its box
    polys = spiral.polygons()
    for metal, e in sorted({rule for v in out for rule in VIA_RULES[v["layer"]][1]}):
        group = [(v, b) for v, b in zip(out, span) if (metal, e) in VIA_RULES[v["layer"]][1]]
        surrounds = [db.Box(*b).enlarged(db.Vector(e, e)) for v, b in group]
        outside = db.Region(surrounds) - db.Region([db.Polygon([db.Point(x, y) for x, y in p])
                                                    for p in polys.get(metal, [])])
        if outside.is_empty():
            continue
        grown = outside.minkowski_sum(db.Box(-e, -e, e, e))
        hit = {p.bbox() for p in _shapes(surrounds).overlapping(outside).each()}
        for (v, _), box in zip(group, surrounds):
            if box in hit:
                lost = {p.bbox().p1 for p in _shapes([db.Box(*c) for c in v["cuts"]]).overlapping(grown).each()}
                v["cuts"] = [c for c in v["cuts"] if db.Point(c[0], c[1]) not in lost]
    for v in out:
        if not v["cuts"] and not empty_ok:
            raise GeometryError(f"{_landing(v['layer'], v['box'])} holds no cut that both metals enclose")
    return out


def _shapes(boxes):
    """A Region of the boxes, each its own shape (not merged with a neighbour it touches)."""
    region = db.Region(boxes)
    region.merged_semantics = False
    return region


def _landing(layer, box):
    return f"the {layer} landing {[v / 1000 for v in box]} um"


def via_table(vias):
    """The record's "vias" of a via_cuts list: layer, cuts, box_um, path, one entry a landing."""
    return [{"layer": v["layer"], "cuts": len(v["cuts"]), "box_um": [round(c * 1e-3, 4) for c in v["box"]],
             "path": v["path"]} for v in vias]
