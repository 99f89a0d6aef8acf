settling: I after the modulation is switched on, cycles to within 5% of the value at 200 cycles
.include channel.inc
.include trim_idle.inc

.param idc=20n depth=0.015 fmod=10k
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time))

.options klu

.control
save v(outi)
tran 1u 20.01m
* one reading a cycle, 0.5 us before PHI1I rises
* The last reading is at cycle 200, which R3 allows, where the C1/C2 step has 0.03% left with
* a = 1/25. At ss a slow tail of the amplifier still moves I by 0.17% of its step between cycles
* 200 and 250, so the count there reads 84 against 85 at 250 cycles.
let ncycles = 200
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
