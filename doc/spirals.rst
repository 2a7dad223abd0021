Spiral cells: a user guide
==========================

You describe a spiral cell in one design file, ``design/CELL.toml``; kimcoil draws it on
TopMetal2 over a Metal1 patterned ground shield, with the recognition layers that the kit's
KLayout LVS deck reads as ``inductor3`` or ``inductor``, and writes what the model and the
schematic need. The generator draws the symmetric centre-tapped octagon (``shape =
"symmetric"``, sections 3 to 8), the same octagon without its centre tap (``centre_tap =
false``, section 10) and the two-port square and octagon (``shape = "square"``,
``"octagon"``, section 9), each of 1 to 4 turns. There is no field solver of the whole coil
here: the spiral's model is kimcoil's own lumped pi, from the kit's stack, with 2-D solves of
cross-sections for Rs and for the shunt (README, "Model").

1. The design file
------------------

All lengths are in um, each a multiple of 0.02 um (half a width then lands on the 10 nm
step of section 6). ``design/spiral_sym.toml`` is the worked example: the symmetric spiral
with its centre tap, N 3, d_out 205.62 um, w 16 um, s 2 um, lead 45 um, the tank the optimiser
first chose on thesis eq. 2-12, kept as the library's centre-tapped symmetric cell. The VCO's tank
is ``design/spiral_tank.toml`` (N 2, d_out 292.1 um, w 24.82 um, s 2.02 um, lead 56.64 um, no
centre tap), written by the optimiser's command on kimcoil's form (section 11;
doc/reports/optimiser.rst, sec. 6). Its first sizing (N 2, d_out 200 um, w 8 um, s 2 um,
lead 30 um) stays as ``tests/cases/reference/sym_n2.toml``, the reference of the hand-worked
figures below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - field
     - meaning
   * - ``[cell] name``, ``kit``
     - cell name (GDS top cell, schematic, signoff); kit, ``ihp-sg13g2`` only
   * - ``[spiral] shape``
     - ``symmetric`` (centre-tapped, ``inductor3``), ``square`` or ``octagon`` (two-port,
       ``inductor``)
   * - ``centre_tap``
     - symmetric only, optional: ``true`` (the default, ``inductor3``) or ``false`` (no tap
       drawn, ``inductor2``, read by the deck as ``inductor``; section 10); on another shape a
       ``DesignError``
   * - ``turns``
     - N, 1 to 4
   * - ``d_out_um``
     - outer edge to outer edge across flats
   * - ``w_um``, ``s_um``
     - TopMetal2 width and turn spacing (TM2.a, TM2.b: 2.00 um at least); w + s a multiple of
       0.02 um
   * - ``lead_um``
     - outer ring's outer edge to the IND marker's bottom edge; at least the shield margin +
       1 um + 2 w, and for N >= 3 with the centre tap at least 2 um + 2 w + s (the tap's
       landing, section 3)
   * - ``stub_um``
     - leads beyond the marker edge, carrying the cell's pins LA, LC, LB (two-port: LA, LB)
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

writes ``build/gds/CELL.gds`` and ``build/geom/CELL.json``. ``kimcoil.layout.spiral`` is the entry
only: it reads the design file and hands it by ``[spiral] shape`` to ``kimcoil.layout.symmetric``
(the symmetric spiral, with and without its centre tap; sections 3 to 8 and 10) or to
``kimcoil.layout.two_port`` (square and octagon; section 9). Both draw on ``kimcoil.layout.cell``,
which holds what every cell shares: the new cell and its shape writers, the via cuts, the IND
marker, port boxes and pins, the shield with its strap and the ptap tie (sections 7 and 8), the
record, and the write of the GDS and the record together, whole or not at all. The record holds
two sets apart (design review R3): the geometry the model reads (N, d_out, d_in, w, s, the
centre-line segments from LA to LB in the sense of the current, the via landings, the centre tap,
the shield, the ports) and the kit deck's reading ``deck_w``, ``deck_s``, ``deck_d``,
``deck_nr_r`` (section 4), which the schematic carries.

``vias``: one entry a landing and via layer, in drawing order, ``{"layer": "TopVia2" |
"TopVia1", "cuts": n, "box_um": [x0, y0, x1, y1], "path": true | false}``. ``cuts`` is the
number of cuts drawn: the landing's array (``kimcoil.geometry.via_array``: TV2.a 0.90 um cut,
TV2.b 1.06 um space, 0.50 um enclosure; TV1.a 0.42 um cut, TV1.b 0.42 um space, 0.42 um
enclosure) less the cuts that a metal it joins does not enclose by its rule (TV2.c/d; TV1.d in
TopMetal1, TV1.c 0.10 um in Metal5). ``path`` is true where the series current LA -> LB passes
(crossing landings, the lead drops to the TopMetal1 port pads), false for the centre tap's two
landings (N >= 3, each a TopVia2 and a TopVia1 array), which carry no current under
differential drive. ``kimcoil.geometry.via_cuts`` computes the list; the layout draws it, and
``kimcoil.geometry.model_record`` of the same spiral, not drawn, gives the same list
(``tests/test_vias.py``). A landing too small for one cut is a ``GeometryError`` naming it, in
the layout and in ``model_record``. A landing whose cuts no metal encloses is one in the layout
(naming the design file and the landing); ``model_record``, which the swept study and the
optimiser call on spirals not drawn, records it with ``cuts`` 0.

.. list-table:: Cuts per landing, ``make gds`` (2026-12-25), in drawing order
   :header-rows: 1
   :widths: 14 86

   * - cell
     - cuts (TopVia2, path; TopVia2, tap; TopVia1, tap)
   * - spiral_sym
     - 63, 64, 64, 64, 64, 64; 64, 64; 324, 324. Ring 2's TopMetal2 end at the bottom crossing
       (x 13.15 to 29.15 um) loses its corner cut: the ring's bottom outer edge turns 45 degrees
       at x = 66.81 tan 22.5 = 27.67 um, and the grown cut reaches past it
   * - spiral_sym3
     - 16, 16, 16, 16, 16, 16; 16, 16; 81, 81
   * - spiral_sq, spiral_oct
     - 16, 16 (LA's drop, the inner end)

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
       through TopVia2 and TopVia1 to a Metal5 underpass (w wide: 16 um in spiral_sym, 8 um in
       spiral_sym3; 0.088 ohm/sq in the ITF) down the axis, and rises on a TopMetal1 landing
       below the outer ring; the LC lead is TopMetal2 from there to the port
   * - 4
     - bottom
     - as N = 3, from the inner ring's bottom

The lower landing runs under the LA and LB leads' TopMetal2, with no cut there. It is there
for the deck (section 4): the deck takes the inductor core as the merged TopMetal2 and
TopMetal1 inside the marker, and extracts an ``inductor3`` only where LB and LC sit on one
such piece; the Metal5 underpass is not in it. The landing is w high and runs from the LA
lead to the LB lead, so it adds two overlaps of w x w across the 2.8 um TopMetal1-TopMetal2 gap,
one from LC to LA and one to LB. Hand figures, C = A x C/A with ``kimcoil.stack``'s
``cap_per_area("TopMetal1", "TopMetal2")`` = 12.97 aF/um^2 (er 4.10 across 2.8 um), and
R = 0.088 ohm/sq x length / w for the underpass. The underpass runs on x = 0 from the landing's
bottom, y = -d_out/2 - lead + 2 um (the port box) + w + s, to the top of the tap's upper landing,
y = d_out/2 - w/2 - (N - 1)(w + s) (the innermost ring's top centre line, N = 3) + w/2:
spiral_sym -127.81 to 66.81 um, spiral_sym3 -118 to 80 um.

.. list-table:: The tap's landing and underpass (N >= 3), by hand from the design files
   :header-rows: 1
   :widths: 16 10 26 24 24

   * - cell
     - w um
     - landing overlap, LC to LA and to LB, each
     - Metal5 underpass
     - R of the underpass
   * - spiral_sym
     - 16
     - 16 x 16 = 256 um^2, 3.32 fF
     - 194.62 um long, 12.16 squares
     - 1.07 ohm
   * - spiral_sym3
     - 8
     - 8 x 8 = 64 um^2, 0.83 fF
     - 198.0 um long, 24.75 squares
     - 2.18 ohm

A second computation, on the GDS of ``make gds`` in a copy of the tree (2026-12-25): TopMetal2 AND
the landing's TopMetal1, per piece, and the Metal5 box, by KLayout region operations, gave the same
areas (256.0 um^2 at x -26 to -10 um and +10 to +26 um in spiral_sym; 64.0 um^2 at x -14 to -6
and +6 to +14 um in spiral_sym3) and the same underpass boxes (16 x 194.62 um; 8 x 198.0 um). The
third overlap, under the LC lead at x = 0, is LC's own net (the landing's TopVia2 array). In the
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

Readings of the two-turn reference (tests/cases/reference/sym_n2.toml) redrawn with N = 1 to 4
(d_out 200 um, w 8 um, s 2 um),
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
spiral_sym (design/spiral_sym.toml, N 3, w 16 um) reads w 15.988, s 2.0, d 65.716 um, nr_r 4
(``make``, 2026-12-25); cells/spiral_sym.sch carries these.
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

9. Two-port spirals: square and octagon
---------------------------------------

``design/spiral_sq.toml`` (square, N 2) and ``design/spiral_oct.toml`` (octagon, N 3), both
d_out 200 um, w 8 um, s 2 um, each over its own shield, are the library's two-port shapes
beside the symmetric cells. ``python -m kimcoil.layout.spiral`` hands a design file whose
shape is ``square`` or ``octagon`` to ``kimcoil.layout.two_port``, which draws it from the
centre lines of ``kimcoil.geometry.SquareSpiral`` / ``OctagonalSpiral`` and writes the same
record as for spiral_sym (geometry with segments and ``part``, vias, shield table, ports, marker,
``deck_*``). The kit device is ``inductor``; the schematics ``cells/spiral_sq.sch`` and
``cells/spiral_oct.sch`` hold one, on ``cells/inductor.sym`` (pins p m sub in the kit
symbol's order, no ``m=``), with the cell's ports LA LB VSS on them.

The drawing. N concentric rings on TopMetal2 at pitch w + s, run clockwise from LA. Ring i
steps to ring i + 1 through a vertical TopMetal2 jog on the bottom side at
x = x_lead - (N - 1 - i)(w + s). LA's lead drops on TopMetal2 at x = -x_lead onto a TopVia2
array (8 x 8 um landing, 4 x 4 cuts of 0.90 um at 1.06 um space, 0.50 um enclosure) and its
TopMetal1 port pad. The inner end, on the innermost ring's bottom side at x = +x_lead, drops
through a second such array to a TopMetal1 underpass that runs straight down, crossing the
outer rings' bottom sides at right angles, and on past the marker as LB's lead.
x_lead = N (w + s) / 2, at least w + s: 10 um for spiral_sq, 15 um for spiral_oct. Both port
boxes sit on the marker's bottom edge at x = -x_lead and +x_lead, well inside the core's side
edges at +-100 um.

The octagon's inner side must hold the inner end and the jogs:
(a_(N-1) - w/2) tan 22.5 >= x_lead + w/2. At N 3, w 8, s 2 that asks d_out >= 147.741 um
(147.76 drawn, 147.74 refused: ``test_turns_four_is_drawn_and_no_room_just_inside``).
spiral_oct at 200 um has 29.8 um of inner half-side against 19 um, so the centre lines are
used as they stand.

The shields. The octagon lies over the ``Shield`` of section 7, as spiral_sym. The square lies
over ``kimcoil.layout.shield.SquareShield``:

- the axes and diagonals cut the square outline into eight octants, one comb each;
- the comb's fingers are horizontal under the vertical right side (their D4 images vertical
  under the top and bottom sides), so each finger runs orthogonal to the side above it;
- finger j lies at y = slot/2 + j (finger + slot) and starts one slot beyond its own top
  edge's height, so that it keeps at least a slot to the mirrored comb across the diagonal;
- a staircase spine joins each finger to the next at the next one's inner end;
- a square hub, 0.5 um over each innermost finger, joins the eight combs;
- no ring closes the combs at the outline; one strap leaves the top comb's outermost finger
  for the ptap strip above the marker.

The shield table keeps spiral_sym's keys: ``fingers_one_octant`` all ``dir`` (1, 0), and
``hub_cut_um`` = 2 ``hub_half_um`` (a square hub, no octagonal cut). ``kimcoil.model.shield_elements``
reads it as it stands: 8 combs. Its area comes within 0.5 % of the drawn Metal1
(``test_shield_area_of_the_model_is_the_drawn_area``, both shapes). The hub needs a finger of
0.5 um at least; at 0.48 um it comes within a slot of the second finger, and the build refuses
it (``tests/cases/design/two_port/square_finger_under_hub.toml``).

Pi elements, ``python -m kimcoil.model build/geom/CELL.json`` (over the shield, 27 C; Rs in
kimcoil's form, and with ``--rs-form eq2-12`` the thesis's), and modified Wheeler (eq. 2-6..2-8)
by hand, 2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 10 10 10 10 18

   * - cell
     - Ls nH
     - Rs 2.4 GHz ohm (eq. 2-12)
     - Cs fF
     - Cox fF
     - Csub fF
     - Rsub ohm
     - Wheeler nH (leads not counted)
   * - spiral_sq
     - 1.672
     - 2.674 (4.254)
     - 17.83
     - 23.47
     - 476.5
     - 31.69
     - 1.68
   * - spiral_oct
     - 2.596
     - 3.235 (4.992)
     - 13.59
     - 27.55
     - 386.5
     - 21.71
     - 2.77

What the kit deck reads. Both design files were redrawn with N = 1 to 4 and read by the kit's
deck, extraction only, flat, as signoff runs it:

::

    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs -rd input=CELL.gds \
        -rd topcell=CELL -rd target_netlist=CELL.cir -rd report=CELL.lvsdb -rd log=CELL.log \
        -rd run_mode=flat -rd net_only=true -rd no_simplify=true -rd top_lvl_pins=true

All eight ran on 2026-12-25. Each gave ``inductor`` on LA LB VSS; ``kimcoil.layout.deck`` reads the same values.
``test_kit_deck_reads_the_record_values`` runs the deck on all eight, and
``test_deck_reading_by_hand`` works them out by hand:

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 12 14 12

   * - shape
     - N
     - deck w um
     - deck s um
     - deck d um
     - deck nr_r
   * - square
     - 1
     - 8.0
     - 12.0
     - 184.0
     - 1
   * - square
     - 2, 3, 4
     - 8.0
     - 2.0
     - 184.0
     - 1
   * - octagon
     - 1
     - 7.997
     - 12.0
     - 184.006
     - 1
   * - octagon
     - 2, 3, 4
     - 7.99
     - 2.0
     - 184.02
     - 1

Why the deck reads these values:

- nr_r: the path is one TopMetal2 piece from LA's via to the inner end, because the jogs are
  TopMetal2. So nr_r = 1 for every N.
- d: the core's box is 200 um wide. Its bottom edge touches the ports and its sides touch
  the bottom edge, so only the top edge is free: d = d_out - 2 w.
- s: the turn space. At N = 1 it is the gap between LA's drop and the cut-back inner end,
  2 x_lead - w = 12 um.
- w: 7.99 um on the octagon's 45-degree sides (section 6).

What this means in use:

- For N >= 2 the deck's reading does not depend on N. LVS holds the schematic to w, s, d and
  nr_r, but it cannot tell a 2-turn square from a 4-turn one of the same d_out and w. The
  turn count lives only in the record and the model.
- signoff's lvs compares all four values. Probed on 2026-12-25 with spiral_sq's layout: a
  schematic with nr_r = 2 failed, and so did one with d = 190 um ("only in the layout ...
  only in the schematic").
- spiral_sq (8, 2, 184, 1) and spiral_oct (7.99, 2, 184.02, 1) differ only by the octagon's
  rounding on its 45-degree sides. That is above the series library's 1e-3 um window, so
  ``kimcoil.netlist`` keeps the two apart. A further two-port cell with the same d_out and w
  in one configuration would collide, and the netlister refuses that.

Signoff, ``signoff run signoff/spirals.toml --only drc,lvs -v`` on a copy of the tree
(``make all`` first), 2026-12-25:

::

    PASS  lvs          8 of 8 items passed, 5 s
            pass spiral_oct: 1 devices and 3 ports match
            pass spiral_sq: 1 devices and 3 ports match
    PASS  drc          4 of 4 items passed, 6 s
            pass spiral_oct: no violation
            pass spiral_sq: no violation

The eight redrawn cells above passed too, judged by ``signoff run`` (drc and lvs only) on a
configuration under build/ on the same day: drc found no violation, and lvs matched 1 device
and 3 ports for each. Their schematics carried the deck's own reading.

Tests: ``tests/test_layout2.py`` covers each shape for N = 1 to 4:

- kit rules on TopMetal2, TopMetal1, Metal1 and TopVia2; grid and angles;
- recognition layers;
- the deck's reading, by hand and by the kit deck;
- no port on a side edge;
- the shield: one piece of Metal1 with no hole inside the marker, one strap, fingers
  orthogonal to the side above, SquareShield's limits;
- the record against the centre lines, and ``pi_elements`` on it;
- the bad design files in ``tests/cases/design/two_port/``.

``tests/test_vias.py`` holds the record's cuts per landing to the TopVia2 and TopVia1 shapes
of the built GDS inside each landing box (spiral_sym, spiral_sq, spiral_oct), ``model_record``
to the drawn list, the path flags for N = 1 to 4, the counts by hand, and the landings that
hold no cut.

10. Symmetric spiral without a centre tap
-----------------------------------------

The VCO core is complementary (architecture sec. 9): the pairs feed the tank and nothing
connects the centre tap, yet for N >= 3 the tap's Metal5 underpass still runs across the
coil's hole. So the symmetric spiral is drawn with its tap (kit device ``inductor3``) or
without it (``inductor2``), for the optimiser to choose between.

The design field. ``[spiral] centre_tap = false`` (symmetric only, optional, default
``true``). ``kimcoil.design`` refuses a value that is not a TOML bool (``centre_tap = "no"``:
"field spiral.centre_tap = 'no' is not true or false") and the field on a square or an octagon
("field spiral.centre_tap is for shape "symmetric" only"); nothing is written then
(``tests/test_design.py``; ``tests/cases/design/garbled_centre_tap.toml``,
``tests/cases/design/untapped/square_centre_tap.toml``).

The drawing. ``kimcoil.layout.symmetric`` passes ``centre_tap`` to
``kimcoil.geometry.SymmetricSpiral`` as its ``tap``; ``SymmetricSpiral(..., tap=False)`` keeps the
series path as it is with the tap: the same centre lines LA -> LB, the same TopVia2 landings
(``path`` true). It draws no LC lead, no tap landings, no Metal5 underpass and no TopVia1 cuts
(``tap`` {}, ``tap_vias`` [], ``tap_route`` ``"none"``); ``ports()`` gives LA (left) and LB
(right). The tap's lead rule (lead >= 2 um + 2 w + s for N >= 3, section 1) applies with the tap
only: ``tests/cases/design/short_lead_tap.toml`` (N 3, lead 18 um) is refused with the tap and
drawn without it. The cell carries the text ``inductor2`` on TEXT 63/0, port boxes LA and LB on
IND pin 27/2 with their texts on 27/25, the cell's pins LA and LB on the TopMetal1 leads beyond
the marker, and the shield, strap, tie and VSS of section 7. Its record has no ``centre_tap``,
ports LA and LB only, and the path's landings only. Against the tapped cell of the same sizes,
TopMetal2, TopMetal1 and TopVia2 differ only inside the tap's own shapes, and Metal1, the marker
and its recognition layers are the same (``tests/test_sym_untapped.py``, N = 1 to 4).

What the kit deck reads. ``tests/cases/design/untapped/sym_untapped.toml`` (the two-turn
reference sym_n2 with ``centre_tap = false``: d_out 200 um, w 8 um, s 2 um, lead 30 um) was
drawn with N = 1 to 4 by ``python -m kimcoil.layout.spiral`` and read by the kit deck
(extraction only, flat, the command of section 9) on 2026-12-25. Each run found one
``inductor`` on LA LB VSS (the deck's device for ``inductor2``: pins p m sub). For every N the
deck's values equal ``kimcoil.layout.deck``'s reading and the record's ``deck_*``:

.. list-table::
   :header-rows: 1
   :widths: 6 10 10 10 12 8 22 22

   * - N
     - d_in um
     - deck w um
     - deck s um
     - deck d um
     - deck nr_r
     - with the tap (section 4)
     - why
   * - 1
     - 184
     - 7.997
     - 12.0
     - 184.006
     - 1
     - s 2.0, otherwise the same
     - s: no LC lead between the LA and LB drops, so the gap is 2 (w + s) - w = w + 2 s
   * - 2
     - 164
     - 7.99
     - 2.0
     - 164.04
     - 2
     - the same
     - the N = 2 tap lead is TopMetal2 on the path: no piece of its own
   * - 3
     - 144
     - 7.99
     - 2.0
     - 144.06
     - 3
     - d 124.08, nr_r 4
     - no LC lead piece past the underpass
   * - 4
     - 124
     - 7.99
     - 2.0
     - 124.08
     - 4
     - d 104.1, nr_r 5
     - as N = 3

By hand: the N - 1 TopMetal1 crossings cut the TopMetal2 path into N pieces, so nr_r = N; the
core's box is d_out wide, only its top edge is free, so d = d_out - 2 (N - 1) s - 2 N w_deck,
which is d_in plus 2 N (w - w_deck), 0.01 um a turn on the 45-degree sides (section 6).
Without the tap, then, deck_nr_r is N and deck_d is the inside diameter, for every N.
``test_deck_reading_by_hand`` and ``test_kit_deck_extracts_inductor_and_passes_lvs`` hold this.

spiral_sym's sizes (design/spiral_sym.toml: N 3, d_out 205.62 um, w 16 um, s 2 um) drawn with
``centre_tap = false`` (a copy outside the tree; no design file holds it) read w 15.988, s 2.0,
d 101.692 um, nr_r 3 by ``kimcoil.layout.deck`` and by the kit deck alike (2026-12-25); with the
tap: d 65.716 um, nr_r 4 (section 4).

No N is refused. Every value stays above zero: d is about d_in, which the geometry keeps above
2 (w + s), and s is the turn space, or w + 2 s for N = 1. (``kimcoil.layout.deck`` refuses a
size not above zero for any drawing, as it does for the tapped cell.)

LVS. The kit deck's own compare (the same command without ``net_only`` and ``no_simplify``, with
``-rd schematic=``) on a schematic netlist written in the test, one line
``L1 LA LB VSS inductor w=.. s=.. d=.. nr_r=..`` with the record's values, printed "Netlists
match" for N = 1 to 4, and "Netlists don't match" with nr_r one higher
(``test_kit_deck_lvs_refuses_a_wrong_turn_count``). The deck's reader takes the inductor from an
``L`` line: fed the ``XL1 ... inductor`` line that xschem writes (build/cells/spiral_sq.spice), its
compare found no schematic circuit and failed (probe, 2026-12-25). signoff's lvs compares with
netgen and takes the ``XL1`` line.

Signoff, ``signoff run CONFIG --only drc,lvs -v`` with a configuration under build/ of a copy
of the tree, the four cells with schematics ``XL1 LA LB VSS inductor`` at the deck's values,
2026-12-25:

::

    PASS  lvs          8 of 8 items passed, 4 s
            pass sym_untapped_n1: 1 devices and 3 ports match
            ...
            pass sym_untapped_n4: 1 devices and 3 ports match
            note: sym_untapped_n1 was extracted by the kit's KLayout deck, for its inductor
    PASS  drc          4 of 4 items passed, 6 s
            pass sym_untapped_n1: no violation
            ...

With nr_r 4 (the tapped value) in the N = 3 schematic, lvs failed: "only in the layout: 1$1
(la lb vss) inductor w=7.99 s=2 d=144.06 nr_r=3".

The model and the netlist. ``kimcoil.model.pi_elements`` takes a symmetric record that has no
``centre_tap`` and ports LA and LB only as two-port (``Pi.centre_tap`` false; a symmetric record
with neither is refused as before). Its pi is ``p m sub``, and ``kimcoil.netlist`` puts its
series branch in ``.subckt inductor`` beside the square and octagon, picked by its
(w, s, d, nr_r). The model ignores the tap's conductors, except for the turn coupling of a tap
lead drawn straight on TopMetal2 (N <= 2, ``centre_tap_coupling`` of section 4). So Ls, Rs,
Cox, Csub and Rsub equal the tapped pi's on the same path, and Cs is the tapped Cs less that
coupling. ``python -m kimcoil.model build/geom/CELL.json`` on the N = 1 to 4 records above and
their tapped twins (over the shield, 27 C, tt, kimcoil's form), 2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 8 12 16 14 14 12 12 12

   * - N
     - Ls nH
     - Rs 2.4 GHz ohm
     - Cs fF
     - Cs tapped fF
     - Cox fF
     - Csub fF
     - Rsub ohm
   * - 1
     - 0.4793
     - 1.1915
     - 0
     - 1.164
     - 32.58
     - 386.5
     - 21.71
   * - 2
     - 1.4358
     - 2.3704
     - 11.647
     - 12.877
     - 43.75
     - 386.5
     - 21.71
   * - 3
     - 2.5996
     - 3.4847
     - 24.483
     - 24.483
     - 53.89
     - 386.5
     - 21.71
   * - 4
     - 3.7942
     - 4.4960
     - 36.226
     - 36.226
     - 62.79
     - 386.5
     - 21.71

For N >= 3 the pi therefore cannot tell the two apart: the tap's underpass, landings and lead
(the Metal5 underpass to the shield, architecture sec. 9) enter only through the extraction of
the tapped cell (architecture sec. 8, kimcoil.pex's couple copy) and, for the optimiser's choice
between the two, through kimcoil.tap's estimate of them (doc/reports/optimiser.rst, sec. 6.1). The N = 1 untapped Cs is 0: no
crossing, and the LA and LB drops, 12 um apart, are farther than the w + s within which the
model counts turn coupling; the two-port square and octagon of N = 1 have the same zero.
``test_pi_of_the_untapped_equals_the_tapped_on_the_same_path`` holds these equalities, and
``test_series_library_picks_the_untapped_by_its_tuple`` the library's choice (N = 2 to 4; ngspice
.ac of the kit device line with the shunt lines against the cell's whole pi, within 1e-6: the
library's R_FLOOR branches).

Tuples in one configuration. Untapped N = 2 shares its tuple (7.99, 2, 164.04, 2) with the
tapped N = 2, but they are different devices (``inductor``, ``inductor3``) and both fit in one
library. Untapped N = 1 (7.997, 12, 184.006, 1) equals the two-port octagon of N = 1 at the same
d_out and w: the kit deck cannot tell them apart, and ``kimcoil.netlist`` refuses the two in
one configuration (``test_untapped_n1_collides_with_the_octagon``).

The library's untapped cell is the tank, spiral_tank (design/spiral_tank.toml, N 2, w 24.82 um):
deck w 24.812, s 2.02, d 188.812 um, nr_r 2 (``make``, 2026-12-25), carried by
cells/spiral_tank.sch (kit symbol ``inductor``, ports LA LB VSS); its own extraction
(``kimcoil.pex``) holds no couple copy, and signoff's drc, lvs, pex and the sym bench judge it
(signoff/spirals.toml).

11. A spiral from its inductance: the optimiser's command
---------------------------------------------------------

::

    python -m kimcoil.optimise --shape symmetric --l-nh 1.5 --f-ghz 2.4 --shield [--centre-tap choose|yes|no]
           [--l-tol 0.01] [--turns N] [--area-max-um2 A] [--srf-min-ghz 5.5] [--fixed design/spiral_sym.toml]
           [--name CELL] [-j N] design/CELL.toml

writes the design file of the spiral of most Q at ``--f-ghz`` (kimcoil's pi model, 27 C) whose
Ls is within ``--l-tol`` of the target, with self-resonance and area bounds, w from TM2.a to the
kit's Slt.c (30 um) and s from 2 to 10 um; the stub, [shield] and [tap] come from ``--fixed``,
the lead is the least the layout takes at the chosen w. On the symmetric shape ``choose`` (the
default) searches it with its centre tap and without and keeps the higher Q, the untapped on a
tie. The file's head names the command and the model's figures; ``make`` builds it once its
cell is in the Makefile's CELLS with an xschem schematic carrying the deck's w, s, d, nr_r (as
build/geom/CELL.json gives them). Without ``--shield`` the command stops with the reason: the
layout draws every spiral over its shield. design/spiral_tank.toml was written by it
(``--l-nh 1.5 --l-tol 0.02``, the tank search's problem of doc/reports/optimiser.rst);
``tests/test_optimise_cli.py`` runs the command at 1.75 nH and builds what it wrote (Ls within 1 %).
