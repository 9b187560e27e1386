.subckt relax_osc VPH VO VSS EN T0 T1 T2 CLK body=1

* enable
xenp enb EN VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* timing resistor and capacitor
* ngspice drops the body's temperature coefficients, so the bench passes the body factor
* and the length is scaled by it with the heads left out
xrt VPH ramp VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+body*(100-0.0592)}
xc0a ramp VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc0b ramp VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xreset ramp rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

* trim units
xc1a ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs1 bot1 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc2a ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc2b ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs2 bot2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xc4a ramp bot4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4b ramp bot4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4c ramp bot4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4d ramp bot4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs4 bot4 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15

* threshold divider
xdivsw top enb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xdivh top ref VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+body*(1500-0.0592)}
xdivl ref VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+body*(280-0.0592)}
xdivc ref VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* comparator, pmos pair
xtail tail enb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=5
xinr outa ramp tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.5
xinf diode ref tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.5
xloadd diode diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
xloado outa diode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2

* output stage
xgain trip outa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xsrc trip enb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=13
xhold trip enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsnap trip tripb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=1
xclear trip late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset pulse, its width set by the slow pair
xi1p tripb trip VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xi1n tripb trip VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xi2p rst tripb VO VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xi2n rst tripb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi3p rstb rst VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xi3n rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1p earlyb rst VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
xd1n earlyb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
xd2p late earlyb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
xd2n late earlyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2

* toggle, master transparent while rst is low
xm1n sb rstb mas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm1p sb rst mas VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmip masb mas VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmin masb mas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmfp masf masb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmfn masf masb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm2n masf rst mas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm2p masf rstb mas VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xs1n masb rst sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs1p masb rstb sb VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* slave output nor, enb clears q
xqpa qm sb VO VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xqpb q enb qm VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xqna q sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqnb q enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfp sf q VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xsfn sf q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs2n sf rstb sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs2p sf rst sb VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output buffer
xb1p qb q VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xb1n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb2p CLK qb VO VO sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xb2n CLK qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends relax_osc
