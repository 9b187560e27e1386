Tree pump
=========

``tree_pump`` lifts the cell voltage V_ph (0.4 V nominal) into the store V_o (1.2 V) with two front-end doublers in opposite phases feeding one back-end stage, N = 3. Ten transfer switches and two bootstrap refresh switches are driven from VDRV through taper-3 chains. The back-end switch S10 is a driven pfet_01v8, not a diode, so the pump moves charge whichever way (N+1)·V_ph − V_o points.

The block is sized by ``rudder size``, netlisted from its sizing record and laid out whole with laygo2 (Sizing; Layout). It is signed off on the netlist that Magic extracts with resistance and capacitance, at every corner of the specification (Benches, Results). The light lockout below is not built yet.

Light lockout
-------------

The pump must stop when it cannot deliver charge. Below V_ph = V_o/(N+1) = 0.3 V eq. 5.2 turns negative, and a clocked pump then drains the store into the cell. Because the oscillator runs from V_o with a frequency that falls only in proportion to V_ph, the clock never stops by itself, and the reverse current holds a dark cell just under 0.3 V.

A lockout with hysteresis must therefore stop the clock low, in phase B, unless 4·V_ph exceeds V_o by a margin. Phase B is the hold state because no switch pair gives a DC path from V_o or V_ph there; in phase A S5, S6 and S9 shunt the cell (Sizing, Phase-A shunt through S6). It is checked by a bench that takes the single-diode cell model from light to dark and back, with the store held at V_o.

The reverse current was shown on the plan's feasibility deck (tt, 27 °C, 19 pF, 4, 12 and 8 um switches, C_bs 150 fF, bootstrapped), changed only in V_ph and F_clk and run in ngspice 45 on 2026-12-22, averaged over whole periods:

======= ======== ================= =================== ===================
V_ph    F_clk    into V_o (uA)     eq. 5.2 (uA)        into the cell (uA)
======= ======== ================= =================== ===================
0.40 V  5 MHz    +12.30            +12.67              −49.38 (drawn)
0.30 V  5 MHz    −0.04             0                   +0.05
0.25 V  5 MHz    −6.35             −6.33               +25.30
0.25 V  3.1 MHz  −3.95             −3.93               +15.73
======= ======== ================= =================== ===================

The lockout is not built, and the case stands in ``signoff/pending`` as ``miss:dark_drain``.
