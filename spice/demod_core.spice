* demodulator core: C1/C2 samplers and output buffers for I and Q
* Drawn by layout/demod_core.tcl; its wiring comes from the extraction, so no wire loads here.
.subckt demod_core VDD VSS VAMP PHI1I PHI1IB PHI2I PHI2IB PHI1Q PHI1QB PHI2Q PHI2QB OUTI OUTQ
+ VBN VBP VCN VCP DI4 DI3 DI2 DI1 DI0 DQ4 DQ3 DQ2 DQ1 DQ0

* i channel sampler
xs1i VAMP c1i PHI1I PHI1IB VDD VSS sample_switch
xs2i c1i c2i PHI2I PHI2IB VDD VSS sample_switch
* C1: one 4 x 4 um unit, about 34 fF
xc1i c1i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* C2: 32 units; with the drawn wiring a is about 1/25, 5% in about 73 cycles
xc2i0 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i1 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i2 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i3 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i4 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i5 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i6 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i7 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i8 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i9 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i10 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i11 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i12 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i13 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i14 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i15 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i16 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i17 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i18 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i19 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i20 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i21 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i22 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i23 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i24 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i25 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i26 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i27 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i28 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i29 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i30 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2i31 c2i VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xbufi VDD VSS c2i OUTI VBN VBP VCN VCP DI4 DI3 DI2 DI1 DI0 buffer

* q channel sampler
xs1q VAMP c1q PHI1Q PHI1QB VDD VSS sample_switch
xs2q c1q c2q PHI2Q PHI2QB VDD VSS sample_switch
* C1: one 4 x 4 um unit, about 34 fF
xc1q c1q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* C2: 32 units; with the drawn wiring a is about 1/25, 5% in about 73 cycles
xc2q0 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q1 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q2 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q3 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q4 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q5 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q6 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q7 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q8 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q9 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q10 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q11 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q12 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q13 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q14 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q15 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q16 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q17 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q18 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q19 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q20 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q21 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q22 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q23 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q24 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q25 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q26 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q27 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q28 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q29 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q30 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2q31 c2q VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xbufq VDD VSS c2q OUTQ VBN VBP VCN VCP DQ4 DQ3 DQ2 DQ1 DQ0 buffer
.ends
