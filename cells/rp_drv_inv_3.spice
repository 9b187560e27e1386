* taper-3 driver stage: three 0.42 by 0.15 um nfet_01v8_lvt fingers, three 0.84 by 0.18 um pfet_01v8 fingers
.subckt rp_drv_inv_3 IN OUT VDRV VSS
XN1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN3 VSS IN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 VDRV IN OUT VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XP2 OUT IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XP3 VDRV IN OUT VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
.ends
