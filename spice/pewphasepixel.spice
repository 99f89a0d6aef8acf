* PewPhasePixel channel top
.subckt pewphasepixel VDD VSS PD VREF PHI1I PHI2I PHI1Q PHI2Q OUTI OUTQ
+ CI4 CI3 CI2 CI1 CI0 CQ4 CQ3 CQ2 CQ1 CQ0 SELQ SWAP SAMPLE STROBE CMP TRIM_RST_N

* front end
xpr VDD PD VSS photoreceptor
xamp VDD VSS PD VREF vamp vbn vbp vcn vcp vpr amplifier
* amplifier output wiring to both samplers
cvamp vamp VSS 10f

* bias
xbias VDD VSS vbn vbp vcn vcp bias
xprb VDD VSS vbn vpr pseudo_res_bias

* LO drivers: each phase and its complement, both from kit inverters
* The complement is taken after the phase, from a third inverter, so each switch's nfet opens
* before its dummies turn on. Taken from the first inverter it led by one gate delay, and the
* early dummies left 0.13 mV on C2 every cycle, which C2 built up to about +4 mV at tt.
xlo1ia PHI1I VSS VSS VDD VDD lo1i_n sky130_fd_sc_hd__inv_1
xlo1ib lo1i_n VSS VSS VDD VDD lo1i sky130_fd_sc_hd__inv_1
xlo1ic lo1i VSS VSS VDD VDD lo1i_late sky130_fd_sc_hd__inv_1
xlo2ia PHI2I VSS VSS VDD VDD lo2i_n sky130_fd_sc_hd__inv_1
xlo2ib lo2i_n VSS VSS VDD VDD lo2i sky130_fd_sc_hd__inv_1
xlo2ic lo2i VSS VSS VDD VDD lo2i_late sky130_fd_sc_hd__inv_1
xlo1qa PHI1Q VSS VSS VDD VDD lo1q_n sky130_fd_sc_hd__inv_1
xlo1qb lo1q_n VSS VSS VDD VDD lo1q sky130_fd_sc_hd__inv_1
xlo1qc lo1q VSS VSS VDD VDD lo1q_late sky130_fd_sc_hd__inv_1
xlo2qa PHI2Q VSS VSS VDD VDD lo2q_n sky130_fd_sc_hd__inv_1
xlo2qb lo2q_n VSS VSS VDD VDD lo2q sky130_fd_sc_hd__inv_1
xlo2qc lo2q VSS VSS VDD VDD lo2q_late sky130_fd_sc_hd__inv_1

* samplers and buffers
xcore VDD VSS vamp lo1i lo1i_late lo2i lo2i_late lo1q lo1q_late lo2q lo2q_late OUTI OUTQ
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
xtsa SELQ VSS VSS VDD VDD mux_selq_n sky130_fd_sc_hd__inv_1
xtsb mux_selq_n VSS VSS VDD VDD mux_selq sky130_fd_sc_hd__inv_1
xtwa SWAP VSS VSS VDD VDD mux_swap_n sky130_fd_sc_hd__inv_1
xtwb mux_swap_n VSS VSS VDD VDD mux_swap sky130_fd_sc_hd__inv_1
xtma SAMPLE VSS VSS VDD VDD mux_sample_n sky130_fd_sc_hd__inv_1
xtmb mux_sample_n VSS VSS VDD VDD mux_sample sky130_fd_sc_hd__inv_1
xtka STROBE VSS VSS VDD VDD cmp_strobe_n sky130_fd_sc_hd__inv_1
xtkb cmp_strobe_n VSS VSS VDD VDD cmp_strobe sky130_fd_sc_hd__inv_1
xmux VDD VSS OUTI OUTQ VREF mux_selq mux_swap mux_sample cmpp cmpn trim_mux
xtra TRIM_RST_N VSS VSS VDD VDD cmp_reset sky130_fd_sc_hd__inv_1
xtrb cmp_reset VSS VSS VDD VDD cmp_reset_n sky130_fd_sc_hd__inv_1
xcmp VDD VSS cmpp cmpn cmp_strobe cmpout cmp_reset_n comparator
xtoa cmpout VSS VSS VDD VDD cmpb sky130_fd_sc_hd__inv_1
xtob cmpb VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_1
.ends
