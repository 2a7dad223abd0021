"""The kit's rppd (unsalicided p+ poly resistor) drawn by kimcoil, straight (b = 0), on the layers
the kit's rppd PCell draws (read, not called: libs.tech/klayout/python/sg13g2_pycell_lib/ihp/
rppd_code.py) and Magic's extraction reads as pres (PolyRes or GatPoly, and EXTBlock, SalBlock,
pSD): a PolyRes body w x l, a GatPoly head at each end with a row of contacts Sal.e from the
body, SalBlock over the body by Sal.c, EXTBlock and pSD over all by Rppd.b (doc/primitives.rst
sec. 9). Values from the kit's rule file except the head's contact row, which is kimcoil's.
"""

from __future__ import annotations

from .. import KimcoilError, kit


def _nm(key):
    return round(kit.rule(key, "kimcoil.layout.rppd") * 1000)


def draw(box, x0, y0, w, l):
    """A vertical rppd, body from (x0, y0) to (x0 + w, y0 + l), nm. Returns the two Metal1 head pads
    [(x0, y0, x1, y1) bottom, top]: the resistor's terminals."""
    cnt, cnt_s, enc = _nm("Cnt_a"), _nm("Cnt_b"), _nm("Cnt_d")
    sal_e, sal_c, psd = _nm("Sal_e"), _nm("Sal_c"), _nm("Rppd_b")
    if w < _nm("Rppd_a") or w < cnt + 2 * enc:
        raise KimcoilError(f"rppd w = {w / 1000:g} um: under Rppd.a or too narrow for a contact")
    head = sal_e + cnt + enc
    box("PolyRes", x0, y0, x0 + w, y0 + l)
    box("GatPoly", x0, y0 - head, x0 + w, y0)
    box("GatPoly", x0, y0 + l, x0 + w, y0 + l + head)
    n = (w - 2 * enc + cnt_s) // (cnt + cnt_s)
    span = n * (cnt + cnt_s) - cnt_s
    cx0 = x0 + (w - span) // 2 // 5 * 5
    pads = []
    for yc in (y0 - sal_e - cnt, y0 + l + sal_e):
        for i in range(n):
            x = cx0 + i * (cnt + cnt_s)
            box("Cont", x, yc, x + cnt, yc + cnt)
        pad = (min(x0, cx0 - 50), yc - 50, max(x0 + w, cx0 + span + 50), yc + cnt + 50)
        box("Metal1", *pad)
        pads.append(pad)
    over = max(sal_c, psd)
    box("SalBlock", x0 - sal_c, y0, x0 + w + sal_c, y0 + l)
    box("EXTBlock", x0 - over, y0 - head - psd, x0 + w + over, y0 + l + head + psd)
    box("pSD", x0 - psd, y0 - head - psd, x0 + w + psd, y0 + l + head + psd)
    return pads
