* titrim whole circuit over one 32-cycle trim window with a full-scale sine near Nyquist
.param trim_start=32
.param reset_end=260n load_end=560n cal_level=1
* 251/512 of the sampling rate, so the samples alternate in sign under a slow envelope
.param fin=4.90234375meg

.include $ROOT/benches/whole_fixture.inc

.options klu reltol=1e-3

vip vip_src 0 sin({vcm} 0.3 {fin} 0 0 0)
rip vip_src vinp 50
vim vim_src 0 sin({vcm} -0.3 {fin} 0 0 0)
rim vim_src vinn 50

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(ts_level) v(vdd_src)
+ v(ovr) v(det_bit) v(win_start) v(xdut.xdet.y1) v(xdut.xdet.y2)
set xtrtol=7
tran 0.1n 3.95u 0 0.5n
wrdata nyquist_case.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(ts_level)
+ v(vdd_src) v(ovr) v(det_bit) v(win_start) v(xdut.xdet.y2)-v(xdut.xdet.y1)
rusage cputime
.endc
.end
