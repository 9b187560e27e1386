Hand-over views
===============

``tree_pump`` is handed over as a LEF abstract for placement, a Verilog-A model of its ports for system simulation, and a datasheet (``doc/datasheet.rst``). ``make views`` writes the LEF and the model's cards and compiles the model, and ``make datasheet`` writes the datasheet and its plots from the figures of one signoff run. The GDS, the compiled model and the signoff run stay in ``build/``.

LEF abstract
------------

``rudder/layout/lef.tcl`` has Magic read ``build/gds/tree_pump.gds`` and write ``build/lef/tree_pump.lef``, which is committed as ``lef/tree_pump.lef``. Magic reads every label on a pin layer as a port, the labels that the benches probe (c1b, g2 and the like) too, so the script keeps the five ports of the netlist and removes the rest. The macro is CLASS BLOCK, 127.625 by 470.26 um, with its origin at the GDS's lower left corner.

====== ========= ======== =============================================================
pin    direction use      reason
====== ========= ======== =============================================================
VPH    inout     power    the cell's rail; it takes current back when the cell is dark
VO     output    power    the store's rail, from which the oscillator will run too
VDRV   inout     power    the drivers' supply
CLK    input     signal   a gate input, ANTENNAGATEAREA 0.4284 um²
VSS    inout     ground   ground and substrate
====== ========= ======== =============================================================

Each pin holds every shape of its net, on every layer, and every other shape is an obstruction. Magic's ``-hide`` form (1.9 kB against 87 kB) was tried and not kept: it covers each layer with a few boxes, and VO's only met3 is a 1 um pad under the flying capacitors' met4, so a router could not reach VO. signoff's lef check judges the size, that each pin lies on its own net's metal and that no metal is left uncovered, and its rebuilt check that the committed LEF equals the one just built. Magic writes no date or path, so the LEF of one GDS is the same to the byte; a change of sizing that moves the layout changes the LEF in the same commit. ``tests/test_lef.py`` reads the built LEF and sets its pins, class, size and origin against the GDS read by KLayout within Magic's 5 nm grid, and refuses an extra pin, a size 50 nm off, and seven kinds of cut or garbled file.

Verilog-A model
---------------

``va/tree_pump.va`` models the four rails VPH, VO, VDRV and VSS with the loss model of Sizing at one operating point:

    R_SSL = N/(C·F_clk),    R_FSL = rfsl/(1 + gph·(V_ph − vph0) + gdrv·(V_DRV − vdrv0))

    I_out = ((N+1)·V_ph − V_o)/sqrt(R_SSL² + R_FSL²)

    I_VPH = (N+1)·I_out + F_clk·(cph·V_ph + co·V_o) + ileak,    I_VDRV = F_clk·cdrv·V_DRV

I_out flows out of VO, and the other two flow into their rails. The factor on R_FSL is held at 0.05 or more. The clock is the instance parameter ``fclk``, not a pin: OpenVAF compiles an event such as ``@(cross(V(clk) − 0.6, +1))`` but runs its body at every evaluation (a counter of rising edges read 286 after 500 ns of a 10 MHz clock, five edges), so a clock pin could not be counted. ngspice's ``alter`` changes ``fclk`` between analyses.

``rudder va`` (``make va``) writes a card for every corner of the specification into ``build/va/tree_pump.spice``, a library with one section a corner, and compiles the model with ``openvaf`` into ``build/va/tree_pump.osdi``. The cards are committed as ``va/tree_pump.spice``, and signoff's rebuilt check holds them to the build, so no value is typed twice. Each comes from ``rudder.loss.evaluate`` on the sizing record's design and wiring with the corner's fits:

========= ==========================================================================================
parameter from the loss model
========= ==========================================================================================
c         the flying capacitance of one stage, C
rfsl      R_FSL at the corner's V_ph and V_o (vph0, vdrv0)
gph       the slope of 1/R_FSL over ±50 mV of V_ph, over 1/R_FSL
gdrv      the same over ±100 mV of V_o, which sets every gate level; the model reads it from VDRV
cph, co   the flying-node charge a cycle from V_ph, which is linear in V_ph and V_o, so two biases
          give it and a third must agree within 1e-6
ileak     the leakage power over V_ph
cdrv      the driver power over F_clk·V_o²
========= ==========================================================================================

``rudder va`` refuses a record whose current the fits do not give again to 1e-9. At the corner's own bias the model gives the record's prediction.

R_FSL is a sum of ten switch resistances, each of whose overdrive vanishes at its own bias, so it is not linear in the bias. Along the check's axes the linear form departs from the loss model by up to 11.5% (at V_o 1.1 V, tt), and at the corners of the box by 28% (0.45 and 1.1 V). The extracted pump follows the linear form more closely than the loss model there. Four runs of the tran bench at the corners of the box, on the extraction of the working tree of commit 054d528 at tt, outside CI (2026-12-24):

========== ======== ============= ============== ===========
V_ph (V)   V_o (V)  pump (uA)     model (uA)     error (%)
========== ======== ============= ============== ===========
0.45       1.1      23.341        24.584         +5.3
0.35       1.3      4.632         4.803          +3.7
0.35       1.1      12.268        12.246         −0.2
0.45       1.3      24.623        23.469         −4.7
========== ======== ============= ============== ===========

With the loss model's own R_FSL (28.8 kΩ) the first point would read 20.2 uA, 13% low.

Model check
-----------

The signoff bench ``vamodel`` (``benches/vamodel.py``) runs the tran bench on the extracted netlist at tt at each point below, one run after the other, with signoff's header at the point's bias, and the model at all of them in one ngspice run of operating points. It prints the transistor and model figures of every point, the absolute errors at the nominal point in % of the transistor figure, the worst of each over the first seven points, and the current that each draws from V_o at V_ph 0.25 V. The project's own stretch rows ``va_iout``, ``va_pin``, ``va_pdrv`` and ``va_reverse`` in ``signoff/pump.toml`` print the nominal errors and the reverse current at tt, and ``[[goal]]`` entries hold the errors at 10% and the reverse current above zero. The run of the model and of each transistor point fails on any ngspice error or missing figure, and a missing ``.osdi`` or card fails before ngspice starts.

The check's points are V_ph 0.35, 0.40 and 0.45 V, V_o 1.1, 1.2 and 1.3 V and F_clk 2.5, 5 and 10 MHz, each varied alone from 0.4 V, 1.2 V and 5 MHz, and V_ph 0.25 V, where the pump runs backwards. The datasheet gives the figures of its run (Hand-over views there).

``tests/test_vamodel.py`` holds the model at V_ph 0.42 V, V_o 1.15 V and 4 MHz within 0.1% of a hand calculation of eq. 5.2 with R_FSL from the tt card (Micro Scale Energy Harvesting for Ultra-Low Power Systems, sections 5.2 and 5.4.2), and the two rail currents within 0.1% of theirs; the record's prediction at tt and at ss, −20 °C within 0.01%; the card's two slopes within 10% of a 10 mV step of the loss model, and R_FSL along the check's axes within 12%; a negative current at V_ph 0.25 V; and the errors and the worst point with unequal values in both orders. A missing ``.osdi``, a source that OpenVAF refuses (and the old ``.osdi`` gone with it), a card without its values, a garbled or doubled figure in the log, a garbled card and a record that the fits do not give all fail.

Datasheet
---------

``rudder collect`` takes what the datasheet needs of a signoff run of the pump: the verdict of ``report.json``, ``spec/table.md`` and ``spec/values.csv``, the tran logs of every corner, the model check's log, the sizing record, the tt card and the LEF. ``make test`` runs it after ``signoff run`` into ``build/datasheet/run.json``. The file of a clean-clone run is committed as ``doc/datasheet/run.json``, and ``rudder datasheet`` (``make datasheet``) writes ``doc/datasheet.rst`` and its two plots from it; the plots draw the model at tt with its tt card and set the check's transistor points on the curves. ``tests/test_datasheet.py`` renders the committed file again and compares it with ``doc/datasheet.rst``, checks that the tables name the run, sets the plots' efficiency formula against the tran bench's own measure at tt, and refuses a garbled table, value file, LEF or model log, a missing run and a run file without its parts.
