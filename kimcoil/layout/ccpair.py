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

MADE_BY = "python -m kimcoil.layout.ccpair"
SD = 600          # nm, diffusion length between gates (Cont 0.16 um, 0.22 um to each gate: over Cnt.f 0.11)
CONT, CONT_SPACE = 160, 200   # Cnt.a; Cnt.b1 (0.20 um, the rule for large arrays, used everywhere)
CONT_ACT = 70     # Cnt.c: Activ enclosure of Cont
STRIP = 260       # Metal1 strip over a contact column and each gate riser (Cont 0.16 + 0.05 each side)
HEAD_GAP = 250    # Activ top to the gate contact (Cnt.e 0.14; 0.25 keeps the heads' Metal1 0.22 um off the strips)
HEAD_ENC = 70     # GatPoly enclosure of the gate contact
ENDCAP = 180      # Gat.c: GatPoly over Activ
VIA1, VIA1_ENC = 190, 50
BUS = 2000        # Metal2 bus width: the PMOS pair's 2 mA along a 0.6 um bus cost 18 % of its gm
                  # in the extracted cell (doc/reports/pairs.rst, first run); 2 um, Via1 columns
BUS_GAP = 500     # Activ edge to the first bus, and bus to bus
STRAP = 2000      # Metal3 end strap width
VIA_SPACE = 290   # Vn.b1 (arrays), Via1 and Via2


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
    pitch = L + SD
    # gate x positions: dummy, 2 a unit, dummy; diffusion columns between and outside
    ngate = 2 * len(units) + 2
    gates = [SD + i * pitch for i in range(ngate)]          # left edge of each gate
    cols = [g - SD for g in gates] + [gates[-1] + L]         # left edge of each diffusion column
    x1 = cols[-1] + SD
    box("Activ", 0, 0, x1, W)
    # nets of gates and columns
    src = "S" if kind == "nmos" else "VDD"
    gnet = [src] + [("OUTN" if u == "A" else "OUTP") for u in units for _ in (0, 1)] + [src]
    cnet = [src, src]
    for u in units:
        cnet += ["OUTP" if u == "A" else "OUTN", src]
    cnet += [src]
    assert len(cnet) == len(cols) and len(gnet) == len(gates)

    # buses: below (S, OUTP, OUTN), above (OUTN, OUTP)
    below = {src: -BUS_GAP - BUS, "OUTP": -2 * (BUS_GAP + BUS), "OUTN": -3 * (BUS_GAP + BUS)}
    head_top = W + HEAD_GAP + CONT + HEAD_ENC
    above = {"OUTN": head_top + BUS_GAP, "OUTP": head_top + 2 * BUS_GAP + BUS}
    y_low, y_high = min(below.values()), max(above.values()) + BUS
    xa, xb = -STRAP - 2 * BUS_GAP, x1 + 2 * BUS_GAP + STRAP
    for y in list(below.values()) + list(above.values()):
        box("Metal2", xa, y, xb, y + BUS)

    def cuts(layer, x0, x1_, y0, y1):
        """The largest array of Via1/Via2 cuts (VIA_SPACE apart) inside the box by VIA1_ENC, centred."""
        pitch = VIA1 + VIA_SPACE
        nx = max(1, (x1_ - x0 - 2 * VIA1_ENC + VIA_SPACE) // pitch)
        ny = max(1, (y1 - y0 - 2 * VIA1_ENC + VIA_SPACE) // pitch)
        ox = (x0 + x1_ - (nx * pitch - VIA_SPACE)) // 2 // 5 * 5
        oy = (y0 + y1 - (ny * pitch - VIA_SPACE)) // 2 // 5 * 5
        for a in range(nx):
            for b in range(ny):
                box(layer, ox + a * pitch, oy + b * pitch, ox + a * pitch + VIA1, oy + b * pitch + VIA1)

    def via1(x0, x1_, y):
        cuts("Via1", x0, x1_, y, y + BUS)

    # diffusion columns: contacts, Metal1 strip down to its bus
    ncont = (W - 2 * CONT_ACT + CONT_SPACE) // (CONT + CONT_SPACE)
    if ncont < 1:
        raise PairError(f"{path}: field mos.w_um = {m['w_um']:g} um holds no contact row")
    span = ncont * (CONT + CONT_SPACE) - CONT_SPACE
    cy0 = (W - span) // 2 // 5 * 5
    for c, net in zip(cols, cnet):
        cx = c + (SD - CONT) // 2
        for k in range(ncont):
            y = cy0 + k * (CONT + CONT_SPACE)
            box("Cont", cx, y, cx + CONT, y + CONT)
        sx0, sx1 = cx + CONT // 2 - STRIP // 2, cx + CONT // 2 + STRIP // 2
        # every strip crosses all three buses (the same wiring for every column), Via1 on its own
        box("Metal1", sx0, y_low, sx1, cy0 + span + 50)
        via1(sx0, sx1, below[net])
    # gates: poly, head contact, Metal1 riser up to its bus
    for g, net in zip(gates, gnet):
        box("GatPoly", g, -ENDCAP, g + L, W + HEAD_GAP)
        hx = g + L // 2
        hw = max(L, CONT + 2 * HEAD_ENC)
        box("GatPoly", hx - hw // 2, W + HEAD_GAP - HEAD_ENC, hx - hw // 2 + hw, head_top)
        box("Cont", hx - CONT // 2, W + HEAD_GAP, hx - CONT // 2 + CONT, W + HEAD_GAP + CONT)
        rx0, rx1 = hx - STRIP // 2, hx - STRIP // 2 + STRIP
        if net == src:
            # a dummy: its riser turns to the outer diffusion's strip, which runs up to meet it
            continue
        # every riser crosses both buses above, Via1 on its own
        box("Metal1", rx0, W + HEAD_GAP - 50, rx1, y_high)
        via1(rx0, rx1, above[net])
    # dummies: gate head to the outer diffusion's strip (extended up)
    for g, c in ((gates[0], cols[0]), (gates[-1], cols[-1])):
        hx = g + L // 2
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: {MADE_BY} DESIGN.toml OUT_DIR", file=sys.stderr)
        return 2
    try:
        layout, top, box, text, record, d = build(argv[0])
        gds, geom = _cell.write(layout, record, argv[1])
    except KimcoilError as err:
        print(f"kimcoil: {err}", file=sys.stderr)
        return 1
    print(f"{gds}: cross-coupled pair")
    return 0


if __name__ == "__main__":
    sys.exit(main())
