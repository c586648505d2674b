* titrim OTA: folded cascode, Miller common-source second stage
.subckt titrim_ota inp inn outp outn vcmfb ibias ibias_det vdd vss vcmref rst rst_n

* bias from the 20 uA input
Xbias ibias ibias vss vss sg13_lv_nmos w=20u l=2u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ master diode; every NMOS mirror is 2 um long, so ratios hold over corners
Xdet ibias_det ibias vss vss sg13_lv_nmos w=9u l=2u ng=2 ad=1.305p as=2.61p pd=9.58u ps=19.16u $ 10 uA to the detector OTA; narrower than half the master because its drain sits near 0.7 V
Xbp_sink bpk ibias vss vss sg13_lv_nmos w=24u l=2u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u $ 24 uA reference for every PMOS mirror
Xbp_casc vbp vbnc bpk vss sg13_lv_nmos w=23u l=1u ng=2 ad=3.335p as=6.67p pd=23.58u ps=47.16u $ cascode holds the reference at the sinks' drain voltage, so the fold currents balance at any vdd
Xbp vbp vbp vdd vdd sg13_lv_pmos w=33u l=1u ng=4 ad=4.785p as=7.177p pd=34.16u ps=51.24u $ PMOS diode, same length and density as the fixed sources and loads
Xbpc_sink vbpc ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ 10 uA for the PMOS cascode gate
Xbpc vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ weak long diode puts the PMOS sources 0.3 V below vdd
* Feed the NMOS cascode replica from vbpc, never from vbp: vbp needs this cascode bias to carry any
* current, so a source on vbp here closes a loop that stays at zero current from a supply ramp.
Xbnc_src vbnc vbpc vdd vdd sg13_lv_pmos w=2.4u l=2u ad=0.696p as=0.696p pd=5.38u ps=5.38u $ 12 uA, same length and density as the vbpc diode
Xbnc vbnc vbnc bnc vss sg13_lv_nmos w=11.6u l=1u ad=3.364p as=3.364p pd=23.78u ps=23.78u $ replica of the NMOS cascode at its current density
Xbnc_low bnc vbnc vss vss sg13_lv_nmos w=2.6u l=2u ad=0.754p as=0.754p pd=5.78u ps=5.78u $ runs in triode and sets the sink drain voltage near 0.15 V
Xbic_src vbic vbp vdd vdd sg13_lv_pmos w=16.6u l=1u ad=4.814p as=4.814p pd=33.78u ps=33.78u $ 12 uA for the input cascode gate
Xbic1 vbic vbic bic vss sg13_lv_nmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ two diodes stacked on the tail node hold the input pair drain-source voltage over corners
Xbic2 bic bic tail vss sg13_lv_nmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ lower diode of the stack, its 12 uA joins the tail current
Xcr_src vcmref vbp vdd vdd sg13_lv_pmos w=16.6u l=1u ad=4.814p as=4.814p pd=33.78u ps=33.78u $ 12 uA for the common-mode reference
Xcr vcmref vcmref crs vss sg13_lv_nmos w=4.3u l=0.5u ad=1.247p as=1.247p pd=9.18u ps=9.18u $ replica of the common-mode control device, sized so the outputs sit at vcm at typical
Xcrs crs vss vss rppd w=1u l=44u

* first stage
* Keep the fixed folding current below the NMOS sink current. With the input pair off and the
* common-mode current cut, the first-stage outputs then fall and the OTA outputs rise, so the
* amplifier cannot hold a state with its summing nodes low and its input pair off.
Xtail tail ibias vss vss sg13_lv_nmos w=455u l=2u ng=91 ad=66.7p as=66.7p pd=486.7u ps=486.7u $ tail, mirror of the master diode
X1a d1a inp tail vss sg13_lv_nmos w=120u l=0.3u ng=12 ad=17.4p as=20.3p pd=123.5u ps=144.1u $ gm/Id near 20 gives 4.4 mS with 0.1 pF on the summing node
X1b d1b inn tail vss sg13_lv_nmos w=120u l=0.3u ng=12 ad=17.4p as=20.3p pd=123.5u ps=144.1u $ input pair
Xica fa vbic d1a vss sg13_lv_nmos w=80u l=0.2u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u $ short cascode raises the folding-node resistance at little capacitance
Xicb fb vbic d1b vss sg13_lv_nmos w=80u l=0.2u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u $ input cascode
Xpsa fa vbp vdd vdd sg13_lv_pmos w=116u l=1u ng=8 ad=16.82p as=21.03p pd=118.3u ps=147.9u $ 80 uA fixed part of the folding current, less than the 125 uA sink
Xpsb fb vbp vdd vdd sg13_lv_pmos w=116u l=1u ng=8 ad=16.82p as=21.03p pd=118.3u ps=147.9u $ 80 uA fixed part of the folding current
Xpca fa vpcm vdd vdd sg13_lv_pmos w=224u l=0.3u ng=16 ad=32.48p as=36.54p pd=228.6u ps=257.2u $ 270 uA set by the common-mode loop, short to keep its mirror pole high
Xpcb fb vpcm vdd vdd sg13_lv_pmos w=224u l=0.3u ng=16 ad=32.48p as=36.54p pd=228.6u ps=257.2u $ 270 uA set by the common-mode loop
Xpka o1a vbpc fa vdd sg13_lv_pmos w=100u l=0.3u ng=10 ad=14.5p as=17.4p pd=102.9u ps=123.5u $ short for a high folding-node pole
Xpkb o1b vbpc fb vdd sg13_lv_pmos w=100u l=0.3u ng=10 ad=14.5p as=17.4p pd=102.9u ps=123.5u $ PMOS cascode
Xnka o1a vbnc sa vss sg13_lv_nmos w=120u l=1u ng=12 ad=17.4p as=20.3p pd=123.5u ps=144.1u $ wide so that it stays saturated with o1 near 0.4 V at the fast corner
Xnkb o1b vbnc sb vss sg13_lv_nmos w=120u l=1u ng=12 ad=17.4p as=20.3p pd=123.5u ps=144.1u $ NMOS cascode
Xnsa sa ibias vss vss sg13_lv_nmos w=138u l=2u ng=28 ad=20.01p as=21.44p pd=146.1u ps=156.6u $ 125 uA sink, long for output resistance
Xnsb sb ibias vss vss sg13_lv_nmos w=138u l=2u ng=28 ad=20.01p as=21.44p pd=146.1u ps=156.6u $ NMOS sink

* common-mode control
* Degenerate the control device, and its replica by the same 140 mV, so that the common-mode loop keeps
* its gain while it steers most of the folding current.
Xcm cmd vcmfb cms vss sg13_lv_nmos w=15u l=0.5u ng=2 ad=2.175p as=4.35p pd=15.58u ps=31.16u $ 50 uA at the CMFB reference voltage
Xcms cms vss vss rppd w=2u l=21u
Xcmc vpcm vbic cmd vss sg13_lv_nmos w=15u l=0.5u ng=2 ad=2.175p as=4.35p pd=15.58u ps=31.16u $ cascode fixes the control device's drain voltage, so the CM reference holds at any vdd
Xpd vpcm vpcm vdd vdd sg13_lv_pmos w=41.5u l=0.3u ng=4 ad=6.017p as=9.026p pd=42.66u ps=63.99u $ inverts the control sign; each folding node gets 5.4 times its current

* second stage
Xdra outp o1a vss vss sg13_lv_nmos w=20u l=0.7u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ 190 uA driver, 0.7 um so its gate sits high enough for the NMOS cascode
Xdrb outn o1b vss vss sg13_lv_nmos w=20u l=0.7u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ common-source driver
Xlda outp vbp vdd vdd sg13_lv_pmos w=262u l=1u ng=26 ad=37.99p as=40.91p pd=269.5u ps=290.3u $ 190 uA load, wide for headroom at the top of the swing
Xldb outn vbp vdd vdd sg13_lv_pmos w=262u l=1u ng=26 ad=37.99p as=40.91p pd=269.5u ps=290.3u $ load

* Miller compensation: 4 pF for first-stage noise, and a resistor that puts the zero in the left half plane
Xrza o1a cza vss rppd w=1u l=3.5u
Xrzb o1b czb vss rppd w=1u l=3.5u
Xcca cza outp cap_cmim w=51.6u l=51.6u
Xccb czb outn cap_cmim w=51.6u l=51.6u

* reset in p1: both stages shorted, so p2 starts balanced and the summing nodes see no OTA drive
Xrso_n outp rst outn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u $ output short near vcm, weak at ss, so wide
Xrso_p outp rst_n outn vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ PMOS half
Xrs1_n o1a rst o1b vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ first-stage short near 0.45 V, NMOS conducts there
Xrs1_p o1a rst_n o1b vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half keeps the charge it injects near the NMOS half's

* estimated wire loads
Cwa outp vss 20f
Cwb outn vss 20f
.ends titrim_ota
