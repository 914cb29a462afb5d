* potentiostat: the unified potentiostat block
.subckt potentiostat VDD VSS VIN VCM RE CE IOUT RM POL MODE1 MODE0 CLK RSTN

* CONTROL
* POL is the positive-path enable itself.
Xlogic CMP MODE1 MODE0 CLK RSTN READY POL ENN PD VDD VSS mode_logic
Xcmp VIN VCM ICMP PD CMP READY VDD VSS comparator
Xbias PD IOTA ICMP IRET VCN VCP VDD VSS bias

* LOOP
Xota RE VIN OTAO POL PD IOTA VDD VSS ota
Xswitch OTAO POL ENN GN GP VDD VSS gate_switch
Xpos GN VCN CE COPY VSS path_pos
Xneg GP VCP CE IOUT VDD path_neg

* CURRENT COPY
Xret COPY IOUT IRET VDD VSS return_mirror
Xrm RM VSS rm

.ends potentiostat
