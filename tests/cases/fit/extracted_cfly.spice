* flying-capacitor cell as Magic writes it: two 10 by 10 um units and 3 fF of plate to substrate
.subckt cfly TOP BOT VSS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 BOT TOP 1.0e-15
Cw1 BOT VSS 2.0e-15
Cw2 VSS BOT 1.0e-15
Cw3 TOP VSS 5.0e-16
.ends cfly
