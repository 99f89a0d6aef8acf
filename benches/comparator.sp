comparator offset through the trim mux, both input orders
.param level = 0
.param swap = 0

xmux VDD 0 OUTI OUTQ VREF SELQ SWAP SAMPLE CP CN trim_mux
xcomp VDDC 0 CP CN CLK OUT comparator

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
* opens 100 ns before each strobe.
vselq selqsource 0 0
rselq selqsource SELQ 100
vswap swapsource 0 {swap * vdd}
rswap swapsource SWAP 100
vsample samplesource 0 pulse({vdd} 0 0.4u 1n 1n 0.7u 1u)
rsample samplesource SAMPLE 100
vclk clksource 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
rclk clksource CLK 100

* output load
cout OUT 0 5f

* Tight tolerances are needed because the hold capacitors float during the strobe.
* The defaults let their charge drift by a millivolt and scramble decisions near the trip point.
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-16

.control
save v(OUT) v(CP) v(CN) v(xcomp.tail) i(vsupplycomp)

* binary search of the OUTI level that flips the decision, for each order
* Search state lives in shell variables because every tran opens a new plot.
foreach order 0 1
  alterparam swap = $order
  set low = -0.016
  set high = 0.016
  let step = 0
  while step < 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam level = $middle
    reset
    tran 2n 1.95u
    let decision = v(OUT)[length(v(OUT)) - 1] gt 0.5 * v(VDDC)[0]
    * straight: OUT high means OUTI is above the trip point; swapped: below it
    if decision eq (1 - $order)
      set high = $middle
    else
      set low = $middle
    end
    if $order eq 0
      meas tran tail_high find v(xcomp.tail) at=1.53u
      meas tran pair_cm find v(CP) at=1.53u
      meas tran idle_current avg i(vsupplycomp) from=1.2u to=1.45u
      let pair_vsg = (tail_high - pair_cm) * 1e3
      let idle = -idle_current * 1e9
      set pair_vsg_keep = "$&pair_vsg"
      set idle_keep = "$&idle"
    end
    let step = step + 1
    set step_keep = "$&step"
    destroy all
    let step = $step_keep
  end
  let trip = ($low + $high) / 2
  if $order eq 0
    set trip_straight = "$&trip"
  else
    set trip_swapped = "$&trip"
  end
end

let offset_straight_mv = $trip_straight * 1e3
let offset_swapped_mv = $trip_swapped * 1e3
let offset_mv = ($trip_straight - $trip_swapped) / 2 * 1e3
let residual_mv = ($trip_straight + $trip_swapped) / 2 * 1e3
let pair_vsg_mv = $pair_vsg_keep
let idle_na = $idle_keep
echo "offset_mv = $&offset_mv"
echo "offset_straight_mv = $&offset_straight_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "residual_mv = $&residual_mv"
echo "pair_vsg_mv = $&pair_vsg_mv"
echo "idle_na = $&idle_na"
.endc
.end
