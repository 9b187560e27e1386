* nfet_01v8_lvt switch, 4 um in four 1 um fingers
.subckt rp_nsw_4u D G S VSS
XM1 S G D VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XM3 S G D VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XM4 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
