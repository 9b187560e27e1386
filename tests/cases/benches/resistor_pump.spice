* a made-up pump: 1 Gohm from VO to VSS draws 1.2 nA back from the store whatever the clock does;
* the 1 Tohm resistors only give the nets that the benches start from
.subckt tree_pump VPH VO VDRV CLK VSS
R1 VO VSS 1G
R2 c1t VSS 1T
R3 c1b VSS 1T
R4 c2t VSS 1T
R5 c2b VSS 1T
R6 c3t VSS 1T
R7 c3b VSS 1T
R8 g2 VSS 1T
R9 g6 VSS 1T
.ends
