Own layout checks
=================

kimcoil's own checks of the drawn cells, apart from the kit's decks (architecture sec. 7).
``make check-layout`` runs each on every cell of the Makefile's ``CELLS`` and fails if any cell
fails; ``make check`` runs it. Today there is one, the shield-loop check; the guard-ring check
and the rule script are not built yet (``brief:r2:guard-ring-check``,
``brief:r2:own-rule-script`` in signoff/pending).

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
     - no path of shield conductor closes around the spiral's centre
   * - 1
     - a closed loop around the centre: one line per loop, naming the cell, the layers, the
       centre, and the pieces and cut clusters of the loop with their extents in um, and the
       words "closed loop"; or more than 16 independent loops, which the check does not
       enumerate ("can't judge")
   * - 2
     - unusable input: a missing or unreadable GDS or record, no cell of the record's name in
       the GDS, no IND marker in the record or the GDS, or the two unlike, no centre, no shield
       layer in the record or none of its metal inside the marker, a layer that is no conductor
       of the kit, shield metal on the centre with no hub recorded

Why the scope (design review R6): a check on the whole shield net fails clean cells, since a
ptap ring is an annulus and a multi-cut tap gives parallel edges. So the check reads only what
lies inside the IND marker (27/0), where the shield is and its tie to the ptap strip is not, and
fails only a loop that encircles the centre.

What it reads from ``build/geom/CELL.json``:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - field
     - use
   * - ``cell``
     - the GDS cell to judge (flattened)
   * - ``geometry.marker_um``
     - must equal the GDS's IND box, to the nm
   * - ``geometry.shield.layer`` or ``.layers``
     - shield layers; the kit's cuts between adjacent ones (Cont, Via1 to Via4, TopVia1,
       TopVia2, as the kit's KLayout LVS deck connects them) join them
   * - ``geometry.centre_um``
     - the centre; without it, the centre of the bounding box of the body segments
   * - ``geometry.shield.hub_half_um``, ``hub_cut_um``
     - the hub about the centre: abs(x), abs(y) <= hub_half, abs(x) + abs(y) <= hub_cut

The rule. The hub is the one piece of solid metal the shield puts on the centre; every comb
lands on it, so with the hub in place no hole of the merged shield can hold the centre, not even
where a ring joins all the combs. The check takes the hub out of each layer and keeps its metal
as one node per layer. Then:

- nodes: the merged pieces of each shield layer outside the hub, and the hub's metal; edges:
  each cluster of cuts that join the same two nodes with no more than 1.0 um between cuts, and
  each strip where a piece meets the hub's metal. A cut array is one edge;
- a piece with a hole that holds the centre fails;
- every simple cycle of the graph is walked, through each piece and across the hub on the chord
  between the strips it enters and leaves by, and fails on a winding number about the centre
  other than 0. Where the centre lies in the convex hull of those two strips, chords between
  them pass it on either side: the loop runs through the centre, and fails.

A loop around anything else passes: a ring off the centre, a strap doubling a finger, a bridge
from one comb to the next beside the hub.

Cases (``tests/test_shield_loop.py``, drawn with klayout.db into pytest's tmp_path: a 6 um
square hub and four 1.5 um spokes out to 50 um with teeth; marker 120 um square):

.. list-table::
   :header-rows: 1
   :widths: 60 14 26

   * - case
     - verdict
     - test
   * - every cell of CELLS, built from design/CELL.toml
     - pass
     - ``test_every_built_cell_passes``
   * - the tree alone; 3 x 3 Via1 tap to a Metal2 strap; 5-contact tap from Activ
     - pass, one edge per array
     - ``test_tree_passes``, ``test_*_array_tap_is_one_edge``
   * - Metal2 strap on a spoke tied at both ends; ring off the centre, apart or on a spoke;
       Metal2 bridge from the east spoke to the north one; two-layer ring 20 um across off the
       centre
     - pass
     - ``test_strap_*``, ``test_small_ring_*``, ``test_bridge_*``,
       ``test_two_layer_loop_beside_the_centre_passes``
   * - the east spoke carried into a ring along the outline
     - fail
     - ``test_finger_closed_into_a_loop_fails``
   * - every spoke tied to the ring
     - fail (the same without a recorded hub: exit 2)
     - ``test_spine_closed_into_a_ring_fails``
   * - Metal1 annulus about the centre
     - fail
     - ``test_annulus_around_the_centre_fails``
   * - Metal1 ring cut on one side, a Metal2 bridge across the cut with a Via1 cluster at each
       end (cut left or right); with one cluster
     - fail; pass
     - ``test_two_layer_loop_around_the_centre_fails``
   * - Metal2 round three sides from the east spoke to the south one, back through the hub;
       Metal2 from the east spoke to the west one (over or under)
     - fail; fail, through the centre
     - ``test_two_layer_loop_through_the_hub_fails``, ``..._through_the_centre_fails``
   * - centre 0.01 um inside a hole's edge; 0.01 um outside a ring; on the ring
     - fail; pass; exit 2
     - ``test_centre_just_*``, ``test_centre_on_the_ring_is_refused``
   * - two cuts 1.00 um apart; 1.01 um apart
     - one edge; two edges
     - ``test_cuts_up_to_cluster_gap_apart_are_one_cluster``
   * - 16 independent loops; 17
     - judged, pass; exit 1, can't judge
     - ``test_loops_up_to_max_are_judged``
   * - missing, garbled or unlike inputs (one test each)
     - exit 2
     - ``test_*_is_refused``

Run of ``make check-layout`` after ``make all`` in a clean clone, 2026-12-25 (the tank chosen again:
spiral_tank added):

.. list-table::
   :header-rows: 1
   :widths: 18 22 12 10 38

   * - cell
     - pieces outside the hub
     - edges
     - loops
     - verdict
   * - spiral_tank
     - 16 (Metal1)
     - 16
     - 0
     - pass
   * - spiral_sym
     - 16
     - 16
     - 0
     - pass
   * - spiral_sym3
     - 16
     - 16
     - 0
     - pass
   * - spiral_sq
     - 8
     - 8
     - 0
     - pass
   * - spiral_oct
     - 16
     - 16
     - 0
     - pass

About 0.2 s a cell.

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
     - caught by (``signoff run signoff/spirals.toml --only drc,faults``, copy of the tree, 2026-12-25)
   * - spacing_cut
     - kimcoil/layout/spiral.py draws the symmetric spiral's TopMetal2 0.2 um wider at the same
       pitch: the deck reads s = 1.8 um on spiral_sym and spiral_sym3
     - drc: TM2.b (2.0 um), 32 markers on spiral_sym (then 2 turns, w 8 um), 63 on spiral_sym3
       (spiral_sq and spiral_oct are drawn by kimcoil.layout.spiral2 and stay clean); after the
       tank's redesign (spiral_sym 3 turns, w 16 um) ``make check`` in a clean clone,
       2026-12-25: caught by drc spiral_sym TM2.b, 63 markers
   * - shield_loop
     - kimcoil/layout/shield.py adds a Metal1 strip along the outline of each octant of Shield;
       the eight close into a ring that ties every finger
     - ``make check-layout`` exits 2, prints "closed loop" for spiral_sym, spiral_sym3 and
       spiral_oct (spiral_sq has its own SquareShield and passes); its first line, "kimcoil
       from", names the copy's sources

``tests/test_shield_loop.py`` applies both patches to a copy of kimcoil in tmp_path:
``test_shield_loop_patch_is_caught`` (the check fails spiral_sym), and
``test_spacing_cut_patch_cuts_the_turn_space`` (the deck reads s = 1.8 um; drc itself is
signoff's).

3. Limits of the check
----------------------

- The hub is taken from the record. A record that states no hub while metal covers the centre
  is refused (exit 2). A recorded hub larger than the drawn metal hides any loop that fits
  inside it (``test_loop_inside_the_recorded_hub_is_not_judged``); one smaller than the drawn
  hub leaves a ring of hub metal and fails (``test_recorded_hub_smaller_than_drawn_fails``).
- The hub's metal on a layer is one node even if it is drawn in parts.
- Loops through the hub are judged on chords between strips; where a strip is wide and near
  the centre the hull test fails loops whose real path would pass the centre on one side.
- Cut clusters are found by distance alone (1.0 um); cuts farther apart make more edges and more
  cycles, judged the same way.
- Only the layers the record names are judged: a Metal2 loop over a record that names Metal1
  alone passes (``test_two_layer_c_listed_as_metal1_only_passes``).
- More than 16 independent loops are not enumerated: exit 1, "can't judge".
