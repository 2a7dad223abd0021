"""A row of MOS fingers drawn on the kit's device layers, and its Metal2 buses (kimcoil.layout.ccpair
and kimcoil.layout.switch draw with it; doc/primitives.rst sec. 6).

One Activ strip W high; gates of length L across it, SD apart; diffusion columns between and at
both ends, each with a column of contacts and a Metal1 strip down across every bus below the strip
(Via1 on its own net's bus only); each gate a poly head above the strip with a contact and a Metal1
riser up across every bus above (Via1 on its own bus only). Every strip and riser is the same
length and crosses the same buses, whichever net it serves. Gates whose net is in `no_riser` get
no riser (the caller wires them).
"""

from __future__ import annotations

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
VIA_SPACE = 290   # Vn.b1 (arrays), Via1 and Via2


def cuts(box, layer, x0, x1, y0, y1):
    """The largest array of Via1/Via2 cuts (VIA_SPACE apart) inside the box by VIA1_ENC, centred."""
    pitch = VIA1 + VIA_SPACE
    nx = max(1, (x1 - x0 - 2 * VIA1_ENC + VIA_SPACE) // pitch)
    ny = max(1, (y1 - y0 - 2 * VIA1_ENC + VIA_SPACE) // pitch)
    ox = (x0 + x1 - (nx * pitch - VIA_SPACE)) // 2 // 5 * 5
    oy = (y0 + y1 - (ny * pitch - VIA_SPACE)) // 2 // 5 * 5
    for a in range(nx):
        for b in range(ny):
            box(layer, ox + a * pitch, oy + b * pitch, ox + a * pitch + VIA1, oy + b * pitch + VIA1)


def ncont(W):
    """Contacts in one diffusion column of a strip W nm high."""
    return (W - 2 * CONT_ACT + CONT_SPACE) // (CONT + CONT_SPACE)


def strip(box, W, L, gnet, cnet, below, above, margin, y0=0, no_riser=()):
    """Draw the fingers: gate nets gnet (left to right), column nets cnet (one more), buses below
    (nets top to bottom) and above (nets bottom to top), the buses running `margin` nm past the
    strip at both ends. Returns the geometry {x1, head_top, bus: {("below"|"above", net): y},
    xa, xb, y_low, y_high, gates, cols} (nm, the strip's left end at x = 0)."""
    assert len(cnet) == len(gnet) + 1
    pitch = L + SD
    gates = [SD + i * pitch for i in range(len(gnet))]
    cols = [g - SD for g in gates] + [gates[-1] + L]
    x1 = cols[-1] + SD
    box("Activ", 0, y0, x1, y0 + W)
    head_top = W + HEAD_GAP + CONT + HEAD_ENC
    bus = {}
    for i, net in enumerate(below):
        bus[("below", net)] = y0 - (i + 1) * (BUS_GAP + BUS)
    for i, net in enumerate(above):
        bus[("above", net)] = y0 + head_top + BUS_GAP + i * (BUS_GAP + BUS)
    y_low = min(y for (side, _), y in bus.items() if side == "below")
    y_high = max(y for (side, _), y in bus.items() if side == "above") + BUS
    xa, xb = -margin, x1 + margin
    for y in bus.values():
        box("Metal2", xa, y, xb, y + BUS)
    n = ncont(W)
    span = n * (CONT + CONT_SPACE) - CONT_SPACE
    cy0 = y0 + (W - span) // 2 // 5 * 5
    for c, net in zip(cols, cnet):
        cx = c + (SD - CONT) // 2
        for k in range(n):
            y = cy0 + k * (CONT + CONT_SPACE)
            box("Cont", cx, y, cx + CONT, y + CONT)
        sx0, sx1 = cx + CONT // 2 - STRIP // 2, cx + CONT // 2 + STRIP // 2
        box("Metal1", sx0, y_low, sx1, cy0 + span + 50)
        yb = bus[("below", net)]
        cuts(box, "Via1", sx0, sx1, yb, yb + BUS)
    for g, net in zip(gates, gnet):
        box("GatPoly", g, y0 - ENDCAP, g + L, y0 + W + HEAD_GAP)
        hx = g + L // 2
        hw = max(L, CONT + 2 * HEAD_ENC)
        box("GatPoly", hx - hw // 2, y0 + W + HEAD_GAP - HEAD_ENC, hx - hw // 2 + hw, y0 + head_top)
        box("Cont", hx - CONT // 2, y0 + W + HEAD_GAP, hx - CONT // 2 + CONT, y0 + W + HEAD_GAP + CONT)
        if net in no_riser:
            continue
        rx0, rx1 = hx - STRIP // 2, hx - STRIP // 2 + STRIP
        box("Metal1", rx0, y0 + W + HEAD_GAP - 50, rx1, y_high)
        ya = bus[("above", net)]
        cuts(box, "Via1", rx0, rx1, ya, ya + BUS)
    return {"x1": x1, "head_top": y0 + head_top, "bus": bus, "xa": xa, "xb": xb, "y_low": y_low,
            "y_high": y_high, "gates": gates, "cols": cols}
