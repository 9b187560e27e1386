Benches
=======

signoff runs four benches on ``tree_pump`` at every corner of ``signoff/pump.limits.toml``, on the netlist that it extracts from the layout with resistance and capacitance (``parasitics = "rc"``). Every ngspice run uses the KLU solver (``[spice] options`` of ``signoff/pump.toml``). The tran bench is described in Sizing, Tran bench.

============ ======== =========================================== ===============================================
bench        kind     prints                                      rows
============ ======== =========================================== ===============================================
tran         deck     iout_ua, pin_uw, pout_uw, pdrv_uw, eff_pct  iout, eff, eff_mc (40 samples at tt),
                                                                  iout_low_vph (stretch)
stretch      deck     iout_ratio_10m, leak_na                     iout_10m, leak (stretch)
wsweep       command  gap_pts                                     wsweep
model        command  err_iout_pct, err_psw_pct, err_pdrv_pct     model_iout, model_psw, model_pdrv (tt)
============ ======== =========================================== ===============================================

Sweep of uniform widths
-----------------------

``benches/wsweep.py`` reads the netlist that signoff gives (``$SIGNOFF_NETLIST``) and derives seven pumps from it. Each has S1 to S10 at one width, 0.5 to 32 um in factors of two, in the fingers that the sizing tool would draw, and its chains tapered again by the tool's rule at the reference corner. Everything else of the netlist, the refresh switches, the bootstrap branches, the non-overlap generator and any parasitic element among them, is kept, so the sized pump and the uniform ones carry the same wiring. The eight pumps run one after another, each alone in its own ngspice run and folder, started and measured as the tran bench does. In one matrix, as they first ran, eight pumps of the rc extraction took 437 s at tt against 24 s for one alone, since every pump then steps at the others' edges. The bench prints the best efficiency among the uniform pumps that give at least the current row's 8 uA, less the sized pump's efficiency, in points. Where no uniform pump gives 8 uA it prints no figure and exits with an error. The current of every pump is printed in its log.

The derivation finds each switch's fingers by their gate net and each chain's stages by the nets that they drive, which the extracted netlist names as the schematic does. Capacitors left on a net that no device reaches any more are dropped, since ngspice cannot solve such a node.

Model agreement
---------------

``benches/model.py`` runs the tran deck on the netlist that signoff gives, at tt, and compares it with the sizing record's prediction at that corner. The record holds the device terms of the driver power (``pdrv_device_uw``) apart from its wiring terms, and the bench puts the wiring of the netlist under test in place of the record's, never beside it. The switch loss is compared as the input less the output power of the simulation against the predicted switch and leakage loss, with the record's flying-node loss replaced in the same way: the netlist's capacitance on the flying nodes, charged as in Sizing, Flying-node charge at the swing that the record used (``swing_v``, the slow-switching d). Each error is the absolute difference in % of the simulated figure.

The driven nets are taken from the schematic ``build/netlist/tree_pump.spice``: every net that a transistor inside a driver subcircuit (the taper stages, the non-overlap generator and its NOR gates) charges, other than the pump's ports. The bootstrapped gates g2 and g6 are lifted nets. Each moves with its plate from V_ph to the predicted gate high level, and the charge that it takes comes from VDRV through C_bs. The flying capacitors' plates, the rails and any net that the schematic does not name (an unlabelled ``a_…#`` net or VSUBS) count as still.

The driver power's wiring term is F_clk times the energy that VDRV gives the netlist's capacitors in one cycle (``rudder.wiring.energy``). The schematic's driver transistors are stepped through one clock cycle as switches, one step a stage, which puts the edges of all driven nets in order. At each step a plate whose net a driver holds high takes its change of charge from VDRV. Every rise of a driven net thus costs C·V_o², and so does every fall of one net of a pair while the other is held high. A capacitor to a still net costs C·V_o² a cycle, one between A and B, which never overlap, 2·C·V_o², one between the output and the input of a stage such as A and AN 3·C·V_o², and one between AN and BN, which overlap at both ends, 4·C·V_o².

The count was checked against ngspice on the rc extraction of commit f91534a at tt, in study runs outside CI with each part of the drivers on its own VDRV source. The tran deck drew 2.641 uW from VDRV on the extraction and 1.233 uW on the schematic, 1.41 uW apart, and the count gave 1.41 uW, where counting each capacitor once at V_o² gave 0.92 uW. Removing the coupling capacitors alone, removing those to still nets alone, or putting each coupling capacitor on both of its nets to VSS moved the simulated power as the count does, within 0.03 uW. Shorting every wire resistor moved it by 1%, and no run showed crowbar current that grows with the load. The count gave the same 1.41 uW at ss, −20 °C and ff, 85 °C, where ngspice gave 1.40 uW at both.

Stretch rows
------------

``benches/stretch.sp`` holds two pumps, one at F_clk and one at twice F_clk, and prints the ratio of their currents averaged over the last 0.2 us of a 1.6 us run: the eighth period at F_clk and the 15th and 16th at twice F_clk. Where the current at F_clk is not positive the ratio means nothing, so the bench prints no ``iout_ratio_10m`` and says why in its log, and signoff fails the row for the missing figure. Before the run it takes two operating points of the first pump with the clock held low and then high. In each it adds the currents that the V_o and VDRV sources give the pump, since both come out of the store in a system, and prints the larger of the two states as ``leak_na``, in nA, positive when the store pays. Each rail's share in each state is echoed in the log.

``tests/test_benches.py`` runs the deck on made-up pumps from ``tests/cases/benches``: a 1 Gohm resistor from VO (1.2 nA in either state), a pump whose two clock states and two rails leak 4 and 1 nA and 1 and 5 nA in both orders (6 nA, where V_o alone would give 4 and the larger of each rail 9), and a switched capacitor of 66.67 fF beside a current source, whose ratio is checked against the hand figure of 0.2 and which gives no ratio at −0.1 against −0.5 uA.

Back-end fault
--------------

The ``backend_switch_tenth`` entry of ``signoff/pump.toml`` applies ``tests/faults/backend_switch_tenth.patch`` to a copy of the project. The patch makes ``rudder size`` cut the back-end switch whose tenth the tool predicts to miss the current row by the widest margin to a tenth of its width, not under 0.42 um, and the entry's build runs ``make`` again through both sizing passes, the netlist and the layout. It models a bug in the sizing step carried through the whole flow. Its first pass lays out a pump with the cut switch, and its second pass sizes again on that layout's wiring before it cuts, so the entry judges a design of its own and not the signed one. It fails ``spec:iout``.

Back-end cuts of the signed design
----------------------------------

``tests/test_backend_cut.py`` takes the signed sizing record as it stands, cuts S6, S9 and S10 in turn to a tenth of their width (at least 0.42 um) without sizing again, writes the netlist and the layout from each cut record, extracts it with ``signoff extract`` (``parasitics = "rc"``) and runs the tran deck on the extraction at ss, −20 °C. The case requires the current or the efficiency row to break. It also holds the tenth-cut current that ``rudder check`` prints (the record's prediction with the model's error at ss, −20 °C) within 10% of the cut layout's.

On the signed design of commit 0870e93, with the record, netlist and extraction of its clean-clone CI run, the case gave at ss, −20 °C (the test suite of that run; the figures from ``pytest --runxfail`` on the same build):

======== ========= ============ ========= ===================
switch   cut to    I_out (uA)   eff (%)   rudder check's
         (um)                             tenth (uA)
======== ========= ============ ========= ===================
S6       0.67      9.73         54.1      10.76
S9       0.42      10.44        55.6      12.78
S10      1.08      9.24         53.4      10.39
======== ========= ============ ========= ===================

No cut breaks the current or the efficiency row: the sizing of this commit gives 14.51 uA at ss, −20 °C where that of commit 634427a gave 12.57, and each tenth keeps over 9 uA. The three cases stand as listed misses in ``signoff/pending``; the design's margin is kept and no switch is narrowed. Whether the sweep or the model rows catch these cuts was not run on this design; on the design of commit 634427a the sweep row alone caught a tenth of S6 (3.30 points at ss, −20 °C) and caught S9 and S10 at six and seven corners. ``rudder check``'s tenth-cut currents read 11%, 22% and 12% over the cut layouts, which ``test_tenth_cut_prediction_against_the_cut_layout`` (10% allowed) lists as three misses; the cause is not found.


The ``open_flying_cap`` entries apply ``tests/faults/open_flying_cap.patch``, which leaves out the row of via3 that joins C1's bottom plate to its met4 landing, so the plate is open while the landing, its strap and the c1b track stay as drawn, and ``narrow_metal_space`` applies ``tests/faults/narrow_metal_space.patch``, which draws a met1 stub on VDRV 0.13 um short of the switch row's ground rail. Both rebuild the layout.

``va_half_rssl`` applies ``tests/faults/va_half_rssl.patch``, which halves R_SSL in ``va/tree_pump.va`` as if each stage's flying capacitance counted twice, compiles the model again with ``rudder va``, and must fail the hand calculation of eq. 5.2 in ``tests/test_vamodel.py`` (Hand-over views, Model check). By hand the model's current at the nominal point would rise by about half (R_out from 22.3 to 14.7 kΩ at tt), which the model check's goals would refuse too; that is not run, because it would cost the check's eight tran runs again.

Settling
--------

The tran bench starts from the end of phase A as the loss model sees it, not from rest. ``rudder settle`` runs the tran deck's pump, sources and start state for 20 periods on the extracted netlist, measures the average current of V_o, V_ph and VDRV in every period apart, and gives each period's departure from the mean of the last five, and the same for the average over a chosen window. ``tests/test_settle.py`` checks the departures and the window against hand sums, the first settled period with a late excursion in either order, the deck's measures, and a missing measure or netlist, which fail.

From ``rudder settle --window 7 1`` on the rc extraction of the layout of commit 485df93, extracted by signoff extract (2026-12-23, outside CI), departure of each period's I_out from the reference, in %, periods counted from 0:

========= ====== ====== ====== ====== ====== ====== ====== ============
corner    3      4      5      6      7      8      9      bench window
                                                           (7)
========= ====== ====== ====== ====== ====== ====== ====== ============
tt        +1.986 +0.569 +0.169 +0.053 +0.020 +0.011 +0.008 +0.020
ss_cold   +1.812 +0.399 +0.097 +0.032 +0.018 +0.016 +0.015 +0.018
ff_hot    +2.014 +0.540 +0.152 +0.051 +0.024 +0.017 +0.015 +0.024
========= ====== ====== ====== ====== ====== ====== ====== ============

The reference currents and the bench window's departure for each rail, from the same runs. V_ph and VDRV supply the pump, so their currents are negative:

========= ========== ========== ========== ======== ======== ========
corner    reference  reference  reference  window   window   window
          I_out (uA) V_ph (uA)  VDRV (uA)  I_out    V_ph     VDRV
                                           (%)      (%)      (%)
========= ========== ========== ========== ======== ======== ========
tt        18.871     −78.709    −2.377     +0.020   −0.004   −0.008
ss_cold   12.230     −52.065    −2.312     +0.018   −0.006   −0.015
ff_hot    17.565     −74.634    −2.494     +0.024   −0.012   −0.015
========= ========== ========== ========== ======== ======== ========

The VDRV current lies within 0.1% from period 1 on, the V_ph current from period 4 or 5 and I_out from period 5 or 6, so I_out sets the window. The bench averages over period 7 alone, 1.4 to 1.6 us, which lies at most 0.024% from the reference in any of the three currents. The flying capacitors are 1.8 times those of the layout of commit 813389b, yet the pump settles about as fast as that one did, whose period 7 lay 0.028, 0.052 and 0.017% over the reference at these corners. From period 3 to period 6 each period takes I_out's departure down by a factor of 3.0 to 4.5.

In period 10 every run shows a step of 0.02 to 0.04% in all three currents at once, which then holds in every later period. The pump's own settling does not explain a step shared by all three rails. It is most likely the simulator's time grid, and it bounds how closely any window can be judged.

The pump's later layouts settle more slowly at the slow cold corner. ``rudder settle --corner ss_cold --corner tt --periods 24 --window 7 1`` on the rc extraction of the clean-clone run of commit 99bd154 (2026-12-24, outside CI), against the mean of periods 19 to 23:

========= ====== ====== ====== ====== ====== ============ ==========
corner    5      6      7      8      9      bench window reference
                                             (7)          I_out (uA)
========= ====== ====== ====== ====== ====== ============ ==========
tt        +0.237 +0.080 +0.034 +0.019 +0.015 +0.034       18.756
ss_cold   +2.571 +1.107 +0.364 +0.132 +0.056 +0.364       14.460
========= ====== ====== ====== ====== ====== ============ ==========

At ss, −20 °C I_out comes within 0.1% only from period 9, so the bench's period 7 reads 0.36% high there (14.512 against 14.460 uA); the V_ph and VDRV currents lie within 0.015%. The efficiency reads about 0.25 points high at that corner by the same account (Benches, Own clock). Both rows keep margins of several uA and tens of points, so the window was not lengthened, which would cost every tran run a quarter more time.

At twice F_clk (stretch bench, fclk 10 MHz, 32 periods) periods 14 and 15 lie within 0.056% of the reference in all three currents at tt, ss −20 °C and ff 85 °C. From period 17 on, the currents of those runs jump together between two levels, 0.20% apart in I_out and VDRV at tt and 0.07% at the other two corners, so at that clock the reference itself holds only to about 0.2%. At V_ph 0.3 V (the iout_low_vph row) period 7 lies within 0.027% in all three currents at tt and ff 85 °C, where the pump gives −0.452 and −0.480 uA.

One point is set against a second simulation. At tt the study's period 7 gave 18.875 uA and the tran deck run alone on the same netlist (Plate edge, as extracted), whose window is that period, 18.871 uA, 0.019% apart. At ss, −20 °C the two gave 12.232 and 12.227 uA, 0.037% apart. Both differences are the size of the step in period 10, and the tran deck's figures lie 0.002% and 0.019% from the study's reference.

From rest
~~~~~~~~~

``rudder settle --rest`` runs the same study with the tran deck's start state left out, so that the pump starts from its operating point with the clock low and the flying capacitors empty, as at power-up with the store already charged. On the rc extraction of the design of commit 0870e93 at tt (20 periods, 4 us, outside CI on 2026-12-24), departure of each period's average from the mean of the last five, in %:

====== ========== ========= =========
period I_out      V_ph      VDRV
====== ========== ========= =========
0      −99.753    −39.424   49.323
1      175.500    −30.082   −0.252
2      48.926     4.906     −0.097
3      14.870     1.801     −0.060
4      4.497      0.540     −0.028
5      1.374      0.153     −0.049
6      0.425      0.039     −0.015
7      0.138      0.004     −0.014
8      0.051      −0.007    −0.013
9      0.025      −0.010    −0.013
10     −0.017     0.017     0.020
====== ========== ========= =========

I_out lies within 0.1% of the reference from period 8, V_ph's current from period 6 and VDRV's from period 2. The reference, 18.7560 uA, equals the tran bench's 18.75605 uA on the same netlist in the CI run of that commit to the digits given, so the bench's start state leads to the same steady state as the pump's own start. From rest the pump settles about 1.5 periods later than from the bench's start state (period 8 against 6 to 7). The run took 20,454 time points, 1,020 a period as the bench's do, and 121 s with other runs beside it: ngspice did not crawl. A review run on the extraction of commit 57b94ef had crawled at steps of 6 to 12 ps after the first edge; that netlist was not at hand, and neither this extraction nor the first pass's layout of the same commit (4 periods, 4,074 points) reproduces it, with KLU or without (4 periods, 4,087 points, four times as long). ``test_deck_from_rest_drops_only_the_start_state`` and ``test_deck_from_rest_without_a_start_state_to_drop_fails`` in ``tests/test_settle.py`` hold the deck.

Results
-------

signoff judges every row on the netlist that Magic extracts from the layout with wire, li1 and contact resistance (Layout, Resistance). From the clean-clone CI run of commit 0870e93 on 2026-12-24, on all eight cores with an empty HOME (CI step times), whose last line was SIGNOFF PASS:

========= ======= ====== ========= ============== ======= ==========
corner    iout    eff    gap       iout at 0.3 V  ratio   leak
          (uA)    (%)    (pts)     (uA)           10 MHz  (nA)
========= ======= ====== ========= ============== ======= ==========
tt        18.76   63.0   −0.40     −0.432         1.41    0.118
tt_cold   18.60   63.1   −0.43     −0.430         1.38    0.068
tt_hot    18.67   62.6   −0.31     −0.437         1.41    3.21
ss_cold   14.51   60.3   −0.77     −0.433         1.21    0.067
ss_hot    15.39   60.4   −0.43     −0.436         1.29    0.706
ff_cold   17.69   62.4   0.71      −0.426         1.66    0.076
ff_hot    17.55   61.3   0.92      −0.446         1.65    18.65
========= ======= ====== ========= ============== ======= ==========

The current row holds with 6.51 uA to spare at ss, −20 °C. Over the 40 mismatch samples at tt the least efficiency was 62.94% (sample 10). The model bench gave errors of 4.5% on the current, 4.3% on the switch loss and 3.2% on the driver power at tt, against 20% allowed. The bounding box is 60,017 um². Of the stretch rows, leak holds at every corner (18.65 nA at ff, 85 °C against 200 nA), iout_10m misses 1.6 at five corners (1.21 at ss, −20 °C), and iout_low_vph misses at every corner, where the three-stage pump runs slightly backwards, as the plan's analysis expects. Sizing, Result sets the tool's predictions beside these figures.

Every fault of ``signoff/pump.toml`` was caught in the same run:

======================== ============ =====================================================================
entry                    fails        caught by
======================== ============ =====================================================================
backend_switch_tenth     spec:iout    rebuilt through both sizing passes: 7.47 uA at ss, −20 °C, under
                                      8 uA at one corner
open_flying_cap_lvs      lvs          C1's bottom plate stands as a net of its own, and c1b's switches
                                      match no schematic net
open_flying_cap_iout     spec:iout    0.26 to 0.56 uA, under 8 uA at all corners
narrow_metal_space       drc          m1.2 of the KLayout deck, 0.13 um between VDRV and VSS
======================== ============ =====================================================================

In the clean-clone run of commit 199a2e7 the four entries above were caught again, with the same figures (7.47 uA at ss, −20 °C for backend_switch_tenth, 0.26 to 0.56 uA for open_flying_cap_iout), and ``va_half_rssl`` exited with 1 and printed "1 failed" (the hand calculation of eq. 5.2).

Stopped clock
-------------

With the driver pfets at 0.18 um (commit c7abb6e), ``signoff sim signoff/pump.toml stretch -j 2`` and the same with ``--at vph=0`` ran on the extraction of that commit's layout, outside CI on 2026-12-23. The 0.15 um column is the CI run of commit ef2f938 above. The figure is the larger clock state of V_o and VDRV together, in nA.

========= ================= ============= ============= ==============
corner    ef2f938, 0.4 V    c7abb6e,      c7abb6e,      predicted,
          (0.15 um pfets)   V_ph 0.4 V    V_ph 0        V_ph 0.4 V
========= ================= ============= ============= ==============
tt        1.44              0.117         0.124         0.145
tt_cold   0.085             0.067         0.067         0.080
tt_hot    41.6              3.21          3.37          3.39
ss_cold   0.066             0.066         0.066         0.079
ss_hot    8.11              0.702         0.742         0.764
ff_cold   0.467             0.074         0.076         0.092
ff_hot    203.0             18.6          19.4          19.3
========= ================= ============= ============= ==============

At ff, 85 °C the clock held low costs 18.44 nA from VDRV and 0.17 nA from V_o, and held high 17.04 and 0.015 nA. At V_ph = 0, where S2 holds V_o across it, V_o gives 0.92 nA held low. The prediction is ``rudder.loss.stopped_loss`` on the sizing of c7abb6e, whose V_o part is a bound and puts the larger state held high at every corner. The cold corners lie at ngspice's least conductance. An operating point settles a floating node only to its tolerance, and nA of leakage follow from tens of uV on a node that an on device holds: on the schematic at tt, 85 °C one operating point gave the non-overlap generator 3.26 nA held high where the next gave 0.77 nA. Since commit 634427a the bound also holds S10's n-well diode to the substrate (Sizing, Store loss with the clock stopped), 0.28 pA at 85 °C, which moves none of the predicted figures above at the digits given.

In the same way, ``signoff sim signoff/pump.toml tran --corner tt --samples 0`` gave 10.67 uA, 56.55% and a driver power of 2.724 uW at tt (10.52 uA, 56.79% and 2.641 uW in ef2f938), and at ss, −20 °C 8.31 uA and 52.16% (8.12 uA and 52.11%). The sizing of c7abb6e has switches about 10% wider than that of ef2f938. The model bench gave errors of 0.48% on the current, 3.6% on the switch loss and 17.7% on the driver power at tt, 2.242 against 2.724 uW.

Plate edge
----------

Magic extracts about 0.46 pF between the top and bottom plate of each flying capacitor, at the edges of its 38 units. The kit's MIM model already holds an edge term of the same size: the fitted density of 2.003 fF/um² at tt applies to a plate grown by 0.15 um (Device fit and driver energy), which gives 38 × 2.003 × (20.15² − 20²) fF = 0.46 pF per capacitor. The sign-off's figures therefore count the edge twice and the flying capacitors come out about 1.5% larger than the model alone. ``rudder fringe`` stands in for the model alone. It runs the tran bench on the extracted netlist as it stands and again with every capacitor between the two plate nets of C1, C2 and C3 taken out, on the corner's models through ``rudder.spice.run``. ``tests/test_fringe.py`` checks the stripping with the nodes in either order and the pieces of an rc net, and refuses a pair with no capacitor, a garbled value, a missing netlist and a run without a measure.

On the rc extraction of the layout of commit 485df93, extracted by signoff extract, outside CI on 2026-12-23:

========= ============= ================ ========== ========== ========== =========
corner    netlist       taken out (fF)   I_out (uA) P_in (uW)  P_drv (uW) eff (%)
========= ============= ================ ========== ========== ========== =========
ss_cold   as extracted                   12.2272    20.822     2.7739     57.145
ss_cold   stand-in      460.8, 461.6,    12.1406    20.684     2.7738     57.023
                        462.6
tt        as extracted                   18.8714    31.480     2.8519     62.877
tt        stand-in      460.8, 461.6,    18.6525    31.131     2.8518     62.739
                        462.6
========= ============= ================ ========== ========== ========== =========

The sign-off's figure is the one as extracted, the tran bench on the netlist that signoff simulates. The stand-in gives 0.71% less current at ss, −20 °C, 12.14 uA, over the 8 uA row with 4.14 uA to spare, and 1.2% less at tt. The driver power does not move. The bootstrap capacitors carry about 3.8 fF each between their plates in the extraction, which the stand-in leaves in.

Crossings
---------

Outside CI the tran deck ran once on the extracted netlist at the crossings that the specification's corners leave out: slow transistors with the high passive corner, fast transistors hot at a lower store voltage, and fast transistors with the high passive corner. The runs used the rc extraction of the clean-clone CI run of commit 0870e93, the tran deck of that commit and the kit's sections with the passive corner swapped in, through ``rudder.spice.run`` from a short script outside the repository, on 2026-12-24.

========================================== ========== ========= ========== ==========
case                                       iout (uA)  eff (%)   pin (uW)   pdrv (uW)
========================================== ========== ========= ========== ==========
ss, −20 °C, res and cap high               16.85      62.8      27.86      2.74
ss, 85 °C, res and cap high                17.78      62.4      29.65      2.85
ff, 85 °C, res and cap low, V_o 1.14 V     19.85      60.3      33.16      2.64
ff, −20 °C, res and cap high               21.98      64.8      36.42      2.80
========================================== ========== ========= ========== ==========

Every case meets the current and efficiency rows, the least with 8.85 uA and 20.3 points to spare, so no row was added. At ss, −20 °C the high passive corner gives 16% more current than the specification's low capacitor corner on the same netlist (14.51 uA). Only the kit's resistor and capacitor models follow the passive corner, not the extracted resistors. The same runs on the layout of commit 485df93 gave 15.74, 18.09, 19.93 and 22.21 uA. The oscillator's crossings follow.


The oscillator's crossings
--------------------------

``rudder osc-crossings`` runs the oscillator's benches at the crossings that its corners leave out, with the trim code searched at 27 °C on the crossing's process and passives and held at its temperature as osc_tran holds it, and the start-up and lockout decks as signoff runs them. It flags a held clock whose frequency at 27 °C does not repeat its own search within 1% as no steady clock. The run below used the schematic netlist of commit ee42179 (the same netlist as the clean-clone run of 99bd154), on two cores outside CI on 2026-12-24.

============ ======= ======== ====== ===== ==== =========== =============== ======== ========== =========
crossing     process passives T (°C) V_o   code F_clk (MHz) untrimmed (MHz) duty (%) start (us) idle (nA)
============ ======= ======== ====== ===== ==== =========== =============== ======== ========== =========
ss_low       ss      low      27     1.20  4    5.161       5.749           49.89    1.227      17.5
ff_high      ff      high     27     1.20  2    5.208       4.360           53.49    1.167      39.9
ss_low_cold  ss      low      −20    1.20  4    5.199       5.746           49.72    1.277      18.9
ff_high_hot  ff      high     85     1.14  3    4.787       4.787           49.64    1.159      41.1
============ ======= ======== ====== ===== ==== =========== =============== ======== ========== =========

Every figure lies inside the freq, duty, start and idle limits, but the ff_high row is not a steady clock. In its held run one reset toggles CLK twice, falling at 11.088 us and rising again 2 ns later, which shifts the clock by half a period: the counted rises are 205, 105, 201 ns apart, and the window reads 5.208 MHz against 4.907 MHz in the search. The same deck with ``method=gear``, or run alone with only CLK saved, gives no such pulse and 4.90 to 5.00 MHz, so the pulse may come from the trapezoidal ringing of CLK and RST (±30 mV from one step to the next as RST falls) and not from the circuit. The circuit does leave room for it: the toggle takes RST and its own local inverse, so for one inverter delay the master's pass gates and keeper are on together, and at fast transistors with the long high-passive ramp the reset pulse is at its shortest. From commit cded67d a held run, which counts its periods after the start has settled, fails when any counted period lies more than a quarter off their mean, so a double toggle fails a row instead of reading as a faster clock. The trim search counts from the start and is not held to it: in the clean-clone run of commit 53be25b, where the search was held to it too, the search at ff (low passives, 27 °C) failed at code 1, whose clock rises 120, 62 and 115 ns apart at 1.92 us, the same half-period shift during the lockout's power-up kick. The codes that the search picks at ff lie far from code 1, so the pick did not move. The crossing stays open against the toggle until it takes a two-phase reset or the pulse is shown to be numerical.

Own clock
---------

``rudder osc-pump`` runs the extracted pump clocked by relax_osc: CLK from the oscillator, which takes its supply and V_ph from sources of their own so that its power is measured apart, V_ph 0.4 V, V_o and VDRV held at 1.2 V, and the trim code searched at 27 °C and held as osc_tran holds it. The pump starts from its operating point with CLK low and the oscillator from rest. Figures are averaged over the last eight whole clock periods from 10 us on, and the current over those periods must lie within 0.1% of the eight before. Beside it the same pump runs on an ideal clock at the oscillator's measured frequency for 24 periods, averaged over the last eight. The system efficiency counts the oscillator's power from V_o as a loss and its V_ph current as input, (P_out − P_drv − P_osc)/(P_in + P_osc,ph).

The run below used the rc extraction of the clean-clone run of commit 99bd154 for the pump and the schematic relax_osc of that run, with the code of commit ddf30bd, on two cores outside CI on 2026-12-24 (26 minutes).

======== ======================= =========== ======== ========== ========= ========== ======= ========== ============= ==========
corner   clock                   F_clk (MHz) duty (%) I_out (uA) P_in (uW) P_drv (uW) eff (%) P_osc (uW) P_osc,ph (uW) system (%)
======== ======================= =========== ======== ========== ========= ========== ======= ========== ============= ==========
tt       relax_osc, code 3       4.9541      50.07    18.6255    31.0355   2.7883     63.032  1.1039     0.1498        59.189
tt       ideal, same F_clk       4.9541      50.00    18.6256    31.0362   2.7830     63.048
tt       ideal, 5 MHz, signed    5.0000      50.00    18.7560    31.2491   2.8089     63.036
ss_cold  relax_osc, code 3       4.8852      50.14    14.2771    24.0395   2.6771     60.132  0.8989     0.1201        56.113
ss_cold  ideal, same F_clk       4.8852      50.00    14.2785    24.0402   2.6724     60.157
ss_cold  ideal, 5 MHz, signed    5.0000      50.00    14.5052    24.3498   2.7353     60.251
======== ======================= =========== ======== ========== ========= ========== ======= ========== ============= ==========

On its own clock the pump gives the current and efficiency that an ideal clock at the same frequency gives, within 0.01% and 0.03 points. Counting the oscillator's power takes the system efficiency 3.9 points under the pump's at tt and 4.0 points under it at ss, −20 °C. The two specifications give ss, −20 °C different MIM corners (the pump's cap low, the oscillator's cap high), where one die has one. The run takes the pump's corner for both, so the trim search there finds code 3 (4.971 MHz at 27 °C) where osc_tran, on cap high, finds code 1. The signed 5 MHz figure at ss, −20 °C lies 0.36% over the settled current (Settling).

Cost
----

In the CI run of commit 813389b under ``taskset -c 0,1``, on one thread each: a tran run of the rc netlist took 16.7 s of analysis at tt and 18.4 s at ss, −20 °C; the model bench 16.0 s; a wsweep pump 9.7 to 34.6 s at tt (the sized one 15.7 s, the 32 um one the longest), 135 s for all eight. In the run of ef2f938 on eight cores, where eight runs shared the machine at a time, the same runs took 17.4 and 18.4 s, the model bench 17.1 s and the eight wsweep pumps 154 s at tt (10.4 to 40.9 s). Before this window and the KLU solver, an rc tran run took 70 to 80 s on the default solver and 22 s with KLU over 2 us, and the eight wsweep pumps in one matrix 437 s at tt with KLU. On the rc netlist of the layout of commit da30821 a tran run at tt gave the same figures with KLU (18.7 s) as with the default solver (79 s), outside signoff on 2026-12-23. The CI time of every step is in CI step times.
