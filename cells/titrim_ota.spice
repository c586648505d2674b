* titrim OTA: folded cascode, common-source second stage with class-AB pull-up and cascode (Ahuja) compensation
.subckt titrim_ota inp inn outp outn vcmfb ibias ibias_det vdd vss vcmref rst rst_n

* bias from the 20 uA input
Xbias ibias ibias vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ master diode; every NMOS mirror is 2 um long, so ratios hold over corners
Xdet ibias_det ibias vss vss sg13_lv_nmos w=9u l=2u ng=2 ad=1.305p as=2.61p pd=9.58u ps=19.16u $ 10 uA to the detector OTA; narrower than half the master because its drain sits near 0.7 V
Xbp_sink bpk ibias vss vss sg13_lv_nmos w=24u l=2u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u $ 24 uA reference for the second-stage loads and the input cascode bias
Xbp_casc vbp vbnc bpk vss sg13_lv_nmos w=23u l=1u ng=2 ad=3.335p as=6.67p pd=23.58u ps=47.16u $ cascode holds the reference at the sinks' drain voltage, so the currents balance at any vdd
Xbp vbp vbp bps vdd sg13_lv_pmos w=75u l=1u ng=6 ad=10.88p as=14.5p pd=76.74u ps=102.3u $ PMOS diode, same length and density as the second-stage loads
* every source on vbp carries the loads' degeneration, scaled to its current
Xbpr bps vdd vss rppd w=2u l=9.3u
Xbpc_sink vbpc ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ 10 uA for the PMOS cascode gate
Xbpc vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ weak long diode puts the PMOS cascode sources 0.3 V below vdd
* Feed the NMOS cascode replica from vbpc, never from vbp: vbp needs this cascode bias to carry any
* current, so a source on vbp here closes a loop that stays at zero current from a supply ramp.
Xbnc_src vbnc vbpc vdd vdd sg13_lv_pmos w=2.4u l=2u ad=0.696p as=0.696p pd=5.38u ps=5.38u $ 12 uA, same length and density as the vbpc diode
Xbnc vbnc vbnc bnc vss sg13_lv_nmos w=32u l=0.5u ng=4 ad=4.64p as=6.96p pd=33.16u ps=49.74u $ replica of the NMOS cascode at its current density
Xbnc_low bnc vbnc vss vss sg13_lv_nmos w=3.2u l=2u ad=0.928p as=0.928p pd=6.98u ps=6.98u $ runs in triode and sets the sink drain voltage near 0.15 V
Xbic_src vbic vbp bics vdd sg13_lv_pmos w=37.5u l=1u ng=3 ad=7.25p as=7.25p pd=51.16u ps=51.16u $ 12 uA for the input cascode gate
Xbic_srcr bics vdd vss rppd w=1u l=9.3u
Xbic1 vbic vbic bic vss sg13_lv_nmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ two diodes stacked on the tail node hold the input pair drain-source voltage over corners
Xbic2 bic bic tail vss sg13_lv_nmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ lower diode of the stack, its 12 uA joins the tail current

* folding source reference
Xbf_sink bfk ibias vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ 20 uA, one fourteenth and a half of the folding source
Xbf_casc vbf vbnc bfk vss sg13_lv_nmos w=19u l=1u ng=2 ad=2.755p as=5.51p pd=19.58u ps=39.16u $ holds the sink at the other sinks' drain voltage
Xbf vbf vbf bfs vdd sg13_lv_pmos w=13.8u l=0.5u ng=2 ad=2.001p as=4.002p pd=14.38u ps=28.76u $ diode with the folding sources' density and degeneration
Xbfr bfs vdd vss rppd w=1u l=16u

* common-mode reference
* vcmref is the control voltage at which the folding nodes balance with the outputs at vcm. A fifth-scale
* copy of one folding node, drawn with the main devices' finger widths, (fixed source, steered source, PMOS cascode, NMOS sink and half the tail)
* finds the steered current it needs, and a fifth-scale copy of the control path turns it into a gate voltage.
* A tenth-scale copy took over 300 ns to settle from a cold supply and gave way to the refresh capacitors'
* charge, which held the output common mode 10 mV off for the first judged cycles.
Xrn_sink rnk ibias vss vss sg13_lv_nmos w=73.2u l=2u ng=14 ad=12.13p as=12.13p pd=88.3u ps=88.3u $ NMOS sink plus half the tail, scaled by a fifth
Xrn_casc rd vbnc rnk vss sg13_lv_nmos w=180u l=0.5u ng=18 ad=29p as=29p pd=205.8u ps=205.8u $ keeps the copy at the sinks' drain voltage
Xrp rf vbf rps vdd sg13_lv_pmos w=39.4u l=0.5u ng=4 ad=5.712p as=11.426p pd=40.56u ps=81.12u $ fixed folding source, scaled; both copies trimmed by 1.5% for their lower drain-source voltage
Xrpr rps vdd vss rppd w=14.5u l=80u
Xrc rf rd rcs vdd sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=17.16u ps=17.16u $ steered source, its gate closes the copy's balance
Xrcr rcs vdd vss rppd w=4u l=75u
Xrk rd vbpc rf vdd sg13_lv_pmos w=80u l=0.5u ng=8 ad=11.6p as=17.4p pd=82.32u ps=123.48u $ PMOS cascode at the density of the main one, since it also carries the input current
Xrm vcmref rd rms vdd sg13_lv_pmos w=7.8u l=0.5u ng=2 ad=1.131p as=2.262p pd=8.38u ps=16.76u $ control-path copy, carries the steered current needed
Xrmr rms vdd vss rppd w=4u l=75u
Xcr vcmref vcmref crs vss sg13_lv_nmos w=4.5u l=0.75u ng=2 ad=0.653p as=1.305p pd=5.08u ps=10.16u $ copy of the control device; its gate voltage is the reference
Xcrs crs vss vss rppd w=4u l=75u
Xcrc vcmref vss cap_cmim w=18u l=18u $ holds the reference against the CMFB's switch charge

* first stage
* The fixed folding current (290 uA) exceeds the NMOS sink's 125 uA. With the input pair off, the
* first-stage outputs rise and the OTA outputs fall, so the amplifier can hold a state with its summing
* nodes low and its input pair off unless the release switches return the summing nodes to vcm in p1.
Xtail tail ibias vss vss sg13_lv_nmos w=455u l=2u ng=91 ad=66.7p as=66.7p pd=486.7u ps=486.7u $ tail, mirror of the master diode
X1a d1a inp tail vss sg13_lv_nmos w=120u l=0.3u ng=12 ad=17.4p as=20.3p pd=123.5u ps=144.1u $ gm/Id near 18 gives 3.7 to 4.4 mS
X1b d1b inn tail vss sg13_lv_nmos w=120u l=0.3u ng=12 ad=17.4p as=20.3p pd=123.5u ps=144.1u $ input pair
Xica fa vbic d1a vss sg13_lv_nmos w=80u l=0.2u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u $ short cascode raises the folding-node resistance at little capacitance
Xicb fb vbic d1b vss sg13_lv_nmos w=80u l=0.2u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u $ input cascode
Xpsa fa vbf psa vdd sg13_lv_pmos w=200u l=0.5u ng=20 ad=29p as=31.9p pd=205.8u ps=226.4u $ 290 uA fixed folding current; degeneration halves its noise
Xpsar psa vdd vss rppd w=7.25u l=8u
Xpsb fb vbf psb vdd sg13_lv_pmos w=200u l=0.5u ng=20 ad=29p as=31.9p pd=205.8u ps=226.4u $ fixed folding source
Xpsbr psb vdd vss rppd w=7.25u l=8u
Xpca fa vpcm pca vdd sg13_lv_pmos w=40u l=0.5u ng=10 ad=5.8p as=6.96p pd=42.9u ps=51.48u $ about 90 uA steered by the common-mode loop, a small share so its noise stays low
Xpcar pca vdd vss rppd w=2u l=7.5u
Xpcb fb vpcm pcb vdd sg13_lv_pmos w=40u l=0.5u ng=10 ad=5.8p as=6.96p pd=42.9u ps=51.48u $ steered folding source
Xpcbr pcb vdd vss rppd w=2u l=7.5u
Xpka o1a vbpc fa vdd sg13_lv_pmos w=160u l=0.5u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u $ short for a high folding-node pole
Xpkb o1b vbpc fb vdd sg13_lv_pmos w=160u l=0.5u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u $ PMOS cascode
Xnka o1a vbnc sa vss sg13_lv_nmos w=360u l=0.5u ng=36 ad=52.2p as=55.1p pd=370.4u ps=391u $ wide so that it stays saturated with o1 near 0.4 V at the fast corner
Xnkb o1b vbnc sb vss sg13_lv_nmos w=360u l=0.5u ng=36 ad=52.2p as=55.1p pd=370.4u ps=391u $ NMOS cascode, its source takes the compensation current
Xnsa sa ibias vss vss sg13_lv_nmos w=138u l=2u ng=28 ad=20.01p as=21.44p pd=146.1u ps=156.6u $ 125 uA sink, long for output resistance
Xnsb sb ibias vss vss sg13_lv_nmos w=138u l=2u ng=28 ad=20.01p as=21.44p pd=146.1u ps=156.6u $ NMOS sink

* common-mode control
Xcm cmd vcmfb cms vss sg13_lv_nmos w=22.5u l=0.75u ng=10 ad=3.263p as=3.915p pd=25.4u ps=30.48u $ about 90 uA at the CMFB reference voltage; 0.75 um, as its drain sits up to 0.2 V from the copy's
Xcms cms vss vss rppd w=2u l=7.5u
Xcmc vpcm vbic cmd vss sg13_lv_nmos w=15u l=0.5u ng=10 ad=2.175p as=2.61p pd=17.9u ps=21.48u $ cascode fixes the control device's drain voltage, so the CM reference holds at any vdd
Xpd vpcm vpcm pds vdd sg13_lv_pmos w=40u l=0.5u ng=10 ad=5.8p as=6.96p pd=42.9u ps=51.48u $ inverts the control sign, one to one into each folding node
Xpdr pds vdd vss rppd w=2u l=7.5u

* second stage
Xdra outp o1a vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u $ 190 uA driver, 0.7 um so its gate sits high enough for the NMOS cascode
Xdrb outn o1b vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u $ common-source driver
Xlda outp vbp lsa vdd sg13_lv_pmos w=600u l=1u ng=60 ad=87p as=89.9p pd=617.4u ps=638u $ 190 uA load, wide so it stays saturated at 0.9 V out and 1.08 V
Xldb outn vbp lsb vdd sg13_lv_pmos w=600u l=1u ng=60 ad=87p as=89.9p pd=617.4u ps=638u $ load
* 150 ohm under each load halves its noise at a 30 mV cost in swing
Xldar lsa vdd vss rppd w=12u l=7u
Xldbr lsb vdd vss rppd w=12u l=7u

* class-AB pull-up
* Each boost device's gate follows its first-stage output through a 1 pF capacitor that is set to vbb in
* p1. At rest it adds 10 uA. While the stage slews, the falling first-stage output turns it on by several
* hundred uA, which the fixed load cannot give, and the output common mode holds.
Xbsa outp pga bsa vdd sg13_lv_pmos w=60u l=0.3u ng=6 ad=8.7p as=11.6p pd=61.74u ps=82.32u $ short, so its gate loads the first stage with little capacitance
Xbsb outn pgb bsb vdd sg13_lv_pmos w=60u l=0.3u ng=6 ad=8.7p as=11.6p pd=61.74u ps=82.32u $ boost device
* Open the boost sources until vbp is established. After a supply ramp the boost gates lag vdd, and with
* the loads and drivers still unbiased the boost devices pulled both outputs toward vdd, which left the
* common-mode loop 80 to 130 mV from settled in the first judged cycles.
Xbena bsa boost_n vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6 ad=8.7p as=11.6p pd=61.74u ps=82.32u $ source switch, as wide as the boost device so it drops little while slewing
Xbenb bsb boost_n vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6 ad=8.7p as=11.6p pd=61.74u ps=82.32u $ source switch
Xlsa o1a pga cap_cmim w=25.76u l=25.76u
Xlsb o1b pgb cap_cmim w=25.76u l=25.76u
Xrga_n pga rst vbb vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ refresh in p1
Xrga_p pga rst_n vbb vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u $ PMOS half
Xrgb_n pgb rst vbb vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ refresh in p1
Xrgb_p pgb rst_n vbb vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u $ PMOS half
* Pull the boost gates toward vbb while vbp is still near vdd after a supply ramp, so that they sit near
* vbb when the boost sources close.
Xkpa pga vbp vbb vss sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ off once vbp is biased
Xkpb pgb vbp vbb vss sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ start-up keeper
* The resistors give the boost gates their DC level in the AC and noise benches. About 1 Mohm on 1 pF, they
* hold the gates through the amplify phase.
Xrla pga vbb vss rhigh w=0.5u l=360u
Xrlb pgb vbb vss rhigh w=0.5u l=360u

* boost gate reference
* Run the reference at the boost devices' own 10 uA. At 2 uA it took a microsecond to sink the charge the
* boost gates return in each p1, and the boost current drifted through the first judged cycles.
Xbb_sink vbb ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ 10 uA
Xbb vbb vbb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6 ad=8.7p as=11.6p pd=61.74u ps=82.32u $ full copy of a boost device
Xcbb vbb vdd cap_cmim w=36.4u l=36.4u $ holds vbb against the refresh switches' charge

* boost enable from the bias
* A small copy of the loads on vbp outpulls a 1 uA sink only once vbp carries current, and its
* capacitor holds boost_on low through the ramp, when neither side conducts.
Xbon_src boost_on vbp vdd vdd sg13_lv_pmos w=7.5u l=1u ad=2.175p as=2.175p pd=15.58u ps=15.58u $ 2.4 uA once vbp is biased
Xbon_sink boost_on ibias vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 1 uA
Xcbon boost_on vss cap_cmim w=5.76u l=5.76u $ 50 fF
Xbinv_p boost_n boost_on vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter, long so it draws little while boost_on crosses
Xbinv_n boost_n boost_on vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ inverter NMOS

* 6 pF between the outputs takes out the amplify-phase noise above the loop's bandwidth. Only the
* differential loop sees it, and the boost devices slew it.
Xcout outp outn cap_cmim w=63.1u l=63.1u

* cascode compensation: Cc feeds back into the NMOS cascode's source, so there is no right-half-plane zero to cancel
Xcca sa outp cap_cmim w=57.6u l=57.6u
Xccb sb outn cap_cmim w=57.6u l=57.6u

* reset in p1: both stages shorted, so p2 starts balanced and the summing nodes see no OTA drive
Xrso_n outp rst outn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ output short near vcm, weak at ss, so wide
Xrso_p outp rst_n outn vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS half
Xrs1_n o1a rst o1b vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ first-stage short near 0.45 V, NMOS conducts there
Xrs1_p o1a rst_n o1b vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half keeps the charge it injects near the NMOS half's

* estimated wire loads
Cwa outp vss 20f
Cwb outn vss 20f
Cwo1a o1a vss 10f
Cwo1b o1b vss 10f
Cwfa fa vss 10f
Cwfb fb vss 10f
Cwref vcmref vss 5f
.ends titrim_ota
