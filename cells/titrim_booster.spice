* Clock booster for the top-plate release switches, out high at about vcm + vdd
.subckt titrim_booster ph ph_n vcm out vdd vss

* boost capacitor
Xboost top bottom cap_cmim w=36.5u l=36.5u $ 2 pF, ten times the release gates and wiring on out; out reaches 1.51 V at tt

* precharge top to vdd while ph is low
* The charge switch has its own gate node, which follows top within picoseconds of the rising edge.
* Gated from out, it stayed on while the heavily loaded out was still rising and returned most of the boost to vdd.
Xcharge vdd chg top top sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ charges 2 pF within the 50 ns off phase
Xchgup chg drive top top sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ ties the charge switch gate to top while ph is high
Xchgguard chg vdd chgmid vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ takes the boosted voltage off the lower device
Xchgpull chgmid ph_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ grounds the charge switch gate while ph is low

* bottom plate to vss while off, to vcm while on
Xbotlo bottom ph_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ drops top by vcm at the falling edge, which speeds out's fall
Xbothn bottom ph vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ lifts the bottom plate to vcm; a slow rise is harmless, only the falling edge samples
Xbothp bottom ph_n vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u $ PMOS half, both are weak at vcm and 1.08 V

* output switch, gate at vdd while off and at vcm while on, so no oxide sees more than vdd
Xout out drive top top sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u $ passes the boosted level to the release gates
Xdrvp drive ph vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ turns the output switch off within the falling edge, so the pull-down does not discharge the boost capacitor
* Take drive to vcm through both device types. An NMOS alone has 0.48 V of gate drive at 1.08 V, below
* its threshold at ss and 0 C, and left drive near vdd: the output switch stayed off and rel stayed low.
Xdrvn drive ph vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ output switch on, source at vcm
Xdrvnp drive ph_n vcm vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ PMOS half, conducts with 0.6 V of gate drive at every corner

* output pull-down, cascoded against the boosted level
Xguard out vdd guard vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u $ takes the boosted voltage off the lower device
Xpull guard ph_n vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u $ the falling edge sets the sampling instant, so this pair is fast

* estimated wire loads
Cwout out vss 40f
Cwtop top vss 10f
Cwchg chg vss 2f
.ends titrim_booster
