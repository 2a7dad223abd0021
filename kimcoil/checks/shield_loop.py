"""Shield-loop check: no closed path of shield conductor inside the IND marker encloses more than 1 um^2.

    python -m kimcoil.checks.shield_loop build/gds/CELL.gds build/geom/CELL.json

Exit 0: no such loop. Exit 1: a closed loop (each line says "closed loop", names the layers and
cuts, the area it encloses and where). Exit 2: the check can't judge: a file missing or
unreadable, no cell of the record's name, no IND marker or one unlike the record's, a layer inside
the marker that the check does not know, no IND.pin to tell the spiral by, no shield, the shield
joined to the spiral, more independent loops than MAX_LOOPS. Architecture sec. 7, design review
R6; doc/checks.rst, section 1.

It judges the drawing, not the record. Inside the IND marker (27/0) the cell is flattened and
every conductor of the kit is read: Activ (less GatPoly: no joint through a channel), GatPoly,
Metal1 to Metal5, MIM, TopMetal1, TopMetal2, each drawing plus filler less slit, as the kit's LVS
deck builds them; cuts as the kit's deck connects them: Cont (Activ or GatPoly to Metal1), Via1
to Via4, TopVia1 (Metal5 to TopMetal1; over MIM it lands on MIM), Vmim (MIM to TopMetal1), TopVia2.
A cut joins the conductors it overlaps. Conductors outside the marker (the tie to the ptap strip,
guard rings on VSS) are not read; the substrate is no conductor here.

- The spiral: every piece joined through cuts to a TopMetal1 or TopMetal2 piece under an IND.pin
  (27/2) shape, the kit deck's inductor ports (LA, LB, LC). It is not followed. Everything else
  inside the marker is shield conductor, joined to the shield or floating: all of it is judged.
  The record says where the shield is (geometry.shield.layer or .layers): that layer must hold
  shield conductor inside the marker and none of the spiral's.
- Nodes: the merged polygons of each conductor layer (pieces) and the junctions; a junction is a
  cluster of cuts of one via layer joining the same pieces inside one connected part of their
  overlap (every cut of a via array or a tap's cut row lies in one such part: one junction).
  Two cuts in one part close a path that can be drawn back on itself in that part: no area.
- Loops on one layer: each hole of a piece is enclosed by it; a hole over LIMIT_UM2 fails.
- Loops through cuts: every simple cycle of the node graph is walked as a polyline through its
  pieces (a route inside each polygon over its trapezoids) and across each junction inside one of
  its cuts; its area is the sum of the holes of the union of its own pieces and cuts, projected
  flat, about which the walk has a winding number other than 0: the area it encloses that its
  own conductor does not cover. Over LIMIT_UM2 fails.
"""

import collections
import dataclasses
import itertools
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from .. import Joins, KimcoilError
from ..layout.layers import LAYERS

LIMIT_UM2 = 1.0   # um^2: a closed path enclosing more than this fails
MAX_LOOPS = 16    # independent cycles of the node graph; 2**MAX_LOOPS edge sets are tried
SHOW = 20         # findings printed in full; the rest are counted

# Conductors and cuts of the kit, as its KLayout LVS deck defines and connects them
# (the deck's layer definitions and general connections): conductor = drawing (0) and filler (22)
# less slit (24) on the layer's number
CONDUCTORS = {
    "Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "MIM": 36, "TopMetal1": 126, "TopMetal2": 134,
}
CUTS = {  # name: (GDS layer, lower conductors, upper conductor)
    "Cont": (6, ("Activ", "GatPoly"), "Metal1"),
    "Via1": (19, ("Metal1",), "Metal2"),
    "Via2": (29, ("Metal2",), "Metal3"),
    "Via3": (49, ("Metal3",), "Metal4"),
    "Via4": (66, ("Metal4",), "Metal5"),
    "TopVia1": (125, ("Metal5",), "TopMetal1"),   # less MIM: over MIM it lands on MIM (kit: topvia1_n_cap)
    "Vmim": (129, ("MIM",), "TopMetal1"),         # with TopVia1 over MIM (kit: mim_via)
    "TopVia2": (133, ("TopMetal2",), "TopMetal1"),
}
IND, IND_PIN = (27, 0), (27, 2)
PORT_LAYERS = ("TopMetal1", "TopMetal2")  # the kit's inductor core: ind_pin on these inside IND
# layers that carry no current: datatypes of a conductor's number other than 0, 22, 24, and these
NONCONDUCTING_DATATYPES = {2, 20, 21, 23, 25, 26, 28, 29, 33, 34}
NONCONDUCTING = {
    (27, 0), (27, 2), (27, 25),        # IND marker, pin, text
    (63, 0),                           # TEXT
    (7, 0), (7, 21), (14, 0),          # nSD, nSD.block, pSD
    (31, 0), (31, 2), (46, 0), (46, 2), (46, 21),  # NWell, PWell, PWell.block
    (32, 0), (32, 21), (40, 0),        # nBuLay, nBuLay.block, Substrate
    (24, 0), (26, 0), (28, 0), (44, 0),  # RES, TRANS, SalBlock, ThickGateOx
}
for _name, _num in CONDUCTORS.items():  # one table of layer numbers: kimcoil.layout.layers agrees
    assert LAYERS.get(_name, (_num, 0)) == (_num, 0), _name
for _name, (_num, _, _) in CUTS.items():
    assert LAYERS.get(_name, (_num, 0)) == (_num, 0), _name


class CheckInputError(KimcoilError):
    """The check can't judge the input: exit 2."""


@dataclasses.dataclass
class Inputs:
    cell: str
    dbu: float
    shield_layers: list    # where the record says the shield is
    conductors: dict       # layer name -> merged Region inside the marker
    cuts: dict             # cut name -> (Region inside the marker, lower layers, upper layer)
    pins: db.Region        # IND.pin shapes
    ports: list            # the record's ports: [(name, layer, Box)]
    marker: db.Region
    layout: db.Layout = None  # held: the regions read through it


# ---------------------------------------------------------------- reading


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckInputError(f"{what} = {value!r} is not a number")
    return float(value)


def _um_box(box, dbu):
    return f"x {box.left * dbu:.3f}..{box.right * dbu:.3f}, y {box.bottom * dbu:.3f}..{box.top * dbu:.3f}"


def read(gds, geom):
    """Inputs of the cell in gds that the record geom names; CheckInputError if unusable."""
    gds, geom = Path(gds), Path(geom)
    for path in (gds, geom):
        if not path.is_file():
            raise CheckInputError(f"{path}: file not found")
    try:
        rec = json.loads(geom.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise CheckInputError(f"{geom}: not a readable JSON record: {err}") from None
    if not isinstance(rec, dict) or not isinstance(rec.get("cell"), str) or not isinstance(rec.get("geometry"), dict):
        raise CheckInputError(f"{geom}: the record lacks cell or geometry")
    name, geo = rec["cell"], rec["geometry"]
    shield = geo.get("shield")
    if not isinstance(shield, dict):
        raise CheckInputError(f"{geom}: the record has no geometry.shield")
    layers = shield.get("layers", [shield["layer"]] if "layer" in shield else None)
    if not isinstance(layers, list) or not layers or not all(isinstance(x, str) for x in layers):
        raise CheckInputError(f"{geom}: the record names no shield layer (geometry.shield.layer or .layers)")
    for layer in layers:
        if layer not in CONDUCTORS:
            raise CheckInputError(f"{geom}: shield layer {layer!r} is not a conductor of the kit "
                                  f"({', '.join(CONDUCTORS)})")
    mk = geo.get("marker_um")
    if not isinstance(mk, list) or len(mk) != 4:
        raise CheckInputError(f"{geom}: the record has no marker (geometry.marker_um = [x0, y0, x1, y1])")
    mk = [_number(v, f"{geom}: geometry.marker_um") for v in mk]
    ports_rec = geo.get("ports", [])
    if not isinstance(ports_rec, list):
        raise CheckInputError(f"{geom}: geometry.ports is not a list")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise CheckInputError(f"{gds}: not a readable GDS: {str(err).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckInputError(f"{gds}: no cell {name} (the record {geom} is of cell {name})")
    dbu = layout.dbu

    def region(ld):
        index = layout.find_layer(*ld)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    marker = region(IND).merged()
    if marker.is_empty():
        raise CheckInputError(f"{gds}: cell {name} has no IND marker (27/0)")
    box = marker.bbox()
    want = [round(v / dbu) for v in mk]
    if [box.left, box.bottom, box.right, box.top] != want:
        raise CheckInputError(f"{gds}: the IND marker of {name} spans {_um_box(box, dbu)} um, the record "
                              f"{geom} says {mk}: the record is not of this GDS")
    known = set(NONCONDUCTING)
    for num in CONDUCTORS.values():
        known |= {(num, 0), (num, 22), (num, 24)} | {(num, dt) for dt in NONCONDUCTING_DATATYPES}
    for num, _, _ in CUTS.values():
        known |= {(num, 0)} | {(num, dt) for dt in NONCONDUCTING_DATATYPES}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        ld = (info.layer, info.datatype)
        if ld in known:
            continue
        if not db.Region(cell.begin_shapes_rec(index)).interacting(marker).is_empty():
            raise CheckInputError(f"{gds}: cell {name} has shapes on layer {ld[0]}/{ld[1]} inside the IND marker, "
                                  "a layer the check does not know: can't tell whether it conducts")

    def conductor(num):
        return ((region((num, 0)) + region((num, 22))) - region((num, 24))).merged()

    drawn = {layer: conductor(num) for layer, num in CONDUCTORS.items()}
    drawn["Activ"] = drawn["Activ"] - drawn["GatPoly"]
    conductors = {layer: (r & marker).merged() for layer, r in drawn.items()}
    cuts = {}
    mim = drawn["MIM"]
    for cut, (num, lower, upper) in CUTS.items():
        r = region((num, 0))
        if cut == "TopVia1":
            r = r - mim
        elif cut == "Vmim":
            r = (r + (region((CUTS["TopVia1"][0], 0)) & mim))
        cuts[cut] = ((r & marker).merged(), lower, upper)
    ports = []
    for k, p in enumerate(ports_rec):
        if not (isinstance(p, dict) and isinstance(p.get("name"), str) and p.get("layer") in PORT_LAYERS
                and isinstance(p.get("box_um"), list) and len(p["box_um"]) == 4):
            raise CheckInputError(f"{geom}: geometry.ports[{k}] is not a port (name, layer TopMetal1 or "
                                  "TopMetal2, box_um)")
        b = [round(_number(v, f"{geom}: geometry.ports[{k}].box_um") / dbu) for v in p["box_um"]]
        ports.append((p["name"], p["layer"], db.Box(*b)))
    return Inputs(name, dbu, list(layers), conductors, cuts, region(IND_PIN).merged(), ports, marker, layout)


# ---------------------------------------------------------------- geometry


def _inner_point(region):
    """A point inside region (float database units): the centre of its largest trapezoid, or None."""
    best, point = -1, None
    for trap in region.decompose_trapezoids_to_region().each():
        if trap.area() > best:
            pts = list(trap.each_point_hull())
            best, point = trap.area(), (sum(p.x for p in pts) / len(pts), sum(p.y for p in pts) / len(pts))
    return point


def _winding(path, p):
    """Winding number of the closed polyline path (list of points) about p."""
    w = 0
    px, py = p
    for (x1, y1), (x2, y2) in zip(path, path[1:] + path[:1]):
        cross = (x2 - x1) * (py - y1) - (px - x1) * (y2 - y1)
        if y1 <= py < y2 and cross > 0:
            w += 1
        elif y2 <= py < y1 and cross < 0:
            w -= 1
    return w


class Router:
    """Routes between two points inside one polygon: over its trapezoids, through the midpoints
    of the edges they share; each leg lies in one (convex) trapezoid."""

    def __init__(self, poly):
        self.traps = [list((p.x, p.y) for p in t.each_point_hull())
                      for t in db.Region(poly).decompose_trapezoids_to_region().each()]
        self.boxes = [(min(x for x, _ in t), min(y for _, y in t), max(x for x, _ in t), max(y for _, y in t))
                      for t in self.traps]
        self.adj = collections.defaultdict(list)
        sides = collections.defaultdict(list)
        for i, t in enumerate(self.traps):
            for a, b in zip(t, t[1:] + t[:1]):
                if a == b:
                    continue
                if a[1] == b[1]:
                    sides[("h", a[1])].append((i, min(a[0], b[0]), max(a[0], b[0])))
                else:
                    sides[("s", min(a, b), max(a, b))].append((i, None, None))
        for key, members in sides.items():
            for (i, x0, x1), (j, u0, u1) in itertools.combinations(members, 2):
                if i == j:
                    continue
                if key[0] == "h":
                    lo, hi = max(x0, u0), min(x1, u1)
                    if hi > lo:
                        mid = ((lo + hi) / 2, key[1])
                        self.adj[i].append((j, mid))
                        self.adj[j].append((i, mid))
                else:
                    (ax, ay), (bx, by) = key[1], key[2]
                    mid = ((ax + bx) / 2, (ay + by) / 2)
                    self.adj[i].append((j, mid))
                    self.adj[j].append((i, mid))

    def _locate(self, p):
        for i, (t, (x0, y0, x1, y1)) in enumerate(zip(self.traps, self.boxes)):
            if x0 <= p[0] <= x1 and y0 <= p[1] <= y1 and _in_convex(t, p):
                return i
        raise CheckInputError(f"internal: point ({p[0]:g}, {p[1]:g}) lies in no trapezoid of its piece")

    def route(self, a, b):
        """[a, ..., b]: a polyline inside the polygon."""
        start, goal = self._locate(a), self._locate(b)
        prev = {start: None}
        todo = collections.deque([start])
        while todo and goal not in prev:
            i = todo.popleft()
            for j, mid in self.adj[i]:
                if j not in prev:
                    prev[j] = (i, mid)
                    todo.append(j)
        if goal not in prev:
            raise CheckInputError(f"internal: no route inside one piece from ({a[0]:g}, {a[1]:g}) to ({b[0]:g}, {b[1]:g})")
        mids = []
        i = goal
        while prev[i] is not None:
            i, mid = prev[i]
            mids.append(mid)
        return [a] + mids[::-1] + [b]


def _in_convex(pts, p):
    sign = 0
    for a, b in zip(pts, pts[1:] + pts[:1]):
        c = (b[0] - a[0]) * (p[1] - a[1]) - (b[1] - a[1]) * (p[0] - a[0])
        if c > 1e-9:
            if sign < 0:
                return False
            sign = 1
        elif c < -1e-9:
            if sign > 0:
                return False
            sign = -1
    return True


@dataclasses.dataclass
class Piece:
    layer: str
    poly: db.Polygon
    region: db.Region
    bbox: db.Box
    router: Router = None

    def route(self, a, b):
        if self.router is None:
            self.router = Router(self.poly)
        return self.router.route(a, b)

    def name(self, dbu):
        return f"{self.layer} piece at {_um_box(self.bbox, dbu)} um"


@dataclasses.dataclass
class Junction:
    cut: str               # via layer
    members: list          # cut polygons
    pieces: list           # indices of the pieces joined
    ports: dict = None     # piece index -> point inside the first cut and the piece
    router: Router = None

    def name(self, dbu):
        c = self.members[0].bbox().center()
        n = len(self.members)
        return f"{self.cut} cluster of {n} cut{'s' if n > 1 else ''} at ({c.x * dbu:.3f}, {c.y * dbu:.3f}) um"


def _holes(poly):
    return [db.Polygon(list(poly.each_point_hole(h))) for h in range(poly.holes())]


# ---------------------------------------------------------------- the check


def judge(inp):
    """(findings, summary): each finding a line that says "closed loop". CheckInputError if the
    drawing can't be judged."""
    dbu = inp.dbu
    limit = LIMIT_UM2 / dbu ** 2
    pieces = [Piece(layer, poly, db.Region(poly), poly.bbox())
              for layer, region in inp.conductors.items() for poly in region.each()]
    by_layer = collections.defaultdict(list)
    for i, p in enumerate(pieces):
        by_layer[p.layer].append(i)

    # which pieces each cut overlaps
    contacts = []  # (cut name, cut polygon, [piece indices])
    for cut, (region, lower, upper) in inp.cuts.items():
        members = list(region.each())
        if not members:
            continue
        key = {(c.bbox().left, c.bbox().bottom, c.bbox().right, c.bbox().top): k for k, c in enumerate(members)}
        touched = [[] for _ in members]
        for layer in (*lower, upper):
            for i in by_layer[layer]:
                for c in region.overlapping(pieces[i].region).each():
                    b = c.bbox()
                    touched[key[(b.left, b.bottom, b.right, b.top)]].append(i)
        contacts += [(cut, c, t) for c, t in zip(members, touched)]

    # the spiral: joined to a TopMetal1 or TopMetal2 piece under an IND.pin
    joins = Joins(len(pieces))
    find = joins.find
    for _, _, t in contacts:
        for a, b in zip(t, t[1:]):
            joins.join(a, b)
    seeds = [i for layer in PORT_LAYERS for i in by_layer[layer] if not pieces[i].region.interacting(inp.pins).is_empty()]
    if not seeds:
        raise CheckInputError(f"{inp.cell}: no IND.pin (27/2) on TopMetal1 or TopMetal2 inside the IND marker: the "
                              "check can't tell the spiral's conductor from the shield")
    spiral_roots = {find(i) for i in seeds}
    spiral = {i for i in range(len(pieces)) if find(i) in spiral_roots}
    for pname, layer, box in inp.ports:
        probe = db.Region(box)
        if inp.pins.interacting(probe).is_empty() or not any(
                pieces[i].layer == layer and not pieces[i].region.interacting(probe).is_empty() for i in spiral):
            raise CheckInputError(f"{inp.cell}: the record's port {pname} ({layer}, {_um_box(box, dbu)} um) is no "
                                  "IND.pin on the drawn spiral: the record is not of this drawing")
    for layer in inp.shield_layers:
        joined = [i for i in by_layer[layer] if i in spiral]
        if joined:
            raise CheckInputError(f"{inp.cell}: the {pieces[joined[0]].name(dbu)} is joined to the spiral's conductor "
                                  f"(the pieces under the IND.pin shapes): the check can't tell the shield from the "
                                  "spiral")
        if not by_layer[layer]:
            raise CheckInputError(f"{inp.cell}: no {layer} inside the IND marker: no shield to judge")
    shield = [i for i in range(len(pieces)) if i not in spiral]
    findings = []

    # loops on one layer: the holes of each piece
    largest = 0.0
    for i in shield:
        for hole in _holes(pieces[i].poly):
            area = hole.area()
            largest = max(largest, area)
            if area > limit:
                findings.append((area, f"closed loop on {pieces[i].layer}: a ring of one piece encloses "
                                       f"{area * dbu ** 2:.3f} um^2 at {_um_box(hole.bbox(), dbu)} um "
                                       f"(a hole of the {pieces[i].name(dbu)})"))

    # junctions: cuts of one via layer joining the same pieces inside one connected part of their overlap
    groups = collections.defaultdict(list)
    for cut, poly, t in contacts:
        t = sorted(set(t))
        if len(t) >= 2 and t[0] not in spiral:
            groups[(cut, tuple(t))].append(poly)
    junctions = []
    for (cut, t), members in groups.items():
        overlap = pieces[t[0]].region
        for i in t[1:]:
            overlap = overlap & pieces[i].region
        parts = list(overlap.merged().each())
        owner = list(range(len(parts)))

        def top(x):
            while owner[x] != x:
                x = owner[x]
            return x

        clusters = collections.defaultdict(list)
        for k, poly in enumerate(members):
            r = db.Region(poly)
            hit = [n for n, part in enumerate(parts) if not (db.Region(part) & r).is_empty()]
            for a, b in zip(hit, hit[1:]):
                owner[top(a)] = top(b)
            clusters[("part", top(hit[0])) if hit else ("cut", k)].append(poly)
        merged = collections.defaultdict(list)
        for key, polys in clusters.items():
            merged[("part", top(key[1])) if key[0] == "part" else key] += polys
        for polys in merged.values():
            polys.sort(key=lambda p: (p.bbox().left, p.bbox().bottom))
            first = db.Region(polys[0])
            ports = {}
            for i in t:
                point = _inner_point(first & pieces[i].region)
                if point is None:
                    raise CheckInputError(f"internal: a {cut} cut overlaps the {pieces[i].name(dbu)} in no area")
                ports[i] = point
            junctions.append(Junction(cut, polys, list(t), ports, Router(polys[0])))

    # the graph: shield pieces and junctions
    nodes = [("piece", i) for i in shield] + [("junction", j) for j in range(len(junctions))]
    index = {node: n for n, node in enumerate(nodes)}
    edges = [(index[("junction", j)], index[("piece", i)]) for j, jn in enumerate(junctions) for i in jn.pieces]
    basis = _cycle_basis(len(nodes), edges)
    if len(basis) > MAX_LOOPS:
        raise CheckInputError(f"{inp.cell}: {len(basis)} independent loops of shield conductor, more than the "
                              f"{MAX_LOOPS} the check enumerates: can't judge them all")
    for cycle in _simple_cycles(basis, edges):
        area, where, text = _enclosed(cycle, nodes, pieces, junctions, dbu)
        largest = max(largest, area)
        if area > limit:
            layers = sorted({pieces[nodes[n][1]].layer for n in cycle if nodes[n][0] == "piece"},
                            key=list(CONDUCTORS).index)
            cuts = sorted({junctions[nodes[n][1]].cut for n in cycle if nodes[n][0] == "junction"},
                          key=list(CUTS).index)
            findings.append((area, f"closed loop on {'+'.join(layers)} through {'+'.join(cuts)}: encloses "
                                   f"{area * dbu ** 2:.3f} um^2 at {_um_box(where, dbu)} um: {text}"))
    findings.sort(key=lambda f: -f[0])
    used = sorted({pieces[i].layer for i in shield}, key=list(CONDUCTORS).index)
    summary = (f"{_n(len(shield), 'piece')} of shield conductor ({'+'.join(used)}) apart from the spiral's "
               f"{len(spiral)} (joined to {_n(len(seeds), 'piece')} under IND.pin, not followed), "
               f"{_n(len(junctions), 'junction')}, {_n(len(basis), 'independent loop')} through cuts; "
               f"largest area enclosed {largest * dbu ** 2:.3f} um^2")
    return [f for _, f in findings], summary


def _n(k, what):
    return f"{k} {what}{'' if k == 1 else 's'}"


def _cycle_basis(n, edges):
    """Fundamental cycles of the graph (n nodes, edges as node pairs), each a bit mask of edges."""
    joins = Joins(n)
    tree, extra = [], []
    for k, (u, v) in enumerate(edges):
        (tree if joins.join(u, v) else extra).append(k)
    adj = collections.defaultdict(list)
    for k in tree:
        u, v = edges[k]
        adj[u].append((v, k))
        adj[v].append((u, k))

    def tree_path(a, b):
        prev = {a: None}
        todo = [a]
        while todo:
            x = todo.pop()
            for y, k in adj[x]:
                if y not in prev:
                    prev[y] = (x, k)
                    todo.append(y)
        mask = 0
        while b != a:
            b, k = prev[b]
            mask |= 1 << k
        return mask

    return [tree_path(*edges[k]) | (1 << k) for k in extra]


def _simple_cycles(basis, edges):
    """Every simple cycle (list of nodes in walking order) among the sums of basis cycles."""
    mask = 0
    for k in range(1, 2 ** len(basis)):
        mask ^= basis[(k & -k).bit_length() - 1]  # Gray code: one basis cycle in or out a step
        chosen = [i for i in range(mask.bit_length()) if mask >> i & 1]
        at = collections.defaultdict(list)
        for i in chosen:
            for x in edges[i]:
                at[x].append(i)
        if any(len(v) != 2 for v in at.values()):
            continue
        first = chosen[0]
        walk, node, e = [edges[first][0]], edges[first][1], first
        while node != walk[0]:
            walk.append(node)
            a, b = at[node]
            e = b if a == e else a
            u, v = edges[e]
            node = v if u == node else u
        if len(walk) == len(chosen):
            yield walk


def _enclosed(cycle, nodes, pieces, junctions, dbu):
    """(area in dbu^2, box of what it holds, description) of one simple cycle of the graph."""
    path, union, text = [], db.Region(), []
    m = len(cycle)
    for k, n in enumerate(cycle):
        kind, ref = nodes[n]
        before, after = nodes[cycle[k - 1]][1], nodes[cycle[(k + 1) % m]][1]
        if kind == "piece":
            a, b = junctions[before].ports[ref], junctions[after].ports[ref]
            path += pieces[ref].route(a, b)[:-1]
            union.insert(pieces[ref].poly)
            text.append(pieces[ref].name(dbu))
        else:
            jn = junctions[ref]
            path += jn.router.route(jn.ports[before], jn.ports[after])[:-1]
            union.insert(jn.members[0])
            text.append(jn.name(dbu))
    area, where = 0, db.Box()
    for poly in union.merged().each():
        for hole in _holes(poly):
            p = _inner_point(db.Region(hole))
            if p is not None and _winding(path, p) != 0:
                area += hole.area()
                where += hole.bbox()
    return area, where, "; ".join(text)


# ---------------------------------------------------------------- command


def check(gds, geom):
    """(exit code, lines to print)."""
    try:
        inp = read(gds, geom)
        findings, summary = judge(inp)
    except CheckInputError as err:
        return 2, [f"shield_loop: can't judge: {err}"]
    if findings:
        head = (f"{len(findings)} closed loop{'s' if len(findings) != 1 else ''} of shield conductor inside the IND "
                f"marker enclosing more than {LIMIT_UM2:g} um^2")
        lines = [f"shield_loop: {inp.cell}: FAIL: {head}"] + [f"shield_loop: {inp.cell}: {f}" for f in findings[:SHOW]]
        if len(findings) > SHOW:
            lines.append(f"shield_loop: {inp.cell}: ... and {len(findings) - SHOW} more closed loops (smaller)")
        return 1, lines
    return 0, [f"shield_loop: {inp.cell}: pass: {summary}, none over {LIMIT_UM2:g} um^2"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m kimcoil.checks.shield_loop build/gds/CELL.gds build/geom/CELL.json", file=sys.stderr)
        return 2
    code, lines = check(*argv)
    print("\n".join(lines), file=sys.stdout if code != 2 else sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
