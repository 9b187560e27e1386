Design review
=============

R1 to R9 come from the review of the plan before design work, S1 and S2 from a second reading of the plan and the specification, U1 from a reading of the landed layout, T1 to T4 from the review of the plan's second round (sizing after layout, light lockout, stopped-clock loss), W1 to W16 from a reading of the code and documents of commit 57b94ef with four probes and a draw of five mutations outside CI, X1 and X2 from a scale sweep and an operating point on the extraction of that commit, and Y1 from the lockout's start on slow store ramps. Each row names the test or run that covers the finding. Where that part is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - At the feasibility sizing (4, 12 and 8 um, 16.9 pF) S10 cut to a tenth still gives 8.45 uA at ss, −20 °C, so the back-end switch fault is not caught.
     - high
     - The margin comes from C and every switch stays at its balance width. The tool predicts I_out with each back-end switch at a tenth, and the fault takes the switch with the widest predicted miss. An escape is listed, and no switch is narrowed to catch it.
     - ``rudder size`` predicts I_out with each back-end switch at a tenth at every corner, and ``test_widest_miss_in_either_order`` in ``tests/test_pump.py``. ``tests/test_backend_cut.py`` cuts S6, S9 and S10 of the signed record with no new sizing and runs tran on each cut layout at ss, −20 °C (W1): S9 and S10 break the current row, S6 does not and is listed. The ``backend_switch_tenth`` entry rebuilds through both passes and is caught at 5.79 uA at ss, −20 °C in the CI run of commit 634427a (Benches, Results).
   * - R2
     - A minimum inverter, a 3x inverter and a 4 um gate draw 0.077 uW at tt, 5 MHz (0.098 uW with drawn diffusion), where the operating point's cgg predicts 0.054 uW. Counting C_bs as switched capacitance predicts 2.2 uW where the bootstrap branches draw 0.18 uW.
     - high
     - Energy per cycle of each driver stage with its real load, of the bootstrap branch and of the non-overlap logic is taken from ngspice transients at every corner. The netlist carries ad, as, pd and ps, and the model bench adds the wiring capacitance of the extracted netlist.
     - ``test_chain_energy_against_the_tools_sum`` in ``tests/test_characterisation.py``: the chain simulated at every corner against the tool's summed energy, within 10% (Device fit and driver energy, Checks). The model bench judges the ``model_pdrv`` row on the extracted netlist, with 16.4% at tt in the CI run of commit ef2f938 (Benches, Model agreement and Results).
   * - R3
     - A command bench that does not read ``$SIGNOFF_NETLIST`` is refused, one that does not include ``$SIGNOFF_HEADER`` prints one figure at every corner, and schematic uniform pumps beside an extracted sized pump charge the parasitics to the sized pump alone.
     - high
     - The sized pump and the seven uniform pumps are all derived from the extracted netlist and run with its header, each in its own ngspice run.
     - ``benches/wsweep.py`` derives the seven uniform pumps from ``$SIGNOFF_NETLIST`` and runs each of the eight alone; ``tests/test_benches.py`` and the ``wsweep`` row on the extracted netlist (Benches, Sweep of uniform widths and Results).
   * - R4
     - With V_o held, I_in = 4·I_out whatever R_on is, so at ff, 85 °C a 1 um uniform pump reaches 72.3% against 65.4% for the sized pump, a gap of 7 points.
     - high
     - Only uniform pumps that meet the current row count. The tool sizes for the least driver loss at the required current and holds the predicted gap at every corner as a constraint. If no sizing meets both rows, the row is recorded out of reach with the analysis and three attempts.
     - The tool's gap prediction at every corner, a constraint of the sizing held at 0.8 points since commit 0870e93 (half a point under the row before), and the ``test_gap_*`` cases in ``tests/test_pump.py`` and ``tests/test_benches.py``. On the schematic at commit 196a6c9 the bench measured 2.82 points at ff, 85 °C, 0.44 points over the tool. On the extracted pump of commit 634427a the tool predicted 1.60 points there and the bench measured 1.47; on that of commit 0870e93 0.78 and 0.92 (Sizing, Result).
   * - R5
     - Under the open flying-capacitor fault, unlabelled inner nets take positional names, ``.ic`` names a net that no longer exists, and signoff voids the run, so the fault is not caught.
     - high
     - Every net that a bench names is labelled on metal in the top cell, on the switch side of any via stack that a fault removes.
     - ``test_every_port_and_bench_net_is_labelled_on_metal_in_the_top_cell`` in ``tests/test_pump_layout.py``, and the ``open_flying_cap_iout`` entry, caught at −1.26 uA with every ``.ic`` net found (Benches, Results).
   * - R6
     - With ``layout = ""`` the oscillator's model rows can only stand pending, and a release allows nothing open.
     - high
     - The oscillator is laid out in this release.
     - The osc configuration with a layout. Not built yet (oscillator).
   * - R7
     - res_xhigh_po (0.35 by 100 um) and a 10 by 10 um MIM spread R·C from 0.742 to 1.307 of nominal, wider than ±25%, and ngspice drops the resistor's tc1.
     - medium (stretch row)
     - A 3-bit trim of the timing capacitor, searched by the bench, with the untrimmed spread printed. The tool's prediction and the datasheet carry the card's temperature coefficient. See also S2.
     - The ``osc_tran`` trim search at every corner, which prints the trimmed and the untrimmed frequency, on the ``freq`` row (Relaxation oscillator, Results).
   * - R8
     - About 130 schematic runs of 12.8 to 20.1 s take 28 to 43 CPU-minutes against the 15 minutes budgeted for the pump.
     - medium
     - Windows from ``.ic`` set by the settling study (1.6 us), the KLU solver in every run, the eight ``wsweep`` pumps each in its own run, and a budget set again from one measured extracted run. Every CI step's time is recorded in CI step times.
     - CI step times, and Benches, Settling and Cost. CI step times gives the two-core time of the whole CI with the rc extraction and the four faults.
   * - R9
     - The swing V_o·C_bs/(C_bs + C_gate) is below V_o, so a swing of at least 1.4 V has no solution.
     - low
     - The target is a gate high level, V_ph plus the swing, of at least 1.4 V at every corner.
     - ``test_side_just_reaches_the_gate_floor`` in ``tests/test_pump.py``, and the gate cases of ``tests/test_optimise.py`` (1.399 and 1.401 V, the least of two corners in both orders). The sizing of commit 634427a predicts 1.415 to 1.442 V with the extracted gate load (Sizing, Result).
   * - S1
     - With the store at 1.2 V and V_ph at 0.25 V, the clocked pump runs backwards. On the feasibility deck at tt, 3.1 MHz it drew 3.95 uA from the store and pushed 15.7 uA into the cell, and nothing stops the clock in the dark.
     - high
     - A lockout with hysteresis holds phase A (S10 off) and stops the clock unless 4·V_ph exceeds V_o by a margin. The rule stands in Tree pump, Light lockout.
     - The run in Tree pump, Light lockout shows the case. A light-to-dark bench with the cell model is not built yet; listed as ``miss:dark_drain``.
   * - S2
     - The trim code is searched again at each temperature, so the frequency row cannot see drift, and the simulated resistor has none. With the card's coefficients the resistor alone moves f by −11% at −20 °C and +16% at 85 °C.
     - medium (stretch row)
     - The code is searched once at 27 °C for each process and passive corner and held at −20 and 85 °C, and the bench applies the body's tc1 and tc2. The rule stands in Relaxation oscillator.
     - ``osc_tran`` searches the code at 27 °C with the body law of 27 °C and holds it at the corner's temperature with that temperature's law, on the ``freq`` row at every corner (Relaxation oscillator, Trim over temperature). ``test_scale_bodies_stretches_every_resistor_and_refuses_none`` and ``test_body_factor_from_the_card`` in ``tests/test_osc.py``.
   * - U1
     - Capacitance-only extraction hides the switch terminals' resistance. The layout of da30821, signed off at 8.46 uA least with ``parasitics = "c"``, gave 7.91 uA at ss, −20 °C with ``parasitics = "rc"``, under the 8 uA row; its switch terminals sat 67 to 144 Ω from their labels through all fingers, 135 to 318 Ω to a single finger.
     - high
     - ``tree_pump`` is extracted with ``parasitics = "rc"`` for good. Switches are drawn as power devices (an mcon on every licon, met1 over every column, no finger's current along li1), the node channel lies over the switch row on 1 um tracks with 0.3 um drops, and the plates come down on met4 straps. The wiring now adds 4.9 to 16.0 Ω to every transfer-path terminal; what is left is the licons, given per switch for the sizing (Sizing, Resistance after layout).
     - The CI run of commit 813389b with ``parasitics = "rc"``: iout 8.12 uA at ss, −20 °C and SIGNOFF PASS with every fault caught, and the same in the run of commit ef2f938 (Benches, Results); the resistance tables of ``rudder resistance`` (Layout, Resistance); ``tests/test_resistance.py`` and the power-template cases of ``tests/test_layout.py``.
   * - T1
     - A lockout trip at 4·V_ph = V_o + 50 mV lets the store lose charge. Every cycle the store pays the drivers about 0.44 pC and the pump returns (C/3)·(4·V_ph − V_o), so at V_ph 0.3125 V and 3.9 MHz the pump delivers 1.11 uA and costs the store 2.70 uA.
     - high
     - The lower trip meets 4·V_ph ≥ V_o + N·(Q_drv + Q_osc)/C at the low capacitance corner (about 1.12·V_o) plus four times the comparator's offset, and the tool computes it at every corner. The light-to-dark bench holds a dim level, and its mean store current must not be negative.
     - ``rudder osc`` computes the least lower trip at every corner from the pump record's driver power, the oscillator's own predicted charge at the trip, the flying capacitor at the low capacitance corner and a 40-seed mismatch sigma of the lockout, and prints it beside the string's 5/17·V_o (Relaxation oscillator, Light lockout). ``test_trip_against_a_hand_calculation`` and ``test_trip_just_above_and_below_the_break_even`` in ``tests/test_osc.py``. The ``idle`` row holds the lockout current at V_ph 0 and under the lower trip, and ``rudder osc-lockout`` runs the lockout on a V_ph ramp with the schematic pump outside CI. The light-to-dark bench with its dim level comes with issue 16 (Maximum power point study), so ``miss:dark_drain`` stays.
   * - T2
     - With the clock held low at ff, 85 °C the extracted pump draws about 203 nA from VDRV and under 1 nA from V_o, twice the 100 nA lockout budget, while the stretch bench counted V_o alone.
     - medium
     - The stretch bench counts V_o and VDRV together in both clock states. The driver pfets are 0.18 um long, which cuts their off current twelvefold at ff, 85 °C. The sizing holds the stopped-clock store loss to at most 50 nA at every corner, at V_ph as at the corner and at V_ph = 0, as a constraint.
     - ``rudder.loss.stopped_loss`` and ``record.stopped``, with ``test_stopped_loss_just_under_and_just_over_the_limit`` and ``test_stopped_constraint_takes_the_larger_of_light_and_dark`` in ``tests/test_optimise.py`` and the held-chain cases in ``tests/test_pump.py`` and ``tests/test_characterisation.py``. The leak row gave 18.90 nA at most (ff, 85 °C) in the clean-clone CI run of commit 634427a (Sizing, Result). The V_o bound holds S10's n-well diode since that commit (W8). The lockout's own runs at the lower trip wait for the lockout.
   * - T3
     - Once the second sizing pass writes the extracted wiring into the record, the model bench would add the netlist's wiring again, 4.02 against 2.64 uW at tt.
     - high
     - The record keeps device and wiring terms apart and names the extraction that it read. The bench puts the wiring of the netlist under test in place of the record's and never beside it. The wiring is counted as the energy that VDRV gives each capacitor in the drivers' timing, lifted gates included.
     - ``test_model_bench_counts_the_wiring_once``, ``test_model_bench_replaces_the_flying_nodes_of_the_record`` and ``test_wiring_energy_against_hand_calculation`` in ``tests/test_benches.py``. model_pdrv gave 4.4% at tt in the clean-clone CI run of commit 634427a.
   * - T4
     - The plan held two sizing objectives. The efficiency one fills any area budget, so the pre-layout area estimate decides the design, and wider switches let the back-end fault escape (S10's tenth at 8.2 uA at 1.5 times today's widths).
     - medium
     - One objective, the greatest least-corner efficiency within an area budget given to the tool (60,000 um² by default), with the best efficiency printed at 40,000, 60,000 and 80,000 um². ``rudder check`` prints the tenth-cut currents with the model's error at ss, −20 °C on the final layout. A better design that lets the fault escape keeps the escape listed.
     - ``rudder size`` and ``rudder check`` (Sizing, Choice of widths and Two passes), ``test_area_budget_a_square_micron_either_side`` and the other constraint cases in ``tests/test_optimise.py``. In the clean-clone CI run of commit 634427a the backend_switch_tenth entry, rebuilt through both passes, was caught at 5.79 uA at ss, −20 °C. On the signed design itself the cut layouts of S9 and S10 break the current row while ``rudder check`` puts them over it, and S6 escapes (W1, W16).
   * - W1
     - On the signed design of commit 57b94ef ``rudder check`` put a tenth of S10, S6 and S9 at 9.12, 10.47 and 10.83 uA at ss, −20 °C, and a probe that cut S6 to 1.54 um in the signed record (netlist and layout rebuilt, no new sizing) gave 9.36 uA and 52.7%, caught only by the wsweep row. The ``backend_switch_tenth`` entry cuts in both passes, so its second pass sizes again and the entry judges another design.
     - high
     - The entry is kept and described as a sizing-step bug carried through the flow (Benches, Back-end fault). A case cuts each back-end switch of the signed record to a tenth, rebuilds netlist and layout, extracts and runs tran at ss, −20 °C, and requires the current or the efficiency row to break. No switch is narrowed.
     - ``test_a_tenth_of_a_back_end_switch_on_the_signed_design_breaks_a_row`` in ``tests/test_backend_cut.py``. On the design of commit 634427a S9 at 0.42 um gives 7.82 uA and S10 at 1.24 um 7.08 uA, and both break the current row; S6 at 1.4 um gives 10.07 uA and 54.1%, which only the wsweep row catches (3.30 points at ss, −20 °C, a study outside CI), and is listed as ``miss:test_a_tenth_of_a_back_end_switch_on_the_signed_design_breaks_a_row[S6]``. The rows that catch each cut are in Benches, Back-end cuts of the signed design.
   * - W2
     - ``test_stopped_loss_against_a_second_run`` was one strict expected failure, so its checks that hold (VDRV within 15%, the simulated V_o current under the bound, the larger state within 25%) never ran.
     - medium
     - Split into ordinary cases, with only the bound under a quarter of VDRV held high kept as the listed miss.
     - ``test_stopped_vdrv_against_a_second_run``, ``test_stopped_vo_bound_holds_the_simulated_current`` and ``test_stopped_leak_against_a_second_run`` in ``tests/test_characterisation.py``, which pass; ``test_stopped_vo_bound_under_a_quarter_of_vdrv[high]`` is listed (5.58 against 17.03 nA).
   * - W3
     - ``tests/cases/resistance/reversed.spice`` only reorders lines, so the far finger stays the same one and code that took the last node would pass.
     - low
     - ``swapped.spice`` swaps the 100 and 300 Ω resistors, so the far finger changes. ``net_table`` served only tests and is removed (W13), so the both-orders check stands on ``switch_table``'s largest finger and on the solver's figure for each finger.
     - ``test_the_largest_finger_in_either_order`` in ``tests/test_resistance.py``.
   * - W4
     - The held-store bound's hand check gave S1 and S2 equal widths, so taking one switch for the other passed.
     - low
     - S1 at 4 um and S2 at 6 um, with the hand figure restated (30 and 44 nA plus the well term).
     - ``test_stopped_loss_against_hand_calculation`` in ``tests/test_pump.py``.
   * - W5
     - The optimiser's tests held no gate level just over 1.4 V, no gap just under its aim and no two corners with unequal gate levels.
     - low
     - Cases for 1.401 V, 2.49 points and gate levels of 1.399 and 1.6 V in both orders.
     - ``test_gate_level_under_the_floor_is_refused``, ``test_gate_level_takes_the_least_corner_in_either_order`` and ``test_gap_just_over_its_aim_is_refused`` in ``tests/test_optimise.py``.
   * - W6
     - The model bench charged the flying nodes at ``ripple_v`` (I_out/(F_clk·C)), where the tool used the slow-switching swing.
     - medium
     - The record keeps the swing that the tool used (``swing_v``) and the bench passes it; ``ripple_v`` is gone.
     - ``test_model_bench_charges_c3_bottom_at_the_records_swing`` in ``tests/test_benches.py`` (0.28 uW at 0.1 V, 0.24 uW at 0.2 V).
   * - W7
     - C3's bottom plate is charged through C2 stacked on V_ph, so V_ph pays 2·V_ph·C·(2·V_ph − d) a cycle, where ``loss.plate_power`` and ``wiring.node_power`` charged C·(2·V_ph − d)². The same holds for every flying node: the model read C3's bottom 16% low and C1's and C3's tops 33% low.
     - medium
     - Both go through one ``node_power`` that charges each capacitance at V_ph times the charge multiplier of its nodes (Sizing, Flying-node charge). The sizing moved little: the same 38 units, S1 and S5 from 11.165 to 11.0 um, S4 and S8 from 13.51 to 14.625 um, S2 and S6 from 15.45 to 14.0 um, S10 from 11.43 to 12.42 um.
     - ``test_node_power_against_a_second_simulation`` (an ideal pump with 0.2 pF on five nodes and two pairs, within 3%) and ``test_node_power_against_hand_calculation`` in ``tests/test_optimise.py``; 1 pF on c3b, c3t and c1t of the rc extraction of commit 57b94ef at tt, within 0.6% of the formula with the simulated swing (Sizing, Flying-node charge).
   * - W8
     - The stopped-clock bound left out S10's n-well diode to the substrate, which V_o feeds in both clock states.
     - low
     - The fit measures the kit's n-well diode card per um² and per um at every corner, and the bound adds S10's well, taken as a box over the drawn one. It is 0.28 pA at 85 °C against a bound of nA.
     - ``test_well_diode_against_a_second_run`` in ``tests/test_characterisation.py``, ``test_well_box_holds_the_drawn_pfet_well`` in ``tests/test_pump_layout.py``, ``test_missing_or_garbled_stopped_currents_fail`` and the hand check of W4 in ``tests/test_pump.py``.
   * - W9
     - ``rudder report`` set the second pass's prediction, which holds the extracted wiring, beside tran on the schematic: −10.6% on the current and +82.9% on the driver power at tt, in a run at review.
     - medium
     - The report sets the second pass's prediction beside tran on the extraction of the final layout.
     - Sizing, Tool against tran at tt: −4.7% on the current and +3.7% on the driver power in the clone of the run of commit 634427a; the report's error cases in ``tests/test_pump.py``.
   * - W10
     - ``rudder resistance`` read ``build/signoff/pump/netlists/tree_pump.spice``, which a clean build lacks.
     - low
     - It and ``layout-report``, ``settle`` and ``fringe`` read ``build/extracted/tree_pump.spice``, which ``make pump`` writes.
     - ``test_rudder_resistance_reads_the_extraction_that_make_writes`` in ``tests/test_resistance.py``.
   * - W11
     - ``rudder.benches``, ``record`` and ``fringe`` imported each other in a circle.
     - low
     - The tran deck's lines and the standalone header are in ``rudder.deck``, under record, fringe, settle and benches.
     - ``test_no_module_of_the_tool_imports_one_that_imports_it`` in ``tests/test_modules.py``, which names the circle on commit 57b94ef.
   * - W12
     - The slow-switching swing was written in three modules, the tenth and its 0.42 um floor in two, the gap pick in two, and ``record.start_state`` went unread while the tran deck wrote its own.
     - low
     - ``loss.slow_swing``, ``loss.tenth_width`` and ``optimise.best_gap`` are the one source of each. The record's start state is dropped, and the tran deck keeps its own until its start is generated.
     - The records of both passes stood to the digit, but for the dropped start state, before W7 moved them. The gap cases of ``tests/test_pump.py`` and ``tests/test_benches.py`` in both orders.
   * - W13
     - ``resistance.net_table`` and ``record.chains_of`` served only tests, the loss model's smooth driver branch was never taken, two modules opened with summaries and the sweep bench kept run timings in a docstring.
     - low
     - Removed.
     - The whole test suite in the CI run of commit 634427a.
   * - W14
     - Sizing, Benches and this table quoted figures of earlier sizings (a model without the terminal resistance, 10.499 against 10.948 uA, S10 at 6.03 um, a 9.5 fF paragraph with no run).
     - low
     - Every results table renewed from the clean-clone CI run of commit 634427a; studies that ran on earlier layouts name their commit.
     - Sizing, Result and Benches, Results.
   * - W15
     - The locked pending list gained ``unbuilt:mppt/control`` and ``unbuilt:pump4/block``.
     - low
     - Copied into ``signoff/pending``.
     - ``signoff lock`` (LOCK PASS).
   * - W16
     - Found while mending W1: with the model's error at ss, −20 °C, ``rudder check`` puts a tenth of S9 at 11.12 uA and of S10 at 9.55 uA, where the cut layouts give 7.82 and 7.08 uA. The tool flagged an escape that does not happen, and could as well miss one the other way.
     - medium
     - None yet; the cause is not found. The cut switch alone then sets much of R_FSL, where the quadrature of R_SSL and R_FSL is least exact, but that was not measured.
     - ``test_tenth_cut_prediction_against_the_cut_layout`` in ``tests/test_backend_cut.py`` (within 10%): S6 passes, S9 and S10 are listed misses.
   * - X1
     - At ss, −20 °C the pump of 57b94ef was limited by its bootstrap capacitors, not its switches: twice the switch widths alone lost 2.5 points, twice the switches with twice C_bs gained 2.8 (57.14 to 59.96%). C_bs was the least side that met the 1.4 V gate floor and no variable of the search.
     - high
     - C_bs climbs a ladder of sides about 10% apart from that least side while the least-corner efficiency rises and the gate's peak stays under 1.8 V, each side a candidate, at the cost of its charge from VDRV, its bottom plate and its area (Sizing, Choice of widths, capacitance and C_bs). The sizing chose 17.5 by 17.5 um, and the lifted gates stand near 1.57 V.
     - ``test_trial_*`` and ``test_side_ladder_against_hand_figures`` in ``tests/test_optimise.py``; ``test_predicted_gate_level_within_20_mv_of_tran_at_ss_cold`` in ``tests/test_gates.py`` on the check run of ``make pump``; ``rudder gates`` at every corner and the sign-off's figures (Sizing, Result).
   * - X2
     - With CLK held high at ff, 85 °C, V_ph gave 3.24 uA to VSS through S5, S6 and S9 on the extraction of 57b94ef, since S12 refreshes g6 to V_ph while S9 grounds C3's bottom. The path conducts in every phase A.
     - medium
     - The loss model prices it as S6's off current at V_gs = V_ds = V_ph, and the record gives it and its cost at every corner. A refresh of g6 from C3's bottom, tried on the schematic, holds g6 at 1.19 V in phase B and loses at every corner, so the circuit is kept; a refresh to any level under V_ph loses the same way (Sizing, Phase-A shunt through S6). The search weighs the path in the leakage term.
     - ``test_phase_a_shunt_against_hand_calculation`` and ``test_phase_a_shunt_against_an_operating_point_at_ff_hot`` in ``tests/test_gates.py``.
   * - Y1
     - A store rising over 50 us or 1 ms keeps CLK low long after the ramp, where the datasheet gave about a microsecond.
     - low
     - The datasheet and Light lockout name the 1 us rise.
     - None; no bench ramps the store more slowly.
