"""SG13G2 back-end stack from the kit ITF.

Source: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf.

Height rule (design review R12): the ITF lists layers top to bottom; a
CONDUCTOR sits at the bottom of the DIELECTRIC listed above it, so its
bottom z is the sum of the thicknesses of all dielectrics listed below it.
Conductors add no height. z = 0 is the substrate surface (bottom of the
lowest dielectric). Units: um, ohm, aF/um^2.

Every dielectric line is one slice, as listed; a name listed twice
(oxTopMetal2 in the kit file) gives two slices.
"""

from __future__ import annotations

import os
import pathlib
import re
from dataclasses import dataclass, field

from kimcoil import KimcoilError

EPS0_AF_PER_UM = 8.8541878128  # vacuum permittivity, aF/um

_ITF_REL = pathlib.Path("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")

# statement -> (required keys, optional keys, numeric keys)
_FIELDS = {
    "DIELECTRIC": ({"THICKNESS", "ER"}, set(), {"THICKNESS", "ER"}),
    "CONDUCTOR": (
        {"THICKNESS", "WMIN", "SMIN", "RPSQ"},
        {"LAYER_TYPE"},
        {"THICKNESS", "WMIN", "SMIN", "RPSQ"},
    ),
    "VIA": ({"FROM", "TO", "AREA", "RPV"}, set(), {"AREA", "RPV"}),
}

_STMT_RE = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}\s*$")
_TECH_RE = re.compile(r"^TECHNOLOGY\s*=\s*(\S+)\s*$")
_KV_RE = re.compile(r"^([A-Z_]+)=(\S+)$")


class StackError(KimcoilError):
    """Bad or missing ITF, or a query outside the stack."""


@dataclass(frozen=True)
class Dielectric:
    """One dielectric slice: thickness um, relative permittivity, bottom z um."""

    name: str
    thickness_um: float
    er: float
    z_bottom_um: float

    @property
    def z_top_um(self) -> float:
        return self.z_bottom_um + self.thickness_um


@dataclass(frozen=True)
class Conductor:
    """One conductor: thickness um, bottom z um, sheet res ohm/sq, min width/space um."""

    name: str
    thickness_um: float
    z_bottom_um: float
    rpsq_ohm: float
    wmin_um: float
    smin_um: float
    layer_type: str | None = None

    @property
    def z_top_um(self) -> float:
        return self.z_bottom_um + self.thickness_um


@dataclass(frozen=True)
class Via:
    """One via: lower and upper conductor, cut area um^2, resistance per cut ohm."""

    name: str
    from_: str
    to: str
    area_um2: float
    rpv_ohm: float


@dataclass
class Stack:
    """Parsed ITF: dielectrics bottom-up, conductors by name, vias."""

    technology: str | None
    dielectrics: list[Dielectric]
    conductors: dict[str, Conductor]
    vias: list[Via] = field(default_factory=list)
    path: pathlib.Path | None = None

    def conductor(self, name: str) -> Conductor:
        """Conductor by ITF name; unknown name -> StackError listing the known ones."""
        try:
            return self.conductors[name]
        except KeyError:
            known = ", ".join(self.conductors)
            raise StackError(
                f"unknown conductor {name!r} in {self.path}; known: {known}"
            ) from None

    def _facing(self, a: str, b: str) -> tuple[float, float]:
        ca, cb = self.conductor(a), self.conductor(b)
        lo, hi = sorted((ca, cb), key=lambda c: c.z_bottom_um)
        z_lo, z_hi = lo.z_top_um, hi.z_bottom_um
        if z_hi <= z_lo:
            raise StackError(
                f"{a} and {b} overlap in z ({lo.name} top {z_lo:.4g} um, "
                f"{hi.name} bottom {z_hi:.4g} um): no dielectric gap"
            )
        return z_lo, z_hi

    def gap_um(self, a: str, b: str) -> float:
        """Top of the lower conductor to bottom of the upper one, um; symmetric in a, b."""
        z_lo, z_hi = self._facing(a, b)
        return z_hi - z_lo

    def _t_over_er(self, z_lo: float, z_hi: float) -> float:
        """Sum of t_i/er_i over the dielectric slices in [z_lo, z_hi], um."""
        if z_lo > z_hi:
            z_lo, z_hi = z_hi, z_lo
        top = self.dielectrics[-1].z_top_um if self.dielectrics else 0.0
        if z_lo < 0.0 or z_hi > top + 1e-9:
            raise StackError(
                f"z range {z_lo:.4g}..{z_hi:.4g} um outside the dielectric stack 0..{top:.4g} um"
            )
        if z_hi - z_lo <= 0.0:
            raise StackError(f"zero-thickness z range at {z_lo:.4g} um")
        s = 0.0
        for d in self.dielectrics:
            t = min(z_hi, d.z_top_um) - max(z_lo, d.z_bottom_um)
            if t > 0.0:
                s += t / d.er
        return s

    def eps_eff(self, z_lo: float, z_hi: float) -> float:
        """Series effective er of the layered dielectric between two heights (um)."""
        return abs(z_hi - z_lo) / self._t_over_er(z_lo, z_hi)

    def cap_per_area(self, a: str, b: str | None = None) -> float:
        """Parallel-plate C/A in aF/um^2 between facing surfaces of a and b.

        Dielectric slices in series, partial slices cut at the conductor
        faces. b=None: bottom of a to the substrate surface (z = 0).
        """
        if b is None:
            z_lo, z_hi = 0.0, self.conductor(a).z_bottom_um
        else:
            z_lo, z_hi = self._facing(a, b)
        return EPS0_AF_PER_UM / self._t_over_er(z_lo, z_hi)

    def sheet_res(self, name: str) -> float:
        """Sheet resistance, ohm/sq."""
        return self.conductor(name).rpsq_ohm


def itf_path() -> pathlib.Path:
    """Kit ITF: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError(f"PDK_ROOT is not set; needed to find $PDK_ROOT/{_ITF_REL}")
    return pathlib.Path(root) / _ITF_REL


def _fields(body: str, stmt: str, where: str) -> dict[str, str | float]:
    required, optional, numeric = _FIELDS[stmt]
    out: dict[str, str | float] = {}
    for tok in body.split():
        m = _KV_RE.match(tok)
        if not m:
            raise StackError(f"{where}: field {tok!r} is not KEY=VALUE")
        key, val = m.groups()
        if key not in required | optional:
            raise StackError(f"{where}: {stmt} has unknown field {key}")
        if key in out:
            raise StackError(f"{where}: {stmt} repeats field {key}")
        if key in numeric:
            try:
                out[key] = float(val)
            except ValueError:
                raise StackError(f"{where}: {key}={val} is not a number") from None
        else:
            out[key] = val
    missing = sorted(required - out.keys())
    if missing:
        raise StackError(f"{where}: {stmt} without {', '.join(missing)}")
    for key in ("THICKNESS", "ER", "AREA"):
        if key in out and out[key] <= 0.0:
            raise StackError(f"{where}: {key}={out[key]} must be > 0")
    return out


def load(path: str | os.PathLike | None = None) -> Stack:
    """Parse an ITF (default: the kit's, see itf_path) into a Stack, heights per design review R12."""
    p = pathlib.Path(path) if path is not None else itf_path()
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise StackError(f"ITF not found: {p}") from None
    except OSError as e:
        raise StackError(f"ITF not readable: {p}: {e}") from None

    technology = None
    # top-down as listed: ("D", name, t, er) / ("C", name, fields, where)
    layers: list[tuple] = []
    vias_raw: list[tuple[str, dict, str]] = []
    for n, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("$"):
            continue
        where = f"{p}:{n}: {raw.rstrip()!r}"
        m = _TECH_RE.match(line)
        if m:
            if technology is not None:
                raise StackError(f"{where}: second TECHNOLOGY statement")
            technology = m.group(1)
            continue
        m = _STMT_RE.match(line)
        if not m:
            raise StackError(
                f"{where}: not a TECHNOLOGY/DIELECTRIC/CONDUCTOR/VIA statement "
                "of the form NAME {KEY=VALUE ...}"
            )
        stmt, name, body = m.groups()
        f = _fields(body, stmt, where)
        if stmt == "DIELECTRIC":
            layers.append(("D", name, f["THICKNESS"], f["ER"]))
        elif stmt == "CONDUCTOR":
            if not any(kind == "D" for kind, *_ in layers):
                raise StackError(f"{where}: CONDUCTOR with no DIELECTRIC listed above it")
            layers.append(("C", name, f, where))
        else:
            vias_raw.append((name, f, where))

    if not any(kind == "D" for kind, *_ in layers):
        raise StackError(f"{p}: no DIELECTRIC statement")

    dielectrics: list[Dielectric] = []
    conductors: dict[str, Conductor] = {}
    z = 0.0
    for kind, name, *rest in reversed(layers):  # bottom-up
        if kind == "D":
            t, er = rest
            dielectrics.append(Dielectric(name, t, er, z))
            z += t
        else:
            f, where = rest
            if name in conductors:
                raise StackError(f"{where}: CONDUCTOR {name} listed twice")
            conductors[name] = Conductor(
                name=name,
                thickness_um=f["THICKNESS"],
                z_bottom_um=z,
                rpsq_ohm=f["RPSQ"],
                wmin_um=f["WMIN"],
                smin_um=f["SMIN"],
                layer_type=f.get("LAYER_TYPE"),
            )
    # restore file order for conductors (top-down as listed)
    conductors = dict(reversed(list(conductors.items())))

    vias: list[Via] = []
    for name, f, where in vias_raw:
        for key in ("FROM", "TO"):
            if f[key] not in conductors:
                raise StackError(f"{where}: VIA {key}={f[key]} is not a CONDUCTOR in this file")
        vias.append(Via(name, f["FROM"], f["TO"], f["AREA"], f["RPV"]))

    return Stack(technology, dielectrics, conductors, vias, p)
