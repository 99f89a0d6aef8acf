v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfet-input StrongARM latch, reset while CLK is low, SR latch on the output} -700 -480 0 0 0.4 0.4 {}
T {long tail limits the current
while the resets turn off} 60 -340 0 0 0.2 0.2 {}
T {lvt for headroom at VREF with 1.62 V at 0 C,
120 um2 each for about 1.4 mV of offset sigma} 260 -200 0 0 0.2 0.2 {}
T {latch 4/1 and 2/1, no minimum-size
device on the latch nodes} 260 20 0 0 0.2 0.2 {}
T {resets 1/0.5, not minimum size: their threshold
spread while they turn off set most of the offset} 480 -260 0 0 0.2 0.2 {}
T {inverters ahead of the SR gates, because a gate input's
capacitance depends on its partner input (2.5 mV from the held state)} 940 -260 0 0 0.2 0.2 {}
T {RST_N low forces held high, so OUT follows outp and
is low while the StrongARM is in reset. Without it the
SR latch can power up at its metastable middle and draw
crowbar current until the first strobe} 940 60 0 0 0.2 0.2 {}
T {estimated wire loads} -100 260 0 0 0.2 0.2 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=INP}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=INN}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=CLK}
C {iopin.sym} -700 -250 0 0 {name=p6 lab=OUT}
C {iopin.sym} -700 -220 0 0 {name=p7 lab=RST_N}
C {sky130_stdcells/inv_1.sym} -400 -300 0 0 {name=xinvclk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -360 -300 0 1 {name=l2 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mtail L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 20 -330 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l6 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -150 0 0 {name=Minp L=10 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -120 -150 0 0 {name=l7 lab=INP}
C {lab_pin.sym} -80 -180 0 1 {name=l8 lab=tail}
C {lab_pin.sym} -80 -150 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -80 -120 0 1 {name=l10 lab=dp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=Minn L=10 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 220 -180 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 220 -150 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 220 -120 0 1 {name=l14 lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=Mlatchpp L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l15 lab=outp}
C {lab_pin.sym} -80 -30 0 1 {name=l16 lab=dp}
C {lab_pin.sym} -80 0 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -80 30 0 1 {name=l18 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mlatchpn L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 220 -30 0 1 {name=l20 lab=dn}
C {lab_pin.sym} 220 0 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l22 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=Mlatchnp L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 150 0 0 {name=l23 lab=outp}
C {lab_pin.sym} -80 120 0 1 {name=l24 lab=outn}
C {lab_pin.sym} -80 150 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -80 180 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Mlatchnn L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 220 120 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 220 150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=Mresetdp L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=l31 lab=clkb}
C {lab_pin.sym} 520 -180 0 1 {name=l32 lab=dp}
C {lab_pin.sym} 520 -150 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 520 -120 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=Mresetdn L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=l35 lab=clkb}
C {lab_pin.sym} 720 -180 0 1 {name=l36 lab=dn}
C {lab_pin.sym} 720 -150 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 720 -120 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=Mresetop L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l39 lab=clkb}
C {lab_pin.sym} 520 70 0 1 {name=l40 lab=outp}
C {lab_pin.sym} 520 100 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=Mreseton L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 720 70 0 1 {name=l44 lab=outn}
C {lab_pin.sym} 720 100 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 720 130 0 1 {name=l46 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1000 -150 0 0 {name=xinvoutp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 -150 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1040 -150 0 1 {name=l48 lab=outpb}
C {sky130_stdcells/inv_1.sym} 1000 0 0 0 {name=xinvoutn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 0 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 1040 0 0 1 {name=l50 lab=outnb}
C {sky130_stdcells/nand2_1.sym} 1200 -150 0 0 {name=xnandout VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -170 0 0 {name=l51 lab=outpb}
C {lab_pin.sym} 1140 -130 0 0 {name=l52 lab=held}
C {lab_pin.sym} 1260 -150 0 1 {name=l53 lab=OUT}
C {sky130_stdcells/nand3_1.sym} 1200 0 0 0 {name=xnandheld VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -40 0 0 {name=l54 lab=outnb}
C {lab_pin.sym} 1140 0 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 1140 40 0 0 {name=l75 lab=RST_N}
C {lab_pin.sym} 1260 0 0 1 {name=l56 lab=held}
C {capa.sym} -100 330 0 0 {name=Cwtail m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -100 300 0 0 {name=l57 lab=tail}
C {lab_pin.sym} -100 360 0 0 {name=l58 lab=VSS}
C {capa.sym} 0 330 0 0 {name=Cwdp m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 300 0 0 {name=l59 lab=dp}
C {lab_pin.sym} 0 360 0 0 {name=l60 lab=VSS}
C {capa.sym} 100 330 0 0 {name=Cwdn m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 100 300 0 0 {name=l61 lab=dn}
C {lab_pin.sym} 100 360 0 0 {name=l62 lab=VSS}
C {capa.sym} 200 330 0 0 {name=Cwoutp m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 200 300 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 200 360 0 0 {name=l64 lab=VSS}
C {capa.sym} 300 330 0 0 {name=Cwoutn m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 300 300 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 300 360 0 0 {name=l66 lab=VSS}
C {capa.sym} 400 330 0 0 {name=Cwclkb m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 300 0 0 {name=l67 lab=clkb}
C {lab_pin.sym} 400 360 0 0 {name=l68 lab=VSS}
C {capa.sym} 500 330 0 0 {name=Cwheld m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 500 300 0 0 {name=l69 lab=held}
C {lab_pin.sym} 500 360 0 0 {name=l70 lab=VSS}
C {capa.sym} 600 330 0 0 {name=Cwoutpb m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 600 300 0 0 {name=l71 lab=outpb}
C {lab_pin.sym} 600 360 0 0 {name=l72 lab=VSS}
C {capa.sym} 700 330 0 0 {name=Cwoutnb m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 700 300 0 0 {name=l73 lab=outnb}
C {lab_pin.sym} 700 360 0 0 {name=l74 lab=VSS}
