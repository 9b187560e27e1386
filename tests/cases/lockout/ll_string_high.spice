* ll_string_high, from cells/light_lockout.spice
.subckt ll_string_high VSS VO h5 h12
XH1 VSS VSS h1 h1 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH2 h1 h1 h2 h2 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH3 h2 h2 h3 h3 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH4 h3 h3 h4 h4 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH5 h4 h4 h5 h5 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH6 h5 h5 h6 h6 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH7 h6 h6 h7 h7 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH8 h7 h7 h8 h8 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH9 h8 h8 h9 h9 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH10 h9 h9 h10 h10 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH11 h10 h10 h11 h11 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH12 h11 h11 h12 h12 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH13 h12 h12 h13 h13 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH14 h13 h13 h14 h14 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH15 h14 h14 h15 h15 sky130_fd_pr__pfet_01v8_lvt w=8 l=20
XH16 h15 h15 VO VO sky130_fd_pr__pfet_01v8_lvt w=8 l=20
.ends
