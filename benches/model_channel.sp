model_channel: I and Q of the transistor channel at 20 nA, modulation at 0 then 180 degrees
.include channel.inc
.include trim_idle.inc

* Readings 120 cycles after the start and after the flip, 0.5 us before PHI1I rises. C2 and the
* amplifier's DC level are still settling there, so the model bench reads its own run at the
* instants that this run echoes, not at a settled value. At 100 cycles the outputs' slow DC drift,
* which the model lacks, still differed between the two readings and moved error_pct by up to 1.2%.
* The flip falls on a rising zero crossing, as in the magnitude bench. The amplifier's DC level
* recovers slowly from a flip, and a flip on a falling crossing read 200 cycles later gave 2.5 mV
* more swing at 180 degrees.
.param cycles=120
.param idc=20n depth=0.015 fmod=10k
.param tflip={(cycles+1)*period} tread0={cycles*period+5.5u} tread1={(2*cycles+1)*period+5.5u}
.csparam tflip={tflip}
.csparam tread0={tread0}
.csparam tread1={tread1}
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time)*(time < {tflip} ? 1 : -1))

.options klu

.control
save v(outi) v(outq)
echo "flip_s = $&tflip"
echo "first_reading_s = $&tread0"
echo "second_reading_s = $&tread1"
let tstop = tread1 + 5u
tran 1u $&tstop
meas tran ri0 find v(outi) at=$&tread0
meas tran rq0 find v(outq) at=$&tread0
meas tran ri1 find v(outi) at=$&tread1
meas tran rq1 find v(outq) at=$&tread1
.endc
.end
