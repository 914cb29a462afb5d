.subckt mirror_n G VC IN OUT VSS

* MIRROR DEVICES
XA1 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XA2 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XA3 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XA4 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XA5 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XA6 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XA7 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XA8 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XB1 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XB2 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XB3 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XB4 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XB5 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XB6 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XB7 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20
XB8 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20

* CASCODES
XCA1 IN VC XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16
XCA2 IN VC XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16
XCB1 OUT VC XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16
XCB2 OUT VC XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16

.ends mirror_n
