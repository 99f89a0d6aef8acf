model_core: buffer gain and offset, and the sampling gain and a of the drawn core on a sine at vamp
.param period=100u tedge=2n thold=5u phw=23.5u
.param amplitude=50m
* I is sampled at the sine's peak when it starts at 4.5 us, Q when it starts at 29.5 us
.param tstart=4.5u
* the amplifier's closed-loop output impedance at 10 kHz, set by the model bench from its own run
.param rsource=6meg

vdd VDD 0 {vdd}
xbias VDD 0 VBN VBP VCN VCP bias

bsine sine_base 0 v = {vref} + {amplitude}*sin(2*pi*(time - {tstart})/{period})*u(time - {tstart})
vshift sine sine_base dc 0
rsource sine VAMP {rsource}

* LO phases: all four held high through the operating point so C1 and C2 start at VAMP, then
* PHI1I, PHI1Q, PHI2I, PHI2Q a quarter period apart, each through 1 kOhm into two kit inverters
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
xlo1ia phi1i_in 0 0 VDD VDD lo1i_n sky130_fd_sc_hd__inv_1
xlo1ib lo1i_n 0 0 VDD VDD lo1i sky130_fd_sc_hd__inv_1
xlo1ic lo1i 0 0 VDD VDD lo1i_late sky130_fd_sc_hd__inv_1
xlo2ia phi2i_in 0 0 VDD VDD lo2i_n sky130_fd_sc_hd__inv_1
xlo2ib lo2i_n 0 0 VDD VDD lo2i sky130_fd_sc_hd__inv_1
xlo2ic lo2i 0 0 VDD VDD lo2i_late sky130_fd_sc_hd__inv_1
xlo1qa phi1q_in 0 0 VDD VDD lo1q_n sky130_fd_sc_hd__inv_1
xlo1qb lo1q_n 0 0 VDD VDD lo1q sky130_fd_sc_hd__inv_1
xlo1qc lo1q 0 0 VDD VDD lo1q_late sky130_fd_sc_hd__inv_1
xlo2qa phi2q_in 0 0 VDD VDD lo2q_n sky130_fd_sc_hd__inv_1
xlo2qb lo2q_n 0 0 VDD VDD lo2q sky130_fd_sc_hd__inv_1
xlo2qc lo2q 0 0 VDD VDD lo2q_late sky130_fd_sc_hd__inv_1

* codes at 16, each bit through 1 kOhm
rcode_hi VDD code_hi 1k
rcode_lo code_lo 0 1k

xdut VDD 0 VAMP lo1i lo1i_late lo2i lo2i_late lo1q lo1q_late lo2q lo2q_late OUTI OUTQ
+ VBN VBP VCN VCP code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo demod_core
cli OUTI 0 2p
clq OUTQ 0 2p

.options klu

.control
save outi outq vamp xdut.c2i xdut.c2q

* buffer: every switch closed through the operating point, so C2 sits at vamp
op
let held_base = v(xdut.c2i)
let out_base = v(outi)
let buffer_offset_v = v(outi) - v(xdut.c2i)
set held_base = "$&held_base"
set out_base = "$&out_base"
set buffer_offset_v = "$&buffer_offset_v"
alter vshift dc = 20m
op
let buffer_gain = (v(outi) - $out_base)/(v(xdut.c2i) - $held_base)
echo "buffer_gain = $&buffer_gain"
echo "buffer_offset_v = $buffer_offset_v"
alter vshift dc = 0

* 50 LO cycles in each phase; the model bench fits the recursion to the held C2 nodes
tran 0.5u 5.01m
linearize v(xdut.c2i) v(xdut.c2q) v(vamp)
wrdata core_peak_i.txt v(xdut.c2i) v(xdut.c2q) v(vamp)

alterparam tstart=29.5u
reset
tran 0.5u 5.01m
linearize v(xdut.c2i) v(xdut.c2q) v(vamp)
wrdata core_peak_q.txt v(xdut.c2i) v(xdut.c2q) v(vamp)
.endc
.end
