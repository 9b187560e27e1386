* a made-up pump whose stopped-clock current differs with the clock level and the rail;
* the deck sets leak_low_o, leak_low_drv, leak_high_o and leak_high_drv in nA
.subckt tree_pump VPH VO VDRV CLK VSS
BO VO VSS I = v(CLK, VSS) > 0.6 ? {leak_high_o}*1e-9 : {leak_low_o}*1e-9
BD VDRV VSS I = v(CLK, VSS) > 0.6 ? {leak_high_drv}*1e-9 : {leak_low_drv}*1e-9
R2 c1t VSS 1T
R3 c1b VSS 1T
R4 c2t VSS 1T
R5 c2b VSS 1T
R6 c3t VSS 1T
R7 c3b VSS 1T
R8 g2 VSS 1T
R9 g6 VSS 1T
.ends
