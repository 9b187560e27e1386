.subckt light_lockout VPH VO VSS EN

* lower divider, 17 equal elements, tap at 5/17
XL1 VSS VSS l1 l1 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL2 l1 l1 l2 l2 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL3 l2 l2 l3 l3 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL4 l3 l3 l4 l4 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL5 l4 l4 l5 l5 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL6 l5 l5 l6 l6 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL7 l6 l6 l7 l7 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL8 l7 l7 l8 l8 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL9 l8 l8 l9 l9 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL10 l9 l9 l10 l10 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL11 l10 l10 l11 l11 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL12 l11 l11 l12 l12 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL13 l12 l12 l13 l13 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL14 l13 l13 l14 l14 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL15 l14 l14 l15 l15 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL16 l15 l15 l16 l16 sky130_fd_pr__pfet_01v8_lvt w=11 l=11
XL17 l16 l16 VO VO sky130_fd_pr__pfet_01v8_lvt w=11 l=11

* upper divider, 16 equal elements, tap at 5/16, mid node biases the reference
XH1 VSS VSS h1 h1 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH2 h1 h1 h2 h2 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH3 h2 h2 h3 h3 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH4 h3 h3 h4 h4 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH5 h4 h4 h5 h5 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH6 h5 h5 h6 h6 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH7 h6 h6 h7 h7 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH8 h7 h7 h8 h8 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH9 h8 h8 h9 h9 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH10 h9 h9 h10 h10 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH11 h10 h10 h11 h11 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH12 h11 h11 h12 h12 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH13 h12 h12 h13 h13 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH14 h13 h13 h14 h14 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH15 h14 h14 h15 h15 sky130_fd_pr__pfet_01v8_lvt w=4 l=10
XH16 h15 h15 VO VO sky130_fd_pr__pfet_01v8_lvt w=4 l=10

* bias, a long nfet at V_o/2 keeps the spread of the current small
XB1 pb h8 b1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB2 b1 h8 b2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB3 b2 h8 b3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB4 b3 h8 b4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB5 b4 h8 b5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB6 b5 h8 b6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB7 b6 h8 b7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB8 b7 h8 b8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB9 b8 h8 b9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB10 b9 h8 b10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB11 b10 h8 b11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB12 b11 h8 b12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB13 b12 h8 b13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB14 b13 h8 b14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB15 b14 h8 b15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB16 b15 h8 b16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB17 b16 h8 b17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XB18 b17 h8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20
XPB pb pb VO VO sky130_fd_pr__pfet_01v8 w=1 l=4

* low comparator
* the input wells sit on vo, because wells on the tail couple the ramp into the divider tap, which only femtoamps restore
XTl tl pb VO VO sky130_fd_pr__pfet_01v8 w=1 l=4
XIlp ol VPH tl VO sky130_fd_pr__pfet_01v8_lvt w=10 l=10
XIln ml l5 tl VO sky130_fd_pr__pfet_01v8_lvt w=10 l=10
XMld ml ml VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10
XMlo ol ml VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10
XSlp cl pb VO VO sky130_fd_pr__pfet_01v8 w=1 l=4
XSln cl ol VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* high comparator, as the low one
XTh th pb VO VO sky130_fd_pr__pfet_01v8 w=1 l=4
XIhp oh VPH th VO sky130_fd_pr__pfet_01v8_lvt w=10 l=10
XIhn mh h5 th VO sky130_fd_pr__pfet_01v8_lvt w=10 l=10
XMhd mh mh VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10
XMho oh mh VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10
XShp ch pb VO VO sky130_fd_pr__pfet_01v8 w=1 l=4
XShn ch oh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* latch, set by ch high, reset by cl low
XNSp sn ch VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
XNSn sn ch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
Xqpa q sn VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
Xqpb q qb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
Xqna q sn qx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
Xqnb qx qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
Xqbpa qb cl VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
Xqbpb qb q VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
Xqbna qb cl qbx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
Xqbnb qbx q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XEp EN qb VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=2
XEn EN qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends light_lockout
