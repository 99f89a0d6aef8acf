amp_loop amplifier loop gain, closed-loop gain and DC output
.include ../spice/amplifier.spice

* supply and reference
vdd VDD 0 {vdd}
vref_source vref_ideal 0 {vref}
rvref VREF vref_ideal 1k

* bias fixture: unit currents into diode-connected unit devices
ibn VDD VBN 0.5u
xbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp VBP 0 0.5u
xbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the cascode diodes sit on 350 kOhm, so 175 mV is left for the unit device below
ibcn VDD VCN 0.5u
xbcn VCN VCN cn_source 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rbcn cn_source 0 350k
ibcp VCP 0 0.5u
xbcp VCP VCP cp_source VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rbcp VDD cp_source 350k

* pseudo-resistor gate
xgate VDD 0 VREF VBN VG pseudo_res_bias

* closed loop, input driven through 1 kOhm at a mid-range photoreceptor level
vin in_source 0 dc 0.9 ac 1
rin IN in_source 1k
xdut VDD 0 IN VREF OUT VBN VBP VCN VCP VG amplifier
cload OUT 0 50f

* open loop, broken at the OTA output
* the photoreceptor's 3.5 MOhm and 1 pF drive the input, which is the highest feedback factor;
* a second feedback network stands in for the load that Cf puts on the OTA output
vin_open open_source 0 dc 0.9
rin_open IN_OPEN open_source 3.5meg
cin_open IN_OPEN 0 1p
xota VDD 0 VREF virtual OTA_OUT VBN VBP VCN VCP ota_fc
xnetwork 0 IN_OPEN virtual FEEDBACK VG amp_feedback
xdummy 0 IN_OPEN dummy_virtual OTA_OUT VG amp_feedback
cload_open OTA_OUT 0 50f
lbreak OTA_OUT FEEDBACK 1e9
cinject FEEDBACK inject 1
vinject inject 0 dc 0 ac 1

.control
save OUT VREF VG IN OTA_OUT FEEDBACK
op
let dc_offset_mv = (v(OUT) - v(VREF))*1e3
let vg = v(VG)
echo "vg_v = $&vg"
echo "dc_offset_mv = $&dc_offset_mv"

ac dec 20 0.01 1e9

* closed-loop gain and high-pass corner
let closed = abs(v(OUT)/v(IN))
meas ac gain_mid find closed at=1e4
let gain_db = db(gain_mid)
let corner_level = gain_mid/sqrt(2)
meas ac hp_corner_hz when closed=$&corner_level rise=1
meas ac lp_corner_hz when closed=$&corner_level fall=1
echo "gain_db = $&gain_db"

* loop gain and phase margin
let loop = -v(OTA_OUT)/v(FEEDBACK)
let loop_mag = abs(loop)
let loop_phase = 180*cph(loop)/pi
meas ac crossover_hz when loop_mag=1 fall=last
meas ac phase_at_crossover find loop_phase when loop_mag=1 fall=last
let pm_deg = 180 + phase_at_crossover
echo "pm_deg = $&pm_deg"
.endc
.end
