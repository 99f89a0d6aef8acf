model_channel: I and Q of the transistor channel at 20 nA, modulation at 0 then 180 degrees
.include channel.inc
.include trim_idle.inc

* The flip falls on a rising zero crossing 201 cycles in, as in the magnitude bench. The
* amplifier's DC level recovers slowly from a flip, and a flip on a falling crossing read
* 200 cycles later gave 2.5 mV more swing at 180 degrees.
.param idc=20n depth=0.015 fmod=10k tflip=20.1m
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time)*(time < {tflip} ? 1 : -1))

.options klu

.control
save v(outi) v(outq)
* readings 200 cycles after the start and after the flip, 0.5 us before PHI1I rises
tran 1u 40.11m
meas tran ri0 find v(outi) at=20.0055m
meas tran rq0 find v(outq) at=20.0055m
meas tran ri1 find v(outi) at=40.1055m
meas tran rq1 find v(outq) at=40.1055m
.endc
.end
