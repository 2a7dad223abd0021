"""Own extraction of a spiral cell for signoff's pex (architecture sec. 8; design review R1, R2).

    python -m kimcoil.pex CELL [CELL ...] [--root DIR]

Magic can't extract the kit's inductor, so signoff takes the project's own netlist as the
cell's `extracted` (signoff help drawn: it must match the schematic and hold at least half of
Magic's capacitance). For each CELL, from the project root:

  reads   build/gds/CELL.gds, build/geom/CELL.json, build/cells/CELL.spice (the schematic)
  writes  build/pex/CELL_rest.gds          the cell, flat, without its modelled path inside the IND
                                           marker: the drawn shapes that carry the record's segments
                                           (TopMetal2 turns and lead drops, TopMetal1 crossings, the
                                           two-port cells' TopMetal1 underpass, the LA and LB port pads)
                                           and the cuts of its path landings (geometry.vias, path
                                           true); classify() places every shape of SPIRAL_LAYERS from
                                           the record and the drawing and refuses one it can't place.
                                           Kept: the centre tap's lead, landings, Metal5 underpass and
                                           cuts, shield, strap, tie, the port stubs beyond the marker
                                           with their pins. The tap-point landing's TopVia2 cuts, under
                                           the path's ring, are the junction of tap and path and go
                                           with the path.
          build/pex/CELL_couple.gds        centre-tapped cells (inductor3) only: the cell, flat, whole,
                                           its path opened at the centre-tap point (TopMetal2 and the
                                           tap-point landing's TopVia2 cuts cut away within w/2 + s of
                                           it), so that LA's half, LB's half and LC are three nets
                                           (port_nets holds them apart before the copy is written)
          build/pex/CELL_rest_ports.spice, build/pex/CELL_couple_ports.spice
                                           helper schematics: CELL's ports, no device
  runs    signoff extract signoff/spirals_rest.toml CELL_rest (and CELL_couple) --to build/pex/magic
          (Magic's capacitance of the copies; a helper configuration, not a sign-off one)
  writes  build/extracted/CELL.spice       .subckt CELL <the schematic's ports>: the schematic's
                                           kit device line unchanged (pins as the kit symbol
                                           orders them, no m=), the pi's Cs, Cox, Csub, Rsub as
                                           plain C and R lines (kimcoil.netlist.shunt_lines, the
                                           pi over the record's shield), Magic's capacitors of the
                                           rest without LC (Crest), and of the couple copy those
                                           with LC as a node (Ccouple: the tap to the shield or
                                           silicon, to LA's half, to LB's half)

The path's own C to ground and its turn coupling stay the pi's: no Magic capacitor between LA,
LB and VSS comes from the couple copy, where the path is drawn. The couplings between the kept tap
and the removed path (the lower landing under the LA and LB leads, the LC lead beside them, the
underpass under the path's crossings) come from the couple copy only. kimcoil.tap gives the same
figures as a model (tests/test_tap.py holds the two together).

The series branch (Ls, Rs(f, T)) is not in CELL.spice: it is the `.subckt inductor3` /
`inductor` of build/models/series_library.spice (`make models`), named in signoff/spirals.toml's
[spice] include. Each file is written whole or not at all; on any error (either Magic run
included) nothing of CELL is replaced. Errors are PexError (a KimcoilError) naming the file,
line, field or shape.
"""

from __future__ import annotations

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

from . import Joins, KimcoilError, write_text
from . import model as _model
from . import netlist as _netlist
from . import stack as _stack
from .layout.layers import LAYERS

REST_CONFIG = "signoff/spirals_rest.toml"
REST_SUFFIX = "_rest"
COUPLE_SUFFIX = "_couple"
# the layers a spiral and its centre tap are drawn on; classify() places each shape on them
SPIRAL_METALS = ("TopMetal2", "TopMetal1", "Metal5")
SPIRAL_CUTS = ("TopVia2", "TopVia1")
SPIRAL_LAYERS = SPIRAL_METALS + SPIRAL_CUTS
VIA_JOINS = {"TopVia2": ("TopMetal2", "TopMetal1"), "TopVia1": ("TopMetal1", "Metal5")}  # cut: (upper, lower)
TAP_ROUTES = ("underpass", "direct")  # kimcoil.geometry.SymmetricSpiral.tap_route of a drawn tap
FOOT_TOL_NM = 20  # the path's footprint grown by this (snapped 45-degree outlines)
# kit device -> its pins as the kit symbol orders them (design review R2)
KIT_PINS = {"inductor3": ("LA", "LC", "LB", "B"), "inductor": ("p", "m", "sub")}
DECK_KEYS = ("w", "s", "d", "nr_r")

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class PexError(KimcoilError):
    """An input that kimcoil.pex refuses, or a step that failed; the message names the file."""


def spice_number(text: str, where: str) -> float:
    """'7.99u' -> 7.99e-6; anything else than a number with an optional scale suffix is refused."""
    hit = _NUMBER.match(text.strip())
    if not hit:
        raise PexError(f"{where}: {text!r} is not a SPICE number")
    return float(hit.group(1)) * _SUFFIX.get((hit.group(2) or "").lower(), 1.0)


def paths(cell: str, root=".") -> dict[str, pathlib.Path]:
    """Every file kimcoil.pex reads or writes for CELL, under the project root."""
    r = pathlib.Path(root)
    rest = cell + REST_SUFFIX
    return {
        "gds": r / "build" / "gds" / f"{cell}.gds",
        "record": r / "build" / "geom" / f"{cell}.json",
        "schematic": r / "build" / "cells" / f"{cell}.spice",
        "rest_gds": r / "build" / "pex" / f"{rest}.gds",
        "rest_schematic": r / "build" / "pex" / f"{rest}_ports.spice",
        "rest_magic_dir": r / "build" / "pex" / "magic",
        "rest_magic": r / "build" / "pex" / "magic" / f"{rest}.spice",
        "couple_gds": r / "build" / "pex" / f"{cell}{COUPLE_SUFFIX}.gds",
        "couple_schematic": r / "build" / "pex" / f"{cell}{COUPLE_SUFFIX}_ports.spice",
        "couple_magic": r / "build" / "pex" / "magic" / f"{cell}{COUPLE_SUFFIX}.spice",
        "config": r / REST_CONFIG,
        "extracted": r / "build" / "extracted" / f"{cell}.spice",
    }


# ---------------------------------------------------------------- the schematic


def _cards(text: str, path) -> list[tuple[int, str]]:
    """(first line number, card) with '+' continuations joined; comments and blank lines dropped."""
    out: list[tuple[int, str]] = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise PexError(f"{path}:{n}: continuation line '+' with no card before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
            continue
        out.append((n, s))
    return out


def read_schematic(text: str, cell: str, path="schematic") -> dict:
    """The schematic netlist of a spiral cell: {'ports': [...], 'device': the kit device line as
    written, 'kind': 'inductor3' | 'inductor', 'nets': {kit pin: net}, 'deck': (w, s, d in um, nr_r)}.
    Refuses a cell that holds anything but one kit inductor."""
    cards = _cards(text, path)
    start = [i for i, (_, c) in enumerate(cards) if c.split()[0].lower() == ".subckt" and len(c.split()) > 1
             and c.split()[1] == cell]
    if len(start) != 1:
        raise PexError(f"{path}: {len(start)} '.subckt {cell}' lines; one wanted")
    i0 = start[0]
    head = cards[i0][1].split()
    ports = [t for t in head[2:] if "=" not in t]
    if not ports:
        raise PexError(f"{path}:{cards[i0][0]}: .subckt {cell} has no ports")
    if len(set(ports)) != len(ports):
        raise PexError(f"{path}:{cards[i0][0]}: .subckt {cell} repeats a port: {' '.join(ports)}")
    body = []
    for n, c in cards[i0 + 1:]:
        word = c.split()[0].lower()
        if word == ".ends":
            break
        if word == ".subckt":
            raise PexError(f"{path}:{n}: .subckt inside .subckt {cell}")
        body.append((n, c))
    else:
        raise PexError(f"{path}: .subckt {cell} has no .ends (file cut short?)")
    devices = []
    for n, c in body:
        tok = c.split()
        if tok[0][0] in "xX" and any(t in KIT_PINS for t in tok[1:]):
            devices.append((n, c, tok))
        else:
            raise PexError(f"{path}:{n}: {c!r} is no kit inductor; kimcoil.pex extracts cells of one kit inductor only")
    if len(devices) != 1:
        raise PexError(f"{path}: .subckt {cell} holds {len(devices)} kit inductors; one wanted")
    n, line, tok = devices[0]
    k = next(j for j, t in enumerate(tok) if t in KIT_PINS)
    kind, nodes, params = tok[k], tok[1:k], tok[k + 1:]
    pins = KIT_PINS[kind]
    if len(nodes) != len(pins):
        raise PexError(f"{path}:{n}: {kind} takes {len(pins)} pins ({' '.join(pins)}), the line gives {len(nodes)}")
    values = {}
    for p in params:
        key, eq, val = p.partition("=")
        if not eq or not key:
            raise PexError(f"{path}:{n}: {p!r} is no key=value parameter")
        values[key.lower()] = val
    if "m" in values:
        raise PexError(f"{path}:{n}: the device line carries m={values['m']}; the kit inductor takes none (design review R2)")
    missing = [key for key in DECK_KEYS if key not in values]
    if missing:
        raise PexError(f"{path}:{n}: the {kind} line lacks {', '.join(missing)}")
    unknown = sorted(set(values) - set(DECK_KEYS))
    if unknown:
        raise PexError(f"{path}:{n}: the {kind} line carries unknown parameters {', '.join(unknown)}")
    w, s, d = (spice_number(values[key], f"{path}:{n}: {key}") * 1e6 for key in ("w", "s", "d"))
    nr = spice_number(values["nr_r"], f"{path}:{n}: nr_r")
    if nr != int(nr) or nr < 1:
        raise PexError(f"{path}:{n}: nr_r={values['nr_r']} is not a whole number of at least 1")
    for net in nodes:
        if net not in ports:
            raise PexError(f"{path}:{n}: the {kind} pin net {net} is no port of {cell}; kimcoil.pex wants every pin on a port")
    return {"ports": ports, "device": line, "kind": kind, "nets": dict(zip(pins, nodes)), "deck": (w, s, d, int(nr)),
            "line": n}


def check_deck(sch: dict, pi, path="schematic") -> None:
    """The schematic's w, s, d, nr_r must pick this cell in the series library (within its window)."""
    if pi.deck is None:
        raise PexError(f"{pi.cell}: the geometry record has no deck reading (deck_w .. deck_nr_r)")
    for key, a, b in zip(DECK_KEYS, sch["deck"], pi.deck):
        if key == "nr_r":
            if a != b:
                raise PexError(f"{path}:{sch['line']}: nr_r={a}, the record's deck reading is {b}")
        elif abs(a - b) >= _netlist.DECK_TOL_UM:
            raise PexError(f"{path}:{sch['line']}: {key} = {a:.6g} um, the record's deck reading is {b:.6g} um "
                           f"(the series library matches within {_netlist.DECK_TOL_UM} um)")
    if (sch["kind"] == "inductor3") != bool(pi.centre_tap):
        raise PexError(f"{path}:{sch['line']}: the schematic's {sch['kind']} and the record "
                       f"({'centre-tapped' if pi.centre_tap else 'two-port'}) disagree")


# ---------------------------------------------------------------- the stripped copy and the couple copy


def _marker(layout, top, rec: dict, gds) -> "object":
    import klayout.db as db

    li = layout.find_layer(*LAYERS["IND"])
    shapes = [] if li is None else list(db.Region(top.begin_shapes_rec(li)).merged().each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise PexError(f"{gds}: {len(shapes)} IND marker shapes (27/0){'' if len(shapes) != 1 else ', not a box'}; one box wanted")
    box = shapes[0].bbox()
    try:
        want = [round(float(v) * 1000) for v in rec["geometry"]["marker_um"]]
    except (KeyError, TypeError, ValueError):
        raise PexError(f"{rec.get('cell')}: geometry.marker_um missing or not four numbers") from None
    got = [box.left, box.bottom, box.right, box.top]
    if len(want) != 4 or got != want:
        raise PexError(f"{gds}: IND marker {[v / 1000 for v in got]} um, the record's geometry.marker_um is "
                       f"{[v / 1000 for v in want] if len(want) == 4 else rec['geometry']['marker_um']}")
    return box


def _um(box) -> str:
    return "[" + ", ".join(f"{v / 1000:g}" for v in (box.left, box.bottom, box.right, box.top)) + "] um"


def _nm(value, what: str) -> int:
    try:
        return round(float(value) * 1000)
    except (TypeError, ValueError):
        raise PexError(f"{what} = {value!r} is not a number") from None


def path_of(rec: dict) -> dict:
    """What the record says of the modelled path, nm: {'segments': {metal: [(p0, p1, w)]},
    'landings': {cut layer: [(box, path)]}}. Refuses a segment on a layer outside SPIRAL_METALS, a
    landing outside SPIRAL_CUTS, a field that is no number."""
    cell = rec.get("cell")
    g = rec.get("geometry", {})
    segs: dict[str, list] = {}
    raw = g.get("segments") or []
    if not raw:
        raise PexError(f"{cell}: geometry.segments is empty; kimcoil.pex finds the path by its centre lines")
    for k, s in enumerate(raw):
        layer = s.get("layer")
        if layer not in SPIRAL_METALS:
            raise PexError(f"{cell}: geometry.segments[{k}] on {layer!r}; kimcoil.pex takes the path on "
                           f"{', '.join(SPIRAL_METALS)}")
        p0 = (_nm(s.get("x0"), f"{cell}: geometry.segments[{k}].x0"), _nm(s.get("y0"), f"{cell}: geometry.segments[{k}].y0"))
        p1 = (_nm(s.get("x1"), f"{cell}: geometry.segments[{k}].x1"), _nm(s.get("y1"), f"{cell}: geometry.segments[{k}].y1"))
        w = _nm(s.get("w_um"), f"{cell}: geometry.segments[{k}].w_um")
        if w <= 0:
            raise PexError(f"{cell}: geometry.segments[{k}].w_um = {s.get('w_um')!r} is not above zero")
        segs.setdefault(layer, []).append((p0, p1, w))
    lands: dict[str, list] = {}
    for k, v in enumerate(g.get("vias") or []):
        layer, box, path = v.get("layer"), v.get("box_um"), v.get("path")
        if layer not in SPIRAL_CUTS:
            raise PexError(f"{cell}: geometry.vias[{k}] on {layer!r}; kimcoil.pex knows the cuts {', '.join(SPIRAL_CUTS)}")
        if not isinstance(box, list) or len(box) != 4 or not isinstance(path, bool):
            raise PexError(f"{cell}: geometry.vias[{k}] lacks box_um (four numbers) or path (true or false)")
        lands.setdefault(layer, []).append((tuple(_nm(b, f"{cell}: geometry.vias[{k}].box_um") for b in box), path))
    return {"segments": segs, "landings": lands}


def _footprint(segs) -> "object":
    """The path's metal on one layer as its centre lines draw it: each segment a rectangle w wide,
    carried w/2 past both ends (so that a mitred 45- or 90-degree bend lies inside), grown by FOOT_TOL_NM."""
    import klayout.db as db

    out = db.Region()
    for (x0, y0), (x1, y1), w in segs:
        length = math.hypot(x1 - x0, y1 - y0)
        if length == 0:
            continue
        ux, uy = (x1 - x0) / length, (y1 - y0) / length
        h = w / 2 + FOOT_TOL_NM
        a = (x0 - ux * h, y0 - uy * h)
        b = (x1 + ux * h, y1 + uy * h)
        pts = [(a[0] - uy * h, a[1] + ux * h), (b[0] - uy * h, b[1] + ux * h), (b[0] + uy * h, b[1] - ux * h),
               (a[0] + uy * h, a[1] - ux * h)]
        out.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in pts]))
    return out.merged()


def classify(layout, top, rec: dict, box, where) -> dict:
    """Each drawn shape of SPIRAL_LAYERS that reaches inside the IND marker box, placed from the
    record (path_of) and the drawing:

    - a metal shape is path when centre lines of the record's segments on its layer run inside it
      (its interior, not its edge) for at least half a segment's width in all; then its part inside
      the marker must lie within the path's footprint (_footprint, the path landings): a shape that
      holds path and other metal is refused. It is kept when no centre line of its layer enters it.
    - a cut is path when it lies in a path landing of its layer (geometry.vias, path true), kept
      when it lies in a landing with path false.
    Anything else (a centre line that enters a shape by less than w/2, a cut in no landing or in
    both kinds) is a PexError naming the layer and the shape's box; nothing is guessed.
    Returns {layer: {'path': [polygons], 'kept': [polygons], 'outside': [polygons]}} ('outside':
    wholly beyond the marker)."""
    import klayout.db as db

    cell = rec["cell"]
    known = path_of(rec)
    inside = db.Region(box)
    out = {}
    for lname in SPIRAL_LAYERS:
        li = layout.find_layer(*LAYERS[lname])
        sorted_ = {"path": [], "kept": [], "outside": []}
        out[lname] = sorted_
        if li is None:
            continue
        shapes = db.Region(top.shapes(li))
        shapes.merged_semantics = False
        if lname in SPIRAL_METALS:
            segs = known["segments"].get(lname, [])
            lines = db.Edges([db.Edge(db.Point(*p0), db.Point(*p1)) for p0, p1, _ in segs])
            half_w = min((w for *_, w in segs), default=0) / 2
            foot = _footprint(segs)
            foot += db.Region([db.Box(*b) for b, path in known["landings"].get("TopVia2", []) if path])
            foot.merge()
        for poly in shapes.each():
            poly = poly.dup()
            here = db.Region(poly)
            if (here & inside).is_empty():
                sorted_["outside"].append(poly)
                continue
            name = f"{cell}: {lname} shape {_um(poly.bbox())} inside the IND marker"
            if lname in SPIRAL_METALS:
                run = lines.inside_part(here).length() if segs else 0
                if run == 0:
                    sorted_["kept"].append(poly)
                elif run >= half_w:
                    extra = (here & inside) - foot
                    if not extra.is_empty():
                        raise PexError(f"{where}: {name}: holds the path and {extra.area() * 1e-6:.4g} um2 of other "
                                       f"metal beyond the path's footprint, at {_um(extra.bbox())}; draw the "
                                       "path and the rest as shapes apart")
                    sorted_["path"].append(poly)
                else:
                    raise PexError(f"{where}: {name}: the path's centre lines run {run / 1000:g} um inside it, "
                                   f"less than half their width ({half_w / 1000:g} um): neither path nor clear of it")
            else:
                b = poly.bbox()
                tags = {path for lb, path in known["landings"].get(lname, [])
                        if db.Box(*lb).contains(b.p1) and db.Box(*lb).contains(b.p2)}
                if tags == {True}:
                    sorted_["path"].append(poly)
                elif tags == {False}:
                    sorted_["kept"].append(poly)
                else:
                    raise PexError(f"{where}: {name}: " + ("in no landing of geometry.vias" if not tags else
                                                           "in a path landing and a tap landing at once")
                                   + "; neither path nor kept")
    return out


def _flat(gds, cell: str):
    import klayout.db as db

    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise PexError(f"{gds}: layout missing (make gds)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise PexError(f"{gds}: not a readable GDS: {e}") from None
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{gds}: holds no cell {cell}")
    top.flatten(-1, True)
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(other)
    return layout, top


def _stubs(layout, top, rec: dict, box, gds) -> dict:
    """Every port keeps its stub and pin beyond the marker: {port: stub area um2}."""
    import klayout.db as db

    cell = rec["cell"]
    stubs = {}
    for port in rec["geometry"].get("ports", []):
        layer = port.get("layer")
        if layer not in SPIRAL_METALS or f"{layer}.pin" not in LAYERS:
            raise PexError(f"{cell}: port {port.get('name')} on {layer!r}, no spiral layer with a pin layer")
        metal = db.Region(top.shapes(layout.layer(*LAYERS[layer])))
        pins = db.Region(top.shapes(layout.layer(*LAYERS[f"{layer}.pin"])))
        x0, _, x1, _ = (round(float(v) * 1000) for v in port["box_um"])
        column = db.Region(db.Box(x0, box.bottom - 10 ** 6, x1, box.bottom))  # below the marker's bottom edge
        stub = metal & column
        if stub.is_empty() or (pins & stub).is_empty():
            raise PexError(f"{gds}: port {port['name']}: no {layer} stub with its pin beyond the IND marker")
        stubs[port["name"]] = stub.area() * layout.dbu ** 2
    if not stubs:
        raise PexError(f"{cell}: geometry.ports is empty")
    return stubs


def _write_gds(layout, top, name: str, out) -> None:
    import klayout.db as db

    out = pathlib.Path(out)
    top.name = name
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{out.stem}.", suffix=".gds", dir=out.parent)
    os.close(fd)
    try:
        layout.write(tmp)
        check = db.Layout()
        check.read(tmp)
        if check.cell(name) is None:
            raise PexError(f"{tmp}: written GDS lacks cell {name}")
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


def _replace(layout, top, lname: str, polys) -> None:
    import klayout.db as db

    li = layout.layer(*LAYERS[lname])
    top.shapes(li).clear()
    top.shapes(li).insert(db.Region(polys) if not isinstance(polys, db.Region) else polys)


def strip(gds, rec: dict, out, name: str) -> dict:
    """Write a flat copy of the record's cell from gds to out, as cell `name`, without the modelled
    path inside the IND marker (classify: its metal shapes and its landings' cuts); every other
    shape of SPIRAL_LAYERS (the centre tap's lead, landings, underpass and cuts), every other layer
    and the port stubs beyond the marker stay. A kept cut whose upper or lower metal went with the
    path is the junction of tap and path (the tap-point landing's TopVia2 cuts under the ring): it
    goes too, else Magic reads it as a floating piece of its metals. Returns {layer: removed and
    kept area um2}, the junction cuts removed by layer, the port stubs, the marker."""
    import klayout.db as db

    gds = pathlib.Path(gds)
    cell = rec["cell"]
    path_of(rec)  # a record the strip can't read is refused before the GDS is read
    layout, top = _flat(gds, cell)
    box = _marker(layout, top, rec, gds)
    inside = db.Region(box)
    placed = classify(layout, top, rec, box, gds)
    stubs = _stubs(layout, top, rec, box, gds)
    removed, kept, left = {}, {}, {}
    for lname in SPIRAL_METALS:
        got = placed[lname]
        path = db.Region(got["path"])
        left[lname] = db.Region(got["kept"]) + db.Region(got["outside"]) + (path - inside)
        removed[lname] = (path & inside).area() * layout.dbu ** 2
        kept[lname] = (db.Region(got["kept"]) & inside).area() * layout.dbu ** 2
        _replace(layout, top, lname, left[lname])
    junction = {}
    for lname in SPIRAL_CUTS:
        got = placed[lname]
        upper, lower = VIA_JOINS[lname]
        keep, joint = [], []
        for poly in got["kept"]:
            cut = db.Region(poly)
            (keep if (cut - left[upper]).is_empty() and (cut - left[lower]).is_empty() else joint).append(poly)
        path = db.Region(got["path"])
        removed[lname] = (path & inside).area() * layout.dbu ** 2 + sum(p.area() for p in joint) * layout.dbu ** 2
        kept[lname] = (db.Region(keep) & inside).area() * layout.dbu ** 2
        junction[lname] = len(joint)
        _replace(layout, top, lname, db.Region(keep) + db.Region(got["outside"]) + (path - inside))
    _write_gds(layout, top, name, out)
    return {"removed_um2": removed, "kept_um2": kept, "junction_cuts": junction, "stubs_um2": stubs,
            "marker_um": [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]}


def tap_point(rec: dict) -> tuple[int, int, int, int]:
    """(x, y, w, gap) in nm of a centre-tapped record: the tap point, the path width, and the gap
    that opens the path there (the turn spacing s)."""
    g = rec["geometry"]
    ct = g.get("centre_tap")
    if not isinstance(ct, dict) or ct.get("route") not in TAP_ROUTES:
        raise PexError(f"{rec.get('cell')}: geometry.centre_tap {ct!r} names no tap route "
                       f"({', '.join(TAP_ROUTES)}); the couple copy is for centre-tapped cells")
    return (_nm(ct.get("x_um"), f"{rec.get('cell')}: geometry.centre_tap.x_um"),
            _nm(ct.get("y_um"), f"{rec.get('cell')}: geometry.centre_tap.y_um"),
            _nm(g.get("w_um"), f"{rec.get('cell')}: geometry.w_um"), _nm(g.get("s_um"), f"{rec.get('cell')}: geometry.s_um"))


def couple(gds, rec: dict, out, name: str) -> dict:
    """Write the couple copy of a centre-tapped cell: flat, every shape kept, the path opened at the
    tap point so that LA's half, LB's half and the tap are three nets. The opening is the square
    `zone` about the tap point, w/2 + s each way: TopMetal2 is cut away in it (the innermost ring
    across its width, and a direct tap lead back to s from the ring) and so are the TopVia2 cuts of
    the tap-point landing; the landing's TopMetal1, TopVia1 and the Metal5 underpass stay, so the
    tap keeps its drawn conductors. The zone may touch no other path shape than the ring that holds
    the tap point, else PexError. Returns the zone and the areas cut."""
    import klayout.db as db

    gds = pathlib.Path(gds)
    cell = rec["cell"]
    x, y, w, gap = tap_point(rec)
    path_of(rec)
    layout, top = _flat(gds, cell)
    box = _marker(layout, top, rec, gds)
    placed = classify(layout, top, rec, box, gds)
    _stubs(layout, top, rec, box, gds)
    h = w // 2 + gap
    zone = db.Box(x - h, y - h, x + h, y + h)
    zr = db.Region(zone)
    ring = [p for p in placed["TopMetal2"]["path"] if p.inside(db.Point(x, y))]
    if len(ring) != 1:
        raise PexError(f"{gds}: {len(ring)} TopMetal2 path shapes hold the tap point ({x / 1000:g}, {y / 1000:g}) um; one wanted")
    for lname, got in placed.items():
        for poly in got["path"]:
            if poly != ring[0] and not (db.Region(poly) & zr).is_empty():
                raise PexError(f"{gds}: the opening {_um(zone)} at the tap point would cut the {lname} path shape "
                               f"{_um(poly.bbox())}, not the ring that holds the tap point")
    cut = {}
    tm2 = db.Region(placed["TopMetal2"]["path"] + placed["TopMetal2"]["kept"] + placed["TopMetal2"]["outside"])
    cut["TopMetal2"] = (tm2 & zr).area() * layout.dbu ** 2
    _replace(layout, top, "TopMetal2", tm2 - zr)
    tv2 = placed["TopVia2"]
    gone = [p for p in tv2["kept"] if p.bbox().inside(zone)]
    if placed["TopVia1"]["kept"] and not gone:
        raise PexError(f"{gds}: no TopVia2 cut of the tap-point landing inside the opening {_um(zone)}")
    cut["TopVia2"] = sum(p.area() for p in gone) * layout.dbu ** 2
    _replace(layout, top, "TopVia2", [p for p in tv2["path"] + tv2["kept"] + tv2["outside"] if p not in gone])
    nets = port_nets(layout, top, rec, box)
    if len({nets.get(k) for k in ("LA", "LB", "LC")}) != 3 or None in (nets.get(k) for k in ("LA", "LB", "LC")):
        raise PexError(f"{gds}: the opening {_um(zone)} leaves LA, LB and LC as nets {nets}; three nets wanted")
    _write_gds(layout, top, name, out)
    return {"zone_um": [v / 1000 for v in (zone.left, zone.bottom, zone.right, zone.top)], "cut_um2": cut}


def port_nets(layout, top, rec: dict, box) -> dict:
    """Which ports the spiral layers join: {port: net number}, from the merged TopMetal2, TopMetal1
    and Metal5 pieces joined where a TopVia2 or TopVia1 cut lies in both metals it joins, each port
    found by its stub beyond the marker's bottom edge."""
    import klayout.db as db

    pieces = []
    for lname in SPIRAL_METALS:
        li = layout.find_layer(*LAYERS[lname])
        region = db.Region() if li is None else db.Region(top.shapes(li)).merged()
        pieces += [(lname, db.Region(p)) for p in region.each()]
    joins = Joins(len(pieces))
    for via, (upper, lower) in VIA_JOINS.items():
        li = layout.find_layer(*LAYERS[via])
        if li is None:
            continue
        cuts = db.Region(top.shapes(li))
        for i, (la, ra) in enumerate(pieces):
            if la != upper:
                continue
            here = cuts & ra
            if here.is_empty():
                continue
            for j, (lb, rb) in enumerate(pieces):
                if lb == lower and not (here & rb).is_empty():
                    joins.join(j, i)
    nets = {}
    for port in rec["geometry"].get("ports", []):
        x0, _, x1, _ = (round(float(v) * 1000) for v in port["box_um"])
        column = db.Region(db.Box(x0, box.bottom - 10 ** 6, x1, box.bottom))
        hit = [k for k, (lname, r) in enumerate(pieces) if lname == port["layer"] and not (r & column).is_empty()]
        if len(hit) != 1:
            raise PexError(f"{rec['cell']}: port {port['name']}: {len(hit)} {port['layer']} pieces at its stub; one wanted")
        nets[port["name"]] = joins.find(hit[0])
    return nets


def helper_schematic(cell: str, ports, suffix: str = REST_SUFFIX) -> str:
    """The helper schematic of CELL_rest or CELL_couple: CELL's ports, no device."""
    name = cell + suffix
    what = {REST_SUFFIX: f"{cell} without its modelled path",
            COUPLE_SUFFIX: f"{cell} with its path opened at the centre tap"}[suffix]
    return (f"* {name}: HELPER of kimcoil.pex, not a sign-off schematic. The ports of {cell}\n"
            f"* (build/cells/{cell}.spice) and no device, so that `signoff extract {REST_CONFIG} {name}`\n"
            f"* gives Magic's capacitance of build/pex/{name}.gds, {what}.\n"
            f".subckt {name} {' '.join(ports)}\n.ends {name}\n")


def rest_schematic(cell: str, ports) -> str:
    return helper_schematic(cell, ports, REST_SUFFIX)


# ---------------------------------------------------------------- Magic's capacitance of the copies


def run_extraction(cell: str, root=".", suffix: str = REST_SUFFIX) -> pathlib.Path:
    """signoff extract signoff/spirals_rest.toml CELL<suffix> --to build/pex/magic, in root."""
    p = paths(cell, root)
    name = cell + suffix
    key = {REST_SUFFIX: "rest_magic", COUPLE_SUFFIX: "couple_magic"}[suffix]
    exe = shutil.which("signoff")
    if exe is None:
        raise PexError("signoff is not on PATH; kimcoil.pex takes Magic's capacitance of the copies from `signoff extract`")
    if not p["config"].is_file():
        raise PexError(f"{p['config']}: helper configuration missing")
    p[key].unlink(missing_ok=True)  # never read a stale one
    cmd = [exe, "extract", REST_CONFIG, name, "--to", str(p["rest_magic_dir"].relative_to(root))]
    proc = subprocess.run(cmd, cwd=root, capture_output=True, text=True, errors="replace", stdin=subprocess.DEVNULL)
    said = " | ".join(x.strip() for x in (proc.stdout + proc.stderr).splitlines() if x.strip())
    if proc.returncode != 0 or not p[key].is_file():
        raise PexError(f"`{' '.join(cmd[1:])}` failed (exit code {proc.returncode}): {said[-800:]}")
    return p[key]


def run_rest_extraction(cell: str, root=".") -> pathlib.Path:
    return run_extraction(cell, root, REST_SUFFIX)


def run_couple_extraction(cell: str, root=".") -> pathlib.Path:
    return run_extraction(cell, root, COUPLE_SUFFIX)


def read_magic(text: str, cell: str, ports, path="Magic netlist", suffix: str = REST_SUFFIX) -> list[tuple[str, str, float]]:
    """Magic's capacitors, [(node, node, farads)], from signoff's netlist of CELL_rest or CELL_couple.
    Every node must be a port; any element but a capacitor is refused."""
    rest = cell + suffix
    lines = text.splitlines()
    if not lines or not lines[0].startswith(f"* {rest}, extracted by Magic"):
        raise PexError(f"{path}: first line is not '* {rest}, extracted by Magic'")
    cards = _cards(text, path)
    heads = [i for i, (_, c) in enumerate(cards) if c.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise PexError(f"{path}: {len(heads)} .subckt lines; one wanted")
    i0 = heads[0]
    tok = cards[i0][1].split()
    if len(tok) < 2 or tok[1] != rest or tok[2:] != list(ports):
        raise PexError(f"{path}:{cards[i0][0]}: {cards[i0][1]!r} is not '.subckt {rest} {' '.join(ports)}'")
    caps = []
    for n, c in cards[i0 + 1:]:
        t = c.split()
        if t[0].lower() == ".ends":
            break
        if t[0][0] not in "cC" or len(t) != 4:
            raise PexError(f"{path}:{n}: {c!r} is no two-node capacitor; kimcoil.pex takes only Magic's capacitors of {rest}")
        a, b = t[1], t[2]
        for node in (a, b):
            if node not in ports:
                raise PexError(f"{path}:{n}: node {node} is no port of {cell} (floating metal in {rest}?)")
        farads = spice_number(t[3], f"{path}:{n}")
        if not farads > 0:
            raise PexError(f"{path}:{n}: capacitance {t[3]} is not above zero")
        caps.append((a, b, farads))
    else:
        raise PexError(f"{path}: .subckt {rest} has no .ends (file cut short?)")
    return caps


def read_rest(text: str, cell: str, ports, path="rest netlist") -> list[tuple[str, str, float]]:
    return read_magic(text, cell, ports, path, REST_SUFFIX)


def merge_caps(rest, couple, tap: str, path="couple netlist") -> tuple[list, list]:
    """(the rest's capacitors without the tap net, the couple copy's with it). The couple copy must
    hold the tap's C to each other port, else PexError naming its netlist."""
    mine = [c for c in couple if tap in c[:2]]
    others = sorted({n for a, b, _ in couple for n in (a, b)} - {tap})
    seen = {a if b == tap else b for a, b, _ in mine}
    missing = [n for n in others if n not in seen]
    if not mine or missing:
        raise PexError(f"{path}: no capacitor from {tap} to {', '.join(missing) or 'any port'}; the couple copy "
                       "gives the tap's every C")
    return [c for c in rest if tap not in c[:2]], mine


# ---------------------------------------------------------------- the extracted netlist


def pi_of(rec: dict, stack=None):
    return _model.pi_elements(rec["geometry"], stack, cell=rec["cell"], shield="shield" in rec["geometry"],
                              deck=_model.record_deck(rec))


def extracted_text(cell: str, sch: dict, pi, caps, sources: dict | None = None, couple_caps=None) -> str:
    """.subckt CELL <ports>: the kit device line as the schematic writes it, the pi's shunt lines,
    Magic's capacitors of the rest (Crest0 ..) and, for a centre-tapped cell, of the couple copy
    (Ccouple0 .., every one with LC as a node; caps then holds none with LC)."""
    nets = sch["nets"]
    if sch["kind"] == "inductor3":
        nodes = {"LA": nets["LA"], "LC": nets["LC"], "LB": nets["LB"], "B": nets["B"]}
    else:
        nodes = dict(nets)
    shunt = _netlist.shunt_lines(pi, nodes, "pi")
    total_pi = (pi.cs_f + 2 * pi.cox_f + 2 * pi.csub_f) * 1e15
    total_rest = sum(f for *_, f in caps) * 1e15
    src = sources or {}
    head = [
        f"* {cell}: own extraction, `python -m kimcoil.pex {cell}` (architecture sec. 8; design review R1, R2)",
        f"* from {src.get('gds', 'the layout')}, {src.get('record', 'the geometry record')}, {src.get('schematic', 'the schematic')}",
        f"* series branch (Ls {pi.ls_h * 1e9:.6g} nH, Rs(f, T)): .subckt {sch['kind']} of build/models/series_library.spice,"
        " signoff/spirals.toml [spice] include",
        f"* pi over {'the shield' if pi.shield else 'the substrate'} (kimcoil.model.pi_elements): Cs {pi.cs_f * 1e15:.6g} fF,"
        f" Cox {pi.cox_f * 1e15:.6g} fF, Csub {pi.csub_f * 1e15:.6g} fF, Rsub {pi.rsub_ohm:.6g} ohm per port;"
        f" {total_pi:.6g} fF in all; the path's own C to ground and its turn coupling are the pi's only",
        f"* the rest: Magic's capacitance of {src.get('rest_gds', 'the stripped copy')} ({cell} without its modelled"
        " path inside the IND marker: the shapes that carry the record's segments and the cuts of its path landings;"
        " the centre tap's lead, landings, underpass and cuts, the shield, strap, tie and port stubs kept),"
        f" `signoff extract {REST_CONFIG} {cell}{REST_SUFFIX}`: {len(caps)} capacitors, {total_rest:.6g} fF"
        + (f", every one without {nets['LC']}" if couple_caps is not None else ""),
    ]
    if couple_caps is not None:
        head.append(
            f"* the centre tap: Magic's capacitance of {src.get('couple_gds', 'the couple copy')} ({cell} whole, its path"
            " opened at the tap point: TopMetal2 cut away and the tap-point landing's TopVia2 cuts removed within"
            " w/2 + s of it, so LA's half, LB's half and LC are three nets), "
            f"`signoff extract {REST_CONFIG} {cell}{COUPLE_SUFFIX}`: its {len(couple_caps)} capacitors with "
            f"{nets['LC']} as a node, {sum(f for *_, f in couple_caps) * 1e15:.6g} fF")
    head += [f".subckt {cell} {' '.join(sch['ports'])}", sch["device"]]
    body = shunt.rstrip("\n").splitlines()
    body.append(f"* the rest: Magic's capacitors, {src.get('rest_magic', 'signoff extract')}")
    body += [f"Crest{k} {a} {b} {f:.6g}" for k, (a, b, f) in enumerate(caps)]
    if couple_caps is not None:
        body.append(f"* the centre tap: Magic's capacitors with {nets['LC']}, {src.get('couple_magic', 'signoff extract')}")
        body += [f"Ccouple{k} {a} {b} {f:.6g}" for k, (a, b, f) in enumerate(couple_caps)]
    return "\n".join(head + body + [f".ends {cell}", ""])


def _read_netlist(magic, cell, ports, suffix):
    try:
        text = pathlib.Path(magic).read_text()
    except FileNotFoundError:
        raise PexError(f"{magic}: Magic's netlist of {cell}{suffix} missing") from None
    return read_magic(text, cell, ports, magic, suffix)


def extract_cell(cell: str, root=".", stack=None, rest_extraction=run_rest_extraction,
                 couple_extraction=run_couple_extraction) -> pathlib.Path:
    """The whole chain for one cell; returns build/extracted/CELL.spice. A centre-tapped cell
    (inductor3) takes a second Magic run on its couple copy; if either run fails nothing is replaced."""
    p = paths(cell, root)
    rec = _model.load_record(p["record"])
    if rec["cell"] != cell:
        raise PexError(f"{p['record']}: record of cell {rec['cell']!r}, not {cell!r}")
    if not p["gds"].is_file():
        raise PexError(f"{p['gds']}: layout missing (make gds)")
    try:
        sch_text = p["schematic"].read_text()
    except FileNotFoundError:
        raise PexError(f"{p['schematic']}: schematic netlist missing (make netlists)") from None
    sch = read_schematic(sch_text, cell, p["schematic"])
    pi = pi_of(rec, stack)
    check_deck(sch, pi, p["schematic"])
    tapped = sch["kind"] == "inductor3"
    strip(p["gds"], rec, p["rest_gds"], cell + REST_SUFFIX)
    if tapped:
        couple(p["gds"], rec, p["couple_gds"], cell + COUPLE_SUFFIX)
    write_text(p["rest_schematic"], helper_schematic(cell, sch["ports"], REST_SUFFIX))
    if tapped:
        write_text(p["couple_schematic"], helper_schematic(cell, sch["ports"], COUPLE_SUFFIX))
    caps = _read_netlist(rest_extraction(cell, root), cell, sch["ports"], REST_SUFFIX)
    couple_caps = None
    if tapped:
        magic = couple_extraction(cell, root)
        caps, couple_caps = merge_caps(caps, _read_netlist(magic, cell, sch["ports"], COUPLE_SUFFIX),
                                       sch["nets"]["LC"], magic)
    rel = {k: os.path.relpath(v, root) for k, v in p.items()}
    return write_text(p["extracted"], extracted_text(cell, sch, pi, caps, rel, couple_caps))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kimcoil.pex", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--root", default=".", help="project root (default: the current folder)")
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        st = _stack.load()
        for cell in args.cells:
            out = extract_cell(cell, args.root, st)
            print(f"wrote {out}")
    except KimcoilError as e:
        print(f"kimcoil.pex: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
