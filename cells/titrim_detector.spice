* Signal-subtracting incremental delta-sigma polarity detector
.subckt titrim_detector binp binn voutp voutn vrefp vrefn vcm rel d_hi d_lo pn
+ p1 p1_n p2 p2_n dlat dlat_n wrst wrst_n ibias det_bit vdd vss

* Sampling capacitors, 300 fF units; top plates (PLUS) on the summing side
xcin1p tp binp cap_cmim w=14.1u l=14.1u
xcin2p tp binp cap_cmim w=14.1u l=14.1u
xcresp tp bresp cap_cmim w=14.1u l=14.1u
xcdacp tp bdacp cap_cmim w=14.1u l=14.1u
xcin1n tn binn cap_cmim w=14.1u l=14.1u
xcin2n tn binn cap_cmim w=14.1u l=14.1u
xcresn tn bresn cap_cmim w=14.1u l=14.1u
xcdacn tn bdacn cap_cmim w=14.1u l=14.1u

* Input capacitors: their bottom plates (binp, binn) are driven in p1 by their own bootstrapped
* switches outside this cell, and their top plates are released by the boosted switches below.
xsinsn binp p2 binn vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u
* p2 short between the sides gives -2 Vin without a mid-rail reference. Wide: the
* short settles at 0.6 V, where both halves of a gate are nearly off at ss and 1.08 V
* (50 kohm for 1 um each at 0 C), and 1 um left the short tens of mV from complete
xsinsp binp p2_n binn vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.2u ps=25.7u
* PMOS half of the short

* Residue capacitors take vout in p2, shorted and held at vcm in p1
xsresp_n voutp p2 bresp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* settles with the residue, which swings 0.25 to 0.95 V; twice the minimum for the
* mid-rail part, no wider, since its charge at the end of p2 follows the residue and
* does not cancel over PN
xsresp_p voutp p2_n bresp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half
xsresn_n voutn p2 bresn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* as xsresp_n
xsresn_p voutn p2_n bresn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* as xsresp_p
xsress_n bresp p1 bresn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* p1 short at mid-rail; sized to clear the last residue within p1 at ss
xsress_p bresp p1_n bresn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half of the short
xsresc_n bresp p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* takes the shorted plates to vcm: left floating, they carried the last top-plate
* swing into the next cycle's common-mode charge and walked the integrator input up
xsresc_p bresp p1_n vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* PMOS half; both halves are weak at 0.6 V and 1.08 V, and 600 fF still settle in p1
xsrescn_n bresn p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* n side to vcm as well: a clamp on one side only injected its charge into one top plate as p1 fell
xsrescn_p bresn p1_n vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* PMOS half

* DAC capacitors: at vcm in p1, D*Vref in p2, left floating for D = 0
xsdacs_n bdacp p1 bdacn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* p1 short at mid-rail, as xsress_n
xsdacs_p bdacp p1_n bdacn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half of the short
xsdacc_n bdacp p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* shorted plates to vcm, as for the residue capacitors
xsdacc_p bdacp p1_n vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* PMOS half
xsdaccn_n bdacn p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* n side to vcm, as for the residue capacitors
xsdaccn_p bdacn p1_n vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* PMOS half
xsdhi refhi p2_n vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* shared p2 gate to vrefp, 0.9 V passes well through a PMOS
xsdlo reflo p2 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* shared p2 gate to vrefn
xsdpp bdacp d_hi_n refhi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* D = +1: p side to vrefp
xsdpn bdacp d_lo reflo vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* D = -1: p side to vrefn
xsdnp bdacn d_lo_n refhi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* D = -1: n side to vrefp
xsdnn bdacn d_hi reflo vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* D = +1: n side to vrefn
xidhp d_hi_n d_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* minimum inverter
xidhn d_hi_n d_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* minimum inverter
xidlp d_lo_n d_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* minimum inverter
xidln d_lo_n d_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* minimum inverter

* Top-plate release to vcm, gated by the boosted rel line
xrelp tp rel vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u
* half the MDAC's summing-node switch for about half its node capacitance, so both release at the same time constant
xreln tn rel vcm vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u
* as xrelp

* Feedback: one flying capacitor charged in p1 to +-(vrefp - vrefn) and put between the top plates in
* p2. Its polarity is the decision times the PN of the coming p2, so it reaches the integrator through the
* same swap as the signal, and whatever of its charge does not follow the decision (switch charge, plate
* wiring, unequal signs) arrives PN-modulated and cancels over a window.
xcf fa fb cap_cmim w=2.4u l=2.4u
* 9 fF: 1.2 V x 9 fF over 300 fF is a 36 mV step at the residue scale

* Polarity, the decision or the forced first feedback, times PN; minimum logic, settled 20 ns into p1
xfn1 fn1 det_bit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfn2 sum_n wrst fn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfn3 sum_n det_bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfn4 sum_n wrst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfi1 sum sum_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfi2 sum sum_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfm1 sum pn pol vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfm1p sum pn_n pol vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfm2 sum_n pn_n pol vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfm2p sum_n pn pol vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfi3 pol_n pol vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfi4 pol_n pol vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* Plate drivers between vrefp and vrefn, A low and B high for a positive polarity
xfa1 fadrv pol vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfa2 fadrv pol vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfb1 fbdrv pol_n vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfb2 fbdrv pol_n vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* p1 gates of the plates; small, only 9 fF to charge
xfta_n fadrv p1 fa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfta_p fadrv p1_n fa vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xftb_n fbdrv p1 fb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xftb_p fbdrv p1_n fb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* The top plates sit at vcm in p2, where a lone NMOS at 1.08 V measures hundreds of kilohms,
* so every switch on the integrator side is a transmission gate
xfpa fa p2 tp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfpap fa p2_n tp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfpb fb p2 tn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xfpbp fb p2_n tn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xipn_p pn_n pn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xipn_n pn_n pn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* Integrator: top plates join the amplifier inputs in p2. PN swaps both ends
* of the integrating capacitors (x, y), which chops the amplifier, its
* switches and everything switched at its inputs by PN as well
xsp2p tp p2 ai1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* carries the whole sampled charge
xsp2pp tp p2_n ai1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
* PMOS half
xsp2n tn p2 ai2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* as xsp2p
xsp2np tn p2_n ai2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
* PMOS half
xsw1 ai1 pn w1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* input swap, changes only in p1
xsw1p ai1 pn_n w1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
* PMOS half
xsw2 ai2 pn w2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* input swap
xsw2p ai2 pn_n w2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
* PMOS half
xsw3 ai1 pn_n w2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* input swap
xsw3p ai1 pn w2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
* PMOS half
xsw4 ai2 pn_n w1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* input swap
xsw4p ai2 pn w1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
* PMOS half
xsx1 w1 p2 x1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* x floats in p1, so an overlap of the swap gates as PN changes cannot share
* charge between x1 and x2. Its charge lands after the swap, but at vcm and 1.08 V a narrower gate put a
* pole of the integrator loop near its unity gain
xsx1p w1 p2_n x1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half, equal charge to the NMOS half's
xsx2 w2 p2 x2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* matches xsx1
xsx2p w2 p2_n x2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* matches xsx1p
xota ai2 ai1 ao1 ao2 ibias vdd vss vcm titrim_det_ota
* Unity-gain feedback in p1 holds the amplifier linear at its own offset while both of its ends are
* otherwise floating, so neither it nor its boosters sit at a rail when p2 starts. The charge these gates
* leave on ai joins the integrator ahead of the output swap, in the chopped frame, so it arrives
* PN-modulated and cancels over a window.
xsfb1n ao1 p1 ai1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* inside the follower loop, so sized as the output p2 gates; it settles the follower well within p1
xsfb1p ao1 p1_n ai1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half; both nodes sit near vcm, where a lone NMOS is weak at ss and 1.08 V
xsfb2n ao2 p1 ai2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* matches xsfb1n
xsfb2p ao2 p1_n ai2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* matches xsfb1p
xso1n ao1 p2 ao1b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* output p2 gate: y floats in p1 with x, so nothing in p1 reaches the stored charge
xso1p ao1 p2_n ao1b vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half; output sits near vcm
xso2n ao2 p2 ao2b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* as xso1n
xso2p ao2 p2_n ao2b vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* as xso1p
xsy1n ao1b pn y1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* output swap, in the integrator loop, so sized for low resistance
xsy1p ao1b pn_n y1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half
xsy2n ao2b pn y2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* output swap
xsy2p ao2b pn_n y2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half
xsy3n ao1b pn_n y2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* output swap
xsy3p ao1b pn y2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half
xsy4n ao2b pn_n y1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* output swap
xsy4p ao2b pn y1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* PMOS half
xci1 x1 y1 cap_cmim w=14.1u l=14.1u
xci2 x2 y2 cap_cmim w=14.1u l=14.1u

* Window reset
xsrx1 x1 wrst vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* summing side to vcm, the amplifier's input common mode
xsrx1p x1 wrst_n vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* PMOS half
xsrx2 x2 wrst vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* as xsrx1
xsrx2p x2 wrst_n vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* PMOS half
xsry y1 wrst y2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* output side shorted; y floats in p1 near vcm
xsryp y1 wrst_n y2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* PMOS half

* Decision at the end of p2; y2 above y1 means a positive running sum
xcmp y2 y1 det_bit det_n dlat dlat_n vdd vss titrim_comparator

.ends titrim_detector
