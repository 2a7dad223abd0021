# kimcoil

RF layout primitives for IHP SG13G2, in Python (klayout.db, numpy, scipy, scikit-rf, jinja2):
spiral inductors on TopMetal2 over patterned ground shields, with the kit deck's recognition
layers and a model of their own, and a 2.4 GHz complementary LC VCO built from them and
signed off. Product teams call it instead of hand-drawing spirals, shields and MIM banks and
guessing the inductance. The plan is the project's architecture; the technical basis is the
thesis *Study and design of monolithic inductors for radio-frequency integrated circuits on
silicon* (magister thesis, 2006; in French). There is no field solver of the whole coil here:
the spiral model is kimcoil's own lumped pi, from the kit's stack, with its Rs and its shunt
taken from 2-D solves of cross-sections.

## Commands

| command | does |
|---|---|
| `make` | the main job: builds every layout (build/gds: the spirals and the MIM arrays), geometry record (build/geom), schematic netlist (build/cells), pi model (build/models: CELL_pi.spice and series_library.spice) and extracted netlist (build/extracted) from source, in a venv (.venv) it makes from PyPI |
| `python -m kimcoil.layout.ccpair design/CELL.toml build` | draws a cross-coupled MOS pair (common centroid, dummies, in its guard ring) from its design file (doc/primitives.rst sec. 6) |
| `python -m kimcoil.layout.bank design/CELL.toml build` | draws the switched bank: a tiler array, its switches and bias resistors (doc/primitives.rst sec. 10); `python -m kimcoil.layout.switch` the switches alone |
| `python -m kimcoil.layout.mim design/CELL.toml build` | draws a binary-weighted cap_cmim array from its design file: unit, bits, rows and columns, one half or two mirrored, dummies and routing (doc/primitives.rst) |
| `python -m kimcoil.optimise --shape symmetric --l-nh 1.75 --f-ghz 2.4 --shield design/CELL.toml` | writes the design file of the spiral of most Q at that frequency for that inductance (kimcoil's pi model; with or without the centre tap, the better by Q; doc/spirals.rst, section 11); `make` builds it once CELL is in the Makefile's CELLS with its schematic |
| `make check` | every test: the build above (with each spiral cell's own extraction and the MIM arrays' Magic extraction, build/extracted), pytest, `make check-layout`, the open rows of signoff/pending, and `signoff run` whole on signoff/spirals.toml and signoff/primitives.toml; fails when either fails |

`.ci/run` installs what these use and runs `make check`; it works with an empty HOME.
`make tables` regenerates the committed cross-section tables (kimcoil/data: xsection.npz by
kimcoil.tables for Rs, shunt.npz by kimcoil.shunt_table for the shunt; a few minutes on all
cores): kimcoil's model reads them where they hold the point and refuses a table whose ITF,
solver or grid changed; `python -m kimcoil.model ... --direct` solves every cross-section instead.
`make docs` regenerates the committed reports (doc/reports/); `make check` fails when one is stale.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`): it judges what kimcoil built (DRC, LVS, extraction, the specification's rows over corners) against the locked limits in signoff/*.limits.toml. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands on signoff/pending, and is not signed off.
- the kit ihp-sg13g2 under `$PDK_ROOT` (its ITF, KLayout decks, xschem symbols), xschem, KLayout's Python module (installed into the venv), Python 3.11 or later.

## Cells

Signed off by `signoff run signoff/spirals.toml` in `make check` (clean clone, 2026-12-25):
SIGNOFF PASS (drc, lvs, pex on kimcoil's own extraction, spec at tt, ss, ff, faults).

| cell | what | design file | self-resonance, worst (ss) | Q at 2.4 GHz, tt / ss (stretch, at least 10) |
|---|---|---|---|---|
| spiral_tank | the VCO's tank, chosen by the optimiser on kimcoil's form (doc/reports/optimiser.rst, secs. 6 and 6.1): symmetric octagonal spiral without a centre tap, 2 turns, d_out 292.1 um, w 24.82 um, s 2.02 um, TopMetal2 with a TopMetal1 crossing, over a Metal1 patterned ground shield; kit device `inductor` (the deck's reading of `inductor2`) | design/spiral_tank.toml (written by `python -m kimcoil.optimise`) | 11.71 GHz | 17.33 / 12.07: met at every corner |
| spiral_sym | symmetric centre-tapped octagonal spiral, 3 turns, d_out 205.62 um, w 16 um, s 2 um, centre tap through a Metal5 underpass, over a Metal1 patterned ground shield (the first tank, chosen on thesis eq. 2-12); kit device `inductor3` | design/spiral_sym.toml | no bench (no row names it) | - |
| spiral_sym3 | symmetric, 3 turns, d_out 200 um, w 8 um, s 2 um, centre tap through a Metal5 underpass; kit device `inductor3` | design/spiral_sym3.toml | no bench (no row names it) | - |
| spiral_sq | square spiral, 2 turns, d_out 200 um, w 8 um, s 2 um, TopMetal1 underpass, over a square Metal1 shield; kit device `inductor` | design/spiral_sq.toml | 15.42 GHz | 9.02 / 6.03, missed (met at ff) |
| spiral_oct | octagonal spiral, 3 turns, d_out 200 um, w 8 um, s 2 um, TopMetal1 underpass, over an octagonal Metal1 shield; kit device `inductor` | design/spiral_oct.toml | 12.45 GHz | 11.40 / 7.76: met at tt and ff, missed at ss |

Figures from `signoff run signoff/spirals.toml` (build/signoff/spirals/spec/values.csv, 2026-12-25).
The ss corner takes the sheet resistance at the process specification's maximum (TopMetal2 +32 %).
In the extracted netlists the pi's Cs, Cox and Csub stay at their typical values at ss and ff
(signoff's pex reads only plain numbers; signoff/pending `brief:r1:cap-corner-extracted`).

Release 2, the VCO's primitives, in signoff/primitives.toml: `make check` runs `signoff run
signoff/primitives.toml`: SIGNOFF PASS (drc, lvs, pex on the five cells, the bank's DNL row over
20 mismatch samples, the faults bank_unit_short and guard_ring_removed; doc/primitives.rst).

| cell | what | design file | figures (doc/reports/capbank4_array.rst, `signoff sim`, tt / ss / ff) |
|---|---|---|---|
| capbank4_array | the bank's MIM array alone, no switches: 4 binary bits, 15 active cap_cmim units of 12 x 12 um a half in a 3 x 5 common-centroid placement, a ring of 20 dummies a half, two halves mirrored, bottom plates routed to BP0..BP3 / BN0..BN3 and top plates to TP / TN (kimcoil.layout.mim) | design/capbank4_array.toml | bit 0 220.46 / 242.11 / 198.81 fF, each bit within 0.6 % of 2^k x bit 0; C to VSS 139.4 (BP0) to 173.7 fF (BP3) |
| ccpair_n | the VCO's NMOS cross-coupled pair: 2 devices of 16 fingers x 5 um, L 0.13 um, common centroid (A B B A) with dummy fingers at both ends, gates and drains cross-wired alike, in a ptap guard ring (kimcoil.layout.ccpair, kimcoil.layout.guardring) | design/ccpair_n.toml (sizes from the core sizing run, doc/reports/core_sizing.rst) | gm of one device 12.3 / 9.56 / 15.4 mS at the core's bias; offset sigma 1.48 mV over 20 mismatch samples at tt (doc/reports/pairs.rst) |
| ccpair_p | the PMOS pair: 2 devices of 32 fingers x 5 um, L 0.13 um, in an ntap guard ring in NWell, sources on VDD | design/ccpair_p.toml | gm 11.9 / 8.16 / 16.6 mS; offset sigma 0.60 mV (doc/reports/pairs.rst) |
| swbank4 | the bank's switches alone: bit k one sg13_lv_nmos of 2^k unit switches (9 fingers x 5 um, L 0.13 um), in a ptap ring with tie strips between the rows (kimcoil.layout.switch) | design/swbank4.toml | - |
| capbank4 | the switched bank: capbank4's array (unit 12.26 um, trunks at the axis, tracks trimmed), the switches, rppd bias resistors to VSS (R_k = R_0 / 2^k, R_0 80.5 kohm), ports TP TN B0..B3 VSS (kimcoil.layout.bank) | design/capbank4.toml (sizes from doc/reports/bank_sizing.rst) | small signal, on signoff's extraction without the wiring's resistance: C code 0 / 15 403.8 / 1729.9 fF, Q 108.7 / 42.0 at tt; DNL worst 0.187 LSB over 20 mismatch samples (row bank_dnl, at most 0.5: met on that extraction; doc/reports/bank.rst). The drawn tracks, trunks and via cuts put more resistance in each bit's path than its switch has, so the drawn bank's Q is far below these, and with the wiring's resistance extracted the DNL row is missed (signoff/pending `brief:r2:switches:wiring-r`); at the tank's swing an off bit's switch conducts on each negative half-cycle (`brief:r2:switches:off-swing`; doc/primitives.rst secs. 9, 11) |

`make check-layout` judges every spiral's drawing inside the IND marker for a closed loop of
conductor other than the spiral, on one layer or through cuts, enclosing more than 1 um^2
(kimcoil.checks.shield_loop), every cell's transistors for a whole guard ring of their tap
(kimcoil.checks.guard_ring), every cell against the kit's LU.b and wide-line space rules measured
apart from the kit's deck (kimcoil.checks.rules), and each pair's fingers, W and L against its
schematic (kimcoil.checks.fingers); doc/checks.rst.

## Model

kimcoil's own pi model (thesis ch. 2; no field solver of the whole coil): Ls by Greenhouse's segment sum on the
drawn centre lines; Rs(f, T) from 2-D current solves of each segment's cross-section with its
neighbours (kimcoil.xsection: skin, edge crowding, proximity) as an R-L ladder per layer, plus
the via cuts of the path, TC1 per layer and the corners' sheet resistance from the SG13G2
Process Specification; Cs from the crossings and the turn-to-turn pairs, whose coupling, and
Cox with its fringe, Csub and Rsub come from 2-D solves of the cross-section on the kit's
dielectric stack over the lossy silicon (kimcoil.fd2d, kimcoil.shunt: the turns as rings, one
complex solve at 2.4 GHz, the substrate returning to a tie ring at the cell's outline). The
thesis's eq. 2-12 (one skin layer) and eq. 2-14 to 2-16 (plate and effective depth) stay
selectable (`--rs-form eq2-12`, `--shunt-form eq2-14`) and are printed beside them in every report. The netlists are plain
R, L and C: valid in .op, .tran, .ac, .sp and .noise.

spiral_tank over its shield, from doc/reports/model.rst (`make docs`, ngspice-45 .ac, 27 C):

| Ls (DC) | L at 2.4 GHz | Rs at 2.4 GHz | Q at 2.4 GHz | self-resonance |
|---|---|---|---|---|
| 1.500 nH | 1.449 nH | 1.16 ohm (eq. 2-12: 1.54) | 17.34 (eq. 2-12 with eq. 2-14 to 2-16: 13.94); 15.01 at 85 C; 11.97 at ss | 11.8 GHz (13.0 with the shunt of eq. 2-14 to 2-16) |

Against silicon (doc/reports/silicon.rst, `make docs`): the kit vendor's measured 2-turn octagon
L3 2n0 (tests/fixtures/ihp-inductor-l3-2n0), drawn by kimcoil's generator
(tests/cases/silicon/l3_2n0.toml); the bars and their misses are in that report and on
signoff/pending (`brief:r1:extraction:silicon-*`).

`python -m kimcoil.model build/geom/CELL.json --s2p CELL.s2p` writes the pi's two-port S at
50 ohm, 0.1 to 20 GHz, as Touchstone (scikit-rf), so a user's own simulator reads the same
figures (`--corner ss|ff`, `--temp`, `--rs-form`, `--no-shield`).

The optimiser (kimcoil.optimise, doc/reports/optimiser.rst) chose spiral_tank on kimcoil's form:
tank L 1.5 nH from the band plan's margins, then the symmetric spiral of best Q at 2.4 GHz over
its shield, searched with its centre tap and without (the untapped one wins: Q 17.344 against
17.309), w up to the kit's Slt.c (30 um). A product team gets a spiral from its inductance and
frequency with one command, which writes the design file (doc/spirals.rst, section 11):

    python -m kimcoil.optimise --shape symmetric --l-nh 1.75 --f-ghz 2.4 --shield design/CELL.toml

## Layout

    design/      CELL.toml, one parameter set per cell
    kimcoil/     stack (kit ITF), geometry (45-degree spiral paths: symmetric, square, octagonal),
                 formulas (Greenhouse, modified Wheeler, current sheet, Neumann), model (pi elements,
                 Touchstone), xsection (2-D cross-section current solve, R-L ladders),
                 netlist (pi subcircuits, series library; templates/), extract (ngspice .ac/.sp, raw
                 reader, S to Y, thesis equations, sweep fit), docs/ (report generators),
                 layout/ (spiral: the entry; cell: what every cell shares; symmetric; two_port; shield, deck reading, layers;
                 mim: the cap_cmim tiler; ccpair: the cross-coupled pairs; guardring; mos: a row of
                 MOS fingers; switch; rppd; bank: the switched bank), checks/ (shield_loop,
                 guard_ring, fingers, rules), kit (the kit's rule file), measure/ (bench post scripts)
    cells/       xschem schematics and symbols
    signoff/     configurations, locked limits, pending
    tests/       pytest; tests/cases/ own inputs; tests/fixtures/ files from elsewhere (measured silicon)
    doc/         design_review.rst: the design-review findings table; spirals.rst: the spiral user guide (design file, drawing, centre tap, what the kit deck reads);
                 thesis-errata.rst: the thesis equations kimcoil corrects; reports/formulas.rst: the three
                 inductance formulas on 531 spirals (generated); reports/model.rst: spiral_tank's pi
                 elements, Q and self-resonance, and the thesis equations' bias (generated);
                 reports/optimiser.rst: the thesis's s, w and N studies on the kit stack, the tank's
                 choice, speed (generated); reports/silicon.rst: the model against the kit vendor's
                 measured inductor (generated); checks.rst: the shield-loop check; primitives.rst: the MIM
                 tiler's, the pairs' and the rings' user guide; reports/capbank4_array.rst: the array at
                 three corners; reports/core_sizing.rst: the core's schematic sizing run;
                 reports/pairs.rst: the pairs characterised; reports/bank_sizing.rst: the bank
                 sized on figures; reports/bank.rst: the switched bank and its DNL (generated)

Documents in doc/ are reStructuredText.
