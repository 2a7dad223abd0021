"""The pi's shunt from a 2-D solve of the cross-section (architecture sec. 6): Cox with its fringe,
the coupling between turns for Cs, and the lossy substrate's Csub and Rsub.

This is a lumped model's shunt computed from the kit stack, not a field solver of the whole coil:
kimcoil.fd2d solves cross-sections, the thesis's pi (*Study and design of monolithic inductors for
radio-frequency integrated circuits on silicon*, sec. 2-3, Fig. 10) takes the figures as its
elements. No parameter is fitted to measured data. Each figure depends on few numbers, so
kimcoil.shunt_table tabulates them for speed; the model reads the table where it holds the point.

1. The coil's shunt (coil_parts, the model's). Turn k stands for a ring of the turn's width, of
   radius r_k = P_k / (2 pi), P_k the perimeter of the turn's centre line (square 8 a_k, octagon
   16 a_k tan(pi/8), a_k the centre line's apothem), so each ring holds the turn's metal area.
   All turns at one potential (the pi's shunt is the coil's, split equally on the two ports,
   thesis eq. 2-14 to 2-16: Cox / 2, Csub / 2, 2 Rsub a port).
   - Cox: each turn's C to ground per length in a cartesian solve of its side (the n turns w
     wide, s apart, all at one potential, side_c: the fringe and the neighbours' screening) over
     the silicon's surface (z = 0) or over the shield's Metal1 as a plane, times 2 pi r_k. The
     shield's own elements stay (kimcoil.model.shield_elements).
   - The substrate: the silicon of the SG13G2 Process Specification (Rev. 1.2), sec. 1.1,
     Fig. 1.1.2 (a 3.75 um epi layer of 20 ohm cm on the bulk of 50 ohm cm, sec. 2.13, RSBLK,
     er 11.9, 750 um thick), one complex solve a frequency (sigma + j w eps in each cell), of the
     band the turns cover as one solid ring, axisymmetric (band_z_sub): Z_sub = 1 / Y - 1 /
     (j w Cox_band), Csub = Im(1 / Z_sub) / w and Rsub = 1 / Re(1 / Z_sub) at F_SHUNT_HZ.
   - Where the substrate's current returns, kimcoil's modelling choice: a tie ring on the
     silicon's surface (TIE_W_UM wide, the ITF's Activ thickness deep) around the coil at the
     cell's outline, the IND marker taken as a circle of its area, plus TIE_GAP_UM (the cells'
     ptap lies 2 um beyond the marker, design/*.toml [tap]). Reason: a product cell's substrate
     ties are its guard ring or tap at the outline; nothing of the cell lies between. The back
     side is insulating by default (BACK_SIDE): a die's back-side contact is not in the kit.
     Hand figure: a disk of radius a on a half-space, Rsub = rho / (4 a) (notes: rsub_disk_ohm).
   - Second computation (coil_shunt): every ring in one axisymmetric solve, the silicon's
     surface or a disk of the shield's area at 0 V (tests/test_shunt.py holds the two together).
2. Cs between turns (pair_coupling): a cartesian solve of two strips of the layer, w wide, gap
   apart, over the silicon's surface (or the shield) at 0 V, in the kit's dielectric stack; the
   coupling -K[a, b] per length replaces the plate-and-fringe closed form (kimcoil.model applies
   the voltage weighting as before). The ground takes part of the side field.
3. The cap corner scales each dielectric gap of the process specification's sec. 2.17 by its
   capacitance-per-area extreme (kimcoil.model._gap_scales): each slice's er is divided by the
   gap's thickness scale, so a plate's C goes as the corner's C/A.
"""

from __future__ import annotations

import math
from functools import lru_cache

import numpy as np

from . import fd2d
from kimcoil import KimcoilError

F_SHUNT_HZ = 2.4e9  # the tank's frequency: Csub, Rsub from the complex solve there
LUMP_HZ = (1.0e9, 2.4e9, 5.0e9)  # the lumped elements read again here (notes: how lumped the substrate is)

# Silicon, SG13G2 Process Specification (Rev. 1.2): sec. 1.1 Fig. 1.1.2, sec. 2.13 (RSBLK)
EPS_SI = 11.9
RHO_BULK_OHM_M = 0.50  # 50 ohm cm
RHO_EPI_OHM_M = 0.20  # 20 ohm cm
EPI_UM = 3.75
BULK_UM = 750.0

TIE_W_UM = 2.0  # the tie ring's width (the cells' ptap: design/*.toml [tap] width 1 um, a guard ring 2 um)
TIE_GAP_UM = 2.0  # marker edge to the tie (design/*.toml [tap] gap_um)
BACK_SIDES = ("open", "ground")
BACK_SIDE = "open"

# Grids (least step at a break um, step growth): each within 1 % of the doubled grid (tests/test_shunt.py)
PAIR_GRID = (0.1, 1.25)  # two strips: the coupling across a 2 to 3 um gap
COIL_GRID = (0.2, 1.3)  # the rings: Cox, Csub, Rsub
AIR_UM = 3000.0  # the domain above the stack's top
FAR_R_UM = 3000.0  # the domain beyond the tie ring (axisymmetric) or each side of the strips (cartesian)


class ShuntError(KimcoilError):
    """The shunt cannot be computed: a layer outside the stack, a record without the figures."""


# --- the stack as slabs ---------------------------------------------------------------------

def stack_key(stack, cap: str = "typ") -> tuple:
    """The dielectric slabs (z0, z1, er) of the stack at the cap corner, above the silicon (z >= 0).

    A slice with a missing or non-positive thickness or er is an error naming it."""
    from .model import _gap_scales  # the cap corner's gaps (sec. 2.17)

    if not stack.dielectrics:
        raise ShuntError(f"{stack.path}: the stack has no dielectric")
    gaps = _gap_scales(stack, cap) if cap != "typ" else []
    cuts = {0.0}
    for d in stack.dielectrics:
        for v, what in ((d.thickness_um, "THICKNESS"), (d.er, "ER")):
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0.0):
                raise ShuntError(f"{stack.path}: dielectric {d.name!r} has {what} = {v!r}: needs a number > 0")
        cuts |= {d.z_bottom_um, d.z_top_um}
    for g0, g1, _ in gaps:
        cuts |= {g0, g1}
    cuts = sorted(cuts)
    out = []
    for a, b in zip(cuts, cuts[1:]):
        mid = 0.5 * (a + b)
        er = [d.er for d in stack.dielectrics if d.z_bottom_um <= mid < d.z_top_um]
        if not er:
            raise ShuntError(f"{stack.path}: no dielectric at z = {mid:g} um")
        k = [sc for g0, g1, sc in gaps if g0 <= mid < g1]
        out.append((round(a, 9), round(b, 9), er[0] / (k[0] if k else 1.0)))
    return tuple(out)


def _layer_z(stack, layer: str) -> tuple[float, float]:
    c = stack.conductor(layer)  # StackError names the unknown layer
    return c.z_bottom_um, c.z_top_um


def _dielectrics(p: fd2d.Problem, slabs: tuple) -> None:
    top = slabs[-1][1]
    for z0, z1, er in slabs:
        p.slab(z0, z1, er)
    p.slab(top, top + AIR_UM, 1.0)


def _silicon(p: fd2d.Problem, back: str) -> None:
    p.slab(-EPI_UM, 0.0, EPS_SI, 1.0 / RHO_EPI_OHM_M)
    p.slab(-BULK_UM, -EPI_UM, EPS_SI, 1.0 / RHO_BULK_OHM_M)
    if back == "ground":
        p.conductor("back", fd2d.Rect(p.x_lim[0], p.x_lim[1], -BULK_UM, -BULK_UM))
    elif back != "open":
        raise ShuntError(f"back side {back!r} is not one of {', '.join(BACK_SIDES)}")


# --- strips side by side, cartesian: Cs between turns, each turn's C to ground ---------------------

@lru_cache(maxsize=1024)
def _array(slabs: tuple, z: tuple, ground_z: tuple | None, w_um: float, gap_um: float, n: int, h_min: float,
           ratio: float):
    """n strips w wide, gap apart: (each strip's C to ground with all at 1 V, F/m; the coupling of
    strips 0 and 1, F/m, 0 for one strip; the grid's node count)."""
    span = n * w_um + (n - 1) * gap_um
    x_far = span / 2 + FAR_R_UM
    z_lo = 0.0 if ground_z is None else ground_z[0]
    p = fd2d.Problem("cartesian", (-x_far, x_far), (z_lo, slabs[-1][1] + AIR_UM), h_min, ratio)
    _dielectrics(p, tuple(s for s in slabs if s[1] > z_lo + 1e-9))
    p.conductor("gnd", fd2d.Rect(-x_far, x_far, z_lo, z_lo if ground_z is None else ground_z[1]))
    for k in range(n):
        x0 = -span / 2 + k * (w_um + gap_um)
        p.conductor(f"t{k}", fd2d.Rect(x0, x0 + w_um, *z))
    sol = p.solve()
    K, ig = sol.K.real, sol.index("gnd")
    c_g = tuple(float(-K[sol.index(f"t{k}"), ig]) for k in range(n))
    c_ab = float(-K[sol.index("t0"), sol.index("t1")]) if n > 1 else 0.0
    return c_g, c_ab, sol.nodes


def _array_args(stack, layer, w_um, gap_um, ground, what):
    if not (w_um > 0.0 and (gap_um is None or gap_um > 0.0)):
        raise ShuntError(f"{what}: w = {w_um!r} um, gap = {gap_um!r} um must be > 0")
    z = _layer_z(stack, layer)
    gz = None if ground is None else _layer_z(stack, ground)
    if gz is not None and gz[1] >= z[0]:
        raise ShuntError(f"{what}: ground {ground} is not below {layer}")
    return z, gz


def pair_coupling(stack, layer: str, w_um: float, gap_um: float, ground: str | None = None,
                  cap: str = "typ", h_min: float = PAIR_GRID[0], ratio: float = PAIR_GRID[1]) -> dict:
    """Two strips of `layer`, w_um wide, gap_um apart, over the silicon's surface (ground None) or
    the layer `ground` (a shield) at 0 V: coupling c_ab and each strip's C to ground (both at 1 V), F/m."""
    z, gz = _array_args(stack, layer, w_um, gap_um, ground, "pair_coupling")
    c_g, c_ab, nodes = _array(stack_key(stack, cap), z, gz, float(w_um), float(gap_um), 2, h_min, ratio)
    return {"c_ab_f_per_m": c_ab, "c_gnd_f_per_m": c_g[0], "nodes": nodes}


def strip_c(stack, layer: str, w_um: float, ground: str | None = None, cap: str = "typ",
            h_min: float = PAIR_GRID[0], ratio: float = PAIR_GRID[1]) -> float:
    """One strip of `layer`, w_um wide, over the silicon's surface or `ground`: C to ground, F/m."""
    z, gz = _array_args(stack, layer, w_um, None, ground, "strip_c")
    return _array(stack_key(stack, cap), z, gz, float(w_um), 1.0, 1, h_min, ratio)[0][0]


def side_c(stack, layer: str, w_um: float, s_um: float, n: int, ground: str | None = None, cap: str = "typ",
           h_min: float = PAIR_GRID[0], ratio: float = PAIR_GRID[1]) -> tuple:
    """A side of n turns (w wide, s apart) all at one potential: each turn's C to ground, F/m."""
    if not (isinstance(n, int) and n >= 1):
        raise ShuntError(f"side_c: n = {n!r} turns must be a whole number >= 1")
    z, gz = _array_args(stack, layer, w_um, s_um, ground, "side_c")
    return _array(stack_key(stack, cap), z, gz, float(w_um), float(s_um), n, h_min, ratio)[0]


# --- the coil: rings, axisymmetric ------------------------------------------------------------

PERIMETER_PER_APOTHEM = {"square": 8.0, "octagon": 16 * math.tan(math.pi / 8), "symmetric": 16 * math.tan(math.pi / 8)}
AREA_PER_APOTHEM2 = {"square": 4.0, "octagon": 8 * math.tan(math.pi / 8), "symmetric": 8 * math.tan(math.pi / 8)}


def rings(g: dict) -> list[tuple[float, float]]:
    """(radius um, width um) of each turn's ring: the turn's centre-line perimeter over 2 pi."""
    shape = g.get("shape")
    if shape not in PERIMETER_PER_APOTHEM:
        raise ShuntError(f"geometry.shape {shape!r}: rings are drawn for {', '.join(PERIMETER_PER_APOTHEM)}")
    try:
        n, d_out, w, s = int(g["N"]), float(g["d_out_um"]), float(g["w_um"]), float(g["s_um"])
    except (KeyError, TypeError, ValueError) as e:
        raise ShuntError(f"geometry lacks a number for the rings: {e}") from None
    k = PERIMETER_PER_APOTHEM[shape] / (2 * math.pi)
    out = []
    for t in range(n):
        a = d_out / 2 - w / 2 - t * (w + s)
        if a - w / 2 <= 0.0:
            raise ShuntError(f"geometry: turn {t} of {n} has no room (apothem {a:g} um, w {w:g} um)")
        out.append((k * a, w))
    return out


def outline_radius(box) -> float:
    """The radius of the circle of the box's area (um): [x0, y0, x1, y1]."""
    if not isinstance(box, (list, tuple)) or len(box) != 4:
        raise ShuntError(f"outline {box!r} is not four numbers [x0, y0, x1, y1]")
    x0, y0, x1, y1 = (float(v) for v in box)
    area = abs(x1 - x0) * abs(y1 - y0)
    if area <= 0.0:
        raise ShuntError(f"outline {box!r} has no area")
    return math.sqrt(area / math.pi)


@lru_cache(maxsize=256)
def _coil(slabs: tuple, z: tuple, ring_key: tuple, r_tie: float | None, tie_z: float, ground_z: tuple | None,
          r_ground: float, back: str, f_key: tuple, h_min: float, ratio: float):
    r_out = max(r + w / 2 for r, w in ring_key)
    r_far = max((r_tie or 0.0) + TIE_W_UM, r_out) + FAR_R_UM
    top = slabs[-1][1] + AIR_UM

    def problem(z_lo):
        p = fd2d.Problem("axisymmetric", (0.0, r_far), (z_lo, top), h_min, ratio)
        _dielectrics(p, tuple(s for s in slabs if s[1] > max(z_lo, 0.0) + 1e-9))
        for k, (r, w) in enumerate(ring_key):
            p.conductor(f"t{k}", fd2d.Rect(r - w / 2, r + w / 2, *z))
        return p

    names = [f"t{k}" for k in range(len(ring_key))]
    if ground_z is not None:  # over the shield: Cox to the shield's disk
        p = problem(ground_z[0])
        p.conductor("gnd", fd2d.Rect(0.0, r_ground, *ground_z))
        s = p.solve()
        return {"cox_f": float(s.group(names, "gnd").real), "nodes": s.nodes}
    p = problem(0.0)
    p.conductor("gnd", fd2d.Rect(0.0, r_far, 0.0, 0.0))
    s = p.solve()
    cox = float(s.group(names, "gnd").real)
    out = {"cox_f": cox, "nodes": s.nodes, "y_s": {}}
    for f in f_key:
        p = problem(-BULK_UM)
        _silicon(p, back)
        if r_tie is not None:
            p.conductor("tie", fd2d.Rect(r_tie, r_tie + TIE_W_UM, -tie_z, 0.0))
        w = 2 * math.pi * f
        s = p.solve(w)
        grounds = (["tie"] if r_tie is not None else []) + (["back"] if back == "ground" else [])
        y = 1j * w * sum(-s.K[s.index(n), s.index(gname)] for n in names for gname in grounds)
        out["y_s"][f] = complex(y)
        out["nodes_si"] = s.nodes
    return out


def _coil_inputs(g: dict, stack, shield, back, tie) -> dict:
    """What both coil models read of the record: the turns' layer (most of the path's part "body"),
    its z, the rings, the tie ring's radius and depth, the ground's z; bad input named."""
    body = [s for s in g.get("segments", ()) if s.get("part", "body") == "body"]
    if not body:
        raise ShuntError("geometry.segments holds no turn (part 'body')")
    layers = {}
    for s in body:
        layers[s["layer"]] = layers.get(s["layer"], 0.0) + math.hypot(s["x1"] - s["x0"], s["y1"] - s["y0"])
    layer = max(layers, key=lambda k: (layers[k], k))
    rk = tuple((round(r, 6), round(w, 6)) for r, w in rings(g))
    if "marker_um" not in g:
        raise ShuntError("geometry.marker_um is missing: the tie ring lies at the marker's outline")
    if back not in BACK_SIDES:
        raise ShuntError(f"back side {back!r} is not one of {', '.join(BACK_SIDES)}")
    if not tie and back != "ground" and shield is None:
        raise ShuntError("no tie ring and an open back side: the substrate's current has no return")
    r_tie = outline_radius(g["marker_um"]) + TIE_GAP_UM
    r_coil = max(r + w / 2 for r, w in rk)
    if r_tie <= r_coil:
        raise ShuntError(f"the tie ring (r {r_tie:g} um) lies inside the coil (outer r {r_coil:g} um)")
    return {"layer": layer, "z": _layer_z(stack, layer), "rings": rk, "r_tie": round(r_tie, 6), "r_coil": r_coil,
            "tie_z": stack.conductor("Activ").thickness_um if "Activ" in stack.conductors else 0.4,
            "gz": None if shield is None else _layer_z(stack, shield)}


def _lumps(y_sub_by_f: dict) -> dict:
    """Csub (F) and Rsub (ohm) of each frequency's substrate admittance G + j w C (S)."""
    out = {}
    for f, ysub in y_sub_by_f.items():
        if ysub.real <= 0.0 or ysub.imag <= 0.0:
            raise ShuntError(f"the substrate's admittance at {f / 1e9:g} GHz, {ysub:.4g} S, is not a resistor "
                             "beside a capacitor")
        out[f] = {"csub_f": ysub.imag / (2 * math.pi * f), "rsub_ohm": 1.0 / ysub.real}
    return out


def _f_key(f_hz, lump_hz) -> tuple:
    return tuple(sorted({float(f_hz), *(float(f) for f in lump_hz)}))


def coil_parts(g: dict, stack, cap: str = "typ", shield: str | None = None, back: str = BACK_SIDE,
               tie: bool = True, f_hz: float = F_SHUNT_HZ, lump_hz=LUMP_HZ, table=None) -> dict:
    """The coil's shunt from per-length and footprint parts, the model's (kimcoil.model):

    - Cox: each turn's C to ground per length in its side (side_c: the side's n turns all at one
      potential, cartesian) times its ring's length 2 pi r_k; to the shield's Metal1 when shield;
    - the substrate, no shield: the band the turns cover (r_N - w/2 to r_1 + w/2) as one solid
      ring, axisymmetric, over the silicon to the tie ring: Z_sub = 1/Y - 1/(j w Cox_band), at the
      typical dielectric (the cap corner moves Cox, not the silicon's path); Csub = Im(1/Z_sub)/w,
      Rsub = 1/Re(1/Z_sub).
    table: a kimcoil.tables.ShuntTable; a point it does not hold is solved directly. Whole coil, F
    and ohm. coil_shunt, the full axisymmetric solve of the rings, is its second computation."""
    inp = _coil_inputs(g, stack, shield, back, tie)
    rk, layer = inp["rings"], inp["layer"]
    n, w, s = len(rk), float(g["w_um"]), float(g["s_um"])
    c_side = table.side_c(layer, w, s, n, shield, cap) if table is not None else None
    src = "table" if c_side is not None else "direct"
    if c_side is None:
        c_side = side_c(stack, layer, w, s, n, shield, cap)
    cox = sum(c * 2 * math.pi * r * 1e-6 for c, (r, _) in zip(c_side, rk))
    out = {"layer": layer, "rings": rk, "ring_length_um": sum(2 * math.pi * r for r, _ in rk), "cox_f": cox,
           "c_side_f_per_m": tuple(c_side), "r_tie_um": inp["r_tie"] if tie else None, "back": back,
           "source_cox": src}
    if shield is not None:
        out["shield"] = shield
        return out
    r_in, r_out = rk[-1][0] - rk[-1][1] / 2, rk[0][0] + rk[0][1] / 2
    f_key = _f_key(f_hz, lump_hz)
    z_sub = table.z_sub(r_in, r_out, inp["r_tie"], f_key) if (table is not None and tie and back == "open") else None
    out["source_substrate"] = "table" if z_sub is not None else "direct"
    if z_sub is None:
        z_sub = band_z_sub(stack, layer, r_in, r_out, inp["r_tie"] if tie else None, back, f_key)
    lumps = _lumps({f: 1.0 / z for f, z in z_sub.items()})
    for f, v in lumps.items():
        v["y_s"] = 1.0 / (1.0 / (1j * 2 * math.pi * f * cox) + z_sub[f])
    out.update({"csub_f": lumps[float(f_hz)]["csub_f"], "rsub_ohm": lumps[float(f_hz)]["rsub_ohm"],
                "f_hz": float(f_hz), "lumps": lumps, "band_um": (r_in, r_out),
                "rsub_disk_ohm": RHO_BULK_OHM_M / (4 * inp["r_coil"] * 1e-6)})
    return out


def band_z_sub(stack, layer: str, r_in_um: float, r_out_um: float, r_tie_um: float | None, back: str = BACK_SIDE,
               f_hz=(F_SHUNT_HZ,), h_min: float = COIL_GRID[0], ratio: float = COIL_GRID[1]) -> dict:
    """Z_sub (ohm, whole coil) of a solid band of `layer` from r_in to r_out over the silicon, to the
    tie ring at r_tie (None: none) and the back side, at each f: 1/Y - 1/(j w Cox_band); typical
    dielectric."""
    if not 0.0 <= r_in_um < r_out_um:
        raise ShuntError(f"band {r_in_um!r} to {r_out_um!r} um is empty")
    if r_tie_um is None and back != "ground":
        raise ShuntError("no tie ring and an open back side: the substrate's current has no return")
    z = _layer_z(stack, layer)
    mid, width = round((r_in_um + r_out_um) / 2, 6), round(r_out_um - r_in_um, 6)
    tie_z = stack.conductor("Activ").thickness_um if "Activ" in stack.conductors else 0.4
    f_key = tuple(float(f) for f in f_hz)
    res = _coil(stack_key(stack, "typ"), z, ((mid, width),), None if r_tie_um is None else round(r_tie_um, 6),
                tie_z, None, 0.0, back, f_key, h_min, ratio)
    return {f: 1.0 / y - 1.0 / (1j * 2 * math.pi * f * res["cox_f"]) for f, y in res["y_s"].items()}


def coil_shunt(g: dict, stack, cap: str = "typ", shield: str | None = None, r_shield_um: float | None = None,
               back: str = BACK_SIDE, tie: bool = True, f_hz: float = F_SHUNT_HZ, lump_hz=LUMP_HZ,
               h_min: float = COIL_GRID[0], ratio: float = COIL_GRID[1]) -> dict:
    """The second computation of coil_parts: the whole coil's rings at one potential in one
    axisymmetric solve: Cox (F) to the silicon's surface or to the shield, and, without a shield,
    Csub (F) and Rsub (ohm) of the substrate at f_hz and at each of lump_hz. tie False drops the
    tie ring (then the back side must be "ground": the substrate needs a return)."""
    if shield is not None and not (r_shield_um and r_shield_um > 0):
        raise ShuntError("coil_shunt over a shield needs the shield's radius (r_shield_um)")
    inp = _coil_inputs(g, stack, shield, back, tie)
    rk = inp["rings"]
    f_key = _f_key(f_hz, lump_hz) if shield is None else ()
    res = _coil(stack_key(stack, cap), inp["z"], rk, inp["r_tie"] if tie else None, inp["tie_z"], inp["gz"],
                round(r_shield_um or 0.0, 6), back, f_key, h_min, ratio)
    out = {"layer": inp["layer"], "rings": rk, "ring_length_um": sum(2 * math.pi * r for r, _ in rk),
           "cox_f": res["cox_f"], "r_tie_um": inp["r_tie"] if tie else None, "nodes": res["nodes"], "back": back}
    if shield is not None:
        out.update({"shield": shield, "r_shield_um": r_shield_um})
        return out
    cox = res["cox_f"]
    w = {f: 2 * math.pi * f for f in res["y_s"]}
    lumps = _lumps({f: 1.0 / (1.0 / y - 1.0 / (1j * w[f] * cox)) for f, y in res["y_s"].items()})
    for f, y in res["y_s"].items():
        lumps[f]["y_s"] = y
    out.update({"csub_f": lumps[float(f_hz)]["csub_f"], "rsub_ohm": lumps[float(f_hz)]["rsub_ohm"],
                "f_hz": float(f_hz), "lumps": lumps, "nodes_si": res["nodes_si"],
                "rsub_disk_ohm": RHO_BULK_OHM_M / (4 * inp["r_coil"] * 1e-6)})
    return out
