trim: SAR offset trim of I and Q by trim_sar in d_cosim, DC light, LO running
.include channel.inc

* Decisions near the trip point follow the solver: at the default reltol, 1 and 6 of the 20
* decisions of two samples moved against a run at the comparator bench's tolerances, and
* reltol 1e-4 alone gave 39 of those 40 decisions and every held code at half that run's cost.
.options klu reltol=1e-4

* DC light only
.param idc=20n
ipd PD 0 dc {idc}

* trim timing: the LO starts at 6 us, the trim after 40 cycles, readings 0.5 us before PHI1I rises
* Nothing builds up on C2 from the LO any more, but the amplifier's DC output still settles to the
* LO's kicks over its high-pass time constant from the operating point, where the LO is held, so
* both outputs' drifts over the 10 cycles before the trim are printed.
* The run starts from the DC operating point, where every pA node of the feedback element already
* sits close to where it settles, so it stands in for a user who waits the datasheet's time after
* power-up or a light change. Those waits come from the power-up and light-step runs of make
* crossings, which this bench does not repeat.
.param cycles_before=40
.param tstart={6u + cycles_before*period + 1u}
.param tclock={tstart - 5u}
.param trimclocks=135
.csparam tstart={tstart}
.csparam tbefore={tstart - 1.5u}
.csparam tafter={tstart - 1u + 2*period - 0.5u}

* trim clock, reset and start, each through an adc bridge
* TRIM_RST_N is low through the operating point, which also holds the comparator's output latch.
* The co-simulated logic only sees a reset that starts at time zero on a clock edge, so three
* clocks run inside the reset. The trim's clocks start five cycles before TRIM_START and stop a
* few cycles after TRIM_DONE, so the LO cycles on either side run at a long step.
vtrimclkreset trimclk_reset 0 pulse(0 {vdd} 0.1u 2n 2n 0.15u 0.4u 3)
vtrimclk trimclk_src trimclk_reset pulse(0 {vdd} {tclock} 2n 2n 0.5u 1u {trimclocks})
rtrimclk trimclk_src trimclk 1k
vtrimrst trimrst_src 0 pwl(0 0 1.5u 0 1.502u {vdd})
rtrimrst trimrst_src trimrst 1k
vtrimstart trimstart_src 0 pwl(0 0 {tstart} 0 {tstart + 2n} {vdd})
rtrimstart trimstart_src trimstart 1k
ctrimin1 trimclk 0 2f
ctrimin2 trimrst 0 2f
ctrimin3 trimstart 0 2f
ccmpload cmp 0 2f

* codes held at 16 through the operating point
* d_cosim drives its outputs from the first time step only, so without this the operating point
* held both DACs at code 0. The outputs then still drifted by 0.18 mV over the 10 cycles before
* the trim at tt, against 0.03 mV with the codes held.
.ic v(ci4)={vdd} v(ci3)=0 v(ci2)=0 v(ci1)=0 v(ci0)=0 v(cq4)={vdd} v(cq3)=0 v(cq2)=0 v(cq1)=0 v(cq0)=0

atrimin [trimclk trimrst trimstart cmp] [dclk drst dstart dcmp] trim_in
.model trim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* trim logic
atrim [dclk drst dstart dcmp]
+ [dci4 dci3 dci2 dci1 dci0 dcq4 dcq3 dcq2 dcq1 dcq0 ddone dselq dswap dsample dstrobe] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]

* logic outputs into the macro's code and trim inputs through 1 kOhm
* An unknown bit is driven to mid-supply, where every readback below counts it as unknown.
atrimout [dci4 dci3 dci2 dci1 dci0 dcq4 dcq3 dcq2 dcq1 dcq0 ddone dselq dswap dsample dstrobe]
+ [bci4 bci3 bci2 bci1 bci0 bcq4 bcq3 bcq2 bcq1 bcq0 done bselq bswap bsample bstrobe] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
rci4 bci4 ci4 1k
rci3 bci3 ci3 1k
rci2 bci2 ci2 1k
rci1 bci1 ci1 1k
rci0 bci0 ci0 1k
rcq4 bcq4 cq4 1k
rcq3 bcq3 cq3 1k
rcq2 bcq2 cq2 1k
rcq1 bcq1 cq1 1k
rcq0 bcq0 cq0 1k
rselq bselq selq 1k
rswap bswap swap 1k
rsample bsample sample 1k
rstrobe bstrobe strobe 1k
cdone done 0 5f

.control
save v(outi) v(outq) v(vref_src) v(vdd) v(ci4) v(ci3) v(ci2) v(ci1) v(ci0) v(cq4) v(cq3) v(cq2) v(cq1) v(cq0)
+ v(cmp) v(strobe) v(selq) v(swap) v(done)
let tdrift = tbefore - 1m
let tstop = tafter + 2u
* ngspice cuts trtol from 7 to 1 in any deck with a-devices, which took half as many steps again
* at every LO edge; xtrtol puts back the 7 that every other bench runs at.
set xtrtol=7
tran 1u $&tstop
let half = v(vdd)[0]/2
let unknown_band = 0.2*v(vdd)[0]
let unknown_bits = 0

* offsets against the reference source, codes at 16 before and trimmed after
let vref_value = v(vref_src)[0]
meas tran outi_before find v(outi) at=$&tbefore
meas tran outq_before find v(outq) at=$&tbefore
meas tran outi_drift find v(outi) at=$&tdrift
meas tran outq_drift find v(outq) at=$&tdrift
meas tran outi_after find v(outi) at=$&tafter
meas tran outq_after find v(outq) at=$&tafter
meas tran tdone when v(done)=$&half rise=1
let offset_before_mv = (outi_before - vref_value)*1e3
let offset_before_q_mv = (outq_before - vref_value)*1e3
let drift_before_mv = (outi_before - outi_drift)*1e3
let drift_before_q_mv = (outq_before - outq_drift)*1e3
let offset_after_i_mv = (outi_after - vref_value)*1e3
let offset_after_q_mv = (outq_after - vref_value)*1e3
let done_to_reading_us = (tafter - tdone)*1e6
let trim_time_us = (tdone - tstart)*1e6
echo "offset_before_mv = $&offset_before_mv"
echo "offset_before_q_mv = $&offset_before_q_mv"
echo "drift_before_10cycle_mv = $&drift_before_mv"
echo "drift_before_q_10cycle_mv = $&drift_before_q_mv"
echo "offset_after_i_mv = $&offset_after_i_mv"
echo "offset_after_q_mv = $&offset_after_q_mv"
echo "done_to_reading_us = $&done_to_reading_us"
echo "trim_time_us = $&trim_time_us"

* codes after reset, at each decision and held after the trim
* Each bit reads 1 above mid-supply; a bit within 0.2 VDD of mid-supply is unknown.
let reading = 0
while reading <= 21
  if reading = 0
    let tread = tbefore
  else
    if reading = 21
      let tread = tafter
    else
      meas tran tdecide when v(strobe)=$&half fall=$&reading
      let tread = tdecide - 20n
    end
  end
  let code_i = 0
  foreach bit ci4 ci3 ci2 ci1 ci0
    meas tran level find v($bit) at=$&tread
    let code_i = 2*code_i + (level gt half)
    let unknown_bits = unknown_bits + (abs(level - half) lt unknown_band)
  end
  let code_q = 0
  foreach bit cq4 cq3 cq2 cq1 cq0
    meas tran level find v($bit) at=$&tread
    let code_q = 2*code_q + (level gt half)
    let unknown_bits = unknown_bits + (abs(level - half) lt unknown_band)
  end
  if reading = 0
    echo "code_i_reset = $&code_i"
    echo "code_q_reset = $&code_q"
  else
    if reading = 21
      echo "code_i = $&code_i"
      echo "code_q = $&code_q"
    else
      meas tran cmp_level find v(cmp) at=$&tread
      meas tran selq_level find v(selq) at=$&tread
      meas tran swap_level find v(swap) at=$&tread
      let cmp_bit = cmp_level gt half
      let selq_bit = selq_level gt half
      let swap_bit = swap_level gt half
      let unknown_bits = unknown_bits + (abs(cmp_level - half) lt unknown_band)
      let unknown_bits = unknown_bits + (abs(selq_level - half) lt unknown_band)
      let unknown_bits = unknown_bits + (abs(swap_level - half) lt unknown_band)
      echo "decision $&reading selq $&selq_bit swap $&swap_bit code_i $&code_i code_q $&code_q cmp $&cmp_bit"
    end
  end
  let reading = reading + 1
end
echo "unknown_bits = $&unknown_bits"
.endc
.end
