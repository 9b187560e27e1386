* ll_bank_h5, from cells/light_lockout.spice
.subckt ll_bank_h5 h5 VO VSS
XCh5t1 h5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5t2 h5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5t3 h5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5t4 h5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5t5 h5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b1 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b2 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b3 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b4 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b5 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b6 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b7 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b8 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b9 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b10 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5b11 h5 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh5trim h5 VSS sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
.ends
