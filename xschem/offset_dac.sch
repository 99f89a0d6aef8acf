v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5-bit offset-binary current DAC into the buffer's mirror legs, code 16 is zero offset} -1200 -900 0 0 0.4 0.4 {}
T {reference: a quarter unit from VBN (2/8 against the
bias cell's 2/2) into ten diode units of 2/2} -1000 -780 0 0 0.2 0.2 {}
T {A cell of 2/8 carries 1/160 of a bias unit. The ratio was set by simulation for
1 LSB of 1.0 mV at ss, 0 C, because the buffer pair runs in moderate inversion.} 820 -640 0 0 0.2 0.2 {}
T {one instance for each unit cell and diode unit, so that each draws its own
mismatch (copies made with m share one draw and spoil the 15/16 carry)} 1600 -450 0 0 0.2 0.2 {}
T {bit 4, 16 cells} 1600 -400 0 0 0.2 0.2 {}
T {bit 3, 8 cells} 460 -250 0 0 0.2 0.2 {}
T {bits 2, 1 and 0} -660 -40 0 0 0.2 0.2 {}
T {fixed cell, always into OUTN,
so code 16 gives equal legs} 600 -130 0 0 0.2 0.2 {}
T {bit inverters} 660 120 0 0 0.2 0.2 {}
T {steering pairs 1/0.5, a set bit feeds OUTP} 800 400 0 0 0.2 0.2 {}
T {estimated wire loads} -660 520 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -770 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -740 0 0 {name=p3 lab=VBN}
C {iopin.sym} -1200 -710 0 0 {name=p4 lab=VBP}
C {iopin.sym} -1200 -680 0 0 {name=p5 lab=D4}
C {iopin.sym} -1200 -650 0 0 {name=p6 lab=D3}
C {iopin.sym} -1200 -620 0 0 {name=p7 lab=D2}
C {iopin.sym} -1200 -590 0 0 {name=p8 lab=D1}
C {iopin.sym} -1200 -560 0 0 {name=p9 lab=D0}
C {iopin.sym} -1200 -530 0 0 {name=p10 lab=OUTP}
C {iopin.sym} -1200 -500 0 0 {name=p11 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} -900 -600 0 0 {name=Mref L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -600 0 0 {name=lref_g lab=VBN}
C {lab_pin.sym} -880 -630 0 1 {name=lref_d lab=pbias}
C {lab_pin.sym} -880 -600 0 1 {name=lref_b lab=VSS}
C {lab_pin.sym} -880 -570 0 1 {name=lref_s lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=Mdiode1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -600 0 0 {name=ldiode1_g lab=pbias}
C {lab_pin.sym} -580 -630 0 1 {name=ldiode1_s lab=VDD}
C {lab_pin.sym} -580 -600 0 1 {name=ldiode1_b lab=VDD}
C {lab_pin.sym} -580 -570 0 1 {name=ldiode1_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} -460 -600 0 0 {name=Mdiode2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -600 0 0 {name=ldiode2_g lab=pbias}
C {lab_pin.sym} -440 -630 0 1 {name=ldiode2_s lab=VDD}
C {lab_pin.sym} -440 -600 0 1 {name=ldiode2_b lab=VDD}
C {lab_pin.sym} -440 -570 0 1 {name=ldiode2_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} -320 -600 0 0 {name=Mdiode3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -600 0 0 {name=ldiode3_g lab=pbias}
C {lab_pin.sym} -300 -630 0 1 {name=ldiode3_s lab=VDD}
C {lab_pin.sym} -300 -600 0 1 {name=ldiode3_b lab=VDD}
C {lab_pin.sym} -300 -570 0 1 {name=ldiode3_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} -180 -600 0 0 {name=Mdiode4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -600 0 0 {name=ldiode4_g lab=pbias}
C {lab_pin.sym} -160 -630 0 1 {name=ldiode4_s lab=VDD}
C {lab_pin.sym} -160 -600 0 1 {name=ldiode4_b lab=VDD}
C {lab_pin.sym} -160 -570 0 1 {name=ldiode4_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} -40 -600 0 0 {name=Mdiode5 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -600 0 0 {name=ldiode5_g lab=pbias}
C {lab_pin.sym} -20 -630 0 1 {name=ldiode5_s lab=VDD}
C {lab_pin.sym} -20 -600 0 1 {name=ldiode5_b lab=VDD}
C {lab_pin.sym} -20 -570 0 1 {name=ldiode5_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=Mdiode6 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -600 0 0 {name=ldiode6_g lab=pbias}
C {lab_pin.sym} 120 -630 0 1 {name=ldiode6_s lab=VDD}
C {lab_pin.sym} 120 -600 0 1 {name=ldiode6_b lab=VDD}
C {lab_pin.sym} 120 -570 0 1 {name=ldiode6_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 240 -600 0 0 {name=Mdiode7 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -600 0 0 {name=ldiode7_g lab=pbias}
C {lab_pin.sym} 260 -630 0 1 {name=ldiode7_s lab=VDD}
C {lab_pin.sym} 260 -600 0 1 {name=ldiode7_b lab=VDD}
C {lab_pin.sym} 260 -570 0 1 {name=ldiode7_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 380 -600 0 0 {name=Mdiode8 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -600 0 0 {name=ldiode8_g lab=pbias}
C {lab_pin.sym} 400 -630 0 1 {name=ldiode8_s lab=VDD}
C {lab_pin.sym} 400 -600 0 1 {name=ldiode8_b lab=VDD}
C {lab_pin.sym} 400 -570 0 1 {name=ldiode8_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 520 -600 0 0 {name=Mdiode9 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -600 0 0 {name=ldiode9_g lab=pbias}
C {lab_pin.sym} 540 -630 0 1 {name=ldiode9_s lab=VDD}
C {lab_pin.sym} 540 -600 0 1 {name=ldiode9_b lab=VDD}
C {lab_pin.sym} 540 -570 0 1 {name=ldiode9_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 660 -600 0 0 {name=Mdiode10 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -600 0 0 {name=ldiode10_g lab=pbias}
C {lab_pin.sym} 680 -630 0 1 {name=ldiode10_s lab=VDD}
C {lab_pin.sym} 680 -600 0 1 {name=ldiode10_b lab=VDD}
C {lab_pin.sym} 680 -570 0 1 {name=ldiode10_d lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=Mc4_1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -400 0 0 {name=lc4_1g lab=pbias}
C {lab_pin.sym} -580 -430 0 1 {name=lc4_1s lab=VDD}
C {lab_pin.sym} -580 -400 0 1 {name=lc4_1b lab=VDD}
C {lab_pin.sym} -580 -370 0 1 {name=lc4_1d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} -460 -400 0 0 {name=Mc4_2 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -400 0 0 {name=lc4_2g lab=pbias}
C {lab_pin.sym} -440 -430 0 1 {name=lc4_2s lab=VDD}
C {lab_pin.sym} -440 -400 0 1 {name=lc4_2b lab=VDD}
C {lab_pin.sym} -440 -370 0 1 {name=lc4_2d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} -320 -400 0 0 {name=Mc4_3 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -400 0 0 {name=lc4_3g lab=pbias}
C {lab_pin.sym} -300 -430 0 1 {name=lc4_3s lab=VDD}
C {lab_pin.sym} -300 -400 0 1 {name=lc4_3b lab=VDD}
C {lab_pin.sym} -300 -370 0 1 {name=lc4_3d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} -180 -400 0 0 {name=Mc4_4 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -400 0 0 {name=lc4_4g lab=pbias}
C {lab_pin.sym} -160 -430 0 1 {name=lc4_4s lab=VDD}
C {lab_pin.sym} -160 -400 0 1 {name=lc4_4b lab=VDD}
C {lab_pin.sym} -160 -370 0 1 {name=lc4_4d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} -40 -400 0 0 {name=Mc4_5 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -400 0 0 {name=lc4_5g lab=pbias}
C {lab_pin.sym} -20 -430 0 1 {name=lc4_5s lab=VDD}
C {lab_pin.sym} -20 -400 0 1 {name=lc4_5b lab=VDD}
C {lab_pin.sym} -20 -370 0 1 {name=lc4_5d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=Mc4_6 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=lc4_6g lab=pbias}
C {lab_pin.sym} 120 -430 0 1 {name=lc4_6s lab=VDD}
C {lab_pin.sym} 120 -400 0 1 {name=lc4_6b lab=VDD}
C {lab_pin.sym} 120 -370 0 1 {name=lc4_6d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=Mc4_7 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -400 0 0 {name=lc4_7g lab=pbias}
C {lab_pin.sym} 260 -430 0 1 {name=lc4_7s lab=VDD}
C {lab_pin.sym} 260 -400 0 1 {name=lc4_7b lab=VDD}
C {lab_pin.sym} 260 -370 0 1 {name=lc4_7d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 380 -400 0 0 {name=Mc4_8 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -400 0 0 {name=lc4_8g lab=pbias}
C {lab_pin.sym} 400 -430 0 1 {name=lc4_8s lab=VDD}
C {lab_pin.sym} 400 -400 0 1 {name=lc4_8b lab=VDD}
C {lab_pin.sym} 400 -370 0 1 {name=lc4_8d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=Mc4_9 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -400 0 0 {name=lc4_9g lab=pbias}
C {lab_pin.sym} 540 -430 0 1 {name=lc4_9s lab=VDD}
C {lab_pin.sym} 540 -400 0 1 {name=lc4_9b lab=VDD}
C {lab_pin.sym} 540 -370 0 1 {name=lc4_9d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 660 -400 0 0 {name=Mc4_10 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -400 0 0 {name=lc4_10g lab=pbias}
C {lab_pin.sym} 680 -430 0 1 {name=lc4_10s lab=VDD}
C {lab_pin.sym} 680 -400 0 1 {name=lc4_10b lab=VDD}
C {lab_pin.sym} 680 -370 0 1 {name=lc4_10d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mc4_11 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=lc4_11g lab=pbias}
C {lab_pin.sym} 820 -430 0 1 {name=lc4_11s lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=lc4_11b lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=lc4_11d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 940 -400 0 0 {name=Mc4_12 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -400 0 0 {name=lc4_12g lab=pbias}
C {lab_pin.sym} 960 -430 0 1 {name=lc4_12s lab=VDD}
C {lab_pin.sym} 960 -400 0 1 {name=lc4_12b lab=VDD}
C {lab_pin.sym} 960 -370 0 1 {name=lc4_12d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -400 0 0 {name=Mc4_13 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -400 0 0 {name=lc4_13g lab=pbias}
C {lab_pin.sym} 1100 -430 0 1 {name=lc4_13s lab=VDD}
C {lab_pin.sym} 1100 -400 0 1 {name=lc4_13b lab=VDD}
C {lab_pin.sym} 1100 -370 0 1 {name=lc4_13d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -400 0 0 {name=Mc4_14 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -400 0 0 {name=lc4_14g lab=pbias}
C {lab_pin.sym} 1240 -430 0 1 {name=lc4_14s lab=VDD}
C {lab_pin.sym} 1240 -400 0 1 {name=lc4_14b lab=VDD}
C {lab_pin.sym} 1240 -370 0 1 {name=lc4_14d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -400 0 0 {name=Mc4_15 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -400 0 0 {name=lc4_15g lab=pbias}
C {lab_pin.sym} 1380 -430 0 1 {name=lc4_15s lab=VDD}
C {lab_pin.sym} 1380 -400 0 1 {name=lc4_15b lab=VDD}
C {lab_pin.sym} 1380 -370 0 1 {name=lc4_15d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=Mc4_16 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=lc4_16g lab=pbias}
C {lab_pin.sym} 1520 -430 0 1 {name=lc4_16s lab=VDD}
C {lab_pin.sym} 1520 -400 0 1 {name=lc4_16b lab=VDD}
C {lab_pin.sym} 1520 -370 0 1 {name=lc4_16d lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} -600 -250 0 0 {name=Mc3_1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -250 0 0 {name=lc3_1g lab=pbias}
C {lab_pin.sym} -580 -280 0 1 {name=lc3_1s lab=VDD}
C {lab_pin.sym} -580 -250 0 1 {name=lc3_1b lab=VDD}
C {lab_pin.sym} -580 -220 0 1 {name=lc3_1d lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} -460 -250 0 0 {name=Mc3_2 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -250 0 0 {name=lc3_2g lab=pbias}
C {lab_pin.sym} -440 -280 0 1 {name=lc3_2s lab=VDD}
C {lab_pin.sym} -440 -250 0 1 {name=lc3_2b lab=VDD}
C {lab_pin.sym} -440 -220 0 1 {name=lc3_2d lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} -320 -250 0 0 {name=Mc3_3 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -250 0 0 {name=lc3_3g lab=pbias}
C {lab_pin.sym} -300 -280 0 1 {name=lc3_3s lab=VDD}
C {lab_pin.sym} -300 -250 0 1 {name=lc3_3b lab=VDD}
C {lab_pin.sym} -300 -220 0 1 {name=lc3_3d lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} -180 -250 0 0 {name=Mc3_4 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -250 0 0 {name=lc3_4g lab=pbias}
C {lab_pin.sym} -160 -280 0 1 {name=lc3_4s lab=VDD}
C {lab_pin.sym} -160 -250 0 1 {name=lc3_4b lab=VDD}
C {lab_pin.sym} -160 -220 0 1 {name=lc3_4d lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} -40 -250 0 0 {name=Mc3_5 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -250 0 0 {name=lc3_5g lab=pbias}
C {lab_pin.sym} -20 -280 0 1 {name=lc3_5s lab=VDD}
C {lab_pin.sym} -20 -250 0 1 {name=lc3_5b lab=VDD}
C {lab_pin.sym} -20 -220 0 1 {name=lc3_5d lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=Mc3_6 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -250 0 0 {name=lc3_6g lab=pbias}
C {lab_pin.sym} 120 -280 0 1 {name=lc3_6s lab=VDD}
C {lab_pin.sym} 120 -250 0 1 {name=lc3_6b lab=VDD}
C {lab_pin.sym} 120 -220 0 1 {name=lc3_6d lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 240 -250 0 0 {name=Mc3_7 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -250 0 0 {name=lc3_7g lab=pbias}
C {lab_pin.sym} 260 -280 0 1 {name=lc3_7s lab=VDD}
C {lab_pin.sym} 260 -250 0 1 {name=lc3_7b lab=VDD}
C {lab_pin.sym} 260 -220 0 1 {name=lc3_7d lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 380 -250 0 0 {name=Mc3_8 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -250 0 0 {name=lc3_8g lab=pbias}
C {lab_pin.sym} 400 -280 0 1 {name=lc3_8s lab=VDD}
C {lab_pin.sym} 400 -250 0 1 {name=lc3_8b lab=VDD}
C {lab_pin.sym} 400 -220 0 1 {name=lc3_8d lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=Mc2_1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -100 0 0 {name=lc2_1g lab=pbias}
C {lab_pin.sym} -580 -130 0 1 {name=lc2_1s lab=VDD}
C {lab_pin.sym} -580 -100 0 1 {name=lc2_1b lab=VDD}
C {lab_pin.sym} -580 -70 0 1 {name=lc2_1d lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} -460 -100 0 0 {name=Mc2_2 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -100 0 0 {name=lc2_2g lab=pbias}
C {lab_pin.sym} -440 -130 0 1 {name=lc2_2s lab=VDD}
C {lab_pin.sym} -440 -100 0 1 {name=lc2_2b lab=VDD}
C {lab_pin.sym} -440 -70 0 1 {name=lc2_2d lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} -320 -100 0 0 {name=Mc2_3 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -100 0 0 {name=lc2_3g lab=pbias}
C {lab_pin.sym} -300 -130 0 1 {name=lc2_3s lab=VDD}
C {lab_pin.sym} -300 -100 0 1 {name=lc2_3b lab=VDD}
C {lab_pin.sym} -300 -70 0 1 {name=lc2_3d lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} -180 -100 0 0 {name=Mc2_4 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -100 0 0 {name=lc2_4g lab=pbias}
C {lab_pin.sym} -160 -130 0 1 {name=lc2_4s lab=VDD}
C {lab_pin.sym} -160 -100 0 1 {name=lc2_4b lab=VDD}
C {lab_pin.sym} -160 -70 0 1 {name=lc2_4d lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} -40 -100 0 0 {name=Mc1_1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -100 0 0 {name=lc1_1g lab=pbias}
C {lab_pin.sym} -20 -130 0 1 {name=lc1_1s lab=VDD}
C {lab_pin.sym} -20 -100 0 1 {name=lc1_1b lab=VDD}
C {lab_pin.sym} -20 -70 0 1 {name=lc1_1d lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=Mc1_2 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=lc1_2g lab=pbias}
C {lab_pin.sym} 120 -130 0 1 {name=lc1_2s lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=lc1_2b lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=lc1_2d lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 0 {name=Mc0_1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -100 0 0 {name=lc0_1g lab=pbias}
C {lab_pin.sym} 260 -130 0 1 {name=lc0_1s lab=VDD}
C {lab_pin.sym} 260 -100 0 1 {name=lc0_1b lab=VDD}
C {lab_pin.sym} 260 -70 0 1 {name=lc0_1d lab=s0}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=Mcfix L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -100 0 0 {name=lcfix_g lab=pbias}
C {lab_pin.sym} 540 -130 0 1 {name=lcfix_s lab=VDD}
C {lab_pin.sym} 540 -100 0 1 {name=lcfix_b lab=VDD}
C {lab_pin.sym} 540 -70 0 1 {name=lcfix_d lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} -600 100 0 0 {name=Mi4p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=li4p_g lab=D4}
C {lab_pin.sym} -580 70 0 1 {name=li4p_s lab=VDD}
C {lab_pin.sym} -580 100 0 1 {name=li4p_b lab=VDD}
C {lab_pin.sym} -580 130 0 1 {name=li4p_d lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=Mi4n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 200 0 0 {name=li4n_g lab=D4}
C {lab_pin.sym} -580 170 0 1 {name=li4n_d lab=b4}
C {lab_pin.sym} -580 200 0 1 {name=li4n_b lab=VSS}
C {lab_pin.sym} -580 230 0 1 {name=li4n_s lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -320 100 0 0 {name=Mi3p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 100 0 0 {name=li3p_g lab=D3}
C {lab_pin.sym} -300 70 0 1 {name=li3p_s lab=VDD}
C {lab_pin.sym} -300 100 0 1 {name=li3p_b lab=VDD}
C {lab_pin.sym} -300 130 0 1 {name=li3p_d lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} -320 200 0 0 {name=Mi3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 200 0 0 {name=li3n_g lab=D3}
C {lab_pin.sym} -300 170 0 1 {name=li3n_d lab=b3}
C {lab_pin.sym} -300 200 0 1 {name=li3n_b lab=VSS}
C {lab_pin.sym} -300 230 0 1 {name=li3n_s lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -40 100 0 0 {name=Mi2p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 100 0 0 {name=li2p_g lab=D2}
C {lab_pin.sym} -20 70 0 1 {name=li2p_s lab=VDD}
C {lab_pin.sym} -20 100 0 1 {name=li2p_b lab=VDD}
C {lab_pin.sym} -20 130 0 1 {name=li2p_d lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} -40 200 0 0 {name=Mi2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 200 0 0 {name=li2n_g lab=D2}
C {lab_pin.sym} -20 170 0 1 {name=li2n_d lab=b2}
C {lab_pin.sym} -20 200 0 1 {name=li2n_b lab=VSS}
C {lab_pin.sym} -20 230 0 1 {name=li2n_s lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 100 0 0 {name=Mi1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 100 0 0 {name=li1p_g lab=D1}
C {lab_pin.sym} 260 70 0 1 {name=li1p_s lab=VDD}
C {lab_pin.sym} 260 100 0 1 {name=li1p_b lab=VDD}
C {lab_pin.sym} 260 130 0 1 {name=li1p_d lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=Mi1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 200 0 0 {name=li1n_g lab=D1}
C {lab_pin.sym} 260 170 0 1 {name=li1n_d lab=b1}
C {lab_pin.sym} 260 200 0 1 {name=li1n_b lab=VSS}
C {lab_pin.sym} 260 230 0 1 {name=li1n_s lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=Mi0p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=li0p_g lab=D0}
C {lab_pin.sym} 540 70 0 1 {name=li0p_s lab=VDD}
C {lab_pin.sym} 540 100 0 1 {name=li0p_b lab=VDD}
C {lab_pin.sym} 540 130 0 1 {name=li0p_d lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=Mi0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=li0n_g lab=D0}
C {lab_pin.sym} 540 170 0 1 {name=li0n_d lab=b0}
C {lab_pin.sym} 540 200 0 1 {name=li0n_b lab=VSS}
C {lab_pin.sym} 540 230 0 1 {name=li0n_s lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=Ms4p L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 400 0 0 {name=ls4p_g lab=b4}
C {lab_pin.sym} -580 370 0 1 {name=ls4p_s lab=s4}
C {lab_pin.sym} -580 400 0 1 {name=ls4p_b lab=VDD}
C {lab_pin.sym} -580 430 0 1 {name=ls4p_d lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} -460 400 0 0 {name=Ms4n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 400 0 0 {name=ls4n_g lab=D4}
C {lab_pin.sym} -440 370 0 1 {name=ls4n_s lab=s4}
C {lab_pin.sym} -440 400 0 1 {name=ls4n_b lab=VDD}
C {lab_pin.sym} -440 430 0 1 {name=ls4n_d lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} -320 400 0 0 {name=Ms3p L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 400 0 0 {name=ls3p_g lab=b3}
C {lab_pin.sym} -300 370 0 1 {name=ls3p_s lab=s3}
C {lab_pin.sym} -300 400 0 1 {name=ls3p_b lab=VDD}
C {lab_pin.sym} -300 430 0 1 {name=ls3p_d lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} -180 400 0 0 {name=Ms3n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 400 0 0 {name=ls3n_g lab=D3}
C {lab_pin.sym} -160 370 0 1 {name=ls3n_s lab=s3}
C {lab_pin.sym} -160 400 0 1 {name=ls3n_b lab=VDD}
C {lab_pin.sym} -160 430 0 1 {name=ls3n_d lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} -40 400 0 0 {name=Ms2p L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 400 0 0 {name=ls2p_g lab=b2}
C {lab_pin.sym} -20 370 0 1 {name=ls2p_s lab=s2}
C {lab_pin.sym} -20 400 0 1 {name=ls2p_b lab=VDD}
C {lab_pin.sym} -20 430 0 1 {name=ls2p_d lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=Ms2n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=ls2n_g lab=D2}
C {lab_pin.sym} 120 370 0 1 {name=ls2n_s lab=s2}
C {lab_pin.sym} 120 400 0 1 {name=ls2n_b lab=VDD}
C {lab_pin.sym} 120 430 0 1 {name=ls2n_d lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 240 400 0 0 {name=Ms1p L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 400 0 0 {name=ls1p_g lab=b1}
C {lab_pin.sym} 260 370 0 1 {name=ls1p_s lab=s1}
C {lab_pin.sym} 260 400 0 1 {name=ls1p_b lab=VDD}
C {lab_pin.sym} 260 430 0 1 {name=ls1p_d lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 380 400 0 0 {name=Ms1n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 400 0 0 {name=ls1n_g lab=D1}
C {lab_pin.sym} 400 370 0 1 {name=ls1n_s lab=s1}
C {lab_pin.sym} 400 400 0 1 {name=ls1n_b lab=VDD}
C {lab_pin.sym} 400 430 0 1 {name=ls1n_d lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=Ms0p L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=ls0p_g lab=b0}
C {lab_pin.sym} 540 370 0 1 {name=ls0p_s lab=s0}
C {lab_pin.sym} 540 400 0 1 {name=ls0p_b lab=VDD}
C {lab_pin.sym} 540 430 0 1 {name=ls0p_d lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 660 400 0 0 {name=Ms0n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 400 0 0 {name=ls0n_g lab=D0}
C {lab_pin.sym} 680 370 0 1 {name=ls0n_s lab=s0}
C {lab_pin.sym} 680 400 0 1 {name=ls0n_b lab=VDD}
C {lab_pin.sym} 680 430 0 1 {name=ls0n_d lab=OUTN}
C {capa.sym} -600 600 0 0 {name=Cwpbias m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -600 570 0 0 {name=lwpbias_p lab=pbias}
C {lab_pin.sym} -600 630 0 0 {name=lwpbias_m lab=VSS}
C {capa.sym} -460 600 0 0 {name=Cws4 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -460 570 0 0 {name=lws4_p lab=s4}
C {lab_pin.sym} -460 630 0 0 {name=lws4_m lab=VSS}
C {capa.sym} -320 600 0 0 {name=Cws3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -320 570 0 0 {name=lws3_p lab=s3}
C {lab_pin.sym} -320 630 0 0 {name=lws3_m lab=VSS}
C {capa.sym} -180 600 0 0 {name=Cws2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -180 570 0 0 {name=lws2_p lab=s2}
C {lab_pin.sym} -180 630 0 0 {name=lws2_m lab=VSS}
C {capa.sym} -40 600 0 0 {name=Cws1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -40 570 0 0 {name=lws1_p lab=s1}
C {lab_pin.sym} -40 630 0 0 {name=lws1_m lab=VSS}
C {capa.sym} 100 600 0 0 {name=Cws0 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 100 570 0 0 {name=lws0_p lab=s0}
C {lab_pin.sym} 100 630 0 0 {name=lws0_m lab=VSS}
C {capa.sym} 240 600 0 0 {name=Cwoutp m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 240 570 0 0 {name=lwoutp_p lab=OUTP}
C {lab_pin.sym} 240 630 0 0 {name=lwoutp_m lab=VSS}
C {capa.sym} 380 600 0 0 {name=Cwoutn m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 380 570 0 0 {name=lwoutn_p lab=OUTN}
C {lab_pin.sym} 380 630 0 0 {name=lwoutn_m lab=VSS}
