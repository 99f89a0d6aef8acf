buffer offset against DAC code on the bias cell, and sample switch injection
.param code = 16

vdd VDD 0 {vdd}

* bias cell, as in the channel
xbias VDD 0 VBN VBP VCN VCP bias

* unit nfet on VBN reads the bias current from its own supply
vprobe probe 0 {vdd}
vsense probe probedrain 0
xmsense probedrain VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code bits, each from its own source through 1 kOhm
vd4 D4S 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd3 D3S 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd2 D2S 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd1 D1S 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd0 D0S 0 {vdd * (code - 2 * floor(code / 2))}
rd4 D4S D4 1k
rd3 D3S D3 1k
rd2 D2S D2 1k
rd1 D1S D1 1k
rd0 D0S D0 1k

* buffer in unity gain at VREF, with the channel's load
vref REFS 0 {vref}
rref REFS INP 1k
cc2 INP 0 1.1p
cload OUT 0 2p
xdut VDD 0 INP OUT VBN VBP VCN VCP D4 D3 D2 D1 D0 buffer

* sample switch onto one C1 unit, opened at 1 us
vsig SIG 0 {vref}
rsig SIG A 1k
vck CKS 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vckb CKBS 0 pwl(0 0 1u 0 1.002u {vdd})
rck CKS CK 1k
rckb CKBS CKB 1k
xsw A B CK CKB VDD 0 sample_switch
xc1 B 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
save v(OUT) v(INP) v(B) i(vsense)

* offset at every code, one operating point each
* An operating point that fails quietly becomes a transient one, so every point is
* checked for a running bias and a buffer output near its input.
let offset = vector(32)
let bias_ua = 0
let failed_points = 0
let index = 0
while index < 32
  set code = "$&index"
  alterparam code = $code
  reset
  op
  let point = (v(OUT) - v(INP)) * 1e3
  let current = i(vsense) * 1e6
  let const.offset[$code] = point
  let const.failed_points = const.failed_points + ((abs(point) gt 50) or (current lt 0.1))
  if index eq 16
    let const.bias_ua = current
  end
  destroy all
  let index = index + 1
end

* transfer figures
let lsb_mv = (offset[31] - offset[0]) / 31
let step_15_16_mv = offset[16] - offset[15]
let offset_code16_mv = offset[16]
let offset_code0_mv = offset[0]
let offset_code31_mv = offset[31]
echo "bias_ua = $&bias_ua"
echo "failed_points = $&failed_points"
echo "lsb_mv = $&lsb_mv"
echo "step_15_16_mv = $&step_15_16_mv"
echo "offset_code16_mv = $&offset_code16_mv"
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code31_mv = $&offset_code31_mv"

* each step, named by the code it enters
let step_min_mv = offset[1] - offset[0]
let step_max_mv = step_min_mv
let index = 1
while index < 32
  let step = offset[index] - offset[index - 1]
  set code = "$&index"
  if index < 10
    echo "step_0{$code}_mv = $&step"
  else
    echo "step_{$code}_mv = $&step"
  end
  if step < step_min_mv
    let step_min_mv = step
  end
  if step > step_max_mv
    let step_max_mv = step
  end
  let index = index + 1
end
let monotonic = step_min_mv gt 0
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "monotonic = $&monotonic"

* charge injection, held value after opening minus tracked value before
alterparam code = 16
reset
tran 1n 2u
meas tran vtrack find v(B) at=0.99u
meas tran vheld find v(B) at=1.9u
let injection = (vheld - vtrack) * 1e3
echo "switch_injection_mv = $&injection"
.endc
.end
