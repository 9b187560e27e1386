Sizing
======

``make size`` (``rudder size``, twice, Two passes) turns the fits of ``build/fit`` into the sizing record ``build/size/tree_pump.json``: the width, fingers and driver chain of every switch, the flying-capacitor unit count, the bootstrap capacitor, the bounding box and the predictions at every corner. ``make netlist`` (``rudder netlist``) writes ``build/netlist/tree_pump.spice`` from that record, and signoff takes it as the schematic of ``tree_pump``. ``rudder report`` sets the second pass's predictions at tt beside the tran bench on the extracted layout. The current row (8 uA) and the sweep gap (3 points) are read from ``signoff/pump.limits.toml``.

Loss model
----------

With V_o held by a source each transfer switch carries the output charge once a cycle (a_i = 1), so

    R_SSL = N/(C·F_clk),    R_FSL = Σ 2·a_i²·R_on,i,    I_out = ((N+1)·V_ph − V_o)/sqrt(R_SSL² + R_FSL²)

with N = 3, which is eq. 5.2 where R_FSL vanishes and eq. 5.5 per switch where R_SSL does (Micro Scale Energy Harvesting for Ultra-Low Power Systems, sections 5.2 and 5.4.2). R_on,i is eq. 5.14 with mu·C_ox and V_th of the local fits at the path's own gate drive and source-body bias (Device fit and driver energy), plus, in the second pass, the extracted wire resistance of its terminals. As in the thesis's Table 5.1, the levels are those of the slow-switching limit, in which each flying capacitor swings by d = ((N+1)·V_ph − V_o)/N, 0.133 V at the nominal bias.

======== ========= ======= ============ =============== =================== ================
group    switches  phase   gate level   channel level   source-body bias    driver load
======== ========= ======= ============ =============== =================== ================
front    S1, S5    B, A    V_o          V_ph − d/4      V_ph − d/2          nfet at V_ph
rail     S3, S7    B, A    V_o          0               0                   nfet at 0
lift     S4, S8    A, B    V_o          V_ph            V_ph                nfet at V_ph
mid      S2, S6    A, B    V_gh         2·V_ph − d      2·V_ph − 1.5·d      bootstrap branch
back     S9        A       V_o          0               0                   nfet at 0
out      S10       B       V_o          V_o + d/4       0 (well at V_o)     pfet at V_o
======== ========= ======= ============ =============== =================== ================

In the record the groups are named ``front_top``, ``rail``, ``front_bottom``, ``mid``, ``back_rail`` and ``back_out``. The pfet is taken in its own polarity from its well at V_o, with its gate at ground.

The gate high level of S2 and S6 is V_gh = V_ph + V_o·C_bs/(C_bs + C_x), where C_x = k·W_mid + c0 is fitted at each corner to the gate levels of the six characterised bootstrap branches, and C_bs comes from the corner's measured MIM density. In the second pass C_x also holds the extracted capacitance of the heavier lifted gate to every net but its own plate, and C_bs the lighter gate's capacitance to its plate. In the record named in Result the first layout put 8.3 fF on g2 and 9.1 fF on g6, and 4.7 and 4.8 fF between each gate and its own plate, which take V_gh of the final design (C_bs 17.5 um, S2 and S6 6.72 um) at ss, −20 °C from 1.585 V to 1.567 V (g2) and 1.566 V (g6). The record gives each gate's level (``gate_high_by_gate_v``); ``rudder check`` sets both against tran on the final extraction at ss, −20 °C, and ``rudder gates`` at every corner (Result).

The powers are:

- switch loss P_sw = I_out·((N+1)·V_ph − V_o) plus the power that V_ph pays for the flying nodes' parasitics (Flying-node charge). In the first pass those are the bottom plates, F_clk·C_bp·(2·V_ph² + 2·V_ph·(2·V_ph − d)), where C_bp is the extracted plate capacitance per um² of the flying-capacitor cell times the capm area of one capacitor; in the second pass they are the extraction's own (Two passes);
- driver loss P_drv, the device terms F_clk·(Σ chains + 2·bootstrap branches + non-overlap generator) plus the wiring terms. Each chain is summed as in Device fit and driver energy, Driver energy; a bootstrap branch is V_o²·(C_bs in series with C_x) plus its x3 and x1 stages, scaled by the mean ratio of the characterised branches to that formula (0.96 to 1.05 by corner), plus the x1 stage before its x3. The wiring terms are the bootstrap bottom plates, which the kit's MIM model lacks, in the first pass, and the extracted wiring of the driven and lifted nets in the second;
- leakage of every switch while it is off, for half a period, from the off-state tables of the fit; S6 conducts weakly in phase A, when its gate is refreshed to V_ph and C3's bottom is at ground (Phase-A shunt through S6).

The input power is (N+1)·V_ph·I_out plus the bottom-plate and leakage loss, and the efficiency is (V_o·I_out − P_drv)/P_in. Thesis eq. 5.12 (an endless taper-3 chain on every switch) and eq. 7.9 (the least loss at the thesis's balance width) are printed beside the tool's figures for the ten transfer switches.

Flying-node charge
------------------

A capacitance on a flying node is charged through the flying capacitors stacked under it, and V_ph refills each of them in the other phase. V_ph therefore pays k·V_ph for every unit of charge that the capacitance takes from phase A to phase B, and not the node's own swing. For a capacitance C between nodes a and b, whose levels in phase B less those in phase A are ΔV_a and ΔV_b,

    P = F_clk·V_ph·(k_a − k_b)·C·(ΔV_a − ΔV_b)

======== ===================== ==========
node     ΔV                    k
======== ===================== ==========
c1b      −V_ph                 −1
c1t      −(V_ph − d)           −1
c2b      V_ph                  1
c2t      V_ph − d              1
c3b      2·V_ph − d            2
c3t      V_o − 2·V_ph + d      2
rail     0                     0
======== ===================== ==========

C3's bottom plate, for one, rises through C2 stacked on V_ph, so V_ph gives its charge once through S8 in phase B and once more through S5 when C2 is refilled in phase A: 2·V_ph·C·(2·V_ph − d) a cycle, where C·(2·V_ph − d)² would read it 16% low. A capacitance across one flying capacitor costs nothing, since k is the same at both plates. ``rudder.wiring.node_power`` holds the table and the model's bottom plates go through it too.

``test_node_power_against_a_second_simulation`` in ``tests/test_optimise.py`` adds 0.2 pF in turn to five nodes and between two node pairs of a pump with ideal 100 Ω switches and 10 pF capacitors (``tests/cases/benches/ideal_pump.spice``), and holds what V_ph pays beyond 4·V_ph·I_out within 3% of the formula; C·ΔV² would miss C3's top and C1's top by 33%. On the rc extraction of the layout of commit 57b94ef at tt (outside CI, 2026-12-23), 1 pF added from a node to VSS cost this much beyond 4·V_ph·ΔI_out:

======== ============ ============ ============== ================== ================
node     ΔI_out (uA)  ΔP_in (uW)   extra (uW)     formula, simulated formula at d;
                                                  ΔV (uW)            C·ΔV² at d (uW)
======== ============ ============ ============== ================== ================
c3b      −1.092       +0.821       2.568          2.573              2.667; 2.222
c3t      −1.772       −0.733       2.102          2.114              2.133; 1.422
c1t      −0.411       −0.117       0.540          0.540              0.533; 0.356
======== ============ ============ ============== ================== ================

Each 1 pF also costs 2 to 9% of the current, which must come out of ΔP_in before either formula can be set against it.

Phase-A shunt through S6
------------------------

In phase A S12 refreshes g6 to V_ph, S5 holds C2's top at V_ph and S9 grounds C3's bottom, so S6 sees V_ph from gate and drain to a grounded source, and V_ph drives a current to ground through S5, S6 and S9 in every phase A, and with the clock held high. ``rudder.loss.phase_a_shunt`` reads it from S6's off-state table at V_gs = V_ds = V_ph and V_sb = 0; the leakage term pays it at V_ph for half a period. The record gives it at every corner (``shunt_ua``) with what it costs (``shunt_pts``, the efficiency without S6's term less the efficiency), and ``rudder size`` prints both. ``test_phase_a_shunt_against_an_operating_point_at_ff_hot`` in ``tests/test_gates.py`` sets the prediction at ff, 85 °C against the current that V_ph gives the extraction with CLK held high, within 25%.

The shunt grows with S6's width and with temperature. The record named in Result predicts:

========= ========== ==========
corner    shunt      cost
          (uA)       (pts)
========= ========== ==========
tt        0.079      0.03
tt_cold   0.012      0.01
tt_hot    0.383      0.16
ss_cold   0.002      0.00
ss_hot    0.111      0.05
ff_cold   0.083      0.04
ff_hot    1.431      0.62
========= ========== ==========

An operating point of the final extraction at ff, 85 °C with CLK held high gave 1.355 uA from V_ph, so the prediction reads 5.6% high there (``rudder.record.shunt_check``, outside CI on the same build; the test repeats it in CI). The 3.24 uA of the review came from S6 at 14.0 um; the final S6 is 6.72 um. The path costs 0.62 points at ff, 85 °C, which is not the least efficient corner, and under 0.2 elsewhere.

A mend was tried on the schematic netlist of that record (``build/netlist/tree_pump.spice``, outside CI): S12's source moved from VPH to C3's bottom, so that g6 is refreshed to ground in phase A and S6 is off there. The lift then starts from ground, and g6 reaches only V_o·C_bs/(C_bs + C_x):

================ ========== ======== ========== ============
corner           netlist    I_out    eff        g6 high
                            (uA)     (%)        (V)
================ ========== ======== ========== ============
tt               as built   19.74    70.18      1.590
tt               mended     7.87     62.95      1.192
ss, −20 °C       as built   15.80    69.36      1.590
ss, −20 °C       mended     2.74     43.05      1.191
ff, 85 °C        as built   17.95    68.64      1.589
ff, 85 °C        mended     12.45    66.59      1.190
================ ========== ======== ========== ============

The schematic has no wiring, so its efficiencies stand above the extraction's; the two netlists differ only in S12's source.

The mend loses at every corner and is not kept. A refresh to any level L under V_ph loses the same way: the lift V_o·C_bs/(C_bs + C_x) is under V_o = 1.2 V, so g6 reaches at most L + 1.2 V, and with C_bs already at 17.5 um the lift is 0.97·V_o; each 0.1 V taken off the refresh level comes off S6's gate drive in phase B at every corner, to save a loss of under a point at ff, 85 °C alone. Phase B, the lockout's hold state, is unchanged.

Chains
------

A chain has taper-3 stages from a minimum inverter until its last stage drives the switch gate at a fanout of 3 or less, counted in the characterised energies at tt. A chain of even length starts from phase A or B and one of odd length from its complement AN or BN, so that an nfet is on in its phase and S10's gate is low in phase B. The bootstrap plates are driven by an x1 and an x3 stage, as characterised, and S11 and S12 by one x1 stage from the complement.

Store loss with the clock stopped
---------------------------------

``rudder.loss.stopped_loss`` predicts the current that the store pays with CLK held low and held high, from VDRV and from V_o, and gives the larger state. ``rudder.record.chains`` gives the chains of a design as the record builds them. Held low, B and AN are high; held high, A and BN are. Each stage inverts its input, so the first stage holds the opposite level to the chain's input and the second the same. A stage whose output is high leaks through its nfet and one whose output is low through its pfet, each at the held current per unit of stage of the fit (Device fit and driver energy). VDRV pays the switches' chains, the bootstrap branches (the chains on the C_bs plates and those of S11 and S12) and the non-overlap generator in that clock state.

The V_o current is bounded from the off-state tables of the fit and the kit's n-well diode. V_o feeds S10's n-well, which leaks into the substrate in both clock states, and reaches the rest of the pump only through S10. Held low, S10 is on and puts V_o on C3 top, and S2 leads on from there, with its gate and source held at V_ph by S11 and S1, beside S2's drain junction to the substrate. The bound is S2 at V_gs = 0 with V_o − V_ph across it plus S2 at V_gs = 0 with V_o across it and no body bias, whose drain current holds one such junction. Held high, S10 is off, and what it passes can leave C3 top and C1 top, which S2 joins, only through S1, whose gate is at ground and source at VPH, and through S2's two junctions, so the bound is S1 at V_gs = 0 with V_o − V_ph across it plus twice the junction term. S10 with V_o across it would bound the same current, but at ff, 85 °C that reads 66.5 nA for a 6.765 um S10, over the constraint on its own. ``vph`` sets the cell's level, 0 for the lockout, where S2 holds V_o across it. The sizing takes the larger of V_ph as at the corner and V_ph = 0 as its constraint.

The well term is the reverse current of the kit's n-well diode card (``sky130_fd_pr__model__parasitic__diode_pd2nw``) at V_o per um² and per um of edge, which ``make fit`` measures at every corner with ngspice's least conductance set out of the way (Device fit and driver energy), times a box that holds S10's drawn well with its tap (``rudder.kit.pfet_well``). ``test_well_box_holds_the_drawn_pfet_well`` holds the box over the drawn well and within 30% of it, and ``test_well_diode_against_a_second_run`` sets the two terms against one diode of S10's size at ff, 85 °C. The term is 0.28 pA at 85 °C and under 1 fA at 27 °C and below, against a bound of nA.

The record named in Result predicts, at V_ph = 0.4 V:

======== ========== =================== ========== =================== =========
corner   low: VDRV  low: V_o bound      high: VDRV high: V_o bound     larger
         (nA)       (nA)                (nA)       (nA)                (nA)
======== ========== =================== ========== =================== =========
tt       0.109      0.028               0.106      0.050               0.156
tt_hot   3.167      0.294               2.941      0.561               3.501
ss_hot   0.686      0.086               0.638      0.160               0.798
ff_hot   18.436     1.479               17.033     2.824               19.914
======== ========== =================== ========== =================== =========

At V_ph = 0 the largest is 21.31 nA at ff, 85 °C. The cold corners lie near 0.1 nA, where ngspice's least conductance sets the figure. The stretch bench measured 18.65 nA there (Benches, Results). The prediction is compared with an operating point of the schematic at ff, 85 °C in both states, and a held 1-3 chain with a second run in both states, in ``tests/test_characterisation.py``: VDRV within 15% in each state, the simulated V_o current under the bound in each, and the larger state within 25%. Held high, the V_o bound, 2.82 nA, is under a quarter of VDRV's 17.03 nA, as ``test_stopped_vo_bound_under_a_quarter_of_vdrv`` asks; with S1 and S2 of commit 634427a (11.0 and 14.0 um) it read 5.58 nA and the case was a listed miss. The bound still errs high.

The driver stages keep nfet_01v8_lvt. With the clock held low at ff, 85 °C a minimum stage leaks 9.1 nA through a 0.15 um pfet_01v8 with its output low and 0.065 nA through the nfet with its output high, so the pfets were lengthened to 0.18 um (0.77 nA a stage, three quarters of the drive), while nfet_01v8 in every stage would have saved 1.3 nA of 203 nA for a quarter less nfet drive.

Choice of widths, capacitance and C_bs
--------------------------------------

The tool has one objective: the greatest efficiency at the least efficient corner, within an area budget (``rudder size --budget``, 60,000 um² by default). A candidate must meet at every corner:

================================ ========================================================
constraint                       bound
================================ ========================================================
I_out                            8.8 uA, the current row plus 10%
gate high level of S2 and S6     1.4 V, with the drivers' largest simulated kick under 1.8 V
predicted sweep gap              0.8 points: the design target of 1.0 point less 0.2, within the row of 3 (``rudder size --gap`` sets another aim)
store loss with the clock held   50 nA, V_o and VDRV together, in either clock state
bounding box                     the area budget
================================ ========================================================

The search runs over the flying-capacitor unit count and one scale for all six width groups:

1. The groups share a total switch resistance. Each group adds 2·ρ_g/W_g to R_FSL and e_g·W_g to the driver energy a cycle, where ρ_g is R_on of its switches at 1 um and e_g the energy per um of gate of an endless taper chain (for S2 and S6, the slope of the bootstrap branch's energy with the gate width). For a given R_FSL the sum of energies is least at W_g ∝ sqrt(ρ_g/e_g), which is the per-path form of the balance of conduction and switching loss in the thesis's eq. 7.8 and 7.9. The shares are taken at the corner that binds the start design, and then again at the least efficient corner of each pass's choice, until a choice repeats.
2. For every unit count whose three arrays fit the largest budget, the widest group takes each width from 0.42 to 64 um in 10% steps, and the others follow their shares. Widths are snapped to whole fingers (1 um nfet, 2 um pfet). C_bs starts from the smallest side in 0.5 um steps that lifts the mid switch's gate to 1.4 V at every corner and climbs a ladder of sides about 10% apart (on the 0.5 um step, up to 30 um) while the least-corner efficiency rises and the gate's peak, its high level plus the drivers' largest simulated kick, stays under 1.8 V at every corner. Each side climbed is a candidate of its own, so that a side that the area budget refuses leaves the smaller one. A larger C_bs costs what the model already holds for it: the charge that VDRV gives it each cycle (V_o² times C_bs in series with C_x, at the branches' fitted scale), its bottom plate to the substrate, and the area over the gate channel that the floor plan gives it; it raises the lifted gates' level and so lowers R_on of S2 and S6, most at ss, −20 °C.
3. The candidates are taken in order of least-corner efficiency, and the first that meets every constraint is the design. The same list gives the best design at 40,000, 60,000 and 80,000 um², which ``rudder size`` prints so that the area is chosen on purpose.
4. The design at each budget is then refined: each group's width a step 10% wider or narrower in turn, with the C_bs ladder climbed again for each, while the least-corner efficiency rises and every constraint holds.

The bounding box is estimated from the floor plan that ``rudder layout`` draws: three arrays side by side over the switch row (each with as many columns as still leave it at least as tall as wide, 21 um a unit), the switch and logic rows under them, and the bootstrap capacitors over the gate channel (Layout, Floor plan). The estimate is checked against the drawn bounding box of the built layout.

Two passes
----------

A sizing is done twice. The first pass sizes on the schematic, with the bootstrap and flying-capacitor bottom plates of the model standing for the layout. ``make`` then writes its netlist and layout, extracts them with ``signoff extract`` as the sign-off extracts the pump (``parasitics = "rc"``), and sizes again with the wiring of that extraction:

- the capacitance of every driven net (a net that a transistor inside a driver subcircuit charges), a capacitor between two driven nets shared half and half. A switch's gate and its chain's inner nets are scaled with the switch's width, the phase nets and the non-overlap generator's nets are taken as extracted. Each costs V_o²·F_clk·C in the driver power, and the bootstrap bottom plates of the model give way to it;
- the capacitance of every flying node to every other net that holds still or to another flying node, scaled with the unit count. Each costs F_clk·C·(ΔV_a − ΔV_b)², where ΔV is a node's level in phase B less its level in phase A, and it replaces the model's bottom plates in the input power;
- the wire resistance in series with each transfer switch: both of its terminals to their labels with all fingers at once, and each flying node's label to all of its plates (``rudder resistance``). It adds to R_on,i in R_FSL, as extracted.

A kind of capacitance that the extraction does not carry keeps the model's plates, so an extraction without wiring leaves the first pass's design and predictions as they were. The record keeps the device terms (``pdrv_device_uw``) and the wiring terms (``pdrv_wiring_uw``, ``pplate_uw``, ``r_wire_kohm``) apart, and names the extraction that it read under ``wiring``. The model bench puts the wiring of the netlist under test in place of the record's and never beside it (Benches, Model agreement).

The second pass also runs the tran bench on the first pass's extraction at ss, −20 °C and sets the model's current for that design beside it. The tool prints the tenth-cut currents of the final design there with that error, so that a catch within the model's error of the row shows before the sign-off meets it.

Pass time. The search evaluates the loss model about a million times a pass (each unit count, width scale and C_bs side at seven corners, over up to ten share passes). ``rudder.fit`` keeps each leakage and R_on read of its tables, ``rudder.loss`` keeps the terms that do not follow the unit count for each width set, side and extraction, and the search reads only the efficiency, the current and the gate level of each candidate (``loss.figures``, the same arithmetic as ``evaluate``); the area of each candidate is kept too. On one core, outside CI on 2026-12-24, the first pass of the record named in Result took 22 s and the second 72 s, of which about 30 s is its tran run, where the code of that record took 61 s and over 6 minutes (its CI step of both passes, the first layout and extraction took 454 s), and the code of commit 2fd6bb0 134 s under the profiler for a first pass of a search without the C_bs ladder. Both records came out the same to the digit as that record's (``cmp`` of the JSON files, the file paths aside); the caches were also checked against the records of 2fd6bb0 with its search. A pass of a few seconds is not reached: the rest is the model's Python for each evaluation, about 20 us.

Result
------

The figures below come from the clean-clone CI run of commit 0870e93 on 2026-12-24 (eight cores, empty HOME, CI step times), whose last line was SIGNOFF PASS: the sizing record and ``rudder check`` of its ``make``, and the sign-off's figures on the extracted netlist.

``rudder size`` chose 38 units of 20 by 20 um per flying capacitor (19 rows of 2), C_bs 17.5 by 17.5 um and a bounding box of 127.6 by 469.9 um, 59,974 um², as estimated; the layout draws 127.6 by 470.3 um, 60,017 um², since S10's 2.155 um pfet fingers add a track to the switch row that the estimate holds fixed (``test_drawn_bounding_box_of_the_signed_record_against_its_estimate``, a listed miss). The best least-corner efficiency was 59.87% within 60,000 um² and 61.15% within 80,000 um² (46 units), and no design met every constraint within 40,000 um². The widths are S1 and S5 9.55 um, S3, S7 and S9 3.68 um, S4 and S8 14.0 um, S2 and S6 6.72 um, S10 10.775 um, and S11 and S12 0.42 um. The first pass chose 32 units, C_bs 11 by 11 um and narrower front switches (S1 and S5 4.48 um, S10 4.59 um) on the schematic; the second, with the wiring of that layout, came back to 38 units and climbed C_bs to 17.5 um.

The second pass's predictions, with the sign-off's tran and wsweep figures on the extracted netlist beside them:

======= ===== ===== ==== ==== ===== ==== ===== ===== ===== ==== =====================
corner  I_out tran  eff  tran P_drv wire gap   gap   V_gh  stop I_out with a tenth of
        (uA)  (uA)  (%)  (%)  (uW)  (uW) (pts) bench (V)   (nA) S6 / S9 / S10 (uA)
======= ===== ===== ==== ==== ===== ==== ===== ===== ===== ==== =====================
tt      17.90 18.76 62.6 63.0 2.77  1.22 -0.75 -0.40 1.569 0.2  14.50 / 15.71 / 13.55
tt_cold 17.86 18.60 62.8 63.1 2.71  1.22 -0.85 -0.43 1.569 0.1  14.59 / 15.96 / 13.06
tt_hot  17.79 18.67 62.2 62.6 2.84  1.22 -0.70 -0.31 1.569 3.8  14.19 / 15.25 / 13.79
ss_cold 14.06 14.51 59.9 60.3 2.68  1.22 -1.90 -0.77 1.566 0.1  10.44 / 12.39 / 10.08
ss_hot  14.85 15.39 60.1 60.4 2.80  1.22 -1.05 -0.43 1.565 0.9  11.00 / 12.53 / 11.41
ff_cold 17.00 17.69 62.1 62.4 2.75  1.22 -0.13 0.71  1.565 0.1  15.36 / 15.88 / 13.82
ff_hot  16.83 17.55 60.8 61.3 2.90  1.22 0.78  0.92  1.564 21.3 14.85 / 15.27 / 14.11
======= ===== ===== ==== ==== ===== ==== ===== ===== ===== ==== =====================

The model reads the current 3 to 5% low and the efficiency 0.3 to 0.5 points low at every corner. ``rudder check`` gave −3.0% at ss, −20 °C (14.06 against 14.51 uA, the sign-off's tran to the digit), and the lifted gates within 8 mV of tran at every corner (``rudder gates`` on the same build):

========= ========= ======= ======= ========= ======= =======
corner    g2 model  tran    peak    g6 model  tran    peak
          (V)       (V)     (V)     (V)       (V)     (V)
========= ========= ======= ======= ========= ======= =======
tt        1.570     1.568   1.598   1.569     1.574   1.605
tt_cold   1.571     1.568   1.601   1.569     1.574   1.604
tt_hot    1.570     1.568   1.578   1.569     1.574   1.583
ss_cold   1.567     1.565   1.601   1.566     1.571   1.598
ss_hot    1.567     1.564   1.587   1.565     1.570   1.583
ff_cold   1.566     1.564   1.581   1.565     1.570   1.599
ff_hot    1.566     1.563   1.586   1.564     1.570   1.592
========= ========= ======= ======= ========= ======= =======

The peak of either gate stays under 1.61 V, under the 1.8 V rating. With the model's error ``rudder check`` puts every tenth cut over the row, and the cut layouts of the signed record agree: S6 at 0.67 um, S9 at 0.42 um and S10 at 1.08 um give 9.73, 10.44 and 9.24 uA at ss, −20 °C, all over the current and efficiency rows, so the back-end cut of the signed design escapes for each switch, by the design's margin, and the three cases are listed misses (Benches, Back-end cuts of the signed design). The ``backend_switch_tenth`` entry, which cuts in both passes, is caught at 7.47 uA at ss, −20 °C.

Attempts
~~~~~~~~

Each attempt was sized, laid out and extracted by ``make``, and its figures on the extraction come from ``signoff sim signoff/pump.toml tran wsweep`` outside CI (attempt 2 also from the CI run above, to the same digits). The figures of commit 2fd6bb0, the design before this sizing, come from its clean-clone CI run.

========================================= ========== ========== ======= ======= ====== ====== =====================
attempt                                   C_bs       predicted  signed  tt      MC     gap    kept
                                          (um)       least (%)  least   (%)     least  (pts)
                                                                (%)             (%)
========================================= ========== ========== ======= ======= ====== ====== =====================
2fd6bb0: least C_bs for 1.4 V, gap 2.5    9          56.24      57.61   62.92   62.87  1.47   the design before
1: C_bs climbed, gap aim 2.5              17.5       59.91      60.41   62.97   not    1.27   no: tt, gap, ff_cold
                                                                                run
2: C_bs climbed, gap aim 0.8              17.5       59.87      60.25   63.04   62.94  0.92   yes
mend: g6 refreshed from C3's bottom       17.5       not sized  43.05*  62.95*  none   none   no (Phase-A shunt)
========================================= ========== ========== ======= ======= ====== ====== =====================

\* at ss, −20 °C and tt on the schematic of attempt 2, where the same netlist as built gives 69.36 and 70.18%.

Attempt 1 met the least-corner target but gave 62.97% at tt, 0.03 under the 63% target, 62.09% at ff, −20 °C, 0.13 under that corner's 62.22% of 2fd6bb0, and a gap of 1.27 points at ff, 85 °C. Held to a predicted gap of 0.8 points, attempt 2 lost 0.04 points of predicted least-corner efficiency and met every target but the box, which its layout overran by 17 um² (below). A third attempt with an estimate that follows the widest finger would size and sign off again and was not made in this issue.

Against the design targets of this sizing: the least efficiency at least 58.5% (60.25% at ss, −20 °C) with no corner worse than at 2fd6bb0 (every corner gained, from 0.12 points at tt to 2.64 at ss, −20 °C), tt at least 63% (63.04%), the least of 40 Monte Carlo samples at least 62.8% (62.94%), the sweep gap at most 1.0 point (0.92 at ff, 85 °C), stopped-clock loss at most 50 nA (18.65 nA measured at ff, 85 °C; 21.31 nA predicted), and peak device voltage under 1.8 V (1.605 V, the lifted gates) are met. The box within 60,000 um² is missed by 17 um²: the search held the estimate, 59,974 um², to the budget, and the drawn box is 60,017 um² for the reason above; the locked area row allows 100,000 um². The earlier targets of the sizing, I_out at least 8.8 uA (14.51 uA least) and P_drv error at most 10% (3.2%), hold too.

Tran bench
----------

``benches/tran.sp`` holds V_o and V_ph with ideal sources and feeds VDRV from a third, so each rail's current is measured apart, and clocks CLK from an ideal pulse at F_clk that starts with phase B. It starts from the end of phase A as the loss model sees it (C1 and C3 tops at 2·V_ph − d, C2 top at V_ph, the bottoms at V_ph, 0 and 0, g2 at V_ph + 0.9·V_o, g6 at V_ph), with d at 80% of its slow-switching value, where the record's current at tt gives I_out/(F_clk·C) = 88% of it (the run named in Result). The deck writes this start state itself; the sizing record holds none. It runs for the most whole periods that fit in 1.6 us, eight at 5 MHz, and averages over the last one (Benches, Settling). It prints iout_ua, pin_uw, pout_uw = iout·V_o, pdrv_uw and eff_pct = (pout − pdrv)/pin.

How far the window lies from the steady state at each corner is in Benches, Settling.

Tool against tran at tt
-----------------------

``rudder report`` prints the second pass's prediction at tt, which holds the wiring of the first layout's extraction, beside the tran bench on the extraction of the final layout (``signoff sim`` with no mismatch), as signed errors in % of the simulated figure, and judges nothing. The model rows are judged by signoff's model bench, which puts the final extraction's own wiring in the prediction. In the clone of the CI run named above, after that run:

========= ======== ======== ===========
figure    tool     tran     error (%)
========= ======== ======== ===========
iout_ua   18.098   18.982   −4.7
pin_uw    30.192   31.659   −4.6
pout_uw   21.718   22.779   −4.7
pdrv_uw   2.967    2.860    +3.7
eff_pct   62.104   62.917   −1.3
========= ======== ======== ===========

Resistance after layout
-----------------------

The second pass adds to R_on,i of each transfer switch the wire resistance of its path in the first layout's extraction: both terminals to their labels with all fingers at once, and each flying node's label to all of its plates (Two passes). The table sets those of the final layout's extraction (``rudder resistance`` in the clone of the run named above) beside R_on,i of the record at ss, −20 °C, the corner that binds the current row. The first and the final layout draw the same switch row, so the record's wire terms equal the final extraction's to 0.1 Ω.

======== ========= ======== ========== ============ ===========
switch   W (um)    fingers  R_on,i     wiring of    of R_on,i
                            (Ω)        the path (Ω) (%)
======== ========= ======== ========== ============ ===========
S1, S5   11.0      11       772        50.4, 49.8   6.5, 6.4
S3, S7   3.495     3        381        97.2, 96.6   25.5, 25.3
S9       3.495     3        381        98.7         25.9
S4, S8   14.625    15       1248       43.4, 44.4   3.5, 3.6
S2, S6   14.0      14       2992, 3331 52.4, 53.9   1.8, 1.6
S10      12.42     6        725        100.3        13.8
======== ========= ======== ========== ============ ===========

The ten paths add 687 Ω. In eq. 5.5 each counts twice, so R_FSL holds 1.37 kΩ of wiring in its 25.84 kΩ against R_SSL of 22.02 kΩ, and the model's I_out at ss, −20 °C is 3.4% lower than without it. The rail switches S3, S7 and S9 carry the largest share, a quarter over their channel, since their three fingers give each terminal two contact columns (Layout, Resistance).

Checks
------

``tests/test_pump.py`` checks the loss model against hand calculations on a made-up corner: eq. 5.2 gives 10 uA for 15 pF, 5 MHz, 0.4 V and 1.2 V; R_on of eq. 5.14; I_out, P_drv, P_sw, the efficiency and V_gh of one design; the balance widths of two groups against the square-root rule; and eq. 5.12. It holds cases just past each limit (a uniform pump at 7.99 and 8.01 uA, the C_bs side at 1.4 V, a width at 0.415 and 0.42 um, a chain load at fanout 3), picks of the best uniform pump, the binding corner and the widest miss in both orders, and missing or garbled fit files and specifications. The stopped-clock bound is checked by hand with S1 and S2 at unequal widths (4 and 6 um) and a well term, so that one switch taken for the other shows. ``tests/test_optimise.py`` holds the constraints just either side of their bounds (8.79 and 8.81 uA, 49 and 51 nA, a square micron of area, gate levels of 1.399 and 1.401 V, gaps of 2.49 and 2.51 points), the least gate level of two corners in both orders, the flying-node charge against hand figures and the ideal pump (Flying-node charge), and the second pass's reading of an extraction. ``tests/test_netlist.py`` checks the netlist's ports, devices, diffusion and chains and refuses a missing or garbled record. The errors of ``rudder report`` are checked against hand figures with a factor of 2 either way and a swapped sign, and a prediction without a figure or a zero simulated figure is refused.
