Device fit and driver energy
============================

The sizing tool takes every device constant from ngspice. ``make fit`` (``rudder fit``) runs, for each corner of ``signoff/pump.limits.toml``, one ngspice process per switch device and one for the driver energies, each in its own folder under ``build/fit/runs`` with one thread. The models are the kit's combined library, section ``tt``, ``ss`` or ``ff``, with the passive corner swapped in where the corner names one. Each corner gives ``build/fit/CORNER.json`` (fit, residual, model library and section, ngspice version) and ``build/fit/CORNER.energy.json``. ``build/fit/table.txt`` holds the printed table of every corner. A corner that fails writes neither file, and an earlier file of that corner is removed first.

Triode fit
----------

One finger of each switch device is simulated as the layout draws it, with ``ad``, ``as``, ``pd`` and ``ps`` from the finger geometry of ``rudder.kit``, which the transistor template also draws: nfet_01v8_lvt 1 um and pfet_01v8 2 um wide, both 0.15 um long. DC sweeps of V_gs in 10 mV steps run from 0 to V_ph + V_o (1.6 V), the highest drive of a bootstrapped gate or of the pfet's source, at V_ds of 20, 50 and 80 mV and source-body bias of 0, 0.4 and 0.8 V. The pfet is swept in its own polarity.

The fit is eq. 5.3 of Micro Scale Energy Harvesting for Ultra-Low Power Systems (section 5.4.2) with a linear body effect:

    1/R_on = mu·C_ox·(W/L)·(V_gs − V_th0 − body·V_sb − V_ds/2)

It is linear in mu·C_ox, mu·C_ox·V_th0 and mu·C_ox·body, and is solved by least squares weighted to the relative error of R_on. The region is V_gs from V_th(V_sb) + 0.2 V to 1.6 V. It starts from the threshold extrapolated at the greatest transconductance of each 20 mV curve and is found again from each fit until it stops moving, within ten passes. Where the 10 mV grid makes it alternate between two sets, the points that both sets hold are kept. Every curve must keep at least 10 points in the region. The residual is the rms and the largest error of R_on over the region.

The global fit above stays in the fit file for the thesis figures, but the switch paths conduct at biases that one line over the region reads badly. S1, S4, S5 and S8 conduct at V_gs 0.8 V and V_sb 0.4 V, where the global fit read S1's R_on 13 to 40% low. So each device entry also holds a table of local fits of the same eq. 5.3, one row at each swept V_sb. At each row, mu·C_ox and V_th are fitted over V_gs windows of ±50 mV, centred every 20 mV from the global fit's threshold at that V_sb to the top of the sweep, with all three drain biases. A window is cut at that threshold and at 1.6 V, and a window that then holds fewer than 10 points on a curve is left out, so a row's centres run from 40 to 60 mV above that threshold to 1.56 V. The ±50 mV window is the narrowest that keeps 10 points a curve on the 10 mV grid. A ±0.1 V window reaches into the weak-inversion tail and reads S1 39% high at ss, −20 °C. ``rudder.fit.r_on`` and the loss model's R_on take mu·C_ox and V_th interpolated linearly in V_gs along the rows and in V_sb between them, and hold a row's end values outside its centres. A V_sb outside 0 to 0.8 V or a V_gs over 1.6 V is refused. The table's residual is the largest R_on error of that reading against every swept point from a row's first centre to 1.6 V. It is −5.9 to −8.7% for nfet_01v8_lvt and −3.0 to −7.6% for pfet_01v8 over the seven corners. At every corner it lies at a row's first centre, where the conductance bends most within the window and the threshold cuts the window's lower half. ``build/fit/table.txt`` prints it as the column "local".

The gate capacitance comes from a 0 to V_o step of the gate with source, drain and body at the source level, as the charge that the gate source delivers divided by V_o. It is given per um² of gate and per um of width, overlap and fringe included.

Driver energy
-------------

One transient per corner at F_clk (5 MHz) holds every circuit below. Each measured stage has its own supply at V_o, and energies are averaged over the last two of four periods. Every chain is fed by a minimum inverter from an ideal 100 ps clock, so that its first stage sees a real edge. Inverters of scale s have s fingers of nfet_01v8_lvt 0.42 by 0.15 um and pfet_01v8 0.84 by 0.18 um, and the NOR's devices are of the same sizes. An operating point before the transient gives the currents with the clock stopped.

=========================== =====================================================================================
figure                      circuit and meaning
=========================== =====================================================================================
taper stage                 x1, x3, x9, x27 chain; energy of the x3 stage divided by 3 (a stage loaded by three
                            times itself, per unit of scale)
last stage and gate         x1 then x3 on switch gates of two widths, for nfet_01v8_lvt with source and drain at 0
                            (n0) and at V_ph (nph) and for pfet_01v8 at V_o (p); the slope is the energy per um of
                            gate, and the intercept over 3 the last stage's own energy per unit
bootstrap branch            x3 stage on the bottom plate of a cap_mim_m3_1 C_bs whose top plate is the mid switch's
                            gate; an x1 stage drives the 0.42 um refresh switch S11 to V_ph in phase B; the plate's
                            capacitance to substrate comes from the extracted ``rp_cfly_2x2`` (18.1 aF/um² of capm);
                            the energy of both stages, and the gate's low and high level, for C_bs of 6, 9 and 12 um
                            on a side and mid switches of 4 and 8 um
non-overlap generator       ``rp_nol`` with six x1 loads on each phase; its energy and both dead times
held currents               an x3 stage with its input held at 0 and at V_o, each on its own supply, and an
                            ``rp_nol`` with CLK held low and held high; the supply current with the output high
                            and low per unit of stage, and the generator's in each clock state (``held`` in the
                            energy file), which ``rudder.record.load_corners`` refuses where missing or not a
                            positive current
n-well diode                the kit's ``sky130_fd_pr__model__parasitic__diode_pd2nw`` reverse biased by V_o, once
                            with 10⁶ um² of well and once with 10⁶ um of edge, in an operating point of its own
                            with ngspice's least conductance at 1e-21 S so that the junction's current stands
                            above it; the current per um² and per um (``well`` in the energy file, refused where
                            missing or not a positive current). In the run of commit 634427a: 2.65 aA/um² and
                            3.0 aA/um at tt, 5.5 fA/um² and 11.4 fA/um at 85 °C
=========================== =====================================================================================

The tool sums a chain ending on a switch gate as

    E = (s_1 + … + s_{n−1})·E_stage + s_n·E_last,kind + W·E_gate,kind

where s_k are the stage scales and W is the switch width in um.

The driver pfets are 0.18 um long, although 0.15 um is the least. With its gate off, pfet_01v8 leaks about 9.1 nA a finger at 0.15 um and 0.77 nA at 0.18 um at ff, 85 °C, against 0.065 nA for the nfet_01v8_lvt finger. At 0.15 um the pfets of the held stages gave 164 of the 203 nA that the extracted pump drew from VDRV with the clock held low there. At 0.18 um the pfet keeps about three quarters of its drive, and the gates still fit the 0.46 um poly pitch, 55 nm from each contact, the least that the rules allow. nfet_01v8 would cut the nfet's share, about 1.3 nA of the 203 nA, for a quarter to a third of its drive, so the nfets stay low-threshold.

The non-overlap generator (``rudder.circuits.non_overlap``) makes A high while CLK is high and B while it is low. Each phase's NOR waits for the other phase to fall through two inverters of 0.75 um length, which set the dead time.

Results
-------

The figures come from ``make fit`` in the clean-clone CI run of commit ef2f938 on 2026-12-23, on all eight cores (CI step times). mu·C_ox is in uA/V², R_on errors in %, C_g in fF/um² and fF/um.

========= =============== ======= ======= ====== ===== ====== ====== =======
corner    device          mu·C_ox V_th0   body   rms   max    C_g    C_g/W
========= =============== ======= ======= ====== ===== ====== ====== =======
tt        nfet_01v8_lvt   190.7   0.609   0.096  4.2   −12.2  7.46   1.118
tt        pfet_01v8       46.2    0.761   0.136  2.2   −7.6   6.26   0.938
tt_cold   nfet_01v8_lvt   229.8   0.636   0.096  4.6   −13.9  7.33   1.099
tt_cold   pfet_01v8       52.1    0.861   0.127  2.4   −8.1   5.87   0.881
tt_hot    nfet_01v8_lvt   156.3   0.580   0.094  4.0   −10.6  7.60   1.140
tt_hot    pfet_01v8       40.6    0.639   0.147  2.0   −6.4   6.72   1.009
ss_cold   nfet_01v8_lvt   210.1   0.688   0.105  4.0   −12.2  7.10   1.065
ss_cold   pfet_01v8       48.7    0.900   0.140  2.3   −7.3   5.61   0.841
ss_hot    nfet_01v8_lvt   141.1   0.632   0.103  3.7   −10.0  7.38   1.107
ss_hot    pfet_01v8       37.9    0.682   0.165  1.9   −6.0   6.43   0.964
ff_cold   nfet_01v8_lvt   249.4   0.579   0.086  5.2   −15.3  7.58   1.137
ff_cold   pfet_01v8       55.8    0.819   0.111  2.6   −8.8   6.15   0.923
ff_hot    nfet_01v8_lvt   172.9   0.523   0.082  4.3   −10.5  7.84   1.176
ff_hot    pfet_01v8       43.3    0.594   0.125  2.1   7.8    7.03   1.055
========= =============== ======= ======= ====== ===== ====== ====== =======

Energies a cycle in fJ from VDRV, from the same run. The bootstrap columns are the branch with a 9 um C_bs on an 8 um mid switch. Its gate high level is the mean over the middle of phase A, and its peak includes the drivers' kick at the edge. The lowest high level is the least of all six branches.

========= ======= ====== ======= ======= ======= ========= ========= ======= ========= ======= =========
corner    stage   last   gate    gate    gate    bootstrap gate high peak    lowest    non-    dead time
                  (n0)   n0/um   nph/um  p/um              (V)       (V)     high (V)  overlap (ns)
========= ======= ====== ======= ======= ======= ========= ========= ======= ========= ======= =========
tt        7.61    1.59   1.555   1.234   1.354   20.61     1.540     1.585   1.476     101.1   2.41
tt_cold   7.27    1.31   1.608   1.215   1.291   19.71     1.541     1.589   1.478     96.6    3.43
tt_hot    8.31    1.76   1.704   1.415   1.447   21.93     1.538     1.582   1.473     109.0   1.84
ss_cold   6.99    1.41   1.512   1.194   1.232   19.87     1.535     1.584   1.466     95.4    4.35
ss_hot    7.64    1.24   1.700   1.310   1.446   20.78     1.532     1.584   1.460     105.4   2.21
ff_cold   7.85    1.26   1.788   1.477   1.366   20.18     1.530     1.570   1.457     98.8    2.75
ff_hot    9.55    2.01   1.992   1.619   1.659   24.83     1.527     1.571   1.451     118.1   1.54
========= ======= ====== ======= ======= ======= ========= ========= ======= ========= ======= =========

The two dead times agree within 0.02 ns at every corner, and the table gives A to B.

Checks
------

``tests/test_characterisation.py`` compares the files of ``make fit`` with separate simulations. In the run above every case passed except the listed misses under Limits. The figures below come from the same decks, run again on that run's fit files at all seven corners:

- Against an operating point at V_ds = 35 mV, which no sweep holds, R_on from the global fit was 3.9 to 5.4% high for S3 (gate at V_o, source at ground) and 1.4 to 3.2% high for S10 (gate at ground, source and well at V_o), within the 10% target. The local fits now give these figures, in the table below.
- For a chain of a minimum inverter, a 3x inverter and a 4 um nfet_01v8_lvt gate, the tool's sum was −3.1 to +4.3% off the same chain simulated on one supply, within 10%. At tt the chain draws 18.4 fJ a cycle, 0.092 uW at 5 MHz.
- The last stage's energy per um of gate (n0) must equal C_g·V_o² from the gate step. It was −3.4 to +9.2% off at six corners, within 10%. With the 0.18 um driver pfets and the transient's step held to 20 ps (``rudder fit --jobs 2``, then ``pytest``) it was +3.5 to +7.2% off at all seven corners.
- An x1 and an x3 stage held from B draw from their supply, in an operating point at ff, 85 °C, what the held currents per unit predict, within 5% with the clock held low and held high.
- The 9 um bootstrap branch at tt drew 3.0% less than a hand calculation with C_bs in series with the gate, within 15%. Counting C_bs as switched capacitance would give about 240 fJ against 20.6 fJ.
- The non-overlap generator simulated alone at tt agreed with the fit file within 0.2% in energy and in dead time, within 5%.
- One n-well diode of S10's box (6 fingers of 1.905 um) at ff, 85 °C draws what the per-um² and per-um currents predict, within 2% (``test_well_diode_against_a_second_run``, added at commit 634427a).

R_on from the local fits against the same operating point, in %, with the global fit's error before them. The fit files come from ``rudder fit --jobs 2`` at commit f2910f0, and the figures from the operating-point deck of ``tests/test_characterisation.py`` run on those files.

========= ============== ============== ==============
corner    S1             S3             S10
          global  local  global  local  global  local
========= ============== ============== ==============
tt        −20.4   −2.1   +4.6    +0.6   +2.5    +0.1
tt_cold   −29.9   −2.4   +5.3    +0.8   +2.7    +0.0
tt_hot    −13.4   −1.7   +4.2    +0.5   +1.7    +0.1
ss_cold   −39.8   −1.5   +5.4    +0.7   +2.3    −0.0
ss_hot    −21.1   −3.1   +4.4    +0.4   +2.0    +0.1
ff_cold   −16.3   −1.1   +5.0    +0.8   +3.2    +0.2
ff_hot    −5.5    −0.7   +3.9    +0.5   +1.4    +0.3
========= ============== ============== ==============

``tests/test_fit.py`` checks the fit on synthetic data of known constants, the region's edges, the picks of the greatest transconductance and the worst error in both orders, the hand count of ``ad``, ``as``, ``pd`` and ``ps``, the local fits' constants and residual on synthetic data, their interpolation in both orders, a window one point short, a bias outside the table, and that a missing ngspice, a missing model file, an ngspice error, a garbled or truncated output line, a missing or garbled specification, an unknown corner or device and the kit nokit each fail with no fit file, and that a fit file without a local table or with a garbled one is refused.

Limits
------

- The drain biases of the sweep end at 80 mV. The loss model sees S2 and S6 at V_ds = d, 133 mV, at V_sb 0.6 V. At V_gs 0.9 V there, an operating point run apart from the tests gives an R_on that the local fits read 9.4% high at ss, −20 °C and 3.1% high at tt. Fitting drain biases up to 140 mV as well would bring the first to 1% but would read S1 12% high.
- Under a row's first centre the lowest window's line is held. At V_sb = 0.8 V and ss, −20 °C, against the same kind of operating point, that reads R_on 16% low at V_gs 0.8 V and 4.4 times too high at 0.75 V, and gives no overdrive at 0.7 V, where the device has 670 kohm for 1 um. At the levels of the sized pump every path's V_gs lies on or above the first centres of the rows it reads, by 20 mV at least (S4 and S8 at ss, −20 °C).
- The transient takes steps of at most 20 ps. At 50 ps the energy per um of gate read 11% over C_g·V_o² at tt against 5% at 20 and 10 ps, and at ff, 85 °C 18% over with the 0.15 um pfets, where 20 ps gives 5%. The fit takes about twice as long as at 50 ps, 5.8 minutes for the seven corners on two cores.
- The non-overlap generator draws 101 fJ a cycle at tt, 0.51 uW at 5 MHz, a third of the 1.5 uW planned for drivers, non-overlap logic and bootstrap.
