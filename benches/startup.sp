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
.endc
.end
