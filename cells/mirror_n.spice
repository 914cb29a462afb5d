.subckt mirror_n G VC IN OUT VSS

* MIRROR DEVICES
XA1 XA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20 m=8 mult=8
XB1 XB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=20 m=8 mult=8

* CASCODES
XCA1 IN VC XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 m=2 mult=2
XCB1 OUT VC XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 m=2 mult=2

.ends mirror_n
