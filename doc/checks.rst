Own layout checks
=================

kimcoil's own checks of the drawn cells, apart from the kit's decks (architecture sec. 7).
``make check-layout`` runs them and fails if any cell fails; ``make check`` runs it:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - check
     - cells
     - section
   * - shield loop (kimcoil.checks.shield_loop)
     - the spirals (Makefile ``CELLS``)
     - 1 to 4
   * - guard ring (kimcoil.checks.guard_ring)
     - every built cell (``CELLS``, ``ARRAYS``, ``PAIRS``)
     - 5
   * - fingers against the schematic (kimcoil.checks.fingers)
     - the pairs (``PAIRS``)
     - 6

The rule script (LU.b and the wide-line spaces) is not built yet (``brief:r2:own-rule-script``
in signoff/pending).

1. Shield loop
--------------

::

    python -m kimcoil.checks.shield_loop build/gds/CELL.gds build/geom/CELL.json

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - exit
     - meaning
   * - 0
     - no closed path of shield conductor inside the IND marker encloses more than 1 um^2
   * - 1
     - a closed loop: one line per loop, naming the cell, the layers and cuts, the area it
       encloses in um^2 and the box that holds it, the pieces and cut clusters it runs through,
       and the words "closed loop"; past 20 lines the rest are counted
   * - 2
     - can't judge: a missing or unreadable GDS or record, no cell of the record's name in the
       GDS, no IND marker in the record or the GDS or the two unlike, a layer inside the marker
       that the check does not know, no IND.pin on TopMetal1 or TopMetal2 (the spiral can't be
       told from the shield), a record port off the drawn pins, a shield layer that is no
       conductor or holds none inside the marker, the shield joined to the spiral, more than 16
       independent loops through cuts

The drawing is judged, not the record (architecture sec. 7; design review R6, turn 3 review).
The first version took its layers from the record (Metal1 in every cell) and failed only a
loop about the centre: it passed seven loops closed through Via1 and Metal2 and eight loops
under the turns; see section 4.

What it reads. Inside the IND marker (27/0), the cell flattened:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - layers
     - use
   * - Activ, GatPoly, Metal1 to Metal5, MIM, TopMetal1, TopMetal2
     - conductors: drawing (datatype 0) and filler (22) less slit (24), as the kit's LVS deck
       builds them; Activ less GatPoly (no joint through a channel)
   * - Cont, Via1 to Via4, TopVia1, Vmim, TopVia2
     - cuts, as the kit's deck connects them: Cont joins Activ or GatPoly to Metal1; TopVia1
       joins Metal5 to TopMetal1, or MIM to TopMetal1 where it lies over MIM (with Vmim). A cut
       joins the conductors it overlaps
   * - IND.pin (27/2)
     - the kit deck's inductor ports: the TopMetal1 or TopMetal2 pieces under them
   * - pins, texts, no-fill, implants, wells, PWell.block, TEXT and the other markers of the
       check's table
     - read as no conductor; any other layer inside the marker: exit 2

From the record (``build/geom/CELL.json``): ``cell``; ``geometry.marker_um``, equal to the
GDS's IND box to the nm; ``geometry.shield.layer`` or ``.layers``, which must hold shield
conductor inside the marker and none of the spiral's; ``geometry.ports``, if given, each on a
drawn IND.pin over the spiral. Centre and hub are no longer read.

The rule:

- The spiral: every piece joined through cuts to a TopMetal1 or TopMetal2 piece under an
  IND.pin. It is not followed (a shorted turn is LVS's to find). Every other conductor inside
  the marker is shield conductor, joined to the shield or floating, and all of it is judged.
- Nodes: the merged polygons of each conductor layer (pieces) and the junctions. A junction
  is a cluster of cuts of one via layer that join the same pieces inside one connected part of
  their overlap: a via array, a tap's contact row, or two ties of a strap lying along one
  finger are one junction. Two cuts in one overlap part close a path that can be drawn back on
  itself inside that part, so the grouping hides no area; cuts in two parts (two fingers) are
  two junctions, however near.
- On one layer: each hole of a piece is a ring of that piece round it; a hole over 1 um^2
  fails.
- Through cuts: every simple cycle of the node graph is walked as a polyline, inside each piece
  over its trapezoids and inside one cut of each junction. Its area is the sum of the holes of
  the union of its own pieces and cuts, projected flat, about which the walk winds (winding
  number not 0): the area the loop encloses that its own conductor does not cover. Over 1 um^2
  fails. A loop counts wherever it lies: round the centre, under one side of the coil, or off
  the coil.
- Up to 16 independent cycles; the 2^16 sums of them are tried, and every simple cycle among
  them is walked. More: exit 2.

The built cells' tie: a Metal1 strap from the top of the shield to a ptap strip (Activ in pSD,
16 contacts, Metal1) above the marker. Inside the marker the strap is a 1 um stub merged with
the shield; the tap lies outside and is not read. One strap, one tie: no loop, inside the marker
or out.

Cases (``tests/test_shield_loop.py``). Drawn: a small cell written with klayout.db into pytest's
tmp_path, a TopMetal2 stand-in spiral with its two leads under IND.pin shapes, a Metal1 comb
(a tree), marker 120 um square. Planted: a built cell (``kimcoil.layout.spiral.write``) with
shapes added to its GDS, placed from its record. Areas are checked against a hand calculation:
the rings' holes, the floating ring's inside (2 (a + 0.3 um))^2, and the strap's four slots
summed from the record's fingers (rel 1e-3).

.. list-table::
   :header-rows: 1
   :widths: 58 14 28

   * - case
     - verdict
     - test
   * - every cell of CELLS, built from design/CELL.toml: one Metal1 piece, no junction
     - pass
     - ``test_every_built_cell_passes``, ``test_built_cell_*``
   * - family A, on spiral_tank, spiral_sym, spiral_sym3, spiral_oct, spiral_sq: a Metal2
       square ring with one gap, both ends on fingers 2 and 5 of one comb, a Via1 pair each
     - fail (3556 to 8738 um^2)
     - ``test_metal2_ring_with_gap_on_one_comb_fails``
   * - family B: a Metal1 ring in the 1 um between shield and marker, cut at four places,
       Metal2 bridges through Via1; floating (spiral_sym), joined by the strap (spiral_sq)
     - fail
     - ``test_metal1_ring_cut_four_times_bridged_by_metal2_fails``
   * - a Metal1 ring with one cut bridged by Metal2, the record naming Metal1 alone
     - fail, 3136 um^2
     - ``test_two_layer_c_listed_as_metal1_only_fails``
   * - spiral_sym: eight Metal1 strips along the octagon's edges, 1 um short of each corner
     - fail (328 holes over 1 um^2, largest 51.890)
     - ``test_eight_edge_strips_fail``
   * - spiral_sym: a Metal1 sector loop 10 to 170 degrees (one path; strips); the same in Metal2
       tied to the hub through Via1
     - fail
     - ``test_sector_loop_fails``, ``test_metal2_sector_tied_to_the_hub_fails``
   * - a hole of 1.000 x h um, h = 1.001, 1.000, 0.999: one Metal1 ring; a Metal1 U closed by
       Metal2 through two Via1 cuts
     - fail, pass, pass
     - ``test_*_just_over_and_under_one_um2``
   * - spiral_sym with a 16-contact ptap under a finger; a 6 x 3 Via1 array to a Metal2 pad; a
       Metal2 strap across four slots tied at one end; a Metal2 strap along one finger tied at
       both ends
     - pass, one junction each
     - ``test_built_cell_with_*``, ``test_strap_tied_at_one_end_passes``,
       ``test_strap_along_one_finger_*``
   * - the strap across four slots tied at both ends
     - fail, area = hand calculation
     - ``test_strap_tied_at_both_ends_fails``
   * - two Via1 cuts 25 um apart in one overlap; two cuts 0.4 um apart on two teeth
     - one junction; two junctions, loop of 0.050 um^2, pass
     - ``test_cuts_group_by_overlap_not_distance``
   * - annulus; ring off the centre; ring of Metal1 filler (a slit opens it); two-layer ring off
       the centre (with one via left out: open)
     - fail; fail; fail (pass); fail (pass)
     - ``test_annulus_fails``, ``test_small_ring_*``, ``test_ring_of_filler_*``,
       ``test_two_layer_ring_beside_the_centre``
   * - Metal1 U closed by GatPoly through Cont; Activ ring (crossed by GatPoly: open);
       TopMetal1 U closed by MIM through TopVia1 over MIM, over a Metal5 plate; a floating
       TopMetal1 ring
     - fail; fail (pass); fail through Vmim; fail
     - ``test_loop_through_poly_*``, ``test_activ_ring_*``, ``test_topvia1_over_mim_*``,
       ``test_floating_topmetal_ring_is_judged``
   * - TopMetal1 closing the stand-in spiral's gap through TopVia2
     - pass: the spiral's, not followed
     - ``test_spiral_is_not_followed``
   * - a ladder of 16 loops (each 0.05 um^2, all 0.8 um^2); 17
     - pass; exit 2
     - ``test_loops_up_to_max_are_judged``
   * - Metal1 joined up the stack to the spiral; no IND.pin; a port off the pins; a layer
       99/0 inside the marker (outside: ignored); pins as no conductor; missing, garbled or
       unlike files and fields (one test each)
     - exit 2
     - ``test_*_is_refused``, ``test_unknown_layer_*``, ``test_pin_layers_*``

Run of ``make check-layout`` after ``make`` in a copy of the tree, 2026-12-25 (about 0.2 to 0.3 s a
cell):

.. list-table::
   :header-rows: 1
   :widths: 18 40 12 30

   * - cell
     - shield conductor; the spiral's pieces (under IND.pin)
     - loops
     - verdict
   * - spiral_tank
     - 1 Metal1 piece; 5 (4)
     - 0
     - pass, largest hole 0
   * - spiral_sym
     - 1 Metal1 piece; 11 (5)
     - 0
     - pass, largest hole 0
   * - spiral_sym3
     - 1 Metal1 piece; 11 (5)
     - 0
     - pass, largest hole 0
   * - spiral_sq
     - 1 Metal1 piece; 3 (3)
     - 0
     - pass, largest hole 0
   * - spiral_oct
     - 1 Metal1 piece; 3 (3)
     - 0
     - pass, largest hole 0

2. Planted faults
-----------------

Patches in ``tests/faults/``, planted by signoff in a copy of the tree as ``[[fault]]`` entries
of signoff/spirals.toml (architecture sec. 11); each copy is rebuilt with ``make gds``, whose
python runs on the copy's own sources (``PY := PYTHONPATH=$(CURDIR) ...`` in the Makefile).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - fault
     - patch
     - caught by
   * - spacing_cut
     - kimcoil/layout/symmetric.py draws the symmetric spiral's TopMetal2 0.2 um wider at the
       same pitch: the deck reads s = 1.8 um on spiral_sym and spiral_sym3, 1.82 um on
       spiral_tank
     - ``signoff run signoff/spirals.toml --only drc`` on a patched copy, 2026-12-25: TM2.b
       (2.0 um), 30 markers on spiral_tank, 63 on spiral_sym and on spiral_sym3; spiral_sq and
       spiral_oct (kimcoil.layout.two_port) stay clean
   * - shield_loop
     - kimcoil/layout/shield.py adds a Metal1 strip along the outline of each octant of Shield;
       the eight close into a ring that ties every finger
     - ``make check-layout`` on a patched copy, 2026-12-25: exit non-zero, "closed loop" on
       Metal1 for spiral_tank (480 holes, largest 372.195 um^2), spiral_sym (336), spiral_sym3
       and spiral_oct (320 each); spiral_sq (SquareShield) passes
   * - shield_via_loop
     - kimcoil/layout/cell.py (surround, the writer every cell shares): a Metal2 bar over fingers
       1 to 4 of the shield's first comb, tied by a Via1 pair on finger 1 and one on finger 4;
       kimcoil/layout/layers.py names Metal2 and Via1
     - ``make check-layout`` on a patched copy, 2026-12-25: exit non-zero, one "closed loop on
       Metal1+Metal2 through Via1" for every cell (spiral_sym3 and spiral_oct 64.845 um^2,
       spiral_sq 71.062 um^2). ``git apply --check``: clean

``signoff run signoff/spirals.toml --only faults`` in a copy of the tree after ``make``,
2026-12-25: PASS faults, 3 of 3 (shield_loop and shield_via_loop: "the command exited with 2 and
printed 'closed loop'"; spacing_cut: drc spiral_sym TM2.b, 63 markers), 23 s.

``tests/test_shield_loop.py`` applies each patch to a copy of kimcoil in tmp_path, after
``git apply --check`` (no fuzz, no offset): ``test_shield_loop_patch_is_caught``,
``test_shield_via_loop_patch_is_caught`` (the check fails spiral_sym), and
``test_spacing_cut_patch_cuts_the_turn_space`` (the deck reads s = 1.8 um; drc itself is
signoff's).

3. Limits of the check
----------------------

- Only the marker is read. A loop that closes outside it (a second strap to the same tap, a
  guard ring) is not seen; its area lies outside the marker, where the coil's field is weak.
- The spiral is told by the IND.pin shapes. A conductor joined to the spiral is the spiral's
  and is not judged; a shield layer joined to it is refused (exit 2).
- The area counted is what the loop's own conductor does not cover: a loop over a solid plate
  of its own conductor (a strap above a plate, tied at two points) counts no area, since its
  return path can run under the strap. A solid plate's eddy currents are a matter of finger
  width, not of this check.
- Holes of a piece under 1 um^2 pass; a path through such a piece may be routed on either side
  of one, which moves the count of a cycle through it by at most that hole's area.
- Only simple cycles of the node graph are walked; a walk through one piece twice is the sum of
  two simple cycles, each judged.
- A cut that only touches a conductor (no overlap) joins nothing.
- More than 16 independent loops through cuts are not enumerated: exit 2.

4. Review findings answered (turn 3)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - finding
     - answer
   * - 7 of 30 planted loops closed through Via1 and Metal2 passed (layers from the record)
     - the conductors are read from the drawing, every layer of the kit; families A and B on
       the built cells fail
   * - eight strips under the turns and a sector loop passed (centre only)
     - any enclosed area over 1 um^2 fails, wherever it lies
   * - mutants of NEAR, TOUCH, the hull test and the hub clamp survived
     - the centre, the hub and those constants are gone with their cases; the new constants
       (1 um^2, 16 loops, the junction rule) each have a case on both sides

5. Guard ring
-------------

::

    python -m kimcoil.checks.guard_ring build/gds/CELL.gds

Exit 0: each kind of transistor in the cell sits in one whole ring of its tap, or the cell has no
transistor (said so: nothing to anchor a ring on). Exit 1: a line per fault, naming the cell, the
ring (kind and place) and where it breaks, with the words "guard ring" (a pass line never holds
them: the fault guard_ring_removed looks for them). Exit 2: can't judge (a missing, unreadable or
empty GDS, two top cells none named as the file, a gate it can't tell NMOS from PMOS).

What it reads (the top cell flattened, datatype 0): the devices are found in the drawing, each
merged piece of GatPoly over Activ a gate; NMOS outside NWell and pSD, PMOS inside both. The tap
layers as the kit derives its ties: ptap = (Activ - GatPoly) and pSD, not NWell; ntap =
(Activ - GatPoly) and NWell, not pSD. A group (all NMOS, all PMOS) passes when one merged piece
of its tap holds every gate of the group in its holes, a merged Metal1 piece touching it does the
same, and its contacts leave no stretch longer than 0.68 um without a cut (2 x (Cnt.a + Cnt.b),
read from the kit's rule file; the factor 2 is kimcoil's). A ring removed leaves devices with no
ring: it fails by its absence. A 0.4 um notch in pSD leaves N+ in the ring (the derived ptap is
broken) and fails though Activ, Cont and Metal1 are whole; the same for NWell under an ntap ring.
Straps to the ring are part of the merged pieces and hold no gate.

Cases (``tests/test_guard_ring.py``, 51): pass: an NMOS in a ptap ring, a PMOS in an ntap ring,
both kinds each in its ring, straps, a cut array, no device, two concentric rings one broken (in
both orders); fail, each just past its limit: a 0.01 um gap in Activ and in Metal1 (the abutted
case passes), a 0.4 um notch in pSD and in NWell (a notch stopping short of the Activ passes), a
contact stretch of 0.685 um (0.680 passes), the ring removed, a device outside the hole, an NMOS
in an ntap ring. The ring generator (kimcoil.layout.guardring) draws every value from the kit's
rule file; its rings passed the kit's DRC deck on ten test cells (a small box, a 40 x 0.5 um and a
100 x 100 um box, ptap and ntap, a 5-row cut array, an annulus well, an NMOS and a PMOS each in its
ring; signoff drc in a scratch configuration, 2026-12-25).

Limits. All transistors of one kind in a cell must share one ring: a cell with two separate NMOS
groups each in its own ring fails (the VCO core will need the check grouped by device cluster).
A gate of neither kind (a MOS varactor: n-type gate in NWell) exits 2. A notch that stops short
of the Activ passes the check and would be the kit's DRC's to refuse (Cnt.g2).

6. Fingers against the schematic
--------------------------------

::

    python -m kimcoil.checks.fingers build/gds/CELL.gds build/cells/CELL.spice

signoff's lvs compares each MOS device's W and L but not its fingers (a schematic of ng=4
against 8 drawn fingers passed; signoff/pending ``brief:r2:cc-pair:fingers-in-lvs``, a tool row).
This check stands in: KLayout's MOS extractor on the kit's layers (gate = GatPoly over Activ, S/D =
Activ not GatPoly, Cont, Metal1 to Metal3 and their vias, nets named by the Metal1 to Metal3
texts) gives each finger's gate, drain and source nets, W and L; fingers with the same gate net and
the same pair of source/drain nets make one device. Each schematic MOS line must be one drawn
device with the same nets, ng fingers, W and L within 1 %; a drawn device the schematic lacks
fails, except a dummy (every terminal on one net). Exit 0, 1 (a line per disagreement, with the
word "fingers"), 2 (can't judge: a missing file, an unreadable GDS, no or an unread MOS line).
Cases (``tests/test_ccpair.py``): the built pairs pass; 4 fingers in the schematic against 8
drawn fails, and 8 against 4 drawn; W 2 % off fails, 0.5 % passes; each can't-judge input exits 2.
