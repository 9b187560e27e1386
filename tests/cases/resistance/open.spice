* a finger on a piece that no resistor joins to the label
.subckt three n gs1 VSS
X0 n__a gs1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 n__c gs1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Rw0 n n__a 100
.ends
