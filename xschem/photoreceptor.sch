v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {log photoreceptor} 0 -460 0 0 0.4 0.4 {}
T {10/1 keeps both devices in weak inversion up to 500 nA} 280 -320 0 0 0.2 0.2 {}
T {each device in its own p-well, bulk at its source} 280 -290 0 0 0.2 0.2 {}
T {wire load} 400 -140 0 0 0.2 0.2 {}
C {iopin.sym} 20 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 20 -370 0 1 {name=p2 lab=PD}
C {iopin.sym} 20 -340 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=M2 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 180 -180 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 220 -150 0 1 {name=l7 lab=PD}
C {lab_pin.sym} 220 -180 0 1 {name=l8 lab=PD}
C {capa.sym} 400 -200 0 0 {name=Cwmid m=1 value=2f}
C {lab_pin.sym} 400 -230 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 400 -170 0 1 {name=l10 lab=VSS}
