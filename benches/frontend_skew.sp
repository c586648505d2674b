titrim front end sampling skew between the MDAC and the detector input capacitors
.param level=0.6
.param amplitude=0.3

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

* input from a 50 ohm source, sine on a level; vinn mirrors vinp about vcm
* The eight releases from 250 ns on fall within 0.25 rad of the sine's crossings of its level, placed
* symmetrically, so the fit reads the timing where the slope is steepest. The OTA's input capacitance
* makes the MDAC's held voltage a nonlinear function of its charge, and held near the peaks a 1% change
* of gain over the swing reads as several hundred picoseconds.
vinp_src vip_src 0 sin({level} {amplitude} 4.9e6 39.17n)
vinn_src vim_src 0 sin({2*vcm-level} {-amplitude} 4.9e6 39.17n)
rinp vip_src vinp 50
rinn vim_src vinn 50
cwinp vinp 0 50f
cwinn vinn 0 50f
* sub-ADC input load (four comparator samplers)
csadcp vinp 0 100f
csadcn vinn 0 100f

* sampling clock
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk_src clk 100
vlow low 0 0

xclk clk low p1 p1_n p1e p1e_n p2 p2_n lat lat_n dlat dlat_n wrst wrst_n supply 0 titrim_clkgen
* clock loads of the blocks not in this bench (sub-ADC, CMFB, detector p2 side)
clat lat 0 30f
clatn lat_n 0 30f
cp2 p2 0 150f
cp2n p2_n 0 150f

* bootstraps, one per capacitor group, and the release booster
xb1p vinp c1p p1 p1_n supply 0 titrim_bootstrap scale=1
xb2p vinp c2p p1 p1_n supply 0 titrim_bootstrap scale=1
xb1n vinn c1n p1 p1_n supply 0 titrim_bootstrap scale=1
xb2n vinn c2n p1 p1_n supply 0 titrim_bootstrap scale=1
xbdp vinp binp p1 p1_n supply 0 titrim_bootstrap scale=0.79
xbdn vinn binn p1 p1_n supply 0 titrim_bootstrap scale=0.79
xboost p1e p1e_n common rel supply 0 titrim_booster

* MDAC amplifying its sample in p2, C1 in feedback and C2 to the DAC level that keeps the residue in
* range (D = -1 at level 0.3, 0 at 0.6, +1 at 0.9). Reading the held charge at the floating summing
* nodes instead left the OTA's input pair fully steered, and its nonlinear input capacitance scattered
* the reading by 1.5 mV, several picoseconds of fitted delay.
.param dac_hi={level > 0.75 ? 1 : 0}
.param dac_lo={level < 0.45 ? 1 : 0}
.param dac_zero={1 - dac_hi - dac_lo}
bh2 h2 0 v = {dac_hi} * v(p2)
bh2n h2_n 0 v = {dac_hi} * v(p2_n) + {1 - dac_hi} * v(supply)
bl2 l2 0 v = {dac_lo} * v(p2)
bl2n l2_n 0 v = {dac_lo} * v(p2_n) + {1 - dac_lo} * v(supply)
bz2 z2 0 v = {dac_zero} * v(p2)
bz2n z2_n 0 v = {dac_zero} * v(p2_n) + {1 - dac_zero} * v(supply)
xmdac c1p c2p c1n c2n xp xn voutp voutn ref_p ref_n common rel
+ p2 p2_n low supply low supply low supply low supply h2 h2_n l2 l2_n z2 z2_n supply 0 titrim_mdac

* trim arrays at code 64 on the MDAC's plates (merged bench equivalent, see below)
xtrimp c1p c2p xp supply 0 trim_load
xtrimn c1n c2n xn supply 0 trim_load

* amplifier reset in p1, as in the stage, with its common-mode loop
xota xn xp voutp voutn vcmfb ibias ibias_det supply 0 vcmref p1 p1_n titrim_ota
xcmfb voutp voutn common vcmfb p1 p1_n p2 p2_n supply 0 vcmref titrim_cmfb
cnext_p voutp 0 500f
cnext_n voutn 0 500f

* detector with its integrator side idle (p2 held low), so its top plates float after the release
xdet binp binn voutp voutn ref_p ref_n common rel low low low p1 p1_n low supply low supply low supply
+ ibias_det det_bit supply 0 titrim_detector
cwbinp binp 0 50f
cwbinn binn 0 50f

* Bench-only switches take the detector's input plates to vcm in p2, as z does for C1 and C2.
* They are open, and add no capacitance, until p1 has fallen. Each is a smooth conductance, because
* an ideal switch stalled the time step at start-up.
bholdp binp common i = v(binp,common) * 5m / (1 + exp((0.5*vdd - v(p2))/0.02))
bholdn binn common i = v(binn,common) * 5m / (1 + exp((0.5*vdd - v(p2))/0.02))
* Hold the residue and DAC plates at vcm in p2 as well. They float once p1 falls, and left floating they
* carried the top plates' swing at the fall of p1 into the reading (360 ps of apparent skew at tt).
bholdrp xdet.bresp common i = v(xdet.bresp,common) * 5m / (1 + exp((0.5*vdd - v(p2))/0.02))
bholdrn xdet.bresn common i = v(xdet.bresn,common) * 5m / (1 + exp((0.5*vdd - v(p2))/0.02))
bholddp xdet.bdacp common i = v(xdet.bdacp,common) * 5m / (1 + exp((0.5*vdd - v(p2))/0.02))
bholddn xdet.bdacn common i = v(xdet.bdacn,common) * 5m / (1 + exp((0.5*vdd - v(p2))/0.02))

* Bench-only merged equivalent of a trim array at code 64: the bridge capacitor and 57 and 56 unit
* switch sets (m=) load each bottom plate within 2% of the 127-unit array at tt (144 fF against 142 fF),
* at a fifth of its simulation time.
.subckt trim_load a b x vdd vss
xcb x bridge cap_cmim w=2.1u l=2.1u
cwbridge bridge vss 20f
xcua bridge ua cap_cmim w=9.6u l=9.6u
xnaa a vdd ua vss sg13_lv_nmos w=0.3u l=0.13u m=57 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpaa a vss ua vdd sg13_lv_pmos w=0.3u l=0.13u m=57 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnba b vss ua vss sg13_lv_nmos w=0.3u l=0.13u m=57 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpba b vdd ua vdd sg13_lv_pmos w=0.3u l=0.13u m=57 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xcub bridge ub cap_cmim w=9.52u l=9.52u
xnab a vss ub vss sg13_lv_nmos w=0.3u l=0.13u m=56 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpab a vdd ub vdd sg13_lv_pmos w=0.3u l=0.13u m=56 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnbb b vdd ub vss sg13_lv_nmos w=0.3u l=0.13u m=56 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpbb b vss ub vdd sg13_lv_pmos w=0.3u l=0.13u m=56 ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends trim_load

* The level cases need the configuration's reltol of 1e-4. At 1e-3 the MDAC's reading of a 50 mV sine
* scattered by several picoseconds (3.3 ps against 8.4 ps at ss_1v08_85c and 0.3 V per side).
.option klu
.save v(vip_src) v(vim_src) v(rel) v(p1) v(voutp) v(voutn) v(xdet.tp) v(xdet.tn) i(vsup)
.tran 0.5n 1.02u

.control
set num_threads=1
run
rusage totaltime
wrdata frontend_skew.txt v(vip_src)-v(vim_src) v(rel) v(p1) v(voutp)-v(voutn) v(xdet.tp)-v(xdet.tn)
.endc
.end
