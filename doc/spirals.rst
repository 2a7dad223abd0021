Spiral cells: a user guide
==========================

You describe a spiral cell in one design file, ``design/CELL.toml``; kimcoil draws it on
TopMetal2 over a Metal1 patterned ground shield, with the recognition layers that the kit's
KLayout LVS deck reads as ``inductor3``, and writes what the model and the schematic need.
Today the generator draws the symmetric centre-tapped octagon (``shape = "symmetric"``) of 1
to 4 turns. There is no field solver here: the spiral's model is kimcoil's own, from the kit's
stack.

1. The design file
------------------

All lengths are in um, each a multiple of 0.02 um (half a width then lands on the 10 nm
step of section 6). ``design/spiral_sym.toml`` is the worked example.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - field
     - meaning
   * - ``[cell] name``, ``kit``
     - cell name (GDS top cell, schematic, signoff); kit, ``ihp-sg13g2`` only
   * - ``[spiral] shape``
     - ``symmetric``
   * - ``turns``
     - N, 1 to 4
   * - ``d_out_um``
     - outer edge to outer edge across flats
   * - ``w_um``, ``s_um``
     - TopMetal2 width and turn spacing (TM2.a, TM2.b: 2.00 um at least); w + s a multiple of
       0.02 um
   * - ``lead_um``
     - outer ring's outer edge to the IND marker's bottom edge; at least the shield margin +
       1 um + 2 w, and for N >= 3 at least 2 um + 2 w + s (the centre tap's landing, section 3)
   * - ``stub_um``
     - leads beyond the marker edge, carrying the cell's pins LA, LC, LB
   * - ``[shield] finger_um``, ``slot_um``, ``spine_um``, ``margin_um``
     - Metal1 finger width, slot between fingers, spine width, shield outline beyond the
       spiral's outer edge
   * - ``[tap] width_um``, ``gap_um``, ``strap_um``
     - ptap strip height, marker edge to the strip, least width of the shield's strap to it

A missing, unknown or garbled field, a count out of range, or a length off its step is a
``DesignError`` that names the file and the field; the build then writes nothing and leaves
earlier output as it was (``tests/test_design.py``, cases in ``tests/cases/design/``).

2. Building
-----------

::

    python -m kimcoil.layout.spiral design/CELL.toml build     # one cell
    make                                                        # every cell, and its schematic netlist

writes ``build/gds/CELL.gds`` and ``build/geom/CELL.json``. The record holds two sets apart
(design review R3): the geometry the model reads (N, d_out, d_in, w, s, the centre-line
segments from LA to LB in the sense of the current, the centre tap, the shield, the ports) and
the kit deck's reading ``deck_w``, ``deck_s``, ``deck_d``, ``deck_nr_r`` (section 4), which the
schematic carries.

3. The drawing
--------------

N octagonal rings; the path runs clockwise from LA (bottom, left of the axis x = 0), each ring
split into a left and a right half. Ring i crosses to ring i + 1 at the top for even i and at
the bottom for odd i. The inward bridge stays on TopMetal2; the outward one drops to TopMetal1
through TopVia2 arrays, at TopMetal2 stubs cut back so that they keep s to the bridge. Both
bridges run at 45 degrees over the same x span, so the two halves of the path are equally long
and the path's midpoint, the centre tap, lies on x = 0 on the innermost ring
(``tests/test_geometry.py``, ``test_centre_tap_halves_the_path``, N = 1 to 4).

The midpoint lies on the innermost ring's side opposite its last crossing: the bottom (the
leads' side) for even N, the top for odd N. The LC lead leaves it as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - N
     - tap on
     - LC lead
   * - 1
     - top
     - TopMetal2 straight down across the hole and out through the gap between the LA and LB
       leads
   * - 2
     - bottom
     - TopMetal2 straight down between the LA and LB leads
   * - 3
     - top
     - a crossing sits on x = 0 between the tap and the leads either way, so the tap drops
       through TopVia2 and TopVia1 to a Metal5 underpass (8 um wide, 0.088 ohm/sq in the ITF)
       down the axis, and rises on a TopMetal1 landing below the outer ring; the LC lead is
       TopMetal2 from there to the port
   * - 4
     - bottom
     - as N = 3, from the inner ring's bottom

The lower landing runs under the LA and LB leads' TopMetal2, with no cut there. It is there
for the deck (section 4): the deck takes the inductor core as the merged TopMetal2 and
TopMetal1 inside the marker, and extracts an ``inductor3`` only where LB and LC sit on one
such piece; the Metal5 underpass is not in it. The landing adds two overlaps of 8 x 8 um
across the 2.8 um TopMetal1-TopMetal2 gap, about 0.8 fF each from LC to LA and to LB (hand
figure from ``kimcoil.stack``'s 13.0 aF/um^2). The underpass of spiral_sym3 is about 198 um of
Metal5, about 2.2 ohm in the tap (hand figure, 24.8 squares at 0.088 ohm/sq); in the
planned complementary core (architecture sec. 9) the tap feeds no bias current.
``tests/test_geometry.py``, ``test_centre_tap_joins_the_path_at_the_tap_point_only``, holds
that LC reaches LA and LB only through the tap point.

The deck probe, on spiral_sym3 as drawn and two variants of it, each read by the kit's LVS
deck (``klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs``, flat, as
signoff runs it) on 2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - centre tap of the 3-turn spiral
     - kit deck read
   * - LC on TopMetal2 straight up to the marker's top edge
     - inductor3 w = 7.99 um, s = 2 um, d = 0, nr_r = 3: both the top and bottom edges of the
       core's box touch ports, the sides touch those, no edge is free; signoff refuses d = 0
   * - Metal5 underpass, landing under the LC lead only
     - no device: the LC lead is a core piece apart from the one that holds LB
   * - Metal5 underpass, landing under the LA and LB leads (as drawn)
     - inductor3 LA LC LB, w = 7.99 um, s = 2 um, d = 124.08 um, nr_r = 4

``kimcoil.layout.deck`` comes to the same three verdicts (``tests/test_deck.py``,
``test_sym3_*``: d = 0 refused, no device, and the as-drawn reading).

4. What the kit's LVS deck reads
--------------------------------

The deck (its custom extractor, ``calc_ind_params``) does not measure the geometry's w, s, d
and N but quantities of its own, and LVS compares the schematic's with them.
``kimcoil.layout.deck`` reads a layout the same way, on the same KLayout region operations:

- core: TopMetal2 and TopMetal1 inside IND (27/0), merged, less the layers the deck excludes
  (GatPoly, nSD, Activ and others);
- ports: IND pin boxes (27/2) on the core that touch an IND edge, named by texts on 27/25;
  for ``inductor3`` LA and LB on TopMetal1 and LC on TopMetal2;
- terminals: ordered by the x of each port's first point, so you draw LA left, LC between,
  LB right;
- nr_r: the count of merged TopMetal2 pieces of the core;
- w and s: the least width and least space of that TopMetal2 (projection metrics);
- d: the length of the core's bounding-box edges that meet no port-touching edge, less
  2 (nr_r - 1) s + 2 nr_r w, floored at 0.

The d = 0 trap: a port box on a side edge of the core's box (a lead at a corner), or ports on
two edges, leaves no free edge; the deck reads d = 0 and signoff refuses the device. So the
leads leave from the middle of the bottom side and no port box touches a side edge
(``test_no_port_on_core_side_edges``; ``test_port_on_left_edge_reads_d_zero_and_is_refused``).

Readings of design/spiral_sym.toml redrawn with N = 1 to 4 (d_out 200 um, w 8 um, s 2 um),
``python -m kimcoil.layout.spiral``, 2026-12-25; ``test_deck_reading_of_each_turn_count``
holds them:

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 12 16 12 28

   * - N
     - d_in um
     - deck w um
     - deck s um
     - deck d um
     - deck nr_r
     - why nr_r
   * - 1
     - 184
     - 7.997
     - 2.0
     - 184.006
     - 1
     - one TopMetal2 piece, the LC lead on it
   * - 2
     - 164
     - 7.99
     - 2.0
     - 164.04
     - 2
     - split by the one TopMetal1 crossing
   * - 3
     - 144
     - 7.99
     - 2.0
     - 124.08
     - 4
     - 3 pieces, and the LC lead past the underpass
   * - 4
     - 124
     - 7.99
     - 2.0
     - 104.1
     - 5
     - 4 pieces, and the LC lead

w reads 7.99 um on the 45-degree sides, whose offsets are rounded to the grid (section 6). For
N >= 3 deck_d is not the inside diameter and deck_nr_r is not N; the model never reads them.
Drawn with N = 1 and N = 4 and judged by ``signoff run`` (drc and lvs only, a configuration
under build/, 2026-12-25): drc no violation, lvs 1 device and 4 ports match, for both.

5. From the drawing to the schematic
------------------------------------

The schematic ``cells/CELL.sch`` (xschem) holds one kit device ``inductor3`` on pins
LA LC LB B in the kit symbol's order, no ``m=`` (design review R2), with ``w``, ``s``, ``d``,
``nr_r`` set to the record's ``deck_*`` values. ``tests/test_schematic.py`` holds the netlisted
values within 0.1 % of ``build/geom/CELL.json`` (nr_r exact), and signoff's lvs holds them to
the deck's reading of the GDS. When you change a design file, copy the new ``deck_*`` values
from the record into the schematic.

6. Grid and 45-degree conventions
---------------------------------

Lengths are integer nm inside kimcoil. Every edge is horizontal, vertical or at 45 degrees
(the kit allows no other angle on Metal1, TopMetal1 and TopMetal2) and every vertex lands on
the kit's 5 nm grid. A path is a list of centre lines nx x + ny y = c, (nx, ny) one of (0, 1),
(1, 0), (1, -1), (1, 1); its outline is the intersection of the lines offset by w/2. Line
constants are kept on a 10 nm step, so that two 45-degree lines of opposite slope also meet on
the 5 nm grid. An offset is rounded toward its centre line: a width never grows past w and a
gap between two drawn edges never shrinks below its exact value, which is why the deck reads w
a few nm under the design's on 45-degree sides.

7. The shield and the substrate tie
-----------------------------------

Each of the octagon's eight wedges holds Metal1 fingers orthogonal to the side above it
(horizontal under the left and right sides, vertical under the top and bottom, at 45 degrees
under the diagonals), so the image current, which runs along the spiral, meets a slot at every
finger. Each half-wedge is one comb: its fingers are joined at their inner ends by a spine, a
staircase along the wedge's border, and its innermost finger lands on a small hub at the
centre. The shield is a tree: no path of shield metal closes around the centre, and the spines
stop at the outline with no ring joining them (``test_shield_in_marker_is_one_piece_without_holes``).
45-degree fingers are rectangles in (u, v) = (x - y, x + y), on a 10 nm step in u and v. One
strap leaves the outermost finger of one comb to a ptap strip above the marker: the shield's
single tie to ground, and the tie of the deck's fourth terminal (the substrate under the
marker) to the cell's pin VSS. The shield stays off GatPoly and Activ, which the deck cuts out
of the inductor core.

8. Recognition layers
---------------------

IND 27/0 over spiral and shield; port boxes on IND pin 27/2 at the marker's bottom edge with
texts LA, LC, LB on 27/25; the text ``inductor3`` on TEXT 63/0; PWell block 46/21 under the
marker; no-fill on Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 over it. The
cell's pins are on TopMetal1 (LA, LB) and TopMetal2 (LC) beyond the marker, and VSS on the
ptap strip.
