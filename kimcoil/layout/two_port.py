"""The two-port spiral cells (kit device inductor): square and octagonal spirals on TopMetal2 with
a TopMetal1 underpass, each over its own Metal1 patterned ground shield (doc/spirals.rst,
section 9). The marker, pins, shield, tie and record are kimcoil.layout.cell's.

    python -m kimcoil.layout.spiral design/CELL.toml build
"""

from .. import design
from ..geometry import GeometryError, OctagonalSpiral, SquareSpiral
from .cell import cell_record, draw_cell, lengths_nm
from .shield import Shield, SquareShield

# shape -> (centre lines, shield)
SHAPES = {"square": (SquareSpiral, SquareShield), "octagon": (OctagonalSpiral, Shield)}
DECK_TEXT = "inductor2"  # TEXT 63/0 in the marker: the kit deck's inductor2 pattern (ind_derivations)
DECK_DEVICE = "inductor"  # the device the kit deck extracts from it, and the schematic's (kit symbol inductor.sym)
PORT_LEN = 2000  # nm, IND pin box height at the marker's bottom edge


def build(path, d):
    """(klayout Layout, geometry record) of the two-port spiral of design file path, loaded as d."""
    sp = d["spiral"]
    name = d["cell"]["name"]
    shape = sp["shape"]
    if shape not in SHAPES:
        raise design.DesignError(f"{path}: field spiral.shape = {shape!r} is not a two-port shape "
                                 f"({', '.join(SHAPES)})")
    spiral_cls, shield_cls = SHAPES[shape]
    nm = lengths_nm(path, d)
    w, s, d_out, lead, stub = (nm["spiral"][k] for k in ("w_um", "s_um", "d_out_um", "lead_um", "stub_um"))
    finger, slot, spine, margin = (nm["shield"][k] for k in ("finger_um", "slot_um", "spine_um", "margin_um"))
    tap_w, tap_gap, strap = (nm["tap"][k] for k in ("width_um", "gap_um", "strap_um"))
    try:
        g = spiral_cls(sp["turns"], d_out, w, s, lead, port_len=PORT_LEN, stub=stub)
    except GeometryError as err:
        raise design.DesignError(f"{path}: [spiral]: {err}") from None
    try:
        shield = shield_cls(d_out // 2 + margin, finger, slot, spine)
    except GeometryError as err:
        raise design.DesignError(f"{path}: [shield]: {err}") from None

    layout, vias, mk, strap_box, reading = draw_cell(path, name, g, shield, DECK_TEXT, ("LA", "LB"), strap, tap_gap,
                                                     tap_w)
    record = cell_record(path, name, g, vias, shield, strap_box, mk, reading,
                         f"the kit LVS deck's w, s, d, nr_r of its device {DECK_DEVICE} (marker text {DECK_TEXT}), "
                         "read from the drawn cell by kimcoil.layout.deck")
    return layout, record
