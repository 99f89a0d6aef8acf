* n-well to substrate junction, called like the kit's other diodes
* The combined models leave this junction out, so the kit's ngspice model (the variant without
* series resistance, which is negligible at fA) is included beside this file
* and wrapped here with its corner scale factors at their typical value.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c mult=1 area=1 perim=1
djunction a c sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area={area} pj={perim}
.ends
