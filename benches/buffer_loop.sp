buffer loop gain, headroom, supply current and DC gain with 2 pF load on the bias cell

* supplies
vdd VDD 0 {vdd}
* the buffer has its own source for its supply current
vddbuf VDDBUF 0 {vdd}

* biases
xbias VDD 0 VBN VBP VCN VCP bias

* code 16, each bit through 1 kOhm
rd4 VDD D4 1k
rd3 D3 0 1k
rd2 D2 0 1k
rd1 D1 0 1k
rd0 D0 0 1k

* buffer, input from C2 through VREF's 1 kOhm
vref REFS 0 {vref}
vstep REFS REF2 0 ac 1
rref REF2 INP 1k
cc2 INP 0 1.1p
cload OUT 0 2p
xdut VDDBUF 0 INP OUT VBN VBP VCN VCP D4 D3 D2 D1 D0 buffer

.control
save INP OUT VDDBUF xdut.tail xdut.n2 i(vddbuf)
+ @m.xdut.xmtail1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmtail1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmtail2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmtail2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmload1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmload2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmload3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmload4.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmload5.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmmo.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmdrv.msky130_fd_pr__nfet_01v8[vdsat]
op

* supply current, bias and offset at VREF
* The bias unit current is the tail's two units read from the devices themselves.
let idd = -i(vddbuf)*1e6
let tail_ua = (abs(@m.xdut.xmtail1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmtail2.msky130_fd_pr__pfet_01v8[id]))*1e6
let bias_unit_ua = tail_ua/2
let offset = (v(out)-v(inp))*1e3
echo "idd_ua = $&idd"
echo "tail_ua = $&tail_ua"
echo "bias_unit_ua = $&bias_unit_ua"
echo "offset_mv = $&offset"

* loop gain from the closed loop
* The follower's feedback is a wire inside the cell, so T = H / (1 - H) exactly, with every loading kept.
ac dec 40 10 1g
let h = v(out)/v(inp)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phase find tph at=fc
let pm = 180 + phase
let a0 = tdb[0]
echo "pm_deg = $&pm"
echo "loop_gain_db = $&a0"
echo "crossover_hz = $&fc"

* DC gain and headroom over VREF +/- 100 mV
dc vstep -0.1 0.1 0.01
let slope = (v(out)[20]-v(out)[0])/(v(inp)[20]-v(inp)[0])
let gain_error = (1-slope)*100
echo "gain_error_pct = $&gain_error"

* headroom, Vds minus Vdsat in mV, worst over the input range
let vsd_tail = v(vddbuf) - v(xdut.tail)
let vsd_load = v(vddbuf) - v(out)
let tail1 = (vsd_tail - abs(@m.xdut.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let tail2 = (vsd_tail - abs(@m.xdut.xmtail2.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let load1 = (vsd_load - abs(@m.xdut.xmload1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let load2 = (vsd_load - abs(@m.xdut.xmload2.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let load3 = (vsd_load - abs(@m.xdut.xmload3.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let load4 = (vsd_load - abs(@m.xdut.xmload4.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let load5 = (vsd_load - abs(@m.xdut.xmload5.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let mirror = (v(xdut.n2) - abs(@m.xdut.xmmo.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let driver = (v(out) - abs(@m.xdut.xmdrv.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let tail_min = min(vecmin(tail1), vecmin(tail2))
let load_min = min(min(vecmin(load1), vecmin(load2)), min(min(vecmin(load3), vecmin(load4)), vecmin(load5)))
let stage_min = min(vecmin(mirror), vecmin(driver))
echo "headroom_tail_mv = $&tail_min"
echo "headroom_load_mv = $&load_min"
echo "headroom_mirror_driver_mv = $&stage_min"
let worst = min(min(tail_min, load_min), stage_min)
echo "headroom_worst_mv = $&worst"
.endc
.end
