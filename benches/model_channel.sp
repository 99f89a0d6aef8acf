model_channel: I and Q of the transistor channel at 20 nA, modulation at 0 then 180 degrees
.include channel.inc
.include trim_idle.inc

* the flip falls on a zero crossing, 200.5 cycles after the LO starts
.param idc=20n depth=0.015 fmod=10k tflip=20.05m
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time)*(time < {tflip} ? 1 : -1))

.options klu

.control
save v(outi) v(outq)
* readings 200 cycles after the start and 200.5 after the flip, 0.5 us before PHI1I rises
tran 1u 40.11m
meas tran ri0 find v(outi) at=20.0055m
meas tran rq0 find v(outq) at=20.0055m
meas tran ri1 find v(outi) at=40.1055m
meas tran rq1 find v(outq) at=40.1055m
.endc
.end
