* pfet_01v8 switch, 12 um in six 2 um fingers, n-well on B
.subckt rp_psw_12u D G S B VSS
XM1 S G D B sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM2 D G S B sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM3 S G D B sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM4 D G S B sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM5 S G D B sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM6 D G S B sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
