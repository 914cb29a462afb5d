.subckt gate_switch OTA ENP ENN GN GP VDD VSS

* ENABLE COMPLEMENTS
XIPP ENPB ENP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XIPN ENPB ENP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XINP ENNB ENN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XINN ENNB ENN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* NMOS DRIVER GATE
XTNN GN ENP OTA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XTNP GN ENPB OTA VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XCN GN ENPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* PMOS DRIVER GATE
XTPN GP ENN OTA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XTPP GP ENNB OTA VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XCP GP ENN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

.ends gate_switch
