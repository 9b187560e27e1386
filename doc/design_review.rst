Design review
=============

R1 to R9 come from the review of the plan before design work, S1 and S2 from a second reading of the plan and the specification, U1 from a reading of the landed layout, and T1 to T4 from the review of the plan's second round (sizing after layout, light lockout, stopped-clock loss). Each row names the test or run that covers the finding. Where that part is not built yet, the row says so and the item stands in ``signoff/pending``.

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
     - ``rudder size`` predicts I_out with each back-end switch at a tenth at every corner (Sizing, Result: S10's tenth gives 6.30 uA at ss, −20 °C against 8.82 uA uncut), and ``test_widest_miss_in_either_order`` in ``tests/test_pump.py``. The ``backend_switch_tenth`` entry cuts S10, rebuilds record, netlist and layout, and is caught on the extracted netlist (4.90 uA at ss, −20 °C in the CI run of commit ef2f938, Benches, Results).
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
     - The tool's gap prediction at every corner, which narrowed the sizing to 0.53 of its balance widths (2.38 points predicted at ff, 85 °C, Sizing, Result), and the ``test_gap_*`` cases in ``tests/test_pump.py``. On the schematic at commit 196a6c9 the bench measured 2.82 points at ff, 85 °C, 0.44 points over the tool, so the tool holds its prediction half a point under the row. On the extracted pump of commit ef2f938 the bench measured 2.05 points there (Benches, Results).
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
     - The ``osc_tran`` trim search at every corner. Not built yet (oscillator trim).
   * - R8
     - About 130 schematic runs of 12.8 to 20.1 s take 28 to 43 CPU-minutes against the 15 minutes budgeted for the pump.
     - medium
     - Windows from ``.ic`` set by the settling study (1.6 us), the KLU solver in every run, the eight ``wsweep`` pumps each in its own run, and a budget set again from one measured extracted run. Every CI step's time is recorded in CI step times.
     - CI step times, and Benches, Settling and Cost. CI step times gives the two-core time of the whole CI with the rc extraction and the four faults.
   * - R9
     - The swing V_o·C_bs/(C_bs + C_gate) is below V_o, so a swing of at least 1.4 V has no solution.
     - low
     - The target is a gate high level, V_ph plus the swing, of at least 1.4 V at every corner.
     - ``test_side_just_reaches_the_gate_floor`` in ``tests/test_pump.py``; the sizing predicts 1.576 to 1.581 V at every corner (Sizing, Result).
   * - S1
     - With the store at 1.2 V and V_ph at 0.25 V, the clocked pump runs backwards. On the feasibility deck at tt, 3.1 MHz it drew 3.95 uA from the store and pushed 15.7 uA into the cell, and nothing stops the clock in the dark.
     - high
     - A lockout with hysteresis holds phase A (S10 off) and stops the clock unless 4·V_ph exceeds V_o by a margin. The rule stands in Tree pump, Light lockout.
     - The run in Tree pump, Light lockout shows the case. A light-to-dark bench with the cell model is not built yet; listed as ``miss:dark_drain``.
   * - S2
     - The trim code is searched again at each temperature, so the frequency row cannot see drift, and the simulated resistor has none. With the card's coefficients the resistor alone moves f by −11% at −20 °C and +16% at 85 °C.
     - medium (stretch row)
     - The code is searched once at 27 °C for each process and passive corner and held at −20 and 85 °C, and the bench applies the body's tc1 and tc2. The rule stands in Relaxation oscillator.
     - The resistor runs in Relaxation oscillator show the case. The held-code search is not built yet; listed as ``miss:trim_drift``.
   * - U1
     - Capacitance-only extraction hides the switch terminals' resistance. The layout of da30821, signed off at 8.46 uA least with ``parasitics = "c"``, gave 7.91 uA at ss, −20 °C with ``parasitics = "rc"``, under the 8 uA row; its switch terminals sat 67 to 144 Ω from their labels through all fingers, 135 to 318 Ω to a single finger.
     - high
     - ``tree_pump`` is extracted with ``parasitics = "rc"`` for good. Switches are drawn as power devices (an mcon on every licon, met1 over every column, no finger's current along li1), the node channel lies over the switch row on 1 um tracks with 0.3 um drops, and the plates come down on met4 straps. The wiring now adds 4.9 to 16.0 Ω to every transfer-path terminal; what is left is the licons, given per switch for the sizing (Sizing, Resistance left after layout).
     - The CI run of commit 813389b with ``parasitics = "rc"``: iout 8.12 uA at ss, −20 °C and SIGNOFF PASS with every fault caught, and the same in the run of commit ef2f938 (Benches, Results); the resistance tables of ``rudder resistance`` (Layout, Resistance); ``tests/test_resistance.py`` and the power-template cases of ``tests/test_layout.py``.
   * - T1
     - A lockout trip at 4·V_ph = V_o + 50 mV lets the store lose charge. Every cycle the store pays the drivers about 0.44 pC and the pump returns (C/3)·(4·V_ph − V_o), so at V_ph 0.3125 V and 3.9 MHz the pump delivers 1.11 uA and costs the store 2.70 uA.
     - high
     - The lower trip meets 4·V_ph ≥ V_o + N·(Q_drv + Q_osc)/C at the low capacitance corner (about 1.12·V_o) plus four times the comparator's offset, and the tool computes it at every corner. The light-to-dark bench holds a dim level, and its mean store current must not be negative.
     - Not built yet. The tool's trip and the lockout come with issue 14 (Relaxation oscillator, part 1), the light-to-dark bench with its dim level with issue 16 (Maximum power point study). Listed as ``miss:dark_drain``.
   * - T2
     - With the clock held low at ff, 85 °C the extracted pump draws about 203 nA from VDRV and under 1 nA from V_o, twice the 100 nA lockout budget, while the stretch bench counted V_o alone.
     - medium
     - The stretch bench counts V_o and VDRV together in both clock states. The driver pfets are 0.18 um long, which cuts their off current twelvefold at ff, 85 °C. The sizing holds the stopped-clock store loss to at most 50 nA at every corner, at V_ph as at the corner and at V_ph = 0, as a constraint.
     - ``rudder.loss.stopped_loss`` and ``record.stopped``, with ``test_stopped_loss_just_under_and_just_over_the_limit`` and ``test_stopped_constraint_takes_the_larger_of_light_and_dark`` in ``tests/test_optimise.py`` and the held-chain cases in ``tests/test_pump.py`` and ``tests/test_characterisation.py``. The leak row gave 18.99 nA at most (ff, 85 °C) in the clean-clone CI run of commit 04129d9 (Sizing, Result). The lockout's own runs at the lower trip wait for the lockout.
   * - T3
     - Once the second sizing pass writes the extracted wiring into the record, the model bench would add the netlist's wiring again, 4.02 against 2.64 uW at tt.
     - high
     - The record keeps device and wiring terms apart and names the extraction that it read. The bench puts the wiring of the netlist under test in place of the record's and never beside it. The wiring is counted as the energy that VDRV gives each capacitor in the drivers' timing, lifted gates included.
     - ``test_model_bench_counts_the_wiring_once``, ``test_model_bench_replaces_the_flying_nodes_of_the_record`` and ``test_wiring_energy_against_hand_calculation`` in ``tests/test_benches.py``. model_pdrv gave 4.9% at tt in the clean-clone CI run of commit 04129d9.
   * - T4
     - The plan held two sizing objectives. The efficiency one fills any area budget, so the pre-layout area estimate decides the design, and wider switches let the back-end fault escape (S10's tenth at 8.2 uA at 1.5 times today's widths).
     - medium
     - One objective, the greatest least-corner efficiency within an area budget given to the tool (60,000 um² by default), with the best efficiency printed at 40,000, 60,000 and 80,000 um². ``rudder check`` prints the tenth-cut currents with the model's error at ss, −20 °C on the final layout. A better design that lets the fault escape keeps the escape listed.
     - ``rudder size`` and ``rudder check`` (Sizing, Choice of widths and Two passes), ``test_area_budget_a_square_micron_either_side`` and the other constraint cases in ``tests/test_optimise.py``. In the clean-clone CI run of commit 04129d9 the backend_switch_tenth entry, rebuilt through both passes, was caught at 4.36 uA at ss, −20 °C.
