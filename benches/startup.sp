bias start-up from a supply ramp
xdut VDD 0 VBN VBP VCN VCP bias

* supply ramp through a small source resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply VDD 10

* bias line loads
* The pfet gate loads go to VDD as in the channel. Tied to ground they hold VBP low
* during the ramp and start the core without the start-up circuit.
cloadvbn VBN 0 0.5p
cloadvbp VBP VDD 0.5p
cloadvcn VCN 0 0.5p
cloadvcp VCP VDD 0.5p

* unit nfet on VBN reads the reference current from its own supply
vprobe probe 0 {vdd}
vsense probe probedrain 0
xmsense probedrain VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode stacks as a block would use them
xmnunit nmid VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncascode probe VCN nmid 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpunit pmid VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcascode pmid VCP 0 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(VDD) v(VBN) v(VBP) v(VCN) v(VCP) v(nmid) v(pmid) i(vsupply) i(vsense)
+ v(xdut.ngate) v(xdut.source)
+ @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmn5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmn2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmn2b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmn2c.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmn2d.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmn2e.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmn2f.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmn2g.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmn2h.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmnunit.msky130_fd_pr__nfet_01v8[vdsat] @m.xmpunit.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 100u 0 50n

let iref = i(vsense)
let nfinal = length(iref) - 1
let ifinal = iref[nfinal]
let vdd_final = v(VDD)[nfinal]
let v90 = 0.9 * vdd_final
meas tran t90 when v(VDD)=$&v90 rise=1
if ifinal < 50n
  * never started: report the whole window after the ramp
  let startup = (100u - t90) * 1e6
else
  let outside = abs(iref - ifinal) gt 0.05 * ifinal
  let tlast = vecmax(time * outside)
  let startup = (tlast - t90) * 1e6
  if startup < 0
    let startup = 0
  end
end
let ibias = -i(vsupply)[nfinal] * 1e6
let vbn = v(VBN)[nfinal]
let vbp = v(VBP)[nfinal]
let vcn = v(VCN)[nfinal]
let vcp = v(VCP)[nfinal]
let iref_ua = ifinal * 1e6
let vds_n_mv = v(nmid)[nfinal] * 1e3
let vds_p_mv = (vdd_final - v(pmid)[nfinal]) * 1e3
echo "startup_us = $&startup"
echo "ibias_ua = $&ibias"
echo "vbn_v = $&vbn"
echo "vbp_v = $&vbp"
echo "vcn_v = $&vcn"
echo "vcp_v = $&vcp"
echo "iref_ua = $&iref_ua"
echo "vds_n_mv = $&vds_n_mv"
echo "vds_p_mv = $&vds_p_mv"

* headroom at the end, Vds minus Vdsat in mV
* The core's mirror outputs and ratio units, and the unit devices under the cascodes above.
* The scalars vbn, vbp, vcn and vcp above now shadow the node voltages of the same names.
let source_end = v(xdut.source)[nfinal]
let mp1 = vdd_final - v(xdut.ngate)[nfinal] - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat][nfinal])
let mp3 = vdd_final - vbn - abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat][nfinal])
let mp4 = vdd_final - vcn - abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vdsat][nfinal])
let mn5 = vcp - abs(@m.xdut.xmn5.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let ratio_vds = vbp - source_end
let mn2a = ratio_vds - abs(@m.xdut.xmn2a.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let mn2b = ratio_vds - abs(@m.xdut.xmn2b.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let mn2c = ratio_vds - abs(@m.xdut.xmn2c.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let mn2d = ratio_vds - abs(@m.xdut.xmn2d.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let mn2e = ratio_vds - abs(@m.xdut.xmn2e.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let mn2f = ratio_vds - abs(@m.xdut.xmn2f.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let mn2g = ratio_vds - abs(@m.xdut.xmn2g.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let mn2h = ratio_vds - abs(@m.xdut.xmn2h.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
compose core values $&mp1 $&mp3 $&mp4 $&mn5 $&mn2a $&mn2b $&mn2c $&mn2d $&mn2e $&mn2f $&mn2g $&mn2h
let headroom_core_mv = vecmin(core)*1e3
let unit_n = v(nmid)[nfinal] - abs(@m.xmnunit.msky130_fd_pr__nfet_01v8[vdsat][nfinal])
let unit_p = vdd_final - v(pmid)[nfinal] - abs(@m.xmpunit.msky130_fd_pr__pfet_01v8[vdsat][nfinal])
let headroom_cascode_mv = min(unit_n, unit_p)*1e3
let headroom_worst_mv = min(headroom_core_mv, headroom_cascode_mv)
echo "headroom_core_mv = $&headroom_core_mv"
echo "headroom_cascode_mv = $&headroom_cascode_mv"
echo "headroom_worst_mv = $&headroom_worst_mv"
.endc
.end
