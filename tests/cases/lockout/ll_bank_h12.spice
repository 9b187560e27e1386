* ll_bank_h12, from cells/light_lockout.spice
.subckt ll_bank_h12 h12 VO
XCh12t1 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t2 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t3 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t4 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t5 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t6 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t7 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t8 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t9 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t10 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t11 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t12 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t13 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t14 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t15 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t16 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t17 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t18 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t19 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCh12t20 h12 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends
