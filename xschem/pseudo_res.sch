v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudo-resistor: two series pfet_01v8 whose well and gates follow their own middle node} 0 -1000 0 0 0.4 0.4 {}
T {element} 0 -900 0 0 0.3 0.3 {}
T {Long devices are 20/0.5, not 20/0.42: the kit's 20/0.42 n and p bins have a negative channel-length} 0 -960 0 0 0.2 0.2 {}
T {modulation (Pclm) at ss, which gave negative output conductance and stalled transient runs at LO edges.} 0 -940 0 0 0.2 0.2 {}
T {balance capacitors: B (the amplifier output) gets the larger one, because A is an AC ground} 0 -560 0 0 0.2 0.2 {}
T {and the middle node's own capacitance to ground adds to that side} 0 -540 0 0 0.2 0.2 {}
T {well follower} 600 -900 0 0 0.3 0.3 {}
T {The follower's drain current is mirrored out of the well, and two equal sources feed both} 600 -880 0 0 0.2 0.2 {}
T {lvt devices, so each carries one unit at nearly the same Vds and the well lands on the middle node.} 600 -860 0 0 0.2 0.2 {}
T {gate reference} 1300 -900 0 0 0.3 0.3 {}
T {lets the output ripple pull the gates down on its low half, which shifts the DC output.} 1300 -820 0 0 0.2 0.2 {}
T {A second follower takes the lowest of the middle node, the output and VREF, the latter two raised by about 130 mV,} 1300 -880 0 0 0.2 0.2 {}
T {so with the output near a rail the gates drop and the element turns fully on instead of sitting} 1300 -860 0 0 0.2 0.2 {}
T {at its replica current. Those two inputs are 48 times weaker, which sets that margin; a smaller margin} 1300 -840 0 0 0.2 0.2 {}
T {gate level shift: replica copies of the element device in its well carry the bias cell's pA current} 0 -260 0 0 0.3 0.3 {}
T {n-well junction to the substrate, about 10 x 8 um} 600 -560 0 0 0.2 0.2 {}
T {wire loads} 1300 -560 0 0 0.2 0.2 {}
C {iopin.sym} 20 -960 0 1 {name=p1 lab=A}
C {iopin.sym} 20 -930 0 1 {name=p2 lab=B}
C {iopin.sym} 120 -960 0 1 {name=p3 lab=VDD}
C {iopin.sym} 120 -930 0 1 {name=p4 lab=VSS}
C {iopin.sym} 220 -960 0 1 {name=p5 lab=VREF}
C {iopin.sym} 220 -930 0 1 {name=p6 lab=VBP}
C {iopin.sym} 320 -960 0 1 {name=p7 lab=VPR}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=Ma L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -830 0 1 {name=l1 lab=middle}
C {lab_pin.sym} 80 -800 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 120 -770 0 1 {name=l3 lab=A}
C {lab_pin.sym} 120 -800 0 1 {name=l4 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=Mb L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=l5 lab=middle}
C {lab_pin.sym} 280 -800 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 -770 0 1 {name=l7 lab=B}
C {lab_pin.sym} 320 -800 0 1 {name=l8 lab=well}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -650 0 0 {name=Cca model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -680 0 1 {name=l9 lab=middle}
C {lab_pin.sym} 100 -620 0 1 {name=l10 lab=A}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -650 0 0 {name=Ccb model=cap_mim_m3_1 W=2 L=2.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -680 0 1 {name=l11 lab=middle}
C {lab_pin.sym} 300 -620 0 1 {name=l12 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=Msource0 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -830 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 680 -800 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 720 -770 0 1 {name=l15 lab=shifted}
C {lab_pin.sym} 720 -800 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 -800 0 0 {name=Msource1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -830 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 830 -800 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 870 -770 0 1 {name=l19 lab=shifted}
C {lab_pin.sym} 870 -800 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -700 0 0 {name=Mfollow L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l21 lab=shifted}
C {lab_pin.sym} 680 -700 0 0 {name=l22 lab=middle}
C {lab_pin.sym} 720 -670 0 1 {name=l23 lab=unit}
C {lab_pin.sym} 720 -700 0 1 {name=l24 lab=shifted}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -700 0 0 {name=Mlevel L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 -730 0 1 {name=l25 lab=shifted}
C {lab_pin.sym} 830 -700 0 0 {name=l26 lab=well}
C {lab_pin.sym} 870 -670 0 1 {name=l27 lab=well}
C {lab_pin.sym} 870 -700 0 1 {name=l28 lab=shifted}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=Munitdiode L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l29 lab=unit}
C {lab_pin.sym} 680 -600 0 0 {name=l30 lab=unit}
C {lab_pin.sym} 720 -570 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -600 0 0 {name=Mwellsink L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -630 0 1 {name=l33 lab=well}
C {lab_pin.sym} 830 -600 0 0 {name=l34 lab=unit}
C {lab_pin.sym} 870 -570 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 870 -600 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -780 0 0 {name=Mrsource0 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -810 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1330 -780 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1370 -750 0 1 {name=l39 lab=raised}
C {lab_pin.sym} 1370 -780 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -780 0 0 {name=Mrsource1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -810 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1480 -780 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1520 -750 0 1 {name=l43 lab=raised}
C {lab_pin.sym} 1520 -780 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -680 0 0 {name=Mrmiddle L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -710 0 1 {name=l45 lab=raised}
C {lab_pin.sym} 1330 -680 0 0 {name=l46 lab=middle}
C {lab_pin.sym} 1370 -650 0 1 {name=l47 lab=runit}
C {lab_pin.sym} 1370 -680 0 1 {name=l48 lab=raised}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -680 0 0 {name=Mrvref L=20 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -710 0 1 {name=l49 lab=raised}
C {lab_pin.sym} 1480 -680 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 1520 -650 0 1 {name=l51 lab=runit}
C {lab_pin.sym} 1520 -680 0 1 {name=l52 lab=raised}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -680 0 0 {name=Mrb L=20 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 -710 0 1 {name=l53 lab=raised}
C {lab_pin.sym} 1630 -680 0 0 {name=l54 lab=B}
C {lab_pin.sym} 1670 -650 0 1 {name=l55 lab=runit}
C {lab_pin.sym} 1670 -680 0 1 {name=l56 lab=raised}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -680 0 0 {name=Mrlevel L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 1 {name=l57 lab=raised}
C {lab_pin.sym} 1780 -680 0 0 {name=l58 lab=reference}
C {lab_pin.sym} 1820 -650 0 1 {name=l59 lab=reference}
C {lab_pin.sym} 1820 -680 0 1 {name=l60 lab=raised}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -580 0 0 {name=Mrunitdiode L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -610 0 1 {name=l61 lab=runit}
C {lab_pin.sym} 1330 -580 0 0 {name=l62 lab=runit}
C {lab_pin.sym} 1370 -550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1370 -580 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -580 0 0 {name=Mrsink L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -610 0 1 {name=l65 lab=reference}
C {lab_pin.sym} 1480 -580 0 0 {name=l66 lab=runit}
C {lab_pin.sym} 1520 -550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 -580 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/diode.sym} 700 -480 0 0 {name=Dwell model=model__parasitic__diode_ps2nw area=80 perim=36 spiceprefix=X}
C {lab_pin.sym} 700 -510 0 1 {name=l69 lab=well}
C {lab_pin.sym} 700 -450 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=Mr0 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l71 lab=reference}
C {lab_pin.sym} 80 -180 0 0 {name=l72 lab=gate}
C {lab_pin.sym} 120 -150 0 1 {name=l73 lab=gate}
C {lab_pin.sym} 120 -180 0 1 {name=l74 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 210 -180 0 0 {name=Mr1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -210 0 1 {name=l75 lab=reference}
C {lab_pin.sym} 190 -180 0 0 {name=l76 lab=gate}
C {lab_pin.sym} 230 -150 0 1 {name=l77 lab=gate}
C {lab_pin.sym} 230 -180 0 1 {name=l78 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 320 -180 0 0 {name=Mr2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -210 0 1 {name=l79 lab=reference}
C {lab_pin.sym} 300 -180 0 0 {name=l80 lab=gate}
C {lab_pin.sym} 340 -150 0 1 {name=l81 lab=gate}
C {lab_pin.sym} 340 -180 0 1 {name=l82 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 430 -180 0 0 {name=Mr3 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 -210 0 1 {name=l83 lab=reference}
C {lab_pin.sym} 410 -180 0 0 {name=l84 lab=gate}
C {lab_pin.sym} 450 -150 0 1 {name=l85 lab=gate}
C {lab_pin.sym} 450 -180 0 1 {name=l86 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 540 -180 0 0 {name=Mr4 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -210 0 1 {name=l87 lab=reference}
C {lab_pin.sym} 520 -180 0 0 {name=l88 lab=gate}
C {lab_pin.sym} 560 -150 0 1 {name=l89 lab=gate}
C {lab_pin.sym} 560 -180 0 1 {name=l90 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 650 -180 0 0 {name=Mr5 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -210 0 1 {name=l91 lab=reference}
C {lab_pin.sym} 630 -180 0 0 {name=l92 lab=gate}
C {lab_pin.sym} 670 -150 0 1 {name=l93 lab=gate}
C {lab_pin.sym} 670 -180 0 1 {name=l94 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 760 -180 0 0 {name=Mr6 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -210 0 1 {name=l95 lab=reference}
C {lab_pin.sym} 740 -180 0 0 {name=l96 lab=gate}
C {lab_pin.sym} 780 -150 0 1 {name=l97 lab=gate}
C {lab_pin.sym} 780 -180 0 1 {name=l98 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 870 -180 0 0 {name=Mr7 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 890 -210 0 1 {name=l99 lab=reference}
C {lab_pin.sym} 850 -180 0 0 {name=l100 lab=gate}
C {lab_pin.sym} 890 -150 0 1 {name=l101 lab=gate}
C {lab_pin.sym} 890 -180 0 1 {name=l102 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 980 -180 0 0 {name=Mr8 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l103 lab=reference}
C {lab_pin.sym} 960 -180 0 0 {name=l104 lab=gate}
C {lab_pin.sym} 1000 -150 0 1 {name=l105 lab=gate}
C {lab_pin.sym} 1000 -180 0 1 {name=l106 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1090 -180 0 0 {name=Mr9 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1110 -210 0 1 {name=l107 lab=reference}
C {lab_pin.sym} 1070 -180 0 0 {name=l108 lab=gate}
C {lab_pin.sym} 1110 -150 0 1 {name=l109 lab=gate}
C {lab_pin.sym} 1110 -180 0 1 {name=l110 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -180 0 0 {name=Mr10 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l111 lab=reference}
C {lab_pin.sym} 1180 -180 0 0 {name=l112 lab=gate}
C {lab_pin.sym} 1220 -150 0 1 {name=l113 lab=gate}
C {lab_pin.sym} 1220 -180 0 1 {name=l114 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1310 -180 0 0 {name=Mr11 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 -210 0 1 {name=l115 lab=reference}
C {lab_pin.sym} 1290 -180 0 0 {name=l116 lab=gate}
C {lab_pin.sym} 1330 -150 0 1 {name=l117 lab=gate}
C {lab_pin.sym} 1330 -180 0 1 {name=l118 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -180 0 0 {name=Mr12 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -210 0 1 {name=l119 lab=reference}
C {lab_pin.sym} 1400 -180 0 0 {name=l120 lab=gate}
C {lab_pin.sym} 1440 -150 0 1 {name=l121 lab=gate}
C {lab_pin.sym} 1440 -180 0 1 {name=l122 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1530 -180 0 0 {name=Mr13 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1550 -210 0 1 {name=l123 lab=reference}
C {lab_pin.sym} 1510 -180 0 0 {name=l124 lab=gate}
C {lab_pin.sym} 1550 -150 0 1 {name=l125 lab=gate}
C {lab_pin.sym} 1550 -180 0 1 {name=l126 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -180 0 0 {name=Mr14 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -210 0 1 {name=l127 lab=reference}
C {lab_pin.sym} 1620 -180 0 0 {name=l128 lab=gate}
C {lab_pin.sym} 1660 -150 0 1 {name=l129 lab=gate}
C {lab_pin.sym} 1660 -180 0 1 {name=l130 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -180 0 0 {name=Mr15 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -210 0 1 {name=l131 lab=reference}
C {lab_pin.sym} 1730 -180 0 0 {name=l132 lab=gate}
C {lab_pin.sym} 1770 -150 0 1 {name=l133 lab=gate}
C {lab_pin.sym} 1770 -180 0 1 {name=l134 lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=Mreplicasink L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l135 lab=gate}
C {lab_pin.sym} 80 -60 0 0 {name=l136 lab=VPR}
C {lab_pin.sym} 120 -30 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l138 lab=VSS}
C {capa.sym} 1350 -480 0 0 {name=Cwmiddle m=1 value=1f}
C {lab_pin.sym} 1350 -510 0 1 {name=l139 lab=middle}
C {lab_pin.sym} 1350 -450 0 1 {name=l140 lab=VSS}
C {capa.sym} 1430 -480 0 0 {name=Cwgate m=1 value=2f}
C {lab_pin.sym} 1430 -510 0 1 {name=l141 lab=gate}
C {lab_pin.sym} 1430 -450 0 1 {name=l142 lab=VSS}
C {capa.sym} 1510 -480 0 0 {name=Cwwell m=1 value=2f}
C {lab_pin.sym} 1510 -510 0 1 {name=l143 lab=well}
C {lab_pin.sym} 1510 -450 0 1 {name=l144 lab=VSS}
C {capa.sym} 1590 -480 0 0 {name=Cwshifted m=1 value=1f}
C {lab_pin.sym} 1590 -510 0 1 {name=l145 lab=shifted}
C {lab_pin.sym} 1590 -450 0 1 {name=l146 lab=VSS}
C {capa.sym} 1670 -480 0 0 {name=Cwunit m=1 value=1f}
C {lab_pin.sym} 1670 -510 0 1 {name=l147 lab=unit}
C {lab_pin.sym} 1670 -450 0 1 {name=l148 lab=VSS}
C {capa.sym} 1750 -480 0 0 {name=Cwraised m=1 value=1f}
C {lab_pin.sym} 1750 -510 0 1 {name=l149 lab=raised}
C {lab_pin.sym} 1750 -450 0 1 {name=l150 lab=VSS}
C {capa.sym} 1830 -480 0 0 {name=Cwrunit m=1 value=1f}
C {lab_pin.sym} 1830 -510 0 1 {name=l151 lab=runit}
C {lab_pin.sym} 1830 -450 0 1 {name=l152 lab=VSS}
C {capa.sym} 1910 -480 0 0 {name=Cwreference m=1 value=1f}
C {lab_pin.sym} 1910 -510 0 1 {name=l153 lab=reference}
C {lab_pin.sym} 1910 -450 0 1 {name=l154 lab=VSS}
