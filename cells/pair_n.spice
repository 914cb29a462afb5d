.subckt pair_n INP INN DA DB S VSS

* DEVICE A
XA1 DA INP S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XA2 DA INP S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XA3 DA INP S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XA4 DA INP S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15

* DEVICE B
XB1 DB INN S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XB2 DB INN S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XB3 DB INN S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XB4 DB INN S VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15

.ends pair_n
