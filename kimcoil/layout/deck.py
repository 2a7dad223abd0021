"""The kit LVS deck's reading of a drawn inductor: w, s, d, nr_r and the terminal order (doc/spirals.rst)."""

import klayout.db as db

from .. import KimcoilError
from .layers import LAYERS


class DeckError(KimcoilError):
    pass


# layers the kit deck cuts out of the inductor core (ind_exc in its inductor derivations)
EXCLUDED = [(5, 0), (5, 22), (7, 0), (32, 0), (44, 0), (33, 0), (156, 0), (28, 0), (128, 0), (36, 0),
            (111, 0), (24, 0), (1, 20), (99, 31), (99, 30), (40, 0)]


def _region(cell, layer, kind=db.Region):
    """The flat shapes (or texts, kind=db.Texts) of cell on layer; empty where the layer is absent."""
    index = cell.layout().find_layer(*layer)
    return kind() if index is None else kind(cell.begin_shapes_rec(index))


def _texts(cell, layer):
    return _region(cell, layer, db.Texts)


def read(cell, device="inductor3"):
    """The deck's values for the one inductor in cell: {'w', 's', 'd' (um), 'nr_r', 'terminals'}."""
    if device not in ("inductor2", "inductor3"):
        raise DeckError(f"unknown inductor device {device!r}")
    L = LAYERS
    tm2 = _region(cell, L["TopMetal2"]) + _region(cell, L["TopMetal2.filler"])
    tm1 = _region(cell, L["TopMetal1"]) + _region(cell, L["TopMetal1.filler"])
    ind = _region(cell, L["IND"])
    pins = _region(cell, L["IND.pin"])
    names = _texts(cell, L["IND.text"])
    marks = _texts(cell, L["TEXT"])
    if ind.is_empty():
        raise DeckError(f"{cell.name}: no IND marker")
    exc = db.Region()
    for layer in EXCLUDED:
        exc += _region(cell, layer)
    core = ((tm2 + tm1) & ind).merged() - exc
    ports_ = (pins & core).interacting(ind.edges())
    port = {n: ports_.interacting(_named(names, n)) for n in ("LA", "LB", "LC")}
    if device == "inductor3":
        ports = (port["LA"] & tm1) + (port["LB"] & tm1) + (port["LC"] & tm2)
        dev = core.interacting(port["LB"] & tm1).interacting(port["LC"] & tm2)
        num = 3
    else:
        ports = port["LA"] + port["LB"]
        dev = core.interacting(port["LA"]).interacting(port["LB"]).not_interacting(port["LC"])
        num = 2
    if ports.merged().count() != num:
        found = ", ".join(n for n in ("LA", "LC", "LB") if not port[n].is_empty()) or "none"
        raise DeckError(f"{cell.name}: {ports.merged().count()} ports on the IND edge (found: {found}), "
                        f"the deck's {device} wants {num}")
    marker = ind.interacting(_named(marks, device, prefix=True)).interacting(dev).interacting(ports)
    if marker.is_empty():
        raise DeckError(f"{cell.name}: no IND marker holds an {device} text, its core and its ports")
    if marker.merged().count() != 1:
        raise DeckError(f"{cell.name}: {marker.merged().count()} {device} markers; one is read")
    region = next(marker.merged().each())
    sel = db.Region(region)
    region_ports = ports.merged().interacting(sel)
    if region_ports.count() != num:
        raise DeckError(f"{cell.name}: {region_ports.count()} ports touch the {device} marker, the deck wants {num}")
    meas = (tm2 & dev).merged()
    max_len = max(e.length() for e in marker.edges().each())
    meas_sel = meas & sel
    widths = [ep.distance() for ep in meas_sel.width_check(max_len, metrics=db.Metrics.Projection, min_projection=10).each()]
    widths = [v for v in widths if v]
    spaces = [ep.distance() for ep in meas_sel.space_check(max_len, metrics=db.Metrics.Projection).each()]
    nr_r = meas.count()
    w = min(widths) if widths else 0
    s = min(spaces) if spaces else 0
    box_edges = dev.extents().edges()
    touching = box_edges.interacting(ports)
    free = box_edges.not_interacting(touching)
    d = free.length() - 2 * (nr_r - 1) * s - 2 * nr_r * w
    d = max(d, 0)
    dbu = cell.layout().dbu
    values = {"w": w * dbu, "s": s * dbu, "d": d * dbu, "nr_r": nr_r, "terminals": _order(region_ports, port)}
    bad = [k for k in ("w", "s", "d", "nr_r") if values[k] <= 0]
    if bad:
        raise DeckError(f"{cell.name}: the deck reads {', '.join(f'{k} = {values[k]:g}' for k in bad)}; "
                        "signoff refuses an inductor whose sizes are not above zero")
    return values


def _named(texts, name, prefix=False):
    """Texts whose string equals name (or starts with it), case-insensitive, as the deck's globs."""
    out = db.Texts()
    for t in texts.each():
        s = t.string.lower()
        if s == name.lower() or (prefix and s.startswith(name.lower())):
            out.insert(t)
    return out


def _order(ports, named):
    """Port names in the deck's terminal order: by the first point (x, then y) of each merged port."""
    keyed = []
    for poly in ports.merged().each():
        first = next(poly.each_edge()).p1
        name = [n for n, r in named.items() if not (r & db.Region(poly)).is_empty()]
        keyed.append(((first.x, first.y), name[0] if name else "?"))
    return [n for _, n in sorted(keyed)]
