* titrim signal path starting from a cold supply ramp, full-scale sine, real clocks, sub-ADC and swap

* supply, references and common mode ramp together, as in the whole-circuit fixture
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

* master bias from the bias generator
ibias vdd_bias ibias 20u
vbias vdd_bias 0 pwl(0 0 100n {vdd})
* detector OTA bias diode as the load of ibias_det
xdetdiode ibias_det ibias_det supply supply sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* sampling clock and logic lines
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk_src clk 100
vws ws_src 0 0
rws ws_src win_start 100
* pn changes 2 ns after each clk rising edge, pattern 1 0 0 1 1 0 1 0 0 1 1 0
vpn pn_src 0 pwl(0 {vdd} 102n {vdd} 102.1n 0 302n 0 302.1n {vdd} 502n {vdd} 502.1n 0 602n 0 602.1n {vdd}
+ 702n {vdd} 702.1n 0 902n 0 902.1n {vdd} 1102n {vdd} 1102.1n 0)
rpn pn_src pn 100

* full-scale input, one differential level per cycle (+-0.6, +-0.45 ... V), stepped early in p1
* so that every sample is taken on a settled input
vip vip_src 0 pwl(0 0 100n {vcm} 101n {vcm} 101.2n {vcm+0.3} 201n {vcm+0.3} 201.2n {vcm-0.3} 301n {vcm-0.3}
+ 301.2n {vcm+0.225} 401n {vcm+0.225} 401.2n {vcm-0.1} 501n {vcm-0.1} 501.2n {vcm+0.05}
+ 601n {vcm+0.05} 601.2n {vcm-0.025} 701n {vcm-0.025} 701.2n {vcm+0.15} 801n {vcm+0.15}
+ 801.2n {vcm-0.275} 901n {vcm-0.275} 901.2n {vcm+0.275} 1001n {vcm+0.275} 1001.2n {vcm-0.175})
rip vip_src vinp 50
vim vim_src 0 pwl(0 0 100n {vcm} 101n {vcm} 101.2n {vcm-0.3} 201n {vcm-0.3} 201.2n {vcm+0.3} 301n {vcm+0.3}
+ 301.2n {vcm-0.225} 401n {vcm-0.225} 401.2n {vcm+0.1} 501n {vcm+0.1} 501.2n {vcm-0.05}
+ 601n {vcm-0.05} 601.2n {vcm+0.025} 701n {vcm+0.025} 701.2n {vcm-0.15} 801n {vcm-0.15}
+ 801.2n {vcm+0.275} 901n {vcm+0.275} 901.2n {vcm-0.275} 1001n {vcm-0.275} 1001.2n {vcm+0.175})
rim vim_src vinn 50

* clocks, sampling switches, sub-ADC and swap decode
xclk clk win_start p1 p1_n p1e p1e_n p2 p2_n lat lat_n dlat dlat_n wrst wrst_n supply 0 titrim_clkgen
xb1p vinp c1p p1 p1_n supply 0 titrim_bootstrap scale=1
xb2p vinp c2p p1 p1_n supply 0 titrim_bootstrap scale=1
xb1n vinn c1n p1 p1_n supply 0 titrim_bootstrap scale=1
xb2n vinn c2n p1 p1_n supply 0 titrim_bootstrap scale=1
xboost p1e p1e_n common rel supply 0 titrim_booster
xadc vinp vinn ref_p ref_n common p1 p1_n p1e p1e_n lat lat_n d_hi d_lo ovr supply 0 titrim_subadc
xswap d_hi d_lo pn p2 p2_n f1 f1_n f2 f2_n h1 h1_n l1 l1_n z1 z1_n h2 h2_n l2 l2_n z2 z2_n supply 0 titrim_swap

* MDAC, amplifier and common-mode loop
xmdac c1p c2p c1n c2n xp xn voutp voutn ref_p ref_n common rel
+ f1 f1_n f2 f2_n h1 h1_n l1 l1_n z1 z1_n h2 h2_n l2 l2_n z2 z2_n supply 0 titrim_mdac
xota xn xp voutp voutn vcmfb ibias ibias_det supply 0 vcmref p1 p1_n titrim_ota
xcmfb voutp voutn common vcmfb p1 p1_n p2 p2_n supply 0 vcmref titrim_cmfb

* estimated trim array loads, one per side: 0.3 pF of units and switch junctions on each bottom plate,
* and the 7 fF bridge capacitor in series with the units (half on each bottom plate) to the summing node
cu1p c1p 0 0.3p
cu2p c2p 0 0.3p
cbxp xp bridgep 7f
cbap bridgep c1p 150f
cbbp bridgep c2p 150f
cwbp bridgep 0 20f
cu1n c1n 0 0.3p
cu2n c2n 0 0.3p
cbxn xn bridgen 7f
cban bridgen c1n 150f
cbbn bridgen c2n 150f
cwbn bridgen 0 20f

* detector loads: its input branch (own bootstrapped switches, 600 fF per side) on the input and its
* 300 fF residue capacitor on the outputs, both estimated as capacitors to the common mode
xbdp vinp vsp p1 p1_n supply 0 titrim_bootstrap scale=0.79
xbdn vinn vsn p1 p1_n supply 0 titrim_bootstrap scale=0.79
xdetinp vsp common cap_cmim w=19.95u l=19.95u
xdetinn vsn common cap_cmim w=19.95u l=19.95u
xdetp voutp common cap_cmim w=14.09u l=14.09u
xdetn voutn common cap_cmim w=14.09u l=14.09u

* estimated wire loads of the top level
cwxp xp 0 30f
cwxn xn 0 30f
cwop voutp 0 100f
cwon voutn 0 100f
cwsp vsp 0 50f
cwsn vsn 0 50f

* next stage
cnextp voutp 0 0.5p
cnextn voutn 0 0.5p

* KLU at reltol 1e-3 took 69 s at tt against 162 s with the default solver at reltol 1e-4, and moved the
* residue error of each cycle by at most 0.02 mV
.options klu reltol=1e-3

.control
set num_threads=1
save v(vip_src) v(vim_src) v(p1e) v(p2) v(voutp) v(voutn) v(d_hi) v(d_lo) v(ref_p) v(ref_n) v(supply)
+ v(vcmfb) v(xp) v(xn)
tran 0.1n 1.1u 0 0.5n
wrdata startup.txt v(vip_src)-v(vim_src) v(p1e) v(p2) v(voutp)-v(voutn) v(d_hi) v(d_lo)
+ v(ref_p)-v(ref_n) v(supply)
wrdata startup_cm.txt v(voutp) v(voutn) v(vcmfb) v(xp) v(xn)
rusage cputime
.endc
.end
