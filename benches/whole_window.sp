* titrim whole circuit over one 32-cycle trim window from a loaded code
.param trim_start=32
.param reset_end=260n load_end=560n cal_level=1
.param fin=1.0703125meg

.include $ROOT/benches/whole_fixture.inc

* full-scale sine from the input driver
vip vip_src 0 sin({vcm} 0.3 {fin} 0 0 0)
rip vip_src vinp 50
vim vim_src 0 sin({vcm} -0.3 {fin} 0 0 0)
rim vim_src vinn 50

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(ts_level)
+ i(vsup) i(vrp) i(vrn) i(vcmsrc) i(vbias) v(vdd_src) v(vrp_src) v(vrn_src) v(vcm_src)
+ v(voutp) v(voutn) v(det_bit) v(win_start)
set xtrtol=7
tran 0.1n 3.95u 0 0.5n

* trim code after the load and after the window
meas tran b0s find v(code0) at=3.7u
meas tran b1s find v(code1) at=3.7u
meas tran b2s find v(code2) at=3.7u
meas tran b3s find v(code3) at=3.7u
meas tran b4s find v(code4) at=3.7u
meas tran b5s find v(code5) at=3.7u
meas tran b6s find v(code6) at=3.7u
meas tran b0e find v(code0) at=3.93u
meas tran b1e find v(code1) at=3.93u
meas tran b2e find v(code2) at=3.93u
meas tran b3e find v(code3) at=3.93u
meas tran b4e find v(code4) at=3.93u
meas tran b5e find v(code5) at=3.93u
meas tran b6e find v(code6) at=3.93u
meas tran start_code find v(ts_level) at=3.93u
let half = v(vdd_src)[length(v(vdd_src))-1]/2
let code_loaded = (b0s gt half) + 2*(b1s gt half) + 4*(b2s gt half) + 8*(b3s gt half) + 16*(b4s gt half) + 32*(b5s gt half) + 64*(b6s gt half)
let code_end = (b0e gt half) + 2*(b1e gt half) + 4*(b2e gt half) + 8*(b3e gt half) + 16*(b4e gt half) + 32*(b5e gt half) + 64*(b6e gt half)
let target = start_code + 1 - 2*(start_code gt 64)
let step_toward = (code_loaded eq start_code) * (code_end eq target)
echo "code_loaded = $&code_loaded"
echo "code_end = $&code_end"
echo "step_toward = $&step_toward"

* power over the window, every supply and reference port
meas tran i_vdd avg i(vsup) from=0.6u to=3.8u
meas tran i_vrp avg i(vrp) from=0.6u to=3.8u
meas tran i_vrn avg i(vrn) from=0.6u to=3.8u
meas tran i_vcm avg i(vcmsrc) from=0.6u to=3.8u
meas tran i_bias avg i(vbias) from=0.6u to=3.8u
let last = length(v(vdd_src)) - 1
let power = -(i_vdd + i_bias)*v(vdd_src)[last] - i_vrp*v(vrp_src)[last] - i_vrn*v(vrn_src)[last] - i_vcm*v(vcm_src)[last]
let power_mw = power*1e3
echo "power_mw = $&power_mw"
rusage cputime
.endc
.end
