* photoreceptor: two stacked diode-connected nfets, each in its own p-well
.subckt photoreceptor VDD PD VSS
* 10/1 keeps both devices in weak inversion up to 500 nA
xm1 VDD VDD mid mid sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 mid mid PD PD sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire load
cmid mid VSS 2f
.ends
