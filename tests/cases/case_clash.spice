* two inverters whose output nets equal their input ports but for case
.subckt twobuf VDD VSS PHI1 PHI2
xa PHI1 VSS VSS VDD VDD nphi1 sky130_fd_sc_hd__inv_1
xb nphi1 VSS VSS VDD VDD phi1 sky130_fd_sc_hd__inv_1
xc PHI2 VSS VSS VDD VDD phi2_n sky130_fd_sc_hd__inv_1
xd phi2_n VSS VSS VDD VDD Phi2 sky130_fd_sc_hd__inv_1
.ends
.subckt other A B
* the same names in another scope are no clash
r1 A b 1k
.ends
.subckt third a c
r1 a c 1k
.ends
