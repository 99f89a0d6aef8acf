v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pA reference for the pseudo-resistor's replica} 0 -700 0 0 0.4 0.4 {}
T {a long narrow device on VBN and wide p diodes bring one bias unit down to a few pA} 0 -640 0 0 0.2 0.2 {}
T {Long devices are 20/0.5 (the kit's 20/0.42 bins have a negative Pclm at ss). 14 p diodes rather than 10 were} 0 -620 0 0 0.2 0.2 {}
T {to hold the current, as (0.5/0.42) squared times 10/14 is 1.01, but narrow devices at pA do not scale with W:} 0 -600 0 0 0.2 0.2 {}
T {the high-pass corner went from 67 to 48 Hz at tt (38 at ss, 68 at ff), inside 2 to 200 Hz.} 0 -580 0 0 0.2 0.2 {}
T {eight reference diodes, so one copy of the same device in the pseudo-resistor sinks an eighth;} 0 -200 0 0 0.2 0.2 {}
T {identical devices set the ratio, because unlike devices at pA are off by several times} 0 -180 0 0 0.2 0.2 {}
T {wire loads} 1100 -560 0 0 0.2 0.2 {}
C {iopin.sym} 20 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} 20 -570 0 1 {name=p2 lab=VSS}
C {iopin.sym} 20 -540 0 1 {name=p3 lab=VBN}
C {iopin.sym} 20 -510 0 1 {name=p4 lab=VPR}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=Mdivide L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=pdiode}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=Mpdiode L=1 W=20 nf=1 mult=14 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -480 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -450 0 0 {name=l6 lab=pdiode}
C {lab_pin.sym} 220 -420 0 1 {name=l7 lab=pdiode}
C {lab_pin.sym} 220 -450 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 0 {name=Msinkfeed L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -450 0 0 {name=l10 lab=pdiode}
C {lab_pin.sym} 420 -420 0 1 {name=l11 lab=VPR}
C {lab_pin.sym} 420 -450 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=Mndiode0 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=VPR}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=VPR}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 490 -300 0 0 {name=Mndiode1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 510 -330 0 1 {name=l17 lab=VPR}
C {lab_pin.sym} 470 -300 0 0 {name=l18 lab=VPR}
C {lab_pin.sym} 510 -270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 510 -300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -300 0 0 {name=Mndiode2 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l21 lab=VPR}
C {lab_pin.sym} 560 -300 0 0 {name=l22 lab=VPR}
C {lab_pin.sym} 600 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 600 -300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 670 -300 0 0 {name=Mndiode3 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 690 -330 0 1 {name=l25 lab=VPR}
C {lab_pin.sym} 650 -300 0 0 {name=l26 lab=VPR}
C {lab_pin.sym} 690 -270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 690 -300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -300 0 0 {name=Mndiode4 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 1 {name=l29 lab=VPR}
C {lab_pin.sym} 740 -300 0 0 {name=l30 lab=VPR}
C {lab_pin.sym} 780 -270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 780 -300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=Mndiode5 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l33 lab=VPR}
C {lab_pin.sym} 830 -300 0 0 {name=l34 lab=VPR}
C {lab_pin.sym} 870 -270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 870 -300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=Mndiode6 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l37 lab=VPR}
C {lab_pin.sym} 920 -300 0 0 {name=l38 lab=VPR}
C {lab_pin.sym} 960 -270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 960 -300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -300 0 0 {name=Mndiode7 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 -330 0 1 {name=l41 lab=VPR}
C {lab_pin.sym} 1010 -300 0 0 {name=l42 lab=VPR}
C {lab_pin.sym} 1050 -270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1050 -300 0 1 {name=l44 lab=VSS}
C {capa.sym} 1120 -480 0 0 {name=Cwpdiode m=1 value=2f}
C {lab_pin.sym} 1120 -510 0 1 {name=l45 lab=pdiode}
C {lab_pin.sym} 1120 -450 0 1 {name=l46 lab=VSS}
C {capa.sym} 1220 -480 0 0 {name=Cwvpr m=1 value=5f}
C {lab_pin.sym} 1220 -510 0 1 {name=l47 lab=VPR}
C {lab_pin.sym} 1220 -450 0 1 {name=l48 lab=VSS}
