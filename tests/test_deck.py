"""kimcoil.layout.deck.read: the kit LVS deck's w, s, d, nr_r on hand-worked drawings.

Hand-worked cases of the kit deck's inductor reading. Drawings in klayout.db, dbu 0.001 um, layers of kimcoil/layout/layers.py.
Deck rule (doc/spirals.rst, section 4; the kit KLayout LVS deck's custom extractor, calc_ind_params):
  d = length of the core's bounding-box edges meeting no port-touching edge
      - 2 (nr_r - 1) s - 2 nr_r w, floored at 0.
"""

import pathlib
import re

import klayout.db as db
import pytest

from kimcoil.layout import deck, spiral
from kimcoil.layout.deck import DeckError
from kimcoil.layout.layers import LAYERS



def square(gap_x=0, marker=True):
    """Open one-turn square on TopMetal2, inductor2, um -> nm:
    ring 65 um outside, 55 um inside (w 5), bottom side cut by a 5 um gap centred at gap_x;
    leads 5 um wide drop 10 um from the gap's sides (5 um apart) to the IND bottom edge y = -42.5;
    IND pin boxes 2 um tall at the lead ends, texts LA, LB; text inductor2 on TEXT."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("square")
    shapes = lambda name: cell.shapes(layout.layer(*LAYERS[name]))
    ring = db.Region(db.Box(-32500, -32500, 32500, 32500)) - db.Region(db.Box(-27500, -27500, 27500, 27500))
    ring -= db.Region(db.Box(gap_x - 2500, -32500, gap_x + 2500, -27500))
    la, lb = gap_x - 7500, gap_x + 2500  # left x of each lead
    for x0 in (la, lb):
        ring += db.Region(db.Box(x0, -42500, x0 + 5000, -32500))
    shapes("TopMetal2").insert(ring.merged())
    if marker:
        shapes("IND").insert(db.Box(-37500, -42500, 37500, 37500))
    for name, x0 in (("LA", la), ("LB", lb)):
        shapes("IND.pin").insert(db.Box(x0, -42500, x0 + 5000, -40500))
        shapes("IND.text").insert(db.Text(name, x0 + 2500, -41500))
    shapes("TEXT").insert(db.Text("inductor2", 0, 0))
    return layout, cell


# 10. the open one-turn square

def test_square_reads_hand_values():
    layout, cell = square()
    r = deck.read(cell, "inductor2")
    # w: least TM2 width 5; s: least TM2 space, the 5 um between the leads (= the gap);
    # nr_r: one merged TM2 piece; d: bbox (-32.5, -42.5; 32.5, 32.5): the bottom edge touches the
    # ports, the left and right edges touch the bottom edge, so only the top edge is free:
    # 65 - 2 (1 - 1) 5 - 2 * 1 * 5 = 55
    assert r["w"] == pytest.approx(5.0, abs=1e-3)
    assert r["s"] == pytest.approx(5.0, abs=1e-3)
    assert r["nr_r"] == 1
    assert r["d"] == pytest.approx(65 - 2 * 1 * 5, abs=1e-3) == 55
    assert r["terminals"] == ["LA", "LB"]


# 11. port box on the core's left bounding-box edge

def test_port_on_left_edge_reads_d_zero_and_is_refused():
    layout, cell = square(gap_x=-25000)  # LA lead's outer edge on x = -32.5, the core's left edge
    pins = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["IND.pin"])))
    assert min(p.bbox().left for p in pins.each()) == -32500
    # free edges: none (top meets the left edge, right meets the bottom): d = 0 - 10 -> 0
    with pytest.raises(DeckError) as err:
        deck.read(cell, "inductor2")
    msg = str(err.value)
    assert re.search(r"\bd = 0\b", msg), msg
    assert not re.search(r"\b(w|s|nr_r) = ", msg), msg


# 12. the built spiral_sym

def test_sym_n2_deck_d(built_n2):
    """The two-turn reference (tests/cases/reference/sym_n2.toml) by hand."""
    layout, cell, record = built_n2
    r = deck.read(cell, "inductor3")
    region = lambda name: db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name])))
    core = ((region("TopMetal2") + region("TopMetal1")) & region("IND")).merged()
    assert core.bbox().width() == 200000  # 200 um wide: the free edge is the top one
    assert r["nr_r"] == 2
    # d = 200 - 2 (2 - 1) s - 2 * 2 * w
    assert r["d"] == pytest.approx(200 - 2 * r["s"] - 4 * r["w"], abs=1e-3)
    assert r["w"] == pytest.approx(8.0, abs=0.02)
    assert (record["deck_w"], record["deck_s"], record["deck_d"], record["deck_nr_r"]) == (
        pytest.approx(r["w"], abs=5e-4), pytest.approx(r["s"], abs=5e-4), pytest.approx(r["d"], abs=5e-4), r["nr_r"])


# 12b. where the 3-turn centre tap can leave (the deck probe of doc/spirals.rst)

def _copy(layout):
    out = db.Layout()
    out.assign(layout)
    return out, out.cell("spiral_sym3")


def _shapes(layout, cell, name):
    return cell.shapes(layout.layer(*LAYERS[name]))


def test_sym3_as_drawn_reads_inductor3(built3):
    r = deck.read(built3[1], "inductor3")
    assert r["terminals"] == ["LA", "LC", "LB"]
    assert r["nr_r"] == 4  # three spiral pieces between the TopMetal1 crossings, and the LC lead
    assert r["d"] == pytest.approx(200 - 2 * 3 * r["s"] - 2 * 4 * r["w"], abs=1e-3)


def test_sym3_landing_not_under_the_leads_reads_no_device(built3):
    """The underpass alone: the LC lead is a core piece apart from the one that holds LB."""
    layout, cell = _copy(built3[0])
    tm1 = _shapes(layout, cell, "TopMetal1")
    bars = [s for s in tm1.each() if s.bbox().width() > 20000 and s.bbox().height() == 8000]
    assert len(bars) == 1
    box = bars[0].bbox()
    tm1.erase(bars[0])
    tm1.insert(db.Box(-4000, box.bottom, 4000, box.top))
    with pytest.raises(DeckError, match="no IND marker holds an inductor3"):
        deck.read(cell, "inductor3")


def test_sym3_tap_at_the_far_edge_reads_d_zero(built3):
    """LC straight up from the inner ring's top to the marker's top edge: the core's top and bottom
    box edges both touch ports, the sides touch those, so no edge is free and d = 0."""
    layout, cell = _copy(built3[0])
    ind = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["IND"]))).bbox()
    for name in ("IND.pin", "IND.text"):
        shapes = _shapes(layout, cell, name)
        for s in list(shapes.each()):
            if (s.text.string if s.is_text() else "") == "LC" or (not s.is_text() and s.bbox().center().x == 0):
                shapes.erase(s)
    _shapes(layout, cell, "TopMetal2").insert(db.Box(-4000, 70000, 4000, ind.top))
    _shapes(layout, cell, "IND.pin").insert(db.Box(-4000, ind.top - 2000, 4000, ind.top))
    _shapes(layout, cell, "IND.text").insert(db.Text("LC", 0, ind.top - 1000))
    with pytest.raises(DeckError, match=r"\bd = 0\b"):
        deck.read(cell, "inductor3")


# 13. garbled inputs

def test_no_marker_is_refused():
    layout, cell = square(marker=False)
    with pytest.raises(DeckError, match="IND"):
        deck.read(cell, "inductor2")


def test_missing_lc_port_names_port_count(built):
    layout, cell, _ = built
    copy = db.Layout()
    copy.assign(layout)
    cell = copy.cell("spiral_sym")
    pins = cell.shapes(copy.find_layer(*LAYERS["IND.pin"]))
    lc = [s for s in pins.each() if s.bbox().center().x == 0]
    assert len(lc) == 1
    pins.erase(lc[0])
    with pytest.raises(DeckError) as err:
        deck.read(cell, "inductor3")
    msg = str(err.value)
    assert re.search(r"\b2\b.*\bports?\b.*\b3\b", msg), msg  # e.g. "2 ports ..., the deck wants 3"


@pytest.mark.parametrize("device", ["inductor4", "inductor", ""])
def test_unknown_device_is_refused(device):
    layout, cell = square()
    with pytest.raises(DeckError, match="device"):
        deck.read(cell, device)


# 14. the symmetric spiral without its centre tap (inductor2; doc/spirals.rst, section 10)

UNTAPPED = pathlib.Path(__file__).parent / "cases" / "design" / "untapped" / "sym_untapped.toml"


@pytest.fixture(scope="module")
def untapped_n2():
    layout, record = spiral.build(UNTAPPED)
    return layout, layout.cell(record["cell"]), record


def test_untapped_reads_by_hand(untapped_n2):
    """The two-turn reference without its tap: the same TopMetal2 pieces as with it (the tap lead of
    N = 2 is TopMetal2 on the path), so the same w, s, d, nr_r; ports LA, LB."""
    layout, cell, record = untapped_n2
    r = deck.read(cell, "inductor2")
    assert r["terminals"] == ["LA", "LB"] and r["nr_r"] == 2
    assert r["s"] == pytest.approx(2.0, abs=5e-4) and r["w"] == pytest.approx(8.0, abs=0.02)
    assert r["d"] == pytest.approx(200 - 2 * r["s"] - 4 * r["w"], abs=1e-3)
    assert (record["deck_w"], record["deck_s"], record["deck_d"], record["deck_nr_r"]) == (
        pytest.approx(r["w"], abs=5e-4), pytest.approx(r["s"], abs=5e-4), pytest.approx(r["d"], abs=5e-4), 2)


def test_untapped_is_no_inductor3(untapped_n2):
    with pytest.raises(DeckError, match=r"2 ports on the IND edge \(found: LA, LB\), the deck's inductor3 wants 3"):
        deck.read(untapped_n2[1], "inductor3")


def test_tapped_is_no_inductor2(built_n2):
    """The core that holds LA and LB holds LC too: the deck's inductor2 marker wants a core without it."""
    with pytest.raises(DeckError, match="no IND marker holds an inductor2 text, its core and its ports"):
        deck.read(built_n2[1], "inductor2")
