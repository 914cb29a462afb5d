.subckt potentiostat_core VIN RE CE IOUT RM ENP ENN PD VDD VSS
Xota RE VIN OTAO ENP PD IOTA VDD VSS ota
Xbias PD IOTA ICMP VCN VCP VDD VSS bias
Xswitch OTAO ENP ENN GN GP VDD VSS gate_switch
Xpos GN VCN CE COPY VSS path_pos
Xneg GP VCP CE IOUT VDD path_neg
Xret COPY IOUT ICMP VDD VSS return_mirror
Xrm RM VSS rm
.ends potentiostat_core
