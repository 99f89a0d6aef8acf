* PewPhasePixel channel top
.subckt pewphasepixel VDD VSS PD VREF PHI1I PHI2I PHI1Q PHI2Q OUTI OUTQ
+ CI4 CI3 CI2 CI1 CI0 CQ4 CQ3 CQ2 CQ1 CQ0 SELQ SWAP SAMPLE STROBE CMP

* front end
xpr VDD PD VSS photoreceptor
xamp VDD VSS PD VREF vamp vbn vbp vcn vcp vg amplifier
* amplifier output wiring to both samplers
cvamp vamp VSS 10f

* bias
xbias VDD VSS vbn vbp vcn vcp bias
xprb VDD VSS VREF vbn vg pseudo_res_bias

* LO drivers: each phase and its complement, both from kit inverters
xlo1ia PHI1I VSS VSS VDD VDD phi1ib sky130_fd_sc_hd__inv_1
xlo1ib phi1ib VSS VSS VDD VDD phi1i sky130_fd_sc_hd__inv_1
xlo2ia PHI2I VSS VSS VDD VDD phi2ib sky130_fd_sc_hd__inv_1
xlo2ib phi2ib VSS VSS VDD VDD phi2i sky130_fd_sc_hd__inv_1
xlo1qa PHI1Q VSS VSS VDD VDD phi1qb sky130_fd_sc_hd__inv_1
xlo1qb phi1qb VSS VSS VDD VDD phi1q sky130_fd_sc_hd__inv_1
xlo2qa PHI2Q VSS VSS VDD VDD phi2qb sky130_fd_sc_hd__inv_1
xlo2qb phi2qb VSS VSS VDD VDD phi2q sky130_fd_sc_hd__inv_1

* samplers and buffers
xcore VDD VSS vamp phi1i phi1ib phi2i phi2ib phi1q phi1qb phi2q phi2qb OUTI OUTQ
+ vbn vbp vcn vcp di4 di3 di2 di1 di0 dq4 dq3 dq2 dq1 dq0 demod_core

* trim code drivers
xcdi4a CI4 VSS VSS VDD VDD ci4b sky130_fd_sc_hd__inv_1
xcdi4b ci4b VSS VSS VDD VDD di4 sky130_fd_sc_hd__inv_1
xcdi3a CI3 VSS VSS VDD VDD ci3b sky130_fd_sc_hd__inv_1
xcdi3b ci3b VSS VSS VDD VDD di3 sky130_fd_sc_hd__inv_1
xcdi2a CI2 VSS VSS VDD VDD ci2b sky130_fd_sc_hd__inv_1
xcdi2b ci2b VSS VSS VDD VDD di2 sky130_fd_sc_hd__inv_1
xcdi1a CI1 VSS VSS VDD VDD ci1b sky130_fd_sc_hd__inv_1
xcdi1b ci1b VSS VSS VDD VDD di1 sky130_fd_sc_hd__inv_1
xcdi0a CI0 VSS VSS VDD VDD ci0b sky130_fd_sc_hd__inv_1
xcdi0b ci0b VSS VSS VDD VDD di0 sky130_fd_sc_hd__inv_1
xcdq4a CQ4 VSS VSS VDD VDD cq4b sky130_fd_sc_hd__inv_1
xcdq4b cq4b VSS VSS VDD VDD dq4 sky130_fd_sc_hd__inv_1
xcdq3a CQ3 VSS VSS VDD VDD cq3b sky130_fd_sc_hd__inv_1
xcdq3b cq3b VSS VSS VDD VDD dq3 sky130_fd_sc_hd__inv_1
xcdq2a CQ2 VSS VSS VDD VDD cq2b sky130_fd_sc_hd__inv_1
xcdq2b cq2b VSS VSS VDD VDD dq2 sky130_fd_sc_hd__inv_1
xcdq1a CQ1 VSS VSS VDD VDD cq1b sky130_fd_sc_hd__inv_1
xcdq1b cq1b VSS VSS VDD VDD dq1 sky130_fd_sc_hd__inv_1
xcdq0a CQ0 VSS VSS VDD VDD cq0b sky130_fd_sc_hd__inv_1
xcdq0b cq0b VSS VSS VDD VDD dq0 sky130_fd_sc_hd__inv_1

* trim path
xtsa SELQ VSS VSS VDD VDD selqb sky130_fd_sc_hd__inv_1
xtsb selqb VSS VSS VDD VDD selq sky130_fd_sc_hd__inv_1
xtwa SWAP VSS VSS VDD VDD swapb sky130_fd_sc_hd__inv_1
xtwb swapb VSS VSS VDD VDD swap sky130_fd_sc_hd__inv_1
xtma SAMPLE VSS VSS VDD VDD sampleb sky130_fd_sc_hd__inv_1
xtmb sampleb VSS VSS VDD VDD sample sky130_fd_sc_hd__inv_1
xtka STROBE VSS VSS VDD VDD strobeb sky130_fd_sc_hd__inv_1
xtkb strobeb VSS VSS VDD VDD strobe sky130_fd_sc_hd__inv_1
xmux VDD VSS OUTI OUTQ VREF selq swap sample cmpp cmpn trim_mux
xcmp VDD VSS cmpp cmpn strobe cmpout comparator
xtoa cmpout VSS VSS VDD VDD cmpb sky130_fd_sc_hd__inv_1
xtob cmpb VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_1
.ends
