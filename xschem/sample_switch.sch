v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample switch} 0 -500 0 0 0.4 0.4 {}
T {main gate, kept small for low injection onto C1} 160 -420 0 0 0.2 0.2 {}
T {Each dummy is half the main width on the opposite clock,
so it absorbs the half of the channel charge dumped on its side.} 440 -420 0 0 0.2 0.2 {}
T {dummies, side A} 440 -370 0 0 0.2 0.2 {}
T {dummies, side B} 720 -370 0 0 0.2 0.2 {}
T {wire loads} 1000 -370 0 0 0.2 0.2 {}
C {iopin.sym} 20 -460 0 1 {name=p1 lab=A}
C {iopin.sym} 20 -430 0 1 {name=p2 lab=B}
C {iopin.sym} 20 -400 0 1 {name=p3 lab=CK}
C {iopin.sym} 20 -370 0 1 {name=p4 lab=CKB}
C {iopin.sym} 20 -340 0 1 {name=p5 lab=VDD}
C {iopin.sym} 20 -310 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=Mn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l1 lab=A}
C {lab_pin.sym} 180 -280 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 220 -250 0 1 {name=l3 lab=B}
C {lab_pin.sym} 220 -280 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=Mp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 -140 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 -140 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 -280 0 0 {name=Mdna L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -310 0 1 {name=l9 lab=A}
C {lab_pin.sym} 460 -280 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 500 -250 0 1 {name=l11 lab=A}
C {lab_pin.sym} 500 -280 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -140 0 0 {name=Mdpa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -110 0 1 {name=l13 lab=A}
C {lab_pin.sym} 460 -140 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 500 -170 0 1 {name=l15 lab=A}
C {lab_pin.sym} 500 -140 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -280 0 0 {name=Mdnb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -310 0 1 {name=l17 lab=B}
C {lab_pin.sym} 740 -280 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 780 -250 0 1 {name=l19 lab=B}
C {lab_pin.sym} 780 -280 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -140 0 0 {name=Mdpb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -110 0 1 {name=l21 lab=B}
C {lab_pin.sym} 740 -140 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 780 -170 0 1 {name=l23 lab=B}
C {lab_pin.sym} 780 -140 0 1 {name=l24 lab=VDD}
C {capa.sym} 1020 -280 0 0 {name=Cwa m=1 value=1f}
C {lab_pin.sym} 1020 -310 0 1 {name=l25 lab=A}
C {lab_pin.sym} 1020 -250 0 1 {name=l26 lab=VSS}
C {capa.sym} 1140 -280 0 0 {name=Cwb m=1 value=1f}
C {lab_pin.sym} 1140 -310 0 1 {name=l27 lab=B}
C {lab_pin.sym} 1140 -250 0 1 {name=l28 lab=VSS}
