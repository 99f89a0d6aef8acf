ota open-loop gain and headroom

* supply and reference
vdd VDD 0 {vdd}
* the OTA has its own source for its supply current
vddota VDDOTA 0 {vdd}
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

* device under test, DC-closed through the inductor, AC-open
xdut VDDOTA 0 VREF INN OUT VBN VBP VCN VCP ota_fc
lloop OUT INN 1e9
cinject INN inject 1
vinject inject 0 dc 0 ac 1
cload OUT 0 50f

.control
save all @m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsinkl.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsinkr.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcasnl.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcasnr.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtopl.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xtopr.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcaspl.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcaspr.msky130_fd_pr__pfet_01v8[vdsat]
op

* supply current and output point
let idd_ua = -i(vddota)*1e6
let out_mv = (v(OUT) - v(VREF))*1e3
echo "idd_ua = $&idd_ua"
echo "out_offset_mv = $&out_mv"

* headroom: drain-source voltage minus vdsat, in mV
let tail = (v(VDDOTA) - v(xdut.tail) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sinkl = (v(xdut.foldl) - abs(@m.xdut.xsinkl.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sinkr = (v(xdut.foldr) - abs(@m.xdut.xsinkr.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let casnl = (v(xdut.mirror) - v(xdut.foldl) - abs(@m.xdut.xcasnl.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let casnr = (v(OUT) - v(xdut.foldr) - abs(@m.xdut.xcasnr.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let topl = (v(VDDOTA) - v(xdut.topl) - abs(@m.xdut.xtopl.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let topr = (v(VDDOTA) - v(xdut.topr) - abs(@m.xdut.xtopr.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let caspl = (v(xdut.topl) - v(xdut.mirror) - abs(@m.xdut.xcaspl.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let caspr = (v(xdut.topr) - v(OUT) - abs(@m.xdut.xcaspr.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "tail $&tail sinks $&sinkl $&sinkr ncas $&casnl $&casnr top $&topl $&topr pcas $&caspl $&caspr"
let headroom_tail_mv = tail
let worst = sinkl
if sinkr < worst
  let worst = sinkr
end
if casnl < worst
  let worst = casnl
end
if casnr < worst
  let worst = casnr
end
if topl < worst
  let worst = topl
end
if topr < worst
  let worst = topr
end
if caspl < worst
  let worst = caspl
end
if caspr < worst
  let worst = caspr
end
let headroom_cascode_mv = worst
echo "headroom_tail_mv = $&headroom_tail_mv"
echo "headroom_cascode_mv = $&headroom_cascode_mv"

* open-loop gain
ac dec 20 1 1e9
let gain = v(OUT)/v(INN)
let gain_mag = abs(gain)
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
meas ac ugf_hz when gain_mag=1 fall=1
.endc
.end
