Sizing
======

``make size`` (``rudder size``, twice, Two passes) turns the fits of ``build/fit`` into the sizing record ``build/size/tree_pump.json``: the width, fingers and driver chain of every switch, the flying-capacitor unit count, the bootstrap capacitor, the bounding box and the predictions at every corner. ``make netlist`` (``rudder netlist``) writes ``build/netlist/tree_pump.spice`` from that record, and signoff takes it as the schematic of ``tree_pump``. ``rudder report`` sets the predictions at tt beside the tran bench on the schematic. The current row (8 uA) and the sweep gap (3 points) are read from ``signoff/pump.limits.toml``.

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

The gate high level of S2 and S6 is V_gh = V_ph + V_o·C_bs/(C_bs + C_x), where C_x = k·W_mid + c0 is fitted at each corner to the gate levels of the six characterised bootstrap branches, and C_bs comes from the corner's measured MIM density. In the second pass C_x also holds the extracted capacitance of the heavier lifted gate to every net but its own plate, and C_bs the lighter gate's capacitance to its plate. On the first layout of this sizing the gates' 9.5 fF of wiring took 90 mV off V_gh at ss, −20 °C, and the extracted pump gave 4.18 uA there against 11.85 uA predicted without it.

The powers are:

- switch loss P_sw = I_out·((N+1)·V_ph − V_o) plus the loss on the flying nodes' parasitics. In the first pass that is the bottom-plate loss F_clk·C_bp·(2·V_ph² + (2·V_ph − d)²), where C_bp is the extracted plate capacitance per um² of the flying-capacitor cell times the capm area of one capacitor; in the second pass it is the extraction's own (Two passes);
- driver loss P_drv, the device terms F_clk·(Σ chains + 2·bootstrap branches + non-overlap generator) plus the wiring terms. Each chain is summed as in Device fit and driver energy, Driver energy; a bootstrap branch is V_o²·(C_bs in series with C_x) plus its x3 and x1 stages, scaled by the mean ratio of the characterised branches to that formula (0.96 to 1.05 by corner), plus the x1 stage before its x3. The wiring terms are the bootstrap bottom plates, which the kit's MIM model lacks, in the first pass, and the extracted wiring of the driven and lifted nets in the second;
- leakage of every switch while it is off, for half a period, from the off-state tables of the fit; S6 conducts weakly in phase A, when its gate is refreshed to V_ph and C3's bottom is at ground.

The input power is (N+1)·V_ph·I_out plus the bottom-plate and leakage loss, and the efficiency is (V_o·I_out − P_drv)/P_in. Thesis eq. 5.12 (an endless taper-3 chain on every switch) and eq. 7.9 (the least loss at the thesis's balance width) are printed beside the tool's figures for the ten transfer switches.

Chains
------

A chain has taper-3 stages from a minimum inverter until its last stage drives the switch gate at a fanout of 3 or less, counted in the characterised energies at tt. A chain of even length starts from phase A or B and one of odd length from its complement AN or BN, so that an nfet is on in its phase and S10's gate is low in phase B. The bootstrap plates are driven by an x1 and an x3 stage, as characterised, and S11 and S12 by one x1 stage from the complement.

Store loss with the clock stopped
---------------------------------

``rudder.loss.stopped_loss`` predicts the current that the store pays with CLK held low and held high, from VDRV and from V_o, and gives the larger state. ``rudder.record.chains`` gives the chains of a design as the record builds them and ``rudder.record.chains_of`` reads them from a record. Held low, B and AN are high; held high, A and BN are. Each stage inverts its input, so the first stage holds the opposite level to the chain's input and the second the same. A stage whose output is high leaks through its nfet and one whose output is low through its pfet, each at the held current per unit of stage of the fit (Device fit and driver energy). VDRV pays the switches' chains, the bootstrap branches (the chains on the C_bs plates and those of S11 and S12) and the non-overlap generator in that clock state.

The V_o current is bounded from the off-state tables of the fit. V_o reaches the pump only through S10. Held low, S10 is on and puts V_o on C3 top, and S2 alone leads on from there, with its gate and source held at V_ph by S11 and S1, so the bound is S2 at V_gs = 0 with V_o − V_ph across it. Held high, S10 is off, and what it passes can leave C3 top and C1 top, which S2 joins, only through S1, whose gate is at ground and source at VPH, and through S2's two junctions to the substrate. The bound is S1 at V_gs = 0 with V_o − V_ph across it plus twice S2 at V_gs = 0 with V_o across it and no body bias, since S2's drain current there includes one such junction. S10 with V_o across it would bound the same current, but at ff, 85 °C that reads 66.5 nA for its 6.765 um, over the constraint on its own. ``vph`` sets the cell's level, 0 for the lockout, where S2 holds V_o across it.

======== ============================== ============================== =========
corner   held low (nA)                  held high (nA)                 larger
         VDRV       V_o bound           VDRV       V_o bound           (nA)
======== ========== =================== ========== =================== =========
tt       0.109      0.008               0.106      0.038               0.145
tt_hot   3.167      0.039               2.941      0.447               3.388
ss_hot   0.686      0.016               0.638      0.126               0.764
ff_hot   18.436     0.189               17.033     2.258               19.291
======== ========== =================== ========== =================== =========

These are the predictions at V_ph = 0.4 V for the sizing with 0.18 um driver pfets. At V_ph = 0 the largest is 20.16 nA at ff, 85 °C. The cold corners lie under 0.1 nA, where ngspice's least conductance sets the figure. The prediction is compared with an operating point of the schematic at ff, 85 °C in both states, and a held 1-3 chain with a second run in both states, in ``tests/test_characterisation.py``.

Choice of widths, capacitance and C_bs
--------------------------------------

The tool has one objective: the greatest efficiency at the least efficient corner, within an area budget (``rudder size --budget``, 60,000 um² by default). A candidate must meet at every corner:

================================ ========================================================
constraint                       bound
================================ ========================================================
I_out                            8.8 uA, the current row plus 10%
gate high level of S2 and S6     1.4 V, with the drivers' largest simulated kick under 1.8 V
predicted sweep gap              2.5 points, half a point under the row
store loss with the clock held   50 nA, V_o and VDRV together, in either clock state
bounding box                     the area budget
================================ ========================================================

The search runs over the flying-capacitor unit count and one scale for all six width groups:

1. The groups share a total switch resistance. Each group adds 2·ρ_g/W_g to R_FSL and e_g·W_g to the driver energy a cycle, where ρ_g is R_on of its switches at 1 um and e_g the energy per um of gate of an endless taper chain (for S2 and S6, the slope of the bootstrap branch's energy with the gate width). For a given R_FSL the sum of energies is least at W_g ∝ sqrt(ρ_g/e_g), which is the per-path form of the balance of conduction and switching loss in the thesis's eq. 7.8 and 7.9. The shares are taken at the corner that binds the start design, and then again at the least efficient corner of each pass's choice, until a choice repeats.
2. For every unit count whose three arrays fit the largest budget, the widest group takes each width from 0.42 to 64 um in 10% steps, and the others follow their shares. Widths are snapped to whole fingers (1 um nfet, 2 um pfet), and C_bs is the smallest side in 0.5 um steps that lifts the mid switch's gate to 1.4 V at every corner.
3. The candidates are taken in order of least-corner efficiency, and the first that meets every constraint is the design. The same list gives the best design at 40,000, 60,000 and 80,000 um², which ``rudder size`` prints so that the area is chosen on purpose.

The bounding box is estimated from the floor plan that ``rudder layout`` draws: three arrays side by side over the switch row (each with as many columns as still leave it at least as tall as wide, 21 um a unit), the switch and logic rows under them, and the bootstrap capacitors over the gate channel (Layout, Floor plan). The estimate is checked against the drawn bounding box of the built layout.

Two passes
----------

A sizing is done twice. The first pass sizes on the schematic, with the bootstrap and flying-capacitor bottom plates of the model standing for the layout. ``make`` then writes its netlist and layout, extracts them with ``signoff extract`` as the sign-off extracts the pump (``parasitics = "rc"``), and sizes again with the wiring of that extraction:

- the capacitance of every driven net (a net that a transistor inside a driver subcircuit charges), a capacitor between two driven nets shared half and half. A switch's gate and its chain's inner nets are scaled with the switch's width, the phase nets and the non-overlap generator's nets are taken as extracted. Each costs V_o²·F_clk·C in the driver power, and the bootstrap bottom plates of the model give way to it;
- the capacitance of every flying node to every other net that holds still or to another flying node, scaled with the unit count. Each costs F_clk·C·(ΔV_a − ΔV_b)², where ΔV is a node's level in phase B less its level in phase A, and it replaces the model's bottom plates in the input power;
- the wire resistance in series with each transfer switch: both of its terminals to their labels with all fingers at once, and each flying node's label to all of its plates (``rudder resistance``). It adds to R_on,i in R_FSL, as extracted.

A kind of capacitance that the extraction does not carry keeps the model's plates, so an extraction without wiring leaves the first pass's design and predictions as they were. The record keeps the device terms (``pdrv_device_uw``) and the wiring terms (``pdrv_wiring_uw``, ``pplate_uw``, ``r_wire_kohm``) apart, and names the extraction that it read under ``wiring``. The model bench puts the wiring of the netlist under test in place of the record's and never beside it (Benches, Model agreement).

The second pass also runs the tran bench on the first pass's extraction at ss, −20 °C and sets the model's current for that design beside it. The tool prints the tenth-cut currents of the final design there with that error, so that a catch within the model's error of the row shows before the sign-off meets it.

Result
------

From ``make size`` in the clean-clone CI run of commit ef2f938 on 2026-12-23 (CI step times): 21 units per flying capacitor (17.1 pF at nominal, 15.1 pF at cap low), C_bs 13 by 13 um, and the widths below. They are 0.53 of the balance widths at ss, −20 °C, because the predicted gap at ff, 85 °C needs it. The sizing settled in its third pass.

======== =============== ======== ======== ======= ========
switch   device          W (um)   fingers  chain   input
======== =============== ======== ======== ======= ========
S1, S5   nfet_01v8_lvt   5.125    5        1, 3    B, A
S3, S7   nfet_01v8_lvt   2.11     2        1       BN, AN
S4, S8   nfet_01v8_lvt   6.42     6        1, 3    A, B
S2, S6   nfet_01v8_lvt   5.025    5        boost
S9       nfet_01v8_lvt   2.11     2        1       AN
S10      pfet_01v8       6.03     3        1, 3    BN
S11, S12 nfet_01v8_lvt   0.42     1        1       BN, AN
======== =============== ======== ======== ======= ========

The predictions, with the sign-off's tran figures on the extracted netlist of the same run beside them (Benches, Results). Powers are in uW.

========= ======= ======= ====== ====== ===== ===== ===== ===== ===== ====== ==========================
corner    I_out   tran    eff    tran   P_sw  P_drv eq.   eq.   gap   V_gh   I_out with a tenth of
          (uA)    (uA)    (%)    (%)                5.12  7.9   (pts) (V)    S6 / S9 / S10 (uA)
========= ======= ======= ====== ====== ===== ===== ===== ===== ===== ====== ==========================
tt        10.50   10.52   64.8   56.8   4.78  1.33  0.90  2.40  0.50  1.580  9.12 / 9.91 / 8.02
tt_cold   10.55   10.43   65.2   56.9   4.80  1.27  0.88  2.35  0.43  1.581  9.28 / 10.04 / 7.79
tt_hot    10.40   10.49   63.8   56.0   4.74  1.45  0.92  2.47  0.61  1.580  8.89 / 9.70 / 8.15
ss_cold   8.82    8.12    63.5   52.1   4.11  1.25  0.85  2.39  0.14  1.579  7.30 / 8.31 / 6.30
ss_hot    8.82    8.67    62.8   52.7   4.11  1.35  0.89  2.44  0.40  1.578  7.15 / 8.13 / 6.81
ff_cold   9.72    9.80    64.0   55.6   4.47  1.33  0.91  1.87  1.65  1.577  9.14 / 9.47 / 8.03
ff_hot    9.63    9.73    61.2   52.7   4.43  1.64  0.95  2.01  2.38  1.576  8.88 / 9.26 / 8.21
========= ======= ======= ====== ====== ===== ===== ===== ===== ===== ====== ==========================

The model's current is within 1.8% of the extracted pump's at every corner but ss, −20 °C, where the extracted pump gives 8.12 uA against 8.82 uA predicted (8% under). The efficiency is 7.8 to 11.4 points under the prediction. At tt the extracted pump's driver power is 2.64 uW against 1.33 uW predicted, 0.92 uW of it on the wiring of the driven nets (Benches, Model agreement), which the schematic sizing does not see.

The least current after extraction is 8.12 uA at ss, −20 °C in the sign-off. The stand-in without the flying capacitors' plate-to-plate edge capacitance, which the kit's MIM model already holds (Benches, Plate edge), gives 8.03 uA there on the same extraction. Both meet the 8 uA row, with 0.12 and 0.03 uA to spare, and the lower one is the figure that a change of sizing must keep above the row.

The predicted tenth cut of S10 falls under 8 uA at ss, −20 °C (6.30 uA) and at three other corners, so the back-end fault takes S10. A tenth of S9 stays above 8 uA at every corner in the model. On the extracted pump the S10 fault gives 4.90 uA at ss, −20 °C (Benches, Results).

Tran bench
----------

``benches/tran.sp`` holds V_o and V_ph with ideal sources and feeds VDRV from a third, so each rail's current is measured apart, and clocks CLK from an ideal pulse at F_clk that starts with phase B. It starts from the end of phase A as the loss model sees it (C1 and C3 tops at 2·V_ph − d, C2 top at V_ph, the bottoms at V_ph, 0 and 0, g2 at V_ph + 0.9·V_o, g6 at V_ph), with d at 80% of its slow-switching value where the tool predicts 93% at tt. It runs for the most whole periods that fit in 1.6 us, eight at 5 MHz, and averages over the last one (Benches, Settling). It prints iout_ua, pin_uw, pout_uw = iout·V_o, pdrv_uw and eff_pct = (pout − pdrv)/pin.

How far the window lies from the steady state at each corner is in Benches, Settling.

Tool against tran at tt
-----------------------

``rudder report`` prints the prediction at tt beside the tran bench on the schematic (``signoff sim`` with ``--schematic``, no mismatch), as signed errors in % of the simulated figure, and judges nothing. The model rows are judged by signoff's model bench on the extracted netlist. In the clone of the CI run named above, after that run:

========= ======== ======== ===========
figure    tool     tran     error (%)
========= ======== ======== ===========
iout_ua   10.499   10.948   −4.1
pin_uw    17.391   17.539   −0.8
pout_uw   12.599   13.138   −4.1
pdrv_uw   1.333    1.233    +8.1
eff_pct   64.781   67.877   −4.6
========= ======== ======== ===========

Resistance left after layout
----------------------------

The loss model counts each transfer switch's channel as R_on,i and nothing in series with it. On the laid-out pump each of the ten transfer switches has two terminals, and each terminal adds the resistance from its net's label to all of its fingers at once (Layout, Resistance). The table adds the two terminals of each switch, from the extraction of the clean-clone CI run of commit ef2f938 (figure for figure those of the run of 813389b), and sets them beside R_on,i of the model at ss, −20 °C, the corner that binds the current row. "Cell" is the part inside the switch cell, the switch's licons for the most part; "wiring" is what the routing from the labels adds.

======== ========= ======== ========== ========== ========== ===========
switch   W (um)    fingers  R_on,i     terminals  of which   of R_on,i
                            (Ω)        (Ω)        cell (Ω)   (%)
======== ========= ======== ========== ========== ========== ===========
S1, S5   5.125     5        1259       71.9, 72.2 51.6       5.7
S3, S7   2.11      2        660        133.1,     115.4      20.2
                                       133.3
S9       2.11      2        660        135.5      115.4      20.5
S4, S8   6.42      6        1582       65.0, 67.1 44.4       4.1, 4.2
S2, S6   5.025     5        880        77.2, 79.1 51.8       8.8, 9.0
S10      6.03      3        1534       156.6      131.0      10.2
======== ========= ======== ========== ========== ========== ===========

The ten switches add 991 Ω (1,898 Ω before the power terminals and the wide node channel, commit da30821). In eq. 5.5 each counts twice, so R_FSL grows from 21.9 to 23.9 kΩ against R_SSL of 39.7 kΩ, and the model's I_out at ss, −20 °C falls by 2.1%, from 8.82 to 8.63 uA (by 4.1% with the resistance before). The rail switches S3, S7 and S9 carry the largest share, 20% over their channel, since their two fingers share one drain column of three licons. The model does not yet carry this resistance. It belongs in R_FSL as a term per switch that falls with the diffusion contacts of each terminal, that is with the number and width of its fingers, which the width alone does not give.

Checks
------

``tests/test_pump.py`` checks the loss model against hand calculations on a made-up corner: eq. 5.2 gives 10 uA for 15 pF, 5 MHz, 0.4 V and 1.2 V; R_on of eq. 5.14; I_out, P_drv, P_sw, the efficiency and V_gh of one design; the balance widths of two groups against the square-root rule; and eq. 5.12. It holds cases just past each limit (a uniform pump at 7.99 and 8.01 uA, the C_bs side at 1.4 V, a width at 0.415 and 0.42 um, a chain load at fanout 3), picks of the best uniform pump, the binding corner and the widest miss in both orders, and missing or garbled fit files and specifications. ``tests/test_netlist.py`` checks the netlist's ports, devices, diffusion and chains and refuses a missing or garbled record. The errors of ``rudder report`` are checked against hand figures with a factor of 2 either way and a swapped sign, and a prediction without a figure or a zero simulated figure is refused.
