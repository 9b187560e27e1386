Benches
=======

signoff runs four benches on ``tree_pump`` at every corner of ``signoff/pump.limits.toml``. Until the pump is laid out they run on the schematic that ``rudder netlist`` writes, and their rows are judged as ``ROW/schematic`` items. The tran bench is described in ``doc/sizing.rst``.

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

``benches/wsweep.py`` reads the netlist that signoff gives (``$SIGNOFF_NETLIST``) and derives seven pumps from it. Each has S1 to S10 at one width, 0.5 to 32 um in factors of two, in the fingers that the sizing tool would draw, and its chains tapered again by the tool's rule at the reference corner. Everything else of the netlist, the refresh switches, the bootstrap branches, the non-overlap generator and any parasitic element among them, is kept, so the sized pump and the uniform ones carry the same wiring. The eight pumps run in one ngspice process on their own rails and a shared clock, each started and measured as the tran bench does, with the KLU solver. The bench prints the best efficiency among the uniform pumps that give at least the current row's 8 uA, less the sized pump's efficiency, in points. Where no uniform pump gives 8 uA it prints no figure and exits with an error. The current of every pump is printed in its log.

The derivation finds the switches by the finger names that ``rudder netlist`` writes (``XMS1_0`` and on) and the chains by their stage names (``XS1_1`` and on). An extracted netlist will need the same names or the switches' nets.

Model agreement
---------------

``benches/model.py`` runs the tran deck on the netlist that signoff gives, at tt, and compares it with the sizing record's prediction at that corner. The predicted driver power gets V_o²·F_clk times the capacitance that the netlist places on nets that inverters drive (every net but the rails, the flying capacitors' plates and the bootstrapped gates). The switch loss is compared as the input less the output power of the simulation against the predicted switch, bottom-plate and leakage loss. Each error is the absolute difference in % of the simulated figure.

Stretch rows
------------

``benches/stretch.sp`` holds two pumps, one at F_clk and one at twice F_clk, and prints the ratio of their currents averaged over the second microsecond of a 2 us run. Before the run it takes two operating points of the first pump with the clock held low and then high and prints the larger current that flows from the V_o source into the pump, in nA, positive when it flows back.

Back-end fault
--------------

The ``backend_switch_tenth`` entry of ``signoff/pump.toml`` applies ``tests/faults/backend_switch_tenth.patch`` to a copy of the project. The patch makes ``rudder size`` cut the back-end switch whose tenth the tool predicts to miss the current row by the widest margin to a tenth of its width, not under 0.42 um, and the entry's build writes the sizing record and the netlist again. The sizing record names the switch (S10 for the current sizing, 6.03 um cut to 0.6 um). The entry fails ``spec:iout``.

Results
-------

From the clean-clone CI run of commit 196a6c9 on 2026-12-22 (``doc/ci_times.rst``) and a ``signoff run --only spec -v`` in the same clone, which gave the same figures, on the schematic:

========= ======= ====== ========= ============== ======= ==========
corner    iout    eff    gap       iout at 0.3 V  ratio   leak
          (uA)    (%)    (pts)     (uA)           10 MHz  (nA)
========= ======= ====== ========= ============== ======= ==========
tt        10.95   67.9   0.80      −0.022         1.61    0.007     
tt_cold   10.90   68.0   0.76      −0.028         1.60    0.006     
tt_hot    10.91   66.9   1.03      −0.027         1.60    0.034     
ss_cold   8.79    66.5   0.00      −0.028         1.41    0.006     
ss_hot    9.18    66.2   0.27      −0.023         1.47    0.013     
ff_cold   9.97    67.2   2.03      −0.021         1.86    0.006     
ff_hot    9.92    64.3   2.82      −0.030         1.84    0.171     
========= ======= ====== ========= ============== ======= ==========

Every binding row that a schematic can judge is met: the current is 8.79 uA at least (ss, −20 °C), the efficiency 64.3% at least (ff, 85 °C) and 67.7% over the 40 mismatch samples at tt, and the sweep gap 2.82 points at most (ff, 85 °C), where the tool predicted 2.38. The model bench gave errors of 4.1% on the current, 9.0% on the switch loss and 8.1% on the driver power at tt, against 20% allowed. Of the stretch rows, leak is met (0.17 nA at most, against 200 nA). iout_10m misses 1.6 at ss, −20 °C, ss, 85 °C and tt, −20 °C (1.41 at least). iout_low_vph misses at every corner, where the three-stage pump runs slightly backwards, as the plan's analysis expects.

The back-end fault was caught: with S10 cut to 0.603 um the current fell to 5.73 uA at ss, −20 °C, and under 8 uA at five corners (``signoff run --only faults -v`` in the same clone).

Cost
----

One tran run of the schematic took 8.0 s on one thread and one wsweep process 157 s with KLU (225 s with ngspice's default solver), at tt on this machine, outside signoff with signoff's ``.spiceinit``. Eight pumps in one matrix take about 20 times one pump, because the whole system iterates for the slowest part at every step. The CI time of every step is in ``doc/ci_times.rst``.
