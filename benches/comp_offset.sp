titrim sub-ADC comparator offsets by successive approximation
* Each comparator's threshold is found in its own segment of 8 cycles. The differential input
* starts at the nominal threshold and moves after every decision by a step that halves each
* cycle (32 mV down to 0.25 mV), toward the point where the decision flips.

* supplies and references ramp up over 10 ns, which gives every latch a defined start
vsup vdd 0 pwl(0 0 10n {vdd})
vrp vrefp0 0 pwl(0 0 10n {vrefp})
vrn vrefn0 0 pwl(0 0 10n {vrefn})
vcmsrc vcm0 0 pwl(0 0 10n {vcm})
rrp vrefp0 vrefp 20
rrn vrefn0 vrefn 20
rcm vcm0 vcm 20
* decoupling of the reference buffer outside the stage
crp vrefp 0 20p
crn vrefn 0 20p
ccm vcm 0 20p

* phases as the clock generator makes them, through 100 ohm with 100 ps edges
* The run starts in the comparison phase, where the reset defines every gate node.
vlat lat0 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
vlatn latn0 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
vp1e p1e0 0 pulse(0 {vdd} 52n 100p 100p 48.1n 100n)
vp1en p1en0 0 pulse({vdd} 0 52n 100p 100p 48.1n 100n)
vp1 p10 0 pulse(0 {vdd} 52n 100p 100p 48.8n 100n)
vp1n p1n0 0 pulse({vdd} 0 52n 100p 100p 48.8n 100n)
rlat lat0 lat 100
rlatn latn0 latn 100
rp1e p1e0 p1e 100
rp1en p1en0 p1en 100
rp1 p10 p1 100
rp1n p1n0 p1n 100

* segment select: hi, lo, ovr hi, ovr lo, changed 10 ns before p1 starts
vg0 g0 0 pwl(0 1 939n 1 940n 0)
vg1 g1 0 pwl(0 0 939n 0 940n 1 1739n 1 1740n 0)
vg2 g2 0 pwl(0 0 1739n 0 1740n 1 2539n 1 2540n 0)
vg3 g3 0 pwl(0 0 2539n 0 2540n 1)
* update window in the comparison phase, from the first counted cycle on
vwin win 0 pulse(0 1 210n 1n 1n 18n 100n)

* approximation register
* Each accumulator integrates its step only while its segment is selected.
.param step0=0.032 cacc=1n tw=19n ncyc=8
bstep step 0 v = {step0} * pow(0.5, floor(time/100n - 2) - {ncyc}*floor((time/100n - 2)/{ncyc}))
bdir dir 0 v = (v(g0) - v(g1) + v(g2) - v(g3))
+ * ((v(g0)*v(d_hi) + v(g1)*v(d_lo) + (v(g2) + v(g3))*v(ovr)) > 0.5*v(vdd) ? -1 : 1)
bacc0 0 acc0 i = {cacc/tw} * v(step) * v(dir) * v(win) * v(g0)
bacc1 0 acc1 i = {cacc/tw} * v(step) * v(dir) * v(win) * v(g1)
bacc2 0 acc2 i = {cacc/tw} * v(step) * v(dir) * v(win) * v(g2)
bacc3 0 acc3 i = {cacc/tw} * v(step) * v(dir) * v(win) * v(g3)
cacc0 acc0 0 {cacc}
cacc1 acc1 0 {cacc}
cacc2 acc2 0 {cacc}
cacc3 acc3 0 {cacc}
racc0 acc0 0 1e12
racc1 acc1 0 1e12
racc2 acc2 0 1e12
racc3 acc3 0 1e12
bvd vd 0 v = v(g0)*(0.150 + v(acc0)) + v(g1)*(-0.150 + v(acc1))
+ + v(g2)*(0.625 + v(acc2)) + v(g3)*(-0.625 + v(acc3))

* input driver, 100 ohm per side
binp vinp0 0 v = v(vcm) + 0.5*v(vd)
binn vinn0 0 v = v(vcm) - 0.5*v(vd)
rinp vinp0 vinp 100
rinn vinn0 vinn 100
* estimated wire load of the input routing
cwinp vinp 0 30f
cwinn vinn 0 30f

* KLU at reltol 1e-3 cuts the CPU of a sample from 64 to 38 s; offsets moved by at most 0.5 mV, two
* steps of the search, in three samples against reltol 1e-4. trtol 20 stopped two of the 30 samples with a
* timestep too small on the latch clock, so the tolerance stays at its default
.options klu reltol=1e-3

xdut vinp vinn vrefp vrefn vcm p1 p1n p1e p1en lat latn d_hi d_lo ovr vdd 0 titrim_subadc
* estimated load: swap decode and logic flip-flop inputs plus wiring
cdhi d_hi 0 15f
cdlo d_lo 0 15f
covr ovr 0 15f

.control
set num_threads=1
save v(vdd) vsup#branch v(vd) v(d_hi) v(d_lo) v(ovr) v(acc0) v(acc1) v(acc2) v(acc3)
tran 1n 3340n 0 10n
meas tran acc_hi find v(acc0) at=935n
meas tran acc_lo find v(acc1) at=1735n
meas tran acc_ovr_hi find v(acc2) at=2535n
meas tran acc_ovr_lo find v(acc3) at=3335n
let offset_hi_mv = 1000*acc_hi
let offset_lo_mv = 1000*acc_lo
let offset_ovr_hi_mv = 1000*acc_ovr_hi
let offset_ovr_lo_mv = 1000*acc_ovr_lo
meas tran isup avg vsup#branch from=140n to=3340n
let subadc_power_uw = -1e6*isup*v(vdd)[length(time)-1]
rusage time
print offset_hi_mv offset_lo_mv offset_ovr_hi_mv offset_ovr_lo_mv subadc_power_uw
.endc
.end
