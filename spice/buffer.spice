* buffer: two-stage Miller follower with offset trim
.subckt buffer VDD VSS INP OUT VBN VBP VCN VCP D4 D3 D2 D1 D0

* tail, two units (1 uA)
xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, lvt for headroom at VREF, 60 um2 each for the 2 mV offset budget
xina n1 OUT tail VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xinb n2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* mirror load, long and narrow so its gm and offset stay below the pair's
xmd n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmo n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage, five units (2.5 uA), wide driver in weak inversion for gm into 2 pF
xload OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv OUT n2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation, Miller cap with nulling resistor near (1 + CL/Cc) / gm2
xrz n2 nz VSS sky130_fd_pr__res_high_po_0p35 l=40
xcc nz OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* trim
xdac VDD VSS VBN VBP D4 D3 D2 D1 D0 n1 n2 offset_dac

* wire load
ctail tail VSS 5f
cn1 n1 VSS 5f
cn2 n2 VSS 5f
cnz nz VSS 2f
cout OUT VSS 10f
.ends
