buffer offset against DAC code, and sample switch injection

* bias fixture, on its own supply
vddb VDDB 0 {vdd}
ibn VDDB VBN 0.5u
xbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp VBP 0 0.5u
xbp VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
bcn VCN 0 v=v(VBN)+0.2
bcp VCP 0 v=v(VBP)-0.2

* code bits from one swept value, each through 1 kOhm
vcode CODE 0 16
bd4 D4S 0 v={vdd}*(floor((v(CODE)+0.5)/16)-2*floor((v(CODE)+0.5)/32))
bd3 D3S 0 v={vdd}*(floor((v(CODE)+0.5)/8)-2*floor((v(CODE)+0.5)/16))
bd2 D2S 0 v={vdd}*(floor((v(CODE)+0.5)/4)-2*floor((v(CODE)+0.5)/8))
bd1 D1S 0 v={vdd}*(floor((v(CODE)+0.5)/2)-2*floor((v(CODE)+0.5)/4))
bd0 D0S 0 v={vdd}*(floor(v(CODE)+0.5)-2*floor((v(CODE)+0.5)/2))
rd4 D4S D4 1k
rd3 D3S D3 1k
rd2 D2S D2 1k
rd1 D1S D1 1k
rd0 D0S D0 1k

* buffer in unity gain at VREF
vdd VDD 0 {vdd}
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
* offset at every code
dc vcode 0 31 1
let offset = (v(out)-v(inp))*1e3
let lsb = (offset[31]-offset[0])/31
let carry = offset[16]-offset[15]
let zero = offset[16]
echo "lsb_mv = $&lsb"
echo "step_15_16_mv = $&carry"
echo "offset_code16_mv = $&zero"
let low = offset[0]
let high = offset[31]
echo "offset_code0_mv = $&low"
echo "offset_code31_mv = $&high"

* each step, named by the code it enters
let step_min = offset[1] - offset[0]
let step_max = step_min
let k = 1
while k < 32
  let step = offset[k] - offset[k-1]
  set code = $&k
  if k < 10
    echo "step_0{$code}_mv = $&step"
  else
    echo "step_{$code}_mv = $&step"
  end
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let k = k + 1
end
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"

* charge injection, held value after opening minus tracked value before
tran 1n 2u
meas tran vtrack find v(b) at=0.99u
meas tran vheld find v(b) at=1.9u
let injection = (vheld - vtrack)*1e3
echo "switch_injection_mv = $&injection"
.endc
.end
