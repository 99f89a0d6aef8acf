supply: mean supply current with the LO running and the trim idle
.include channel.inc
.include trim_idle.inc

.param idc=20n depth=0.015 fmod=10k
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time))

.control
save i(vdd) i(vhi) v(cmp)
tran 1u 306u
* mean over the last two whole LO cycles, after the bias and buffers have settled
meas tran idd avg i(vdd) from=106u to=306u
let iddua = -idd*1e6
echo "idd_ua = $&iddua"

* CMP just before the reset is released and at the end
meas tran cmp_in_reset find v(cmp) at=1.4u
let cmp_in_reset_v = cmp_in_reset
let cmp_level_v = v(cmp)[length(v(cmp)) - 1]
echo "cmp_in_reset_v = $&cmp_in_reset_v"
echo "cmp_level_v = $&cmp_level_v"
.endc
.end
