.subckt pair_p INP INN DA DB S VDD

* DEVICE A
XA1 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA2 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA3 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA4 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA5 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA6 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA7 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA8 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA9 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XA10 DA INP S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1

* DEVICE B
XB1 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB2 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB3 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB4 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB5 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB6 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB7 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB8 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB9 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XB10 DB INN S VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1

.ends pair_p
