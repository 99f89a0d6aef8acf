amp_recovery amplifier output recovery after light steps, with the real feedback element
.include ../spice/amplifier.spice

* supply and reference
vdd VDD 0 {vdd}
vref_source vref_ideal 0 {vref}
rvref VREF vref_ideal 1k

* biases
xbias VDD 0 VBN VBP VCN VCP bias
xprb VDD 0 VBN VPR pseudo_res_bias

* photodiode stepped from ilight to istep at 1 ms
.param ilight=20n istep=500n tstep=1m
xpr VDD PD 0 photoreceptor
cpd PD 0 1p
ipd PD 0 pwl(0 {ilight} {tstep} {ilight} {tstep+1u} {istep})
xamp VDD 0 PD VREF vamp VBN VBP VCN VCP VPR amplifier
* C1 and the output wiring, estimated; the LO is left out so that runs of 400 ms stay short
cvamp vamp 0 50f

.control
save vamp PD xamp.xnetwork.xpseudo.gate xamp.xnetwork.xpseudo.middle xamp.virtual
let tstop = 400m
set tstop = "$&tstop"
* time from the step until the output stays within 1 mV of its value at the end
alterparam ilight=20n
alterparam istep=500n
reset
tran 10u $tstop 0 100u
meas tran final avg v(vamp) from=390m to=400m
let error = abs(v(vamp) - final)
meas tran last_out when error=1m cross=last
let recovery_ms = (last_out - 1m)*1e3
echo "recovery_20n_500n_ms = $&recovery_ms"

alterparam ilight=500n
alterparam istep=20n
reset
tran 10u $tstop 0 100u
meas tran final avg v(vamp) from=390m to=400m
let error = abs(v(vamp) - final)
meas tran last_out when error=1m cross=last
let recovery_ms = (last_out - 1m)*1e3
echo "recovery_500n_20n_ms = $&recovery_ms"

alterparam ilight=40n
alterparam istep=20n
reset
tran 10u $tstop 0 100u
meas tran final avg v(vamp) from=390m to=400m
let error = abs(v(vamp) - final)
meas tran last_out when error=1m cross=last
let recovery_ms = (last_out - 1m)*1e3
echo "recovery_40n_20n_ms = $&recovery_ms"

alterparam ilight=500n
alterparam istep=250n
reset
tran 10u $tstop 0 100u
meas tran final avg v(vamp) from=390m to=400m
let error = abs(v(vamp) - final)
meas tran last_out when error=1m cross=last
let recovery_ms = (last_out - 1m)*1e3
echo "recovery_500n_250n_ms = $&recovery_ms"

.endc
.end
