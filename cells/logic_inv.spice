* logic_inv: 3.3 V inverter
.subckt logic_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends logic_inv
