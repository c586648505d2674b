* titrim whole circuit converting a full-scale sine for ten cycles from a supply ramp
.param trim_start=64
.param reset_end=160n load_end=360n cal_level=0
.param fin=1meg phase=-72.07

.include $ROOT/benches/whole_fixture.inc

* KLU at reltol 1e-3 took 6.2 CPU-minutes at tt against 14.4 at reltol 1e-4, with residue errors of
* 0.376 and 0.407 mV and aperture delays of -0.445 and -0.440 ns
.options klu reltol=1e-3

* full-scale sine, phased so that samples 4 and 9 fall on its peaks
vip vip_src 0 sin({vcm} 0.3 {fin} 0 0 {phase})
rip vip_src vinp 50
vim vim_src 0 sin({vcm} -0.3 {fin} 0 0 {phase})
rim vim_src vinn 50

.control
set num_threads=1
save v(vip_src) v(vim_src) v(xdut.p1e) v(xdut.p2) v(voutp) v(voutn) v(d_hi) v(d_lo) v(ref_p) v(ref_n)
+ v(supply) v(ovr)
set xtrtol=7
tran 0.1n 1.02u 0 0.5n
wrdata whole_run.txt v(vip_src)-v(vim_src) v(xdut.p1e) v(xdut.p2) v(voutp)-v(voutn) v(d_hi) v(d_lo)
+ v(ref_p)-v(ref_n) v(supply)
rusage cputime
.endc
.end
