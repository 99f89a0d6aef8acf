noise: input-referred depth noise at 20 nA in the demodulator's 80 Hz band, a lower bound from .noise
* ngspice finds no operating point for .noise on any circuit that holds the feedback element
* (its pA nodes): the noise analysis falls back to a transient start that leaves the amplifier
* at a rail, while .op and .ac on the same circuit converge. So the front end is taken apart
* here: the photoreceptor on its real load, and the OTA on its real load, each converging in
* .noise, and the amplifier's closed loop is taken from its capacitor ratio.

* supply, reference and bias
vdd VDD 0 {vdd}
vref_source vref_ideal 0 dc {vref} ac 0
rvref VREF vref_ideal 1k
xbias VDD 0 VBN VBP VCN VCP bias

* photoreceptor on the photodiode and Cin
* Cin ends on the virtual ground, an AC ground once the loop is closed; its 78 units of
* 2 x 2 um are drawn here as one plate of the same area.
.param idc=20n
xpr VDD PD 0 photoreceptor
cpd PD 0 1p
ipd PD 0 dc {idc} ac {idc}
xcin PD VREF sky130_fd_pr__cap_mim_m3_1 w=17.66 l=17.66

* OTA open loop on its amplifier load, DC-closed through the inductor
xota VDD 0 VREF INN OUT VBN VBP VCN VCP ota_fc
lloop OUT INN 1e9
cinject INN inject 1
vinject inject 0 dc 0 ac 1
xcf OUT INN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cpseudo OUT 0 10f
cplate OUT 0 3f
xlohigh 0 0 0 VDD VDD phi_high sky130_fd_sc_hd__inv_1
xlolow VDD 0 0 VDD VDD phi_low sky130_fd_sc_hd__inv_1
xs1i OUT c1i phi_high phi_low VDD 0 sample_switch
xc1i c1i 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs1q OUT c1q phi_low phi_high VDD 0 sample_switch
xc1q c1q 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* run temperature, read out at the operating point for kT
btemp temp_c 0 v=temper

* demodulator: C1 one 4 x 4 um unit and C2 32 units, read in 80 Hz of noise bandwidth
* The drawn core's a of about 1/25 gives it 102 Hz, so its noise is about 13% above these figures.
.param c1=34f c2=1.09p bandwidth=80 fsample=10k
* noise gain of the OTA referred to PD: (Cin + Cf with the element's balance units) over Cin
.param otagain=1.03
.csparam idc={idc}
.csparam c1={c1}
.csparam c2={c2}
.csparam bandwidth={bandwidth}
.csparam fsample={fsample}
.csparam otagain={otagain}

.control
* run temperature, for kT
op
let tempk = v(temp_c) + 273.15

* signal at PD per unit of depth, and the OTA's unity-gain frequency
ac lin 1 10k 10k
let pdgain = mag(v(pd))
ac dec 20 1k 100meg
let loopgain = mag(v(out)/v(inn))
meas ac ugf_hz when loopgain=1 fall=1
let closed_hz = ugf_hz/(1 + 50*otagain)

* photoreceptor: density at 10 kHz, then the total over the band
* A noise run at one frequency leaves its spectrum as the current plot, a sweep its total.
noise v(pd) ipd lin 1 10k 10k
let density = mag(onoise_spectrum)
set pr_density = "$&density"
noise v(pd) ipd dec 20 100 10meg
set pr_total = "$&onoise_total"

* OTA: input-referred density at 10 kHz, then the total up to the closed loop's corner
setplot ac2
set closed_hz = "$&closed_hz"
noise v(out) vref_source lin 1 10k 10k
let density = mag(inoise_spectrum)
set ota_density = "$&density"
noise v(out) vref_source dec 20 100 $closed_hz
set ota_total = "$&inoise_total"

* depth terms, input-referred, in percent
let q = 1.602e-19
let k = 1.381e-23
let kt = k*op1.tempk
let gain = ac1.pdgain
let shot = 100*sqrt(2*q*bandwidth/idc)
let photoreceptor = 100*$pr_density*sqrt(bandwidth)/gain
let amplifier = 100*$ota_density*otagain*sqrt(bandwidth)/gain

* The sampler folds the whole band of vamp into the demodulator's band: each sample carries
* the total variance, which the C1/C2 recursion passes with a weight of a/(2 - a), that is twice
* the noise bandwidth over the sampling rate.
* That weight holds for white samples only, and the OTA is integrated from 100 Hz, so its 1/f
* noise near the high-pass corner, inside the band, is left out and the total is a lower bound.
let fold = 2*bandwidth/fsample
let photoreceptor_sampled = 100*$pr_total*sqrt(fold)/gain
let amplifier_sampled = 100*$ota_total*otagain*sqrt(fold)/gain

* kT/C of C2, and of C1 through the recursion, referred to PD through the gain of 50
let ktc = 100*sqrt(kt/c2 + fold*kt/c1)/(50*gain)

let continuous = sqrt(shot^2 + photoreceptor^2 + amplifier^2 + ktc^2)
let total = sqrt(shot^2 + photoreceptor_sampled^2 + amplifier_sampled^2 + ktc^2)
let gain_mv = gain*1e3

echo "pd_gain_mv = $&gain_mv"
echo "closed_loop_hz = $closed_hz"
echo "shot_noise_pct = $&shot"
echo "photoreceptor_noise_pct = $&photoreceptor"
echo "amplifier_noise_pct = $&amplifier"
echo "photoreceptor_sampled_pct = $&photoreceptor_sampled"
echo "amplifier_sampled_pct = $&amplifier_sampled"
echo "ktc_noise_pct = $&ktc"
echo "depth_noise_continuous_pct = $&continuous"
echo "depth_noise_pct = $&total"
.endc
.end
