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

The sizing takes two passes, as the pump's does. The first pass characterises the cells and sizes the capacitor on the schematic. Its layout is extracted as signoff extracts the block, and the second pass keeps the first pass's characterisation and offset and adds the wiring that the extraction puts on the ramp node to C_t: a fixed part (to VSS and every net that holds still or moves with the clock) and, for each trim unit, the wiring to its bottom plate, which counts only while its switch is on. It then sizes the capacitor again and writes the final record, netlist and layout (``rudder osc --first RECORD --extracted NETLIST``). ``make osc`` runs the first pass alone while the rows hold the schematic (Layout).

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

Results
-------

The figures below come from the clean-clone CI run of commit ae4fd07 (ngspice 45, six cores): ``rudder osc`` as ``make osc`` printed it, and signoff's osc run, which ended SIGNOFF OPEN with every row met on the schematic and model_freq and model_power open until the layout exists. The tool sized a base of five 2.75 um MIM units and trim steps of 3.11 um squares, with code 3 nominal and a CLK load of 3.77 fF.

========= ======= ========= ======= ========= ======== ======== ========= ======= ========
corner    code,   code,     F_clk,  F_clk,    against  untrim-  duty (%) P_vo,    P_vo,
          tool    searched  tool    ngspice   5 MHz    med                tool    ngspice
                            (MHz)   (MHz)              (MHz)              (uW)    (uW)
========= ======= ========= ======= ========= ======== ======== ========= ======= ========
tt        3       3         5.085   4.919     −1.6%    4.919    49.88     1.055   1.095
tt_cold   3       3         5.006   5.029     +0.6%    5.029    50.21     0.962   1.034
tt_hot    3       3         5.078   4.666     −6.7%    4.666    50.15     1.063   1.117
ss_cold   1       1         4.764   4.770     −4.6%    3.671    50.68     0.805   0.915
ss_hot    1       1         5.200   4.769     −4.6%    3.651    50.04     0.949   0.997
ff_cold   7       6         4.743   5.132     +2.6%    6.629    50.21     1.162   1.244
ff_hot    7       6         4.792   4.777     −4.5%    6.225    50.23     1.315   1.443
========= ======= ========= ======= ========= ======== ======== ========= ======= ========

With the code held from 27 °C every corner lies within −6.7% and +2.6% of 5 MHz, inside the ±15% aim and the 3.75 to 6.25 MHz row. The nominal code alone would give 3.65 to 6.63 MHz. The divider's nfet leg takes up most of the resistor's drift: at tt the code held at −20 and 85 °C moves F_clk by +2.2% and −5.1%, where ngspice without the body law would read +8.6% and −11.3% in the tool. The tool predicts the code that the search finds at every corner but ff, where the search takes code 6 (5.097 MHz at 27 °C) and the tool code 7 (4.849 MHz, against 5.219 at code 6). At tt the model row reads 3.38% for frequency (5.085 against 4.919 MHz) and 3.57% for power (1.055 against 1.095 uW), against 20%. The block draws 1.09 uW from V_o at tt, under the 1.5 uW of the plan and over its 0.5 uW aim. From V_ph it draws 0.30 to 0.47 uA, which the pump's input counts.

In lockout the block draws 21.5 to 36.5 nA from V_o at V_ph = 0 (ss, −20 °C the most) and 7.1 to 12.7 nA at 5 mV under the lower trip, against its 50 nA share. The V_ph = 0 figure is taken 15 to 25 us after the rails rise, while the lockout's bias still settles, and is the higher of the two. From rest the first CLK edge comes 1.27 us after the rails start at ss, −20 °C and 1.14 us at ff, 85 °C.

Feed-forward sweep
------------------

F_clk against V_ph at tt with code 3, from ``rudder osc-sweep`` run outside CI on the build of commit ae4fd07 (its sweep command as in the commit that documents it). From rest the lockout holds the clock under its upper trip, so the three lowest points run no clock.

========= ========== ========== ========= ========== ==========
V_ph (V)  tool (MHz) ngspice    error     tool (uW)  ngspice
                     (MHz)                           (uW)
========= ========== ========== ========= ========== ==========
0.300     3.384      locked               0.862
0.325     3.841      locked               0.914
0.350     4.274      locked               0.963
0.375     4.688      4.539      +3.3%     1.010      1.055
0.400     5.085      4.919      +3.4%     1.055      1.095
0.425     5.467      5.288      +3.4%     1.099      1.133
0.450     5.835      5.662      +3.1%     1.141      1.186
0.475     6.192      6.027      +2.7%     1.181      1.226
0.500     6.537      6.349      +3.0%     1.221      1.274
========= ========== ========== ========= ========== ==========

F_clk rises by 14.5 MHz/V over the range, 0.29% per mV at 0.4 V, close to proportional to V_ph − k·V_o. The tool stays 2.7 to 3.4% over ngspice.

Light lockout
-------------

``light_lockout`` compares V_ph with two fixed fractions of V_o and keeps the result in a NAND latch, so EN falls at the lower fraction and rises again only at the upper one, and CLK is then held low (phase B). Phase A is no hold state: S6's gate is refreshed to V_ph while C3's bottom is grounded, so S5, S6 and S9 would shunt the cell. Each fraction comes from a string of equal diode-connected pfet_01v8_lvt, each in its own well tied to its source, so the tap sits at the same fraction of V_o at every corner: the lower string has 17 elements tapped at the fifth and the upper 16 tapped at the fifth,

    V_L = (5/17)·V_o + V_os,L,    V_H = (5/16)·V_o + V_os,H,    V_H − V_L = (5/272)·V_o = 22.1 mV at 1.2 V

Two subthreshold comparators with lvt pfet inputs drive the latch, biased from a stack of 160 nfet_01v8 whose gates sit at 3/4 of V_o on the upper string, a current that moves 1.6 times over the corners. MIM dividers in the strings' ratios hold the taps against the comparators' kickback and set them on power-up, when the strings carry femtoamps at ss, −20 °C and would need seconds. A power-up timer (an xhigh_po of 5.9 MΩ on a 0.97 pF MIM and three inverters) pulls the bias low for the first microseconds so that the comparators can set the latch while the bias stack fills its channel. The timer sets the latch only when V_o rises within its span. A slower store leaves EN low until the bias stack has filled, long after the ramp. In DC the timer is off.

The lower trip must keep the store gaining: every clock period the store pays the drivers and the oscillator Q_drv + Q_osc, and the pump returns (C/N)·(4·V_ph − V_o), so

    V_L ≥ (V_o + N·(Q_drv + Q_osc)/C)/(N + 1) + 4·σ

with C the flying capacitor at the low capacitance corner and σ the sigma of the lower trip over 40 mismatch samples at tt (seeds 1 to 40, the kit's tt_mm section, V_ph falling at 0.1 mV/us). ``rudder osc`` takes Q_drv from the pump record's driver power at each corner and Q_osc from its own prediction at V_ph = V_L, and prints the least trip beside the string's 5/17·V_o.

The tool's trip at each corner, from the same run (the pump record's driver charge Q_drv, the oscillator's own Q_osc at V_ph = V_L, C = 27.21 pF at the low capacitance corner, and a sigma of 3.35 mV over 40 samples, 346.5 to 363.2 mV):

========= =========== =========== ============= ============
corner    Q_drv (pC)  Q_osc (pC)  least V_L     5/17·V_o
                                  (mV)          (mV)
========= =========== =========== ============= ============
tt        0.462       0.187       331.3         352.9
tt_cold   0.452       0.174       330.7         352.9
tt_hot    0.474       0.190       331.7         352.9
ss_cold   0.446       0.151       329.9         352.9
ss_hot    0.467       0.163       330.8         352.9
ff_cold   0.458       0.222       332.2         352.9
ff_hot    0.484       0.253       333.7         352.9
========= =========== =========== ============= ============

``rudder osc-lockout`` runs the block with the schematic pump on one store held at 1.2 V (V_o and V_DRV together), from rest, with V_ph at 0.40 V, falling through the lower trip at 2 mV/us to 0.20 V, held dark, and rising through the upper trip at 2 mV/us to 0.39 V. Outside CI, on the build of commit ae4fd07:

========= ========== ========== ============ ============== ============ ============ ==========
corner    trip (mV)  least      release (mV) CLK edges      store loss,  store gain,  restart
                     (mV)                    while locked   dark (nA)    running (uA) (us)
========= ========== ========== ============ ============== ============ ============ ==========
tt        343.0      331.3      390.0        0              10.77        15.74        0.04
ss_cold   343.9      329.9      387.8        0              14.92        15.05        0.05
ff_hot    342.3      333.7      390.0        0              33.91        10.28        0.04
========= ========== ========== ============ ============== ============ ============ ==========

The clock stops with CLK low, the store loses 10.8 to 33.9 nA while dark (pump and block together, against 100 nA), and the clock restarts within 50 ns of EN. On the 2 mV/us ramp the comparators lag, so the trip reads about 10 mV under the string's 352.9 mV and the release up to 15 mV over its 375 mV. The trip still clears the least trip by 8.6 to 14.0 mV. The release at 390 mV is the top of the ramp at tt and ff, 85 °C, where EN rose 1.2 us after V_ph stopped rising. At power-up EN rises with the rails, falls 14 ns later and rises again 125 ns after that (1.006, 1.020 and 1.145 us at tt). The first CLK edge follows the second rise (1.19 us), so the glitch reaches no switch.

Layout
------

The block is laid out (Layout, The oscillator) and the whole of it passed signoff's DRC, LVS with sizes and extraction outside CI (373 devices and 7 ports match, 3,368 fF of wiring). Laid out, it does not run as the tool sizes it. ``signoff run signoff/osc.toml`` with the layout in place, on the second pass's record (four base units, 2.98 um trim steps) with the code of commit 10b9772, gave at tt an extracted block of 2.435 MHz and 2.545 uW at code 3 against the tool's 4.986 MHz and 1.044 uW, errors of 104.8% and 59.0% against the 20% of model_freq and model_power. The rest of that run was stopped. A probe of the same netlist shows why: the ramp resets every 205 ns where the schematic resets every 102 ns, and it peaks at 0.295 V against a threshold of 0.196 V, so the comparator's delay, not the RC charge, sets the period.

The wiring puts about ten times the schematic's capacitance on the comparator's high-impedance nodes (fF, from the same extraction):

============ ====== ============= ====== ============ ======
node         wiring node          wiring node         wiring
============ ====== ============= ====== ============ ======
outa         9.4    sense         18.6   late1        12.3
diode        9.8    trip          14.1   late2        11.0
tail         10.3   tripb         12.8   earlyb       14.3
ref          12.2   rst           53.1   enb          30.3
============ ====== ============= ====== ============ ======

The second stage's sense node is pulled up by two 0.42 by 5 um pfets in series and the one-shot's inverters are starved by 0.42 by 10 um nfets, so these nodes slow the most. The characterisation of the extracted cells (``rudder osc --characterised-cells build/extracted``, outside CI on the same day) reads, at tt on the 1.0 V/us step, the threshold at 0.196 V and the reset at 0.279 V, a delay of about 83 ns against 19.9 ns on the schematic, and a reset pulse of 45 ns; with that delay no timing capacitor from 1 fF to 10 pF gives 5 MHz at the slow corner, and the tool stops. The rows therefore hold the schematic in CI, signoff checks the three cells' layouts alone, and ``make osc`` draws the whole block without signing it. A study of the extracted comparator outside CI (the characterisation deck on the cells as ``rudder osc`` feeds them, at tt, ss at 27 and −20 °C and ff at 85 °C, on 2026-12-24) timed the path at tt on the 1.0 V/us step:

=============================== ========= =========
step                            schematic extracted
                                (ns)      (ns)
=============================== ========= =========
ramp crossing to sense at 1.0 V 10        44.6
sense from 1.0 to 0.6 V         9.4       22
sense to trip                   4         13.9
trip to RST                     0.6       4
=============================== ========= =========

Each step is slowed by the wiring, and much of it is coupling between neighbouring tracks whose nodes swing in opposite directions (sense to trip 2.3 fF, trip to tripb 4.0 fF, late1 to RST 3.3 fF, outa to sense 1.7 fF across the gain device). The schematic cannot buy the delay back cheaply: a tail and second-stage load twice as strong gave 60 ns at 680 nA of static current against 376 nA, and four times as strong 44 ns at 1,323 nA (2,374 nA at ff, 85 °C). Shortening the one-shot's starve devices from 10 + 10 um to 0.5 + 0.5 um takes the reset pulse of the extracted cells from 45 to 14 ns at tt (64 to 20 ns at ss, 27 °C, and 25 to 9 ns at ff, 85 °C) at no cost in static current, but leaves the delay as it is, and the extracted cells switch about 380 fJ a reset against 57 fJ on the schematic, the charge of about 200 fF of switched wiring. Neither change is taken yet. The mend belongs in the layout: a plan that separates anti-phase tracks and keeps sense, outa, diode, trip, late1 and late2 short, with the shorter starves.

Open points
-----------

In a study of the lockout cell outside CI (not repeated by a command of the project, at ss, −20 and 85 °C and ff, −20 °C), its taps and bias settle for milliseconds after power-up: the bias stack pulls h12 down to about 0.75 V by 2 ms and the current falls from 10 to 18 nA to about 5 nA, moving the upper tap by up to 5 mV low until the strings correct it, which at −20 °C takes seconds. Its tap capacitors take about 11,000 um² of MIM, which the layout must place over the strings and the bias stack. The characterisation runs the cells with the starting timing capacitor (six units and 2.75 um steps) and takes the sized capacitor's MIM from the kit. The extracted rows wait for a faster comparator (Layout). The light-to-dark bench with the single-diode cell comes with the maximum power point study, so ``miss:dark_drain`` stays. The crossing runs of the oscillator ran on the schematic (Benches, The oscillator's crossings); on the extraction they wait for the comparator.
