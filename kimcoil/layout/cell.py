"""What every spiral cell draws and writes, whatever its shape (doc/spirals.rst, sections 2, 7, 8):
the top cell and its shape writers, the via cuts, the IND marker with its recognition layers, the
port boxes and the cell's pins, the Metal1 shield with its strap and the ptap tie, the geometry
record (build/geom/CELL.json) with its shield table, and the whole-or-nothing write of the GDS and
the record. The spirals themselves are drawn in kimcoil.layout.symmetric (inductor3, inductor2)
and kimcoil.layout.two_port (inductor); kimcoil.layout.spiral picks one by the design file's shape:

    python -m kimcoil.layout.spiral design/CELL.toml build
"""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

from .. import KimcoilError, design
from ..geometry import MAX_TURNS, GeometryError, model_record, snap, to_nm, via_cuts
from .layers import LAYERS, NOFILL

MARKER_CLEAR = 1000  # nm, IND marker beyond the shield outline
CONT, CONT_SPACE, CONT_ENC = 160, 180, 70
MADE_BY = "python -m kimcoil.layout.spiral"  # the command that builds every cell (the record's made_by)


def lengths_nm(path, d):
    """Every length of design d (file path), um -> nm on the 0.02 um step, after the checks every
    spiral shape shares: 1 to MAX_TURNS turns, a lead that reaches past the shield."""
    sp = d["spiral"]
    try:
        nm = {sec: {key: to_nm(value, what=f"{sec}.{key}") for key, value in d[sec].items() if key.endswith("_um")}
              for sec in ("spiral", "shield", "tap")}
    except KimcoilError as err:
        raise design.DesignError(f"{path}: {err}") from None
    if not 1 <= sp["turns"] <= MAX_TURNS:
        raise design.DesignError(f"{path}: field spiral.turns = {sp['turns']}: the {sp['shape']} spiral is drawn "
                                 f"with 1 to {MAX_TURNS} turns")
    w, lead, margin = nm["spiral"]["w_um"], nm["spiral"]["lead_um"], nm["shield"]["margin_um"]
    if lead < margin + MARKER_CLEAR + 2 * w:
        raise design.DesignError(f"{path}: field spiral.lead_um must reach past the shield "
                                 f"(at least shield.margin_um + {(MARKER_CLEAR + 2 * w) / 1000:g} um)")
    return nm


def draw_vias(box, g, path):
    """Draw the cuts of every via landing of spiral g (kimcoil.geometry.via_cuts) and return the
    list, which the record counts. A landing that holds no cut is a GeometryError naming the
    design file and the landing."""
    try:
        vias = via_cuts(g)
    except GeometryError as err:
        raise GeometryError(f"{path}: {err}") from None
    for v in vias:
        for cut in v["cuts"]:
            box(v["layer"], *cut)
    return vias


def draw_cell(path, name, g, shield, device, terminals, strap, tap_gap, tap_w):
    """Draw spiral g (kimcoil.geometry, nm) with its via cuts and everything around it (surround),
    and read it back by the kit deck's definitions (kimcoil.layout.deck), whose terminals must come
    in the x order given. Returns (layout, vias, marker box, strap box, deck reading)."""
    from . import deck

    layout, cell, put, box, text = new_cell(name)
    for layer, polys in g.polygons().items():
        for poly in polys:
            put(layer, poly)
    vias = draw_vias(box, g, path)
    mk, strap_box = surround(put, box, text, g, shield, device, strap, tap_gap, tap_w)
    reading = deck.read(cell, device)
    if reading["terminals"] != list(terminals):
        raise KimcoilError(f"{name}: the deck orders the terminals {reading['terminals']}, not {' '.join(terminals)}")
    return layout, vias, mk, strap_box, reading


def cell_record(path, name, g, vias, shield, strap_box, mk, reading, deck_note, centre_tap=None):
    """build/geom/CELL.json of a drawn spiral: the geometry record (model_record with the drawn vias,
    the centre tap when there is one, shield table, ports, marker) and the deck's reading."""
    um = 1e-3
    geometry = model_record(g, vias)
    geometry["segments_note"] = "centre lines from LA to LB, each drawn in the sense of the current from LA to LB"
    if centre_tap is not None:
        geometry["centre_tap"] = centre_tap
    geometry["shield"] = shield_table(shield, strap_box)
    geometry["ports"] = [{"name": p["name"], "layer": p["layer"], "box_um": [v * um for v in p["box"]]}
                         for p in g.ports()]
    geometry["marker_um"] = [v * um for v in mk]
    return {
        "cell": name,
        "made_by": f"{MADE_BY} {path}",
        "geometry": geometry,
        "deck_w": round(reading["w"], 4),
        "deck_s": round(reading["s"], 4),
        "deck_d": round(reading["d"], 4),
        "deck_nr_r": reading["nr_r"],
        "deck_note": deck_note,
    }


def new_cell(name):
    """(layout, cell, put, box, text): a new top cell at 1 nm and its shape writers (nm, LAYERS names)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def put(layer, poly):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Polygon([db.Point(x, y) for x, y in poly]))

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    def text(layer, string, x, y):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(string, x, y))

    return layout, cell, put, box, text


def surround(put, box, text, g, shield, device, strap, tap_gap, tap_w):
    """What every spiral cell draws around its spiral (nm): the IND marker with PWell block and
    no-fill, the kit device text, port boxes and texts, the cell's pins on the leads beyond the
    marker, the shield, its strap and the ptap tie above the marker with the VSS pin.
    Returns (marker box, strap box)."""
    A = shield.apothem
    mk = (-A - MARKER_CLEAR, g.y_marker, A + MARKER_CLEAR, A + MARKER_CLEAR)
    for layer in ["IND", "PWell.block"] + NOFILL:
        box(layer, *mk)
    text("TEXT", device, 0, A // 2)
    for port in g.ports():
        box("IND.pin", *port["box"])
        x0, y0, x1, y1 = port["box"]
        text("IND.text", port["name"], (x0 + x1) // 2, (y0 + y1) // 2)
        # the cell's pin on the lead beyond the marker
        yp = g.y_marker - g.stub
        box(port["layer"] + ".pin", x0, yp, x1, yp + 2000)
        text(port["layer"] + ".text", port["name"], (x0 + x1) // 2, yp + 1000)
    for poly in shield.polygons():
        put("Metal1", poly)
    sx0, sx1 = shield.strap_foot()
    if sx1 - sx0 < strap:
        sx1 = sx0 + strap
    y_tap = mk[3] + tap_gap
    box("Metal1", sx0, A, sx1, y_tap + tap_w)
    for layer, shapes in _tap(sx0 - 2000, y_tap, sx1 + 2000, y_tap + tap_w).items():
        for b in shapes:
            box(layer, *b)
    box("Metal1.pin", sx0 - 2000, y_tap, sx1 + 2000, y_tap + tap_w)
    text("Metal1.text", "VSS", (sx0 + sx1) // 2, y_tap + tap_w // 2)
    return mk, (sx0, A, sx1, y_tap + tap_w)


def shield_table(shield, strap_box):
    """The record's shield table (um) of a Shield or SquareShield and its strap box (nm)."""
    um = 1e-3
    return {
        "layer": "Metal1",
        "apothem_um": shield.apothem * um,
        "finger_um": shield.finger * um,
        "slot_um": shield.slot * um,
        "spine_um": shield.spine * um,
        "hub_half_um": shield.hub * um,
        "hub_cut_um": shield.hub_cut * um,
        "fingers_per_octant": len(shield.h_fingers) + len(shield.d_fingers),
        "fingers_one_octant": [{"dir": list(f["dir"]), "poly_um": [[x * um, y * um] for x, y in f["poly"]]}
                               for f in shield.fingers()],
        "ground_strap_um": [v * um for v in strap_box],
    }


def _tap(x0, y0, x1, y1):
    """A ptap strip: Activ in pSD, a row of contacts, Metal1 over it (nm boxes by layer)."""
    shapes = {"Activ": [(x0, y0, x1, y1)], "pSD": [(x0 - 200, y0 - 200, x1 + 200, y1 + 200)], "Metal1": [(x0, y0, x1, y1)],
              "Cont": []}
    pitch = CONT + CONT_SPACE
    n = (x1 - x0 - 2 * CONT_ENC - 60 + CONT_SPACE) // pitch
    ox = snap((x0 + x1 - (n * pitch - CONT_SPACE)) / 2, 5)
    oy = snap((y0 + y1 - CONT) / 2, 5)
    for i in range(n):
        shapes["Cont"].append((ox + i * pitch, oy, ox + i * pitch + CONT, oy + CONT))
    return shapes


def write(layout, record, out_dir):
    """Write a built cell (layout, record) as OUT/gds/CELL.gds and OUT/geom/CELL.json, whole or not
    at all: both go to temporary files first, the GDS is read back for its top cell, and only then
    are both moved into place; on any failure neither earlier file is touched."""
    name = record["cell"]
    out = Path(out_dir)
    gds, geom = out / "gds" / f"{name}.gds", out / "geom" / f"{name}.json"
    gds.parent.mkdir(parents=True, exist_ok=True)
    geom.parent.mkdir(parents=True, exist_ok=True)
    tmp_gds, tmp_geom = gds.with_name(f"{name}.tmp.gds"), geom.with_name(f"{name}.tmp.json")
    try:
        layout.write(str(tmp_gds))
        check = db.Layout()
        check.read(str(tmp_gds))
        if check.cell(name) is None:
            raise KimcoilError(f"{tmp_gds}: written GDS lacks cell {name}")
        tmp_geom.write_text(json.dumps(record, indent=1) + "\n")
        os.replace(tmp_gds, gds)
        os.replace(tmp_geom, geom)
    finally:
        for tmp in (tmp_gds, tmp_geom):
            if tmp.exists():
                tmp.unlink()
    return gds, geom


def main(argv, build):
    """The spirals' command line DESIGN.toml OUT_DIR (cli), saying the kit deck's reading of the cell."""
    def deck(geom):
        rec = json.loads(Path(geom).read_text())
        return f"deck w={rec['deck_w']} s={rec['deck_s']} d={rec['deck_d']} nr_r={rec['deck_nr_r']}"

    return cli(argv, MADE_BY, build, deck)


def cli(argv, made_by, build, what):
    """The command line DESIGN.toml OUT_DIR of a cell generator: build(DESIGN.toml) -> (layout,
    record), written by write; a KimcoilError is printed and exits 1, a wrong argument count exits 2;
    else "GDS: what" (what: a string, or a function of the record's path) and 0."""
    if len(argv) != 2:
        print(f"usage: {made_by} DESIGN.toml OUT_DIR", file=sys.stderr)
        return 2
    try:
        gds, geom = write(*build(argv[0]), argv[1])
    except KimcoilError as err:
        print(f"kimcoil: {err}", file=sys.stderr)
        return 1
    print(f"{gds}: {what(geom) if callable(what) else what}")
    return 0

