titrim polarity detector offset after the PN swap, quiet input and zero ratio error
.param calibration=4m

* supply ramp, references and bias
vsup vdd_src 0 pwl(0 0 100n {vdd})
rsup vdd_src supply 0.5
cdec supply 0 200p
vrp vrp_src 0 pwl(0 0 100n {vrefp})
rrp vrp_src ref_p 2
crp ref_p 0 1n
vrn vrn_src 0 pwl(0 0 100n {vrefn})
rrn vrn_src ref_n 2
crn ref_n 0 1n
vcmsrc vcm_src 0 pwl(0 0 100n {vcm})
rcm vcm_src common 2
ccm common 0 1n
ibias vdd_bias ibias 20u
vbias vdd_bias 0 pwl(0 0 100n {vdd})
* the main OTA's master diode and its detector mirror
xbias ibias ibias 0 0 sg13_lv_nmos w=20u l=2u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u
xdetbias ibias_det ibias 0 0 sg13_lv_nmos w=9u l=2u ng=2 ad=1.305p as=2.61p pd=9.58u ps=19.16u

* Quiet input at vcm from a 50 ohm source. Every charge ahead of the PN swap is then the same in each
* cycle and cancels exactly over the balanced PN, so the integrator's drift is the part after the swap.
vinp_src vip_src 0 {vcm}
vinn_src vim_src 0 {vcm}
rinp vip_src vinp 50
rinn vim_src vinn 50
cwinp vinp 0 50f
cwinn vinn 0 50f

* phases as in the detector bench, the window reset over the p1 of cycle 3
vp1 p1_s 0 pulse(0 {vdd} 1.63n 100p 100p 49.4n 100n)
vp1n p1n_s 0 pulse({vdd} 0 1.63n 100p 100p 49.4n 100n)
vp1e p1e_s 0 pulse(0 {vdd} 1.42n 100p 100p 48.83n 100n)
vp1en p1en_s 0 pulse({vdd} 0 1.42n 100p 100p 48.83n 100n)
vp2 p2_s 0 pulse(0 {vdd} 52.49n 100p 100p 47.72n 100n)
vp2n p2n_s 0 pulse({vdd} 0 52.49n 100p 100p 47.72n 100n)
vdl dlat_s 0 pulse(0 {vdd} 0.5n 100p 100p 49.67n 100n)
vdln dlatn_s 0 pulse({vdd} 0 0.5n 100p 100p 49.67n 100n)
vwr wrst_s 0 pwl(0 0 301.63n 0 301.73n {vdd} 351.13n {vdd} 351.23n 0)
vwrn wrstn_s 0 pwl(0 {vdd} 301.63n {vdd} 301.73n 0 351.13n 0 351.23n {vdd})
rp1 p1_s p1 100
rp1n p1n_s p1_n 100
rp1e p1e_s p1e 100
rp1en p1en_s p1e_n 100
rp2 p2_s p2 100
rp2n p2n_s p2_n 100
rdl dlat_s dlat 100
rdln dlatn_s dlat_n 100
rwr wrst_s wrst 100
rwrn wrstn_s wrst_n 100
* release gates of the MDAC's summing-node switches
crelm rel 0 80f

* the detector's own bootstraps and the release booster
xbdp vinp binp p1 p1_n supply 0 titrim_bootstrap scale=0.79
xbdn vinn binn p1 p1_n supply 0 titrim_bootstrap scale=0.79
xboost p1e p1e_n common rel supply 0 titrim_booster
cwbinp binp 0 50f
cwbinn binn 0 50f

xdet binp binn voutp voutn ref_p ref_n common rel d_hi d_lo pn p1 p1_n p2 p2_n dlat dlat_n wrst wrst_n
+ ibias_det det_bit supply 0 titrim_detector
* logic input on det_bit
xlp det_in det_bit supply supply sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xln det_in det_bit 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* PN balanced 16 and 16 over cycles 4 to 35, changing 20 ns into p1
vpn pn_level 0 pwl(0 {vdd} 520.0n {vdd} 520.1n 0 620.0n 0 620.1n {vdd} 720.0n {vdd} 720.1n 0
+ 1020.0n 0 1020.1n {vdd} 1120.0n {vdd} 1120.1n 0 1220.0n 0 1220.1n {vdd} 1320.0n {vdd} 1320.1n 0
+ 1420.0n 0 1420.1n {vdd} 1520.0n {vdd} 1520.1n 0 1720.0n 0 1720.1n {vdd} 1820.0n {vdd} 1820.1n 0
+ 2020.0n 0 2020.1n {vdd} 2520.0n {vdd} 2520.1n 0 2720.0n 0 2720.1n {vdd} 2820.0n {vdd} 2820.1n 0
+ 3020.0n 0 3020.1n {vdd} 3120.0n {vdd} 3120.1n 0 3320.0n 0 3320.1n {vdd})
rpn pn_level pn 1k
cpn pn 0 50f

* Bench-only residue: a small known input, already multiplied by PN so that it reaches the integrator
* as a known step, gives the residue-to-integrator scale in the run itself. It is balanced over the
* cycles fitted and orthogonal to PN there, so it leaves the offset alone.
vcal calibration_level 0 pwl(0 {calibration} 1620.0n {calibration} 1620.1n {-calibration}
+ 3220.0n {-calibration} 3220.1n {calibration})
bres res 0 v = (v(pn_level) > {0.5*vdd} ? 1 : -1)*v(calibration_level)
bresp resp_src 0 v = v(common) + 0.5*v(res)
bresn resn_src 0 v = v(common) - 0.5*v(res)
* OTA output impedance and the next stage
rresp resp_src voutp 100
rresn resn_src voutn 100
cresp voutp 0 500f
cresn voutn 0 500f

* D = 0 throughout
vdhi d_hi 0 0
vdlo d_lo 0 0

* Trapezoidal at reltol 1e-3 read -1069 uV against -1068 uV with gear at 1e-4 (tt) in a sixth of the CPU
.option klu method=trap reltol=1e-3
.save v(p2) v(det_bit) v(wrst) v(pn) v(calibration_level) v(xdet.y1) v(xdet.y2)
* steps of up to 5 ns between the edges
.tran 1n 3.61u 0 5n

.control
set num_threads=1
run
rusage totaltime
wrdata detector_offset.txt v(p2) v(det_bit) v(wrst) v(pn) v(calibration_level) v(xdet.y2)-v(xdet.y1)
.endc
.end
