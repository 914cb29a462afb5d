* ota, written by cells/ota.py

.subckt ota_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends ota_inv

.subckt ota_nor2 A B Y VDD VSS
XPA M A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XPB Y B M VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XNA Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XNB Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends ota_nor2

.subckt ota INP INN OUT POL PD IBIAS VDD VSS

* ENABLES
XL1 PD PDB VDD VSS ota_inv
XL2 POL POLB VDD VSS ota_inv
XL3 POLB PD ENP VDD VSS ota_nor2
XL4 POL PD ENN VDD VSS ota_nor2
XL5 ENP ENPB VDD VSS ota_inv
XL6 ENN ENNB VDD VSS ota_inv

* INPUT DIODE AND PMOS BIAS
XBN1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XBM1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 m=2 mult=2
XBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 m=2 mult=2

* CASCODE GATES
XVNS1 VCN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XVND1 VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8
XVPS1 VCP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XVPD1 VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8

* STEERED GATE LINES
XMS1 PTG ENPB VBP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMS2 PTG ENP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMS3 PXG ENNB VBP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMS4 PXG ENN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMS5 NTG ENN IBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMS6 NTG ENNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* POWER-DOWN CLAMPS
* IBIAS may keep sourcing in power-down. XMD1 sinks it and holds every NMOS gate low.
XMD1 IBIAS PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMD2 VBP PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMD3 Z1 PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* TAILS
XTP1 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 m=28 mult=28
XTN1 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 m=28 mult=28

* PMOS PAIR
XPA1 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 m=10 mult=10
XPB1 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 m=10 mult=10

* NMOS PAIR
XNA1 Y1 INP TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15 m=4 mult=4
XNB1 Y2 INN TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15 m=4 mult=4

* TOP SOURCES
* XTX carry the NMOS pair's current and are on only while that pair is.
XTB11 Y1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 m=6 mult=6
XTX11 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 m=14 mult=14
XTB21 Y2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 m=6 mult=6
XTX21 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 m=14 mult=14

* CASCODES
* PMOS cascodes stay at L = 4 um. At L = 2 um the ss model gives them 6 % substrate
* current at -40 C, which shunts OUT.
XCP11 Z1 VCP Y1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 m=6 mult=6
XCP21 OUT VCP Y2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 m=6 mult=6
XCN11 Z1 VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=6 mult=6
XCN21 OUT VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=6 mult=6

* FOLDING MIRROR
XF11 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 m=8 mult=8
XF21 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 m=8 mult=8

* GAIN RETURN
* OUT returns to REFP or REFN through XR and one steering switch, which sets the gain.
* The switch channel is part of that resistance on purpose. It rises with temperature
* and offsets the falling g_m of the input pairs, so its length is a gain setting.
XR1 OUT RM_1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR2 RM_1 RM_2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR3 RM_2 RM_3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR4 RM_3 RM_4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR5 RM_4 RM_5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR6 RM_5 RM_6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR7 RM_6 RX VSS sky130_fd_pr__res_high_po w=0.35 l=100
XSN1 RX ENP SNM_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12
XSN2 SNM_1 ENP REFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12
XSP1 RX ENNB REFN VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=7

* REFERENCES
XRPS1 REFP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 m=2 mult=2
XRPD1 REFP REFP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=2 mult=2
* The drop on XRL lifts REFN above the diode voltage, toward the middle of the
* PMOS gate range.
XRNS1 RNG NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 m=2 mult=2
XRND1 REFN RNG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=2 mult=2
XRL1 REFN RNG VSS sky130_fd_pr__res_high_po w=0.35 l=100

.ends ota
