.subckt comparator VIN VCM IB PD CMP READY VDD VSS

* BIAS MIRROR
XBIAS1 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=2 mult=2
XTAIL TAIL IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8

* INPUT PAIR
XA1 FIRST VIN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1.15 m=16 mult=16
XB1 DIODE VCM TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1.15 m=16 mult=16

* LOAD
XLOADD DIODE DIODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20
XLOADO FIRST DIODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20

* HYSTERESIS
* The stack sinks about 1/36 of the tail current. It is taken from DIODE while CMP is
* high and from FIRST while CMP is low, so VIN must pass VCM by I/g_m of one input
* device before CMP changes.
XHYST1 HYST IB HYST1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18
XHYST2 HYST1 IB HYST2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18
XHYST3 HYST2 IB HYST3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18
XHYST4 HYST3 IB HYST4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18
XHYST5 HYST4 IB HYST5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18
XHYST6 HYST5 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=18
XSTEERD DIODE CMP HYST VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XSTEERF FIRST SECOND HYST VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1

* SECOND STAGE
XSTAGE SECOND FIRST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5
XSINK1 SECOND IB SINK1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
XSINK2 SINK1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8

* OUTPUT
XOUTP CMP SECOND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XOUTN CMP SECOND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* READY
* A copy of a quarter of IB pulls SENSE down against the 0.1 uA of the PMOS chain. The
* gate capacitor holds READY back by about 4 us after release, because CMP can be
* wrong for up to 1.2 us while the load's gate falls from VDD.
XCOPY1 SENSE IB COPY1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
XCOPY2 COPY1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
XPULL1 PULL1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL2 PULL2 VSS PULL1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL3 PULL3 VSS PULL2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL4 PULL4 VSS PULL3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL5 PULL5 VSS PULL4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL6 PULL6 VSS PULL5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL7 PULL7 VSS PULL6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL8 PULL8 VSS PULL7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL9 PULL9 VSS PULL8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL10 PULL10 VSS PULL9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL11 PULL11 VSS PULL10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL12 PULL12 VSS PULL11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL13 PULL13 VSS PULL12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL14 PULL14 VSS PULL13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL15 PULL15 VSS PULL14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XPULL16 SENSE VSS PULL15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XDELAY VSS SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XREADYP READY SENSE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XREADYN READY SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* POWER-DOWN
* CMP rests high and READY low.
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XOFFIB IB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XOFFFIRST FIRST PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XOFFSECOND SECOND PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1

.ends comparator
