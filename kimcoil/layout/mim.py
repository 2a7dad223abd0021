"""The MIM tiler: a binary-weighted array of the kit's cap_cmim, drawn by kimcoil from a design file
(doc/primitives.rst sec. 1; architecture sec. 7):

    python -m kimcoil.layout.mim design/CELL.toml build      -> build/gds/CELL.gds, build/geom/CELL.json

The unit. MIM (36/0) w x l; Metal5 bottom plate around it by MIM.c; Vmim cuts of TV1.a on a 1.26 um
pitch (the kit PCell's, 0.84 um apart), MIM.d inside the MIM; TopMetal1 over them by TV1.d: the
top plate. C by the kit's model (capacitors_mod.lib, cmim_core): CJ = cap_carea per um^2 of w x l
plus CJSW per um of perimeter.

The half array. rows x cols active places, bit k holding 2^k units (2^bits - 1 in all; places
left over hold inner dummies), in a ring of dummy units: (rows + 2) x (cols + 2) units on one
pitch. Placement (place): bit 0 on the centre place, every other place paired with its mirror
through the centre, so each bit's centroid is the array's centre; the pairs nearest the centre
are active and are dealt to the bits by largest remaining share, which spreads each bit over the
radii. When rows x cols is even there is no centre place: bit 0 takes a place next to the centre
and its centroid lies half a pitch off in each even direction; check_centroids holds every bit
within one unit pitch, the lesser of the two, so at a pitch of 14 x 29 um (capbank4_array) an even
row count is refused.

Wiring, the same for every unit. Below each row runs a channel: each unit's Metal5 stub crosses
the whole channel and lands by Via4 on its own bit's Metal4 track only; tracks alternate VSS,
bit 3, VSS, bit 2, ... VSS (each bit's track has VSS on both sides), all tracks of every channel
run the half's full width, out past the outer dummy column to one Metal3 trunk per track, all
trunks one length: so each bit's shared wiring (tracks and trunk) is the same as every other
bit's. Top plates: one TopMetal1 stripe a row over the active units, ending at the end units'
Metal5 edge (so an end unit's plate is covered as an inner one's); a TopMetal2 trunk over the
centre column joins the stripes (TopVia2) and carries the half's top-plate port. Dummies: both
plates to VSS (TopMetal1 tab and TopVia1 onto the stub, which lands on a VSS track). VSS: the
VSS trunks down to a ptap strip under the cell.

Differential (halves = 2): the second half is the first mirrored about x = 0 (ports TN, BNk);
one half (halves = 1): ports T, Bk. Ports: TP TN BP0..BP(bits-1) BN0.. VSS, or T B0.. VSS.

A design file that can't be drawn (a unit under MIM.f or over MIM.g, a side under MIM.a, bits 0,
fewer places than units, a spacing that breaks a kit rule) is a DesignError naming the file and
the field; nothing is written.
"""

from __future__ import annotations

import math
import sys

from .. import KimcoilError, design, kit
from ..geometry import to_nm
from . import cell as _cell

MADE_BY = "python -m kimcoil.layout.mim"
VMIM_PITCH = 1260   # nm, Vmim cut pitch: TV1.a 0.42 um cuts 0.84 um apart, as the kit's cmim PCell draws them
VIA = 190           # nm, Via1 to Via4 cut (V1.a, Vn.a)
VIA_SPACE = 290     # nm, Vn.b1 (arrays of more than three cuts a side), used for every array
VIA_ENC = 50        # nm, Vn.c1 end-of-line enclosure, used on every side
TV2, TV2_SPACE, TV2_ENC = 900, 1060, 500   # TopVia2: TV2.a, TV2.b, TV2.c / TV2.d
TV1_GAP = 1000      # nm, dummy's TopVia1 below its Metal5 plate (1.6 um from the MIM: Magic's MIM.c + MIM.d + M5.b 1.17)
BAND_GAP = 1000     # nm, Metal5 plate to the channel's first track, and last track to the next row's plate
TRUNK_GAP = 2000    # nm, outer dummy column's plate to the first trunk
PIN = 2000          # nm, pin box height
TAP_CLEAR = 1000    # nm, trunk ends inside the ptap strip by this much of its height


class TilerError(design.DesignError):
    pass


def rules():
    """The kit rules the tiler draws by, nm (areas um^2), from the kit's rule file (kimcoil.kit)."""
    r = {k: kit.rule(k, "kimcoil.layout.mim") for k in
         ("Mim_a", "Mim_c", "Mim_d", "Mim_f", "Mim_g", "TV1_a", "TV1_c", "TV1_d", "TM1_a", "TM1_b", "Mn_f", "Mn_e")}
    nm = {k: round(v * 1000) for k, v in r.items() if k not in ("Mim_f", "Mim_g")}
    nm["Mim_f"], nm["Mim_g"] = r["Mim_f"], r["Mim_g"]
    return nm


def unit_c_ff(w_um, l_um, carea=1.5e-15, cjsw=40e-18):
    """C of one cap_cmim by the kit's model (capacitors_mod.lib, cmim_core; cornerCAP.lib cap_typ):
    carea per um^2 of w x l plus cjsw per um of perimeter (the model's CJSW; the kit names no
    cap_cperi), fF."""
    return (carea * w_um * l_um + cjsw * 2 * (w_um + l_um)) * 1e15


# --- placement ---------------------------------------------------------------------------------

def place(bits, rows, cols, px=1.0, py=1.0):
    """{(r, c): bit k, or None for an inner dummy} over the rows x cols active places: bit 0 at the
    centre (the place nearest it when rows x cols is even), the rest in pairs mirrored through the
    centre, nearest pairs active, dealt by largest remaining share (ties: the higher bit).
    px, py: the pitch, um, by which nearness is measured."""
    n = 2 ** bits - 1
    if rows * cols < n:
        raise TilerError(f"{rows} x {cols} places hold fewer than the {n} units of {bits} bits")
    cr, cc = (rows - 1) / 2, (cols - 1) / 2

    def dist(rc):
        return math.hypot((rc[0] - cr) * py, (rc[1] - cc) * px)

    def mirror(rc):
        return rows - 1 - rc[0], cols - 1 - rc[1]

    cells = [(r, c) for r in range(rows) for c in range(cols)]
    grid = dict.fromkeys(cells)
    first = min(cells, key=lambda rc: (round(dist(rc), 9), rc))
    grid[first] = 0
    used = {first, mirror(first)}
    pairs = []
    for rc in cells:
        m = mirror(rc)
        if rc in used or m in used or rc > m:
            continue
        pairs.append((rc, m))
    pairs.sort(key=lambda p: (round(dist(p[0]), 9), round(math.atan2(p[0][0] - cr, p[0][1] - cc), 9)))
    need = {k: 2 ** (k - 1) for k in range(1, bits)}
    left = dict(need)
    for rc, m in pairs[: sum(need.values())]:
        k = max(left, key=lambda b: (left[b] / need[b], b))
        grid[rc] = grid[m] = k
        left[k] -= 1
        if left[k] == 0:
            del left[k]
    return grid


def centroids(grid, px, py):
    """{bit: (dx, dy) um} of each bit's centroid from the centre of the places, pitch px x py um."""
    rows = 1 + max(r for r, _ in grid)
    cols = 1 + max(c for _, c in grid)
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    out = {}
    for k in sorted({b for b in grid.values() if b is not None}):
        mine = [rc for rc, b in grid.items() if b == k]
        out[k] = (sum((c - cc) * px for _, c in mine) / len(mine), sum((r - cr) * py for r, _ in mine) / len(mine))
    return out


def check_centroids(grid, px, py, name="array"):
    """Each bit's centroid within one unit pitch (the lesser of px, py) of the centre, else a TilerError."""
    pitch = min(px, py)
    for k, (dx, dy) in centroids(grid, px, py).items():
        if math.hypot(dx, dy) > pitch + 1e-9:
            raise TilerError(f"{name}: bit {k}'s centroid lies {math.hypot(dx, dy):.3f} um from the array's centre, "
                             f"more than one unit pitch ({pitch:g} um)")


def check_surround(units, name="array"):
    """units: {(i, j): 'dummy' or bit}. Every active unit's eight neighbours are units (a complete
    ring of dummies), else a TilerError naming the first that is not."""
    for (i, j), role in sorted(units.items()):
        if role == "dummy":
            continue
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                if (i + di, j + dj) not in units:
                    raise TilerError(f"{name}: active unit ({i}, {j}) of bit {role} has no unit at ({i + di}, {j + dj}): "
                                     f"the ring of dummies is broken")


# --- the drawing -------------------------------------------------------------------------------

def _cuts(x0, y0, x1, y1, size, space, enc):
    """The largest array of size x size cuts, space apart, inside the box by enc, centred (nm, 5 nm grid)."""
    out = []
    nx = (x1 - x0 - 2 * enc + space) // (size + space)
    ny = (y1 - y0 - 2 * enc + space) // (size + space)
    if nx < 1 or ny < 1:
        raise KimcoilError(f"no cut of {size} nm fits in the box {x0, y0, x1, y1} with enclosure {enc} nm")
    ox = x0 + ((x1 - x0 - (nx * (size + space) - space)) // 2) // 5 * 5
    oy = y0 + ((y1 - y0 - (ny * (size + space) - space)) // 2) // 5 * 5
    for a in range(nx):
        for b in range(ny):
            x, y = ox + a * (size + space), oy + b * (size + space)
            out.append((x, y, x + size, y + size))
    return out


class Half:
    """One half array, drawn in its own frame (x grows towards the mirror axis, trunks at x < 0)."""

    def __init__(self, path, d, rk):
        a, u, rt = d["array"], d["unit"], d["route"]
        self.path, self.rk = path, rk
        self.bits, self.rows, self.cols = a["bits"], a["rows"], a["cols"]
        um = {f"{s}.{k}": v for s in ("unit", "route") for k, v in d[s].items() if k.endswith("_um")}
        nm = {k: to_nm(v, step=10, what=f"{path}: field {k}") for k, v in um.items()}
        self.w, self.l = nm["unit.w_um"], nm["unit.l_um"]
        self.gap, self.stub, self.track = nm["route.gap_um"], nm["route.stub_um"], nm["route.track_um"]
        self.trimmed = rt.get("tracks", "full") == "trimmed"
        if rt.get("tracks", "full") not in ("full", "trimmed"):
            raise TilerError(f"{path}: field route.tracks = {rt['tracks']!r}: full or trimmed")
        self.tspace, self.trunk_w = nm["route.track_space_um"], nm["route.trunk_um"]
        enc = rk["Mim_c"]
        # Vmim cuts in the MIM (the kit PCell's count and centring)
        cut, cenc = rk["TV1_a"], rk["Mim_d"]
        self.vnx = (self.w - 2 * cenc + VMIM_PITCH - cut) // VMIM_PITCH
        self.vny = (self.l - 2 * cenc + VMIM_PITCH - cut) // VMIM_PITCH
        span_x, span_y = self.vnx * VMIM_PITCH - (VMIM_PITCH - cut), self.vny * VMIM_PITCH - (VMIM_PITCH - cut)
        self.vox, self.voy = (self.w - span_x) // 2 // 5 * 5, (self.l - span_y) // 2 // 5 * 5
        tm1 = rk["TV1_d"]
        self.plate = (self.vox - tm1, self.voy - tm1, self.vox + span_x + tm1, self.voy + span_y + tm1)
        pw, ph = self.plate[2] - self.plate[0], self.plate[3] - self.plate[1]
        if min(pw, ph) < rk["TM1_a"]:
            raise TilerError(f"{path}: the unit's TopMetal1 plate ({pw / 1000:g} x {ph / 1000:g} um over its Vmim cuts) "
                             f"is narrower than TM1.a {rk['TM1_a'] / 1000:g} um: fields unit.w_um, unit.l_um too small")
        self.ntrack = 2 * self.bits + 1
        self.band = self.ntrack * self.track + (self.ntrack - 1) * self.tspace
        self.channel = BAND_GAP + self.band + BAND_GAP
        self.px = self.w + 2 * enc + self.gap
        self.py = self.l + 2 * enc + self.channel
        self.R, self.C = self.rows + 2, self.cols + 2
        self.grid = place(self.bits, self.rows, self.cols, self.px / 1000, self.py / 1000)
        self.units = {}
        for i in range(self.R):
            for j in range(self.C):
                core = (i - 1, j - 1)
                k = self.grid.get(core) if core in self.grid else None
                self.units[(i, j)] = "dummy" if k is None else k
        self._check_spaces()

    def _check_spaces(self):
        """The spaces the tiler relies on, against the kit's rules (else a TilerError naming the field)."""
        rk, enc = self.rk, self.rk["Mim_c"]
        if self.gap < rk["Mn_f"]:
            raise TilerError(f"{self.path}: field route.gap_um = {self.gap / 1000:g} um: the Metal5 plates are wider "
                             f"than 10 um, so Mn.f asks {rk['Mn_f'] / 1000:g} um between them")
        # a row's stripe ends at the end unit's Metal5 edge; the dummy's plate beside it must be TM1.b away
        space = self.gap + enc + self.plate[0]
        if space < rk["TM1_b"]:
            raise TilerError(f"{self.path}: field route.gap_um = {self.gap / 1000:g} um leaves {space / 1000:g} um of "
                             f"TopMetal1 between a row's stripe and the dummy beside it, under TM1.b {rk['TM1_b'] / 1000:g} um")
        if self.stub < 2 * rk["TV1_d"] + rk["TV1_a"]:
            raise TilerError(f"{self.path}: field route.stub_um = {self.stub / 1000:g} um is too narrow for the dummies' "
                             f"TopVia1 with its enclosure")
        if self.stub + 2 * 400 > self.w + 2 * enc:
            raise TilerError(f"{self.path}: field route.stub_um = {self.stub / 1000:g} um is wider than the unit's plate allows")
        if self.track < 2 * VIA_ENC + 2 * VIA + VIA_SPACE:
            raise TilerError(f"{self.path}: field route.track_um = {self.track / 1000:g} um holds no 2 x 2 via array")
        if self.tspace < rk["Mn_e"]:
            raise TilerError(f"{self.path}: field route.track_space_um = {self.tspace / 1000:g} um is under Mn.e "
                             f"{rk['Mn_e'] / 1000:g} um")

    # frame: unit (i, j)'s MIM at (mx(j), my(i)); the outer dummy column j = 0 at x = 0
    def mx(self, j):
        return j * self.px

    def my(self, i):
        return self.channel + i * self.py

    def track_net(self, t):
        """Track t (0 at the top of the band): VSS on even t, bit (bits - 1 - (t - 1) // 2) on odd t."""
        return "VSS" if t % 2 == 0 else self.bits - 1 - (t - 1) // 2

    def track_y(self, i, t):
        """(y0, y1) of track t of the channel under row i."""
        top = self.my(i) - self.rk["Mim_c"] - BAND_GAP - t * (self.track + self.tspace)
        return top - self.track, top

    def trunk_x(self, t):
        """(x0, x1) of trunk t: t = 0 nearest the array, at x < 0."""
        x1 = -self.rk["Mim_c"] - TRUNK_GAP - t * (self.track + self.tspace)
        return x1 - self.track, x1

    def stub_x(self, j):
        x0 = self.mx(j) - self.rk["Mim_c"] + 400
        return x0, x0 + self.stub

    def draw(self, box):
        """Every shape of the half through box(layer, x0, y0, x1, y1); returns the half's wiring record."""
        rk, enc = self.rk, self.rk["Mim_c"]
        wire = {"stub_um": [], "track_um": {}, "trunk_um": {}}
        for (i, j), role in self.units.items():
            x, y = self.mx(j), self.my(i)
            box("MIM", x, y, x + self.w, y + self.l)
            box("Metal5", x - enc, y - enc, x + self.w + enc, y + self.l + enc)
            for a in range(self.vnx):
                for b in range(self.vny):
                    cx, cy = x + self.vox + a * VMIM_PITCH, y + self.voy + b * VMIM_PITCH
                    box("Vmim", cx, cy, cx + rk["TV1_a"], cy + rk["TV1_a"])
            p = self.plate
            box("TopMetal1", x + p[0], y + p[1], x + p[2], y + p[3])
            # the stub: from the plate across the whole channel, Via4 onto its own track
            sx0, sx1 = self.stub_x(j)
            ty_last = self.track_y(i, self.ntrack - 1)
            box("Metal5", sx0, ty_last[0], sx1, y - enc)
            wire["stub_um"].append((y - enc - ty_last[0]) / 1000)
            t = 0 if role == "dummy" else next(t for t in range(self.ntrack) if self.track_net(t) == role)
            ty0, ty1 = self.track_y(i, t)
            for c in _cuts(sx0, ty0, sx1, ty1, VIA, VIA_SPACE, VIA_ENC):
                box("Via4", *c)
            if role == "dummy":
                self._tie(box, x, y, sx0, sx1)
        # tracks: every channel, the half's full width, out to the last trunk ("full"); or ("trimmed")
        # a bit's track only in the channels under rows that hold its units, only as far as its
        # farthest unit there, its trunk only as high as its highest track, and no VSS track but the
        # dummies' (t = 0): the wiring then grows with the bit's units, not a fixed part each bit
        x_out = self.trunk_x(self.ntrack - 1)[0]
        x_in = self.mx(self.C - 1) + self.w + enc
        trunk_lo = self.track_y(0, self.ntrack - 1)[0] - PIN - TAP_CLEAR
        trunk_hi = self.track_y(self.R - 1, 0)[1]
        self.vss_tracks = []
        for t in range(self.ntrack):
            net = self.track_net(t)
            tx0, tx1 = self.trunk_x(t)
            spans = []   # (row, x end) of each track drawn
            for i in range(self.R):
                if not self.trimmed or (net == "VSS" and t == 0):
                    spans.append((i, x_in))
                elif net != "VSS":
                    js = [j for (r, j), role in self.units.items() if r == i and role == net]
                    if js:
                        spans.append((i, self.stub_x(max(js))[1] + VIA_ENC))
            if not spans:
                continue
            top_y = max(self.track_y(i, t)[1] for i, _ in spans)
            hi = trunk_hi if not self.trimmed else top_y
            box("Metal3", tx0, trunk_lo, tx1, hi)
            if net == "VSS":
                self.vss_tracks.append(t)
            wire["trunk_um"][str(net) if net == "VSS" else net] = (hi - trunk_lo) / 1000
            for i, xe in spans:
                ty0, ty1 = self.track_y(i, t)
                box("Metal4", x_out, ty0, xe, ty1)
                for c in _cuts(tx0, ty0, tx1, ty1, VIA, VIA_SPACE, VIA_ENC):
                    box("Via3", *c)
            if net != "VSS":
                wire["track_um"][net] = sum(xe - x_out for _, xe in spans) / 1000
        self.trunk_lo, self.trunk_hi, self.x_out, self.x_in = trunk_lo, trunk_hi, x_out, x_in
        self._top(box)
        return wire

    def _tie(self, box, x, y, sx0, sx1):
        """A dummy's top plate to its own stub: TopMetal1 tab down from the plate, TopVia1 on the stub."""
        rk, enc, p = self.rk, self.rk["Mim_c"], self.plate
        tv = rk["TV1_a"]
        vy1 = y - enc - TV1_GAP
        vx0 = x + p[0] + rk["TV1_d"]
        vx0 = max(vx0, sx0 + rk["TV1_c"])
        if vx0 + tv > sx1 - rk["TV1_c"]:
            raise TilerError(f"{self.path}: the dummies' TopVia1 does not fit on the stub (fields route.stub_um, unit.w_um)")
        box("TopVia1", vx0, vy1 - tv, vx0 + tv, vy1)
        tab_w = max(rk["TM1_a"], tv + 2 * rk["TV1_d"])
        box("TopMetal1", vx0 - rk["TV1_d"], vy1 - tv - rk["TV1_d"], vx0 - rk["TV1_d"] + tab_w, y + p[1] + rk["TM1_a"])

    def _top(self, box):
        """Top plates: a TopMetal1 stripe a row over the active units, the TopMetal2 trunk over the
        centre column with TopVia2 on each stripe, out past the top dummy row."""
        enc, p = self.rk["Mim_c"], self.plate
        jc = self.C // 2
        xc = self.mx(jc) + self.w // 2
        t0, t1 = xc - self.trunk_w // 2, xc - self.trunk_w // 2 + self.trunk_w
        self.top_x = (t0, t1)
        for i in range(1, self.R - 1):
            y = self.my(i)
            box("TopMetal1", self.mx(1) - enc, y + p[1], self.mx(self.C - 2) + self.w + enc, y + p[3])
            for c in _cuts(t0, y + p[1], t1, y + p[3], TV2, TV2_SPACE, TV2_ENC):
                box("TopVia2", *c)
        self.top_y = (self.my(1) + p[1], self.my(self.R - 1) + self.l + enc + 3000 + PIN)
        box("TopMetal2", t0, self.top_y[0], t1, self.top_y[1])


def build(path, d=None):
    """(klayout Layout, record) of the MIM array of design file path (d: the file already read, by a
    caller whose design file holds the array's sections among its own)."""
    d = design.read(path, design.MIM_SCHEMA) if d is None else d
    name, a, u = d["cell"]["name"], d["array"], d["unit"]
    rk = rules()
    area = u["w_um"] * u["l_um"]
    if area < rk["Mim_f"]:
        raise TilerError(f"{path}: the unit {u['w_um']:g} x {u['l_um']:g} um ({area:g} um^2) is under MIM.f, "
                         f"{rk['Mim_f']:g} um^2 a device (fields unit.w_um, unit.l_um)")
    if area > rk["Mim_g"]:
        raise TilerError(f"{path}: the unit {u['w_um']:g} x {u['l_um']:g} um ({area:g} um^2) is over MIM.g, "
                         f"{rk['Mim_g']:g} um^2 a device (fields unit.w_um, unit.l_um)")
    if min(u["w_um"], u["l_um"]) * 1000 < rk["Mim_a"]:
        raise TilerError(f"{path}: a unit side under MIM.a {rk['Mim_a'] / 1000:g} um (fields unit.w_um, unit.l_um)")
    if a["rows"] * a["cols"] < 2 ** a["bits"] - 1:
        raise TilerError(f"{path}: fields array.rows x array.cols = {a['rows']} x {a['cols']} places hold fewer "
                         f"than the {2 ** a['bits'] - 1} units of array.bits = {a['bits']}")
    if a["halves"] not in (1, 2):
        raise TilerError(f"{path}: field array.halves = {a['halves']}: 1 (one array) or 2 (differential, mirrored)")
    try:
        h = Half(path, d, rk)
    except TilerError:
        raise
    except KimcoilError as err:
        raise TilerError(f"{path}: {err}") from None
    check_centroids(h.grid, h.px / 1000, h.py / 1000, f"{path}: fields array.rows, array.cols")
    check_surround(h.units, f"{path}")

    layout, top, put, box, text = _cell.new_cell(name)
    axis = to_nm(d["route"]["axis_um"], step=10, what=f"{path}: field route.axis_um")
    boxes = []
    wire = h.draw(lambda layer, *b: boxes.append((layer, b)))
    # the P half's frame shifted so its inner edge is axis / 2 left of x = 0 (trunks outer), or
    # mirrored so its trunks' outer edge is (trunks axis); N is P mirrored about x = 0
    trunks = d["route"].get("trunks", "outer")
    if trunks not in ("outer", "axis"):
        raise TilerError(f"{path}: field route.trunks = {trunks!r}: outer or axis")
    if a["halves"] == 2 and trunks == "outer":
        shift = -axis // 2 - h.x_in
        halves = [("P", lambda x: x + shift), ("N", lambda x: -(x + shift))]
    elif a["halves"] == 2:
        halves = [("P", lambda x: -axis // 2 - (x - h.x_out)), ("N", lambda x: axis // 2 + (x - h.x_out))]
    else:
        mid = (h.x_in + h.x_out) // 2
        halves = [("", lambda x: x - mid)]
    ports = []
    trunk_boxes = {}
    top_pins = {}

    def placed(f, layer, x0, y0, x1, y1):
        xa, xb = sorted((f(x0), f(x1)))
        box(layer, xa, y0, xb, y1)
        return xa, xb

    for side, f in halves:
        for layer, b in boxes:
            placed(f, layer, *b)
        # pins: the top plate at its TopMetal2 trunk's top, each bit at its Metal3 trunk's foot
        xa, xb = placed(f, "TopMetal2.pin", h.top_x[0], h.top_y[1] - PIN, h.top_x[1], h.top_y[1])
        text("TopMetal2.text", f"T{side}", (xa + xb) // 2, h.top_y[1] - PIN // 2)
        top_pins[f"T{side}"] = [xa / 1000, (h.top_y[1] - PIN) / 1000, xb / 1000, h.top_y[1] / 1000]
        ports.append(f"T{side}")
        for k in range(h.bits):
            t = next(t for t in range(h.ntrack) if h.track_net(t) == k)
            y0 = h.trunk_lo + TAP_CLEAR
            xa, xb = placed(f, "Metal3.pin", *h.trunk_x(t)[:1], y0, h.trunk_x(t)[1], y0 + PIN)
            text("Metal3.text", f"B{side}{k}", (xa + xb) // 2, y0 + PIN // 2)
            ports.append(f"B{side}{k}")
            trunk_boxes[f"B{side}{k}"] = [xa / 1000, h.trunk_lo / 1000, xb / 1000, h.trunk_hi / 1000]
    ports = [p for p in ports if p.startswith("T")] + [p for p in ports if p.startswith("B")]
    # the ptap strip under the trunks' feet, across the cell; each VSS trunk down to it (Via2, Metal2, Via1)
    tap = to_nm(d["tap"]["width_um"], step=10, what=f"{path}: field tap.width_um")
    if tap < TAP_CLEAR + 400:
        raise TilerError(f"{path}: field tap.width_um = {tap / 1000:g} um: the ptap strip must be at least "
                         f"{(TAP_CLEAR + 400) / 1000:g} um high to take the VSS trunks' vias")
    bb = top.bbox()
    y_tap0, y_tap1 = h.trunk_lo, h.trunk_lo + tap
    for layer, shapes in _cell._tap(bb.left, y_tap0, bb.right, y_tap1).items():
        for b in shapes:
            box(layer, *b)
    for side, f in halves:
        for t in h.vss_tracks:
            x0, x1 = h.trunk_x(t)
            yb0, yb1 = y_tap0 + 200, y_tap0 + TAP_CLEAR - 100
            xa, xb = placed(f, "Metal2", x0, yb0, x1, yb1)
            for c in _cuts(xa, yb0, xb, yb1, VIA, VIA_SPACE, VIA_ENC):
                box("Via2", *c)
                box("Via1", *c)
    box("Metal1.pin", bb.left, y_tap0, bb.right, y_tap1)
    text("Metal1.text", "VSS", (bb.left + bb.right) // 2, (y_tap0 + y_tap1) // 2)
    bb = top.bbox()

    um = 1e-3
    c_unit = unit_c_ff(u["w_um"], u["l_um"])
    groups = {}
    cents = centroids(h.grid, h.px * um, h.py * um)
    for k in range(h.bits):
        n = sum(1 for b in h.grid.values() if b == k)
        groups[str(k)] = {"units": n, "centroid_um": list(cents[k]),
                          "track_um": wire["track_um"][k], "trunk_um": wire["trunk_um"][k],
                          "shared_um": wire["track_um"][k] + wire["trunk_um"][k]}
    record = {
        "cell": name,
        "made_by": f"{MADE_BY} {path}",
        "kind": "mim_array",
        "unit": {"w_um": u["w_um"], "l_um": u["l_um"], "c_ff_typ": round(c_unit, 4),
                 "vmim": [h.vnx, h.vny], "pitch_um": [h.px * um, h.py * um]},
        "array": {"bits": h.bits, "rows": h.rows, "cols": h.cols, "halves": a["halves"],
                  "units_total": len(h.units), "active": sum(1 for v in h.units.values() if v != "dummy"),
                  "dummies": sum(1 for v in h.units.values() if v == "dummy")},
        "placement": [[("D" if h.units[(i, j)] == "dummy" else h.units[(i, j)]) for j in range(h.C)]
                      for i in range(h.R - 1, -1, -1)],
        "placement_note": "one half, top row first, outer column (trunk side) first; D a dummy (both plates VSS)",
        "groups": groups,
        "stub_um": sorted(set(wire["stub_um"])),
        "ports": ports + ["VSS"],
        "size_um": [bb.width() * um, bb.height() * um],
        "trunks": trunks,
        "bit_trunks_um": trunk_boxes,
        "top_pins_um": top_pins,
        "tap_um": [v * um for v in (bb.left, y_tap0, bb.right, y_tap1)],
        "bbox_um": [v * um for v in (bb.left, bb.bottom, bb.right, bb.top)],
    }
    return layout, record


def write(path, out_dir):
    return _cell.write(*build(path), out_dir)


def main(argv=None):
    return _cell.cli(sys.argv[1:] if argv is None else argv, MADE_BY, build, "MIM array")


if __name__ == "__main__":
    sys.exit(main())
