* comparator: pfet-input StrongARM latch with SR output latch
.subckt comparator VDD VSS INP INN CLK OUT

* strobe polarity
xinvclk CLK VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_1

* clocked tail, on while CLK is high
* Long and narrow, so it limits the current while the resets are still turning off.
xmtail tail clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* lvt for headroom at VREF with 1.62 V at 0 C, 120 um2 each for about 1.4 mV of offset sigma
xminp dp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xminn dn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled latch, no minimum-size device on the latch nodes
xmlatchpp outn outp dp VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlatchpn outp outn dn VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlatchnp outn outp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatchnn outp outn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to ground while CLK is low
* W/L 1/0.5 rather than minimum size, because their threshold spread while they turn off
* sets most of the offset.
xmresetdp dp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetdn dn clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetop outp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmreseton outn clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch holds the decision through reset
* Inverters sit between the latch and the SR gates because a gate input's capacitance
* depends on its partner input, which gave 2.5 mV of offset from the held state.
xinvoutp outp VSS VSS VDD VDD outpb sky130_fd_sc_hd__inv_1
xinvoutn outn VSS VSS VDD VDD outnb sky130_fd_sc_hd__inv_1
xnandout outpb held VSS VSS VDD VDD OUT sky130_fd_sc_hd__nand2_1
xnandheld outnb OUT VSS VSS VDD VDD held sky130_fd_sc_hd__nand2_1

* estimated wire loads
cwtail tail VSS 5f
cwdp dp VSS 3f
cwdn dn VSS 3f
cwoutp outp VSS 3f
cwoutn outn VSS 3f
cwclkb clkb VSS 3f
cwheld held VSS 2f
cwoutpb outpb VSS 2f
cwoutnb outnb VSS 2f
.ends
