.subckt osc_compare RAMP VO VSS EN RST
* enable
* pfet_01v8 devices are at l=0.18 to keep the EN-low current down, because at l=0.15 they leak
* 5 to 30 times more at ff, 85 C
xenp enb EN VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* threshold divider, the nfet leg rises when hot and lifts ref against the resistor drift
xdivsw top enb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xdivh top ref VSS sky130_fd_pr__res_xhigh_po_0p35 l=1500
xdivl ref divm VSS sky130_fd_pr__res_xhigh_po_0p35 l=202
xdivn1 divm VO divn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12.6
xdivn2 divn1 VO divn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12.6
xdivn3 divn2 VO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12.6
xdivc ref VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* comparator, pmos pair with the output on the ref side
xtail tail enb VO VO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xinr diode RAMP tail VO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xinf outa ref tail VO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xloadd diode diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xloado outa diode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* with EN low the mirror nodes float up on leakage and half open xgain, so they are pulled to VSS
xclampd diode enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xclampo outa enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* second stage, latched low until earlyb cuts the foot and clears it
xgain sense outa foot VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* the load is two pfets in series, as strong as the tail so the stage trips at the balance point; a load of
* 0.42 by 20 um let the lvt gain nfet pull sense down 60 mV early at ff, 85 C
xloada sense enb loadm VO sky130_fd_pr__pfet_01v8 w=0.42 l=5
xloadb loadm enb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=5
xsnap sense trip foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xfoot foot earlyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xclear sense earlyb VO VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
xhold sense EN VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xi0p trip sense VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xi0n trip sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset pulse, its width set by the starved inverters
* the 20 um starve nfets are two 10 um in series because the ss card of nfet_01v8
* at w=0.42 gives nan in triode from l=19.5 up to the 20.2 um bin edge
xi1p tripb trip VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xi1n tripb trip VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi2p RST tripb VO VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
xi2n RST tripb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1p late1 RST VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xd1n late1 RST starve1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1sa starve1 VO starve1m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
xd1sb starve1m VO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
xd2p late2 late1 starve2 VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xd2s starve2 VSS VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
xd2n late2 late1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd3p earlyb late2 VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xd3n earlyb late2 starve3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd3sa starve3 VO starve3m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
xd3sb starve3m VO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
.ends osc_compare
