"""The cross-coupled pair: two MOS devices A and B in one diffusion strip, common centroid, dummy
fingers at both ends, gates and drains cross-wired the same way for both, in a guard ring
(doc/primitives.rst sec. 5; architecture sec. 7):

    python -m kimcoil.layout.ccpair design/CELL.toml build     -> build/gds/CELL.gds, build/geom/CELL.json

Drawn by kimcoil on the kit's device layers (Activ, GatPoly, Cont, Metal1; pSD and NWell for the
PMOS), no PCell called. Device A: drain OUTP, gate OUTN; device B: drain OUTN, gate OUTP; sources
on S (NMOS) or VDD (PMOS, tied to its ntap ring); the NMOS body is the ptap ring, VSS.

The strip, left to right: the outer diffusion, a dummy gate, then units of two fingers sharing
their drain (S g D g S, sources shared with the next unit) in the order (A B B A) repeated, then a
dummy gate and the outer diffusion. Each device has `fingers` fingers, a multiple of 4, so each
device's centroid is the strip's centre. Dummy gates and outer diffusions sit on the source net.

Wiring: every source and drain column carries a Metal1 strip down across three Metal2 buses under
the strip (S, OUTP, OUTN), Via1 on its own; every gate a Metal1 riser up across two Metal2 buses
above (OUTN for A, OUTP for B), Via1 on its own: every strip and every riser is the same length
and crosses the same buses, whichever device it serves. A Metal3 strap at the left end joins the two OUTP buses, one at the right
the two OUTN buses (Via2): A and B are mirror images. The guard ring (kimcoil.layout.guardring)
surrounds it all.
"""

from __future__ import annotations

import sys

from .. import KimcoilError, design, kit
from ..geometry import to_nm
from . import cell as _cell, guardring
from .mos import BUS, BUS_GAP, CONT, ENDCAP, HEAD_GAP, SD, STRIP, cuts as _cuts, ncont, strip

MADE_BY = "python -m kimcoil.layout.ccpair"
STRAP = 2000      # Metal3 end strap width


class PairError(design.DesignError):
    pass


def pattern(fingers):
    """Unit order of one strip: 'A'/'B' for each two-finger unit, (A B B A) repeated; fingers a device,
    a multiple of 4."""
    if fingers % 4:
        raise PairError(f"{fingers} fingers a device: the common-centroid order (A B B A) takes a multiple of 4")
    return ["A" if i % 4 in (0, 3) else "B" for i in range(fingers)]


def build(path):
    d = design.read(path, design.PAIR_SCHEMA)
    name, m = d["cell"]["name"], d["mos"]
    kind = m["type"]
    if kind not in ("nmos", "pmos"):
        raise PairError(f"{path}: field mos.type = {kind!r}: nmos or pmos")
    try:
        W = to_nm(m["w_um"], step=10, what=f"{path}: field mos.w_um")
        L = to_nm(m["l_um"], step=10, what=f"{path}: field mos.l_um")
        units = pattern(m["fingers"])
    except PairError as err:
        raise PairError(f"{path}: field mos.fingers: {err}") from None
    except KimcoilError as err:
        raise PairError(str(err)) from None
    if W < round(kit.rule("Act_a") * 1000):
        raise PairError(f"{path}: field mos.w_um = {m['w_um']:g} um under Act.a")
    if L < round(kit.rule("Gat_a") * 1000):
        raise PairError(f"{path}: field mos.l_um = {m['l_um']:g} um under Gat.a")

    layout, top, put, box, text = _cell.new_cell(name)
    # nets of gates and columns: dummy, 2 gates a unit, dummy
    src = "S" if kind == "nmos" else "VDD"
    gnet = [src] + [("OUTN" if u == "A" else "OUTP") for u in units for _ in (0, 1)] + [src]
    cnet = [src, src]
    for u in units:
        cnet += ["OUTP" if u == "A" else "OUTN", src]
    cnet += [src]
    if ncont(W) < 1:
        raise PairError(f"{path}: field mos.w_um = {m['w_um']:g} um holds no contact row")
    # buses: below (source, OUTP, OUTN), above (OUTN, OUTP); the dummies' gates get no riser
    geo = strip(box, W, L, gnet, cnet, [src, "OUTP", "OUTN"], ["OUTN", "OUTP"], STRAP + 2 * BUS_GAP, no_riser={src})
    x1, head_top, gates, cols, xa, xb = (geo[k] for k in ("x1", "head_top", "gates", "cols", "xa", "xb"))
    below = {net: y for (side, net), y in geo["bus"].items() if side == "below"}
    above = {net: y for (side, net), y in geo["bus"].items() if side == "above"}

    def cuts(layer, x0, x1_, y0, y1):
        _cuts(box, layer, x0, x1_, y0, y1)

    # dummies: gate head to the outer diffusion's strip (extended up)
    for gx, c in ((gates[0], cols[0]), (gates[-1], cols[-1])):
        hx = gx + L // 2
        cx = c + (SD - CONT) // 2 + CONT // 2
        xl, xr = sorted((hx, cx))
        box("Metal1", cx - STRIP // 2, 0, cx + STRIP // 2, W + HEAD_GAP + CONT + 50)
        box("Metal1", xl - STRIP // 2, W + HEAD_GAP - 50, xr + STRIP // 2, W + HEAD_GAP + CONT + 50)
    # end straps in Metal3: OUTP at the left, OUTN at the right
    for net, x0 in (("OUTP", xa), ("OUTN", xb - STRAP)):
        yb, yt = below[net], above[net]
        box("Metal3", x0, yb, x0 + STRAP, yt + BUS)
        for y in (yb, yt):
            cuts("Via2", x0, x0 + STRAP, y, y + BUS)
        box("Metal3.pin", x0, yb, x0 + STRAP, yt + BUS)
        text("Metal3.text", net, x0 + STRAP // 2, (yb + yt) // 2)
    if kind == "nmos":
        y = below["S"]
        box("Metal2.pin", xa + STRAP + BUS_GAP, y, xb - STRAP - BUS_GAP, y + BUS)
        text("Metal2.text", "S", (xa + xb) // 2, y + BUS // 2)
    if kind == "pmos":
        # P+ diffusion: pSD over the strip by pSD.i around the gates (and pSD.c around Activ)
        e = round(kit.rule("pSD_i") * 1000)
        box("pSD", -e, -ENDCAP - e, x1 + e, head_top + e)
    # the guard ring round all of it: ptap (VSS) round the NMOS, ntap in NWell (VDD) round the PMOS
    dev = top.bbox()
    rk = "ptap" if kind == "nmos" else "ntap"
    try:
        shapes = guardring.ring((dev.left, dev.bottom, dev.right, dev.top), rk, d["ring"]["width_um"],
                                d["ring"]["clearance_um"])
    except KimcoilError as err:
        raise PairError(f"{path}: fields ring.width_um, ring.clearance_um: {err}") from None
    for layer, boxes in shapes.items():
        for b in boxes:
            box(layer, *b)
    ring_box = guardring.outline({"Activ": shapes["Activ"]})  # the tap Activ, under its Metal1
    rw = to_nm(d["ring"]["width_um"], step=10, what=f"{path}: field ring.width_um")
    body = "VSS" if kind == "nmos" else "VDD"
    rx0, ry0, rx1, ry1 = ring_box
    box("Metal1.pin", rx0, ry0, rx1, ry0 + rw)
    text("Metal1.text", body, (rx0 + rx1) // 2, ry0 + rw // 2)
    if kind == "pmos":
        # sources to the ring: the VDD bus out over both sides of the ring, Via1 there
        y = below["VDD"]
        for xs, xe in ((rx0, xa), (xb, rx1)):
            box("Metal2", xs, y, xe, y + BUS)
        for xc0, xc1 in ((rx0, rx0 + rw), (rx1 - rw, rx1)):
            cuts("Via1", xc0, xc1, y, y + BUS)
    dev_box = [dev.left / 1000, dev.bottom / 1000, dev.right / 1000, dev.top / 1000]
    record = {"cell": name, "made_by": f"{MADE_BY} {path}", "kind": "ccpair", "mos": kind,
              "w_um": m["w_um"], "l_um": m["l_um"], "fingers": m["fingers"], "units": "".join(units),
              "gate_nets": gnet, "column_nets": cnet, "device_box_um": dev_box,
              "ring": {"kind": rk, "net": body, "outline_um": [v / 1000 for v in ring_box],
                       "width_um": d["ring"]["width_um"], "clearance_um": d["ring"]["clearance_um"]},
              "ports": ["OUTP", "OUTN", "S", "VSS"] if kind == "nmos" else ["OUTP", "OUTN", "VDD"]}
    return layout, top, box, text, record, d


def layout_record(path):
    """(layout, record) of the pair cell of design file path, as kimcoil.layout.cell.write takes them."""
    layout, _, _, _, record, _ = build(path)
    return layout, record


def main(argv=None):
    return _cell.cli(sys.argv[1:] if argv is None else argv, MADE_BY, layout_record, "cross-coupled pair")


if __name__ == "__main__":
    sys.exit(main())
