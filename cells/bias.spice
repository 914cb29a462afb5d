.subckt bias PD IOTA ICMP IRET VCN VCP VDD VSS

* POWER-DOWN INVERTER
XINVP PDB PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XINVN PDB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1

* REFERENCE
XN1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XN2A PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=8 mult=8
XP1 NB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
XP2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8

* REFERENCE RESISTOR
XRC1 RS RC1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRC2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRC3 RC2 RM VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
* The switch opens the loop in power-down. While on it is a triode resistor of about a
* third of the loop resistance at 27 C, and its rise with temperature (mobility) flattens
* the PTAT current enough to keep the reference inside 0.7 to 1.3 uA over the corners.
* Its gate is PDB, so the reference follows VDD (0.84 uA at 2.4 V, 1.02 uA at 3.6 V, tt).
XSWITCH RM PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.25 l=20

* START-UP
* The pull-up chain conducts about 0.2 uA for as long as PD is low. XSENSE sinks it once
* NB is up, which holds SU near VSS and XINJECT off.
XPULL1 PULL1 PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL2 PULL2 PD PULL1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL3 PULL3 PD PULL2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL4 PULL4 PD PULL3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL5 PULL5 PD PULL4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL6 PULL6 PD PULL5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL7 PULL7 PD PULL6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL8 SU PD PULL7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XSENSE SU NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XINJECT PB SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XSTARTOFF SU PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1

* POWER-DOWN CLAMPS
XOFFNB NB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XOFFPB PB PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XOFFVCN VCN PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XOFFVCP VCP PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1

* OUTPUTS
XIOTA IOTA PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
XICMP ICMP PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
XIRET IRET PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8

* VCN REPLICA
XSRCN VCN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
XCASN1 VCN VCN RN VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 m=2 mult=2
XRN1 RN RN1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN3 RN2 RN3 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN4 RN3 RN4 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN5 RN4 RN5 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN6 RN5 RN6 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN7 RN6 RN7 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN8 RN7 RN8 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN9 RN8 RN9 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN10 RN9 RN10 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN11 RN10 RN11 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN12 RN11 RN12 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRN13 RN12 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18.5

* VCP REPLICA
XSINKP VCP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XCASP1 VCP VCP RP VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8 m=2 mult=2
XRP1 VDD RP1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP4 RP3 RP4 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP5 RP4 RP5 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP6 RP5 RP6 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP7 RP6 RP7 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP8 RP7 RP8 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP9 RP8 RP9 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP10 RP9 RP10 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP11 RP10 RP11 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP12 RP11 RP12 VSS sky130_fd_pr__res_high_po w=0.35 l=18.5
XRP13 RP12 RP VSS sky130_fd_pr__res_high_po w=0.35 l=18.5

.ends bias
