* R_M, written by cells/rm.py
.subckt rm RM VSS
XR1 RM j1 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR2 j1 j2 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR3 j2 j3 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR4 j3 j4 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR5 j4 j5 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR6 j5 j6 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR7 j6 j7 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR8 j7 j8 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR9 j8 j9 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR10 j9 j10 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR11 j10 j11 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR12 j11 j12 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR13 j12 j13 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR14 j13 j14 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR15 j14 j15 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR16 j15 j16 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR17 j16 j17 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR18 j17 j18 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR19 j18 j19 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR20 j19 j20 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR21 j20 j21 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR22 j21 j22 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR23 j22 j23 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR24 j23 j24 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR25 j24 j25 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR26 j25 j26 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR27 j26 j27 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XR28 j27 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35
.ends rm
