v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak-inversion beta multiplier with cascode bias outputs} 0 -1060 0 0 0.4 0.4 {}
T {core mirror, unit pfets
so the diode gate is VBP itself} 180 -960 0 0 0.2 0.2 {}
T {core nfets, W/L 10 keeps them
in weak inversion at 0.5 uA} 180 -740 0 0 0.2 0.2 {}
T {Ratio 8 sets UT ln 8 across the resistor. The eight units
are separate instances so each draws its own mismatch.} 460 -740 0 0 0.2 0.2 {}
T {VBN reference} 1660 -960 0 0 0.2 0.2 {}
T {VCN replica
The replica cascode sits on a resistor ratioed to the core one, so the unit device
under a real cascode gets a PTAT Vds of about 175 mV that tracks no resistor corner.} 1900 -960 0 0 0.2 0.2 {}
T {VCP replica} 2260 -740 0 0 0.2 0.2 {}
T {start-up
The kick node is charged by the supply ramp through the capacitor, and the running core
discharges it, so nothing flows once the loop is up. Restart needs a supply ramp.} 180 -180 0 0 0.2 0.2 {}
T {wire loads} 1660 -180 0 0 0.2 0.2 {}
C {iopin.sym} 20 -1020 0 1 {name=p1 lab=VDD}
C {iopin.sym} 20 -990 0 1 {name=p2 lab=VSS}
C {iopin.sym} 20 -960 0 1 {name=p3 lab=VBN}
C {iopin.sym} 20 -930 0 1 {name=p4 lab=VBP}
C {iopin.sym} 20 -900 0 1 {name=p5 lab=VCN}
C {iopin.sym} 20 -870 0 1 {name=p6 lab=VCP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -860 0 0 {name=Mp1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l1 lab=ngate}
C {lab_pin.sym} 180 -860 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -890 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -860 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -860 0 0 {name=Mp2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -830 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 460 -860 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 500 -890 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 500 -860 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -640 0 0 {name=Mn1 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} 180 -640 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 220 -610 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -640 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -640 0 0 {name=Mn2a L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -670 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 460 -640 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 500 -610 0 1 {name=l15 lab=source}
C {lab_pin.sym} 500 -640 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -640 0 0 {name=Mn2b L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -670 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 600 -640 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 640 -610 0 1 {name=l19 lab=source}
C {lab_pin.sym} 640 -640 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -640 0 0 {name=Mn2c L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -670 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 740 -640 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 780 -610 0 1 {name=l23 lab=source}
C {lab_pin.sym} 780 -640 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -640 0 0 {name=Mn2d L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -670 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} 880 -640 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 920 -610 0 1 {name=l27 lab=source}
C {lab_pin.sym} 920 -640 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -640 0 0 {name=Mn2e L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -670 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 1020 -640 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 1060 -610 0 1 {name=l31 lab=source}
C {lab_pin.sym} 1060 -640 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -640 0 0 {name=Mn2f L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -670 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 1160 -640 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 1200 -610 0 1 {name=l35 lab=source}
C {lab_pin.sym} 1200 -640 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -640 0 0 {name=Mn2g L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -670 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 1300 -640 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 1340 -610 0 1 {name=l39 lab=source}
C {lab_pin.sym} 1340 -640 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -640 0 0 {name=Mn2h L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -670 0 1 {name=l41 lab=VBP}
C {lab_pin.sym} 1440 -640 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 1480 -610 0 1 {name=l43 lab=source}
C {lab_pin.sym} 1480 -640 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -420 2 0 {name=Rcore L=154 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -450 0 1 {name=l45 lab=source}
C {lab_pin.sym} 480 -390 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 500 -420 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -860 0 0 {name=Mp3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -830 0 1 {name=l48 lab=VBN}
C {lab_pin.sym} 1660 -860 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 1700 -890 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1700 -860 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -640 0 0 {name=Mn3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -670 0 1 {name=l52 lab=VBN}
C {lab_pin.sym} 1660 -640 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 1700 -610 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1700 -640 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -860 0 0 {name=Mp4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -830 0 1 {name=l56 lab=VCN}
C {lab_pin.sym} 1940 -860 0 0 {name=l57 lab=VBP}
C {lab_pin.sym} 1980 -890 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1980 -860 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -640 0 0 {name=Mn4 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -670 0 1 {name=l60 lab=VCN}
C {lab_pin.sym} 1940 -640 0 0 {name=l61 lab=VCN}
C {lab_pin.sym} 1980 -610 0 1 {name=l62 lab=ncascode}
C {lab_pin.sym} 1980 -640 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 -420 2 0 {name=Rcn L=390 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1960 -450 0 1 {name=l64 lab=ncascode}
C {lab_pin.sym} 1960 -390 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1980 -420 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2280 -860 2 0 {name=Rcp L=390 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -890 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2280 -830 0 1 {name=l68 lab=pcascode}
C {lab_pin.sym} 2300 -860 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -640 0 0 {name=Mp5 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -610 0 1 {name=l70 lab=VCP}
C {lab_pin.sym} 2240 -640 0 0 {name=l71 lab=VCP}
C {lab_pin.sym} 2280 -670 0 1 {name=l72 lab=pcascode}
C {lab_pin.sym} 2280 -640 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -420 0 0 {name=Mn5 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -450 0 1 {name=l74 lab=VCP}
C {lab_pin.sym} 2240 -420 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 2280 -390 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2280 -420 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -40 0 0 {name=Cstart model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 220 -10 0 1 {name=l79 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=Mstart L=1 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -70 0 1 {name=l80 lab=VBP}
C {lab_pin.sym} 460 -40 0 0 {name=l81 lab=kick}
C {lab_pin.sym} 500 -10 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 500 -40 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -40 0 0 {name=Mdischarge L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -70 0 1 {name=l84 lab=kick}
C {lab_pin.sym} 740 -40 0 0 {name=l85 lab=ngate}
C {lab_pin.sym} 780 -10 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 780 -40 0 1 {name=l87 lab=VSS}
C {capa.sym} 1680 -40 0 0 {name=Cwngate m=1 value=5f}
C {lab_pin.sym} 1680 -70 0 1 {name=l88 lab=ngate}
C {lab_pin.sym} 1680 -10 0 1 {name=l89 lab=VSS}
C {capa.sym} 1800 -40 0 0 {name=Cwsource m=1 value=5f}
C {lab_pin.sym} 1800 -70 0 1 {name=l90 lab=source}
C {lab_pin.sym} 1800 -10 0 1 {name=l91 lab=VSS}
C {capa.sym} 1920 -40 0 0 {name=Cwkick m=1 value=2f}
C {lab_pin.sym} 1920 -70 0 1 {name=l92 lab=kick}
C {lab_pin.sym} 1920 -10 0 1 {name=l93 lab=VSS}
C {capa.sym} 2040 -40 0 0 {name=Cwvbp m=1 value=10f}
C {lab_pin.sym} 2040 -70 0 1 {name=l94 lab=VBP}
C {lab_pin.sym} 2040 -10 0 1 {name=l95 lab=VSS}
C {capa.sym} 2160 -40 0 0 {name=Cwvbn m=1 value=10f}
C {lab_pin.sym} 2160 -70 0 1 {name=l96 lab=VBN}
C {lab_pin.sym} 2160 -10 0 1 {name=l97 lab=VSS}
C {capa.sym} 2280 -40 0 0 {name=Cwvcn m=1 value=10f}
C {lab_pin.sym} 2280 -70 0 1 {name=l98 lab=VCN}
C {lab_pin.sym} 2280 -10 0 1 {name=l99 lab=VSS}
C {capa.sym} 2400 -40 0 0 {name=Cwvcp m=1 value=10f}
C {lab_pin.sym} 2400 -70 0 1 {name=l100 lab=VCP}
C {lab_pin.sym} 2400 -10 0 1 {name=l101 lab=VSS}
C {capa.sym} 2520 -40 0 0 {name=Cwncascode m=1 value=3f}
C {lab_pin.sym} 2520 -70 0 1 {name=l102 lab=ncascode}
C {lab_pin.sym} 2520 -10 0 1 {name=l103 lab=VSS}
C {capa.sym} 2640 -40 0 0 {name=Cwpcascode m=1 value=3f}
C {lab_pin.sym} 2640 -70 0 1 {name=l104 lab=pcascode}
C {lab_pin.sym} 2640 -10 0 1 {name=l105 lab=VSS}
