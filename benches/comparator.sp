comparator offset through the trim mux, both input orders
.param level = 0
.param swap = 0

xmux VDD 0 OUTI OUTQ VREF SELQ SWAP SAMPLE CP CN trim_mux
xcomp VDDC 0 CP CN CLK OUT RST_N comparator

* supplies, the comparator on its own for the idle current
vsupply VDD 0 {vdd}
vsupplycomp VDDC 0 {vdd}

* buffer outputs as seen by the mux
voutisource outisource 0 {vref + level}
routi outisource OUTI 10k
couti OUTI 0 2p
voutqsource outqsource 0 {vref}
routq outqsource OUTQ 10k
coutq OUTQ 0 2p

* reference
vrefsource refsource 0 {vref}
rref refsource VREF 1k

* controls
* SAMPLE is high through the operating point and again from 1.1 to 1.4 us, so the mux
* opens 100 ns before each strobe. The strobe at 0.5 us leaves a decision in the latch
* before the one that is read at 1.5 us.
vselq selqsource 0 0
rselq selqsource SELQ 100
vswap swapsource 0 {swap * vdd}
rswap swapsource SWAP 100
vsample samplesource 0 pulse({vdd} 0 0.4u 1n 1n 0.7u 1u)
rsample samplesource SAMPLE 100
vclk clksource 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
rclk clksource CLK 100
vreset resetsource 0 {vdd}
rreset resetsource RST_N 100

* output load
cout OUT 0 5f

* Tight tolerances are needed because the hold capacitors float during the strobe.
* The defaults let their charge drift by a millivolt and scramble decisions near the trip point.
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-16

.control
save v(OUT) v(CP) v(VDDC) v(xcomp.tail) v(xcomp.outp) v(xcomp.outn) i(vsupplycomp)

* search window and steps
* The window is +/-64 mV and 10 halvings leave a 125 uV interval. A trip point
* within two intervals of an edge is an edge hit.
set window = 0.064
let steps = 10
let resolution = 2 * $window / 2^steps
set resolution = "$&resolution"
let edge_count = 0
set edge_keep = 0

* binary search of the OUTI level that flips the decision, for each order
* Search state lives in shell variables because every tran opens a new plot.
foreach order 0 1
  alterparam swap = $order
  let low = -$window
  let high = $window
  set low = "$&low"
  set high = "$&high"
  let step = 0
  while step < steps
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam level = $middle
    reset
    tran 2n 1.95u 0 20n
    let decision = v(OUT)[length(v(OUT)) - 1] gt 0.5 * v(VDDC)[0]
    * straight: OUT high means OUTI is above the trip point; swapped: below it
    if decision eq (1 - $order)
      set high = $middle
    else
      set low = $middle
    end
    if $order eq 0
      meas tran idle_current avg i(vsupplycomp) from=1.2u to=1.45u
      let idle = -idle_current * 1e9
      set idle_keep = "$&idle"
    end
    let step = step + 1
    set step_keep = "$&step"
    destroy all
    let step = $step_keep
  end
  let trip = ($low + $high) / 2
  let edge_count = $edge_keep + (abs(trip) gt ($window - 2 * $resolution))
  set edge_keep = "$&edge_count"
  if $order eq 0
    set trip_straight = "$&trip"
  else
    set trip_swapped = "$&trip"
  end
end

* decision check 2 mV either side of the straight trip point
* Each run must decide the right way with the latch nodes split by most of the supply,
* and the slower of the two gives the decision time after the strobe's mid-edge.
alterparam swap = 0
set pair_vsg_keep = 0
set tail_vsd_keep = 0
set decisions_keep = 0
set slowest_keep = 0
foreach side 1 -1
  let check = $trip_straight + $side * 0.002
  set check = "$&check"
  alterparam level = $check
  reset
  tran 2n 1.95u 0 20n
  let supply = v(VDDC)[0]
  let last = length(v(OUT)) - 1
  let split = v(xcomp.outp) - v(xcomp.outn)
  let right = (v(OUT)[last] gt 0.5 * supply) eq ($side gt 0)
  let full = ($side * split[last]) gt 0.8 * supply
  let decided = abs(split) gt 0.5 * supply
  let late = (time gt 1.5005e-6) * decided
  let decision_time = vecmin(time + 1 - late) - 1.5005e-6
  let slowest = $slowest_keep
  if decision_time gt slowest
    let slowest = decision_time
  end
  let decisions = $decisions_keep + right * full
  set decisions_keep = "$&decisions"
  set slowest_keep = "$&slowest"
  if ($side gt 0) and (decision_time lt 4e-7)
    let decided_at = 1.5005e-6 + decision_time
    set decided_at = "$&decided_at"
    meas tran tail_volts find v(xcomp.tail) at=$decided_at
    meas tran pair_gate find v(CP) at=$decided_at
    let pair_vsg = (tail_volts - pair_gate) * 1e3
    let tail_vsd = (supply - tail_volts) * 1e3
    set pair_vsg_keep = "$&pair_vsg"
    set tail_vsd_keep = "$&tail_vsd"
  end
  destroy all
end

* figures
let offset_mv = ($trip_straight - $trip_swapped) / 2 * 1e3
let offset_straight_mv = $trip_straight * 1e3
let offset_swapped_mv = $trip_swapped * 1e3
let residual_mv = ($trip_straight + $trip_swapped) / 2 * 1e3
let edge_hits = $edge_keep
let correct_decisions = $decisions_keep
let decision_ns = $slowest_keep * 1e9
let pair_vsg_mv = $pair_vsg_keep
let tail_vsd_mv = $tail_vsd_keep
let idle_na = $idle_keep
echo "offset_mv = $&offset_mv"
echo "offset_straight_mv = $&offset_straight_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "residual_mv = $&residual_mv"
echo "edge_hits = $&edge_hits"
echo "correct_decisions = $&correct_decisions"
echo "decision_ns = $&decision_ns"
echo "pair_vsg_mv = $&pair_vsg_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "idle_na = $&idle_na"
.endc
.end
