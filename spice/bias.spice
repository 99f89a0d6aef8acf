* bias: weak-inversion beta multiplier with cascode bias outputs
.subckt bias VDD VSS VBN VBP VCN VCP

* core mirror, unit pfets so the diode gate is VBP itself
xmp1 ngate VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core nfets, W/L 10 keeps them in weak inversion at 0.5 uA
xmn1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ratio 8 sets UT ln 8 across the resistor
xmn2 VBP ngate source VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcore source VSS VSS sky130_fd_pr__res_high_po_0p35 l=154

* VBN reference
xmp3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCN replica
* The replica cascode sits on a resistor ratioed to the core one, so the unit device
* under a real cascode gets a PTAT Vds of about 175 mV that tracks no resistor corner.
xmp4 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 VCN VCN ncascode VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcn ncascode VSS VSS sky130_fd_pr__res_high_po_0p35 l=390

* VCP replica
xrcp VDD pcascode VSS sky130_fd_pr__res_high_po_0p35 l=390
xmp5 VCP VCP pcascode VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The kick node is charged by the supply ramp through the capacitor, and the running core
* discharges it, so nothing flows once the loop is up. Restart needs a supply ramp.
xcstart VDD kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmstart VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdischarge kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwngate ngate VSS 5f
cwsource source VSS 5f
cwkick kick VSS 2f
cwvbp VBP VSS 10f
cwvbn VBN VSS 10f
cwvcn VCN VSS 10f
cwvcp VCP VSS 10f
cwncascode ncascode VSS 3f
cwpcascode pcascode VSS 3f
.ends
