# Review table: the design-review findings and what answers each

The design review of the architecture (one round, findings R1 to R14) and a second review of
the plan (cases 1 to 4, read from the plan and the specification, nothing simulated by the
reviewers). For each: the test or run that answers it now, or the issue that will. A row
answered only in part says which part is open; every open part stands in signoff/pending.

## Design review, R1 to R14

| # | finding, in short | answered by | state |
|---|---|---|---|
| R1 | own extraction: keep the kit device line, series branch in one `.subckt inductor` / `inductor3` picking elements by (w, s, d, nr_r), Cs, Cox, Csub, Rsub as plain lines | issue 3 (netlister: distinct tuples, duplicate fails, unknown tuple an ngspice error); issue 4 (kimcoil.extract named as each cell's `extracted`) | open: `spirals:pex:spiral_sym` |
| R2 | inductor3 pins LA LC LB B, no m= | tests/test_schematic.py (netlisted device on LA LC LB VSS in that order, no `m=`); tests/test_geometry.py (the deck orders the drawn terminals LA, LC, LB); signoff lvs of spiral_sym; issue 4 adds the .ac check of Ls between LA and LB against the model | in part: the .ac check is issue 4's |
| R3 | the deck's w, s, d, nr_r are not the geometry's; ports LA left, LC between, LB right, none touching a side edge of the core's box | kimcoil.layout.deck reads them as the kit deck does; tests/test_deck.py: open one-turn square (w 5, s 5, d 55, nr_r 1), lead at the core's corner (d 0, refused), spiral_sym (d = 200 - 2 s - 4 w); tests/test_schematic.py holds the schematic to build/geom/spiral_sym.json; signoff lvs PASS on spiral_sym (run below) | answered for spiral_sym; the square and octagonal cells are issue 4's |
| R4 | Rs without a temperature term | issue 3 (Rs at 85 C by hand against the netlist's .ac) | open: `brief:r1:netlister` |
| R5 | a `hertz` resistor is noiseless unless noisy=1 | issue 3 (pi .noise against 4kT Re(Z) at 2.4 GHz) | open: `brief:r1:netlister` |
| R6 | shield-loop check on the shield net fails clean cells | issue 4 (kimcoil.checks.shield_loop, pass and fail cases); now: tests/test_geometry.py holds the spiral_sym shield to one piece with no hole (no closed path of Metal1) | open: `brief:r2:shield-loop-check` |
| R7 | start-up t90 on a dead, slow or kicked core | the VCO issue (post-script tests: dead, slow, large kick) | open: `vco:*` |
| R8 | a top-bit short stays monotonic | Release 2 and 3 (three [[fault]] entries) | open: `brief:fault:bank-unit-short` |
| R9 | band plan ignores the cap corners; SRF bound | spirals.limits.toml carries 5.5 GHz; bench sym in issue 4; tune bench at all corners in the VCO issue | open: `spirals:spec:*_srf`, `vco:*` |
| R10 | CI time of the VCO benches | a timed tune run on the first extracted core (VCO issue) | open: `vco:*` |
| R11 | phase-noise bench at the integrator's error | pn bench at tt at two scales (VCO issue) | open: `brief:r3:pn-sizing` |
| R12 | the ITF embeds each conductor at the bottom of the dielectric above it: TopMetal1 to TopMetal2 is 2.8 um | tests/test_stack.py: gap 2.8 um both ways; TopMetal2 to substrate 3.18 aF/um^2 against the hand sum of t/er; TopMetal1 to TopMetal2 eps0 4.1 / 2.8 um | answered |
| R13 | thesis eq. 3-28 to 3-31 normalised to Z0, sign of 3-18/3-19, results at full precision | issue 3 (scikit-rf cross-check; 2 % extraction on a shielded spiral) | open: `brief:r1:skrf-crosscheck`, `brief:r1:extraction` |
| R14 | pushing as a secant hides a knee | push bench post script with a knee (VCO issue) | open: `vco:*`, `vco:spec:pushing` |

## Second review, cases 1 to 4

Each case held for the plan as read; none of the parts it concerns is built yet, so none could
be simulated here. The rule each sets is written into the pending row of the part, which
stays open until the part is built and the case is a row of its own configuration.

| case | what fails, in short | rule for the part | state |
|---|---|---|---|
| 1 | the push bench inherits the tune bench's 2 MHz error: two readings 2 MHz off in opposite senses move a 50 mV slope by 80 MHz/V, more than the 60 MHz/V bound, so a 100 MHz/V knee can read 20 | each push frequency read to 0.15 MHz or better (6 MHz/V over 50 mV), settled until successive windows agree, the reading tested on a known slope; budget re-timed | not built: `vco:spec:pushing` |
| 2 | the symmetric spiral's turn-to-turn sidewall capacitance is in neither Cs (crossings only) nor Magic's part (spiral metal removed) | Cs adds each adjacent pair's sidewall and fringe capacitance weighted by the square of its voltage difference under differential drive; one symmetric spiral checked by hand | not built: `vco:spec:f_max`, `brief:r1:netlister`. Hand figure for spiral_sym as drawn (2 turns, s 2 um, TopMetal2 3.0 um thick, eps_r 4.1 from the ITF): facing length about 577 um, parallel-plate sidewall 0.0545 fF/um, 31 fF; facing halves differ by about half the tank voltage, weight 1/4: about 8 fF across LA-LB before fringe, about 0.3 % of a 2.9 pF tank at 2.4 GHz with 1.5 nH, about 3.5 MHz. Smaller than the case's 3-turn example (27 fF, 36 MHz) but not zero |
| 3 | the wiring from the spiral to the pair and bank is an ideal short in the extracted core: about 0.11 nH on 3.9 nH moves f by 1.4 % | vco_core's inductor definition carries the drawn tank wiring's segments in the segment sum and series resistance | not built: `vco:spec:f_max` |
| 4 | pushing is bounded at the worst code but measured at codes 0 and 15 only | at each corner, all 16 codes over the five supplies; the largest slope reported; budget re-timed | not built: `vco:spec:pushing` |

## Runs cited

| run | what it showed |
|---|---|
| `signoff run signoff/spirals.toml` (make check), 2026-12-25 | spiral_sym: drc PASS (no violation), lvs PASS (1 device and 4 ports match, inductor3 read by the kit's KLayout deck), pex open (Magic can't extract the inductor3: own extraction pending), spec open (no benches yet); verdict SIGNOFF OPEN |
| `python -m kimcoil.layout.spiral design/spiral_sym.toml build` (make) | deck reading of spiral_sym: w 7.99, s 2.0, d 164.04, nr_r 2 (w is 7.99 on the 45-degree sides, rounded to the 5 nm grid) |
