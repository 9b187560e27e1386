* ll_bank_l5, from cells/light_lockout.spice
.subckt ll_bank_l5 l5 VO VSS
XCl5t1 l5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5t2 l5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5t3 l5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5t4 l5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5t5 l5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b1 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b2 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b3 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b4 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b5 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b6 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b7 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b8 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b9 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b10 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b11 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5b12 l5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCl5trim l5 VSS sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
.ends
