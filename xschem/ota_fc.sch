v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded cascode OTA} 0 -1000 0 0 0.4 0.4 {}
T {tail, three bias units
0.75 uA per input device} 180 -900 0 0 0.2 0.2 {}
T {input pair, lvt for headroom at VREF
15 x 4 um, about 60 um2, for a 3 mV offset sigma} 180 -680 0 0 0.2 0.2 {}
T {p cascode mirror, unit devices
gates from the left cascode drain} 780 -900 0 0 0.2 0.2 {}
T {Two cascode units per branch lower Vgs,
which gives the device below more Vds.} 780 -680 0 0 0.2 0.2 {}
T {n cascodes, two units per branch} 780 -480 0 0 0.2 0.2 {}
T {folding sinks, two and a half units each
leaving one unit in each folded branch} 780 -280 0 0 0.2 0.2 {}
T {wire loads} 1480 -900 0 0 0.2 0.2 {}
C {iopin.sym} 20 -960 0 1 {name=p1 lab=VDD}
C {iopin.sym} 20 -930 0 1 {name=p2 lab=VSS}
C {iopin.sym} 20 -900 0 1 {name=p3 lab=INP}
C {iopin.sym} 20 -870 0 1 {name=p4 lab=INN}
C {iopin.sym} 20 -840 0 1 {name=p5 lab=OUT}
C {iopin.sym} 20 -810 0 1 {name=p6 lab=VBN}
C {iopin.sym} 20 -780 0 1 {name=p7 lab=VBP}
C {iopin.sym} 20 -750 0 1 {name=p8 lab=VCN}
C {iopin.sym} 20 -720 0 1 {name=p9 lab=VCP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=Mtail1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -770 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 -800 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -830 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -800 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 -800 0 0 {name=Mtail2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -770 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 320 -800 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 360 -830 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 360 -800 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -800 0 0 {name=Mtail3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -770 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 460 -800 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 500 -830 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 500 -800 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -580 0 0 {name=Minp L=4 W=15 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.009333 nrs=0.009333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -550 0 1 {name=l13 lab=foldl}
C {lab_pin.sym} 180 -580 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 220 -610 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 220 -580 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -580 0 0 {name=Minn L=4 W=15 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.009333 nrs=0.009333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -550 0 1 {name=l17 lab=foldr}
C {lab_pin.sym} 460 -580 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 500 -610 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 500 -580 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=Mtopl L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -770 0 1 {name=l21 lab=topl}
C {lab_pin.sym} 780 -800 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 820 -830 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -800 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -800 0 0 {name=Mtopr L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -770 0 1 {name=l25 lab=topr}
C {lab_pin.sym} 1220 -800 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 1260 -830 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1260 -800 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -580 0 0 {name=Mcaspl1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -550 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} 780 -580 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} 820 -610 0 1 {name=l31 lab=topl}
C {lab_pin.sym} 820 -580 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 -580 0 0 {name=Mcaspl2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -550 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 920 -580 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 960 -610 0 1 {name=l35 lab=topl}
C {lab_pin.sym} 960 -580 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -580 0 0 {name=Mcaspr1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -550 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1080 -580 0 0 {name=l38 lab=VCP}
C {lab_pin.sym} 1120 -610 0 1 {name=l39 lab=topr}
C {lab_pin.sym} 1120 -580 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -580 0 0 {name=Mcaspr2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -550 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 1220 -580 0 0 {name=l42 lab=VCP}
C {lab_pin.sym} 1260 -610 0 1 {name=l43 lab=topr}
C {lab_pin.sym} 1260 -580 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=Mcasnl1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l45 lab=mirror}
C {lab_pin.sym} 780 -380 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 820 -350 0 1 {name=l47 lab=foldl}
C {lab_pin.sym} 820 -380 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 -380 0 0 {name=Mcasnl2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -410 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 920 -380 0 0 {name=l50 lab=VCN}
C {lab_pin.sym} 960 -350 0 1 {name=l51 lab=foldl}
C {lab_pin.sym} 960 -380 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -380 0 0 {name=Mcasnr1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 1080 -380 0 0 {name=l54 lab=VCN}
C {lab_pin.sym} 1120 -350 0 1 {name=l55 lab=foldr}
C {lab_pin.sym} 1120 -380 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -380 0 0 {name=Mcasnr2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -410 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1220 -380 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 1260 -350 0 1 {name=l59 lab=foldr}
C {lab_pin.sym} 1260 -380 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=Msinkl L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.028 nrs=0.028 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l61 lab=foldl}
C {lab_pin.sym} 780 -180 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 820 -150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 -180 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -180 0 0 {name=Msinkr L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.028 nrs=0.028 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -210 0 1 {name=l65 lab=foldr}
C {lab_pin.sym} 1220 -180 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1260 -150 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1260 -180 0 1 {name=l68 lab=VSS}
C {capa.sym} 1500 -800 0 0 {name=Cwtail m=1 value=2f}
C {lab_pin.sym} 1500 -830 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 1500 -770 0 1 {name=l70 lab=VSS}
C {capa.sym} 1620 -800 0 0 {name=Cwfoldl m=1 value=2f}
C {lab_pin.sym} 1620 -830 0 1 {name=l71 lab=foldl}
C {lab_pin.sym} 1620 -770 0 1 {name=l72 lab=VSS}
C {capa.sym} 1740 -800 0 0 {name=Cwfoldr m=1 value=2f}
C {lab_pin.sym} 1740 -830 0 1 {name=l73 lab=foldr}
C {lab_pin.sym} 1740 -770 0 1 {name=l74 lab=VSS}
C {capa.sym} 1500 -660 0 0 {name=Cwmirror m=1 value=2f}
C {lab_pin.sym} 1500 -690 0 1 {name=l75 lab=mirror}
C {lab_pin.sym} 1500 -630 0 1 {name=l76 lab=VSS}
C {capa.sym} 1620 -660 0 0 {name=Cwtopl m=1 value=1f}
C {lab_pin.sym} 1620 -690 0 1 {name=l77 lab=topl}
C {lab_pin.sym} 1620 -630 0 1 {name=l78 lab=VSS}
C {capa.sym} 1740 -660 0 0 {name=Cwtopr m=1 value=1f}
C {lab_pin.sym} 1740 -690 0 1 {name=l79 lab=topr}
C {lab_pin.sym} 1740 -630 0 1 {name=l80 lab=VSS}
C {capa.sym} 1500 -520 0 0 {name=Cwout m=1 value=2f}
C {lab_pin.sym} 1500 -550 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1500 -490 0 1 {name=l82 lab=VSS}
