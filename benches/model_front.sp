model_front: photoreceptor and amplifier small-signal parameters at 20 nA
.include ../spice/amplifier.spice

vdd VDD 0 {vdd}
vref_source vref_ideal 0 {vref}
rvref VREF vref_ideal 1k
xbias VDD 0 VBN VBP VCN VCP bias
xprb VDD 0 VBN VPR pseudo_res_bias

* photodiode at 20 nA on its 1 pF, the photoreceptor and the amplifier
xpr VDD PD 0 photoreceptor
cpd PD 0 1p
ipd PD 0 dc 20n ac 1
xamp VDD 0 PD VREF vamp VBN VBP VCN VCP VPR amplifier
* test current for the output impedance, off in the first sweep
iout 0 vamp dc 0 ac 0

* load: the output wiring and the drawn core with PHI1I closed, as while I is sampled
cvamp vamp 0 10f
xcore VDD 0 vamp VDD 0 0 VDD 0 VDD 0 VDD OUTI OUTQ
+ VBN VBP VCN VCP VDD 0 0 0 0 VDD 0 0 0 0 demod_core
cli OUTI 0 2p
clq OUTQ 0 2p

.control
op
let pd_dc_v = v(pd)
let vamp_dc_v = v(vamp)
echo "pd_dc_v = $&pd_dc_v"
echo "vamp_dc_v = $&vamp_dc_v"

* PD impedance per ampere, and the amplifier from PD to vamp
ac dec 40 0.1 100meg
let zpd = mag(v(pd))
let amp = mag(v(vamp)/v(pd))
meas ac zpd_low find zpd at=10
meas ac amp_peak max amp
let pd_level = zpd_low/sqrt(2)
let amp_level = amp_peak/sqrt(2)
meas ac pd_pole_hz when zpd=$&pd_level fall=1
meas ac hp_corner_hz when amp=$&amp_level rise=1
meas ac lp_corner_hz when amp=$&amp_level fall=last
let amp_phase = 180*cph(v(vamp)/v(pd))/pi
meas ac amp_phase_10k_deg find amp_phase at=10k
meas ac amp_10k find amp at=10k
let slope_v = 20n*zpd_low
echo "slope_v = $&slope_v"
echo "amp_gain = $&amp_peak"

* closed-loop output impedance at 10 kHz, for the core's source resistor
alter ipd acmag = 0
alter iout acmag = 1
ac lin 1 10k 10k
let zout_10k_ohm = mag(v(vamp))
echo "zout_10k_ohm = $&zout_10k_ohm"
.endc
.end
