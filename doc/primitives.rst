Release 2 primitives
====================

The VCO's primitives are built in parts (architecture sec. 7 order): the MIM tiler and an array
from it (secs. 1 to 4), then the cross-coupled pairs in their guard rings, sized by a schematic
run of the core (secs. 5 to 8), then the switches and the switched bank with its DNL row, then
the own rule script (doc/checks.rst sec. 7). The switches and the switched bank are secs. 9 to 11.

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
compared), pex PASS on Magic's extraction, the fault bank_unit_short caught by lvs. The whole
configuration, with the pairs and the switched bank, ends SIGNOFF PASS (sec. 11).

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
     - 220.46
     - 242.11
     - 198.81
   * - bit 3, fF (8 units)
     - 1755.6
     - 1928.8
     - 1582.5
   * - largest departure of a bit from 2^k x bit 0 (bit 2)
     - -0.52 %
     - -0.47 %
     - -0.57 %
   * - C to VSS, BP0 / BP3, fF
     - 139.43 / 173.74
     - the same
     - the same
   * - C to VSS, TP, fF
     - 29.172
     - the same
     - the same
   * - LSB, differential, ideal switch, fF (half of bit 0)
     - 110.23
     - 121.055
     - 99.405

The departures are Magic's wiring C between each top plate and its bit port, which does not scale
with the bit: 2.54, 3.62, 5.59 and 12.27 fF for bits 0 to 3 (the extracted netlist's C lines between
TP and BPk in build/extracted/capbank4_array.spice, ``make extract`` (``signoff extract``) in a
clean clone, 2026-12-26), against 2^k x 2.54 fF; the units alone, by the kit's model without
mismatch, are exactly binary.

Magic extracts capacitance only here (no wiring resistance), so no Q is printed; the bank's Q
is in sec. 11. A bottom port's C to VSS is about 134 fF of tracks and trunk, the same for every
bit (each bit's tracks run every channel's full width between VSS shield tracks), plus about
5 fF a unit: the fixed part does not scale with the bit. In the switched bank that part alone
put the DNL at 1.09 LSB; the bank's array therefore draws its tracks trimmed (sec. 10). Magic's
capacitances are plain numbers, so they do not move with the corner.

The first extraction of this array read 14.3 to 28.3 fF to VSS: the array then carried the
no-fill boxes (datatype 23 of every layer over the cell), and Magic's extraction under them
dropped about 125 fF a net. The tiler draws no such boxes now; the figures above are without
them.

Hand check (the project's rule for figures signoff does not re-simulate): one 12 x 12 um unit by
the kit's model, 217.92 fF, against the bench's C(TP, BP0) at tt, 220.46 fF (+1.17 %: Magic's
wiring C between the two nets, 2.54 fF in the extracted netlist's C lines);
tests/test_capbank_extracted.py holds the bench less those lines within 0.1 % of the hand figure
on the extracted array, and tests/test_measure_capbank.py within 1e-5 on one kit cap_cmim
(217.919993 fF).

5. The core sizing run
----------------------

The pairs are sized before their layout from a schematic run of the complementary core
(architecture sec. 9, "Sizing order"; not a sign-off): spiral_tank's pi from kimcoil, an ideal
differential capacitance at the band plan's two ends standing in for the bank, the kit's
sg13_lv_nmos and sg13_lv_pmos, a tail mirrored from IREF; tt, ss, ff at 1.1, 1.2 and 1.3 V.
doc/reports/core_sizing.rst holds every run (``python -m kimcoil.docs.core_sizing``,
2026-12-25), the margins, the headroom at 1.1 V and the topologies compared; design/core_sizing.toml
the chosen sizes. From that run, at every corner, supply and end of the band, with the margins
the run set: core current at most 3.02 mA (row 2: 4.0 mA; margin 3.4), swing at least 1.26 V p-p
(row 3: 0.8 V; margin 1.0), t90 at most 39.7 ns (row 4: 100 ns; margin 60). Headroom at 1.1 V
cannot be had with a current source: the two pairs take 1.025 to 1.056 V of the 1.1 V at the
bias point, so the NMOS tail runs up to 0.039 V below its saturation voltage there (a PMOS
source at the top fares no better, -0.045 V); a resistor tail misses row 3 at ss 1.1 V (0.750 V
p-p) and no tail misses row 2 (up to 6.3 mA). The NMOS tail is kept: it holds rows 2 to 4 with
margin everywhere, acting as a resistor tail at 1.1 V and limiting the current where it
saturates. The sizes:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - device
     - W, total (um)
     - L (um)
     - fingers
     - W a finger (um)
   * - NMOS pair, each device
     - 80
     - 0.13
     - 16
     - 5
   * - PMOS pair, each device
     - 160
     - 0.13
     - 32
     - 5
   * - tail (NMOS)
     - 320
     - 0.25
     - 32
     - 10
   * - mirror (NMOS, diode)
     - 32
     - 0.25
     - 4
     - 8

6. The pair generator
---------------------

::

    python -m kimcoil.layout.ccpair design/CELL.toml build     # build/gds/CELL.gds, build/geom/CELL.json

Drawn on the kit's device layers (Activ, GatPoly, Cont, Metal1; pSD and NWell for the PMOS), no
PCell called. One diffusion strip: the outer diffusion, a dummy gate, then units of two fingers
sharing their drain in the order (A B B A) repeated, a dummy gate, the outer diffusion; dummy
gates and outer diffusions on the source net. Device A: drain OUTP, gate OUTN; device B: drain
OUTN, gate OUTP. Each source and drain column carries a Metal1 strip down across three Metal2
buses (source, OUTP, OUTN), each gate a Metal1 riser up across two (OUTN, OUTP), Via1 on its own
bus only: every strip and riser has the same length and crossings whichever device it serves. A
Metal3 strap at each end joins a net's two buses (OUTP left, OUTN right), so the two nets carry
equal Metal1, Metal2 and Metal3 (tests/test_ccpair.py holds them within 0.5 %). The guard ring
(sec. 7) goes round everything; the PMOS pair's source bus is strapped to its ntap ring (VDD).

Design file (kimcoil.design.PAIR_SCHEMA): ``[mos] type`` (nmos, pmos), ``w_um`` (a finger;
Act.a at least), ``l_um`` (Gat.a at least), ``fingers`` (a device, a multiple of 4);
``[ring] width_um``, ``clearance_um``. A file that can't be drawn is refused with its field,
nothing written.

Cells (signoff/primitives.toml, 2026-12-25): drc, lvs (W and L compared; 3 devices each with the
dummies, ports in order) and pex (Magic, ``parasitics = "rc"``) pass:

.. list-table::
   :header-rows: 1
   :widths: 16 40 14 15 15

   * - cell
     - what
     - area (um^2)
     - wiring C (fF)
     - wiring R
   * - ccpair_n
     - NMOS pair, 2 x 16 fingers of 5 um, L 0.13 um, in a ptap ring (VSS); ports OUTP OUTN S VSS
     - 782.0
     - 82.7
     - 227 resistors
   * - ccpair_p
     - PMOS pair, 2 x 32 fingers of 5 um, L 0.13 um, in an ntap ring in NWell (VDD); ports OUTP
       OUTN VDD
     - 1331
     - 144.0
     - 364 resistors

signoff's lvs does not compare fingers; kimcoil.checks.fingers does, in ``make check-layout``
(doc/checks.rst sec. 6; signoff/pending ``brief:r2:cc-pair:fingers-in-lvs``, a tool row).

7. Guard rings
--------------

``kimcoil.layout.guardring.ring(box, kind, width_um, clearance_um=None)``: a closed rectangular
annulus round box (nm), ``ptap`` (Activ in pSD, a substrate tie) or ``ntap`` (Activ in NWell, no
pSD; the NWell fills the hole by default), Cont rows corner to corner on every side, Metal1 over
the Activ. Every value from the kit's rule file; the default clearance is the largest the rules
ask of the devices' Activ, GatPoly and pSD (0.33 um: pSD.c1 + pSD.j). The rings passed the kit's
DRC on ten test cells (doc/checks.rst sec. 5). kimcoil.checks.guard_ring judges them on every
built cell; tests/faults/guard_ring_removed.patch (ccpair_n without its ring) is caught by it in
``signoff run signoff/primitives.toml``.

8. The pairs characterised
--------------------------

benches/ccpair_n.sp and ccpair_p.sp on signoff's extraction (``signoff sim``), at the core's
bias point from the sizing run (tt, 1.2 V, the dc point without oscillation: outputs at
0.663 V, the NMOS sources at 0.110 V; ``python -m kimcoil.measure.ccpair bias``, the same at
every corner); post script ``python -m kimcoil.measure.ccpair``. doc/reports/pairs.rst holds
every figure (``python -m kimcoil.docs.pairs``, 2026-12-25). MA of each pair:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - ccpair_n, tt / ss / ff
     - ccpair_p, tt / ss / ff
     - from
   * - gm, mS
     - 12.334 / 9.5636 / 15.431
     - 11.885 / 8.1591 / 16.611
     - Re Y(OUTP, OUTN) at 1 MHz
   * - offset sigma over 20 samples at tt, mV
     - 1.475 (hand estimate 1.78)
     - 0.601 (hand estimate 0.762)
     - sample standard deviation; the hand estimate from the kit's mismatch parameters

The first layout (Metal2 buses 0.6 um wide) lost 18 % of the PMOS pair's gm to the source bus's
resistance in the extracted cell against one kit device at the same bias; with 2 um buses and
Via1 columns the loss is under 5 % (doc/reports/pairs.rst sec. 4). Hand check: gm/Id of MA
against one kit device's .op at the same terminal voltages, within 5 % (tests/test_measure_ccpair.py).

9. The bank sized on figures
----------------------------

A schematic study with the kit's models (doc/reports/bank_sizing.rst, ``python -m
kimcoil.docs.bank_sizing``, 2026-12-25; not a sign-off): each bit a slice TP -[2^k units]- BPk
-[switch]- BNk -[2^k units]- TN with its rppd to VSS, the pairs' extracted C, the tank spiral's
model, the array's extracted bottom-plate C; design/capbank4.toml [sizing] holds the choice:

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - item
     - size
     - figure (tt unless said)
   * - unit MIM, a half
     - 12.26 x 12.26 um
     - 227.4 fF by the kit's model
   * - unit switch (bit 0), sg13_lv_nmos
     - 9 fingers x 5 um, L 0.13 um; bit k 2^k units
     - Ron 13.81 ohm, switch Q 41.9 (ss 32.7, ff 51.9); off C 16.0 % of the bank's swing
   * - bias resistors, rppd to VSS
     - R_0 80.5 kohm (w 0.5 um, leff 158.18 um), R_k = R_0 / 2^k
     - loss at most 4.96 % of the tank's (ff, all off); tau 22.3 to 23.2 ns every bit
   * - fixed capacitance
     - 14 unit pairs, 1.59 pF differential
     - sized here; not drawn in capbank4 (signoff/pending ``brief:r2:switches:fixed-cap``)
   * - band, row 1
     - f_min 2.1423 / 2.0497 / 2.2474 GHz, f_max 2.7182 / 2.6218 / 2.8236 GHz (tt / ss / ff)
     - margins: f_min +16.1 MHz at ff, f_max +31.3 MHz at ss, with the 3 % L error and the bench's
       2 MHz counted; steps 26 to 52 MHz

The switch Q and the bias resistors' loss are schematic figures, without the layout's wiring (sec.
11 says what the drawn tracks, trunks and via cuts add). The bottom plates sit at VSS through the
resistors: an on switch sees Vgs = VDD with no level shift; the off nodes sit at 0 V, where the
junctions' C is largest (counted). They sit there only at dc: with the gate at 0 V they swing with
the tank about 0 V, so at the core sizing run's swing (1.26 to 2.73 V p-p differential,
doc/reports/core_sizing.rst sec. 4) an off bit's switch conducts on each negative half-cycle, and
the bank's C and Q then depend on the amplitude; the study's figures, like the bank's bench (sec.
11), are small-signal; no large-signal run of the bank is in this repository (signoff/pending
``brief:r2:switches:off-swing``). The study took the array's bottom-plate C to VSS from
capbank4_array's first extraction (14 to 28 fF, read under the no-fill boxes, sec. 4); the switched
bank's own extraction reads 19 to 78 fF (sec. 11). The study is to be run again on the bank's
extracted figures with the fixed capacitance (``brief:r2:switches:fixed-cap``).

10. The switches and the switched bank
--------------------------------------

::

    python -m kimcoil.layout.switch design/swbank4.toml build     # the switches alone
    python -m kimcoil.layout.bank design/capbank4.toml build      # the switched bank

swbank4 (kimcoil.layout.switch): bit k one row of 2^k x 9 fingers (kimcoil.layout.mos), columns
alternating BPk and BNk, gates on Bk; buses BPk, BNk under each row, Bk over it; rows centred on
one line, bit 0 at the bottom; one ptap ring round all, with a ptap strip between each two rows:
without the strips the middle of a wide row lay 24.98 um from a tie (kimcoil.checks.rules, LU.b
20 um); with them the farthest N+ is 7.99 um.

capbank4 (kimcoil.layout.bank): the tiler's array with its trunks at the axis (``[route] trunks``
= axis) and its tracks trimmed (``[route] tracks = "trimmed"``: a bit's track only in the channels
under rows holding its units, only as far as its farthest unit, its trunk only as high as its
highest track, no VSS shield tracks), the switches under it, the bias resistors (kimcoil.layout.rppd: the kit's rppd layers,
PolyRes body, GatPoly heads, SalBlock, EXTBlock, pSD; straight, one a bit and side, l = l0 / 2^k)
in columns beside the switches' ring, BPk left and BNk right, hanging to a Metal1 VSS bar joined to
the ring; the ring joined to the array's ptap strip. Each bit trunk runs on from its foot down to
its own bus (Via2 there only). Ports TP TN B0 B1 B2 B3 VSS. A first assembly copied the array's
no-fill boxes over the switches: Magic's extraction then made every finger a device of its own
and found no rppd (lvs failed). No cell draws them now.

Cells in signoff/primitives.toml, 2026-12-25: drc, lvs and pex pass on swbank4 (4 devices, 13
ports) and capbank4 (22 devices: 8 cap_cmim groups, 2 dummy groups, 4 switches, 8 rppd; 7 ports);
``make check-layout``: the guard ring, the rule script and the finger check pass on both.

11. The switched bank characterised, and the DNL row
----------------------------------------------------

benches/bank.sp on signoff's extraction of capbank4: the gates by dc sources, each of the 16 codes
an .op and two one-point .ac runs at 2.4 GHz (TP driven, then TN), Y_d of the bank across TP-TN for
a small differential signal, C = Im(Y_d) / omega, Q = Im(Y_d) / Re(Y_d); post script ``python -m
kimcoil.measure.bank``. doc/reports/bank.rst holds every code at tt, ss, ff and the 20 mismatch
samples (``python -m kimcoil.docs.bank``, 2026-12-25). C, Q and DNL are small-signal figures on
Magic's extraction without the wiring's resistance (capacitance only): Q holds the switches' channel
and the unit's model R, not the wiring's. The drawn tracks, trunks and via cuts put more resistance
in each bit's path from its units to its switch than the switch has, so the drawn bank's Q is far
below these figures, and the row bank_dnl below is met on this extraction only: with the wiring's
resistance extracted it is missed (signoff/pending ``brief:r2:switches:wiring-r`` holds the run and
its figures). At the tank's swing an off bit's switch conducts (sec. 9;
``brief:r2:switches:off-swing``).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - C code 0 / code 15, fF
     - 403.84 / 1729.9
     - 418.58 / 1898.4
     - 389.54 / 1561
   * - Q code 0 / code 15
     - 108.7 / 42.0
     - 120.9 / 32.75
     - 97.84 / 52.04
   * - C(15) / C(0), the bank alone
     - 4.284
     - 4.535
     - 4.007
   * - smallest step / LSB, fF
     - 79.81 / 88.4
     - 89.67 / 98.66
     - 69.96 / 78.1
   * - DNL, LSB (no mismatch)
     - 0.180
     - 0.169
     - 0.193

The row bank_dnl (primitives.limits.toml, at most 0.5 LSB in every one of 20 mismatch samples), on
the capacitance-only extraction: worst 0.187 LSB, sample 18, at the step from code 7 to 8; ``signoff
run signoff/primitives.toml``: spec PASS. With every bit's tracks at full width (capbank4_array's
wiring) the same bench read 1.09 LSB: a fixed ~130 fF on each bottom node shrinks the small bits'
steps against the large ones (to first order DNL = 2 C_fixed / C_unit at the step from 7 to 8); with
the tracks trimmed the bottom nodes read 18.7, 26.0, 38.8 and 77.6 fF to VSS (bits 0 to 3), about 10
fF fixed and 8.4 fF a unit. The C ratio with the fixed capacitance and the rest of the tank counted,
against the band, is the sizing study's (sec. 9) until the study runs again on these figures.

Hand check: code 15's C from the extracted netlist's elements (the kit's cap_cmim model and one
switch finger's on-resistance from its .op) against the bench, -0.02 % in C and -1.25 % in Q
(doc/reports/bank.rst sec. 5; tests/test_measure_bank.py, 2 % and 5 % bounds). The bench's own
error: C and DNL unchanged at reltol 1e-6 against 1e-3; the two single-ended drives agree to
1e-12 fF.

The fault bank_unit_short (one unit of bit 2 with TP tied to BP2) is caught twice in
``signoff run signoff/primitives.toml``: by lvs on capbank4_array and capbank4, and by the
bank_dnl row on capbank4.

