* ll_kick_resistor, from cells/light_lockout.spice
.subckt ll_kick_resistor VO px VSS
XRp1 VO px1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=160
XRp2 px1 px2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=160
XRp3 px2 px3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=160
XRp4 px3 px4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=160
XRp5 px4 px VSS sky130_fd_pr__res_xhigh_po w=0.35 l=160
.ends
