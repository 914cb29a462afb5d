.subckt mirror_p G VC IN OUT VDD

* MIRROR DEVICES
XA1 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20 m=8 mult=8
XB1 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20 m=8 mult=8

* CASCODES
XCA1 IN VC XA VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 m=2 mult=2
XCB1 OUT VC XB VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 m=2 mult=2

.ends mirror_p
