* pseudo_res: two series pfet_01v8 in one n-well, the well tied to the middle node
.subckt pseudo_res A B VG
xa A VG middle middle sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb B VG middle middle sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
