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
   * - the kit's LU.b and wide-line spaces, apart from its deck (kimcoil.checks.rules)
     - every built cell
     - 7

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

7. Kit rules: LU.b and the wide-line spaces
-------------------------------------------

::

    python -m kimcoil.checks.rules build/gds/CELL.gds

Two of the kit's rules measured on every built cell with KLayout region operations, apart from
the kit's deck (architecture sec. 7, "Own rule script"; design review R18). Exit 0: every rule
passes; a line per rule says what was judged (LU.b: the N+ areas and the farthest portion's
distance and place, or "no N+ ... nothing to judge"; each space rule: the wide pieces found, or
none). Exit 1: a line per violation naming the cell, the rule, the figure reached against the
limit and the place; past 20 lines the rest are counted. Both end with the line
"note: TM2.bR: judged outside the IND marker only (the kit deck's scope for this recommended
rule) ...". Exit 2: can't judge: a missing, unreadable or truncated GDS, no top cell or several
none named as the file, a rule missing from the kit's rule file (the key named), a figure off
the file's grid.

What it reads: the top cell flattened, datatype 0 (the deck's drawing layers); a layer the cell
lacks is empty. Every figure comes from the kit's rule file (kimcoil.kit.rule), none typed in.

.. list-table:: The rules, their keys and values (the kit's rule file, table drc_rules)
   :header-rows: 1
   :widths: 12 14 30 10 10 10

   * - rule
     - layer
     - keys
     - space / distance, um
     - wide above, um
     - run above, um
   * - LU.b
     - N+ to tie
     - LU_b
     - 20 (max)
     - --
     - --
   * - M1.e
     - Metal1
     - M1_e, M1_e_w, M1_e_cr
     - 0.22
     - 0.3
     - 1
   * - M1.f
     - Metal1
     - M1_f, M1_f_w, M1_f_cr
     - 0.6
     - 10
     - 10
   * - M2.e .. M5.e
     - Metal2 .. Metal5
     - Mn_e, Mn_e_w, Mn_e_cr
     - 0.24
     - 0.39
     - 1
   * - M2.f .. M5.f
     - Metal2 .. Metal5
     - Mn_f, Mn_f_w, Mn_f_cr
     - 0.6
     - 10
     - 10
   * - TM2.bR (recommended)
     - TopMetal2, wide line outside IND
     - TM2_bR, TM2_bR_w, TM2_bR_cr
     - 5
     - 5
     - 50

LU.b, as the rule's words say ("any portion of N+ ... within 20 um of a tie", held for every
portion):

1. PWell as the kit deck derives it: not NWell, not PWell.block, not the 1 nm DigiSub edge.
2. N+ = Activ not pSD, not nSD.block, in PWell, the gate's Activ included (the deck's nact_fet).
   The kit's transistors draw no nSD: a script looking for nSD would find nothing and pass all.
3. Tie = Activ in pSD in PWell (the deck's ptap), a merged piece holding a whole Cont.
4. Each merged N+ area passes when N+ less the ties grown by 20 um is empty. The growth is a
   Minkowski sum with a 256-gon inscribed in the 20 um circle: Euclidean, short by at most
   1.5 nm between its vertices, so it errs toward a fail.
5. A failing area is named by its box, with the distance reached (bisection on the grown
   distance to 1 nm) and the place of its farthest portion. A pass names the farthest portion
   of all N+.

Wide-line space, measured as the kit deck measures it (its Metal1, Metaln and TopMetal2 rule
decks), one change (item 4):

1. Wide: the layer opened by half the rule's width (shrunk w/2, grown back w/2): the parts wider
   than w across. A line exactly w wide is not wide.
2. Space: an edge of the layer facing an edge of the wide part closer than the space, Euclidean
   (the deck's default metric). A space equal to the limit passes.
3. Run: the two edges' projections on each other overlap by more than the run figure (the deck's
   projection_limits(run + 0.001 um)). A run equal to the threshold passes.
4. No shielding. The deck's separation check shields by default: a wide line's own edge hides it
   from another wide line beside it, so two wide lines closer than the space pass the deck. The
   rule asks "at least one line wider", so the script fails them.
5. TM2.bR: the kit deck runs it as a recommended rule, its wide lines taken from TopMetal2 outside
   the IND marker, the neighbour any TopMetal2. The script takes the same scope and says so in
   every report. Inside the marker the spiral's own 2 um turn space is held by TM2.b alone; the
   tank wiring outside it is held to 5 um.

Known differences from the kit deck: in each the deck passes and the script fails. They are not
misses of the script; the agreement test lists each with its reason.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - case
     - why
   * - lu_far_20.1, lu_any_portion, pair_one_side
     - the deck's LU.b keeps N+ pieces not interacting the grown tie, so an area passes when any
       portion lies within 20 um; the rule's words ask it of every portion. On the drawn NMOS
       pair with its ring's Activ cut back to the left side: the strip's left end is 4 um from
       the tie, its right end 29.4 um
   * - lu_uncontacted
     - the deck counts a ptap without Cont as a tie; the script counts contacted ties only
   * - lu_octagon
     - the deck grows the tie in forty 0.5 um octagonal steps: off the axes and diagonals its
       reach exceeds 20 um (up to 20 / cos 22.5 deg = 21.6 um). The probe, 10 nm N+ at 20.5 um
       at 22.5 deg, passes the deck
   * - M1.e_wide_beside_wide, M3.e_wide_beside_wide
     - two lines 0.31 um (0.40 um) wide, 0.21 um (0.23 um) apart: the deck's shielding (item 4
       above)

Cases (``tests/test_rules.py``, 112 tests, 2026-12-25, 112 passed in 6.0 s):

- LU.b, 1 um N+ squares and a 1 um contacted tie: far edge at 19.9 and 20.0 um passes, 20.1
  fails; near edge at 20.1 um fails; at 45 deg, far corner at 19.9 um passes, near corner at
  20.1 um fails; N+ under nSD.block, NWell or PWell.block is not judged; no tie, and no pSD
  layer (all Activ is N+), fail. Two N+ areas (20.1, 20.5 um) in both orders: each is reported
  with its own distance. Ties 30 um and 19.9 (20.1) um off on either side, in both orders:
  judged on the nearer.
- Space, for each of M1.e, M1.f, M2.e .. M5.f, TM2.bR: the space 0.01 um under the limit fails,
  at the limit and 0.01 um over pass. A run exactly the threshold passes, 0.01 um over fails.
  A wide line exactly w wide passes. TM2.bR: the wide line inside IND passes, the neighbour
  inside IND fails. Narrow neighbours at 0.21 and 0.23 um on either side of a Metal1 line, in
  both orders: one violation, on the 0.21 um side.
- Exit 2: missing file, garbled bytes, a GDS cut in half, an empty layout, two top cells,
  a kit rule file without LU_b, M1_e_cr, Mn_f_w or TM2_bR (under a PDK_ROOT of the test's).
- Missing layers: no Activ (LU.b: nothing to judge, said so), no pSD (fails), no Cont (fails;
  the ptap without Cont is named).
- The drawn NMOS pair (design/ccpair_n.toml built by kimcoil.layout.ccpair into the test's
  directory): as built passes. Its tie is moved 20.1 um off the strip's end (the ring's Activ
  removed): fails. Its tie 19.9 um off also fails (the strip's far end is 25 um further).
  Its ring cut back to the left side fails (a known difference).

Figures against a second computation (same tests):

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - figure
     - script
     - hand
   * - ccpair_n as built, farthest N+ from the ring
     - 9.989 um
     - (11.48 + 8.50) / 2 = 9.990 um, midway between the ring's inner Activ edges
   * - 1 um N+ square, near edge 19.1 um off
     - 20.100 um, at x 21.100
     - 21.1 - 1.0 = 20.1 um, its far edge
   * - N+ square at 45 deg, near corner 20.1 um
     - within 3 nm of hand
     - hypot of the far corner's offsets
   * - pair_one_side, farthest N+
     - 29.419 um
     - 25.42 - (-5.0 + 1.0) = 29.42 um: strip's right edge less the ring's left inner edge
   * - pair, tie moved 20.1 um off the strip's left end
     - 45.698 um
     - hypot(25.42 + 20.1, 5.0 - 1.0) = 45.695 um, within the 7.5e-5 bound
   * - M1.e, 0.21 um gap, 3 um lines
     - space 0.210 um, run 3.000 um, at (0.415, 1.500) um
     - drawn: 0.52 - 0.31; the lines' length; the gap's middle
   * - M4.f, run 10.01 um
     - space 0.590 um, run 10.010 um
     - drawn

Agreement with the kit's deck: the 86 cases above and the pair's three, 300 um apart in one
layout, run through ihp-sg13g2.drc by KLayout 0.30.8 (``klayout -b -r``, tables latchup,
metal1, metaln and topmetal2, the kit's default rule file, one thread, deep mode; LU.b and
TM2.bR both run, the log says so). The deck's verdict on each case is the listed one. Where it
differs from the script's, the case is a known difference above. Run 2026-12-25: 89 cases,
82 alike, 7 known differences, no other.

Runs on the built cells (``make gds`` in a copy of the tree, then the script on each
build/gds/*.gds, 2026-12-25; the deck's four tables on the same files):

.. list-table::
   :header-rows: 1
   :widths: 20 10 50 20

   * - cell
     - exit
     - LU.b
     - kit deck (LU.b, M1-M5 .e/.f, TM2.bR)
   * - capbank4_array
     - 0
     - no N+ in PWell
     - 0 markers
   * - ccpair_n
     - 0
     - 1 N+ area, farthest 9.989 um at (12.710, 1.490) um
     - 0 markers
   * - ccpair_p
     - 0
     - no N+ in PWell (the cell lies in NWell)
     - 0 markers
   * - spiral_oct, spiral_sq, spiral_sym, spiral_sym3, spiral_tank
     - 0
     - no N+ in PWell
     - 0 markers

Every space rule passed on every cell. TM2.bR found a wide piece outside IND in spiral_sym and
spiral_sym3 (the leads below the marker) and nothing closer than 5 um.

Limits. The distance is Euclidean to 7.5e-5 of itself (the inscribed 256-gon: 1.5 nm at 20 um),
and a reported distance may overstate by as much. The script judges the top
cell flattened; it does not group by net (a tie on another net counts). The deck's TM2.bR
scope is taken as the deck has it: a wide line inside IND is not judged.
