Design-review findings and what covers each
============================================

Two reviews of the plan (architecture and the locked limits in signoff/\*.limits.toml):
the design review, findings R1 to R19, and a second review, cases 1 to 4, read from the plan
and the specification with nothing simulated. Each row names the test or run that covers it
today, or the part not built yet and the signoff/pending row that holds it open. Figures in
the "failing case" column are the reviews' hand estimates, or the probe of architecture
sec. 5 where a probe is named; none is a run of this repository.

Cells: spiral_tank (the tank: symmetric, 2 turns, w 24.82 um, no centre tap, chosen by the optimiser on
kimcoil's form), spiral_sym (symmetric, centre-tapped, 3 turns, w 16 um: the first tank, chosen on
thesis eq. 2-12) and spiral_sym3 (3 turns, w 8 um), spiral_sq (square, 2 turns) and spiral_oct
(octagonal, 3 turns) pass signoff's drc, lvs, pex on kimcoil's own extraction (R1) and spec (run
below). Release 2's cells (doc/primitives.rst): capbank4_array (the bank's MIM array alone),
ccpair_n and ccpair_p (the pairs in their guard rings), swbank4 (the switches alone) and capbank4
(the switched bank) pass drc, lvs, pex, the bank's DNL row (on an extraction without the wiring's
resistance) and the faults in signoff/primitives.toml (SIGNOFF PASS).

| Severity: **high**, a row passes that should fail, or a cell can't be signed off; **medium**, a figure is off but the verdict holds;
| **low**, a trap for later work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - \#
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - Own extraction as a per-cell ``CELL_pi`` subcircuit fails "must match the schematic" and
       holds under half of Magic's capacitance; one include definition gives the oct bench the
       square's elements.
     - high: pex of every spiral cell fails, or a bench reads another cell's elements.
     - Kit device line kept; series branch (Ls, Rs) in one ``.subckt inductor`` /
       ``inductor3`` picking elements by (w, s, d, nr_r), unknown tuple an error; Cs, Cox,
       Csub, Rsub as plain C and R lines (architecture sec. 8).
     - kimcoil.netlist.series_library, ``tests/test_netlist.py``:
       ``test_each_cell_gets_its_own_elements`` (three cells, each one's Ls back within 1 %),
       ``test_duplicate_tuple_fails_the_build``, ``test_unknown_tuple_is_an_ngspice_error``
       (exit 1, never a default). Own extraction, kimcoil.pex (``make extract``): the kit
       device line, the pi's shunt C and R lines, Magic's capacitance of the cell without its
       spiral (``signoff extract`` on the helper signoff/spirals_rest.toml); the series library
       in spirals.toml's [spice] include. ``signoff run signoff/spirals.toml``: pex passes for
       every cell (run below); ``tests/test_pex.py``: ``test_device_line_of_the_schematic_unchanged``,
       ``test_stripped_copy_keeps_the_tap_and_holds_no_path``, ``test_port_stubs_and_pins_kept``.
   * - R2
     - A subcircuit written LA LB LC puts OUTN on the centre tap: the tank sees Ls/2, f rises
       about 1.41x, and LVS can't see it.
     - high: the tank rows read Ls/2 while LVS passes.
     - Pins in the kit symbol's order, inductor3 LA LC LB B, no ``m=`` (architecture sec. 8).
     - ``tests/test_schematic.py``: ``test_device_is_inductor3_la_lc_lb_vss``,
       ``test_device_has_no_m``; ``tests/test_geometry.py``: ``test_deck_reading_of_each_turn_count`` (the deck orders
       the terminals LA, LC, LB for N = 1 to 4).
       ``tests/test_netlist.py``: ``test_pins_in_kit_symbol_order``,
       ``test_wrong_pin_order_halves_ls`` (.ac of a library written LA LB LC reads about Ls/2).
       ``tests/test_pex.py``: ``test_ls_between_la_and_lb_is_the_models`` (.ac of each extracted
       cell with the series library, LC open, VSS grounded: Ls within 2 % of the pi's; 0.006 % or
       less on the four cells), ``test_swapped_pins_miss`` (LC and LB swapped on the device line:
       Ls/2 on spiral_sym and spiral_sym3).
   * - R3
     - The deck's w, s, d, nr_r are not the geometry's (probe: an open square read d 55, the
       inside, and s 5, the lead gap); design values fail LVS; a port on a side edge reads
       d = 0 and is refused.
     - high: no spiral cell passes LVS.
     - Two records in build/geom/CELL.json: geometry for the model, ``deck_w``, ``deck_s``,
       ``deck_d``, ``deck_nr_r`` by the deck's definitions for the schematic; ports LA, LC, LB
       left to right, none on a side edge (architecture sec. 3, 5).
     - ``tests/test_deck.py``: ``test_square_reads_hand_values``,
       ``test_port_on_left_edge_reads_d_zero_and_is_refused``, ``test_spiral_sym_deck_d``;
       ``tests/test_schematic.py``: ``test_schematic_matches_deck_values``;
       ``tests/test_geometry.py``: ``test_no_port_on_core_side_edges``,
       ``test_deck_reading_of_each_turn_count`` (N = 1 to 4); ``tests/test_deck.py``:
       ``test_sym3_*`` (3-turn centre tap: far edge d = 0, landing not under the leads no
       device); signoff lvs of all four spiral cells (make check); ``tests/test_layout2.py`` (square
       and octagonal, N = 1 to 4: deck reading by hand and by the kit deck, no port on a side
       edge). Found: for N >= 2 the two-port deck reads nr_r = 1 and d = d_out - 2w whatever N
       is (the TopMetal2 path is one piece), so LVS holds N only through d_out and w; the record
       and the model hold N.
   * - R4
     - Rs has no temperature term: at ss 85 C TopMetal2's rho is +20 %, Rs at 2.4 GHz +14 %;
       a swing shown as 0.88 V p-p is about 0.78 V.
     - high: row 3 (swing >= 0.8 V) passes where it fails.
     - kimcoil's Rs form: every resistor of the ladders carries its layer's TC1 from the SG13G2
       Process Specification (sec. 2.13: TopMetal2 3.8e-3/K, TopMetal1 3.7e-3/K), and at ss and
       ff the sheet and via resistance at the specification's extremes (sec. 2.13, 2.14); the
       series library reads the res corner from the kit's cornerRES section. Eq. 2-12, kept for
       comparison, carries rho(T) through ``temper``.
     - ``tests/test_model_rs.py``: ``test_corner_sheet_resistance_and_tc1_at_dc`` (DC R at ss
       85 C and ff -40 C by hand), ``test_pi_subckt_ac_is_the_closed_form`` (.ac at each corner's
       temperature against the closed form, 1e-8), ``test_series_library_follows_the_kits_res_corner``,
       ``test_series_library_stops_without_a_known_res_corner``; ``tests/test_extract.py``:
       ``test_rs_at_85c_by_hand`` (eq. 2-12). Model report: spiral_tank Q at 2.4 GHz 17.34 at
       tt, 11.97 at ss (doc/reports/model.rst).
   * - R5
     - Rs as a ``hertz`` expression is a noiseless behavioural resistor: .noise drops the
       spiral's loss, the phase-noise sizing about 3 dB optimistic.
     - medium: only the stretch row s1 (phase noise) reads it.
     - kimcoil's form is a ladder of plain R and L elements, noisy as resistors are; eq. 2-12's
       behavioural resistor carries ``noisy=1`` (architecture sec. 6, 9).
     - ``tests/test_model_rs.py``: ``test_ladder_noise_is_4ktr`` (.noise of the ladder pi at
       2.4 GHz against 4kT Re(Z), 1e-3); ``tests/test_extract.py``: ``test_noise_is_4kt_re_z``
       (eq. 2-12, within 1e-6; without ``noisy=1`` it reads 19.6 %), ``test_noise_lags_one_analysis_point``:
       ngspice's .noise takes a behavioural R at the previous analysis point's ``hertz``;
       kimcoil's form has no such R.
   * - R6
     - A shield-loop check on the whole shield net fails clean cells (the ptap ring is an
       annulus, a multi-cut tap gives parallel edges), so the shield_loop and
       guard_ring_removed faults are void.
     - high: clean cells fail the check and the planted faults prove nothing.
     - Conductors inside the IND marker only, the spiral (what the IND.pin ports reach) not
       followed, a via array or a tap's cut array one junction; fail any loop enclosing more
       than 1 um^2 (architecture sec. 7; the row below); each ring from its own shapes.
     - Shield: ``kimcoil.checks.shield_loop``, run by ``make check-layout`` on every cell of
       CELLS (doc/checks.rst). ``tests/test_shield_loop.py``: ``test_every_built_cell_passes``,
       ``test_built_cell_with_multi_cut_tap_passes`` (16 Cont),
       ``test_built_cell_with_via_array_pad_passes`` (6 x 3 Via1),
       ``test_strap_tied_at_one_end_passes``; [[fault]] shield_loop and shield_via_loop in
       ``signoff run signoff/spirals.toml`` (make check in a clean clone, run below).
       The guard-ring check is not built yet (``brief:r2:guard-ring-check``).
   * - R7
     - A run length by count lets a dead core print t90 = 87 ns and pass; the kick size sets
       t90; a kick above 0.8 V passes at t = 0.
     - high: row 4 (startup) passes a dead core.
     - 100 uV kick stated in the row; at least 2.5x the bound simulated; steady amplitude from
       the last 10 periods; unsettled or under 0.8 V prints 1e4 ns (architecture sec. 2, 9).
     - Not built yet: the startup post script and its dead, slow and large-kick tests
       (``vco:*``).
   * - R8
     - A shorted unit in the top bit stays monotonic (C(7) = 7 < C(8) = 16 LSB), so
       vco spec:monotonic misses the planted fault.
     - high: the fault passes where it must fail.
     - Short a bit-2 unit (C(7) = 11 > C(8) = 8 LSB), the patch says why; a primitives
       spec:bank_dnl entry added (architecture sec. 11).
     - Not built yet: the three [[fault]] entries (``brief:fault:bank-unit-short``).
   * - R9
     - Band sized at tt: f_max(ss) about 2.47 GHz, f_min(ff) about 2.39 GHz; SRF bound taken
       from 2.55 GHz where ff reaches about 2.75 GHz.
     - high: row 1 fails at both extremes; a low SRF bound passes.
     - tt design band about 2.19 to 2.67 GHz, C ratio about 1.5; SRF rows 5.5 GHz
       (architecture sec. 9).
     - 5.5 GHz locked in signoff/spirals.limits.toml; benches sym, sq, oct on the extracted
       cells: worst self-resonance 13.60, 19.09, 15.34 GHz (ss), met at tt, ss, ff (run below).
       Not built yet: bank C ratio and tune at all corners (``primitives:*``, ``vco:*``).
   * - R10
     - 16 codes x 30 s a run, 23 runs, a 20-sample fault replay and pn at three corners: about
       370 to 460 core-min, over 3 h on 2 cores.
     - high: the vco run overruns CI's 120 min stop.
     - One transient a tune run, codes stepped by PWL; budgets in core-min, 120 in all, timed
       on the first extracted core (architecture sec. 9, 12).
     - Not built yet: a timed tune run on the first extracted core (``vco:*``).
   * - R11
     - Phase noise of -110 dBc/Hz is 27 fs of period jitter, about the integrator's crossing
       error; a 1 us record takes about 30 min a corner, signoff's run limit.
     - high: the pn run meets signoff's run limit, its figure is integrator error.
     - Noise scaled by a stated +20 dB, jitter over about 500 periods, 1/f^2 region only,
       linearity at a second scale (architecture sec. 9).
     - Not built yet: pn bench at tt at two scales (``brief:r3:pn-sizing``, ``vco:*``).
   * - R12
     - The ITF puts each conductor at the bottom of the dielectric above it: TopMetal1 to
       TopMetal2 is 2.8 um; read as 4.8 um, Cs is 1.7x low.
     - medium: Cs, the crossings' overlap only, is a small part of the spiral's C; the SRF
       reads slightly high.
     - kimcoil.stack follows the ITF rule (architecture sec. 6).
     - ``tests/test_model.py``: ``test_one_crossing_eq_2_13_by_hand`` (Cs overlap on the 2.8 um
       gap); ``tests/test_stack.py``: ``test_tm1_tm2_gap_is_2p8_um``,
       ``test_tm2_z_bottom_is_sum_of_dielectrics_below``, ``test_tm2_cap_per_area_to_substrate``
       (3.18 aF/um^2 against the hand sum of t/er), ``test_tm1_tm2_cap_per_area``.
   * - R13
     - Thesis eq. 3-28 to 3-31 are normalised to Z0, eq. 3-18 and 3-19 carry a sign error;
       over a shield Csub moves Y11 + Y12 by about 1e-4, below a 7-digit print.
     - low: a trap for the extraction code; the 2 % proof shows it, no row reads it.
     - Errata listed (architecture sec. 6); ngspice results read at full precision.
     - ``tests/test_extract.py``: ``test_s_to_y_against_scikit_rf_and_ac`` (1e-9 relative),
       ``test_sweep_fit_returns_every_element_within_2_percent``; ``tests/test_model_extract.py``
       (square, octagonal and symmetric spirals, without and with shield);
       ``test_seven_digits_would_still_fit_this_sweep`` shows that over 0.1 to 10 GHz a 7-digit
       read would still fit within 1e-4: the full-precision read stays. Errata:
       doc/thesis-errata.rst.
   * - R14
     - Pushing as a secant from 1.1 to 1.3 V hides a headroom knee: 150 MHz/V below 1.15 V
       and 10 above reads 45.
     - high: row 6 (pushing <= 60 MHz/V) passes where it fails.
     - Largest slope over 50 mV steps (architecture sec. 2, 9).
     - Not built yet: the push post script and its knee test (``vco:spec:pushing``).
   * - R15
     - Push bench at tt, true pushing 30 MHz/V: each reading carries the tune bench's +-2 MHz,
       so a 50 mV difference carries up to +-80 MHz/V and the largest of four steps reads high;
       restarting the oscillator at each supply costs about 2500 periods a corner.
     - high: row 6 reads high, or the push run overruns its budget.
     - One transient a code with VDD a PWL staircase carrying the steady state, each level
       settled, at least 100 periods measured, 0.15 MHz a reading shown by a half-step repeat
       (architecture sec. 9 push; sec. 12 budget).
     - Open, not built yet: the push post script's test on a known slope and the half-step
       repeat come with the VCO (``vco:spec:pushing``).
   * - R16
     - Tune bench, code 7 to 8: bias resistors of about 8 kOhm on a 1.4 pF bit-3 node give tau
       about 11 ns, and a switch toggle puts about 0.24 pC on the node (about -0.2 V): "a few
       periods settled" measures an unsettled bank.
     - high: monotonic passes or fails on a transient.
     - capbank4's bias resistors sized for Q and settling, scaled with the bit's weight; tune
       settled for five of the slowest time constants, two successive windows within 0.5 MHz
       (architecture secs. 7, 9).
     - Bias resistors R_k = R_0 / 2^k in capbank4: tau 22.3 to 23.2 ns for every bit at tt
       (doc/reports/bank_sizing.rst; ``tests/test_bank_sizing.py``), so five tau is about 270
       periods, twice the review's figure. Open: the tune post script's unsettled-record test and
       the .ac short form come with the VCO (``vco:*``).
   * - R17
     - Band plan at ff, code 15: the 30 MHz margin assumed MIM at 70 % of the tank; with all
       switches on MIM is about 90 %, so f_min(ff) is about 2.296 GHz (4 MHz margin) before the
       model's L error and the switch-off capacitance are counted; sizing the array before the
       switches exist fixes the wrong unit.
     - high: row 1 misses at ff.
     - The tiler is a generator that takes any unit from the design file (kimcoil.layout.mim);
       capbank4_array's unit (12 x 12 um, 217.9 fF at typ) is the band plan's first figure
       (doc/primitives.rst sec. 2), and the bank's final unit and fixed capacitance are sized
       after the pairs and switches, from their extracted figures (architecture sec. 7 order).
     - The tiler's tests (``tests/test_mim.py``) hold it to any unit between MIM.f and MIM.g;
       the bank was sized after the pairs (doc/reports/bank_sizing.rst: unit 12.26 um, switch
       off C counted, 16 % of the swing; row 1 at ss and ff with 31 and 16 MHz margin) and the
       switched bank's bench reads its C ratio at tt, ss, ff (doc/reports/bank.rst). Open: the
       fixed capacitance is not drawn and the study runs again on the bank's extracted figures
       (``brief:r2:switches:fixed-cap``); tune at all corners with the VCO.
   * - R18
     - Own LU.b script on every cell: "N+ = Activ with nSD" finds nothing, since the kit derives
       N+ as Activ not pSD and not nSD.block and its transistors draw no nSD, so the script
       passes every layout; the kit deck's LU.b passes an N+ area of which any portion is
       within 20 um.
     - high: a latch-up risk passes the own check.
     - N+ as the kit derives it; every portion measured as the rule's words say; the
       any-portion case listed as the one known difference (architecture sec. 7).
     - kimcoil.checks.rules in ``make check-layout`` on every built cell (doc/checks.rst sec. 7):
       N+ = Activ not pSD, not nSD.block, in PWell; every portion within LU.b of a contacted tie;
       ``tests/test_rules.py``: 19.9 / 20.0 um pass and 20.1 um fails, no pSD fails, the drawn
       ccpair_n passes and fails with its tie 20.1 um off. Against the kit deck on 89 cases: 82
       alike; the deck passes and the script fails on 7, four kinds listed as known differences:
       any portion against every portion (the one the plan names), an uncontacted tie, the
       deck's octagonal 20 um reach off the axes, and the deck's shielding of two wide lines.
   * - R19
     - Guard-ring check, a 0.4 um gap in the ptap ring's pSD: Activ, Cont and Metal1 stay
       closed, the gap is N+ in PWell, DRC and LVS are clean, and the ring is no longer a
       continuous tie; the same for pSD over an ntap ring. A ring removed whole leaves nothing
       for a ring-by-ring check to judge.
     - high: a broken or missing guard ring passes.
     - Judge the derived tap layers as the closed annulus with Metal1 and Cont along it;
       anchor each ring on the guarded devices found in the drawing (architecture sec. 7).
     - kimcoil.checks.guard_ring in ``make check-layout`` on every built cell (doc/checks.rst
       sec. 5); ``tests/test_guard_ring.py``: ``test_psd_notch_fails_shallow_notch_passes``,
       ``test_nwell_notch_fails_shallow_notch_passes``, ``test_ring_removed_fails``,
       ``test_smallest_gap_fails_abutted_passes``, ``test_cont_stretch_limit``; the fault
       tests/faults/guard_ring_removed.patch (ccpair_n without its ring) caught by
       ``make check-layout`` in ``signoff run signoff/primitives.toml``.
   * - case 1
     - The push bench inherits the tune bench's 2 MHz error: two readings 2 MHz off in
       opposite senses move a 50 mV slope by 80 MHz/V, so a 100 MHz/V knee can read 20.
     - high: row 6 passes where it fails.
     - Each push frequency read to 0.15 MHz or better, settled until successive windows agree,
       tested on a known slope; budget re-timed.
     - Not built yet (``vco:spec:pushing``).
   * - case 2
     - The symmetric spiral's turn-to-turn sidewall capacitance is in neither Cs (crossings
       only) nor Magic's part (spiral metal removed): f reads high.
     - high: with case 3, f_max at ss reads about 35 to 40 MHz high, beyond the 30 MHz margin.
     - Cs adds each adjacent pair's sidewall and fringe capacitance, weighted by the square of
       its voltage difference under differential drive. Hand estimate, not a simulation:
       the first spiral_sym (2 turns, now tests/cases/reference/sym_n2.toml) about 8 fF across
       LA-LB before fringe, about 3.5 MHz.
     - kimcoil.model: Cs = crossing overlap + turn-to-turn pairs, each weighted by (du/L)^2,
       the pairs' coupling from a 2-D solve over the shield (kimcoil.shunt.pair_coupling);
       ``tests/test_model.py``: ``test_pair_weight_ends``,
       ``test_u_pair_weighted_by_voltage_difference``; ``tests/test_shunt.py``:
       ``test_coupled_strips_even_odd_against_doubled_grid``.
       spiral_tank: 11.64 / 11.42 fF turn to turn (no shield / shield), 8.24 fF overlap
       (doc/reports/model.rst). The
       extracted core is not built yet (``vco:spec:f_max``).
   * - case 3
     - The wiring from the spiral to the pair and bank is an ideal short in the extracted
       core: about 0.11 nH on 3.9 nH moves f by 1.4 %.
     - high: f_max at ss reads high by more than the 30 MHz margin.
     - vco_core's inductor definition carries the drawn tank wiring in the segment sum and the
       series R.
     - Not built yet (``vco:spec:f_max``).
   * - case 4
     - Pushing is bounded at the worst code but measured at codes 0 and 15 only.
     - high: a mid code's knee passes row 6.
     - At each corner all 16 codes over the five supplies, the largest slope reported; budget
       re-timed.
     - Not built yet (``vco:spec:pushing``).

The model against measured silicon
----------------------------------

A review of the first release held kimcoil's pi against the one public measured SG13G2
inductor, the kit vendor's 2-turn symmetric octagon L3 2n0 (tests/fixtures/ihp-inductor-l3-2n0).

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - failing case
     - severity
     - fix
     - test or run that covers it
   * - Thesis eq. 2-12 carries the current in one skin layer (1.49 um of the 3 um TopMetal2 at
       2.4 GHz): on L3 2n0 it read R +56 % and Q -34 % at 2.4 GHz against the differential
       measurement (R 3.04 against 1.93 to 1.96 ohm, Q 8.6 against 12.9 to 13.0), and +16 % in R
       already at 0.1 GHz; the tank was sized on a Q a third low and w was held to 16 um for it.
     - high: the VCO would be sized on a tank worse than silicon (current against row 2) and the
       tank's w, s, N chosen on the wrong physics.
     - kimcoil's Rs form: 2-D current solves of each segment's cross-section with its
       neighbours (kimcoil.xsection: skin, edge crowding, proximity), as R-L ladders per layer,
       plus the via cuts of the path counted from the drawing; eq. 2-12 kept beside it in every
       report. Nothing in the model is fitted to the measurement. The tank's new choice on this
       form is still open (``brief:r1:optimiser``).
     - ``tests/test_silicon.py`` (bars: L within 3 %, R and Q within 10 % at 1, 2.4 and 5 GHz of
       the mean of the two dies; misses listed on signoff/pending as ``brief:r1:extraction:silicon-*``);
       doc/reports/silicon.rst; ``tests/test_xsection.py`` (``test_round_wire_against_bessel``,
       the solve against the Bessel-function impedance of a round wire).
   * - The pi's shunt by eq. 2-14 (the plate under the metal) and eq. 2-15/2-16 (a slab
       d_out / 2 deep under the metal's area) on L3 2n0, against the mean of the dies: shunt C
       per port -71 %, -76 %, -77 % and G -27 %, -54 %, -64 % at 1, 2.4, 5 GHz (Cox 30.5
       against 55 to 59 fF by the dies' fit, Csub 7.8 against 45 fF, Rsub 6.8 against 1.0 to
       1.4 kohm); Q +11 % at 5 GHz. At w/h about 1 the fringe is as large as the plate, and the
       substrate's current spreads from the whole footprint to its tie.
     - high: over the shield half of Cox is in the tank's resonance: 20 to 30 fF of its 2.5 pF,
       10 to 15 MHz, half the band plan's 30 MHz margin.
     - The shunt from 2-D solves of the cross-section on the kit stack (kimcoil.fd2d, a
       finite-volume solve; kimcoil.shunt): each turn's C to ground per length in its side
       (cartesian, with its fringe) times its ring's length, the lossy epi and bulk under the
       band the turns cover in one complex solve at 2.4 GHz returning to a tie ring at the
       cell's outline, the turn coupling for Cs over the same ground; the whole coil's rings in
       one axisymmetric solve as its second computation. Nothing fitted to the dies. Now C
       +13.3 %, +15.8 % and G -6.2 %, +15.7 % at 1 and 2.4 GHz; the tank over its shield: Cox
       78.8 against 52.0 fF per port, self-resonance 12.53 against 14.10 GHz, Q at 2.4 GHz
       14.05 against 14.27 (doc/reports/model.rst, sec. 4). R and Q at 5 GHz and the
       self-resonance (-5.54 %) stay listed misses (``brief:r1:extraction:silicon-*``).
     - ``tests/test_silicon.py`` (shunt rows: C within 20 %, G within 30 % at 1 and 2.4 GHz;
       self-resonance within 5 %); doc/reports/silicon.rst (secs. 6, 7); ``tests/test_shunt.py``
       (microstrip against Hammerstad and Jensen, plates by hand, coupled strips against a
       doubled grid, a lossy slab by hand below and above the relaxation, a disk's rho / 4a).

The tank chosen again on kimcoil's form
---------------------------------------

Found while choosing the tank again on kimcoil's Rs and shunt (doc/reports/optimiser.rst, secs. 5
to 6.1) and extracting every drawn conductor; each figure names its run or test.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - kimcoil.pex cut the centre tap away with the spiral (TopMetal2, TopMetal1, TopVia2, TopVia1
       and Metal5 inside the marker): spiral_sym's Metal5 underpass (16 x 194.6 um), its TopMetal1
       landings and TopVia arrays and the LC lead were drawn and never extracted;
       build/extracted/spiral_sym.spice held C(LC, VSS) 1.10 fF (the stub beyond the marker) against
       33.6 fF by Magic with the tap, and no C from LC to LA or LB.
     - medium: sym_srf at ss read 12.37 GHz on spiral_sym where the tap brings it to 11.37 GHz
       (``signoff run --only pex,spec`` on a copy of the tree, 2026-12-25); the verdict held.
     - kimcoil.pex removes only the modelled path (the drawn shapes that carry the record's
       segments, the cuts of its path landings; a shape it can't place is an error); the tap
       goes to Magic. The tap's couplings to the path come from a second Magic run on a copy with
       the path opened at the tap point (CELL_couple, three nets), only its capacitors with LC.
     - ``tests/test_pex.py``: ``test_stripped_copy_keeps_the_tap_and_holds_no_path``,
       ``test_couple_copy_three_nets_the_rest_unchanged``, ``test_lc_to_vss_is_the_hand_figure``
       (spiral_sym 33.64 against 35.79 fF, spiral_sym3 16.43 against 17.43 fF; bar 20 %),
       ``test_lc_to_la_is_the_hand_figure`` (bar 30 %), ``test_unplaceable_shape_refused_nothing_written``,
       ``test_failed_couple_extraction_replaces_nothing``.
   * - A complementary core feeds the tank from its pairs and leaves the centre tap unconnected,
       yet the tank was the tapped spiral: at N >= 3 its underpass runs across the coil's hole.
     - medium: on the 1.75 nH optimum (N 3, w 29.94 um) the tap costs Q 17.30 to 17.01 and
       self-resonance 9.04 to 8.10 GHz by kimcoil.tap's estimate (doc/reports/optimiser.rst, sec. 6.1).
     - The optimiser searches the symmetric spiral with its tap (inductor3: kimcoil.tap's C on
       the series branch's midpoint, kimcoil.optimise.Tapped) and without (inductor2, a new option
       of the generator, ``[spiral] centre_tap = false``) and keeps the higher Q. At 1.5 nH both
       optima are N 2 (the tap straight, no underpass): 17.344 without against 17.309 with;
       the tank is spiral_tank, without the tap.
     - doc/reports/optimiser.rst sec. 6.1 (``tests/test_optimiser_report.py``:
       ``test_design_file_holds_the_tank_the_optimiser_chose``); ``tests/test_optimise.py``:
       ``test_choose_tap_takes_the_higher_q_and_the_untapped_on_a_tie``,
       ``test_tapped_y_equals_ngspice_ac`` (the Kron reduction of LC against ngspice .ac);
       ``tests/test_sym_untapped.py`` (the kit deck reads the untapped spiral of N 1 to 4 as
       ``inductor``, LVS passes); signoff's drc, lvs, pex and spec on spiral_tank.
   * - The tank's w was held to 16 um because eq. 2-12 has no current crowding; on kimcoil's form
       that reason is gone, and no bound replaced it.
     - medium: the tank chosen on the wrong physics and an arbitrary bound.
     - w from TM2.a to the kit's Slt.c (30 um, the widest TopMetal2 line without slits), read
       from the kit's rule file (kimcoil.optimise.w_max_um); the lead follows w (the least the
       layout takes). Study b on kimcoil's form still gains Q to 30 um; the tank's optimum stops
       at w 24.82 um on the area bound.
     - ``tests/test_optimise.py``: ``test_w_max_is_the_kits_slt_c``,
       ``test_a_missing_or_garbled_rule_file_fails``, ``test_least_lead_by_hand``;
       doc/reports/optimiser.rst secs. 3, 6.
   * - The optimiser took geometries whose via landing holds no cut that both metals enclose
       (narrow turns at wide s: symmetric N 3, w 3.12, s 10, d_out 108.06 um) as feasible; the
       layout refuses them. Eq. 2-12 never read the cuts; kimcoil's form stopped on them with a
       ModelError.
     - medium: an optimum the layout can't draw; on kimcoil's form a crashed search.
     - kimcoil.optimise.spiral draws the cuts (kimcoil.geometry.via_cuts) and refuses such a
       spiral as the layout does.
     - ``tests/test_optimise.py``: ``test_a_landing_without_a_cut_is_refused``.
   * - kimcoil.shunt refuses a coil over the bare silicon whose outer ring (the circle of its
       perimeter) reaches past its substrate tie ring (the circle of the marker's area): single
       square turns above about 400 um. The report's searches crashed on it.
     - low: large unshielded squares are out of the model's reach.
     - The optimiser counts them infeasible (reason "model") and goes on; the report says so
       (doc/reports/optimiser.rst, sec. 8).
     - ``tests/test_optimise.py``: ``test_a_spiral_the_model_cannot_evaluate_is_infeasible_not_a_crash``.
   * - Magic under ``signoff extract`` (the kit's Magic tech) takes the IND marker's PWell block
       as ``pblock``, none of its substrate types: no capacitance to the silicon inside any
       inductor marker.
     - low: the tapped cells' C(LC, VSS) misses the tap's part over the silicon (about 12 fF of
       spiral_sym's); the path's own C is the pi's and is unaffected.
     - A 'tool:' row on signoff/pending (``brief:r1:extraction:tap-over-silicon``); kimcoil.tap's
       figure stands in for the optimiser's choice.
     - ``tests/test_tap.py`` (kimcoil.tap against Magic: C to LB within 30 % on both tapped cells;
       C to the shield +70 % and +123 %, C to LA +82 % and +142 %: listed misses, strict xfail).
   * - A tapped cell of N <= 2 (the tap straight between the leads) would take the LC lead's
       coupling to LA and LB twice: from Magic's couple copy and from the model's Cs, which holds
       the straight tap as a conductor beside the path.
     - low: no such cell is built (spiral_sym and spiral_sym3 are N 3; the tank has no tap).
     - None yet: kimcoil.optimise's tap figures drop those couplings for route "direct"
       (kimcoil.optimise.tap_c); kimcoil.pex does not yet.
     - Written down here; no test.

Release 1's checks against planted cases
----------------------------------------

A review of Release 1 ran the project's own checks and tests against planted cases and hand-made
mutants that no test here wrote; the figures in the "failing case" column are that review's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - The shield-loop check took its layers from the record (Metal1 in every cell) and failed
       only a loop around the centre: of 30 loops planted on copies of the built cells it passed
       the 7 closed through Via1 and Metal2 (a Metal2 ring with one gap on one comb through a Via1
       pair; a Metal1 ring cut at four places bridged by Metal2), and eight Metal1 strips along
       the octagon's edges (about 56 pH each, about +0.2 ohm of Rs at 2.4 GHz together) and a
       10 to 170 degree sector loop; ``test_two_layer_c_listed_as_metal1_only_passes`` asserted
       the blindness as a pass.
     - high: a loop that costs Q passes the check.
     - Judge the drawing (architecture sec. 7): every conductor and cut of the kit inside the IND
       marker; the spiral told by the IND.pin ports and not followed; a junction is the cuts in
       one connected part of their overlap; fail any hole of a piece, or any cycle's wound holes
       of its own projected union, over 1 um^2, wherever it lies; a case that can't be judged
       exits 2. A second planted fault closes a loop through Via1 and Metal2.
     - ``tests/test_shield_loop.py``: ``test_metal2_ring_with_gap_on_one_comb_fails`` (5 cells),
       ``test_metal1_ring_cut_four_times_bridged_by_metal2_fails``, ``test_eight_edge_strips_fail``,
       ``test_sector_loop_fails``, ``test_metal2_sector_tied_to_the_hub_fails``,
       ``test_one_layer_hole_just_over_and_under_one_um2``,
       ``test_two_layer_loop_just_over_and_under_one_um2`` (1.001 fails; 1.000 and 0.999 um^2
       pass), ``test_two_layer_c_listed_as_metal1_only_fails``, ``test_strap_tied_at_both_ends_fails``
       (area as the hand calculation); [[fault]] shield_via_loop (tests/faults/shield_via_loop.patch)
       and ``test_shield_via_loop_patch_is_caught``.
   * - Limits with no case past them in the check: mutants NEAR 0.001 to 0.002, TOUCH 10 to 20,
       ``_in_hull`` ``>= 0`` to ``> 0`` and the hub_cut clamp dropped survived the tests.
     - low: a check's bound moved unseen.
     - The new check has none of these constants (no centre, hull or hub); its one bound, 1 um^2,
       has a case either side on one layer and through cuts. Ten mutants of the new check (each
       comparison, the winding, the spiral's exclusion, the junction rule, Activ's channel, the
       slit, TopVia1 over MIM, MAX_LOOPS, unknown layers) were each run against the tests and
       killed.
     - ``tests/test_shield_loop.py``: the 1 um^2 cases above, ``test_loops_up_to_max_are_judged``,
       ``test_topvia1_over_mim_does_not_reach_metal5``, ``test_activ_ring_cut_by_gate_poly_is_open``,
       ``test_ring_of_filler_fails_and_slit_opens_it``, ``test_unknown_layer_inside_marker_is_refused``.
   * - Limits with no case past them in the model: the fringe window of kimcoil.model.side_eps
       changed from w + s / 2 to w + s survived the tests.
     - low: c' of the closed-form shunt (eq. 2-14's form) 3 % off unseen.
     - side_eps pinned by a hand-worked value where its window crosses a dielectric boundary.
     - ``tests/test_model.py``: ``test_side_eps_fringe_window_crosses_the_nitride_into_air_by_hand``
       (TopMetal2, w 2, s 2 um: 4.1 below, nitTop 0.4 um and air above; w + s would read 3 % low).
   * - kimcoil.measure.spiral printed ``q_2g4 = -5.5453`` for a coil already capacitive at 2.4 GHz
       (self-resonance 1.81 GHz), and for a sweep paired with another cell's point file;
       kimcoil.extract.q returned -inf at Re(Y11) = 0 and a negative Q below, and
       kimcoil.docs.model called it unguarded.
     - medium: a Q row could read a number that is no Q.
     - The post script refuses a self-resonance at or below 2.4 GHz, Im(Y11) not below zero at
       2.4 GHz ("above self-resonance, no Q"), and a point file whose Y11 is more than 1 % from
       the sweep's at 2.4 GHz (another run's or cell's); exit 1, no number. kimcoil.extract.q
       raises at Re(Y11) <= 0, naming the point.
     - ``tests/test_measure.py``: ``test_self_resonance_just_above_2g4_gives_q`` (2.41 GHz),
       ``test_self_resonance_just_below_2g4_gives_no_q`` (2.39 GHz),
       ``test_capacitive_point_of_another_cell_gives_no_q``, ``test_point_file_must_be_the_sweeps``
       (L 0.5 % off passes, 2 % either way refused), ``test_sweep_read_at_2g4_by_hand``;
       ``tests/test_extract.py``: ``test_q_refuses_re_y11_not_above_zero`` (1e-12 S gives Q;
       0 and -1e-12 S refused).
   * - Tests that assert nothing or skip: ``test_limits_just_inside_are_accepted`` and
       ``test_same_tuple_other_kind_or_nr_r_allowed`` only checked that nothing raised;
       ``pytest.importorskip("skrf")`` skipped where scikit-rf, a dependency, is missing;
       the ``extra_resistor`` case matched the quoted line, not the reason.
     - low: a broken build of a limit case, a missing dependency or a refusal for the wrong
       reason passes.
     - Each now asserts what it built: N, w, s, lead and the marker edge; both ``.subckt``
       lines and each cell's selection in its kind's block; a plain ``import skrf``; the
       refusal's reason matched.
     - ``tests/test_formulas.py``: ``test_limits_just_inside_are_accepted``;
       ``tests/test_netlist.py``: ``test_same_tuple_other_kind_or_nr_r_allowed``;
       ``tests/test_model.py``: ``test_errata_3_28_3_31_normalised_to_z0``;
       ``tests/test_pex.py``: ``test_schematic_refused[extra_resistor]``.
   * - kimcoil.layout.spiral and spiral2 imported each other (one import circle), and "spiral2"
       said nothing of what it held; tests/faults/spacing_cut.patch applied only with fuzz 2 at
       offset 9 (``git apply --check`` failed) and missed the untapped spiral_tank.
     - low (the circle); medium (a fault that applies by luck).
     - kimcoil.layout.cell holds what every cell shares (marker, ports, pins, shield, strap, tie,
       the cell's writer, the command line), kimcoil.layout.symmetric the symmetric cell (inductor3
       with the tap, inductor2 without), kimcoil.layout.two_port the square and octagon
       (inductor); kimcoil.layout.spiral is the entry only and nothing imports it back. The patch
       rewritten against kimcoil.layout.symmetric, whose one SymmetricSpiral call draws all three
       symmetric cells.
     - ``tests/test_layout2.py``: ``test_no_layout_module_imports_the_entry``; the five cells built
       before and after the split, JSON identical and GDS with an empty per-layer XOR (2026-12-25);
       ``tests/test_faults.py`` (``git apply --check`` of every fault patch, no fuzz);
       ``signoff run signoff/spirals.toml --only drc`` on a patched copy fails TM2.b on spiral_tank,
       spiral_sym and spiral_sym3 (30, 63, 63 markers; 2026-12-25).

Found while building Release 2's parts
--------------------------------------

Each row is a finding of this repository's runs while building the MIM tiler, the pairs and
their rings; none is a finding of the reviews.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - case
     - severity
     - fix or reason for none
     - test or run
   * - signoff's lvs compares each MOS device's W and L but not its fingers: a schematic of
       ng=4 against 8 drawn fingers passed.
     - medium: a pair drawn with the wrong finger count passes lvs.
     - kimcoil.checks.fingers in ``make check-layout`` stands in; signoff/pending
       ``brief:r2:cc-pair:fingers-in-lvs`` (a tool row).
     - ``tests/test_ccpair.py``: ``test_fingers_fail_both_orders``, ``test_fingers_w_off_fails``
   * - The PMOS pair's first layout (Metal2 buses 0.6 um) lost 18 % of its gm to the source bus's
       resistance in the extracted cell, against one kit device at the same bias.
     - medium: the core would start and swing less than the sizing run says.
     - Buses 2 um wide with Via1 and Via2 columns: the loss is under 5 % (doc/reports/pairs.rst
       sec. 4).
     - ``python -m kimcoil.docs.pairs``, 2026-12-25; ``tests/test_measure_ccpair.py`` (gm and Id
       within 25 %, gm/Id within 5 % of the kit device)
   * - Headroom at 1.1 V: the two pairs take 1.025 to 1.056 V at the bias point, so no current
       source (NMOS tail or PMOS at the top) stays above its saturation voltage there.
     - medium: at 1.1 V the tail is a resistor; pushing at the low end is the push bench's to show.
     - NMOS tail kept: rows 2 to 4 hold with margin at every corner and supply; the resistor tail
       misses row 3 at ss 1.1 V, no tail misses row 2 (doc/reports/core_sizing.rst sec. 6).
     - ``python -m kimcoil.docs.core_sizing``, 2026-12-25; ``tests/test_core_sizing.py``
   * - The guard-ring check's pass lines said "guard ring", the words the fault guard_ring_removed
       looks for: signoff could not tell the fault from the tree.
     - high: the planted fault could not be judged.
     - Pass lines never say "guard ring".
     - ``tests/test_guard_ring.py``: ``test_nmos_in_ptap_ring_passes`` and the no-device case
       assert it; the fault caught in ``signoff run signoff/primitives.toml``
   * - The MIM array's no-fill boxes (datatype 23 over Activ, GatPoly and the metals), copied over
       the switches in the first assembly of capbank4, made Magic's extraction split every switch
       finger into a device of its own and find no rppd: lvs failed.
     - medium: a cell with MOS or resistors under no-fill boxes can't pass lvs.
     - kimcoil.layout.bank does not copy them; no cell with MOS draws them.
     - ``signoff run signoff/primitives.toml``: lvs passes on capbank4 (22 devices)
   * - Magic's extraction under the no-fill boxes (datatype 23 of every layer over the cell) read
       capbank4_array's bottom nets 14 to 28 fF to VSS; without them 139 to 174 fF. The sizing
       study took the low figures.
     - high: a bank sized on them misses its DNL row (the switched bank read 1.09 LSB with the
       array's full-width tracks).
     - The tiler draws no no-fill boxes; the bank's tracks are trimmed (bottom nets 19 to 78 fF,
       DNL 0.187 LSB); the study is to run again on the bank's extracted figures
       (``brief:r2:switches:fixed-cap``). The spiral cells draw the same boxes over their IND
       marker: whether Magic's part of their extraction (kimcoil.pex) is low for the same reason is
       not measured yet.
     - doc/reports/capbank4_array.rst (regenerated), doc/reports/bank.rst
   * - capbank4's bench extracts no wiring R; the bit paths' R exceeds the switches' on R; off
       switches conduct at the tank's swing.
     - high: with it, bank_dnl reads 0.506 LSB.
     - Conditions stated; redraw pending (``brief:r2:switches:wiring-r``, ``off-swing``).
     - ``signoff sim`` bank, capbank4 rc, 2026-12-26 (pending row)
   * - The guard-ring check wants every transistor of one kind in a cell inside one ring: a cell
       with two NMOS groups each in its own ring (the VCO core's pair and switches) fails.
     - low: a trap for the VCO core.
     - None yet: no built cell has two groups; the core's check must group by device cluster.
     - doc/checks.rst sec. 5, "Limits"

ngspice behaviour found while building the model
------------------------------------------------

Each row is a test of this repository; none is a finding of the reviews.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - case
     - severity
     - what kimcoil does
     - test
   * - The reviews' open question: is ``hertz`` updated in ngspice's .sp? It is: Y from .sp
       equals Y from .ac of the same pi.
     - none
     - .sp and .ac both serve extraction.
     - ``tests/test_extract.py``: ``test_s_to_y_against_scikit_rf_and_ac``
   * - .noise evaluates a ``hertz`` resistor at the previous analysis point's frequency: a lone
       .noise at 2.4 GHz reads Rs(f_tran), 16 % off in power with f_tran 1 GHz.
     - medium: the phase-noise sizing (stretch row s1) reads it.
     - kimcoil.extract.onoise_by_port runs an .ac at the same frequency first; the pn bench must
       do the same (``brief:r3:pn-sizing``).
     - ``tests/test_extract.py``: ``test_noise_lags_one_analysis_point``, ``test_noise_is_4kt_re_z``
   * - An .op or .tran after an .ac in one ngspice session keeps the last .ac frequency: Rs
       there is Rs(f of the .ac), not Rs(f_tran).
     - medium: a bench that runs .ac before .tran simulates the tank with the wrong loss (eq.
       2-12's form only).
     - kimcoil's form has no ``hertz``: a ladder of plain R and L holds in .op, .tran and .ac
       alike (``tests/test_model_rs.py``: ``test_ladder_holds_in_op_and_tran``). With eq. 2-12,
       benches run .op and .tran before any .ac, or in a session of their own.
     - ``tests/test_netlist.py``: ``test_f_tran_floor_in_op_and_tran`` (.op after a 7 GHz .ac
       reads Rs(7 GHz))
   * - ngspice rounds a number written inside a behavioural expression to 11 digits.
     - low: a 2e-11 error.
     - Every number of the Rs expression goes in through .param lines, 17 digits.
     - ``tests/test_netlist.py``: ``test_numbers_at_17_digits_and_noisy``
   * - The sweep fit can't tell a port-to-ground capacitance (pad, Magic's wiring) from the pi's
       shunt: it fits Cox + Cp and other Csub, Rsub with no residual.
     - medium: an extracted cell's shunt elements read as the pi's.
     - Extraction of a cell compares its series branch (Ls between LA and LB); shunt elements
       are compared only on the bare pi.
     - ``tests/test_extract.py``: ``test_sweep_fit_absorbs_a_port_capacitance``

Runs cited
----------

- ``python -m kimcoil.docs.model design/spiral_tank.toml doc/reports/model.rst`` (make docs),
  2026-12-25: spiral_tank's pi elements, Q and self-resonance, ngspice-45 .ac.
- ``python -m kimcoil.docs.optimiser -j 8 doc/reports/optimiser.rst`` (make docs), 2026-12-25: the
  studies, the runs, the tank scan and the tank with and without its centre tap, on kimcoil's form.
- ``python -m kimcoil.optimise --shape symmetric --l-nh 1.5 --f-ghz 2.4 --shield --l-tol 0.02
  design/spiral_tank.toml``, 2026-12-25: the tank's design file (Q 17.344 without the tap against
  17.309 with it).
- ``signoff run signoff/spirals.toml`` (a clean clone after ``make`` and pytest, 2026-12-25):
  SIGNOFF PASS. drc 5 of 5 (no violation), lvs 10 of 10 (each cell's device and ports match,
  read by the kit's KLayout deck; spiral_tank as ``inductor``), pex 5 of 5 on kimcoil's own
  extraction (wiring 1868, 1061, 932.2, 1077 and 895.1 fF for spiral_tank, spiral_sym,
  spiral_sym3, spiral_sq, spiral_oct), spec 4 of 4 (sym_srf 11.71, sq_srf 15.42, oct_srf 12.45
  GHz worst, at ss), faults 3 of 3; stretch rows: sym_q met at every corner (17.33 tt, 12.07 ss,
  27.61 ff), sq_q 6.03 and oct_q 7.76 missed at ss, printed and gating nothing.
- ``signoff run signoff/primitives.toml`` (2026-12-25): SIGNOFF PASS. drc, lvs and pex on
  capbank4_array, ccpair_n, ccpair_p, swbank4 and capbank4; spec: bank_dnl worst 0.187 LSB over
  20 mismatch samples (at most 0.5), capacitance-only extraction; faults 3 of 3 (bank_unit_short
  by lvs and by bank_dnl, guard_ring_removed by ``make check-layout``).
- ``signoff sim signoff/primitives.toml bank --corner C`` with ``[[cell]] capbank4`` at
  ``parasitics = "rc"`` (a copy of the configuration, not committed), 2026-12-26: DNL 0.506 LSB worst
  over 20 samples at tt; signoff/pending ``brief:r2:switches:wiring-r`` holds the figures.
- ``python -m kimcoil.docs.capbank doc/reports/capbank4_array.rst`` (``signoff sim`` of
  benches/capbank4_array.sp at tt, ss, ff), 2026-12-25: each bit within 0.6 % of 2^k x bit 0.
- ``python -m kimcoil.docs.bank doc/reports/bank.rst``, 2026-12-25: every code's C and Q at tt,
  ss, ff and the DNL of 20 mismatch samples.
- ``python -m kimcoil.docs.core_sizing``, ``kimcoil.docs.pairs``, ``kimcoil.docs.bank_sizing``,
  2026-12-25: the core's schematic sizing run, the pairs characterised, the bank sized on figures.
- ``make`` (``python -m kimcoil.layout.spiral design/CELL.toml build``), 2026-12-25: deck
  reading of spiral_tank w 24.812 um, s 2.02 um, d 188.812 um, nr_r 2; of spiral_sym w 15.988
  um, s 2.0 um, d 65.716 um, nr_r 4; of spiral_sym3 w 7.99 um, s 2.0 um, d 124.08 um, nr_r 4
  (w a hair under the drawn w on the 45-degree sides, rounded to the 5 nm grid; doc/spirals.rst,
  section 4).
