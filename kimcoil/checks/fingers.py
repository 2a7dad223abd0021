"""Fingers of each MOS device, drawn against the schematic (the check that stands in where signoff's
lvs compares W and L but not ng; signoff/pending names it):

    python -m kimcoil.checks.fingers build/gds/CELL.gds build/cells/CELL.spice

From the drawing: every gate (GatPoly over Activ) is one finger; KLayout's MOS extractor on the
kit's layers (S/D = Activ not GatPoly, Cont, Metal1 to Metal3 and their vias, the texts on Metal1
to Metal3 naming nets; KLayout's MOS3 extractor, no body terminal) gives each finger's drain, gate and source nets, W and L. Fingers with the
same gate net and the same pair of source/drain nets make one device. From the schematic: each
MOS line's nets (d g s), w (total), l and ng. Each schematic device must be one drawn device with
the same nets (drain and source either way), ng fingers, W within 1 % and L within 1 %; a drawn
device the schematic lacks fails too, except a dummy (every terminal on one net).

Exit 0: every device agrees; 1: a line per disagreement, with the word "fingers"; 2: can't judge
(a missing or unreadable file, no top cell, no MOS line in the schematic, an unread MOS line).
"""

from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from ..layout.layers import LAYERS

TEXTS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}
_SUFFIX = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CantJudge(Exception):
    pass


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|k|m|u|n|p|f)?", text.strip(), re.I)
    if not m:
        raise CantJudge(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def schematic(path) -> list[dict]:
    """The MOS lines of a SPICE netlist: [{name, d, g, s, w_um, l_um, ng}]."""
    p = Path(path)
    if not p.is_file():
        raise CantJudge(f"{p}: schematic netlist not found")
    out = []
    for line in p.read_text().splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "Xx" or not any(t.startswith("sg13_") for t in tok):
            continue
        nets = [t for t in tok[1:] if "=" not in t]
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        if len(nets) != 5 or not nets[4].startswith("sg13_"):
            raise CantJudge(f"{p}: cannot read the MOS line {line!r}")
        try:
            out.append({"name": tok[0], "d": nets[0], "g": nets[1], "s": nets[2], "model": nets[4],
                        "w_um": spice_number(params["w"]) * 1e6, "l_um": spice_number(params["l"]) * 1e6,
                        "ng": int(params.get("ng", "1"))})
        except (KeyError, ValueError) as e:
            raise CantJudge(f"{p}: cannot read the MOS line {line!r}: {e}") from None
    if not out:
        raise CantJudge(f"{p}: no MOS line")
    return out


def drawn(gds) -> list[dict]:
    """Each finger of the drawing: [{g, sd: (net, net) sorted, w_um, l_um}]."""
    p = Path(gds)
    if not p.is_file():
        raise CantJudge(f"{p}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as e:
        raise CantJudge(f"{p}: not a readable GDS: {e}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CantJudge(f"{p}: {len(tops)} top cells")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))

    def layer(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name.replace(".", "_"))

    def text(name):
        return l2n.make_text_layer(layout.layer(*LAYERS[name]), name.replace(".", "_"))

    activ, poly = layer("Activ"), layer("GatPoly")
    gate = activ & poly
    sd = activ - poly
    ext = db.DeviceExtractorMOS3Transistor("MOS")
    l2n.extract_devices(ext, {"SD": sd, "G": gate, "P": poly, "W": activ})
    cont = layer("Cont")
    metals = [layer(m) for m in ("Metal1", "Metal2", "Metal3")]
    vias = [layer(v) for v in ("Via1", "Via2")]
    for lay in [sd, poly, cont] + metals + vias:
        l2n.connect(lay)
    l2n.connect(sd, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for lo, v, hi in zip(metals, vias, metals[1:]):
        l2n.connect(lo, v)
        l2n.connect(v, hi)
    for metal, t in zip(metals, ("Metal1.text", "Metal2.text", "Metal3.text")):
        tl = text(t)
        l2n.connect(metal, tl)
    try:
        l2n.extract_netlist()
    except RuntimeError as e:
        raise CantJudge(f"{p}: the netlist extraction stopped: {e}") from None
    nl = l2n.netlist()
    circuit = nl.circuit_by_name(tops[0].name)
    out = []

    def name(net):
        return net.expanded_name() if net is not None else "?"

    for dev in circuit.each_device():
        g = name(dev.net_for_terminal("G"))
        s, d = name(dev.net_for_terminal("S")), name(dev.net_for_terminal("D"))
        out.append({"g": g, "sd": tuple(sorted((s, d))), "w_um": dev.parameter("W"), "l_um": dev.parameter("L")})
    return out


def compare(fingers, devices) -> list[str]:
    """The disagreements between drawn fingers and schematic devices (empty: all agree)."""
    groups = defaultdict(list)
    for f in fingers:
        groups[(f["g"], f["sd"])].append(f)
    bad = []
    seen = set()
    for dv in devices:
        key = (dv["g"], tuple(sorted((dv["s"], dv["d"]))))
        seen.add(key)
        got = groups.get(key, [])
        if len(got) != dv["ng"]:
            bad.append(f"{dv['name']} (gate {dv['g']}, drain/source {dv['d']}/{dv['s']}): {dv['ng']} fingers in the "
                       f"schematic, {len(got)} fingers drawn")
            continue
        w = sum(f["w_um"] for f in got)
        ls = {round(f["l_um"], 4) for f in got}
        if abs(w / dv["w_um"] - 1) > 0.01:
            bad.append(f"{dv['name']}: W {dv['w_um']:g} um in the schematic, {w:g} um drawn over its {len(got)} fingers")
        if any(abs(l / dv["l_um"] - 1) > 0.01 for l in ls):
            bad.append(f"{dv['name']}: L {dv['l_um']:g} um in the schematic, {sorted(ls)} um drawn")
    for key, got in groups.items():
        if key in seen:
            continue
        nets = {key[0], *key[1]}
        if len(nets) == 1:
            continue  # a dummy: every terminal on one net
        bad.append(f"{len(got)} fingers drawn with gate {key[0]}, drain/source {key[1][0]}/{key[1][1]}: "
                   f"no such device in the schematic")
    return bad


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m kimcoil.checks.fingers CELL.gds CELL.spice", file=sys.stderr)
        return 2
    try:
        bad = compare(drawn(argv[0]), schematic(argv[1]))
    except CantJudge as e:
        print(f"fingers: can't judge: {e}", file=sys.stderr)
        return 2
    cell = Path(argv[0]).stem
    for b in bad:
        print(f"{cell}: fingers: {b}")
    if not bad:
        print(f"{cell}: fingers: every MOS device drawn as the schematic has it")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
