* ring_nwell: one PMOS whose body is the n-well ring
.subckt ring_nwell D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends ring_nwell
