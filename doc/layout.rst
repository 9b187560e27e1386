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
``mos``      device, w per finger, l, nf           nfet_01v8_lvt (with lvtn) or pfet_01v8 (with its n-well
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

Leaf cells
----------

Each leaf cell has a SPICE schematic in ``cells/`` and a layout that ``make`` writes to ``build/gds``. Every cell ties its own wells, has exactly one substrate tap on VSS, and labels each port on met1 in its top cell.

================ ============================================================ ==================== ================
cell             contents                                                     ports                size (um)
================ ============================================================ ==================== ================
rp_nsw_4u        nfet_01v8_lvt, 4 fingers of 1 um                             D G S VSS            2.510 x 2.895
rp_psw_12u       pfet_01v8, 6 fingers of 2 um, own n-well and ntap            D G S B VSS          3.430 x 4.795
rp_drv_inv_3     taper-3 stage: nfet_01v8_lvt 3 x 0.42 um, pfet_01v8          IN OUT VDRV VSS      2.050 x 5.135
                 3 x 0.84 um, output on met2
rp_cfly_2x2      2 x 2 cap_mim_m3_1 units of 20 x 20 um on one bottom plate,  TOP BOT VSS          41.330 x 45.350
                 both plates brought down to met1 on the lower edge
================ ============================================================ ==================== ================

The sizes are the drawn extents printed by ``rudder layout`` and match signoff's ``CELL.area_um2`` figures of the run named in ``doc/ci_times.rst``. In that run every leaf cell passed drc (KLayout deck and Magic's full rules), lvs with pins and device sizes, and pex. The top plate's via stack keeps its met3 pad 1.34 um from every capm, which both the KLayout deck (capm.2b_a) and Magic (capm.11) require of met3 that is not the bottom plate.

Magic's extraction counts met4 over capm, and the fringe of its edges, as coupling from the top plate to the met3 bottom plate, although the capm shields it in silicon. A full met4 sheet over the 2 x 2 array added 143 fF between TOP and BOT, 4.5% of the array. The top plate is therefore a comb of three met4 stripes per unit over rows of via3 at an 8 um row pitch, which leaves 48 fF (1.5%) in the extraction of ``signoff extract signoff/pump.toml rp_cfly_2x2`` on 2026-12-22. The extra capacitance makes a simulated pump slightly stronger than silicon.

The extent of ``rp_nsw_4u`` and the shape count of a two-finger transistor are checked against a hand calculation in ``tests/test_layout.py``.

The pump
--------

``rudder layout tree_pump`` draws the whole pump from the sizing record ``build/size/tree_pump.json``, so no width is written twice, and ``make pump`` writes it with a picture (``build/tree_pump.png``, from ``klayout -zz``). The block is flat. Its sub-cells are the leaf generators above, copied in place, and its wires are met2 drops from pins onto met3 channel tracks.

From the bottom up:

=================== ================================================================================================
row                 contents
=================== ================================================================================================
logic channel       a met3 track for every net of the non-overlap generator, its phases A, B, AN and BN among them
logic row           the non-overlap generator (``rp_nol``: NOR gates, 0.75 um delay inverters, buffers), then the
                    driver chain of each switch column; one ground rail below and one VDRV rail above, one n-well
switch row          S1, S3, S4, S2, S11, the C_bs2 plate chain, S5, S7, S8, S6, S12, the C_bs6 plate chain, S9, S10,
                    each over its own chain; the last stage's output rises on met2 straight to its switch's gate bar
gate channel        tracks g2, bs2, g6 and bs6, each as short as its own column group
bootstrap row       C_bs2 and C_bs6 (one cap_mim_m3_1 each) over their switch columns, placed where their via stacks
                    clear every wire that passes up
node channel        tracks VPH, VO and c1t to c3b
capacitor row       C1, C2 and C3, each of the record's 20 by 20 um units in as many columns as divide their count
                    up to its square root (3 columns of 7 for 21 units), bottom plates to the switch side
=================== ================================================================================================

A grounded switch source is strapped onto the cell's own tap bar. The switch row's ground rail joins the logic row's on met2 at the right end. S10 stands in its own n-well on VO, and the logic row's n-well is VDRV. The substrate is tied only by VSS taps.

Ports VPH, VO (node channel), CLK (logic channel), VDRV and VSS (logic rails) and the nets that the benches name (c1t to c3b on the node channel, g2 and g6 on the gate channel) are labelled on metal in the top cell. Every label lies on the switch side of the capacitors' via stacks, so a run with a stack left out still finds its nets.

The bootstrap capacitors first stood at the end of the capacitor row, with g2, g6, bs2 and bs6 on 150 um tracks of the node channel. Extraction then put 31 fF on g2 and 13 fF between bs2 and g6. In tran runs at ss, −20 °C on the extracted netlist (2026-12-22, outside signoff) the peak of g2 fell from 1.68 V on the schematic to 1.47 V and the current from 8.8 to 4.7 uA. With the capacitors over their own columns each gate carries about 10 fF, and the same run gave 8.5 uA.

From the clean-clone CI run of commit bde2e9c on 2026-12-22 (``rudder layout-report`` on its GDS and on the netlist that its signoff extracted):

=================================== ====================================
part                                size
=================================== ====================================
bounding box (the area row)         190.625 x 204.040 um = 38,895 um²
capm of the 65 capacitor units      25,538 um²
box that holds every transistor     85.410 x 11.630 um = 993 um²
=================================== ====================================

The capacitor row sets the width. The switch and logic rows take 85 um of it, and the channels and the bootstrap row the rest of the height under the capacitors.

================= ============ ============================================================
net               wiring (fF)  of which
================= ============ ============================================================
VSS               555.5        bottom plates and tracks to the substrate
c1b, c2b, c3b     400 to 411   257 to 263 to the top plate (Magic's count over capm, see above)
                               and 126 to 135 to the substrate
c1t, c2t, c3t     287 to 300   the same coupling to the bottom plate
VDRV              45.6
VPH               34.1
bs2, bs6          17.5, 17.4   5.5 each to its gate
AN, BN, A, B      15.6 to 10.9 the logic channel
g2, g6            10.4, 10.5
================= ============ ============================================================

The routing code refuses two wires of different nets on one met2 track where their spans meet, and two drops of one net that land within two pitches on one track, whose via pads would not clear.
