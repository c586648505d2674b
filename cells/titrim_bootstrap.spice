* Bootstrapped NMOS sampling switch
.subckt titrim_bootstrap vin vout ph ph_n vdd vss

* boost capacitor, top plate on the boosted node
Xboost top bottom cap_cmim w=16.3u l=16.3u

* charge the capacitor to vdd while ph is low
Xcharge vdd gate top top sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ charges 0.4 pF within the 50 ns off phase
Xbottom bottom ph_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ grounds the bottom plate while off

* connect the capacitor across the switch gate and source while ph is high
Xtop gate pgate top top sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ lifts the gate within 0.2 ns
Xfollow bottom gate vin vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ drives the bottom plate from the input
Xpreset pgate ph vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ holds the top switch off while ph is low
Xpgate pgate gate bottom vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ keeps the top switch on while the gate is boosted
Xkick pgate ph bottom vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ starts the top switch at each rising ph edge, so no state can stick

* gate discharge, split so no device sees more than vdd
Xguard gate vdd guard vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ takes the boosted voltage off the lower device
Xdischarge guard ph_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ pulls the gate low while off

* sampling switch
Xswitch vout gate vin vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u $ 20 um keeps the tracking delay on 2.6 pF well under 1 ns
.ends titrim_bootstrap
