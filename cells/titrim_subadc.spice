* Sub-ADC: comparators at +-150 mV and over-range comparators at +-625 mV
.subckt titrim_subadc vinp vinn vrefp vrefn vcm p1 p1_n p1e p1e_n lat lat_n d_hi d_lo ovr vdd vss

* Each slice couples the input and the references onto the comparator gates through cap_cmim.
* The gates are reset to vcm late in the comparison phase, after every comparator has latched.
* The input capacitors then track the input while p1e is high and are released at the lat edge.
* p1 and p1_n are not used.

* reset timing
* Hold the reset off for about 2 ns after lat rises, so that no slice is disturbed while it decides.
xdp latslow lat vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* long and narrow, so it discharges cdly slowly
xdn latslow lat vss vss sg13_lv_nmos w=0.3u l=4u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* about 40 fF, sets the 2 ns hold-off with the 4u pull-down
xcdly latslow vss cap_cmim w=5u l=5u
xdinv latdly latslow vdd vss sg13g2_inv_1
xrnand resetn lat latdly vdd vss sg13g2_nand2_1
xrtop resettop resetn vdd vss sg13g2_inv_2
xrbn resetbotn resettop vdd vss sg13g2_inv_2
xrbot resetbot resetbotn vdd vss sg13g2_inv_2

* preamplifier bias
* About 7.5 uA from vdd through 100 kohm, mirrored 1:1 into each preamplifier tail.
xbres vdd pbias vss rhigh w=0.5u l=34u
* long, for a steady mirror at 0.25 V headroom
xbdio pbias pbias vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* reference steps
* These inverters run from vrefn to vrefp and step every reference capacitor when the reset ends.
* vrefp during the reset on the p side, vrefn otherwise
xrpp refp resetbotn vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrpn refp resetbotn vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* vrefn during the reset on the n side, vrefp otherwise
xrnp refn resetbot vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrnn refn resetbot vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* slice hi: d_hi = 1 when vinp - vinn > 150 mV
* Cin 104.6 fF and Cr 13.08 fF (1/8) put the threshold at 2 Cr Vref / Cin
xhcip hbp hgp cap_cmim w=8.299u l=8.299u
xhcin hbn hgn cap_cmim w=8.299u l=8.299u
xhcrp hgp refp cap_cmim w=2.9u l=2.9u
xhcrn hgn refn cap_cmim w=2.9u l=2.9u
* input switches, sized for a 0.5 ns track time constant
xhsip hbp vinp p1e p1e_n vdd vss titrim_tgate w=0.5u
xhsin hbn vinn p1e p1e_n vdd vss titrim_tgate w=0.5u
* bottom reset to vcm
* Both halves pass vcm only weakly at 1.08 V, so they are sized to erase the last sample within the reset.
xhsbp hbp vcm resetbot resetbotn vdd vss titrim_tgate w=1u
xhsbn hbn vcm resetbot resetbotn vdd vss titrim_tgate w=1u
* gate reset to vcm, sized like the bottom reset; its charge injection is common mode
xhstp hgp vcm resettop resetn vdd vss titrim_tgate w=1u
xhstn hgn vcm resettop resetn vdd vss titrim_tgate w=1u
* preamplifier, gain near 8
* The gates stay static through the decision, so the latch kickback cannot reach the sampled charge.
* 4.8 um2 keeps the pair near 2.5 mV sigma, and W/L near 13 keeps it close to weak inversion for gain
xhpa1 hcn hgp htail vss sg13_lv_nmos w=8u l=0.6u ng=2 as=2.32p ad=1.52p ps=9.16u pd=4.76u
xhpa2 hcp hgn htail vss sg13_lv_nmos w=8u l=0.6u ng=2 as=2.32p ad=1.52p ps=9.16u pd=4.76u
xhpt htail pbias vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 100 kohm loads: gain near 7 and an output common mode near 0.8 V for the latch
xhrp vdd hcn vss rhigh w=0.5u l=34u
xhrn vdd hcp vss rhigh w=0.5u l=34u
xhcmp hcp hcn d_hi hin lat lat_n vdd vss titrim_comparator

* slice lo: the hi slice with vinp and vinn exchanged
xlcip lbp lgp cap_cmim w=8.299u l=8.299u
xlcin lbn lgn cap_cmim w=8.299u l=8.299u
xlcrp lgp refp cap_cmim w=2.9u l=2.9u
xlcrn lgn refn cap_cmim w=2.9u l=2.9u
xlsip lbp vinn p1e p1e_n vdd vss titrim_tgate w=0.5u
xlsin lbn vinp p1e p1e_n vdd vss titrim_tgate w=0.5u
xlsbp lbp vcm resetbot resetbotn vdd vss titrim_tgate w=1u
xlsbn lbn vcm resetbot resetbotn vdd vss titrim_tgate w=1u
xlstp lgp vcm resettop resetn vdd vss titrim_tgate w=1u
xlstn lgn vcm resettop resetn vdd vss titrim_tgate w=1u
* preamplifier, gain near 8
* The gates stay static through the decision, so the latch kickback cannot reach the sampled charge.
* 4.8 um2 keeps the pair near 2.5 mV sigma, and W/L near 13 keeps it close to weak inversion for gain
xlpa1 lcn lgp ltail vss sg13_lv_nmos w=8u l=0.6u ng=2 as=2.32p ad=1.52p ps=9.16u pd=4.76u
xlpa2 lcp lgn ltail vss sg13_lv_nmos w=8u l=0.6u ng=2 as=2.32p ad=1.52p ps=9.16u pd=4.76u
xlpt ltail pbias vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlrp vdd lcn vss rhigh w=0.5u l=34u
xlrn vdd lcp vss rhigh w=0.5u l=34u
xlcmp lcp lcn d_lo lon lat lat_n vdd vss titrim_comparator

* slice ovr hi: vinp - vinn > 625 mV
* Resetting the input capacitors to vrefp and vrefn sets 600 mV, whatever their size.
* Cr at 1/48 of Cin adds the last 25 mV.
xocip obp ogp cap_cmim w=10.275u l=10.275u
xocin obn ogn cap_cmim w=10.275u l=10.275u
xocrp ogp refp cap_cmim w=1.14u l=1.811u
xocrn ogn refn cap_cmim w=1.14u l=1.811u
xosip obp vinp p1e p1e_n vdd vss titrim_tgate w=0.5u
xosin obn vinn p1e p1e_n vdd vss titrim_tgate w=0.5u
* vrefp passes through a PMOS and vrefn through an NMOS alone
xosbp obp resetbotn vrefp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xosbn obn resetbot vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xostp ogp vcm resettop resetn vdd vss titrim_tgate w=1u
xostn ogn vcm resettop resetn vdd vss titrim_tgate w=1u
* preamplifier, gain near 8
* The gates stay static through the decision, so the latch kickback cannot reach the sampled charge.
* 4.8 um2 keeps the pair near 2.5 mV sigma, and W/L near 13 keeps it close to weak inversion for gain
xopa1 ocn ogp otail vss sg13_lv_nmos w=8u l=0.6u ng=2 as=2.32p ad=1.52p ps=9.16u pd=4.76u
xopa2 ocp ogn otail vss sg13_lv_nmos w=8u l=0.6u ng=2 as=2.32p ad=1.52p ps=9.16u pd=4.76u
xopt otail pbias vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xorp vdd ocn vss rhigh w=0.5u l=34u
xorn vdd ocp vss rhigh w=0.5u l=34u
xocmp ocp ocn ovrhi ovrhin lat lat_n vdd vss titrim_comparator

* slice ovr lo: the ovr hi slice with vinp and vinn exchanged
xqcip qbp qgp cap_cmim w=10.275u l=10.275u
xqcin qbn qgn cap_cmim w=10.275u l=10.275u
xqcrp qgp refp cap_cmim w=1.14u l=1.811u
xqcrn qgn refn cap_cmim w=1.14u l=1.811u
xqsip qbp vinn p1e p1e_n vdd vss titrim_tgate w=0.5u
xqsin qbn vinp p1e p1e_n vdd vss titrim_tgate w=0.5u
xqsbp qbp resetbotn vrefp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xqsbn qbn resetbot vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xqstp qgp vcm resettop resetn vdd vss titrim_tgate w=1u
xqstn qgn vcm resettop resetn vdd vss titrim_tgate w=1u
* preamplifier, gain near 8
* The gates stay static through the decision, so the latch kickback cannot reach the sampled charge.
* 4.8 um2 keeps the pair near 2.5 mV sigma, and W/L near 13 keeps it close to weak inversion for gain
xqpa1 qcn qgp qtail vss sg13_lv_nmos w=8u l=0.6u ng=2 as=2.32p ad=1.52p ps=9.16u pd=4.76u
xqpa2 qcp qgn qtail vss sg13_lv_nmos w=8u l=0.6u ng=2 as=2.32p ad=1.52p ps=9.16u pd=4.76u
xqpt qtail pbias vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xqrp vdd qcn vss rhigh w=0.5u l=34u
xqrn vdd qcp vss rhigh w=0.5u l=34u
xqcmp qcp qcn ovrlo ovrlon lat lat_n vdd vss titrim_comparator

* over-range flag
xovr ovr ovrhi ovrlo vdd vss sg13g2_or2_1

* estimated wire loads
Cw_latslow latslow vss 2f
Cw_latdly latdly vss 2f
Cw_resetn resetn vss 2f
Cw_resettop resettop vss 2f
Cw_resetbotn resetbotn vss 2f
Cw_resetbot resetbot vss 2f
Cw_pbias pbias vss 2f
Cw_refp refp vss 2f
Cw_refn refn vss 2f
Cw_hbp hbp vss 2f
Cw_hgp hgp vss 2f
Cw_hbn hbn vss 2f
Cw_hgn hgn vss 2f
Cw_hcn hcn vss 2f
Cw_htail htail vss 2f
Cw_hcp hcp vss 2f
Cw_hin hin vss 2f
Cw_lbp lbp vss 2f
Cw_lgp lgp vss 2f
Cw_lbn lbn vss 2f
Cw_lgn lgn vss 2f
Cw_lcn lcn vss 2f
Cw_ltail ltail vss 2f
Cw_lcp lcp vss 2f
Cw_lon lon vss 2f
Cw_obp obp vss 2f
Cw_ogp ogp vss 2f
Cw_obn obn vss 2f
Cw_ogn ogn vss 2f
Cw_ocn ocn vss 2f
Cw_otail otail vss 2f
Cw_ocp ocp vss 2f
Cw_ovrhi ovrhi vss 2f
Cw_ovrhin ovrhin vss 2f
Cw_qbp qbp vss 2f
Cw_qgp qgp vss 2f
Cw_qbn qbn vss 2f
Cw_qgn qgn vss 2f
Cw_qcn qcn vss 2f
Cw_qtail qtail vss 2f
Cw_qcp qcp vss 2f
Cw_ovrlo ovrlo vss 2f
Cw_ovrlon ovrlon vss 2f
Cw_d_hi d_hi vss 5f
Cw_d_lo d_lo vss 5f
Cw_ovr ovr vss 5f
.ends titrim_subadc
