ota open-loop gain and headroom on the bias cell

* supplies and reference
vdd VDD 0 {vdd}
* the OTA has its own source for its supply current
vddota VDDOTA 0 {vdd}
vref_source vref_ideal 0 {vref}
rvref VREF vref_ideal 1k

* biases
xbias VDD 0 VBN VBP VCN VCP bias

* device under test, DC-closed through the inductor, AC-open
xdut VDDOTA 0 VREF INN OUT VBN VBP VCN VCP ota_fc
lloop OUT INN 1e9
cinject INN inject 1
vinject inject 0 dc 0 ac 1

* amplifier load: Cf, pseudo-resistor, output plate
xcf OUT INN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* The pseudo-resistor is a teraohm element, so at this bench's frequencies it is only its
* capacitance: about 5 fF of devices and wells plus half of a 2 x 2 um balance unit, which
* sees half the output swing.
cpseudo OUT 0 10f
cplate OUT 0 3f

* samplers for I and Q, I tracking
* PHI1I high connects one C1, the heavier of the two sampler states. S2 is open while S1 tracks.
xlohigh 0 0 0 VDD VDD phi_high sky130_fd_sc_hd__inv_1
xlolow VDD 0 0 VDD VDD phi_low sky130_fd_sc_hd__inv_1
xs1i OUT c1i phi_high phi_low VDD 0 sample_switch
xc1i c1i 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cp1i c1i 0 5f
xs1q OUT c1q phi_low phi_high VDD 0 sample_switch
xc1q c1q 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cp1q c1q 0 5f

.control
save OUT INN VREF VDDOTA xdut.tail xdut.foldl xdut.foldr xdut.mirror xdut.topl xdut.topr i(vddota)
+ @m.xdut.xmtail1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmtail1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmtail2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmtail2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmtail3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmtail3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmsinkl.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmsinkr.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmcasnl1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmcasnl2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmcasnr1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmcasnr2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmtopl.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmtopr.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmcaspl1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmcaspl2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmcaspr1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmcaspr2.msky130_fd_pr__pfet_01v8[vdsat]
op

* supply, bias and output point
* The bias unit current is the tail's three units read from the devices themselves.
let idd_ua = -i(vddota)*1e6
let tail_ua = (abs(@m.xdut.xmtail1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmtail2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmtail3.msky130_fd_pr__pfet_01v8[id]))*1e6
let bias_unit_ua = tail_ua/3
let out_mv = (v(OUT) - v(VREF))*1e3
echo "idd_ua = $&idd_ua"
echo "tail_ua = $&tail_ua"
echo "bias_unit_ua = $&bias_unit_ua"
echo "out_offset_mv = $&out_mv"

* headroom, Vds minus Vdsat in mV
let vdd_ota = v(VDDOTA)
let tail1 = (vdd_ota - v(xdut.tail) - abs(@m.xdut.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let tail2 = (vdd_ota - v(xdut.tail) - abs(@m.xdut.xmtail2.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let tail3 = (vdd_ota - v(xdut.tail) - abs(@m.xdut.xmtail3.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sinkl = (v(xdut.foldl) - abs(@m.xdut.xmsinkl.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sinkr = (v(xdut.foldr) - abs(@m.xdut.xmsinkr.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let casnl1 = (v(xdut.mirror) - v(xdut.foldl) - abs(@m.xdut.xmcasnl1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let casnl2 = (v(xdut.mirror) - v(xdut.foldl) - abs(@m.xdut.xmcasnl2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let casnr1 = (v(OUT) - v(xdut.foldr) - abs(@m.xdut.xmcasnr1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let casnr2 = (v(OUT) - v(xdut.foldr) - abs(@m.xdut.xmcasnr2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let topl = (vdd_ota - v(xdut.topl) - abs(@m.xdut.xmtopl.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let topr = (vdd_ota - v(xdut.topr) - abs(@m.xdut.xmtopr.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let caspl1 = (v(xdut.topl) - v(xdut.mirror) - abs(@m.xdut.xmcaspl1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let caspl2 = (v(xdut.topl) - v(xdut.mirror) - abs(@m.xdut.xmcaspl2.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let caspr1 = (v(xdut.topr) - v(OUT) - abs(@m.xdut.xmcaspr1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let caspr2 = (v(xdut.topr) - v(OUT) - abs(@m.xdut.xmcaspr2.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "tail $&tail1 $&tail2 $&tail3 sinks $&sinkl $&sinkr ncas $&casnl1 $&casnl2 $&casnr1 $&casnr2"
echo "top $&topl $&topr pcas $&caspl1 $&caspl2 $&caspr1 $&caspr2"
compose tails values $&tail1 $&tail2 $&tail3
compose cascodes values $&sinkl $&sinkr $&casnl1 $&casnl2 $&casnr1 $&casnr2 $&topl $&topr $&caspl1 $&caspl2 $&caspr1 $&caspr2
let headroom_tail_mv = vecmin(tails)
let headroom_cascode_mv = vecmin(cascodes)
let headroom_worst_mv = min(headroom_tail_mv, headroom_cascode_mv)
echo "headroom_tail_mv = $&headroom_tail_mv"
echo "headroom_cascode_mv = $&headroom_cascode_mv"
echo "headroom_worst_mv = $&headroom_worst_mv"

* open-loop gain
ac dec 20 0.1 1e9
let gain = v(OUT)/v(INN)
let gain_mag = abs(gain)
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
meas ac ugf_hz when gain_mag=1 fall=1
.endc
.end
