"""The symmetric octagonal spiral cell (doc/spirals.rst, sections 3 to 8 and 10): TopMetal2 rings
with TopMetal1 crossings, over the octagonal Metal1 shield, with its centre tap (kit device
inductor3) or, [spiral] centre_tap = false, without (inductor2, read by the kit deck as its device
inductor). The marker, pins, shield, tie and record are kimcoil.layout.cell's.

    python -m kimcoil.layout.spiral design/CELL.toml build
"""

from .. import design
from ..geometry import GeometryError, SymmetricSpiral
from .cell import cell_record, draw_cell, lengths_nm
from .shield import Shield

PORT_LEN = 2000  # nm, IND pin box height at the marker's bottom edge
# the symmetric spiral's kit device text, the terminals the deck must read, in its x order
SYMMETRIC_DECK = {True: ("inductor3", ["LA", "LC", "LB"]), False: ("inductor2", ["LA", "LB"])}


def build(path, d):
    """(klayout Layout, geometry record) of the symmetric spiral of design file path, loaded as d."""
    sp = d["spiral"]
    if sp["shape"] != "symmetric":
        raise design.DesignError(f"{path}: field spiral.shape = {sp['shape']!r} is not the symmetric shape")
    name = d["cell"]["name"]
    nm = lengths_nm(path, d)
    w, s, d_out, lead, stub = (nm["spiral"][k] for k in ("w_um", "s_um", "d_out_um", "lead_um", "stub_um"))
    finger, slot, spine, margin = (nm["shield"][k] for k in ("finger_um", "slot_um", "spine_um", "margin_um"))
    tap_w, tap_gap, strap = (nm["tap"][k] for k in ("width_um", "gap_um", "strap_um"))
    try:
        # tap False: the same series path, no tap (inductor2; doc/spirals.rst, section 10)
        g = SymmetricSpiral(sp["turns"], d_out, w, s, lead, port_len=PORT_LEN, stub=stub, tap=sp["centre_tap"])
    except GeometryError as err:
        raise design.DesignError(f"{path}: [spiral]: {err}") from None
    shield = Shield(d_out // 2 + margin, finger, slot, spine)
    return draw_symmetric(path, name, g, shield, strap, tap_gap, tap_w)


def draw_symmetric(path, name, g, shield, strap, tap_gap, tap_w):
    """(klayout Layout, geometry record) of the SymmetricSpiral g over its shield: inductor3 with the
    centre tap, inductor2 (the kit deck's device inductor) without; the record's centre_tap only
    with the tap."""
    device, terminals = SYMMETRIC_DECK[g.tapped]
    layout, vias, mk, strap_box, reading = draw_cell(path, name, g, shield, device, terminals, strap, tap_gap, tap_w)
    if not g.tapped:
        record = cell_record(path, name, g, vias, shield, strap_box, mk, reading,
                             "the kit LVS deck's w, s, d, nr_r of its device inductor (marker text inductor2), "
                             "read from the drawn cell by kimcoil.layout.deck")
        return layout, record
    um = 1e-3
    tap = {"x_um": g.ct_point[0] * um, "y_um": g.ct_point[1] * um, "side": g.ct_side, "route": g.tap_route}
    record = cell_record(path, name, g, vias, shield, strap_box, mk, reading,
                         "the kit LVS deck's w, s, d, nr_r, read from the drawn cell by kimcoil.layout.deck",
                         centre_tap=tap)
    return layout, record
