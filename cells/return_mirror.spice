.subckt return_mirror IN OUT IB VDD VSS

* MIRROR DEVICES
* Each device is six 10/20 um PMOS in series, a 10/120 um device in all.
XMA1 sa1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMA2 sa2 IN sa1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMA3 sa3 IN sa2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMA4 sa4 IN sa3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMA5 sa5 IN sa4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMA6 XA IN sa5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMB1 sb1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMB2 sb2 IN sb1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMB3 sb3 IN sb2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMB4 sb4 IN sb3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMB5 sb5 IN sb4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMB6 XB IN sb5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20

* CASCODES
XCA IN VCR XA VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
XCB OUT VCR XB VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4

* CASCODE BIAS
* A 1/16 um diode puts VCR low enough that the mirror devices keep about 0.8 V of
* V_sd, which their low W/L needs.
XNB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XNS VCR IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XPB VCR VCR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16

.ends return_mirror
