* logic_dffr: 3.3 V D flip-flop on the rising CLK edge, cleared while RN is low
.subckt logic_dffr D CLK RN Q VDD VSS

* CLOCK PHASES AND RESET
XP1 CB CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN1 CB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP2 C CB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN2 C CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP3 R RN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN3 R RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* MASTER, open while CLK is low
XP4 M1 D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP5 A C M1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN5 A CB M2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XN4 M2 D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP6 M3 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP7 B R M3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN6 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XN7 B R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP8 M4 B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP9 A CB M4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN9 A C M5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XN8 M5 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* SLAVE, open while CLK is high
XP10 M6 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP11 T CB M6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN11 T C M7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XN10 M7 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP12 Y T VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP13 Y RN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN12 Y T M8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XN13 M8 RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XP14 M9 Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP15 T C M9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN15 T CB M10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XN14 M10 Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* OUTPUT
XP16 Q Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XN16 Q Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

.ends logic_dffr
