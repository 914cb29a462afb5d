* logic_dffr: 3.3 V D flip-flop on the rising CLK edge, cleared while RN is low
.subckt logic_dffr D CLK RN Q VDD VSS

* CLOCK PHASES
XP1 CB CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN1 CB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP2 C CB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN2 C CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* MASTER, open while CLK is low
XP3 A C D VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN3 A CB D VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP4 B A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP5 B RN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN4 B A X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XN5 X1 RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP6 FA B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN6 FA B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP7 A CB FA VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN7 A C FA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* SLAVE, open while CLK is high
XP8 T CB B VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN8 T C B VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP9 Q T VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN9 Q T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP10 FB Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP11 FB RN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN10 FB Q X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XN11 X2 RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP12 T C FB VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN12 T CB FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

.ends logic_dffr
