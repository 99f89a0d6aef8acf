buffer loop gain, headroom, supply current and DC gain with 2 pF load

* bias fixture, on its own supply
vddb VDDB 0 {vdd}
ibn VDDB VBN 0.5u
xbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp VBP 0 0.5u
xbp VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
bcn VCN 0 v=v(VBN)+0.2
bcp VCP 0 v=v(VBP)-0.2

* tail replica for the saturation edge
xrep rd VBP VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrd rd 0 0

* buffer at code 16, input from C2 through VREF's 1 kOhm
vdd VDD 0 {vdd}
vref REFS 0 {vref}
vstep REFS REF2 0 ac 1
rref REF2 INP 1k
cc2 INP 0 1.1p
cload OUT 0 2p
vd4 D4 0 {vdd}
vd3 D3 0 0
vd2 D2 0 0
vd1 D1 0 0
vd0 D0 0 0
xdut VDD 0 INP OUT VBN VBP VCN VCP D4 D3 D2 D1 D0 buffer

.control
* supply current and offset at VREF
op
let idd = -i(vdd)*1e6
let offset = (v(out)-v(inp))*1e3
echo "idd_ua = $&idd"
echo "offset_mv = $&offset"

* tail drain-source voltage at the top of the input range
alter vstep dc = -0.1
op
let vsd = v(vdd) - v(xdut.tail)
let vsd_mv = vsd*1e3
echo "tail_vsd_mv = $&vsd_mv"
set tail_vsd = $&vsd

* loop gain from the closed loop
* The follower's feedback is a wire inside the cell, so T = H / (1 - H) exactly, with every loading kept.
alter vstep dc = 0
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

* DC gain over VREF +/- 100 mV
dc vstep -0.1 0.1 0.01
let slope = (v(out)[20]-v(out)[0])/(v(inp)[20]-v(inp)[0])
let gain_error = (1-slope)*100
echo "gain_error_pct = $&gain_error"

* tail margin, 5% current loss on the replica
dc vrd 0 2 0.005
let rvsd = v(vddb) - v(rd)
let irep = i(vrd)
meas dc iop find irep when rvsd=$tail_vsd
let itarget = 0.95*iop
meas dc vsat find rvsd when irep=$&itarget
let headroom = ($tail_vsd - vsat)*1e3
echo "headroom_tail_mv = $&headroom"
.endc
.end
