* three resistors around a loop, hand-solved in tests/test_resistance.py
.subckt three n gs1 VSS
X0 n__a gs1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 n__b gs1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Rw0 n n__a 100
Rw1 n__a n__b two hundred
Rw2 n n__b 300
C0 n__a VSS 1.0e-15
.ends
