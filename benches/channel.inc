* channel fixture: supply, reference, LO phases and output loads
.include ../spice/amplifier.spice
.include ../spice/demod_core.spice
.include ../spice/pewphasepixel.spice

.param period=100u tedge=2n thold=5u phw=23.5u
xdut VDD 0 PD VREF phi1i_in phi2i_in phi1q_in phi2q_in OUTI OUTQ
+ ci4 ci3 ci2 ci1 ci0 cq4 cq3 cq2 cq1 cq0 selq swap sample strobe cmp trimrst pewphasepixel

vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 1k

* photodiode: 1 pF cathode capacitance
cpd PD 0 1p

* LO phases: all four held high through the operating point so C1 and C2 start at the
* amplifier's DC output, then PHI1I, PHI1Q, PHI2I, PHI2Q a quarter period apart
vh1i h1i 0 pwl(0 {vdd} {thold} {vdd} {thold+tedge} 0)
vp1i p1i h1i pulse(0 {vdd} {thold+1u} {tedge} {tedge} {phw} {period})
r1i p1i phi1i_in 1k
vh1q h1q 0 pwl(0 {vdd} {thold} {vdd} {thold+tedge} 0)
vp1q p1q h1q pulse(0 {vdd} {thold+1u+period/4} {tedge} {tedge} {phw} {period})
r1q p1q phi1q_in 1k
vh2i h2i 0 pwl(0 {vdd} {thold} {vdd} {thold+tedge} 0)
vp2i p2i h2i pulse(0 {vdd} {thold+1u+period/2} {tedge} {tedge} {phw} {period})
r2i p2i phi2i_in 1k
vh2q h2q 0 pwl(0 {vdd} {thold} {vdd} {thold+tedge} 0)
vp2q p2q h2q pulse(0 {vdd} {thold+1u+3*period/4} {tedge} {tedge} {phw} {period})
r2q p2q phi2q_in 1k

* pixel outputs
cli OUTI 0 2p
clq OUTQ 0 2p
