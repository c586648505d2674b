* Clock booster for the top-plate release switches, out high at about vcm + vdd
.subckt titrim_booster ph ph_n vcm out vdd vss

* boost capacitor
Xboost top bottom cap_cmim w=25.8u l=25.8u $ 1 pF, about ten times the release gates and their wiring

* precharge top to vdd while ph is low
Xcharge vdd out top top sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ off once out is high; body on the boosted node

* bottom plate to vss while off, to vcm while on
Xbotlo bottom ph_n vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ grounds the bottom plate within the off phase
Xbothn bottom ph vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ lifts the bottom plate to vcm; a slow rise is harmless, only the falling edge samples
Xbothp bottom ph_n vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ PMOS half, both are weak at vcm and 1.08 V

* output switch, gate at vdd while off and at vcm while on, so no oxide sees more than vdd
Xout out drive top top sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ passes the boosted level to the release gates
Xdrvp drive ph vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ output switch off while ph is low
Xdrvn drive ph vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ output switch on, source at vcm

* output pull-down, cascoded against the boosted level
Xguard out vdd guard vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ takes the boosted voltage off the lower device
Xpull guard ph_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ the falling edge sets the sampling instant, so this pair is fast

* estimated wire loads
Cwout out vss 40f
Cwtop top vss 10f
.ends titrim_booster
