v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller follower with offset trim} 0 -1060 0 0 0.4 0.4 {}
T {tail, two units (1 uA)} 180 -960 0 0 0.2 0.2 {}
T {input pair, lvt for headroom at VREF
60 um2 each for the 2 mV offset budget} 180 -740 0 0 0.2 0.2 {}
T {mirror load, long and narrow
so its gm and offset stay below the pair's} 180 -520 0 0 0.2 0.2 {}
T {second stage, five units (2.5 uA)
wide driver in weak inversion for gm into 2 pF} 740 -960 0 0 0.2 0.2 {}
T {Miller cap with nulling resistor
near (1 + CL/Cc) / gm2} 740 -740 0 0 0.2 0.2 {}
T {trim} 880 -560 0 0 0.2 0.2 {}
T {wire loads} 1340 -960 0 0 0.2 0.2 {}
C {iopin.sym} 20 -1020 0 1 {name=p1 lab=VDD}
C {iopin.sym} 20 -990 0 1 {name=p2 lab=VSS}
C {iopin.sym} 20 -960 0 1 {name=p3 lab=INP}
C {iopin.sym} 20 -930 0 1 {name=p4 lab=OUT}
C {iopin.sym} 20 -900 0 1 {name=p5 lab=VBN}
C {iopin.sym} 20 -870 0 1 {name=p6 lab=VBP}
C {iopin.sym} 20 -840 0 1 {name=p7 lab=VCN}
C {iopin.sym} 20 -810 0 1 {name=p8 lab=VCP}
C {iopin.sym} 20 -780 0 1 {name=p9 lab=D4}
C {iopin.sym} 20 -750 0 1 {name=p10 lab=D3}
C {iopin.sym} 20 -720 0 1 {name=p11 lab=D2}
C {iopin.sym} 20 -690 0 1 {name=p12 lab=D1}
C {iopin.sym} 20 -660 0 1 {name=p13 lab=D0}
C {sky130_fd_pr/pfet_01v8.sym} 200 -860 0 0 {name=Mtail1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 -860 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -890 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -860 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 -860 0 0 {name=Mtail2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -830 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 320 -860 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 360 -890 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 360 -860 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -640 0 0 {name=Mina L=2.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.005833 nrs=0.005833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -610 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 180 -640 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 220 -670 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 -640 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -640 0 0 {name=Minb L=2.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.005833 nrs=0.005833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -610 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 460 -640 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 500 -670 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 500 -640 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=Mmd L=12 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 180 -420 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 220 -390 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -420 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -420 0 0 {name=Mmo L=12 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -450 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 460 -420 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 500 -390 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 -420 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -860 0 0 {name=Mload1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -830 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 740 -860 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 780 -890 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 780 -860 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 -860 0 0 {name=Mload2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -830 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 860 -860 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 900 -890 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 900 -860 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -860 0 0 {name=Mload3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 980 -860 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1020 -890 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 -860 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -860 0 0 {name=Mload4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -830 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1100 -860 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1140 -890 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1140 -860 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -860 0 0 {name=Mload5 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -830 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 1220 -860 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1260 -890 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1260 -860 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -640 0 0 {name=Mdrv L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -670 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 740 -640 0 0 {name=l46 lab=n2}
C {lab_pin.sym} 780 -610 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 780 -640 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -640 0 0 {name=Rz L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -610 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 1000 -670 0 1 {name=l50 lab=nz}
C {lab_pin.sym} 980 -640 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -640 0 0 {name=Ccc model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 -670 0 1 {name=l52 lab=nz}
C {lab_pin.sym} 1180 -610 0 1 {name=l53 lab=OUT}
C {xschem/offset_dac.sym} 1000 -400 0 0 {name=xdac}
C {lab_pin.sym} 1000 -530 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1000 -270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 -480 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 920 -460 0 0 {name=l57 lab=VBP}
C {lab_pin.sym} 920 -420 0 0 {name=l58 lab=D4}
C {lab_pin.sym} 920 -400 0 0 {name=l59 lab=D3}
C {lab_pin.sym} 920 -380 0 0 {name=l60 lab=D2}
C {lab_pin.sym} 920 -360 0 0 {name=l61 lab=D1}
C {lab_pin.sym} 920 -340 0 0 {name=l62 lab=D0}
C {lab_pin.sym} 1080 -420 0 1 {name=l63 lab=n1}
C {lab_pin.sym} 1080 -380 0 1 {name=l64 lab=n2}
C {capa.sym} 1360 -860 0 0 {name=Cwtail m=1 value=5f}
C {lab_pin.sym} 1360 -890 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 1360 -830 0 1 {name=l66 lab=VSS}
C {capa.sym} 1480 -860 0 0 {name=Cwn1 m=1 value=5f}
C {lab_pin.sym} 1480 -890 0 1 {name=l67 lab=n1}
C {lab_pin.sym} 1480 -830 0 1 {name=l68 lab=VSS}
C {capa.sym} 1600 -860 0 0 {name=Cwn2 m=1 value=5f}
C {lab_pin.sym} 1600 -890 0 1 {name=l69 lab=n2}
C {lab_pin.sym} 1600 -830 0 1 {name=l70 lab=VSS}
C {capa.sym} 1360 -720 0 0 {name=Cwnz m=1 value=2f}
C {lab_pin.sym} 1360 -750 0 1 {name=l71 lab=nz}
C {lab_pin.sym} 1360 -690 0 1 {name=l72 lab=VSS}
C {capa.sym} 1480 -720 0 0 {name=Cwout m=1 value=10f}
C {lab_pin.sym} 1480 -750 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 1480 -690 0 1 {name=l74 lab=VSS}
