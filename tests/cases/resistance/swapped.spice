* the loop of three.spice with the 100 and 300 ohm resistors swapped, so finger X0 is now the far one
.subckt three n gs1 VSS
X0 n__a gs1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 n__b gs1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Rw0 n n__a 300
Rw1 n__a n__b 200
Rw2 n n__b 100
.ends
