* flying-capacitor array, 2 by 2 cap_mim_m3_1 units of 20 by 20 um
.subckt rp_cfly_2x2 TOP BOT VSS
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
