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
XBM1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XBM2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XBP1 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XBP2 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3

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
XTP1 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP2 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP3 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP4 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP5 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP6 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP7 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP8 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP9 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP10 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP11 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP12 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP13 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP14 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP15 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP16 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP17 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP18 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP19 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP20 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP21 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP22 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP23 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP24 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP25 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP26 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP27 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTP28 TP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTN1 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN2 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN3 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN4 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN5 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN6 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN7 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN8 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN9 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN10 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN11 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN12 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN13 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN14 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN15 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN16 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN17 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN18 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN19 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN20 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN21 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN22 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN23 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN24 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN25 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN26 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN27 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XTN28 TN NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6

* PMOS PAIR
XPA1 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA2 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA3 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA4 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA5 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA6 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA7 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA8 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA9 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPA10 X1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB1 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB2 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB3 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB4 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB5 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB6 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB7 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB8 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB9 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1
XPB10 X2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1

* NMOS PAIR
XNA1 Y1 INP TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XNA2 Y1 INP TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XNA3 Y1 INP TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XNA4 Y1 INP TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XNB1 Y2 INN TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XNB2 Y2 INN TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XNB3 Y2 INN TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15
XNB4 Y2 INN TN VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.15

* TOP SOURCES
* XTX carry the NMOS pair's current and are on only while that pair is.
XTB11 Y1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB12 Y1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB13 Y1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB14 Y1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB15 Y1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB16 Y1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX11 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX12 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX13 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX14 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX15 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX16 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX17 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX18 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX19 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX110 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX111 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX112 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX113 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX114 Y1 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB21 Y2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB22 Y2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB23 Y2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB24 Y2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB25 Y2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTB26 Y2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX21 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX22 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX23 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX24 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX25 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX26 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX27 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX28 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX29 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX210 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX211 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX212 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX213 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XTX214 Y2 PXG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3

* CASCODES
* PMOS cascodes stay at L = 4 um. At L = 2 um the ss model gives them 6 % substrate
* current at -40 C, which shunts OUT.
XCP11 Z1 VCP Y1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP12 Z1 VCP Y1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP13 Z1 VCP Y1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP14 Z1 VCP Y1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP15 Z1 VCP Y1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP16 Z1 VCP Y1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP21 OUT VCP Y2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP22 OUT VCP Y2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP23 OUT VCP Y2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP24 OUT VCP Y2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP25 OUT VCP Y2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCP26 OUT VCP Y2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4
XCN11 Z1 VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN12 Z1 VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN13 Z1 VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN14 Z1 VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN15 Z1 VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN16 Z1 VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN21 OUT VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN22 OUT VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN23 OUT VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN24 OUT VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN25 OUT VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XCN26 OUT VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2

* FOLDING MIRROR
XF11 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF12 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF13 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF14 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF15 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF16 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF17 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF18 X1 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF21 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF22 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF23 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF24 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF25 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF26 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF27 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3
XF28 X2 Z1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3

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
XRPS1 REFP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XRPS2 REFP PTG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3
XRPD1 REFP REFP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XRPD2 REFP REFP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
* The drop on XRL lifts REFN above the diode voltage, toward the middle of the
* PMOS gate range.
XRNS1 RNG NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XRNS2 RNG NTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6
XRND1 REFN RNG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
XRND2 REFN RNG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
XRL1 REFN RNG VSS sky130_fd_pr__res_high_po w=0.35 l=100

.ends ota
