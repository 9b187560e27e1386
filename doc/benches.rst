Benches
=======

signoff runs four benches on ``tree_pump`` at every corner of ``signoff/pump.limits.toml``, on the netlist that it extracts from the layout. The tran bench is described in ``doc/sizing.rst``.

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

The derivation finds each switch's fingers by their gate net and each chain's stages by the nets that they drive, which the extracted netlist names as the schematic does. Capacitors left on a net that no device reaches any more are dropped, since ngspice cannot solve such a node.

Model agreement
---------------

``benches/model.py`` runs the tran deck on the netlist that signoff gives, at tt, and compares it with the sizing record's prediction at that corner. The predicted driver power gets V_o²·F_clk times the capacitance that the netlist places on nets that inverters drive (every net but the rails, the flying capacitors' plates and the bootstrapped gates). The switch loss is compared as the input less the output power of the simulation against the predicted switch, bottom-plate and leakage loss. Each error is the absolute difference in % of the simulated figure.

Stretch rows
------------

``benches/stretch.sp`` holds two pumps, one at F_clk and one at twice F_clk, and prints the ratio of their currents averaged over the second microsecond of a 2 us run. Before the run it takes two operating points of the first pump with the clock held low and then high and prints the larger current that flows from the V_o source into the pump, in nA, positive when it flows back.

Back-end fault
--------------

The ``backend_switch_tenth`` entry of ``signoff/pump.toml`` applies ``tests/faults/backend_switch_tenth.patch`` to a copy of the project. The patch makes ``rudder size`` cut the back-end switch whose tenth the tool predicts to miss the current row by the widest margin to a tenth of its width, not under 0.42 um, and the entry's build writes the sizing record and the netlist again. The sizing record names the switch (S10 for the current sizing, 6.03 um cut to 0.603 um). The entry rebuilds the record, the netlist and the layout, and fails ``spec:iout``.

The ``open_flying_cap`` entries apply ``tests/faults/open_flying_cap.patch``, which leaves the via2 out of the stack that joins C1's bottom plate to the wiring of S3 and S4, and ``narrow_metal_space`` applies ``tests/faults/narrow_metal_space.patch``, which draws a met1 stub on VDRV 0.13 um short of the switch row's ground rail. Both rebuild the layout.

Results
-------

signoff judges every row on the netlist that Magic extracts from the layout (``doc/layout.rst``). From the clean-clone CI run of commit bde2e9c on 2026-12-22 (``doc/ci_times.rst``), whose last line was SIGNOFF PASS:

========= ======= ====== ========= ============== ======= ==========
corner    iout    eff    gap       iout at 0.3 V  ratio   leak
          (uA)    (%)    (pts)     (uA)           10 MHz  (nA)
========= ======= ====== ========= ============== ======= ==========
tt        10.79   57.3   0.84      −0.270         1.55    0.007
tt_cold   10.72   57.5   0.61      −0.269         1.52    0.006
tt_hot    10.76   56.6   0.98      −0.274         1.55    0.034
ss_cold   8.46    53.3   −0.64     −0.268         1.30    0.006
ss_hot    8.95    53.6   0.52      −0.273         1.40    0.013
ff_cold   9.88    56.0   1.18      −0.267         1.82    0.006
ff_hot    9.82    52.9   2.03      −0.279         1.80    0.171
========= ======= ====== ========= ============== ======= ==========

Over the 40 mismatch samples at tt the least efficiency was 57.3%. The model bench gave errors of 2.7% on the current, 5.0% on the switch loss and 14.3% on the driver power at tt, against 20% allowed. Against the schematic, extraction took about 0.3 uA off the least current and 10.6 points off the efficiency at tt, most of it the 1.38 uW of driver power that the wiring of the driven nets and the bootstrap plates adds (2.64 against 1.26 uW). Of the stretch rows, leak is met (0.17 nA at most, against 200 nA), iout_10m misses 1.6 at five corners (1.30 at ss, −20 °C), and iout_low_vph misses at every corner, where the three-stage pump runs slightly backwards, as the plan's analysis expects.

Every fault of ``signoff/pump.toml`` was caught in that run:

======================== ============ =====================================================================
entry                    fails        caught by
======================== ============ =====================================================================
backend_switch_tenth     spec:iout    S10 at 0.603 um: 5.30 uA at ss, −20 °C, under 8 uA at all corners
open_flying_cap_lvs      lvs          C1's bottom plate and the c1b wiring of S3 and S4 stand as two nets
open_flying_cap_iout     spec:iout    −1.23 uA at ss, −20 °C, under 8 uA at all corners
narrow_metal_space       drc          m1.2 of the KLayout deck, 0.13 um between VDRV and VSS
======================== ============ =====================================================================

On the schematic, before the layout existed, the same benches gave 8.79 uA at least, 64.3% and a gap of 2.82 points (commit 196a6c9).

Crossings
---------

Outside CI the tran deck ran once on the extracted netlist at the crossings that the specification's corners leave out: slow transistors with the high passive corner, fast transistors hot at a lower store voltage, and fast transistors with the high passive corner. The runs used the netlist that signoff extracted from the layout of commit bde2e9c and the kit's sections with the passive corner swapped in, through ``rudder.spice.run`` from a short script outside the repository, on 2026-12-22.

========================================== ========== ========= ========== ==========
case                                       iout (uA)  eff (%)   pin (uW)   pdrv (uW)
========================================== ========== ========= ========== ==========
ss, −20 °C, res and cap high               9.90       56.4      16.52      2.57
ss, 85 °C, res and cap high                10.61      56.9      17.69      2.67
ff, 85 °C, res and cap low, V_o 1.14 V     11.22      53.9      18.81      2.65
ff, −20 °C, res and cap high               12.51      59.9      20.74      2.59
========================================== ========== ========= ========== ==========

Every case meets the current and efficiency rows, so no row was added. The oscillator's crossings wait for the oscillator, and ``unbuilt:study/crossings`` stays in ``signoff/pending``.

Cost
----

One tran run of the schematic took 8.0 s on one thread and one wsweep process 157 s with KLU (225 s with ngspice's default solver), at tt on this machine, outside signoff with signoff's ``.spiceinit``. Eight pumps in one matrix take about 20 times one pump, because the whole system iterates for the slowest part at every step. The CI time of every step is in ``doc/ci_times.rst``.
