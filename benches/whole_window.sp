* titrim whole circuit over one 32-cycle trim window from a loaded code
.param trim_start=32
.param reset_end=260n load_end=560n cal_level=1
.param fin=1.0703125meg

.include $ROOT/benches/whole_fixture.inc

* KLU at reltol 1e-3, as whole_run, which it matched there within 0.03 mV of residue error
.options klu reltol=1e-3

* full-scale sine from the input driver
vip vip_src 0 sin({vcm} 0.3 {fin} 0 0 0)
rip vip_src vinp 50
vim vim_src 0 sin({vcm} -0.3 {fin} 0 0 0)
rim vim_src vinn 50

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(ts_level)
+ i(vsup) i(vrp) i(vrn) i(vcmsrc) i(vbias) v(vdd_src) v(vrp_src) v(vrn_src) v(vcm_src)
* xtrtol 20 stopped the window from code 96 at 3.3 us with a timestep too small at tt, so it stays at 7
set xtrtol=7
tran 0.1n 3.95u 0 0.5n
wrdata whole_window.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(ts_level)
+ v(vdd_src) i(vsup) i(vbias) v(vrp_src) i(vrp) v(vrn_src) i(vrn) v(vcm_src) i(vcmsrc)
rusage cputime
.endc
.end
