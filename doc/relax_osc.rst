Relaxation oscillator
=====================

``relax_osc`` charges a cap_mim_m3_1 timing capacitor through a res_xhigh_po resistor from V_ph and resets it at a threshold taken from V_o, so its frequency rises with V_ph. A toggle stage halves it into the pump's 50% clock. A 3-bit trim of the timing capacitor, set by static pins, takes up the spread of the passives.

The block is not built yet: no sizing record, netlist, bench or layout of it stands in the flow. The rules below bind it when it is, and the studies after them are the starting point of its design.

Trim over temperature
---------------------

A die keeps one trim code over temperature. The osc_tran bench must therefore search the code once for each process and passive corner at 27 °C and hold that code at −20 and 85 °C. A search at every corner would hide the drift that the frequency row is there to catch.

ngspice drops the temperature coefficients of the res_xhigh_po body, because its resistance expression depends on the terminal voltage. The bench must apply the body's tc1 and tc2 itself. The kit's cards give, at w = 0.35 um and l = 100 um (ngspice 45, operating point at 1 V, 2026-12-22):

========= ============== ================ =============================================
corner    R at 27 °C     body tc1 (1/K)   R with the cards' coefficients, −20 / 85 °C
========= ============== ================ =============================================
tt        737.4 kΩ       −2.47e-3         823.3 / 635.3 kΩ
hh        848.0 kΩ       −2.62e-3         952.6 / 722.9 kΩ
ll        626.8 kΩ       −2.32e-3         695.6 / 545.6 kΩ
========= ============== ================ =============================================

The simulated resistance moved by less than 20 Ω over the same range. With the coefficients, a code set at 27 °C moves the frequency by about −11% at −20 °C and +16% at 85 °C from the resistor alone. That leaves little room in the ±25% window once the eight trim steps are counted.

The held-code search is not built. It stands in ``signoff/pending`` as ``miss:trim_drift``.

Passives by corner
------------------

``rudder osc-passives`` reads the kit's cards (``rudder.passives``): the xhigh_po sheet and head resistance of each resistor corner, the poly bias of each process, the head and body laws of the card, and the MIM density and edge growth of each capacitor corner. ``tests/test_passives.py`` sets the resistor against an operating point of the kit's own subcircuit at tt, ss with high and ff with low passives within 0.5%, the MIM against a ramp at each capacitor corner within 0.5%, and the body law against a hand calculation. For the plan's 0.35 by 100 um resistor and a 10 by 10 um MIM at the oscillator's corners, as ``rudder osc-passives`` of commit 785facb prints them:

========= ===== ===== ============= ================ ======= ==========
corner    res   cap   R as ngspice  R with the body  C (fF)  RC, tt = 1
                      (kΩ)          law (kΩ)
========= ===== ===== ============= ================ ======= ==========
tt        typ   typ   737.4         733.7            206.05  1.000
tt_cold   typ   typ   737.4         823.3            206.05  1.122
tt_hot    typ   typ   737.4         635.3            206.05  0.866
ss_cold   high  high  848.0         952.6            234.06  1.475
ss_hot    high  high  848.0         722.9            234.06  1.119
ff_cold   low   low   626.8         695.6            179.96  0.828
ff_hot    low   low   626.8         545.6            179.96  0.649
========= ===== ===== ============= ================ ======= ==========

At 27 °C the passives alone spread RC from 0.743 (ff) to 1.306 (ss) of tt, which the trim takes up. A code held from 27 °C then leaves the body law: the resistor alone moves the frequency by −10.3% to −11.4% at −20 °C and +14.3% to +16.7% at 85 °C (ff to ss), before any drift of the comparator.

The kit only pairs its passive corners (res and cap both high or both low), as the specification does.

Oscillator study
----------------

A schematic study of the oscillator core, outside CI (ngspice 45, 2026-12-24, netlist ``doc/relax_osc/core_study.spice``), not yet in the flow. The resistor (0.35 by 100 um) charges the ramp node from VPH onto two 3 by 3 um MIM units and trim units of 1, 2 and 4 units switched to VSS by nfets on T0 to T2. A pfet-input comparator trips when the ramp reaches the tap of a res_xhigh_po divider at 0.157·V_o, a one-shot of 5 to 10 ns discharges the node, and a master-slave toggle clocked by the reset gives CLK at half the ramp frequency. EN low cuts the divider, the comparator's bias and the output stage and clears the toggle, so CLK is held low. Its benches lengthen every xhigh_po body by the card's body law, l' = 0.0592 + (1 + tc1·(T − 25) + tc2·(T − 25)²)·(l − 0.0592), which meets the card's coefficients applied by hand within 0.001% over the three resistor corners at −20, 27 and 85 °C.

The half period of CLK is

    T = R·C_t·ln(V_ph/(V_ph − k·V_o)) + t_d + t_p

with k = 0.1571, C_t = 1.011·C_mim + 6.1 fF, t_p the reset pulse (6.8 ns at tt) and t_d the comparator's delay from the crossing to the reset, 420 ns·(s/1 V/s)^−0.144 at tt, where s is the ramp's slope at the crossing. The fit holds the simulated frequency within 1.5% over the eight codes at tt and 2% from V_ph 0.30 to 0.50 V. The code was searched at 27 °C for each process and passive corner and held at −20 and 85 °C:

========= ===== ============ ============== ====== ============ ========== =========
corner    code  F_clk        F_clk at code  duty   V_o power    I(V_ph)    t_d
                (MHz)        3 (MHz)        (%)    (uW)         (uA)       (ns)
========= ===== ============ ============== ====== ============ ========== =========
tt        3     4.726        4.726          50.07  1.080        0.321      49.0
tt_cold   3     3.763        3.763          50.06  0.791        0.270      68.9
tt_hot    3     5.816        5.816          50.06  1.461        0.382      36.7
ss_cold   1     3.767        3.005          50.10  0.745        0.219      75.8
ss_hot    1     5.926        4.546          50.11  1.356        0.320      40.9
ff_cold   5     4.065        4.731          50.02  0.885        0.326      61.5
ff_hot    5     6.240        7.529          50.03  1.681        0.453      32.1
========= ===== ============ ============== ====== ============ ========== =========

The held code keeps every corner within 3.75 to 6.25 MHz, by 10 to 20 kHz only, and misses the project's aim of ±15%: the comparator's delay is about 46% of the ramp period and falls when hot (0.75 of tt's) and rises when cold (1.36), the same way as the resistor's drift, so the two add. The core draws 1.08 uW from V_o at tt, under the 1.5 uW of the plan and over its 0.5 uW aim. With EN low it draws 0.03 to 29.1 nA from V_o (ff, 85 °C), close to its 30 nA share. It starts from rest at ss, −20 °C (first edge 0.97 us after the rails start) and ff, 85 °C. From V_ph 0.30 to 0.50 V at tt, code 3, F_clk rises from 3.50 to 5.61 MHz.

A second study on the same day (netlist ``doc/relax_osc/core_study_2.spice``) went after the drift. The old comparator's tail, a pfet with its gate at 0 V, carries 190, 260 and 350 nA at −20, 27 and 85 °C, which makes the delay fall when hot; an lvt pfet tail of the same kind is flat (1.14 uA at all three), so the second study takes it, with lvt devices in the input pair and its mirror and a self-timed latch in the second stage, and the delay falls to 19 to 26 ns at tt. A current set by a res_xhigh_po would rise when hot and is no cure. The divider's lower leg takes three series nfets with V_o on their gates, whose resistance rises when hot, so the threshold reads 0.182, 0.196 and 0.218 V at −20, 27 and 85 °C and cancels most of the resistor's drift (with the nfets at 40% of the leg it overcompensated). With the code held from 27 °C:

========= ===== ============ =========== ====== ============ ==========
corner    code  F_clk        against     duty   V_o power    t_d
                (MHz)        5 MHz       (%)    (uW)         (ns)
========= ===== ============ =========== ====== ============ ==========
tt        4     4.802        −4.0%       50.14  0.98         22.8
tt_cold   4     4.858        −2.8%       50.09  0.93         19.9
tt_hot    4     4.660        −6.8%       50.04  1.05         26.0
ss_cold   1     4.921        −1.6%       50.09  0.81         22.1
ss_hot    1     4.851        −3.0%       50.11  0.91         27.1
ff_cold   7     5.385        +7.7%       50.10  1.14         15.5
ff_hot    7     5.892        +17.8%      50.00  1.48         7.5
========= ===== ============ =========== ====== ============ ==========

The ss rows come from a later run of the same netlist with each nfet_01v8 of 0.42 by 20 um in the reset one-shot replaced by two of 0.42 by 10 um in series: the ss card of that device returns NaN in triode from l = 19.5 um to its bin edge at 20.2 um, at every temperature, which filled the operating point with NaN and showed as a singular matrix at the divider tap. The two in series carry 1 to 2.5% less current at tt and ff, and code 3 at tt moved from 5.260 to 5.258 MHz. It is not a design yet: with EN low the comparator's inner nodes float to about 0.5 V on leakage and half turn on its second stage, so V_o gives 76 nA at ss, −20 °C, 33 nA at ff, 85 °C and 17 nA at tt, −20 °C, over the 30 nA share; the linear trim of 5 to 12 units cannot reach 5 MHz at ff (code 7 gives 5.47 MHz at 27 °C), where a resistor segment switched by T2 with T0 and T1 on the capacitor would keep every step at 12.5% or less; the power at ff, 85 °C is 1.48 uW; and the start-up and the fit were not run.

Light lockout study
-------------------

A schematic study of the lockout, outside CI (ngspice 45, 2026-12-24, netlist ``doc/relax_osc/lockout_study.spice``), not yet in the flow. It compares V_ph with two fixed fractions of V_o and keeps the result in a set-reset latch, so EN falls at the lower fraction and rises again only at the upper one. Each fraction comes from a string of equal diode-connected pfet_01v8_lvt devices across V_o, each in its own well tied to its source, so every element carries the same current at the same terminal voltages and the tap sits at the same fraction of V_o at every corner. The lower string has 17 elements tapped at the fifth and the upper 16 tapped at the fifth:

    V_L = (5/17)·V_o + V_os,L,    V_H = (5/16)·V_o + V_os,H,    V_H − V_L = (5/272)·V_o = 22.1 mV at 1.2 V

so 4·V_L = 1.176·V_o, over the 1.12·V_o of the charge balance (Tree pump, Light lockout). Two subthreshold comparators with lvt pfet inputs drive the latch, biased from a pfet diode fed by 18 series nfet_01v8 whose gates sit at V_o/2, a current that spreads only five times over the corners (0.40 to 2.10 nA). From 200 ms ramps of V_ph from 0.40 to 0.20 V and back with V_o held:

========= ========== ========== =========== ================ ============= =======
corner    lower trip upper trip hysteresis  I(V_o) at V_ph 0 I(V_o) locked edges
          (mV)       (mV)       (mV)        (nA)             (nA)
========= ========== ========== =========== ================ ============= =======
tt        352.3      374.7      22.4        5.12             5.12          2
tt_cold   352.1      374.7      22.6        3.11             3.10          2
tt_hot    352.3      374.6      22.3        8.14             8.14          2
ss_cold   352.1      374.6      22.5        2.00             2.00          2
ss_hot    352.2      374.6      22.4        5.54             5.54          2
ff_cold   352.4      374.8      22.4        4.73             4.73          2
ff_hot    352.4      374.6      22.2        13.17            13.17         2
========= ========== ========== =========== ================ ============= =======

At tt with V_o 1.1 and 1.3 V the lower trip reads 322.8 and 381.8 mV (0.2935 and 0.2937 of V_o). V_ph gives under 1 pA. Over 40 mismatch samples at tt (seeds 1 to 40) the lower trip has a sigma of 2.30 mV (346.8 to 356.6 mV) and the hysteresis 4.24 mV (12.9 to 31.0 mV), and every sample switched once each way. The least lower trip, 352.1 mV, stands 6.9 mV over 0.336 V plus four sigma.

Open points of the study: on a 2 ms ramp the nanoamp comparators lag by 3.6 to 10.4 mV, which puts the lower trip at 341.7 mV at ss, −20 °C, under 0.336 V plus four sigma; the strings carry 9 fA at ss, −20 °C and 1.66 nA at ff, 85 °C, so on silicon the taps hold only while the well leakage stays far below that, which only an extraction can tell; the latch draws up to 71 nA for a few microseconds at each edge. The tool does not compute the trip yet, and the crossings were not run.
