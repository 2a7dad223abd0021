"""The bank's switches: one NMOS a bit between the two halves' bottom plates, bit k of 2^k unit
switches, in one ptap guard ring (doc/primitives.rst sec. 9; architecture sec. 7, swbank4):

    python -m kimcoil.layout.switch design/CELL.toml build     -> build/gds/CELL.gds, build/geom/CELL.json

Bit k is one row of 2^k x `fingers` fingers (kimcoil.layout.mos.strip): the diffusion columns
alternate BPk and BNk from the left (the switch is symmetric: either side is the drain; an odd
count ends on BNk), every gate on Bk. Under
each row its two Metal2 buses (BPk, BNk), over it its gate bus (Bk); rows stacked bit 0 at the
bottom. Every finger is the unit switch's finger and sees the same wiring, so each bit's switch
is 2^k unit switches. Each row is centred on x = 0, so its buses reach the same distance either side
(reach: at least so far, for the bank's trunks). Body VSS: the ptap ring round all rows, with a
ptap strip across it between each two rows, so no N+ lies over LU.b from a tie.
"""

from __future__ import annotations

import sys

from .. import KimcoilError, design, kit
from ..geometry import to_nm
from . import cell as _cell, guardring
from .mos import BUS, ncont, strip

MADE_BY = "python -m kimcoil.layout.switch"
ROW_GAP = 4000    # nm, a row's top bus to the next row's bottom bus: room for a tie strip between
TIE = 1000        # nm, the ptap tie strip between rows (LU.b: a wide row's middle is over 20 um from
                  # the ring's sides; kimcoil.checks.rules found 24.98 um without the strips)
TIE_END = 600     # nm, the strip's first and last contact from its ends (off the ring's contacts)
MARGIN = 1000     # nm, the buses past the rows' ends


class SwitchError(design.DesignError):
    pass


def build(path, d=None, reach=0):
    """(klayout Layout, record) of the switches of design file path (d: already read by a caller);
    reach: the buses run at least this far (nm) either side of the rows' centre line."""
    d = design.read(path, design.SWITCH_SCHEMA) if d is None else d
    name, m, bits = d["cell"]["name"], d["mos"], d["bank"]["bits"]
    try:
        W = to_nm(m["w_um"], step=10, what=f"{path}: field mos.w_um")
        L = to_nm(m["l_um"], step=10, what=f"{path}: field mos.l_um")
    except KimcoilError as err:
        raise SwitchError(str(err)) from None
    if W < round(kit.rule("Act_a") * 1000) or ncont(W) < 1:
        raise SwitchError(f"{path}: field mos.w_um = {m['w_um']:g} um: under Act.a or no contact row")
    if L < round(kit.rule("Gat_a") * 1000):
        raise SwitchError(f"{path}: field mos.l_um = {m['l_um']:g} um under Gat.a")

    layout, top, put, box, text = _cell.new_cell(name)
    rows = []
    y0 = 0
    for k in range(bits):
        nf = 2 ** k * m["fingers"]
        gnet = [f"B{k}"] * nf
        cnet = [f"BP{k}" if i % 2 == 0 else f"BN{k}" for i in range(nf + 1)]
        # the buses below reach down from y0: place the row so its lowest bus sits at y0
        probe = strip(lambda *a: None, W, L, gnet, cnet, [f"BP{k}", f"BN{k}"], [f"B{k}"], MARGIN)
        yr = y0 - probe["y_low"]
        margin = max(MARGIN, reach - probe["x1"] // 2)
        dx = -(probe["x1"] // 2) // 5 * 5   # each row centred on x = 0

        def shifted(layer, x0, y0_, x1, y1, dx=dx):
            box(layer, x0 + dx, y0_, x1 + dx, y1)

        geo = strip(shifted, W, L, gnet, cnet, [f"BP{k}", f"BN{k}"], [f"B{k}"], margin, y0=yr)
        geo["xa"], geo["xb"] = geo["xa"] + dx, geo["xb"] + dx
        rows.append((k, nf, geo))
        y0 = geo["y_high"] + ROW_GAP
    # pins on each row's buses, at the left end
    buses = {}
    for k, nf, geo in rows:
        for (side, net), y in geo["bus"].items():
            box("Metal2.pin", geo["xa"], y, geo["xa"] + 2 * BUS, y + BUS)
            text("Metal2.text", net, geo["xa"] + BUS, y + BUS // 2)
            buses[net] = [geo["xa"] / 1000, y / 1000, geo["xb"] / 1000, (y + BUS) / 1000]
    dev = top.bbox()
    try:
        shapes = guardring.ring((dev.left, dev.bottom, dev.right, dev.top), "ptap", d["ring"]["width_um"],
                                d["ring"]["clearance_um"])
    except KimcoilError as err:
        raise SwitchError(f"{path}: fields ring.width_um, ring.clearance_um: {err}") from None
    for layer, boxes in shapes.items():
        for b in boxes:
            box(layer, *b)
    rx0, ry0, rx1, ry1 = guardring.outline({"Activ": shapes["Activ"]})
    rw = to_nm(d["ring"]["width_um"], step=10, what=f"{path}: field ring.width_um")
    # a ptap tie strip between each two rows, across the ring from side to side (straps to the ring)
    for (_, _, lo), (_, _, hi) in zip(rows, rows[1:]):
        yc = (lo["y_high"] + hi["y_low"]) // 2
        _tie(box, rx0 + rw, yc - TIE // 2, rx1 - rw, yc + TIE // 2)
    box("Metal1.pin", rx0, ry0, rx1, ry0 + rw)
    text("Metal1.text", "VSS", (rx0 + rx1) // 2, ry0 + rw // 2)
    ports = [f"BP{k}" for k in range(bits)] + [f"BN{k}" for k in range(bits)] + [f"B{k}" for k in range(bits)] + ["VSS"]
    record = {"cell": name, "made_by": f"{MADE_BY} {path}", "kind": "switch", "bits": bits,
              "w_um": m["w_um"], "l_um": m["l_um"], "fingers_unit": m["fingers"],
              "fingers": {str(k): nf for k, nf, _ in rows},
              "w_total_um": {str(k): nf * m["w_um"] for k, nf, _ in rows},
              "ring_um": [v / 1000 for v in (rx0, ry0, rx1, ry1)], "ring_width_um": d["ring"]["width_um"],
              "buses_um": buses, "ports": ports}
    return layout, record


def _tie(box, x0, y0, x1, y1):
    """A ptap strip: Activ in pSD, one contact row TIE_END from its ends, Metal1 over it (nm)."""
    from .cell import CONT, CONT_SPACE
    box("Activ", x0, y0, x1, y1)
    box("pSD", x0, y0 - 200, x1, y1 + 200)
    box("Metal1", x0, y0, x1, y1)
    pitch = CONT + CONT_SPACE
    n = (x1 - x0 - 2 * TIE_END + CONT_SPACE) // pitch
    ox = x0 + (x1 - x0 - (n * pitch - CONT_SPACE)) // 2 // 5 * 5
    oy = (y0 + y1 - CONT) // 2 // 5 * 5
    for i in range(n):
        box("Cont", ox + i * pitch, oy, ox + i * pitch + CONT, oy + CONT)


def main(argv=None):
    return _cell.cli(sys.argv[1:] if argv is None else argv, MADE_BY, build, "switches")


if __name__ == "__main__":
    sys.exit(main())
