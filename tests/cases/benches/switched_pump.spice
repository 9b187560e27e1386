* a made-up pump that sources {source_ua} into VO and draws a switched capacitor of {fly_ff} from it,
* C·V_o·F_clk in all, so its output current falls as the clock rises: 0.3 uA less 66.67 fF gives
* -0.1 uA at 5 MHz and -0.5 uA at 10 MHz
.subckt tree_pump VPH VO VDRV CLK VSS
I1 VSS VO {source_ua*1e-6}
S1 VO fly CLK VSS charge
S2 fly VSS VSS CLK dump
C1 fly VSS {fly_ff*1e-15}
.model charge sw vt=0.6 ron=1k roff=1e13
.model dump sw vt=-0.6 ron=1k roff=1e13
R2 c1t VSS 1T
R3 c1b VSS 1T
R4 c2t VSS 1T
R5 c2b VSS 1T
R6 c3t VSS 1T
R7 c3b VSS 1T
R8 g2 VSS 1T
R9 g6 VSS 1T
.ends
