.subckt relax_osc VPH VO VSS EN T0 T1 T2 CLK body=1

* enable
xenp enb EN VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* timing resistor and capacitor
* ngspice drops the body's temperature coefficients, so the bench passes the body factor
* and the length is scaled by it with the heads left out
xrt VPH ramp VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+body*(100-0.0592)}
xc0a ramp VSS sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc0b ramp VSS sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc0c ramp VSS sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc0d ramp VSS sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc0e ramp VSS sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xreset ramp rst VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

* trim units
xc1a ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xs1 bot1 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc2a ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc2b ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xs2 bot2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xc4a ramp bot4 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc4b ramp bot4 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc4c ramp bot4 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xc4d ramp bot4 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xs4 bot4 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15

* threshold divider, the nfet leg rises when hot and lifts ref against the resistor drift
xdivsw top enb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xdivh top ref VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+body*(1500-0.0592)}
xdivl ref divm VSS sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+body*(202-0.0592)}
xdivn1 divm VO divn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12.6
xdivn2 divn1 VO divn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12.6
xdivn3 divn2 VO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12.6
xdivc ref VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* comparator, pmos pair with the output on the ref side
xtail tail enb VO VO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xinr diode ramp tail VO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xinf outa ref tail VO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xloadd diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xloado outa diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* second stage, latched low until earlyb cuts the foot and clears it
xgain sense outa foot VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xload sense enb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsnap sense trip foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xfoot foot earlyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xclear sense earlyb VO VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xhold sense EN VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xi0p trip sense VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xi0n trip sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset pulse, its width set by the starved inverters
* the 20 um starve nfets are two 10 um in series because the ss card of nfet_01v8
* at w=0.42 gives nan in triode from l=19.5 up to the 20.2 um bin edge
xi1p tripb trip VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xi1n tripb trip VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi2p rst tripb VO VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xi2n rst tripb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi3p rstb rst VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xi3n rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1p late1 rst VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd1n late1 rst starve1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1sa starve1 VO starve1m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
xd1sb starve1m VO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
xd2p late2 late1 starve2 VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd2s starve2 VSS VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
xd2n late2 late1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd3p earlyb late2 VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd3n earlyb late2 starve3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd3sa starve3 VO starve3m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
xd3sb starve3m VO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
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
