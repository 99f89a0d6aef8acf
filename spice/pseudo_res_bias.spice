* pseudo_res_bias: replica that holds the pseudo-resistor's gate a subthreshold Vsg below VREF
.subckt pseudo_res_bias VDD VSS VREF VBN VG

* current divider
* a long narrow device on VBN and wide p diodes bring one bias unit down to a few pA
xdivide pdiode VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdiode pdiode pdiode VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkfeed ndiode pdiode VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndiode ndiode ndiode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica current and its double for the VREF copy
* identical copies set both ratios, because a ratio of unlike devices at pA is off by several times
xsink VG ndiode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkcopy pmirror ndiode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpmirror pmirror pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsource shift pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VREF copy
* the follower and the diode below it carry equal currents at equal size, so copy
* lands on VREF while VREF itself sees only a gate
xfollow VSS VREF shift shift sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel copy copy shift shift sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica
* 100 copies of one pseudo-resistor device, so each device sees 1% of the replica current
xreplica VG VG copy copy sky130_fd_pr__pfet_01v8 w=1 l=1 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cpdiode pdiode VSS 2f
cndiode ndiode VSS 1f
cpmirror pmirror VSS 1f
cshift shift VSS 1f
ccopy copy VSS 1f
cvg VG VSS 5f
.ends
