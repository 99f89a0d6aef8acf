settling: I after the modulation is switched on, cycles to within 5% of the value at 250 cycles
.include channel.inc
.include trim_idle.inc

.param idc=20n depth=0.015 fmod=10k
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time))

.control
save v(outi)
tran 1u 25.01m
* one reading a cycle, 0.5 us before PHI1I rises
let ncycles = 250
let reading = vector(ncycles + 1)
let n = 0
while n <= ncycles
  let tn = 6u + n*100u - 0.5u
  if n = 0
    let tn = 5u
  end
  meas tran vn find v(outi) at=$&tn
  let reading[n] = vn
  let n = n + 1
end
.endc
.end
