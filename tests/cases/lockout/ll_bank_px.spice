* ll_bank_px, from cells/light_lockout.spice
.subckt ll_bank_px px VSS
XCp px VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
