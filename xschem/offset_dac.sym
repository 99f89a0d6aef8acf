v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist offset_dac"
template="name=xdac"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VBN dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VBP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D4 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=D3 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=D1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=D0 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
T {VDD} 5 -105 0 0 0.15 0.15 {}
T {VSS} 5 95 0 0 0.15 0.15 {}
T {VBN} -55 -85 0 0 0.15 0.15 {}
T {VBP} -55 -65 0 0 0.15 0.15 {}
T {D4} -55 -25 0 0 0.15 0.15 {}
T {D3} -55 -5 0 0 0.15 0.15 {}
T {D2} -55 15 0 0 0.15 0.15 {}
T {D1} -55 35 0 0 0.15 0.15 {}
T {D0} -55 55 0 0 0.15 0.15 {}
T {OUTP} 55 -25 0 1 0.15 0.15 {}
T {OUTN} 55 15 0 1 0.15 0.15 {}
T {offset_dac} -30 -140 0 0 0.2 0.2 {}
T {@name} 65 -105 0 0 0.2 0.2 {}
