Layout
======

The pump is drawn from source by ``rudder.layout``, a laygo2 technology for sky130A that the project writes itself. Templates are laygo2 ``UserDefinedTemplate`` objects that emit laygo2 rectangles; cells place them on a placement grid and join them on routing grids. ``rudder.layout.export`` writes the design as one flat GDS top cell through klayout.db, with every port as a pin shape and a label on its metal. No kit cell or PCell is read or copied.

Grids
-----

All coordinates are integers in nm on the 5 nm manufacturing grid.

============== ================= ============== ==============
grid           axis              pitch (um)     offset (um)
============== ================= ============== ==============
placement      across            0.46           0
placement      up                0.34           0
met1 tracks    horizontal        0.34           0
met2 tracks    vertical          0.46           0.23
met3 tracks    horizontal        0.68           0
met4 tracks    vertical          0.92           0.23
fine placement both              0.005          0
============== ================= ============== ==============

Gates lie on the 0.46 um poly pitch, so the source and drain columns of a transistor fall on met2 tracks, and the source, drain and gate bars of every transistor lie on met1 tracks. A routing grid pairs a vertical and a horizontal metal (``grids.routing("met2", "met1")``), and its crossings carry the via template between them. MIM arrays and via stacks that must sit off the track grid use the fine placement grid.

Templates
---------

============ ===================================== =====================================================
template     parameters                            draws
============ ===================================== =====================================================
``mos``      device, w per finger, l, nf, power    nfet_01v8_lvt (with lvtn) or pfet_01v8 (with its n-well
                                                   around the diffusion); met1 bars S, D and G
``tap``      kind (ptap or ntap), n pitches        tap strip with licon, li, mcon and a met1 bar T; an
                                                   ntap draws its n-well
``via``      bottom and top metal, li to met4      the cuts between them with pads that meet each
                                                   metal's enclosure and area rules
``mim``      w, l (um), via3 pitch, row pitch      one cap_mim_m3_1: capm on a met3 bottom plate, rows of
                                                   via3 from capm to met4 stripes joined by a spine
============ ===================================== =====================================================

A template refuses a width or length under the model minimum (0.42 and 0.15 um for both devices), a finger count that is not a whole number, a value off the manufacturing grid, an unknown or missing parameter and a kit that is not installed under ``$PDK_ROOT``.

The transistor template places its bars on tracks. The source bar is on the first track, the diffusion starts one track higher, the drain bar takes the track nearest the middle of the diffusion and at least two tracks above the source, and the gate bar takes the first track at least 0.305 um above the diffusion and two tracks above the drain. The gate contacts sit on the gate track itself. Two transistors mirrored about one gate track therefore share one poly bar, which is how the inverter joins its gates. Every source and drain region is 0.31 um long, and a region between two gates is shared by both fingers.

With ``power`` set, as for every switch, the terminals are drawn as a power device's. The licons of a column stand at the mcon spacing (0.19 um), each with an mcon on it, and a met1 strip covers the column. Source strips come down to the source bar under the diffusion; drain strips go up to a drain bar over the diffusion, on the first track that clears the source strips' ends and a via1 pad. The current of a finger therefore leaves through every licon of its column straight onto met1 and runs along no li1. The gate bar stays two tracks over the drain bar. A logic device keeps one mcon on each column's li1 and its drain bar across the diffusion.

Leaf cells
----------

Each leaf cell has a SPICE schematic in ``cells/`` and a layout that ``make`` writes to ``build/gds``. Every cell ties its own wells, has exactly one substrate tap on VSS, and labels each port on met1 in its top cell.

================ ============================================================ ==================== ================ ==========
cell             contents                                                     ports                size (um)        area (um²)
================ ============================================================ ==================== ================ ==========
rp_nsw_4u        nfet_01v8_lvt, 4 fingers of 1 um, power terminals            D G S VSS            2.510 x 3.575    8.973
rp_psw_12u       pfet_01v8, 6 fingers of 2 um, own n-well and ntap, power     D G S B VSS          3.430 x 5.475    18.779
                 terminals
rp_drv_inv_3     taper-3 stage: nfet_01v8_lvt 3 x 0.42 by 0.15 um, pfet_01v8  IN OUT VDRV VSS      2.050 x 5.135    10.527
                 3 x 0.84 by 0.18 um, output on met2
rp_cfly_2x2      2 x 2 cap_mim_m3_1 units of 20 x 20 um on one bottom plate,  TOP BOT VSS          41.330 x 45.350  1,874.3
                 both plates brought down to met1 on the lower edge
================ ============================================================ ==================== ================ ==========

The sizes are the drawn extents that ``rudder layout`` printed in the clean-clone CI run of commit ef2f938 on 2026-12-23, on all eight cores (CI step times), and the areas are that run's ``CELL.area_um2`` figures from signoff. In that run every leaf cell passed drc (KLayout deck and Magic's full rules), lvs with pins and device sizes, and pex. The top plate's via stack keeps its met3 pad 1.34 um from every capm, which both the KLayout deck (capm.2b_a) and Magic (capm.11) require of met3 that is not the bottom plate.

Magic's extraction counts met4 over capm, and the fringe of its edges, as coupling from the top plate to the met3 bottom plate, although the capm shields it in silicon. A full met4 sheet over the 2 x 2 array added 143 fF between TOP and BOT, 4.5% of the array. The top plate is therefore a comb of three met4 stripes per unit over rows of via3 at an 8 um row pitch, which leaves 48 fF (1.5%) in the extraction of ``signoff extract signoff/pump.toml rp_cfly_2x2`` in the same run. The extra capacitance makes a simulated pump slightly stronger than silicon.

The extent of ``rp_nsw_4u``, the shape counts of a two-finger logic and power transistor, the power columns' ends, the via3 arrays of a met4 landing and of a channel strap, and a wide drop's via2 pair are checked against hand calculations in ``tests/test_layout.py``.

Signoff's DRC does not check licon.15, NPC round each licon on poly by 0.1 um: Magic writes NPC itself round its poly contacts and has no rule on it, and the kit's KLayout deck checks NPC round poly licons only inside areaid.core (licon.6). ``rudder/layout/npc.py`` checks it on the flattened top cell, and ``tests/test_npc.py`` runs it on every GDS that the build draws but the MIM unit, which has no poly. Its cases hold NPC at 0.1 um, which passes, and 95 nm short on each side in turn, flush and missing, which fail at the licon's edge or middle; NPC in two abutting pieces and a licon on diffusion, which pass; two short spots drawn in either order, which come out in the same order; and a missing, garbled or two-topped GDS, which fails.

The pump
--------

``rudder layout tree_pump`` draws the whole pump from the sizing record ``build/size/tree_pump.json``, so no width is written twice, and ``make pump`` writes it with a picture (``build/tree_pump.png``, from ``klayout -zz``). The block is flat. Its sub-cells are the leaf generators above, copied in place, and its wires are met2 drops from pins onto met3 channel tracks and, for the flying capacitors, met4 straps.

From the bottom up:

=================== ================================================================================================
row                 contents
=================== ================================================================================================
generator row       the non-overlap generator (``rp_nol``: NOR gates, 0.75 um delay inverters, buffers), turned
                    upside down so that its n-fets face the logic channel. The buffers of A and B come first, then
                    the half of the ring that makes A and the half that makes B. The row stands under the chains,
                    at the place on the placement pitch that gives the four phases the least track length in all
                    and where none of its drops crosses a chain's
logic channel       met3 tracks CLK, A0, B0, BD and AD for the generator, then B, AN, A and BN for the chains. CLKB,
                    A1 and B1, like the nets inside a chain, join an output to the next cell's input on met2 at the
                    gate track instead
chain row           the driver chain of each switch column, under its switch; one ground rail below and one VDRV rail
                    above, one n-well
switch row          S1, S3, S4, S2, S11, the C_bs2 plate chain, S5, S7, S8, S6, S12, the C_bs6 plate chain, S9, S10,
                    each over its own chain; the last stage's output rises on met2 straight to its switch's gate bar
node channel        tracks VPH, VSS, c1t, c1b, c2t, c2b, c3t, c3b and VO, each 1 um of met3 at a 1.4 um pitch; every
                    switch terminal rises to its track on a 0.3 um met2 drop with its via pads turned along the drop
                    and two via2 cuts
gate channel        tracks g2, bs2, g6 and bs6, each as short as its own column group
bootstrap row       C_bs2 and C_bs6 (one cap_mim_m3_1 each) over their switch columns, placed where their via stacks
                    clear every wire that passes up and 1 um clear of every met4 strap
capacitor row       C1, C2 and C3, each of the record's 20 by 20 um units in as many columns as divide their count
                    up to its square root (3 columns of 7 for 21 units); each plate lands on a 1.5 um met4 strip
                    under the array (the bottom plate through a row of via3) and a 1.5 um met4 strap runs from it
                    down past the bootstrap row to its node track, onto a via3 array
=================== ================================================================================================

The switch row starts one generator width in from the left edge, as it did when the generator stood at the left end of the chain row. Moved 16 or 32 um left or 10 or 20 um right, it lengthened the path from at least one switch terminal to its label by 0.5 to 0.8 Ω (``rudder resistance`` on ``signoff extract`` of each moved layout of the record), so it stays there.

A grounded switch source is strapped onto the cell's own tap bar. The switch row's ground rail joins the chain row's on met2 at the right end and rises from there to the VSS node track. The generator row's two rails run on to the left of both rows, where a met2 strap takes each up to the chain row's rail of its net. S10 stands in its own n-well on VO, and the n-wells of both logic rows are VDRV. The substrate is tied only by VSS taps.

Ports VPH, VO and VSS (node channel), CLK (logic channel) and VDRV (chain row's upper rail), and the nets that the benches name (c1t to c3b on the node channel, g2 and g6 on the gate channel), are labelled on metal in the top cell. Every label lies on the switch side of the capacitors' straps and via arrays, so a run with one left out still finds its nets.

The bootstrap capacitors first stood at the end of the capacitor row, with g2, g6, bs2 and bs6 on 150 um tracks of the node channel. Extraction then put 31 fF on g2 and 13 fF between bs2 and g6. In tran runs at ss, −20 °C on the extracted netlist (2026-12-22, outside signoff) the peak of g2 fell from 1.68 V on the schematic to 1.47 V and the current from 8.8 to 4.7 uA. With the capacitors over their own columns each gate carries about 10 fF, and the same run gave 8.5 uA.

The two tables below come from ``rudder layout-report`` in the clean-clone CI run of commit 04129d9 on 2026-12-23, on all eight cores, for the sizing of that run (38 units a flying capacitor, Sizing, Result). It reads that run's GDS and the rc netlist that its signoff extracted, and an rc piece of a net counts as the net.

=================================== ====================================
part                                size
=================================== ====================================
bounding box (the area row)         127.625 x 461.420 um = 58,889 um²
capm of the 116 capacitor units     45,762 um²
box that holds every transistor     72.990 x 24.210 um = 1,767 um²
=================================== ====================================

The capacitor row sets the width. Each flying capacitor stands two units wide and 19 high, the most columns that still leave the array at least as tall as wide, so the block is tall and narrow. The sizing's area estimate gave the same bounding box to the nm.

================= ============ ============================================================
net               wiring (fF)  of which
================= ============ ============================================================
VSS               932.4        bottom plates and tracks to the substrate
c1b, c2b, c3b     715 to 720   the coupling to the top plate (Magic's count over capm, see above)
                               and the rest to the substrate
c1t, c2t, c3t     508 to 512   the same coupling to the bottom plate
VDRV              69.5
VPH               29.8
AN, BN, A, B      8.9 to 14.6  the logic channel
bs2, bs6          11.1, 10.7
g2, g6            14.8, 15.5   on the gate channel, over the node channel
================= ============ ============================================================

Resistance
----------

signoff extracts ``tree_pump`` with resistance (``parasitics = "rc"``), so every wire, li1 run and contact reaches the benches. ``rudder resistance`` reads the extracted netlist and solves each net's resistor network with the net's label held at 0 V: for every switch terminal it gives the resistance from the label to the largest single finger and to all fingers at once (shorted together, as the switch's path sees them), and for every capacitor net the resistance to all its plates at once. A transistor belongs to a switch by its gate net from the sizing record. ``tests/test_resistance.py`` checks the solver against a hand-solved three-resistor network (500/6, 150 and, shorted, 75 Ω) and refuses a garbled line, a resistor between two nets and a terminal that no resistor joins to its label.

The table below is of the layout of commit ef2f938 and was not made again for the sizing of 04129d9, whose second pass reads the terminal resistance of its own first layout (Sizing, Two passes). It sets the pump of commit da30821 (its sizing record, the template with one mcon a column and the node channel over the bootstrap row) beside this one. "Before" is a copy of da30821 with ``parasitics = "rc"`` and nothing else changed, extracted by ``signoff run --only drc,lvs,pex`` on 2026-12-23 and solved by ``rudder resistance`` of commit 813389b. The "after" columns for one finger and for all fingers are ``rudder resistance`` on the rc extraction of the clean-clone CI run of commit ef2f938 (2026-12-23, eight cores). "Cell" is the same switch cell built alone by ``rudder.layout.pump.switch_cell`` (without the bars drawn on) and extracted alone by ``signoff extract`` with a scratch configuration outside the repository. The "after" cell figures date from commit 813389b and stand unchanged, because every switch cell of ef2f938 is shape-for-shape equal to that of 813389b, as is the whole layout. The wiring columns are the figure for all fingers less the cell's, which is what the wiring from the label adds. All figures are in Ω.

======== ====== ========== ========== ====== ======== ========== ========== ====== ========
switch   net    before:    before:    before before:  after:     after:     after  after:
                one finger all        cell   wiring   one finger all        cell   wiring
======== ====== ========== ========== ====== ======== ========== ========== ====== ========
S1       c1t    136.3      67.8       30.9   36.9     94.5       36.1       25.8   10.3
S1       VPH    171.4      80.5       42.8   37.7     93.9       35.8       25.8   10.0
S3       c1b    135.4      126.6      89.0   37.6     93.6       84.8       73.9   10.9
S3       VSS    195.8      129.4      67.3   62.1     89.8       48.3       41.5   6.8
S4       c1b    135.5      67.0       29.7   37.3     94.2       35.6       24.7   10.9
S4       VPH    171.5      69.4       32.8   36.6     93.3       29.4       19.7   9.7
S2       c1t    138.8      70.0       31.0   39.0     95.4       36.8       25.9   10.9
S2       c3t    178.1      87.4       42.6   44.8     98.9       40.4       25.9   14.5
S5       c2t    136.9      68.3       30.9   37.4     95.4       37.1       25.8   11.3
S5       VPH    168.9      78.0       42.8   35.2     93.2       35.1       25.8   9.3
S7       c2b    139.8      131.0      89.0   42.0     95.7       86.9       73.9   13.0
S7       VSS    183.5      117.1      67.3   49.8     87.9       46.4       41.5   4.9
S8       c2b    139.9      71.4       29.7   41.7     96.3       37.8       24.7   13.1
S8       VPH    171.3      69.2       32.8   36.4     93.3       29.3       19.7   9.6
S6       c2t    137.5      68.7       31.0   37.7     95.8       37.2       25.9   11.3
S6       c3b    181.7      91.0       42.6   48.4     100.3      41.9       25.9   16.0
S9       c3b    143.8      135.0      89.0   46.0     97.7       88.9       73.9   15.0
S9       VSS    173.7      107.3      67.3   40.0     88.0       46.6       41.5   5.1
S10      c3t    254.5      118.4      80.3   38.1     147.0      77.4       65.5   11.9
S10      VO     311.4      144.3      109.1  35.2     148.5      79.2       65.5   13.7
S11      g2     261.3      261.3      248.5  12.8     265.0      265.0      238.9  26.1
S11      VPH    315.6      315.6      280.1  35.5     248.5      248.5      238.9  9.6
S12      g6     262.5      262.5      248.5  14.0     266.2      266.2      238.9  27.3
S12      VPH    318.1      318.1      280.1  38.0     249.3      249.3      238.9  10.4
======== ====== ========== ========== ====== ======== ========== ========== ====== ========

From label to all plates at once: c1b 16.3 → 2.8, c1t 21.5 → 3.3, c2b 18.2 → 3.7, c2t 17.2 → 2.3, c3b 21.6 → 4.9, c3t 22.2 → 4.0 Ω, g2 17.4 → 17.1 and g6 16.2 → 15.9 Ω (the bootstrap capacitors' top plates).

What changed, and what is left:

- Wiring. Each switch terminal hung on 35 to 62 Ω of wiring of its own: a 0.14 um met2 drop with one via2 onto a 0.3 um met3 track, the node channel above the bootstrap row, and met1 via stacks at the capacitors' lower edge with one via2 and one via3 each. The node channel now lies right over the switch row on 1 um tracks, each terminal rises on a 0.3 um drop with two via2 cuts, and each plate comes down on a 1.5 um met4 strap onto a via3 array on its track. The wiring now adds 4.9 to 16.0 Ω to every terminal on a transfer path (the target was at most about 50 Ω), and 26 to 27 Ω to the refresh switches' g2 and g6 terminals, which carry only the gates' charge.
- Cells. With an mcon on every licon and met1 on every column, a switch cell's own resistance from its bar to all fingers fell by 16 to 40% on S1 to S10 and by 4 to 15% on the one-finger refresh switches. What is left is the licons themselves: Magic gives 185 Ω for a licon on n-diffusion and 585 Ω on p-diffusion, so a column of three licons on a 1 um nfet finger is about 62 Ω and a column of five on a 2 um pfet finger about 117 Ω, against under 1 Ω for the met1 strip over it. A terminal with few columns keeps most of it: the drain of S3, S7 and S9 (two fingers, one shared drain column) is 74 Ω. Only more diffusion contacts on a terminal, that is more or longer fingers, lower it further, which is the sizing's choice (Sizing, Resistance after layout).
- Bootstrap plates. The plate of C_bs2 lies on bs2's label node and the plate of C_bs6 296 Ω from bs6's label (282 Ω before). With C_bs (13 by 13 um, about 0.34 pF) 296 Ω is a 0.1 ns time constant against a 100 ns phase.

The routing code refuses two wires of different nets on one met2 track where their spans meet, and two drops of one net that land within two pitches on one track, whose via pads would not clear.

Driven nets
-----------

A driven net is one that a transistor inside a driver subcircuit charges (``rudder.benches.driven_nets`` on the schematic ``build/netlist/tree_pump.spice``): the phases, the generator's inner nets, the nets inside the chains, the switch gates and the bootstrap plates bs2 and bs6. ``rudder layout-report`` prints the capacitance of each from an extracted netlist, every capacitor on the net, and their sum as the model bench counts it, with a capacitor between two driven nets once. It refuses a missing or unreadable netlist or schematic and a driven net that the extraction does not name. ``tests/test_pump_layout.py`` checks both figures against a hand sum.

"Before" is the layout of commit f91534a, with the generator at the left end of one logic row with the chains, extracted with ``parasitics = "rc"`` by ``signoff run signoff/pump.toml`` and read by ``rudder layout-report`` of commit d5f0d09. "After" is the layout of commit ac0da89 (``rudder layout tree_pump``), extracted by ``signoff run signoff/pump.toml -j 2 --only drc,lvs,pex`` on 2026-12-23 and read by ``rudder layout-report`` of the same commit. ``signoff extract signoff/pump.toml tree_pump`` gives the same sums for both layouts. P_wiring is V_o²·F_clk times the sum at tt, 1.2 V and 5 MHz.

=============== ============ ============
net             before (fF)  after (fF)
=============== ============ ============
an              15.57        10.55
bs2             14.78        14.78
bn              14.76        12.18
bs6             14.62        14.62
a               12.64        7.63
b               10.90        10.67
xnol_bd         6.29         5.35
xnol_a0         6.09         4.35
xnol_b0         5.74         4.36
xnol_ad         4.20         3.38
gs4             3.75         3.75
gs8             3.75         3.75
gs1             3.57         3.56
gs5             3.56         3.56
gs10            3.49         3.49
xnol_b1         3.42         1.92
xnol_a1         3.39         1.93
xnol_clkb       2.98         1.27
gs3             2.45         2.45
gs7             2.45         2.45
gs9             2.44         2.44
gs11            2.06         2.06
gs12            2.06         2.06
bs2_1           1.88         1.88
bs6_1           1.88         1.88
s1_1            1.88         1.88
s5_1            1.88         1.88
s10_1           1.87         1.88
s4_1            1.87         1.87
s8_1            1.87         1.87
xnol_xnora_m    0.76         0.76
xnol_xnorb_m    0.76         0.76
sum             127.25       113.90
P_wiring (uW)   0.916        0.820
=============== ============ ============

The bounding box grew from 190.625 x 209.800 um (39,993 um²) to 190.625 x 213.420 um (40,683 um²). The generator row takes 5.44 um of height with its spacing, the logic channel is 2.04 um lower without tracks for CLKB, A1 and B1, and the generator's taps reach 0.22 um below where the lowest track ended. The box that holds every transistor is now 54.590 x 24.210 um.

Before, the phases ran along the logic channel from the generator at the left end to the chains at the far end of the row, over about 41 um (A), 66 um (AN), 44 um (B) and 53 um (BN). Under the chains each phase track spans little more than its own chains. A and AN lose 5 fF each. B and BN keep most of theirs, because their chains sit at both ends of the switch row, S1 and S3 at the left and the C_bs6 chain and S10 at the right. The generator's inner nets lose 9.6 fF between them, about half of it on the three nets now joined in the row. The switch gates and the nets inside the chains keep their wiring, since the chain row and everything above it are drawn as before, 3.40 um higher. ``rudder resistance`` gives every switch terminal the same resistance to its label to 0.1 Ω, and so for the plates of c1t to c3b and the bootstrapped gates. The figure for bs6 went from 296 to 0 Ω because bs6 carries no label and Magic roots it at another node. From the x3 stage's drains to the plate both layouts give 113.7 Ω on bs2 and on bs6.

What is left:

- bs2 and bs6 stand unchanged. Of each, 10.1 fF is C_bs's own bottom plate (4.68 fF to the substrate and 5.46 fF to its top plate in Magic's count of met4 over capm), from a 13 um C_bs built alone by ``cells.mim_array`` and extracted by ``signoff extract`` with a scratch configuration outside the repository. The run from the x3 stage up past the switch row and the node channel adds 4.5 to 4.6 fF, a little more than a chain's rise to its switch gate (gs4 3.75 fF). A boost chain placed beside its C_bs would move that run onto the phase net that feeds the chain rather than remove it.
- The switch order stays. With the C1 group turned round (the C_bs2 chain, S11, S2, S4, S3, S1) B lost 1.8 fF, but A, BN and bs2 gained as much, and the paths from S1 to c1t and from S11 to VPH lengthened by 0.7 to 0.8 Ω.
- Each phase track has neighbours at the 0.68 um track pitch. An empty track between the phases saved 0.44 fF for 2.04 um more height, so they stay at the pitch.

The generator keeps working for other sizings. Five records edited from the sizing record were laid out by commit ac0da89 and by the layout code of commit d5f0d09, extracted by ``signoff extract`` and read by ``rudder layout-report``, and each layout of ac0da89 passed ``signoff run signoff/pump.toml -j 2 --only drc,lvs`` with its own netlist. ``tests/test_pump_layout.py`` builds three more from the test case and checks their labels.

============ ============ ============== ============== =============================================================
before (fF)  after (fF)   height before  height after   edited record
                          (um)           (um)
============ ============ ============== ============== =============================================================
154.83       136.06       141.80         145.42         16 units, C_bs 8 um, S1, S4, S8 and S10 of 10, 12, 12 and 8
                                                        fingers on three-stage chains from the other phase, as is the
                                                        C_bs2 chain, S2 and S6 of 10 fingers
129.38       116.04       159.80         163.42         24 units of 15 by 15 um, C_bs 14 um
110.31       98.69        191.12         194.74         30 units, C_bs 16 um, one- and two-finger switches, one-stage
                                                        chains on S1, S4, S5, S8 and the C_bs6 plate
198.44       183.50       185.80         189.42         36 units, C_bs 10 um, three-stage chains on S3, S7 and S9 of
                                                        6 fingers, four-stage chains on S5 and S10
125.21       111.77       208.80         212.42         42 units, C_bs 12 um, S1, S4, S5 and S8 of four 1.5 um fingers,
                                                        S2 and S6 of seven
============ ============ ============== ============== =============================================================

The oscillator
--------------

``relax_osc`` is drawn by the same technology. Its hand-drawn cells go through a row-and-channel generator (``rudder/layout/analog.py``) that reads the cell's subcircuit and a plan of rows in ``rudder/layout/oscillator.py``: every transistor of a row stands on one shared tap strip, a row of pfets in one n-well, a pfet whose body is not the row's rail in an n-well and tap of its own, and each row has a channel of met3 tracks above it, one a net, fed by met2 drops from the devices' met1 bars. Channels are joined on met4. Long devices are drawn compact, with their contact columns at the least room from the gate, so a one-finger nfet of l = 20 um is 21.16 um wide. The generator refuses a device under the kit's least size, a multiplier, and an nfet whose body is not VSS, since no p-well island is drawn.

The res_xhigh_po template (``rudder/layout/resistor.py``) draws a w = 0.35 um body as straight segments side by side, each with its own heads and a 0.19 by 2.0 um licon slot, joined head to head on li into a series chain. Each slot meets the body, as the kit's own resistor draws it, and stands 80 nm inside the poly's end, so the array's NPC, 95 nm past the poly, encloses it by 0.175 um against the 0.1 um of licon.15. Signoff's LVS merges the series segments, and Magic extracts each at its drawn length. One PSDM, NPC and URPM cover the whole array. With an even number of segments both pins come out on the lower edge. The extracted chains differ from the schematic device by under 0.1% at tt: 15 segments of 100 um, drawn by the template of commit 21143b1, extracted by ``signoff extract`` with a scratch configuration outside the repository and held at 1 V in ngspice at tt, 27 C, give 11.0578 against 11.0637 MΩ for one device of 1500 um; the card's heads and voltage terms act once a segment.

The light lockout (``rudder/layout/lockout.py``) draws its regular parts as structures: the two diode-connected pfet_01v8_lvt strings, each device in its own n-well with its source tap and, where its far edge lies beyond the 15 um latch-up reach, a second tap under its gate bar; the tap capacitor banks of 14 by 14 um MIM units, each bottom plate its own met3 sheet; the bias stack of 160 nfets in rows of eight on shared diffusion; and the kick resistor. Its 36 logic devices go through the generator. Every structure and the whole lockout are DRC and LVS clean on their own.

================ ============== =============================================================================
block            size (um)      contents
================ ============== =============================================================================
osc_toggle       26.68 x 26.30  26 devices in an n row and a p row
osc_compare      48.525 x 85.28 40 devices: the divider as 60 and 8 segments of 25 and 25.25 um, its 6 um MIM
light_lockout    183.4 x 258.5  290 devices: strings in two folded rows each, the stack and px bank, the l5 and
                                h5 banks, the h12 bank, kick resistor and logic
================ ============== =============================================================================

The top cell places the lockout on the left with its right edge facing a met4 routing column of six verticals (ramp, VSS, rst, en, VO and VPH from the blocks outward), and stacks the timing block, the comparator and the toggle on the column's right. The timing block holds the trim switches and the reset nfet in one row, the timing resistor as 16 segments of 6.25 um and one MIM array each for the base units and the three trim groups, with ramp on its top track. ramp is the innermost vertical, 23 um long, and no lockout wire, CLK or trim line crosses it. The ports VO, VSS and VPH are labelled on met4 at the foot of their verticals, T0, T1, T2 and CLK on met3 at the column's edge.

========= ===================== ===================== =====================
block     x (um)                y (um)                size (um)
========= ===================== ===================== =====================
relax_osc 0 to 255.520          0 to 258.495          255.520 x 258.495
lockout   0 to 183.445          0 to 258.495          183.445 x 258.495
column    184.460 to 190.900    0 to 258.495          6.44 wide
timing    192.940 to 255.520    118.410 to 142.495    62.580 x 24.085
compare   192.940 to 241.465    144.535 to 229.815    48.525 x 85.280
toggle    192.940 to 219.620    231.855 to 258.155    26.680 x 26.300
========= ===================== ===================== =====================

The table holds the layout of the record that ``make osc`` writes (five base units of 2.75 um, trim steps of 3.11 um). The block takes 66,051 um², 72% of it the lockout; the area under the stack, 62.6 by 118.4 um, is empty, because the lockout sets the height. The three cells pass signoff's DRC, LVS and extraction alone in CI, and the whole block passed them outside CI (373 devices and 7 ports match); its rows hold the schematic (Relaxation oscillator, Layout). ``make osc`` draws the picture ``build/relax_osc.png``. Its extraction puts 29.1 fF of wiring on ramp against 148 fF of MIM at code 3: 17.5 fF to VSS, 1.1, 1.8 and 3.7 fF to the three trim units' bottom plates, and 5.1 fF to other nets, most of it to the comparator's input pair. ``rudder osc --first`` sizes the timing capacitor a second time with that wiring (Relaxation oscillator, Equations).
