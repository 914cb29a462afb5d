* ring_ptap: one NMOS whose body is the p-tap ring
.subckt ring_ptap D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends ring_ptap
