amp_loop amplifier loop gain, closed-loop gain, DC output and well current
.include ../spice/amplifier.spice
.include ../spice/demod_core.spice

* supply and reference
vdd VDD 0 {vdd}
vref_source vref_ideal 0 {vref}
rvref VREF vref_ideal 1k

* biases
xbias VDD 0 VBN VBP VCN VCP bias
xprb VDD 0 VBN VPR pseudo_res_bias

* closed loop, input driven through 1 kOhm at a mid-range photoreceptor level
vin in_source 0 dc 0.9 ac 1
rin IN in_source 1k
xdut VDD 0 IN VREF OUT VBN VBP VCN VCP VPR amplifier
cload OUT 0 50f
* stray current out of the element's well, set by alter
istray xdut.xnetwork.xpseudo.well 0 dc 0

* open loop, broken at the OTA output
* the photoreceptor's 3.5 MOhm and 1 pF drive the input, which is the highest feedback factor;
* a second feedback network stands in for the load that Cf puts on the OTA output
* The dummy gets an input of its own: sharing IN_OPEN would close a second loop from OTA_OUT
* through its Cf and the network's Cin to VIRTUAL, past the break.
vin_open open_source 0 dc 0.9
rin_open IN_OPEN open_source 3.5meg
cin_open IN_OPEN 0 1p
rin_dummy IN_DUMMY open_source 3.5meg
cin_dummy IN_DUMMY 0 1p
xota VDD 0 VREF virtual OTA_OUT VBN VBP VCN VCP ota_fc
xnetwork VDD 0 IN_OPEN virtual FEEDBACK VREF VBP VPR amp_feedback
xdummy VDD 0 IN_DUMMY dummy_virtual OTA_OUT VREF VBP VPR amp_feedback
cload_open OTA_OUT 0 50f
lbreak OTA_OUT FEEDBACK 1e9
cinject FEEDBACK inject 1
vinject inject 0 dc 0 ac 1

* transient: the amplifier on its photoreceptor, loaded by the demodulator core and its LO
.param idc=20n depth=0 period=100u tedge=2n thold=5u phw=23.5u
xpr VDD PD 0 photoreceptor
cpd PD 0 1p
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*time/{period}))
xamp VDD 0 PD VREF vamp VBN VBP VCN VCP VPR amplifier
* amplifier output wiring to both samplers, as in the top
cvamp vamp 0 10f
xcore VDD 0 vamp lo1i lo1i_late lo2i lo2i_late lo1q lo1q_late lo2q lo2q_late OUTI OUTQ
+ VBN VBP VCN VCP code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo demod_core
cli OUTI 0 2p
clq OUTQ 0 2p
* DAC codes at 16, zero offset
rcode_hi VDD code_hi 1k
rcode_lo code_lo 0 1k

* LO phases: all four held high through the operating point, then PHI1I, PHI1Q, PHI2I, PHI2Q
* a quarter period apart, each through 1 kOhm into kit inverters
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

.control
save VDD OUT VREF IN OTA_OUT FEEDBACK xdut.virtual xdut.xnetwork.xpseudo.middle xdut.xnetwork.xpseudo.well xdut.xnetwork.xpseudo.gate xdut.xnetwork.xpseudo.shifted xdut.xnetwork.xpseudo.unit @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
op
let dc_offset_mv = (v(OUT) - v(VREF))*1e3
let bias_unit_ua = @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]*1e6
let well_to_middle_mv = (v(xdut.xnetwork.xpseudo.well) - v(xdut.xnetwork.xpseudo.middle))*1e3
let gate_drive_v = v(xdut.xnetwork.xpseudo.well) - v(xdut.xnetwork.xpseudo.gate)
let follower_margin_v = v(VDD) - v(xdut.xnetwork.xpseudo.shifted)
* middle-node range over which the well follower and its sources keep 100 mV of Vds
let follower_shift = v(xdut.xnetwork.xpseudo.shifted) - v(xdut.xnetwork.xpseudo.middle)
let follower_low_v = v(xdut.xnetwork.xpseudo.unit) + 0.1 - follower_shift
let follower_high_v = v(VDD) - 0.1 - follower_shift
echo "bias_unit_ua = $&bias_unit_ua"
echo "dc_offset_mv = $&dc_offset_mv"
echo "well_to_middle_mv = $&well_to_middle_mv"
echo "gate_drive_v = $&gate_drive_v"
echo "follower_margin_v = $&follower_margin_v"
echo "follower_low_v = $&follower_low_v"
echo "follower_high_v = $&follower_high_v"

* DC output shift with a stray current out of the well
let out_base = v(OUT)
set out_base = $&out_base
let well_shift_0f_mv = 0
echo "well_shift_0f_mv = $&well_shift_0f_mv"
alter istray dc = 24f
op
let well_shift_24f_mv = (v(OUT) - $out_base)*1e3
echo "well_shift_24f_mv = $&well_shift_24f_mv"
alter istray dc = 500f
op
let well_shift_500f_mv = (v(OUT) - $out_base)*1e3
echo "well_shift_500f_mv = $&well_shift_500f_mv"
alter istray dc = 5p
op
let well_shift_5p_mv = (v(OUT) - $out_base)*1e3
echo "well_shift_5p_mv = $&well_shift_5p_mv"
alter istray dc = 0

ac dec 20 0.01 1e9

* closed-loop gain and high-pass corner
let closed = abs(v(OUT)/v(IN))
meas ac gain_mid find closed at=1e4
let gain_db = db(gain_mid)
let corner_level = gain_mid/sqrt(2)
meas ac hp_corner_hz when closed=$&corner_level rise=1
meas ac lp_corner_hz when closed=$&corner_level fall=1
echo "gain_db = $&gain_db"

* middle node's swing as a share of the output's, at 10 kHz
let share = real((v(xdut.xnetwork.xpseudo.middle) - v(xdut.virtual))/(v(OUT) - v(xdut.virtual)))
meas ac mid_share find share at=1e4
let mid_swing_pct = 100*mid_share
echo "mid_swing_pct = $&mid_swing_pct"

* loop gain and phase margin
let loop = -v(OTA_OUT)/v(FEEDBACK)
let loop_mag = abs(loop)
let loop_phase = 180*cph(loop)/pi
meas ac crossover_hz when loop_mag=1 fall=last
meas ac phase_at_crossover find loop_phase when loop_mag=1 fall=last
let pm_deg = 180 + phase_at_crossover
echo "pm_deg = $&pm_deg"

* signal-dependent offset: mean of the amplifier output over the last 10 cycles with the
* modulation on against DC light only; the drift of that mean and of the element's gate
* over the 10 cycles before shows that the element's bias nodes have settled
save vamp xamp.virtual xamp.xnetwork.xpseudo.gate
let tend_dc = 6u + 40*100u
let tend_mod = 6u + 160*100u
let tlast_dc = tend_dc - 1m
let tprev_dc = tend_dc - 2m
let tlast_mod = tend_mod - 1m
let tprev_mod = tend_mod - 2m
set tend_dc = "$&tend_dc"
set tend_mod = "$&tend_mod"
set tlast_dc = "$&tlast_dc"
set tprev_dc = "$&tprev_dc"
set tlast_mod = "$&tlast_mod"
set tprev_mod = "$&tprev_mod"
* the trapezoidal method rings without end on the LO edges here, so each run uses gear
alterparam idc=20n
alterparam depth=0
reset
option method=gear
tran 1u $tend_dc 0 1u
meas tran mean_last avg v(vamp) from=$tlast_dc to=$tend_dc
meas tran mean_prev avg v(vamp) from=$tprev_dc to=$tlast_dc
meas tran virtual_last avg v(xamp.virtual) from=$tlast_dc to=$tend_dc
meas tran gate_last avg v(xamp.xnetwork.xpseudo.gate) from=$tlast_dc to=$tend_dc
meas tran gate_prev avg v(xamp.xnetwork.xpseudo.gate) from=$tprev_dc to=$tlast_dc
let drift = abs(mean_last - mean_prev)*1e3
let gate_drift = abs(gate_last - gate_prev)*1e3
set mean0 = "$&mean_last"
set drift0 = "$&drift"
set virtual0 = "$&virtual_last"
set gate_drift0 = "$&gate_drift"

alterparam idc=20n
alterparam depth=0.015
reset
option method=gear
tran 1u $tend_mod 0 1u
meas tran mean_last avg v(vamp) from=$tlast_mod to=$tend_mod
meas tran mean_prev avg v(vamp) from=$tprev_mod to=$tlast_mod
meas tran virtual_last avg v(xamp.virtual) from=$tlast_mod to=$tend_mod
meas tran gate_last avg v(xamp.xnetwork.xpseudo.gate) from=$tlast_mod to=$tend_mod
meas tran gate_prev avg v(xamp.xnetwork.xpseudo.gate) from=$tprev_mod to=$tlast_mod
let drift = abs(mean_last - mean_prev)*1e3
let gate_drift = abs(gate_last - gate_prev)*1e3
set mean1 = "$&mean_last"
set drift1 = "$&drift"
set virtual1 = "$&virtual_last"
set gate_drift1 = "$&gate_drift"

alterparam idc=500n
alterparam depth=0
reset
option method=gear
tran 1u $tend_dc 0 1u
meas tran mean_last avg v(vamp) from=$tlast_dc to=$tend_dc
meas tran mean_prev avg v(vamp) from=$tprev_dc to=$tlast_dc
meas tran virtual_last avg v(xamp.virtual) from=$tlast_dc to=$tend_dc
meas tran gate_last avg v(xamp.xnetwork.xpseudo.gate) from=$tlast_dc to=$tend_dc
meas tran gate_prev avg v(xamp.xnetwork.xpseudo.gate) from=$tprev_dc to=$tlast_dc
let drift = abs(mean_last - mean_prev)*1e3
let gate_drift = abs(gate_last - gate_prev)*1e3
set mean2 = "$&mean_last"
set drift2 = "$&drift"
set virtual2 = "$&virtual_last"
set gate_drift2 = "$&gate_drift"

alterparam idc=500n
alterparam depth=0.015
reset
option method=gear
tran 1u $tend_mod 0 1u
meas tran mean_last avg v(vamp) from=$tlast_mod to=$tend_mod
meas tran mean_prev avg v(vamp) from=$tprev_mod to=$tlast_mod
meas tran virtual_last avg v(xamp.virtual) from=$tlast_mod to=$tend_mod
meas tran gate_last avg v(xamp.xnetwork.xpseudo.gate) from=$tlast_mod to=$tend_mod
meas tran gate_prev avg v(xamp.xnetwork.xpseudo.gate) from=$tprev_mod to=$tlast_mod
let drift = abs(mean_last - mean_prev)*1e3
let gate_drift = abs(gate_last - gate_prev)*1e3
set mean3 = "$&mean_last"
set drift3 = "$&drift"
set virtual3 = "$&virtual_last"
set gate_drift3 = "$&gate_drift"

let signal_offset_20n_mv = ($mean1 - $mean0)*1e3
let signal_offset_500n_mv = ($mean3 - $mean2)*1e3
let signal_offset_mv = max(abs(signal_offset_20n_mv), abs(signal_offset_500n_mv))
let settle_drift_mv = max(max($drift0, $drift1), max($drift2, $drift3))
let virtual_offset_mv = max(abs($virtual1 - $virtual0), abs($virtual3 - $virtual2))*1e3
let gate_drift_mv = max(max($gate_drift0, $gate_drift1), max($gate_drift2, $gate_drift3))
echo "signal_offset_20n_mv = $&signal_offset_20n_mv"
echo "signal_offset_500n_mv = $&signal_offset_500n_mv"
echo "signal_offset_mv = $&signal_offset_mv"
echo "settle_drift_mv = $&settle_drift_mv"
echo "gate_drift_mv = $&gate_drift_mv"
echo "virtual_offset_mv = $&virtual_offset_mv"
.endc
.end
