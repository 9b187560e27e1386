* flying-capacitor cell with no bottom-plate capacitance
.subckt cfly TOP BOT VSS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 TOP VSS 5.0e-16
.ends cfly
