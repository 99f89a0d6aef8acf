* amplifier of the project, ota of the netlist
.subckt amplifier VDD VSS IN OUT
xota VDD VSS IN OUT ota_fc
.ends
.subckt ota_fc VDD VSS INP OUT
r1 INP OUT 1k
.ends
