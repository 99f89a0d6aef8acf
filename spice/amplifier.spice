* amplifier: capacitive-feedback gain of 50 around ota_fc
.subckt amplifier VDD VSS IN VREF OUT VBN VBP VCN VCP VPR
xota VDD VSS VREF virtual OUT VBN VBP VCN VCP ota_fc
xnetwork VDD VSS IN virtual OUT VREF VBP VPR amp_feedback
.ends

* feedback network on its own, so the loop bench can break the loop at the OTA output
.subckt amp_feedback VDD VSS IN VIRTUAL OUT VREF VBP VPR

* input capacitor, 78 units, 50 times Cf plus the element's balance capacitors in series
xcin0 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin1 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin2 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin3 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin4 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin5 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin6 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin7 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin8 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin9 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin10 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin11 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin12 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin13 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin14 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin15 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin16 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin17 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin18 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin19 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin20 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin21 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin22 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin23 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin24 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin25 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin26 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin27 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin28 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin29 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin30 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin31 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin32 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin33 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin34 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin35 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin36 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin37 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin38 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin39 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin40 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin41 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin42 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin43 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin44 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin45 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin46 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin47 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin48 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin49 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin50 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin51 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin52 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin53 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin54 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin55 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin56 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin57 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin58 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin59 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin60 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin61 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin62 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin63 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin64 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin65 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin66 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin67 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin68 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin69 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin70 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin71 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin72 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin73 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin74 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin75 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin76 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcin77 IN VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* feedback capacitor and pseudo-resistor
xcf OUT VIRTUAL sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xpseudo VIRTUAL OUT VDD VSS VREF VBP VPR pseudo_res

* wire loads
* the Cin bottom plates add about 10% of Cin to IN
cin_plate IN VSS 30f
cvirtual VIRTUAL VSS 5f
cout_plate OUT VSS 3f
.ends
