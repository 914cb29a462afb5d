* logic_nand2: 3.3 V two-input NAND
.subckt logic_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XNA Y A X VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XNB X B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
.ends logic_nand2
