* ll_string_low, from cells/light_lockout.spice
.subckt ll_string_low VSS VO l5
XL1 VSS VSS l1 l1 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL2 l1 l1 l2 l2 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL3 l2 l2 l3 l3 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL4 l3 l3 l4 l4 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL5 l4 l4 l5 l5 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL6 l5 l5 l6 l6 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL7 l6 l6 l7 l7 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL8 l7 l7 l8 l8 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL9 l8 l8 l9 l9 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL10 l9 l9 l10 l10 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL11 l10 l10 l11 l11 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL12 l11 l11 l12 l12 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL13 l12 l12 l13 l13 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL14 l13 l13 l14 l14 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL15 l14 l14 l15 l15 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL16 l15 l15 l16 l16 sky130_fd_pr__pfet_01v8_lvt w=16 l=16
XL17 l16 l16 VO VO sky130_fd_pr__pfet_01v8_lvt w=16 l=16
.ends
