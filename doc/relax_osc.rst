Relaxation oscillator
=====================

``relax_osc`` charges a cap_mim_m3_1 timing capacitor through a res_xhigh_po resistor from V_ph and resets it at a threshold taken from V_o, so its frequency rises with V_ph. A toggle stage halves it into the pump's 50% clock. A 3-bit trim of the timing capacitor, set by static pins, takes up the spread of the passives.

The block is not built yet. The rules below bind it when it is.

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
