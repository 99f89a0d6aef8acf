magnitude: I, Q and magnitude at 20 nA and 500 nA, modulation at 0 then 180 degrees
.include channel.inc
.include trim_idle.inc

.param idc=20n depth=0.015 fmod=10k tflip=15.5m
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time)*(time < {tflip} ? 1 : -1))

.options klu

.control
save v(outi) v(outq)
* readings 154 cycles after the start and after the flip, 0.5 us before PHI1I rises,
* each with its twin ten cycles earlier
* C2 still moves up to 0.48 mV over the last 10 cycles after the flip at ff, but the same
* share is left in both halves, so the magnitude moved by at most 0.1 mV against readings
* at cycle 204.
let tread0 = 6u + 154*100u - 0.5u
let tread1 = 6u + 309*100u - 0.5u
let tb0 = tread0 - 1m
let tb1 = tread1 - 1m
let i0 = vector(2)
let q0 = vector(2)
let i1 = vector(2)
let q1 = vector(2)
let i0b = vector(2)
let q0b = vector(2)
let i1b = vector(2)
let q1b = vector(2)
let level = 0
foreach current 20n 500n
  alterparam idc=$current
  reset
  tran 1u 30.91m
  meas tran ri0 find v(outi) at=$&tread0
  meas tran rq0 find v(outq) at=$&tread0
  meas tran ri1 find v(outi) at=$&tread1
  meas tran rq1 find v(outq) at=$&tread1
  meas tran ri0b find v(outi) at=$&tb0
  meas tran rq0b find v(outq) at=$&tb0
  meas tran ri1b find v(outi) at=$&tb1
  meas tran rq1b find v(outq) at=$&tb1
  let i0[level] = ri0
  let q0[level] = rq0
  let i1[level] = ri1
  let q1[level] = rq1
  let i0b[level] = ri0b
  let q0b[level] = rq0b
  let i1b[level] = ri1b
  let q1b[level] = rq1b
  let level = level + 1
end
wrdata magnitude.txt i0 q0 i1 q1 i0b q0b i1b q1b
.endc
.end
