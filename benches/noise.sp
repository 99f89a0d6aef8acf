noise: input-referred depth noise of the front end at 20 nA in 80 Hz, estimated from .noise
.include channel.inc
.include trim_idle.inc

* ac of one unit of depth: the photocurrent itself
.param idc=20n
ipd PD 0 dc {idc} ac {idc}

.control
* .noise holds the phases at their operating-point levels (all high), so the amplifier sees
* C1 and C2 together; a sampled circuit folds more noise than this continuous estimate shows
ac lin 1 10k 10k
let gain = mag(v(xdut.vamp))
noise v(xdut.vamp) ipd lin 3 9.96k 10.04k
setplot noise1
let density = onoise_spectrum[1]
let vn = density*sqrt(80)
let depthpct = 100*vn/ac1.gain
let nvpp = density*1e9
echo "vamp_noise_nv_rthz = $&nvpp"
echo "depth_noise_pct = $&depthpct"
.endc
.end
