"""Design files (design/CELL.toml): one parameter set per cell, read with every field checked.

A missing or garbled field is a DesignError naming the file and the field; nothing is defaulted
silently except the fields that SCHEMA marks optional: [spiral] centre_tap, for the symmetric
spiral only, true (kit device inductor3) unless the file says false (inductor2, no tap drawn).
"""

import tomllib
from pathlib import Path

from . import KimcoilError


class DesignError(KimcoilError):
    pass


# section -> field -> (type, required). Lengths are um.
SCHEMA = {
    "cell": {"name": (str, True), "kit": (str, True)},
    "spiral": {
        "shape": (str, True),
        "turns": (int, True),
        "d_out_um": (float, True),
        "w_um": (float, True),
        "s_um": (float, True),
        "lead_um": (float, True),
        "stub_um": (float, True),
        "centre_tap": (bool, False),  # symmetric only; default true
    },
    "shield": {
        "finger_um": (float, True),
        "slot_um": (float, True),
        "spine_um": (float, True),
        "margin_um": (float, True),
    },
    "tap": {
        "width_um": (float, True),
        "gap_um": (float, True),
        "strap_um": (float, True),
    },
}

SHAPES = ("symmetric", "square", "octagon")
KIT = "ihp-sg13g2"  # the one kit kimcoil draws for


# the MIM tiler's design file (kimcoil.layout.mim, doc/primitives.rst sec. 1). Lengths are um.
MIM_SCHEMA = {
    "cell": {"name": (str, True), "kit": (str, True)},
    "unit": {"w_um": (float, True), "l_um": (float, True)},
    "array": {"bits": (int, True), "rows": (int, True), "cols": (int, True), "halves": (int, True)},
    "route": {
        "gap_um": (float, True),
        "stub_um": (float, True),
        "track_um": (float, True),
        "track_space_um": (float, True),
        "trunk_um": (float, True),
        "axis_um": (float, True),
        "trunks": (str, False),  # "outer" (default) or "axis": the side of each half its trunks run on
        "tracks": (str, False),  # "full" (default: every bit's wiring alike) or "trimmed" (grows with its units)
    },
    "tap": {"width_um": (float, True), "gap_um": (float, True)},
}

# the cross-coupled pair's design file (kimcoil.layout.ccpair, doc/primitives.rst sec. 5). Lengths are um.
PAIR_SCHEMA = {
    "cell": {"name": (str, True), "kit": (str, True)},
    "mos": {"type": (str, True), "w_um": (float, True), "l_um": (float, True), "fingers": (int, True)},
    "ring": {"width_um": (float, True), "clearance_um": (float, True)},
}

# the bank's switches (kimcoil.layout.switch, doc/primitives.rst sec. 9). Lengths are um.
SWITCH_SCHEMA = {
    "cell": {"name": (str, True), "kit": (str, True)},
    "mos": {"w_um": (float, True), "l_um": (float, True), "fingers": (int, True)},
    "bank": {"bits": (int, True)},
    "ring": {"width_um": (float, True), "clearance_um": (float, True)},
}

# the switched bank (kimcoil.layout.bank, doc/primitives.rst sec. 9): the array's sections, the
# switches' unit, the bias resistors' width and bit 0's length, the switches' ring. Lengths are um.
BANK_SCHEMA = {k: v for k, v in MIM_SCHEMA.items()} | {
    "switch": {"w_um": (float, True), "l_um": (float, True), "fingers": (int, True)},
    "bias": {"w_um": (float, True), "l0_um": (float, True)},
    "ring": {"width_um": (float, True), "clearance_um": (float, True)},
    "sizing": None,  # the sizing study's record (kimcoil.docs.bank_sizing): kept as written, not drawn from
}


def load(path):
    """A spiral's design file (SCHEMA), every field checked, with the spiral's own checks."""
    out = read(path, SCHEMA)
    if out["spiral"]["shape"] not in SHAPES:
        raise DesignError(f"{path}: field spiral.shape = {out['spiral']['shape']!r}; known shapes: {', '.join(SHAPES)}")
    if out["spiral"]["shape"] == "symmetric":
        out["spiral"].setdefault("centre_tap", True)
    elif "centre_tap" in out["spiral"]:
        raise DesignError(f"{path}: field spiral.centre_tap is for shape \"symmetric\" only, not "
                          f"{out['spiral']['shape']!r} (a two-port spiral has no centre tap)")
    return out


def read(path, schema):
    """Design file path read against schema (section -> field -> (type, required), or None for a
    table kept as written): a missing file,
    unreadable TOML, missing or unknown section or field, a value of the wrong type or not above
    zero, or a kit other than KIT is a DesignError naming the file and the field."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: design file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise DesignError(f"{path}: not a readable TOML file: {err}") from None
    out = {}
    for section, fields in schema.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: section [{section}] is missing")
        if fields is None:  # a table the schema keeps as written
            out[section] = table
            continue
        unknown = sorted(set(table) - set(fields))
        if unknown:
            raise DesignError(f"{path}: [{section}] has unknown field(s) {', '.join(unknown)}")
        out[section] = {}
        for name, (kind, required) in fields.items():
            if name not in table:
                if required:
                    raise DesignError(f"{path}: field {section}.{name} is missing")
                continue
            value = table[name]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if kind is bool and not isinstance(value, bool):
                raise DesignError(f"{path}: field {section}.{name} = {value!r} is not true or false")
            if not isinstance(value, kind) or (isinstance(value, bool) and kind is not bool):
                raise DesignError(f"{path}: field {section}.{name} = {value!r} is not a {kind.__name__}")
            if kind in (int, float) and value <= 0:
                raise DesignError(f"{path}: field {section}.{name} = {value!r} must be above zero")
            out[section][name] = value
    unknown = sorted(set(data) - set(schema))
    if unknown:
        raise DesignError(f"{path}: unknown section(s) {', '.join(unknown)}")
    if out["cell"]["kit"] != KIT:
        raise DesignError(f"{path}: field cell.kit = {out['cell']['kit']!r}; kimcoil draws for {KIT} only")
    out["path"] = str(path)
    return out
