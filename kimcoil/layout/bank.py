"""The switched bank capbank4: the MIM array with its trunks at the axis (kimcoil.layout.mim), the
switches under it (kimcoil.layout.switch) and the bias resistors (kimcoil.layout.rppd), one cell
(doc/primitives.rst sec. 9; architecture sec. 7):

    python -m kimcoil.layout.bank design/CELL.toml build     -> build/gds/CELL.gds, build/geom/CELL.json

Per bit k: TP -[2^k units]- BPk -[switch, 2^k unit switches, gate Bk]- BNk -[2^k units]- TN, and an
rppd from BPk and one from BNk to VSS, R_k = R_0 / 2^k (l_k = l_0 / 2^k at one width), so every
bit's time constant is alike. The array's bit trunks run on from their feet down to the switch
rows and land by Via2 on their own bus only; each bus runs out past the switches' ring to its
resistor's head (BPk left, BNk right, bit 0 nearest the ring); the resistors hang down to a
Metal1 VSS bar joined to the switches' ring, which is joined to the array's ptap strip.
Ports: TP TN B0 .. B(bits-1) VSS.
"""

from __future__ import annotations

import sys

import klayout.db as db

from .. import KimcoilError, design
from ..geometry import to_nm
from . import cell as _cell, mim, rppd, switch
from .layers import LAYERS
from .mos import BUS, cuts

MADE_BY = "python -m kimcoil.layout.bank"
GAP = 3000        # nm, array's ptap strip bottom to the switches' ring top
COL = 4000        # nm, resistor column pitch
COL_GAP = 3000    # nm, the switches' ring to the first resistor column
BAR = 1500        # nm, the VSS bar under the resistors
# not copied from the parts: pins and texts (the bank labels its own ports)
DROP = [n for n in LAYERS if n.endswith((".pin", ".text"))] + ["TEXT"]


class BankError(design.DesignError):
    pass


def _copy(src_layout, top, layout, dy=0):
    """Every shape of src's top cell but pins and texts into top, moved by dy (nm)."""
    st = src_layout.top_cell()
    keep = {LAYERS[n] for n in LAYERS if n not in DROP}
    for li in src_layout.layer_indexes():
        info = src_layout.get_info(li)
        if (info.layer, info.datatype) not in keep:
            continue
        r = db.Region(st.begin_shapes_rec(li))
        r.move(0, dy)
        top.shapes(layout.layer(info.layer, info.datatype)).insert(r)


def build(path):
    d = design.read(path, design.BANK_SCHEMA)
    name, bits = d["cell"]["name"], d["array"]["bits"]
    if d["array"]["halves"] != 2:
        raise BankError(f"{path}: field array.halves = {d['array']['halves']}: the switched bank is differential (2)")
    if d["route"].get("trunks", "axis") != "axis":
        raise BankError(f"{path}: field route.trunks = {d['route']['trunks']!r}: the bank's trunks run at the axis, "
                        f"where its switches are (leave the field out, or axis)")
    dm = {k: d[k] for k in ("cell", "unit", "array", "route", "tap")}
    dm["route"] = dict(d["route"], trunks="axis")
    dm["path"] = d["path"]
    arr, arec = mim.build(path, dm)
    trunks = {p: [round(v * 1000) for v in b] for p, b in arec["bit_trunks_um"].items()}
    reach = max(max(abs(b[0]), abs(b[2])) for b in trunks.values()) + 1000
    ds = {"cell": d["cell"], "mos": d["switch"], "bank": {"bits": bits}, "ring": d["ring"], "path": d["path"]}
    sw, srec = switch.build(path, ds, reach)

    layout, top, put, box, text = _cell.new_cell(name)
    _copy(arr, top, layout)
    # the switches under the array: their ring's top GAP below the array's ptap strip
    tap = [round(v * 1000) for v in arec["tap_um"]]
    ring = [round(v * 1000) for v in srec["ring_um"]]
    rw = to_nm(d["ring"]["width_um"], step=10, what=f"{path}: field ring.width_um")
    dy = tap[1] - GAP - ring[3]
    _copy(sw, top, layout, dy)
    ring = [ring[0], ring[1] + dy, ring[2], ring[3] + dy]
    buses = {n: [round(v * 1000) for v in b] for n, b in srec["buses_um"].items()}
    for n in buses:
        buses[n][1] += dy
        buses[n][3] += dy
    # VSS: the ring's top side to the array's ptap strip, Metal1 straps at both ends of the ring
    for x0 in (ring[0], ring[2] - rw):
        box("Metal1", x0, ring[3] - rw, x0 + rw, tap[1] + (tap[3] - tap[1]) // 2)
    # the bit trunks down to their buses, Via2 there
    for port, (x0, ylo, x1, yhi) in trunks.items():
        bus = buses[port]
        box("Metal3", x0, bus[1], x1, ylo)
        cuts(box, "Via2", x0, x1, bus[1], bus[3])
    # bias resistors: BPk left of the ring, BNk right; bit 0 nearest the ring
    w = to_nm(d["bias"]["w_um"], step=10, what=f"{path}: field bias.w_um")
    l0 = to_nm(d["bias"]["l0_um"], step=10, what=f"{path}: field bias.l0_um")
    heads = []
    resistors = {}
    for k in range(bits):
        lk = (l0 >> k) // 10 * 10
        for side, sense in (("P", -1), ("N", 1)):
            bus = buses[f"B{side}{k}"]
            if sense < 0:
                xc = ring[0] - COL_GAP - k * COL - w
            else:
                xc = ring[2] + COL_GAP + k * COL
            ytop = bus[1]   # the top head's pad sits on the bus's lower part
            try:
                pads = rppd.draw(box, xc, ytop - lk, w, lk)
            except KimcoilError as err:
                raise BankError(f"{path}: fields bias.w_um, bias.l0_um: {err}") from None
            top_pad = pads[1]
            # the bus out to the resistor's top head, Via1 onto its pad
            xa, xb = sorted((bus[0] if sense < 0 else bus[2], top_pad[0] if sense < 0 else top_pad[2]))
            box("Metal2", xa, bus[1], xb, bus[3])
            box("Metal1", top_pad[0], top_pad[1], top_pad[2], bus[3])
            cuts(box, "Via1", top_pad[0], top_pad[2], bus[1], bus[3])
            heads.append(pads[0])
            resistors[f"R{side}{k}"] = {"w_um": w / 1000, "l_um": lk / 1000, "net": f"B{side}{k}"}
    # the VSS bar under the lowest head, every bottom head down to it, joined to the ring
    y_bar = min(h[1] for h in heads) - 2000
    xl = min(h[0] for h in heads) - 1000
    xr = max(h[2] for h in heads) + 1000
    box("Metal1", xl, y_bar - BAR, xr, y_bar)
    for h in heads:
        box("Metal1", h[0], y_bar - BAR, h[2], h[3])
    for x0 in (ring[0], ring[2] - rw):
        box("Metal1", x0, y_bar - BAR, x0 + rw, ring[1] + rw)
    # the switched nodes named (texts, no pins: they are not ports)
    for k in range(bits):
        for side in "PN":
            b = buses[f"B{side}{k}"]
            text("Metal2.text", f"B{side}{k}", (b[0] + b[2]) // 2, (b[1] + b[3]) // 2)
    # pins
    for k in range(bits):
        g = buses[f"B{k}"]
        box("Metal2.pin", g[0], g[1], g[0] + 2 * BUS, g[3])
        text("Metal2.text", f"B{k}", g[0] + BUS, (g[1] + g[3]) // 2)
    box("Metal1.pin", xl, y_bar - BAR, xr, y_bar)
    text("Metal1.text", "VSS", (xl + xr) // 2, y_bar - BAR // 2)
    for side, (x0, y0, x1, y1) in arec["top_pins_um"].items():
        b = [round(v * 1000) for v in (x0, y0, x1, y1)]
        box("TopMetal2.pin", *b)
        text("TopMetal2.text", side, (b[0] + b[2]) // 2, (b[1] + b[3]) // 2)
    bb = top.bbox()
    ports = ["TP", "TN"] + [f"B{k}" for k in range(bits)] + ["VSS"]
    record = {"cell": name, "made_by": f"{MADE_BY} {path}", "kind": "bank", "bits": bits,
              "array": {k: arec[k] for k in ("unit", "array", "groups", "placement")},
              "switch": {k: srec[k] for k in ("w_um", "l_um", "fingers_unit", "fingers", "w_total_um")},
              "resistors": resistors, "ports": ports,
              "size_um": [bb.width() / 1000, bb.height() / 1000]}
    return layout, record


def main(argv=None):
    return _cell.cli(sys.argv[1:] if argv is None else argv, MADE_BY, build, "switched bank")


if __name__ == "__main__":
    sys.exit(main())
