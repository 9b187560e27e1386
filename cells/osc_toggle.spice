.subckt osc_toggle RST VO VSS EN CLK
* enable
xenp enb EN VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

xi3p rstb RST VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xi3n rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* toggle, master transparent while RST is low
xm1n sb rstb mas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm1p sb RST mas VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xmip masb mas VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xmin masb mas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmfp masf masb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xmfn masf masb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm2n masf RST mas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm2p masf rstb mas VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xs1n masb RST sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs1p masb rstb sb VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18

* slave output nor, enb clears q
xqpa qm sb VO VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
xqpb q enb qm VO sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
xqna q sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xqnb q enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfp sf q VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xsfn sf q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs2n sf rstb sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs2p sf RST sb VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18

* output buffer
xb1p qb q VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
xb1n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb2p CLK qb VO VO sky130_fd_pr__pfet_01v8 w=1.26 l=0.18
xb2n CLK qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends osc_toggle
