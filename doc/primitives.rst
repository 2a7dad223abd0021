Release 2 primitives: the MIM tiler
===================================

The VCO's switched capacitor bank is built in parts (architecture sec. 7 order): the MIM tiler
and an array from it (this page), then the cross-coupled pairs in their guard rings, then the
switches and the switched bank with its DNL row, then the own rule script. Only the tiler and
the array capbank4_array exist today; the rest stand on signoff/pending (``brief:r2:*``,
``primitives:spec:bank_dnl``).

1. The tiler
------------

::

    python -m kimcoil.layout.mim design/CELL.toml build     # build/gds/CELL.gds, build/geom/CELL.json

``make`` builds every array of the Makefile's ``ARRAYS`` this way. The array is compiled from
the design file; no kit PCell is copied or called.

The unit, one cap_cmim drawn by kimcoil:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - layer
     - drawn
   * - MIM (36/0)
     - w x l, the capacitor (the kit's LVS reads w and l from it)
   * - Metal5
     - bottom plate (MINUS), MIM.c around the MIM
   * - Vmim (129/0)
     - TV1.a cuts on a 1.26 um pitch, MIM.d inside the MIM (the count and centring the kit's
       cmim PCell uses)
   * - TopMetal1
     - top plate (PLUS) over the cuts by TV1.d

C by the kit's model (capacitors_mod.lib, cmim_core; cornerCAP.lib): cap_carea 1.5 fF/um^2 of
w x l (x0.9 at bcs, x1.1 at wcs) plus CJSW 0.04 fF/um of perimeter, not scaled by the corner. The
kit has no parameter named cap_cperi; the perimeter term is the model's CJSW.

The design file (design/CELL.toml; kimcoil.design.MIM_SCHEMA), every field required:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - field
     - meaning
   * - ``[unit] w_um, l_um``
     - the MIM, um on the 0.01 um step; refused under MIM.a (1.14 um a side), under MIM.f
       (1.3 um^2) or over MIM.g (5625 um^2), the three read from the kit's rule file
       (kimcoil.kit), and where the top plate is narrower than TM1.a
   * - ``[array] bits``
     - binary bits, at least 1: bit k holds 2^k units, 2^bits - 1 in all
   * - ``[array] rows, cols``
     - active places (the ring of dummies not counted), at least 2^bits - 1; places left over
       hold inner dummies
   * - ``[array] halves``
     - 1 (ports T, B0 .., VSS) or 2: differential, the second half mirrored about x = 0
       (ports TP, TN, BP0 .., BN0 .., VSS)
   * - ``[route] gap_um``
     - Metal5 plate to plate; refused under Mn.f (0.6 um beside plates over 10 um) or where the
       row's top-plate stripe would lie under TM1.b from the dummy beside it
   * - ``[route] stub_um``
     - each unit's Metal5 stub, down across its channel
   * - ``[route] track_um, track_space_um``
     - the channels' Metal4 tracks and the Metal3 trunks; the space not under Mn.e
   * - ``[route] trunk_um``
     - the TopMetal2 top-plate trunk over the centre column
   * - ``[route] axis_um``
     - between the two halves' Metal5
   * - ``[tap] width_um, gap_um``
     - the ptap strip (VSS) under the trunks' feet

A file that can't be drawn is refused with its path and field, and nothing is written
(tests/test_mim.py).

Placement (kimcoil.layout.mim.place). Bit 0 takes the centre place; every other place is paired
with its mirror through the centre, so each bit's centroid is the array's centre. The pairs
nearest the centre (physical distance at the drawn pitch) are active and are dealt to the bits
by largest remaining share, ties to the higher bit, which spreads each bit over the radii. When
rows x cols is even there is no centre place; bit 0 then sits half a pitch off, and the tiler
refuses the file where that is more than one unit pitch (the lesser of the two pitches): at
capbank4_array's pitch, 14 x 29 um, any even row count. A complete ring of dummies surrounds
the active places: (rows + 2) x (cols + 2) units a half.

Wiring, the same for every unit:

- Bottom plates. Below each row a channel of Metal4 tracks, VSS, bit bits-1, VSS, ..., bit 0,
  VSS: each bit's track has VSS on both sides. Every unit's Metal5 stub crosses the whole
  channel and lands by Via4 on its own bit's track only (dummies on the top VSS track). All
  tracks of every channel run the half's full width to one Metal3 trunk each beyond the outer
  dummy column; all trunks are one length. Each bit's shared wiring is thus the same as every
  other bit's (capbank4_array: 565.0 um of track and 132.8 um of trunk a bit), and each unit's
  stub is the same (14.8 um).
- Top plates. One TopMetal1 stripe a row over the active units, ending at the end units' Metal5
  edge, so an end unit's plate is covered as an inner one's; a TopMetal2 trunk over the centre
  column joins the stripes by TopVia2 and carries the half's port at its top.
- Dummies. Both plates on VSS: a TopMetal1 tab from the top plate down to a TopVia1 on the
  unit's own stub, 1.6 um from the MIM.
- VSS. The VSS trunks run down into a ptap strip (Activ, pSD, Cont, Metal1) under the cell by
  Via2, Metal2 and Via1. No PWell block is drawn: over it the kit's Magic tech would read each
  unit as cap_rfcmim.

The record build/geom/CELL.json holds the unit (w, l, C at typ, Vmim count, pitch), the
placement of one half, each bit's units, centroid and wiring lengths, the stub length, the ports
and the size.

2. capbank4_array
-----------------

The VCO bank's array alone, without switches: design/capbank4_array.toml, 4 bits, 3 x 5 active
places (15 units a half, no inner dummy), 20 dummies a half, two halves, 232.4 x 152.2 um. The
schematic cells/capbank4_array.sch is drawn apart from the layout with the kit's cap_cmim symbol
(top plate on pin c0, PLUS): one device a bit and half with m = 2^k, and the dummies with both
plates on VSS.

The unit from the band plan as it stands (architecture sec. 9), a first figure: the bank's final
unit and its fixed capacitance are sized after the pairs and switches are drawn (sec. 7 order;
design review R17), at the cost of a design-file edit and a rebuild.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - quantity
     - value
     - from
   * - tank L at 2.4 GHz
     - 1.449 nH
     - spiral_tank, doc/reports/model.rst
   * - design band at tt
     - 2.145 to 2.715 GHz
     - architecture sec. 9
   * - C of the tank, differential, at the band edges
     - 3.799 to 2.372 pF
     - 1 / ((2 pi f)^2 L)
   * - swing
     - 1.427 pF
     - difference
   * - the bank's swing, switch-off C counted (about 13 % of it)
     - 1.640 pF
     - 1.427 / 0.87 (architecture sec. 9)
   * - LSB, differential (15 LSB)
     - 109.3 fF
     - 1.640 pF / 15
   * - unit (two half-units in series)
     - 218.7 fF
     - 2 x LSB
   * - drawn unit 12 x 12 um
     - 217.92 fF at typ
     - kit model, sec. 1

Placement of one half, top row first, the trunk side on the left (record of ``make``; D a dummy):

::

    D  D  D  D  D  D  D
    D  3  3  1  3  2  D
    D  2  3  0  3  2  D
    D  2  3  1  3  3  D
    D  D  D  D  D  D  D

Sign-off (``signoff run signoff/primitives.toml``, 2026-12-25): drc PASS (the kit's deck, no
violation), lvs PASS (10 devices and 11 ports match: four bits and the dummies a half, w and l
compared), pex PASS on Magic's extraction (wiring 199.6 fF), the fault bank_unit_short caught by
lvs; the run ends SIGNOFF OPEN, the one failure being the bank's DNL row, which needs the
switched bank (``primitives:spec:bank_dnl``).

3. The fault that guards it
---------------------------

tests/faults/bank_unit_short.patch, a deliberate test bug applied by signoff to a copy: it gives
the P half's first unit of bit 2 the dummies' tie, shorting TP to BP2. signoff's lvs must fail
([[fault]] in signoff/primitives.toml). Bit 2 because in the switched bank such a short makes
code 7 read 11 LSB against code 8's 8, a non-monotonic bank; a short in the top bit stays
monotonic. Its entries for the bank's DNL row and the VCO's monotonic row come with those parts.

4. Characterisation
-------------------

benches/capbank4_array.sp: the nodal admittance of the extracted array at 2.4 GHz, one .ac point
a driven port with every other port at ac ground; the post script ``python -m
kimcoil.measure.capbank`` prints each bit's C (between the half's top port and the bit's port)
and each port's C to VSS, fF. It runs under ``signoff sim signoff/primitives.toml capbank4_array
--corner C``; no row of the specification names the array, so ``signoff run`` does not run it.
doc/reports/capbank4_array.rst holds the three corners (``make docs``, ``python -m
kimcoil.docs.capbank``; tests/test_capbank_report.py holds it current). From that report
(2026-12-25):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure, P half (N the same)
     - tt, 27 C, cap typ
     - ss, 85 C, cap wcs
     - ff, -40 C, cap bcs
   * - bit 0, fF
     - 218.6
     - 240.25
     - 196.95
   * - bit 3, fF (8 units)
     - 1748.1
     - 1921.3
     - 1574.9
   * - largest departure of a bit from 2^k x bit 0
     - -0.04 %
     - -0.04 %
     - -0.04 %
   * - C to VSS, BP0 / BP3, fF
     - 14.317 / 28.305
     - the same
     - the same
   * - C to VSS, TP, fF
     - 1.427
     - the same
     - the same
   * - LSB, differential, ideal switch, fF
     - 109.3
     - 120.1
     - 98.47

Magic extracts capacitance only here (no wiring resistance), so no Q is printed; the bank's Q
comes with its switches. A bottom port's C to VSS is about 12.3 fF of tracks and trunk, the same
for every bit, plus about 2 fF a unit: the fixed part does not scale with the bit; it is part
of what the switched bank's DNL row measures once that bank and its bench are built. Magic's capacitances are plain numbers, so they do not
move with the corner.

Hand check (the project's rule for figures signoff does not re-simulate): one 12 x 12 um unit by
the kit's model, 217.92 fF, against the bench's C(TP, BP0) at tt, 218.60 fF (+0.31 %, Magic's
wiring between the two nets); tests/test_capbank_extracted.py holds it within 1 % on the
extracted array, and tests/test_measure_capbank.py within 1e-5 on one kit cap_cmim
(217.919993 fF).
