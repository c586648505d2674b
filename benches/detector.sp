titrim polarity detector sign over one window, full-scale sine with a ratio error and an input offset
.param ratio_steps=16
.param det_offset_mv=10
.param window=128
.param plate_ratio=2.07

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

* full-scale sine from a 50 ohm source
vinp_src vip_src 0 sin({vcm} 0.3 1.0703e6 0)
vinn_src vim_src 0 sin({vcm} -0.3 1.0703e6 0)
rinp vip_src vinp 50
rinn vim_src vinn 50
cwinp vinp 0 50f
cwinn vinn 0 50f

* Phases from sources with the edges and gaps that clk_timing measures at tt, the window reset over the
* p1 of cycle 3. titrim_clkgen in their place gave the same count and a 0.3 mV higher integrator peak in
* a 32-cycle window at tt, at three times the CPU, and this bench runs 64 times in the sign-off.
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

* Bench-only track-and-hold of the input that the detector's own capacitors hold after the release.
* With the top plates floating, their charge gives the sampled input as the bottom-plate difference less
* plate_ratio times the top-plate difference, plate_ratio being the top plates' whole capacitance over
* the input pair's. It holds once rel has fallen, well before p1 does.
bsampled sampled 0 v = v(binp,binn) - {plate_ratio}*v(xdet.tp,xdet.tn)
bhold 0 held i = 10m*(v(sampled) - v(held))/(1 + exp((0.3 - v(rel))/0.02))
chold held 0 100f

* Bench-only residue, 2v - D Vref + S delta (v - D Vref) plus the detector offset, with the sub-ADC
* thresholds at +-150 mV on v, S = PN D for D = +-1 and S = +1 for D = 0
bdac dac 0 v = u(v(held) - 0.15) - u(-v(held) - 0.15)
bswap swap 0 v = abs(v(dac)) > 0.5 ? (v(pn_level) > {0.5*vdd} ? 1 : -1)*v(dac) : 1
bres res 0 v = 2*v(held) - v(dac)*v(ref_p,ref_n) + v(swap)*{ratio_steps*1e-4}*(v(held) - v(dac)*v(ref_p,ref_n))
+ + {det_offset_mv*1e-3}
bresp resp_src 0 v = v(common) + 0.5*v(res)
bresn resn_src 0 v = v(common) - 0.5*v(res)
* OTA output impedance and the next stage
rresp resp_src voutp 100
rresn resn_src voutn 100
cresp voutp 0 500f
cresn voutn 0 500f

* sub-ADC bits and PN as logic lines with real edges
bdhi dhi_src 0 v = v(dac) > 0.5 ? {vdd} : 0
bdlo dlo_src 0 v = v(dac) < -0.5 ? {vdd} : 0
rdhi dhi_src d_hi 1k
rdlo dlo_src d_lo 1k
cdhi d_hi 0 50f
cdlo d_lo 0 50f
* PN balanced 16 and 16 in every 32-cycle block from the window start, changing 20 ns into p1
vpn pn_level 0 pwl(0 {vdd} 520.0n {vdd} 520.1n 0 620.0n 0 620.1n {vdd} 720.0n {vdd} 720.1n 0 
+ 1020.0n 0 1020.1n {vdd} 1120.0n {vdd} 1120.1n 0 1220.0n 0 1220.1n {vdd} 1320.0n {vdd} 1320.1n 0 
+ 1420.0n 0 1420.1n {vdd} 1520.0n {vdd} 1520.1n 0 1720.0n 0 1720.1n {vdd} 1820.0n {vdd} 1820.1n 0 
+ 2020.0n 0 2020.1n {vdd} 2520.0n {vdd} 2520.1n 0 2720.0n 0 2720.1n {vdd} 2820.0n {vdd} 2820.1n 0 
+ 3020.0n 0 3020.1n {vdd} 3120.0n {vdd} 3120.1n 0 3320.0n 0 3320.1n {vdd} 3720.0n {vdd} 3720.1n 0 
+ 3820.0n 0 3820.1n {vdd} 3920.0n {vdd} 3920.1n 0 4420.0n 0 4420.1n {vdd} 4920.0n {vdd} 4920.1n 0 
+ 5020.0n 0 5020.1n {vdd} 5120.0n {vdd} 5120.1n 0 5420.0n 0 5420.1n {vdd} 5520.0n {vdd} 5520.1n 0 
+ 5620.0n 0 5620.1n {vdd} 5720.0n {vdd} 5720.1n 0 5920.0n 0 5920.1n {vdd} 6020.0n {vdd} 6020.1n 0 
+ 6220.0n 0 6220.1n {vdd} 6520.0n {vdd} 6520.1n 0 6620.0n 0 6620.1n {vdd} 6820.0n {vdd} 6820.1n 0 
+ 7020.0n 0 7020.1n {vdd} 7120.0n {vdd} 7120.1n 0 7220.0n 0 7220.1n {vdd} 7320.0n {vdd} 7320.1n 0 
+ 7520.0n 0 7520.1n {vdd} 7720.0n {vdd} 7720.1n 0 7820.0n 0 7820.1n {vdd} 8120.0n {vdd} 8120.1n 0 
+ 8420.0n 0 8420.1n {vdd} 8520.0n {vdd} 8520.1n 0 8620.0n 0 8620.1n {vdd} 8820.0n {vdd} 8820.1n 0 
+ 9120.0n 0 9120.1n {vdd} 9520.0n {vdd} 9520.1n 0 9820.0n 0 9820.1n {vdd} 10020.0n {vdd} 10020.1n 0 
+ 10320.0n 0 10320.1n {vdd} 10720.0n {vdd} 10720.1n 0 10820.0n 0 10820.1n {vdd} 10920.0n {vdd} 
+ 10920.1n 0 11020.0n 0 11020.1n {vdd} 11120.0n {vdd} 11120.1n 0 11220.0n 0 11220.1n {vdd} 
+ 11320.0n {vdd} 11320.1n 0 11420.0n 0 11420.1n {vdd} 11520.0n {vdd} 11520.1n 0 11920.0n 0 
+ 11920.1n {vdd} 12020.0n {vdd} 12020.1n 0 12220.0n 0 12220.1n {vdd} 12620.0n {vdd} 12620.1n 0 
+ 12820.0n 0 12820.1n {vdd} 12920.0n {vdd} 12920.1n 0 13020.0n 0 13020.1n {vdd} 13220.0n {vdd} 
+ 13220.1n 0 13320.0n 0 13320.1n {vdd} 13420.0n {vdd} 13420.1n 0 13620.0n 0 13620.1n {vdd} 
+ 13920.0n {vdd} 13920.1n 0 14220.0n 0 14220.1n {vdd} 14420.0n {vdd} 14420.1n 0 14820.0n 0 
+ 14820.1n {vdd} 15520.0n {vdd} 15520.1n 0 15920.0n 0 15920.1n {vdd} 16020.0n {vdd} 16020.1n 0 
+ 16120.0n 0 16120.1n {vdd} 16220.0n {vdd} 16220.1n 0)
rpn pn_level pn 1k
cpn pn 0 50f

* levels for the sign rule
vsteps steps_level 0 {ratio_steps}
vwindow window_level 0 {window}
voffset offset_level 0 {det_offset_mv}

.csparam supply_level={vdd}
* trtol 20 kept every count and moved the integrator by at most 1.54 mV of its 154 mV at tt, with 21 to 25%
* less CPU than 7 (128-cycle windows at tt, ss_1v08_0c and ss_1v08_85c)
.option klu reltol=1e-3 trtol=20
.save v(det_bit) v(dlat) v(wrst) v(xdet.y1) v(xdet.y2) v(held) v(dac) v(pn) v(p2) v(ref_p) v(ref_n)
+ v(steps_level) v(window_level) v(offset_level) i(vsup)
* steps of up to 5 ns between the edges
.tran 1n {(window + 5)*100n} 0 5n

.control
set num_threads=1
run
rusage totaltime
meas tran supply_current avg i(vsup) from=300n
let power_mw = -supply_current*supply_level*1e3
echo "power_mw = $&power_mw"
* the held input, D, PN and p2 are for model_agree, which runs this deck too
wrdata detector.txt v(det_bit) v(dlat) v(wrst) v(xdet.y2)-v(xdet.y1) v(held) v(dac) v(pn) v(p2)
+ v(ref_p)-v(ref_n) v(steps_level) v(window_level) v(offset_level)
.endc
.end
