supply: mean supply current with the LO running and the trim idle
.include channel.inc
.include trim_idle.inc

.param idc=20n depth=0.015 fmod=10k
bpd PD 0 i={idc}*(1+{depth}*sin(2*pi*{fmod}*time))

.control
save i(vdd) i(vhi)
tran 1u 306u
* mean over the last two whole LO cycles, after the bias and buffers have settled
meas tran idd avg i(vdd) from=106u to=306u
let iddua = -idd*1e6
echo "idd_ua = $&iddua"
.endc
.end
