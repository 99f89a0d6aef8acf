trim: SAR offset trim of I and Q by trim_sar in d_cosim, DC light, LO running
.include channel.inc

* DC light only
.param idc=20n
ipd PD 0 dc {idc}

* trim timing: the LO starts at 6 us, the trim after 60 cycles, readings 0.5 us before PHI1I rises
* Starting at cycle 60 rather than 200 holds the sign-off's CPU budget. About 0.3 mV of the C1/C2
* start-up is still settling then (drift_before_10cycle_mv), inside the trim's 2 mV.
* The run starts from the DC operating point, where the amplifier and every pA node of the
* feedback element already sit where they settle, so it stands in for a user who waits the
* datasheet's time after power-up or a light change. Those waits come from the power-up and
* light-step runs of make crossings, which this bench does not repeat.
.param cycles_before=60
.param tstart={6u + cycles_before*period + 1u}
.param tclock={tstart - 20u}
.csparam tstart={tstart}
.csparam tbefore={tstart - 1.5u}
.csparam tafter={tstart - 1u + 2*period - 0.5u}

* trim clock, reset and start, each through an adc bridge
* The clock starts shortly before the trim, so the LO cycles before it run at a long step.
vtrimclk trimclk_src 0 pulse(0 {vdd} {tclock} 2n 2n 0.5u 1u)
rtrimclk trimclk_src trimclk 1k
* The reset must fall after time zero: a level that starts low gives the logic no edge.
vtrimrst trimrst_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 1.5u 0 1.502u {vdd})
rtrimrst trimrst_src trimrst 1k
vtrimstart trimstart_src 0 pwl(0 0 {tstart} 0 {tstart + 2n} {vdd})
rtrimstart trimstart_src trimstart 1k
ctrimin1 trimclk 0 2f
ctrimin2 trimrst 0 2f
ctrimin3 trimstart 0 2f
ccmpload cmp 0 2f

atrimin [trimclk trimrst trimstart cmp] [dclk drst dstart dcmp] trim_in
.model trim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* trim logic
atrim [dclk drst dstart dcmp]
+ [dci4 dci3 dci2 dci1 dci0 dcq4 dcq3 dcq2 dcq1 dcq0 ddone dselq dswap dsample dstrobe] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]

* logic outputs into the macro's code and trim inputs through 1 kOhm
atrimout [dci4 dci3 dci2 dci1 dci0 dcq4 dcq3 dcq2 dcq1 dcq0 ddone dselq dswap dsample dstrobe]
+ [bci4 bci3 bci2 bci1 bci0 bcq4 bcq3 bcq2 bcq1 bcq0 done bselq bswap bsample bstrobe] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n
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
tran 1u $&tstop
let vdd_half = v(vdd)[0]/2

* offsets against the reference source, codes at 16 before and trimmed after
let vref_value = v(vref_src)[0]
meas tran outi_before find v(outi) at=$&tbefore
meas tran outq_before find v(outq) at=$&tbefore
meas tran outi_drift find v(outi) at=$&tdrift
meas tran outi_after find v(outi) at=$&tafter
meas tran outq_after find v(outq) at=$&tafter
meas tran tdone when v(done)=$&vdd_half rise=1
let offset_before_mv = (outi_before - vref_value)*1e3
let offset_before_q_mv = (outq_before - vref_value)*1e3
let drift_before_mv = (outi_before - outi_drift)*1e3
let offset_after_i_mv = (outi_after - vref_value)*1e3
let offset_after_q_mv = (outq_after - vref_value)*1e3
let done_to_reading_us = (tafter - tdone)*1e6
let trim_time_us = (tdone - tstart)*1e6
echo "offset_before_mv = $&offset_before_mv"
echo "offset_before_q_mv = $&offset_before_q_mv"
echo "drift_before_10cycle_mv = $&drift_before_mv"
echo "offset_after_i_mv = $&offset_after_i_mv"
echo "offset_after_q_mv = $&offset_after_q_mv"
echo "done_to_reading_us = $&done_to_reading_us"
echo "trim_time_us = $&trim_time_us"

* codes after reset, before the trim
meas tran rbit4 find v(ci4) at=$&tbefore
meas tran rbit3 find v(ci3) at=$&tbefore
meas tran rbit2 find v(ci2) at=$&tbefore
meas tran rbit1 find v(ci1) at=$&tbefore
meas tran rbit0 find v(ci0) at=$&tbefore
meas tran rqbit4 find v(cq4) at=$&tbefore
meas tran rqbit3 find v(cq3) at=$&tbefore
meas tran rqbit2 find v(cq2) at=$&tbefore
meas tran rqbit1 find v(cq1) at=$&tbefore
meas tran rqbit0 find v(cq0) at=$&tbefore
let reset_i = 16*(rbit4 gt vdd_half) + 8*(rbit3 gt vdd_half) + 4*(rbit2 gt vdd_half) + 2*(rbit1 gt vdd_half) + (rbit0 gt vdd_half)
let reset_q = 16*(rqbit4 gt vdd_half) + 8*(rqbit3 gt vdd_half) + 4*(rqbit2 gt vdd_half) + 2*(rqbit1 gt vdd_half) + (rqbit0 gt vdd_half)
echo "code_i_reset = $&reset_i"
echo "code_q_reset = $&reset_q"

* each decision: the trial code on the channel's DAC and the comparator, read as the strobe ends
let decision = 1
while decision <= 20
  meas tran tdecide when v(strobe)=$&vdd_half fall=$&decision
  let tread = tdecide - 20n
  meas tran bit4 find v(ci4) at=$&tread
  meas tran bit3 find v(ci3) at=$&tread
  meas tran bit2 find v(ci2) at=$&tread
  meas tran bit1 find v(ci1) at=$&tread
  meas tran bit0 find v(ci0) at=$&tread
  meas tran qbit4 find v(cq4) at=$&tread
  meas tran qbit3 find v(cq3) at=$&tread
  meas tran qbit2 find v(cq2) at=$&tread
  meas tran qbit1 find v(cq1) at=$&tread
  meas tran qbit0 find v(cq0) at=$&tread
  meas tran cmp_level find v(cmp) at=$&tread
  meas tran selq_level find v(selq) at=$&tread
  meas tran swap_level find v(swap) at=$&tread
  let half = vdd_half
  let code_i = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
  let code_q = 16*(qbit4 gt half) + 8*(qbit3 gt half) + 4*(qbit2 gt half) + 2*(qbit1 gt half) + (qbit0 gt half)
  let cmp_bit = cmp_level gt half
  let selq_bit = selq_level gt half
  let swap_bit = swap_level gt half
  echo "decision $&decision selq $&selq_bit swap $&swap_bit code_i $&code_i code_q $&code_q cmp $&cmp_bit"
  let decision = decision + 1
end

* codes held after the trim
meas tran fbit4 find v(ci4) at=$&tafter
meas tran fbit3 find v(ci3) at=$&tafter
meas tran fbit2 find v(ci2) at=$&tafter
meas tran fbit1 find v(ci1) at=$&tafter
meas tran fbit0 find v(ci0) at=$&tafter
meas tran fqbit4 find v(cq4) at=$&tafter
meas tran fqbit3 find v(cq3) at=$&tafter
meas tran fqbit2 find v(cq2) at=$&tafter
meas tran fqbit1 find v(cq1) at=$&tafter
meas tran fqbit0 find v(cq0) at=$&tafter
let half = vdd_half
let final_i = 16*(fbit4 gt half) + 8*(fbit3 gt half) + 4*(fbit2 gt half) + 2*(fbit1 gt half) + (fbit0 gt half)
let final_q = 16*(fqbit4 gt half) + 8*(fqbit3 gt half) + 4*(fqbit2 gt half) + 2*(fqbit1 gt half) + (fqbit0 gt half)
echo "code_i = $&final_i"
echo "code_q = $&final_q"
.endc
.end
