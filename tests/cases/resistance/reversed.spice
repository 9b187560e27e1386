* the same network with the fingers and resistors written in the other order
.subckt three n gs1 VSS
X1 n__b gs1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X0 n__a gs1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Rw2 n n__b 300
Rw1 n__a n__b 200
Rw0 n n__a 100
.ends
