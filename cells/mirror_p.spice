.subckt mirror_p G VC IN OUT VDD

* MIRROR DEVICES
XA1 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XA2 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XA3 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XA4 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XA5 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XA6 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XA7 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XA8 XA G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XB1 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XB2 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XB3 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XB4 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XB5 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XB6 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XB7 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20
XB8 XB G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=20

* CASCODES
XCA1 IN VC XA VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8
XCA2 IN VC XA VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8
XCB1 OUT VC XB VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8
XCB2 OUT VC XB VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8

.ends mirror_p
