recovery: OUTI and OUTQ after a supply ramp or a light step, DC light, LO running, trim idle
.include channel.inc
.include trim_idle.inc

* cases: powerup=1 ramps VDD from 0 and skips the operating point,
* otherwise the light steps from ilight to istep at tstep from the settled operating point
.param powerup=0 ilight=20n istep=500n tstep=10m tramp=100u trun=120m
.csparam powerup_cs={powerup}
.csparam vdd_cs={vdd}
.csparam vref_cs={vref}
.csparam tstep_cs={tstep}
.csparam tramp_cs={tramp}
.csparam trun_cs={trun}
ipd PD 0 pwl(0 {ilight} {tstep} {ilight} {tstep+1u} {istep})

.control
save v(outi) v(outq) v(vdd) v(xdut.vamp) v(xdut.xamp.xnetwork.xpseudo.middle)
+ v(xdut.xamp.xnetwork.xpseudo.shifted) v(xdut.xamp.xnetwork.xpseudo.unit)

* run
if powerup_cs > 0
  set supply = "$&vdd_cs"
  set ramp = "$&tramp_cs"
  alter @vdd[pwl] = [ 0 0 $ramp $supply ]
  let tref = tramp_cs
  let tend = tref + trun_cs
  set tend = "$&tend"
  tran 1u $tend uic
else
  let tref = tstep_cs
  let tend = tref + trun_cs
  set tend = "$&tend"
  tran 1u $tend
end

* final values over the last 1 ms, and the same mean 10 ms earlier
let tlast = tend - 1m
let tprev_end = tend - 10m
let tprev = tend - 11m
set tlast = "$&tlast"
set tprev_end = "$&tprev_end"
set tprev = "$&tprev"
meas tran final_i avg v(outi) from=$tlast to=$tend
meas tran final_q avg v(outq) from=$tlast to=$tend
meas tran final_amp avg v(xdut.vamp) from=$tlast to=$tend
meas tran prev_i avg v(outi) from=$tprev to=$tprev_end
meas tran prev_q avg v(outq) from=$tprev to=$tprev_end
let drift_i_mv = abs(final_i - prev_i)*1e3
let drift_q_mv = abs(final_q - prev_q)*1e3
let drift_mv = max(drift_i_mv, drift_q_mv)

* level before a light step, and its drift over the 10 LO cycles before it
* A shift to the final value means little if the start itself was still moving.
if powerup_cs = 0
  let tbefore = tref - 1m
  let tearly = tref - 1.1m
  let tlate = tref - 100u
  set tref = "$&tref"
  set tbefore = "$&tbefore"
  set tearly = "$&tearly"
  set tlate = "$&tlate"
  meas tran before_i avg v(outi) from=$tbefore to=$tref
  meas tran before_q avg v(outq) from=$tbefore to=$tref
  meas tran early_i avg v(outi) from=$tearly to=$tbefore
  meas tran early_q avg v(outq) from=$tearly to=$tbefore
  meas tran late_i avg v(outi) from=$tlate to=$tref
  meas tran late_q avg v(outq) from=$tlate to=$tref
  let shift_i_mv = (final_i - before_i)*1e3
  let shift_q_mv = (final_q - before_q)*1e3
  let shift_mv = max(abs(shift_i_mv), abs(shift_q_mv))
  let start_drift_i_mv = (late_i - early_i)*1e3
  let start_drift_q_mv = (late_q - early_q)*1e3
  echo "shift_i_mv = $&shift_i_mv"
  echo "shift_q_mv = $&shift_q_mv"
  echo "shift_mv = $&shift_mv"
  echo "start_drift_i_mv = $&start_drift_i_mv"
  echo "start_drift_q_mv = $&start_drift_q_mv"
end

* last time outside 1 mV of the final value, after the step or the ramp
* Every point counts, not one reading a cycle, so LO ripple above 1 mV would show here.
let after = time gt tref
let outside_i = after * (abs(v(outi) - final_i) gt 1m)
let outside_q = after * (abs(v(outq) - final_q) gt 1m)
let last_i = vecmax(time * outside_i)
let last_q = vecmax(time * outside_q)
let recovery_i = max(last_i - tref, 0)*1e3
let recovery_q = max(last_q - tref, 0)*1e3
let recovery = max(recovery_i, recovery_q)

* A recovery counts only if both outputs entered the band before the drift window
* and stayed within 0.1 mV over it; otherwise the run was too short to show one.
let window_start = (tprev - tref)*1e3
let settled = (recovery lt window_start) and (drift_mv lt 0.1)
let final_i_mv = (final_i - vref_cs)*1e3
let final_q_mv = (final_q - vref_cs)*1e3
let final_amp_mv = (final_amp - vref_cs)*1e3

* the element's middle node and the Vds of its well follower and sources
* The follower's range from amp_loop assumes 100 mV of Vds on each.
let middle = v(xdut.xamp.xnetwork.xpseudo.middle)
let follower_vds = v(xdut.xamp.xnetwork.xpseudo.shifted) - v(xdut.xamp.xnetwork.xpseudo.unit)
let source_vds = v(vdd) - v(xdut.xamp.xnetwork.xpseudo.shifted)
let before = 1 - after
let middle_min_v = vecmin(middle + 10*before)
let middle_max_v = vecmax(middle - 10*before)
let follower_vds_min_mv = vecmin(follower_vds + 10*before)*1e3
let source_vds_min_mv = vecmin(source_vds + 10*before)*1e3
echo "middle_min_v = $&middle_min_v"
echo "middle_max_v = $&middle_max_v"
echo "follower_vds_min_mv = $&follower_vds_min_mv"
echo "source_vds_min_mv = $&source_vds_min_mv"

let run_ms = trun_cs*1e3
echo "run_ms = $&run_ms"
echo "final_i_mv = $&final_i_mv"
echo "final_q_mv = $&final_q_mv"
echo "final_amp_mv = $&final_amp_mv"
echo "drift_i_mv = $&drift_i_mv"
echo "drift_q_mv = $&drift_q_mv"
echo "settled = $&settled"
if settled > 0
  echo "recovery_i_ms = $&recovery_i"
  echo "recovery_q_ms = $&recovery_q"
  echo "recovery_ms = $&recovery"
else
  echo "recovery failed: the run is too short to show a settled final value"
end
.endc
.end
