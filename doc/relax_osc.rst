Relaxation oscillator
=====================

``relax_osc`` clocks the pump. A res_xhigh_po resistor of 0.35 by 100 um charges a cap_mim_m3_1 timing capacitor from V_ph, a comparator resets the capacitor when it reaches a tap of V_o, and a toggle stage halves the ramp frequency into the pump's 50% clock, so F_clk follows V_ph in feed-forward fashion. A 3-bit trim of the timing capacitor on static pins takes up the spread of the passives. A light lockout in the same block stops the clock with CLK low while the pump would lose the store's charge. The block is supplied from V_o and is held on the schematic in this release: its layout comes next, so ``signoff/osc.toml`` lists it with ``layout = ""``.

======== ========= ==============================================================================
pin      direction  function
======== ========= ==============================================================================
VPH      input     the cell's voltage, which charges the timing capacitor and which the lockout reads
VO       supply    the store, which supplies every stage
VSS      ground
T0 to T2 input     trim code, static, T0 the least significant bit; each set bit adds its step to C_t
CLK      output    the pump's clock, low while locked out
======== ========= ==============================================================================

Circuit
-------

``rudder osc`` writes ``build/netlist/relax_osc.spice`` from its sizing record ``build/osc/relax_osc.json``: the top level with the resistor, the timing capacitor, its trim switches and the reset switch, and three hand-drawn cells from ``cells/``.

``osc_compare`` holds the threshold and the reset. A res_xhigh_po divider of 1500 and 202 um over three series nfet_01v8 (0.42 by 12.6 um) with V_o on their gates gives the tap k·V_o. The nfet leg's resistance rises when hot and lifts k against the resistor's falling body, so k reads 0.156, 0.163 and 0.173 at −20, 27 and 85 °C. An lvt pfet pair with an lvt pfet tail compares the ramp with the tap. Its second stage is a latch whose load is as strong as the tail, so it trips at the balance point; with a weaker load the lvt gain device pulled the stage down 60 mV early at ff, 85 °C. A self-timed one-shot of starved inverters gives the reset pulse of 1.5 to 5 ns. With EN low the divider, the tail and the second stage are cut, and two nfets clamp the mirror nodes to VSS.

``osc_toggle`` is a master-slave toggle clocked by the reset, with a NOR that holds CLK low while EN is low, and a buffer. Every pfet_01v8 of the core is 0.18 um long, which cuts the off current with EN low five to thirty times at ff, 85 °C against 0.15 um.

``light_lockout`` is described under Light lockout.

Equations
---------

One ramp period is the RC charge from 0 to k·V_o, the comparator's delay t_d from the crossing to the reset, and the reset pulse t_p. The toggle halves the ramp frequency:

    T = R·C_t·ln(V_ph/(V_ph − k·V_o)) + t_d + t_p,    F_clk = 1/(2·T),    t_d = t_0 + V_x/s

where s = (V_ph − k·V_o)/(R·C_t) is the ramp's slope at the crossing and V_x the overdrive that the comparator needs, below zero where it trips early. The power from V_o is P = V_o·(I_q + I_lock) + 2·E_reset·F_clk, with I_q the static current of the core, I_lock that of the lockout and E_reset the energy of one reset.

R comes from the kit's card with the body's tc1 and tc2 (``rudder.passives``), which ngspice drops, and C_t is the kit's MIM at the code plus the parasitics of the ramp node. The rest comes from a characterisation of the cells at every corner and at 27 °C for each process and passive corner (``rudder.oscchar``). A stepped current source in place of the resistor charges the ramp node, so the cells run as a current-fed oscillator with a straight ramp, at three slopes (1.0, 1.7 and 2.8 V/us) at the middle code and at codes 0 and 7. Each step gives k, t_d, t_p, C_t, I_q and E_reset from its fourth tooth. The crossing is extrapolated from the ramp between 0.03 and 0.12 V, because the comparator can trip before the ramp reaches the tap. An operating point of the lockout alone at V_ph gives I_lock.

The tool sizes the timing capacitor: a base of whole 2.75 um MIM units and three trim bits of 1, 2 and 4 squares of one side, chosen so that the equation reaches 5 MHz at code 0 at the slow corner (ss, high res and cap, 27 °C) and at code 7 at the fast corner (ff, low res and cap, 27 °C), each with 5% to spare. The CLK load is the gate capacitance of the pump's clock pin, from the netlist of the pump and the fit's gate capacitance per um.

Trim over temperature
---------------------

A die keeps one trim code over temperature. The code is searched once at 27 °C for each process and passive corner and held at −20 and 85 °C, so the frequency row sees the drift. The resistor's body drifts by the card's tc1 of −2.3e-3 to −2.6e-3/K, which ngspice leaves out because the resistance expression depends on the terminal voltage. The benches and the tool therefore stretch every res_xhigh_po body by the card's law, l' = 0.0592 + (1 + tc1·(T − 25) + tc2·(T − 25)²)·(l − 0.0592), with the head length read from the card. This meets the card's coefficients applied by hand within 0.001% over the three resistor corners at −20, 27 and 85 °C. Alterparam of the card's sheet resistance does not reach the body, so the length is scaled in the netlist text.

Passives by corner
------------------

``rudder osc-passives`` reads the kit's cards (``rudder.passives``). ``tests/test_passives.py`` sets the resistor against an operating point of the kit's own subcircuit at tt, ss with high and ff with low passives within 0.5%, the MIM against a ramp at each capacitor corner within 0.5%, and the body law against a hand calculation. For a 0.35 by 100 um resistor and a 10 by 10 um MIM, as ``rudder osc-passives`` of commit 785facb prints them:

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

At 27 °C the passives alone spread RC from 0.743 (ff) to 1.306 (ss) of tt, which the trim takes up. The kit only pairs its passive corners (res and cap both high or both low), as the specification does.

Benches
-------

Every bench starts the block from rest, with V_o, V_ph and the code pins rising from 0 in 1 us. An operating point is no start for a relaxation oscillator: ngspice returns one with the divider's tap at kilovolts and the second stage stuck.

========= ======== ==================================================================== =====================================
bench     kind     prints                                                               rows
========= ======== ==================================================================== =====================================
osc_tran  command  code searched at 27 °C, freq_mhz at the held code, untrimmed_mhz at  freq (stretch), duty (project, stretch)
                   the nominal code, duty_pct, power_uw, ivph_ua
osc_model command  err_freq_pct, err_power_pct of the tool against ngspice at tt         model_freq, model_power
osc_idle  deck     idle_na, the greater current from V_o at V_ph 0 and 5 mV under the     idle (project, stretch)
                   lower trip
osc_start deck     first_us, the first CLK edge from rest                               start (project, stretch; ss_cold,
                                                                                        ff_hot)
========= ======== ==================================================================== =====================================

``osc_tran`` runs the eight codes at 27 °C with the body law of 27 °C in one ngspice run, takes the code nearest 5 MHz, and runs it at the corner's temperature with that temperature's body law. A search that finds no code within 3.75 to 6.25 MHz prints the nearest and exits with an error, so the row fails with no figure. ``osc_model`` runs the code that the tool predicts at tt and compares frequency and power. The project's own rows (idle, duty, start) carry ``[[goal]]`` entries, so they gate CI.

Light lockout
-------------

``light_lockout`` compares V_ph with two fixed fractions of V_o and keeps the result in a NAND latch, so EN falls at the lower fraction and rises again only at the upper one, and CLK is then held low (phase B). Phase A is no hold state: S6's gate is refreshed to V_ph while C3's bottom is grounded, so S5, S6 and S9 would shunt the cell. Each fraction comes from a string of equal diode-connected pfet_01v8_lvt, each in its own well tied to its source, so the tap sits at the same fraction of V_o at every corner: the lower string has 17 elements tapped at the fifth and the upper 16 tapped at the fifth,

    V_L = (5/17)·V_o + V_os,L,    V_H = (5/16)·V_o + V_os,H,    V_H − V_L = (5/272)·V_o = 22.1 mV at 1.2 V

Two subthreshold comparators with lvt pfet inputs drive the latch, biased from a stack of 160 nfet_01v8 whose gates sit at 3/4 of V_o on the upper string, a current that moves 1.6 times over the corners. MIM dividers in the strings' ratios hold the taps against the comparators' kickback and set them on power-up, when the strings carry femtoamps at ss, −20 °C and would need seconds. A power-up timer (an xhigh_po of 5.9 MΩ on a 0.97 pF MIM and three inverters) pulls the bias low for the first microseconds so that the comparators can set the latch while the bias stack fills its channel. In DC the timer is off.

The lower trip must keep the store gaining: every clock period the store pays the drivers and the oscillator Q_drv + Q_osc, and the pump returns (C/N)·(4·V_ph − V_o), so

    V_L ≥ (V_o + N·(Q_drv + Q_osc)/C)/(N + 1) + 4·σ

with C the flying capacitor at the low capacitance corner and σ the sigma of the lower trip over 40 mismatch samples at tt (seeds 1 to 40, the kit's tt_mm section, V_ph falling at 0.1 mV/us). ``rudder osc`` takes Q_drv from the pump record's driver power at each corner and Q_osc from its own prediction at V_ph = V_L, and prints the least trip beside the string's 5/17·V_o.

Open points
-----------

The layout of the block comes next, and with it the extracted rows. The light-to-dark bench with the single-diode cell comes with the maximum power point study, so ``miss:dark_drain`` stays. The crossing runs of the oscillator outside CI are not done (``unbuilt:study/crossings``).
