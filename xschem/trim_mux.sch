v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim mux, samples the chosen output and VREF onto matched hold capacitors} 0 -1120 0 0 0.4 0.4 {}
T {control complements} 160 -980 0 0 0.2 0.2 {}
T {path enables
The VREF enables also use three-input gates, with one input grounded,
so every path opens with the same gate delay.} 160 -820 0 0 0.2 0.2 {}
T {transmission gates onto CP} 160 -380 0 0 0.2 0.2 {}
T {transmission gates onto CN} 880 -380 0 0 0.2 0.2 {}
T {hold capacitors, 1 pF each
against the input pair's kickback} 1680 -380 0 0 0.2 0.2 {}
T {wire loads} 1960 -380 0 0 0.2 0.2 {}
C {iopin.sym} 20 -1080 0 1 {name=p1 lab=VDD}
C {iopin.sym} 20 -1050 0 1 {name=p2 lab=VSS}
C {iopin.sym} 20 -1020 0 1 {name=p3 lab=OUTI}
C {iopin.sym} 20 -990 0 1 {name=p4 lab=OUTQ}
C {iopin.sym} 20 -960 0 1 {name=p5 lab=VREF}
C {iopin.sym} 20 -930 0 1 {name=p6 lab=SELQ}
C {iopin.sym} 20 -900 0 1 {name=p7 lab=SWAP}
C {iopin.sym} 20 -870 0 1 {name=p8 lab=SAMPLE}
C {iopin.sym} 20 -840 0 1 {name=p9 lab=CP}
C {iopin.sym} 20 -810 0 1 {name=p10 lab=CN}
C {sky130_stdcells/inv_1.sym} 240 -920 0 0 {name=xinvsample VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 -920 0 0 {name=l1 lab=SAMPLE}
C {lab_pin.sym} 280 -920 0 1 {name=l2 lab=sampleb}
C {sky130_stdcells/inv_1.sym} 480 -920 0 0 {name=xinvselq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 -920 0 0 {name=l3 lab=SELQ}
C {lab_pin.sym} 520 -920 0 1 {name=l4 lab=selqb}
C {sky130_stdcells/inv_1.sym} 720 -920 0 0 {name=xinvswap VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 680 -920 0 0 {name=l5 lab=SWAP}
C {lab_pin.sym} 760 -920 0 1 {name=l6 lab=swapb}
C {sky130_stdcells/nor3_1.sym} 240 -700 0 0 {name=xnorcpi VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 180 -740 0 0 {name=l7 lab=sampleb}
C {lab_pin.sym} 180 -700 0 0 {name=l8 lab=SELQ}
C {lab_pin.sym} 180 -660 0 0 {name=l9 lab=SWAP}
C {lab_pin.sym} 300 -700 0 1 {name=l10 lab=encpi}
C {sky130_stdcells/nor3_1.sym} 480 -700 0 0 {name=xnorcpq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 420 -740 0 0 {name=l11 lab=sampleb}
C {lab_pin.sym} 420 -700 0 0 {name=l12 lab=selqb}
C {lab_pin.sym} 420 -660 0 0 {name=l13 lab=SWAP}
C {lab_pin.sym} 540 -700 0 1 {name=l14 lab=encpq}
C {sky130_stdcells/nor3_1.sym} 720 -700 0 0 {name=xnorcpr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 -740 0 0 {name=l15 lab=sampleb}
C {lab_pin.sym} 660 -700 0 0 {name=l16 lab=swapb}
C {lab_pin.sym} 660 -660 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 780 -700 0 1 {name=l18 lab=encpr}
C {sky130_stdcells/nor3_1.sym} 960 -700 0 0 {name=xnorcni VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 -740 0 0 {name=l19 lab=sampleb}
C {lab_pin.sym} 900 -700 0 0 {name=l20 lab=SELQ}
C {lab_pin.sym} 900 -660 0 0 {name=l21 lab=swapb}
C {lab_pin.sym} 1020 -700 0 1 {name=l22 lab=encni}
C {sky130_stdcells/nor3_1.sym} 1200 -700 0 0 {name=xnorcnq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 -740 0 0 {name=l23 lab=sampleb}
C {lab_pin.sym} 1140 -700 0 0 {name=l24 lab=selqb}
C {lab_pin.sym} 1140 -660 0 0 {name=l25 lab=swapb}
C {lab_pin.sym} 1260 -700 0 1 {name=l26 lab=encnq}
C {sky130_stdcells/nor3_1.sym} 1440 -700 0 0 {name=xnorcnr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1380 -740 0 0 {name=l27 lab=sampleb}
C {lab_pin.sym} 1380 -700 0 0 {name=l28 lab=SWAP}
C {lab_pin.sym} 1380 -660 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1500 -700 0 1 {name=l30 lab=encnr}
C {sky130_stdcells/inv_1.sym} 240 -520 0 0 {name=xinvcpi VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 -520 0 0 {name=l31 lab=encpi}
C {lab_pin.sym} 280 -520 0 1 {name=l32 lab=encpib}
C {sky130_stdcells/inv_1.sym} 480 -520 0 0 {name=xinvcpq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 -520 0 0 {name=l33 lab=encpq}
C {lab_pin.sym} 520 -520 0 1 {name=l34 lab=encpqb}
C {sky130_stdcells/inv_1.sym} 720 -520 0 0 {name=xinvcpr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 680 -520 0 0 {name=l35 lab=encpr}
C {lab_pin.sym} 760 -520 0 1 {name=l36 lab=encprb}
C {sky130_stdcells/inv_1.sym} 960 -520 0 0 {name=xinvcni VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 920 -520 0 0 {name=l37 lab=encni}
C {lab_pin.sym} 1000 -520 0 1 {name=l38 lab=encnib}
C {sky130_stdcells/inv_1.sym} 1200 -520 0 0 {name=xinvcnq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 -520 0 0 {name=l39 lab=encnq}
C {lab_pin.sym} 1240 -520 0 1 {name=l40 lab=encnqb}
C {sky130_stdcells/inv_1.sym} 1440 -520 0 0 {name=xinvcnr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1400 -520 0 0 {name=l41 lab=encnr}
C {lab_pin.sym} 1480 -520 0 1 {name=l42 lab=encnrb}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=Mtgcpin L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l43 lab=OUTI}
C {lab_pin.sym} 180 -280 0 0 {name=l44 lab=encpi}
C {lab_pin.sym} 220 -250 0 1 {name=l45 lab=CP}
C {lab_pin.sym} 220 -280 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=Mtgcpip L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l47 lab=OUTI}
C {lab_pin.sym} 180 -140 0 0 {name=l48 lab=encpib}
C {lab_pin.sym} 220 -170 0 1 {name=l49 lab=CP}
C {lab_pin.sym} 220 -140 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -280 0 0 {name=Mtgcpqn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -310 0 1 {name=l51 lab=OUTQ}
C {lab_pin.sym} 420 -280 0 0 {name=l52 lab=encpq}
C {lab_pin.sym} 460 -250 0 1 {name=l53 lab=CP}
C {lab_pin.sym} 460 -280 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -140 0 0 {name=Mtgcpqp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -110 0 1 {name=l55 lab=OUTQ}
C {lab_pin.sym} 420 -140 0 0 {name=l56 lab=encpqb}
C {lab_pin.sym} 460 -170 0 1 {name=l57 lab=CP}
C {lab_pin.sym} 460 -140 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 -280 0 0 {name=Mtgcprn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -310 0 1 {name=l59 lab=VREF}
C {lab_pin.sym} 660 -280 0 0 {name=l60 lab=encpr}
C {lab_pin.sym} 700 -250 0 1 {name=l61 lab=CP}
C {lab_pin.sym} 700 -280 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 -140 0 0 {name=Mtgcprp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -110 0 1 {name=l63 lab=VREF}
C {lab_pin.sym} 660 -140 0 0 {name=l64 lab=encprb}
C {lab_pin.sym} 700 -170 0 1 {name=l65 lab=CP}
C {lab_pin.sym} 700 -140 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 -280 0 0 {name=Mtgcnin L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -310 0 1 {name=l67 lab=OUTI}
C {lab_pin.sym} 900 -280 0 0 {name=l68 lab=encni}
C {lab_pin.sym} 940 -250 0 1 {name=l69 lab=CN}
C {lab_pin.sym} 940 -280 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -140 0 0 {name=Mtgcnip L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -110 0 1 {name=l71 lab=OUTI}
C {lab_pin.sym} 900 -140 0 0 {name=l72 lab=encnib}
C {lab_pin.sym} 940 -170 0 1 {name=l73 lab=CN}
C {lab_pin.sym} 940 -140 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -280 0 0 {name=Mtgcnqn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -310 0 1 {name=l75 lab=OUTQ}
C {lab_pin.sym} 1140 -280 0 0 {name=l76 lab=encnq}
C {lab_pin.sym} 1180 -250 0 1 {name=l77 lab=CN}
C {lab_pin.sym} 1180 -280 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -140 0 0 {name=Mtgcnqp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -110 0 1 {name=l79 lab=OUTQ}
C {lab_pin.sym} 1140 -140 0 0 {name=l80 lab=encnqb}
C {lab_pin.sym} 1180 -170 0 1 {name=l81 lab=CN}
C {lab_pin.sym} 1180 -140 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=Mtgcnrn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l83 lab=VREF}
C {lab_pin.sym} 1380 -280 0 0 {name=l84 lab=encnr}
C {lab_pin.sym} 1420 -250 0 1 {name=l85 lab=CN}
C {lab_pin.sym} 1420 -280 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -140 0 0 {name=Mtgcnrp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 1 {name=l87 lab=VREF}
C {lab_pin.sym} 1380 -140 0 0 {name=l88 lab=encnrb}
C {lab_pin.sym} 1420 -170 0 1 {name=l89 lab=CN}
C {lab_pin.sym} 1420 -140 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -280 0 0 {name=Ccholdp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -310 0 1 {name=l91 lab=CP}
C {lab_pin.sym} 1700 -250 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -280 0 0 {name=Ccholdn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 1 {name=l93 lab=CN}
C {lab_pin.sym} 1820 -250 0 1 {name=l94 lab=VSS}
C {capa.sym} 1980 -280 0 0 {name=Cwcp m=1 value=10f}
C {lab_pin.sym} 1980 -310 0 1 {name=l95 lab=CP}
C {lab_pin.sym} 1980 -250 0 1 {name=l96 lab=VSS}
C {capa.sym} 2100 -280 0 0 {name=Cwcn m=1 value=10f}
C {lab_pin.sym} 2100 -310 0 1 {name=l97 lab=CN}
C {lab_pin.sym} 2100 -250 0 1 {name=l98 lab=VSS}
