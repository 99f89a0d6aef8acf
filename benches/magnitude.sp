magnitude: I, Q and magnitude at 20 nA and 500 nA, modulation at 0 then 180 degrees
.include channel.inc
.include trim_idle.inc

.param idc=20n depth=0.015 fmod=10k tflip=20.5m
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time)*(time < {tflip} ? 1 : -1))

.control
save v(outi) v(outq) v(vref)
* readings 204 cycles after the start and after the flip, 0.5 us before PHI1I rises
let tread0 = 6u + 204*100u - 0.5u
let tread1 = 6u + 409*100u - 0.5u
let tback = 10*100u
let worst = 0
let level = 0
foreach current 20n 500n
  alterparam idc=$current
  reset
  tran 0.1u 40.91m
  meas tran i0 find v(outi) at=$&tread0
  meas tran q0 find v(outq) at=$&tread0
  meas tran i1 find v(outi) at=$&tread1
  meas tran q1 find v(outq) at=$&tread1
  let tb0 = tread0 - tback
  let tb1 = tread1 - tback
  meas tran i0b find v(outi) at=$&tb0
  meas tran q0b find v(outq) at=$&tb0
  meas tran i1b find v(outi) at=$&tb1
  meas tran q1b find v(outq) at=$&tb1
  let ival = (i0 - i1)/2
  let qval = (q0 - q1)/2
  let mag = sqrt(ival*ival + qval*qval)*1000
  meas tran vr find v(vref) at=$&tread0
  let dc = ((i0 + i1)/2 - vr)*1000
  let drift = vector(4)
  let drift[0] = abs(i0 - i0b)*1000
  let drift[1] = abs(q0 - q0b)*1000
  let drift[2] = abs(i1 - i1b)*1000
  let drift[3] = abs(q1 - q1b)*1000
  let dmax = vecmax(drift)
  if dmax > worst
    let worst = dmax
  end
  if level = 0
    let mag20 = mag
    let ival20 = ival*1000
    let qval20 = qval*1000
    let dc20 = dc
    echo "i_20n_mv = $&ival20"
    echo "q_20n_mv = $&qval20"
    echo "mag_20n_mv = $&mag20"
    echo "outi_dc_20n_mv = $&dc20"
  else
    let mag500 = mag
    let ival500 = ival*1000
    let qval500 = qval*1000
    echo "i_500n_mv = $&ival500"
    echo "q_500n_mv = $&qval500"
    echo "mag_500n_mv = $&mag500"
  end
  let level = level + 1
end
let ratio = 20*log10(mag20/mag500)
echo "ratio_db = $&ratio"
echo "settle_10cycle_mv = $&worst"
.endc
.end
