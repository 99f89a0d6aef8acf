core: sampling gain of I and Q and the C1/C2 recursion, demodulator core alone on a sine at vamp
.include ../build/xschem/bias.spice

.param period=100u tedge=2n thold=5u phw=23.5u
.param amplitude=50m rsource=6meg
* The sine starts at tstart from zero. At 4.5 us I is sampled at its peak and Q at its zero
* crossing; the second run starts it a quarter period later, which swaps the two.
.param tstart=4.5u

vdd VDD 0 {vdd}
xbias VDD 0 VBN VBP VCN VCP bias

* vamp: sine about VREF through the closed-loop output resistance of the amplifier at 10 kHz
* (6 MOhm at tt)
bsine sine 0 v = {vref} + {amplitude}*sin(2*pi*(time - {tstart})/{period})*u(time - {tstart})
rsource sine VAMP {rsource}

* LO phases: all four held high through the operating point so C1 and C2 start at VAMP, then
* PHI1I, PHI1Q, PHI2I, PHI2Q a quarter period apart, each through 1 kOhm into kit inverters
* as in the top, the complement from a third inverter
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
save outi outq vamp
* 170 LO cycles in 0.5 us steps. Each output is read once a cycle, 0.5 us before its PHI2 rises,
* when it has held since the last sharing: sample 111 + 200 n for I, 161 + 200 n for Q. vamp is
* read where PHI1 falls: sample 59 + 200 n for I, 109 + 200 n for Q. The gains average cycles
* 160 to 169, and take the input from vamp itself, since the source resistor delays vamp by about
* 0.3 us and the zero crossing is steep.
* Both runs stop short of R3's 200 cycles to save CPU time. With a = 1/25 the step has 0.15% left
* at cycle 160 and 0.10% at cycle 169, the final value of the settling count (74 cycles at ss
* against 75 with 250). The change over the last 10 cycles of either run (settle_10cycle_mv) must
* stay below 0.1 mV.

* first run: I at the peak, Q at zero
tran 0.5u 17m
linearize outi outq vamp
let readings = vector(170)
let i_peak = 0
let q_zero = 0
let vamp_i_peak = 0
let vamp_q_zero = 0
let n = 0
while n < 170
  let readings[n] = outi[111 + 200*n]
  if n >= 160
    let i_peak = i_peak + outi[111 + 200*n]/10
    let q_zero = q_zero + outq[161 + 200*n]/10
    let vamp_i_peak = vamp_i_peak + vamp[59 + 200*n]/10
    let vamp_q_zero = vamp_q_zero + vamp[109 + 200*n]/10
  end
  let n = n + 1
end
set i_peak = "$&i_peak"
set q_zero = "$&q_zero"
set vamp_i_peak = "$&vamp_i_peak"
set vamp_q_zero = "$&vamp_q_zero"
let drift_i = abs(outi[111 + 200*169] - outi[111 + 200*159])
let drift_q = abs(outq[161 + 200*169] - outq[161 + 200*159])
let drift = drift_i
if drift_q > drift
  let drift = drift_q
end
set drift_peak = "$&drift"

* settling of I to 5% of its step, and a from the decay between cycles 10 and 40
let final = readings[169]
let band = 0.05*abs(final - readings[0])
let last_outside = 0
let n = 0
while n < 170
  if abs(readings[n] - final) > band
    let last_outside = n
  end
  let n = n + 1
end
let settling_cycles = last_outside + 1
let a_i = 1 - ((readings[40] - final)/(readings[10] - final))^(1/30)
let step_i_mv = (final - readings[0])*1e3
echo "settling_cycles = $&settling_cycles"
echo "a_i = $&a_i"
echo "step_i_mv = $&step_i_mv"

* second run: Q at the peak, I at zero
alterparam tstart=29.5u
reset
tran 0.5u 17m
linearize outi outq vamp
let i_zero = 0
let q_peak = 0
let vamp_i_zero = 0
let vamp_q_peak = 0
let n = 160
while n < 170
  let i_zero = i_zero + outi[111 + 200*n]/10
  let q_peak = q_peak + outq[161 + 200*n]/10
  let vamp_i_zero = vamp_i_zero + vamp[59 + 200*n]/10
  let vamp_q_peak = vamp_q_peak + vamp[109 + 200*n]/10
  let n = n + 1
end
let drift_i = abs(outi[111 + 200*169] - outi[111 + 200*159])
let drift_q = abs(outq[161 + 200*169] - outq[161 + 200*159])
let drift = $drift_peak
if drift_i > drift
  let drift = drift_i
end
if drift_q > drift
  let drift = drift_q
end
let settle_10cycle_mv = drift*1e3
let gain_i = ($i_peak - i_zero)/($vamp_i_peak - vamp_i_zero)
let gain_q = (q_peak - $q_zero)/(vamp_q_peak - $vamp_q_zero)
let sampled_i_mv = ($vamp_i_peak - vamp_i_zero)*1e3
echo "sampled_i_mv = $&sampled_i_mv"
echo "gain_i = $&gain_i"
echo "gain_q = $&gain_q"
echo "settle_10cycle_mv = $&settle_10cycle_mv"
.endc
.end
