.subckt res_array A1 A2 B1 B2 VSS

* HALF A
XRA1 A1 A_1 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA2 A_1 A_2 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA3 A_2 A_3 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA4 A_3 A_4 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA5 A_4 A_5 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA6 A_5 A_6 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA7 A_6 A_7 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA8 A_7 A_8 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA9 A_8 A_9 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA10 A_9 A_10 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA11 A_10 A_11 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA12 A_11 A_12 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA13 A_12 A_13 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA14 A_13 A_14 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA15 A_14 A_15 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRA16 A_15 A2 VSS sky130_fd_pr__res_high_po w=1.41 l=40

* HALF B
XRB1 B1 B_1 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB2 B_1 B_2 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB3 B_2 B_3 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB4 B_3 B_4 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB5 B_4 B_5 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB6 B_5 B_6 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB7 B_6 B_7 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB8 B_7 B_8 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB9 B_8 B_9 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB10 B_9 B_10 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB11 B_10 B_11 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB12 B_11 B_12 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB13 B_12 B_13 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB14 B_13 B_14 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB15 B_14 B_15 VSS sky130_fd_pr__res_high_po w=1.41 l=40
XRB16 B_15 B2 VSS sky130_fd_pr__res_high_po w=1.41 l=40

.ends res_array
